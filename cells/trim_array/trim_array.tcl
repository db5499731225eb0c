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

proc place {parent cell x y} {
    load $parent
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# bit  finger width  fingers, left to right in each half; fixed is MFIX on
# lat_n and MDUM on lat_p

set units {
    {7     6.72 8}
    {6     6.72 4}
    {5     6.72 2}
    {4     6.72 1}
    {3     3.36 1}
    {2     1.68 1}
    {1     0.84 1}
    {0     0.42 1}
    {fixed 0.42 1}
}

# bit  NMOS finger  PMOS finger  fingers
set drivers {
    {7     16   32 4}
    {6     8    16 4}
    {5     4    8  4}
    {4     2    4  4}
    {3     1    2  4}
    {2     0.5  1  4}
    {1     0.5  1  2}
    {0     0.5  1  1}
    {fixed 0.5  1  1}
}

set driver_gap   1.2
set track_pitch  0.7
set unit_space   0.69

foreach unit $units {
    lassign $unit bit w nf
    dict set unit_cell $bit [make_device unit_$bit nfet $w 0.15 $nf 0 1]
}
foreach driver $drivers {
    lassign $driver bit wn wp nf
    dict set n_cell $bit [make_device drive_n_$bit nfet $wn 0.15 $nf 0 1]
    dict set p_cell $bit [make_device drive_p_$bit pfet $wp 1 $nf 1 0]
}

load trim_array

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
# Bottom up: vdd rail and t7..t0, inverter columns (PMOS under NMOS), vss
# rail, routing channel, unit row with the latch-node ports on the top edge.

set rail_y   0.35
lassign [lindex $drivers 0] bit wn_max wp_max
set n_top    [expr {2.5 + $wp_max + $driver_gap + $wn_max}]
set channel_y [expr {$n_top + 2.0}]
set track_count 17
set tap_unit_y [expr {$channel_y + ($track_count - 1) * $track_pitch + 0.75}]
set unit_y   [expr {$tap_unit_y + 4.5}]
set top_y    [expr {$unit_y + 6.72 / 2 + 0.8}]

# track per net, bottom up; dum_off and fix_on share one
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

set reach [dict create]
proc reach {net x} {
    global reach
    dict lappend reach $net $x
}

# ------------------------------------------------------------------------------
# Unit row
# ------------------------------------------------------------------------------
# lat_p units on the left and lat_n units on the right, the left half a copy
# of the right one shifted along the row. A shifted copy rather than a mirror
# image, because Magic hands a node's lumped junction area to the first device
# it meets, and only a copy meets the same device first on both sides. The
# 6.72 um devices share their end columns.

set column [expr {0.5 + 0.145}]
set previous_w 0
set unit_origin [dict create]
set unit_columns {}
foreach unit $units {
    lassign $unit bit w nf
    set g [dict get $unit_cell $bit]
    if {$previous_w != 0 && ($w != $previous_w || $nf == 1 && $w < 6)} {
        set column [expr {$column + $unit_space}]
    }
    set origin_x [expr {$column - [lindex [dict get $g columns] 0]}]
    dict set unit_origin $bit $origin_x
    foreach c [dict get $g columns] {
        lappend unit_columns [expr {$origin_x + $c}]
    }
    set column [expr {$origin_x + [lindex [dict get $g columns] end]}]
    set previous_w $w
}
set first [lindex $unit_columns 0]
set last  [lindex $unit_columns end]
set unit_edge [expr {$last + 0.145}]
set shift [expr {$unit_edge + 0.5}]
set port_u [expr {$shift / 2.0}]

set unit_gate [dict create]
foreach unit $units {
    lassign $unit bit w nf
    set g [dict get $unit_cell $bit]
    set origin_x [dict get $unit_origin $bit]
    set origin_y [expr {$unit_y - ([dict get $g bottom] + [dict get $g top]) / 2.0}]
    place trim_array unit_$bit $origin_x $origin_y
    identify xmn_$bit
    place trim_array unit_$bit [expr {$origin_x - $shift}] $origin_y
    identify xmp_$bit

    set bottom [expr {$origin_y + [dict get $g bottom]}]
    set fingers [dict get $g fingers]
    set pad_x1 1e9
    set pad_x2 -1e9
    foreach pad [dict get $g low_pads] {
        set pad_x1 [expr {min($pad_x1, $origin_x + [lindex $pad 0] - 0.06)}]
        set pad_x2 [expr {max($pad_x2, $origin_x + [lindex $pad 1] + 0.06)}]
    }
    set gate_x [expr {($pad_x1 + $pad_x2) / 2.0}]
    dict set unit_gate $bit [list $gate_x $bottom]

    foreach offset [list 0 [expr {-$shift}]] {
        # alternate gate contacts joined by a poly strap below the fingers
        if {$nf > 1} {
            rect poly [expr {$offset + $origin_x + [lindex $fingers 0] - 0.075}] [expr {$bottom - 0.44}] \
                [expr {$offset + $origin_x + [lindex $fingers end] + 0.075}] [expr {$bottom - 0.13}]
        }
        rect metal1 [expr {$offset + $pad_x1}] [expr {$bottom - 0.39}] \
            [expr {$offset + $pad_x2}] [expr {$bottom - 0.16}]
        via1_column [expr {$offset + $gate_x}] [expr {$bottom - 0.45}]
        top_strap $g [expr {$offset + $origin_x}] [expr {$origin_y + [dict get $g top]}]
    }
}

# latch-node buses over the middle of the row, ports halfway along
foreach offset [list 0 [expr {-$shift}]] {
    foreach c $unit_columns {
        via1_column [expr {$offset + $c}] $unit_y
    }
    rect metal2 [expr {$offset + $first - 0.16}] [expr {$unit_y - 0.2}] \
        [expr {$offset + $last + 0.16}] [expr {$unit_y + 0.2}]
    rect metal2 [expr {$offset + $port_u - 0.15}] $unit_y [expr {$offset + $port_u + 0.15}] $top_y
}

# unit gates down to the channel
foreach bit {7 6 5 4 3 2 1 0 fixed} {
    lassign [dict get $unit_gate $bit] gate_x bottom
    if {$bit eq "fixed"} {
        set nets [list fix_on dum_off]
    } else {
        set nets [list t${bit}_b t${bit}_on]
    }
    foreach offset [list 0 [expr {-$shift}]] net $nets {
        set x [expr {$offset + $gate_x}]
        set y [track_y $net]
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.19}] [expr {$x + 0.15}] [expr {$bottom - 0.45}]
        square via2 $x $y 0.14
        square metal3 $x $y 0.19
        reach $net $x
    }
}

