# ==============================================================================
# trim_array.tcl   layout of the comparator trim array
# ==============================================================================

snap internal
set grid 200.0

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc um {value} {
    global grid
    return [format "%.3fum" [expr {round($value * $grid) / $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1   $x $y 0.13
}

# narrow along x, for source and drain columns at 0.44 um pitch
proc via1_column {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.19
    square via2   $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.19
    square metal4 $x $y 0.2
    square via3   $x $y 0.16
}

# tap row with its contacts, bottom edge at y
proc tap_strip {body x1 y x2} {
    if {$body eq "vss"} {
        set diff psubdiff
        set contact psubdiffcont
    } else {
        set diff nsubdiff
        set contact nsubdiffcont
    }
    rect $diff    $x1 $y $x2 [expr {$y + 0.41}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    rect locali   [expr {$x1 + 0.04}] [expr {$y + 0.12}] [expr {$x2 - 0.04}] [expr {$y + 0.29}]
    rect viali    [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    rect metal1   [expr {$x1 + 0.06}] [expr {$y + 0.09}] [expr {$x2 - 0.06}] [expr {$y + 0.32}]
}

# the same standing up, x at its left edge
proc tap_column {body x y1 y2} {
    if {$body eq "vss"} {
        set diff psubdiff
        set contact psubdiffcont
    } else {
        set diff nsubdiff
        set contact nsubdiffcont
    }
    rect $diff    $x $y1 [expr {$x + 0.41}] $y2
    rect $contact [expr {$x + 0.12}] [expr {$y1 + 0.12}] [expr {$x + 0.29}] [expr {$y2 - 0.12}]
    rect locali   [expr {$x + 0.12}] [expr {$y1 + 0.04}] [expr {$x + 0.29}] [expr {$y2 - 0.04}]
    rect viali    [expr {$x + 0.12}] [expr {$y1 + 0.12}] [expr {$x + 0.29}] [expr {$y2 - 0.12}]
    rect metal1   [expr {$x + 0.09}] [expr {$y1 + 0.06}] [expr {$x + 0.32}] [expr {$y2 - 0.06}]
}

# joins the floating top gate pads of alternating fingers
proc top_strap {g origin_x top} {
    set pads [dict get $g high_pads]
    if {[llength $pads] == 0} {
        return
    }
    set x1 1e9
    set x2 -1e9
    foreach pad $pads {
        set x1 [expr {min($x1, $origin_x + [lindex $pad 0] - 0.06)}]
        set x2 [expr {max($x2, $origin_x + [lindex $pad 1] + 0.06)}]
    }
    # a lone pad is widened to the minimum metal1 area
    set grow [expr {max(0, (0.4 - ($x2 - $x1)) / 2)}]
    rect metal1 [expr {$x1 - $grow}] [expr {$top + 0.16}] [expr {$x2 + $grow}] [expr {$top + 0.39}]
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

# Reads back the rectangles that the kit's generator wrote, per layer, in um.
proc cell_rects {cell} {
    global grid
    set rects [dict create]
    set file [open $cell.mag]
    set layer ""
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 / $grid}] [expr {$y1 / $grid}] \
                [expr {$x2 / $grid}] [expr {$y2 / $grid}]]
        }
    }
    close $file
    return $rects
}

proc bounds {rect_list} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rect_list {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Draws one device in a cell of its own and returns its fingers, its source
# and drain columns and its gate pads, relative to the cell origin.
proc make_device {cell kind w l nf topc botc} {
    load $cell
    set base [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    sky130::sky130_fd_pr__${kind}_01v8_draw \
        [dict merge $base [list w $w l $l nf $nf guard 0 topc $topc botc $botc]]
    save $cell

    set rects [cell_rects $cell]
    set gate [expr {$kind eq "nfet" ? "nmos" : "pmos"}]
    set diff [expr {$kind eq "nfet" ? "ndiff" : "pdiff"}]
    lassign [bounds [dict get $rects $gate]] -> bottom -> top
    lassign [bounds [dict get $rects $diff]] dx1 -> dx2
    set fingers {}
    foreach r [dict get $rects $gate] {
        lappend fingers [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
    }
    set columns {}
    set low_pads {}
    set high_pads {}
    foreach r [dict get $rects viali] {
        lassign $r x1 y1 x2 y2
        if {$y2 < $bottom} {
            lappend low_pads [list $x1 $x2]
        } elseif {$y1 > $top} {
            lappend high_pads [list $x1 $x2]
        } else {
            lappend columns [expr {($x1 + $x2) / 2.0}]
        }
    }
    set well_top $top
    if {[dict exists $rects nwell]} {
        set well_top [lindex [bounds [dict get $rects nwell]] 3]
    }
    return [dict create bottom $bottom top $top left $dx1 right $dx2 \
        fingers [lsort -real $fingers] columns [lsort -real $columns] \
        low_pads $low_pads high_pads $high_pads well_top $well_top]
}

proc place {parent cell x y {mirror 0}} {
    load $parent
    box 0 0 0 0
    if {$mirror} {
        getcell $cell h child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
}

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# Unit slots from the centre line outward: bit, finger width, fingers, and the
# latch node of the left device. The right device is its mirror image on the
# other node. Bits 7, 6 and 5 are split over two slots, so each half of the row
# holds half of their fingers on each node.

set slots {
    {7     6.72 4 p}
    {7     6.72 4 n}
    {6     6.72 2 n}
    {6     6.72 2 p}
    {5     6.72 1 p}
    {5     6.72 1 n}
    {4     6.72 1 n}
    {3     3.36 1 p}
    {2     1.68 1 n}
    {1     0.84 1 p}
    {0     0.42 1 n}
    {fixed 0.42 1 p}
}

# bit  NMOS W/L  PMOS W/L  fingers: one finger each, as the schematic
set drivers {
    {7     16  0.15 32 1   1}
    {6     8   0.15 16 1   1}
    {5     4   0.15 8  1   1}
    {4     2   0.15 4  1   1}
    {3     1   0.15 2  1   1}
    {2     0.5 0.15 1  1   1}
    {1     0.5 0.3  1  2   1}
    {0     0.5 0.6  1  4   1}
    {fixed 0.5 0.6  1  4   1}
}

# driver columns from the centre line outward, stacked bottom up
set stacks {
    {7}
    {6 5}
    {4 3 2 1 0 fixed}
}

set driver_gap   1.9
set slot_pitch   0.7
set track_pitch  0.7
set unit_space   0.69

set unit_cell [dict create]
foreach slot $slots {
    lassign $slot bit w nf
    set name unit_[string map {. _} $w]_$nf
    if {![dict exists $unit_cell $name]} {
        dict set unit_cell $name [make_device $name nfet $w 0.15 $nf 0 1]
    }
}
foreach driver $drivers {
    lassign $driver bit wn ln wp lp nf
    dict set n_cell $bit [make_device drive_n_$bit nfet $wn $ln $nf 0 1]
    dict set p_cell $bit [make_device drive_p_$bit pfet $wp $lp $nf 1 0]
}

load trim_array

# ------------------------------------------------------------------------------
# Driver block
# ------------------------------------------------------------------------------
# First inverters (t_k to t_k_b) right of the centre line, second inverters
# (t_k_b to t_k_on) left of it, each stack at the mirror position of the other.
# Every inverter in a stack has its own input and output slot, so the risers
# of the lower inverters pass the upper ones on metal3 and metal4.

set rail_y 0.35
set reach [dict create]
proc reach {net x} {
    global reach
    dict lappend reach $net $x
}
set risers {}

proc source_drain {g origin_x center tie_y out_y} {
    set index 0
    foreach c [dict get $g columns] {
        set x [expr {$origin_x + $c}]
        via1_column $x $center
        set end [expr {$index % 2 == 0 ? $tie_y : $out_y}]
        rect metal2 [expr {$x - 0.13}] $center [expr {$x + 0.13}] $end
        incr index
    }
}

proc half_width {bit} {
    global n_cell p_cell
    return [expr {max([dict get [dict get $p_cell $bit] right], [dict get [dict get $n_cell $bit] right])}]
}

proc inverter_height {bit} {
    global n_cell p_cell driver_gap
    set gn [dict get $n_cell $bit]
    set gp [dict get $p_cell $bit]
    return [expr {[dict get $gp top] - [dict get $gp bottom] + $driver_gap \
        + [dict get $gn top] - [dict get $gn bottom] + 4.1}]
}

# one inverter with its own taps and straps, base at y0
proc inverter {bit x_c y0 level edge_left edge_right in_net out_net} {
    global n_cell p_cell driver_gap slot_pitch risers
    set gn [dict get $n_cell $bit]
    set gp [dict get $p_cell $bit]
    set wn [expr {[dict get $gn top] - [dict get $gn bottom]}]
    set wp [expr {[dict get $gp top] - [dict get $gp bottom]}]
    set half [half_width $bit]

    set p_bottom [expr {$y0 + 1.2}]
    set p_top    [expr {$p_bottom + $wp}]
    set n_bottom [expr {$p_top + $driver_gap}]
    set n_top    [expr {$n_bottom + $wn}]
    set out_y    [expr {$p_top + 0.6}]
    set x_in     [expr {$x_c - 1.9 - $level * $slot_pitch}]
    set x_out    [expr {$x_c + 1.9 + $level * $slot_pitch}]

    place trim_array drive_n_$bit $x_c [expr {$n_top - [dict get $gn top]}]
    identify xmdn_${out_net}
    place trim_array drive_p_$bit $x_c [expr {$p_top - [dict get $gp top]}]
    identify xmdp_${out_net}

    # sources to the straps, drains to the output strap
    source_drain $gn $x_c [expr {$n_top - $wn / 2.0}] [expr {$n_top + 0.6}] $out_y
    source_drain $gp $x_c [expr {$p_top - $wp / 2.0}] [expr {$p_bottom - 0.6}] $out_y
    set drain_x1 [expr {$x_c + min([lindex [dict get $gn columns] 1], [lindex [dict get $gp columns] 1]) - 0.13}]
    rect metal2 $drain_x1 [expr {$p_top + 0.45}] [expr {$x_out + 0.19}] [expr {$p_top + 0.75}]
    via2 $x_out $out_y
    rect metal3 [expr {$x_out - 0.19}] [expr {$out_y - 0.19}] [expr {$x_out + 0.19}] [expr {$p_top + 1.44}]
    via3 $x_out [expr {$p_top + 1.25}]
    lappend risers [list $out_net $x_out [expr {$p_top + 1.25}]]

    # gates: poly strap under the NMOS fingers, one metal1 plate in the gap
    top_strap $gn $x_c $n_top
    set fingers [dict get $gn fingers]
    if {[llength $fingers] > 1} {
        rect poly [expr {$x_c + [lindex $fingers 0] - 0.075}] [expr {$n_bottom - 0.44}] \
            [expr {$x_c + [lindex $fingers end] + 0.075}] [expr {$n_bottom - 0.13}]
    }
    rect metal1 [expr {$x_in - 0.2}] [expr {$p_top + 0.205}] [expr {$x_c + $half}] [expr {$n_bottom - 0.16}]
    via1 $x_in [expr {$p_top + 0.62}]

    set vss_x1 [expr {$x_c - $half + 0.1}]
    switch -glob $in_net {
        vss {
            rect metal2 [expr {$x_in - 0.16}] [expr {$p_top + 0.46}] [expr {$x_in + 0.16}] [expr {$n_top + 0.8}]
            set vss_x1 [expr {$x_in - 0.16}]
        }
        vdd {
            rect metal2 [expr {$x_in - 0.16}] [expr {$p_bottom - 0.6}] [expr {$x_in + 0.16}] [expr {$p_top + 0.78}]
        }
        t? {
            rect metal2 [expr {$x_in - 0.16}] [expr {$p_top + 0.46}] [expr {$x_in + 0.16}] [expr {$p_top + 1.49}]
            via2 $x_in [expr {$p_top + 1.3}]
            rect metal3 [expr {$x_in - 0.19}] 0 [expr {$x_in + 0.19}] [expr {$p_top + 1.49}]
        }
        default {
            rect metal2 [expr {$x_in - 0.16}] [expr {$p_top + 0.46}] [expr {$x_in + 0.16}] [expr {$p_top + 1.49}]
            via2 $x_in [expr {$p_top + 1.3}]
            rect metal3 [expr {$x_in - 0.19}] [expr {$p_top + 1.11}] [expr {$x_in + 0.19}] [expr {$p_top + 2.14}]
            via3 $x_in [expr {$p_top + 1.95}]
            lappend risers [list $in_net $x_in [expr {$p_top + 1.95}]]
        }
    }

    # the tall NMOS gets substrate taps along its sides, within 15 um (LU.2)
    set side_taps {}
    if {$wn > 10} {
        foreach x [list [expr {$x_c + [dict get $gn left] - 0.9}] [expr {$x_c + [dict get $gn right] + 0.49}]] {
            tap_column vss $x $n_bottom [expr {$n_top + 0.6}]
            rect locali [expr {$x + 0.12}] [expr {$n_top + 0.5}] [expr {$x + 0.29}] [expr {$n_top + 0.8}]
            rect metal1 [expr {$x + 0.09}] [expr {$n_top + 0.5}] [expr {$x + 0.32}] [expr {$n_top + 0.92}]
            lappend side_taps [expr {$x + 0.2}]
        }
    }

    # substrate tap and vss strap over the NMOS, out to the right edge; the
    # strip reaches over the side taps of a narrow device, so that the two
    # never stand closer than the tap spacing
    set tap_x1 [expr {$x_c - $half + 0.1}]
    set tap_x2 [expr {$x_c + $half - 0.1}]
    set strip_x1 $tap_x1
    set strip_x2 $tap_x2
    if {[llength $side_taps] > 0} {
        set strip_x1 [expr {min($tap_x1, [lindex $side_taps 0] - 0.2)}]
        set strip_x2 [expr {max($tap_x2, [lindex $side_taps end] + 0.21)}]
    }
    tap_strip vss $strip_x1 [expr {$n_top + 0.6}] $strip_x2
    rect metal2 $vss_x1 [expr {$n_top + 0.45}] $edge_right [expr {$n_top + 1.2}]
    for {set x [expr {$tap_x1 + 0.3}]} {$x < $tap_x2 - 0.2} {set x [expr {$x + 1.0}]} {
        if {[lsearch -exact [lmap tap $side_taps {expr {abs($tap - $x) < 0.7}}] 1] < 0} {
            via1 $x [expr {$n_top + 0.805}]
        }
    }

    # well tap and vdd strap under the PMOS, out to the left edge
    tap_strip vdd $tap_x1 [expr {$p_bottom - 0.86}] $tap_x2
    set vdd_x2 $tap_x2
    set well_half [expr {$half + 0.35}]
    for {set x [expr {$tap_x1 + 0.3}]} {$x < $tap_x2 - 0.2} {set x [expr {$x + 1.0}]} {
        via1 $x [expr {$p_bottom - 0.655}]
    }

    # the tall PMOS gets well taps along its sides as well (LU.3)
    if {$wp > 10} {
        foreach x [list [expr {$x_c + [dict get $gp left] - 0.81}] [expr {$x_c + [dict get $gp right] + 0.4}]] {
            tap_column vdd $x [expr {$p_bottom - 0.86}] $p_top
            via1 [expr {$x + 0.205}] [expr {$p_bottom - 0.655}]
            set vdd_x2 [expr {max($vdd_x2, $x + 0.41)}]
        }
        set well_half [expr {$half + 1.2}]
    }
    rect metal2 $edge_left [expr {$p_bottom - 0.95}] $vdd_x2 [expr {$p_bottom - 0.3}]
    set well_top [expr {$p_top + [dict get $gp well_top] - [dict get $gp top]}]
    rect nwell [expr {$x_c - $well_half}] [expr {$p_bottom - 1.2}] [expr {$x_c + $well_half}] $well_top

    return [list $x_in $n_top]
}

set stack_y0   1.6
set column_gap 0.4
set x_edge     0
set block_top  0
set columns    {}
foreach stack $stacks {
    set half 0
    foreach bit $stack {
        set well_side [expr {[lindex [lsearch -inline -index 0 $drivers $bit] 3] > 10 ? 1.3 : 0.45}]
        set half [expr {max($half, [half_width $bit] + $well_side)}]
    }
    set depth [llength $stack]
    set extent [expr {max(1.9 + ($depth - 1) * $slot_pitch + 0.25, $half)}]
    set x_c [expr {$x_edge + $column_gap / 2.0 + $extent + 0.8}]
    lappend columns [list $stack $x_c $extent]
    set height $stack_y0
    foreach bit $stack {
        set height [expr {$height + [inverter_height $bit]}]
    }
    set block_top [expr {max($block_top, $height)}]
    set x_edge [expr {$x_c + $extent + 0.8 + $column_gap / 2.0}]
}
set block_x $x_edge
set vss_rail_y [expr {$block_top + 0.3}]

set port_x [dict create]
foreach column $columns {
    lassign $column stack x_right extent
    foreach side {1 -1} {
        set x_c [expr {$side * $x_right}]
        set edge_left  [expr {$x_c - $extent - 0.8}]
        set edge_right [expr {$x_c + $extent + 0.8}]
        set y0 $stack_y0
        set level 0
        set vdd_top 0
        set vss_bottom {}
        foreach bit $stack {
            if {$bit eq "fixed"} {
                set nets [expr {$side > 0 ? {vss fix_on} : {vdd dum_off}}]
            } elseif {$side > 0} {
                set nets [list t$bit t${bit}_b]
            } else {
                set nets [list t${bit}_b t${bit}_on]
            }
            set vdd_top [expr {$y0 + 0.9}]
            lassign [inverter $bit $x_c $y0 $level $edge_left $edge_right {*}$nets] x_in n_top
            if {$vss_bottom eq ""} {
                set vss_bottom [expr {$n_top + 0.45}]
            }
            if {$side > 0 && $bit ne "fixed"} {
                dict set port_x t$bit $x_in
            }
            set y0 [expr {$y0 + [inverter_height $bit]}]
            incr level
        }

        # power edges of the stack
        rect metal2 $edge_left $rail_y [expr {$edge_left + 0.5}] $vdd_top
        rect metal2 [expr {$edge_right - 0.5}] $vss_bottom $edge_right [expr {$vss_rail_y + 0.75}]
    }
}

rect metal2 [expr {-$block_x}] $rail_y $block_x [expr {$rail_y + 0.7}]
rect metal2 [expr {-$block_x}] $vss_rail_y $block_x [expr {$vss_rail_y + 0.75}]

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

set channel_y [expr {$vss_rail_y + 2.0}]
set track_count 17
set tracks [dict create dum_off 0 fix_on 0]
set index 1
foreach bit {0 1 2 3 4 5 6 7} {
    dict set tracks t${bit}_b  $index
    dict set tracks t${bit}_on [expr {$index + 1}]
    incr index 2
}

proc track_y {net} {
    global tracks channel_y track_pitch
    return [expr {$channel_y + [dict get $tracks $net] * $track_pitch}]
}

foreach riser $risers {
    lassign $riser net x y
    set ty [track_y $net]
    rect metal4 [expr {$x - 0.2}] [expr {min($y, $ty) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $ty) + 0.2}]
    via3 $x $ty
    reach $net $x
}

# ------------------------------------------------------------------------------
# Unit row
# ------------------------------------------------------------------------------
# Mirror image about the centre line. Each node's bus runs on the upper track
# in its own half and on the lower one in the other half, so both see the
# same tracks and neighbours, and the two cross at the centre line.

set tap_unit_y [expr {$channel_y + ($track_count - 1) * $track_pitch + 0.75}]
set unit_y     [expr {$tap_unit_y + 4.5}]
set bus_high   [expr {$unit_y + 1.3}]
set bus_low    [expr {$unit_y + 0.5}]
set top_y      [expr {$unit_y + 6.72 / 2 + 0.8}]

set column 1.3
set last_column 0
foreach slot $slots {
    lassign $slot bit w nf node
    set g [dict get $unit_cell unit_[string map {. _} $w]_$nf]
    set origin_x [expr {$column - [lindex [dict get $g columns] 0]}]
    set origin_y [expr {$unit_y - ([dict get $g bottom] + [dict get $g top]) / 2.0}]
    set bottom   [expr {$origin_y + [dict get $g bottom]}]
    set fingers  [dict get $g fingers]
    set pad_x1 1e9
    set pad_x2 -1e9
    foreach pad [dict get $g low_pads] {
        set pad_x1 [expr {min($pad_x1, [lindex $pad 0] - 0.06)}]
        set pad_x2 [expr {max($pad_x2, [lindex $pad 1] + 0.06)}]
    }

    foreach side {-1 1} {
        set right_node [expr {$node eq "p" ? "n" : "p"}]
        set this [expr {$side < 0 ? $node : $right_node}]
        place trim_array unit_[string map {. _} $w]_$nf [expr {$side * $origin_x}] $origin_y [expr {$side < 0}]
        if {$bit eq "fixed"} {
            identify [expr {$this eq "p" ? "xmdum" : "xmfix"}]
            set gate [expr {$this eq "p" ? "dum_off" : "fix_on"}]
        } else {
            identify xm${this}_${bit}_[expr {$side < 0 ? "left" : "right"}]
            set gate [expr {$this eq "p" ? "t${bit}_on" : "t${bit}_b"}]
        }

        # alternate gate contacts joined by a poly strap below the fingers
        if {$nf > 1} {
            rect poly [expr {$side * ($origin_x + [lindex $fingers 0] - 0.075)}] [expr {$bottom - 0.44}] \
                [expr {$side * ($origin_x + [lindex $fingers end] + 0.075)}] [expr {$bottom - 0.13}]
        }
        rect metal1 [expr {$side * ($origin_x + $pad_x1)}] [expr {$bottom - 0.39}] \
            [expr {$side * ($origin_x + $pad_x2)}] [expr {$bottom - 0.16}]
        set gate_x [expr {$side * ($origin_x + ($pad_x1 + $pad_x2) / 2.0)}]
        via1_column $gate_x [expr {$bottom - 0.45}]
        set ty [track_y $gate]
        rect metal2 [expr {$gate_x - 0.15}] [expr {$ty - 0.19}] [expr {$gate_x + 0.15}] [expr {$bottom - 0.45}]
        square via2 $gate_x $ty 0.14
        square metal3 $gate_x $ty 0.19
        reach $gate $gate_x

        top_strap [dict create high_pads [lmap pad [dict get $g high_pads] {
            lsort -real [list [expr {$side * [lindex $pad 0]}] [expr {$side * [lindex $pad 1]}]]
        }]] [expr {$side * $origin_x}] [expr {$origin_y + [dict get $g top]}]

        # source and drain columns up to the node's bus
        set bus_y [expr {($this eq "p") == ($side < 0) ? $bus_high : $bus_low}]
        foreach c [dict get $g columns] {
            set x [expr {$side * ($origin_x + $c)}]
            rect metal1 [expr {$x - 0.13}] $unit_y [expr {$x + 0.13}] [expr {$bus_y + 0.16}]
            via1_column $x $bus_y
        }
    }
    set column [expr {$origin_x + [lindex [dict get $g columns] end] + $unit_space}]
    set last_column [expr {$column - $unit_space}]
}
set row_edge [expr {$last_column + 0.145}]

# buses and the crossing
rect metal2 [expr {-$last_column - 0.16}] [expr {$bus_high - 0.2}] -0.75 [expr {$bus_high + 0.2}]
rect metal2 [expr {-$last_column - 0.16}] [expr {$bus_low - 0.2}] 0.2 [expr {$bus_low + 0.2}]
rect metal2 -0.2 [expr {$bus_low - 0.2}] 0.2 [expr {$bus_high + 0.2}]
rect metal2 -0.2 [expr {$bus_high - 0.2}] [expr {$last_column + 0.16}] [expr {$bus_high + 0.2}]
rect metal2 0.75 [expr {$bus_low - 0.2}] [expr {$last_column + 0.16}] [expr {$bus_low + 0.2}]
via2 -0.75 $bus_high
via2 0.75 $bus_low
rect metal3 -0.94 [expr {$bus_high - 0.19}] 0.94 [expr {$bus_high + 0.19}]
rect metal3 0.56 [expr {$bus_low - 0.19}] 0.94 [expr {$bus_high + 0.19}]

set port_u [expr {$row_edge / 2.0}]
foreach side {-1 1} {
    rect metal2 [expr {$side * $port_u - 0.15}] $bus_high [expr {$side * $port_u + 0.15}] $top_y
}

# substrate taps under the row, tied to the driver rail by a spine on the axis
tap_strip vss [expr {-$row_edge - 0.3}] $tap_unit_y [expr {$row_edge + 0.3}]
rect metal2 -0.25 $vss_rail_y 0.25 [expr {$tap_unit_y + 0.32}]
via1 0 [expr {$tap_unit_y + 0.205}]

# tracks at least 0.7 um long, for the metal3 area rule
dict for {net xs} $reach {
    set y  [track_y $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    set grow [expr {max(0, (0.7 - ($x2 - $x1)) / 2)}]
    rect metal3 [expr {$x1 - $grow}] [expr {$y - 0.19}] [expr {$x2 + $grow}] [expr {$y + 0.19}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

port_label vdd   metal2 -0.5 $rail_y 0.5 [expr {$rail_y + 0.7}]
port_label vss   metal2 -0.5 $vss_rail_y 0.5 [expr {$vss_rail_y + 0.75}]
port_label lat_p metal2 [expr {-$port_u - 0.15}] [expr {$top_y - 0.3}] [expr {-$port_u + 0.15}] $top_y
port_label lat_n metal2 [expr {$port_u - 0.15}] [expr {$top_y - 0.3}] [expr {$port_u + 0.15}] $top_y
foreach bit {7 6 5 4 3 2 1 0} {
    set x [dict get $port_x t$bit]
    port_label t$bit metal3 [expr {$x - 0.19}] 0 [expr {$x + 0.19}] 0.4
}

select top cell
puts "trim_array bbox [box values]"
save trim_array
gds write trim_array.gds
quit -noprompt