# substrate taps under the row, tied to the driver rail by a spine on the axis
tap_strip vss [expr {$first - $shift - 0.45}] $tap_unit_y [expr {$unit_edge + 0.3}]
rect metal1 -0.25 [expr {$n_top + 0.7}] 0.25 [expr {$tap_unit_y + 0.32}]

# ------------------------------------------------------------------------------
# Inverter columns
# ------------------------------------------------------------------------------
# First inverters (t_k to t_k_b) on the right, second inverters (t_k_b to
# t_k_on) on the left, each bit at the mirror position of the other.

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

set side_taps {}
proc inverter {bit x_c in_net out_net} {
    global n_cell p_cell n_top driver_gap rail_y side_taps
    set gn [dict get $n_cell $bit]
    set gp [dict get $p_cell $bit]
    set wn [expr {[dict get $gn top] - [dict get $gn bottom]}]
    set wp [expr {[dict get $gp top] - [dict get $gp bottom]}]
    set half [expr {max([dict get $gp right], [dict get $gn right])}]

    set n_bottom [expr {$n_top - $wn}]
    set p_top    [expr {$n_bottom - $driver_gap}]
    set p_bottom [expr {$p_top - $wp}]
    set out_y    [expr {$p_top + 0.6}]
    set x_in     [expr {$x_c - $half - 0.6}]
    set x_out    [expr {$x_c + $half + 0.6}]

    place trim_array drive_n_$bit $x_c [expr {$n_top - [dict get $gn top]}]
    identify xmdn_${out_net}
    place trim_array drive_p_$bit $x_c [expr {$p_top - [dict get $gp top]}]
    identify xmdp_${out_net}

    # sources to the rails, drains to the output strap
    source_drain $gn $x_c [expr {$n_top - $wn / 2.0}] [expr {$n_top + 0.6}] $out_y
    source_drain $gp $x_c [expr {$p_top - $wp / 2.0}] [expr {$p_bottom - 0.6}] $out_y
    set drain_x1 [expr {$x_c + min([lindex [dict get $gn columns] 1], [lindex [dict get $gp columns] 1]) - 0.13}]
    rect metal2 $drain_x1 [expr {$p_top + 0.45}] [expr {$x_out + 0.19}] [expr {$p_top + 0.75}]
    via2 $x_out $out_y
    rect metal3 [expr {$x_out - 0.19}] [expr {$out_y - 0.19}] [expr {$x_out + 0.19}] [expr {$p_top + 1.44}]
    via3 $x_out [expr {$p_top + 1.25}]
    rise $out_net $x_out [expr {$p_top + 1.25}]

    # gates: poly strap under the NMOS fingers, one metal1 plate in the gap
    top_strap $gn $x_c $n_top
    set fingers [dict get $gn fingers]
    if {[llength $fingers] > 1} {
        rect poly [expr {$x_c + [lindex $fingers 0] - 0.075}] [expr {$n_bottom - 0.44}] \
            [expr {$x_c + [lindex $fingers end] + 0.075}] [expr {$n_bottom - 0.13}]
    }
    rect metal1 [expr {$x_in - 0.2}] [expr {$p_top + 0.205}] [expr {$x_c + $half}] [expr {$n_bottom - 0.16}]
    via1 $x_in [expr {$p_top + 0.62}]

    switch $in_net {
        vss {
            rect metal2 [expr {$x_in - 0.16}] [expr {$p_top + 0.46}] [expr {$x_in + 0.16}] [expr {$n_top + 0.8}]
        }
        vdd {
            rect metal2 [expr {$x_in - 0.16}] $rail_y [expr {$x_in + 0.16}] [expr {$p_top + 0.78}]
        }
        default {
            if {[string match "t?" $in_net]} {
                rect metal2 [expr {$x_in - 0.16}] [expr {$p_top - 0.2}] [expr {$x_in + 0.16}] [expr {$p_top + 0.78}]
                square via2 $x_in $p_top 0.14
                rect metal3 [expr {$x_in - 0.19}] 0 [expr {$x_in + 0.19}] [expr {$p_top + 0.19}]
            } else {
                rect metal2 [expr {$x_in - 0.16}] [expr {$p_top + 0.46}] [expr {$x_in + 0.16}] [expr {$p_top + 1.49}]
                via2 $x_in [expr {$p_top + 1.3}]
                rect metal3 [expr {$x_in - 0.19}] [expr {$p_top + 1.11}] [expr {$x_in + 0.19}] [expr {$p_top + 2.14}]
                via3 $x_in [expr {$p_top + 1.95}]
                rise $in_net $x_in [expr {$p_top + 1.95}]
            }
        }
    }

    # the tall NMOS gets substrate taps along its sides, within 15 um (LU.2)
    if {$wn > 10} {
        foreach x [list [expr {$x_c + [dict get $gn left] - 0.9}] [expr {$x_c + [dict get $gn right] + 0.49}]] {
            tap_column vss $x $n_bottom [expr {$n_top + 0.6}]
            rect locali [expr {$x + 0.12}] [expr {$n_top + 0.5}] [expr {$x + 0.29}] [expr {$n_top + 0.8}]
            rect metal1 [expr {$x + 0.09}] [expr {$n_top + 0.5}] [expr {$x + 0.32}] [expr {$n_top + 0.92}]
            lappend side_taps [expr {$x + 0.2}]
        }
    }

    # well tap and vdd strap under the PMOS, down to the rail
    set tap_x1 [expr {$x_c - $half + 0.1}]
    set tap_x2 [expr {$x_c + $half - 0.1}]
    tap_strip vdd $tap_x1 [expr {$p_bottom - 0.86}] $tap_x2
    rect metal2 $tap_x1 [expr {$p_bottom - 0.95}] $tap_x2 [expr {$p_bottom - 0.3}]
    for {set x [expr {$tap_x1 + 0.3}]} {$x < $tap_x2 - 0.2} {set x [expr {$x + 1.0}]} {
        via1 $x [expr {$p_bottom - 0.655}]
    }
    rect metal2 [expr {$x_c - 0.3}] $rail_y [expr {$x_c + 0.3}] [expr {$p_bottom - 0.6}]

    return [list $x_in $x_out [expr {$p_top + [dict get $gp well_top] - [dict get $gp top]}]]
}

proc rise {net x y} {
    set ty [track_y $net]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
    via3 $x $ty
    reach $net $x
}

set column_gap 1.0
set x_right 0
set port_x [dict create]
foreach driver $drivers {
    lassign $driver bit wn wp nf
    set half [expr {max([dict get [dict get $p_cell $bit] right], [dict get [dict get $n_cell $bit] right])}]
    set x_c [expr {$x_right + $column_gap + $half}]
    if {$bit eq "fixed"} {
        set right [inverter fixed $x_c vss fix_on]
        set left  [inverter fixed [expr {-$x_c}] vdd dum_off]
    } else {
        set right [inverter $bit $x_c t$bit t${bit}_b]
        set left  [inverter $bit [expr {-$x_c}] t${bit}_b t${bit}_on]
        dict set port_x t$bit [lindex $right 0]
    }
    set x_next [expr {$x_c + $half + $column_gap}]
    set well_top [lindex $right 2]
    rect nwell $x_right 0 $x_next $well_top
    rect nwell [expr {-$x_right}] 0 [expr {-$x_next}] $well_top
    set x_right $x_next
}

# ------------------------------------------------------------------------------
# Rails and channel
# ------------------------------------------------------------------------------

tap_strip vdd [expr {-$x_right + 0.3}] [expr {$rail_y + 0.15}] [expr {$x_right - 0.3}]
rect metal2 [expr {-$x_right + 0.3}] $rail_y [expr {$x_right - 0.3}] [expr {$rail_y + 0.7}]
tap_strip vss [expr {-$x_right + 0.3}] [expr {$n_top + 0.6}] [expr {$x_right - 0.3}]
rect metal2 [expr {-$x_right + 0.3}] [expr {$n_top + 0.45}] [expr {$x_right - 0.3}] [expr {$n_top + 1.2}]
for {set x [expr {-$x_right + 0.8}]} {$x < $x_right - 0.6} {set x [expr {$x + 2.0}]} {
    via1 $x [expr {$rail_y + 0.355}]
    if {[lsearch -exact [lmap tap $side_taps {expr {abs($tap - $x) < 0.7}}] 1] < 0} {
        via1 $x [expr {$n_top + 0.805}]
    }
}

dict for {net xs} $reach {
    set y [track_y $net]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.19}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.19}]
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
port_label vss   metal2 -0.5 [expr {$n_top + 0.45}] 0.5 [expr {$n_top + 1.2}]
port_label lat_p metal2 [expr {$port_u - $shift - 0.15}] [expr {$top_y - 0.3}] [expr {$port_u - $shift + 0.15}] $top_y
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
