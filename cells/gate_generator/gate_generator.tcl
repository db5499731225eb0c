# ==============================================================================
# gate_generator.tcl   layout of the bootstrapped gate generator
# ==============================================================================

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

set boot_side     96
set load_side     12
set pump_side     10
set divide_side   3
set cascode_w     48
set cascode_nf    8
set pull_w        24
set pull_nf       4

# ------------------------------------------------------------------------------
# Rules and pitches (um)
# ------------------------------------------------------------------------------

set track_pitch   0.7
set track_width   0.34
set device_gap    0.55
set group_gap     0.8
set cap_gap       2.0
set channel_gap   1.5

snap internal
set grid 200.0

proc um {value} {
    global grid
    return [format "%.3fum" [expr {round($value * $grid) / $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

# Reads back the rectangles that the kit's generator wrote, per layer.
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

# Draws one transistor in a cell of its own and returns its channel span,
# its source and drain contact columns and its gate contacts.
proc make_transistor {cell kind w l nf {flavor ""}} {
    load $cell
    set device sky130_fd_pr__${kind}_01v8$flavor
    set base [sky130::${device}_defaults]
    set params [dict merge $base [list w $w l $l nf $nf guard 0 topc 0 botc 1]]
    sky130::${device}_draw $params
    save $cell

    set rects [cell_rects $cell]
    set channel_layer [expr {$kind eq "nfet" ? "nmos" : "pmos"}][string map {_ ""} $flavor]
    set channel [bounds [dict get $rects $channel_layer]]
    lassign $channel cx1 bottom cx2 top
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
    return [dict create bottom $bottom top $top columns [lsort -real $columns] \
        low_pads $low_pads high_pads $high_pads]
}

proc make_capacitor {cell side} {
    load $cell
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    save $cell

    set rects [cell_rects $cell]
    return [dict create plate [bounds [dict get $rects metal3]] \
        top [bounds [dict get $rects mimcap]] strip [bounds [dict get $rects via3]]]
}

# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------

# Via1 with its extra enclosure along y (source and drain columns)
proc via1_column {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via1 on a horizontal metal1 strap, extra enclosure along x
proc via1_strap {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

# Every net has one metal3 track below the transistor row. Contacts drop to
# it on metal2 from above and rise to it on metal4 from the capacitors. The
# boosted nets and the delay chain get the top tracks, shared where they do
# not overlap, because the boost ratio falls with their load.
set track_index [dict create \
    vg 0  delay3 0  cap_top 1  delay2 1  gate_p 2  delay1 2 \
    track_delayed 3  track_on 4  track_on_n 5  pull_gate 6  release_n 7 \
    release 8  bottom_gate 9  bottom_stack 10  on_stack 10  hold_stack 11 \
    pump_stack 12  hold_late 13  hold_late_n 14  clk_n 15  track 16  clk 17 \
    vin 18  cap_bot 19  pump_b 20  pump_a 21  boost_b 22  boost_a 23 \
    vdd 24  vss 25  slow_gate 26  pass_on 27  latch_stack 28  pull_mid 29]
set track_count 30
set track_span [dict create]

proc track_y {net} {
    global track_top track_pitch track_index
    return [expr {$track_top - [dict get $track_index $net] * $track_pitch}]
}

proc reach {net x} {
    global track_span
    if {[dict exists $track_span $net]} {
        lassign [dict get $track_span $net] x1 x2
        dict set track_span $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set track_span $net [list $x $x]
    }
}

proc drop {net x y} {
    set ty [track_y $net]
    rect metal2 [expr {$x - 0.13}] [expr {$ty - 0.185}] [expr {$x + 0.13}] $y
    rect metal2 [expr {$x - 0.14}] [expr {$ty - 0.185}] [expr {$x + 0.14}] [expr {$ty + 0.185}]
    rect via2   [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
    reach $net $x
}

proc rise {net x y half_width} {
    set ty [track_y $net]
    rect metal4 [expr {$x - $half_width}] $y [expr {$x + $half_width}] [expr {$ty + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
    reach $net $x
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# name  finger width  length  fingers  even columns  odd columns  gate  flavor

set wells {
    {cap_top pfet {
        {xmgate_up    0.5  0.5  1  gate_p      cap_top     vg}
        {xmpass       2    0.15 1  cap_top     vg          gate_p}
        {xmslow       0.42 2    1  cap_top     vg          slow_gate}
        {xmslow_up    0.42 2    1  slow_gate   cap_top     vg}
        {xmkeep       0.42 0.5  1  cap_top     gate_p      pass_on}
        {xmpass_on_p  0.5  0.15 1  pass_on     cap_top     gate_p}
    }}
    {vss nfet {
        {xmcascode    CASCODE 0.5 CASCODE_NF pull_mid vg   vdd}
        {xmpull       PULL 0.15 PULL_NF  vss   pull_mid    pull_gate}
        {xmgate_hold  1    1.5  1  gate_p      cap_bot     vg}
        {xmpass_on_n  0.42 0.15 1  cap_bot     pass_on     gate_p}
        {xmslow_hold  1    0.15 1  slow_gate   cap_bot     vg         _lvt}
        {xminput      4    0.15 1  vin         cap_bot     vg}
        {xmkick       2    0.15 1  cap_bot     slow_gate   track_on}
        {xmbottom     4    0.15 1  cap_bot     vss         bottom_gate}
        {xmcharge     2    0.15 1  cap_top     vdd         boost_a}
        {xmboost_a    1    0.15 1  vdd         boost_a     boost_b}
        {xmboost_b    1    0.15 1  vdd         boost_b     boost_a}
        {xmpump_a1_n  1    0.15 1  pump_a      vss         clk_n}
        {xmpump_a2_n  1    0.15 1  vss         pump_a      hold_late_n}
        {xmpump_b_n   1    0.15 1  vss         pump_b      pump_a}
    }}
    {vdd pfet {
        {xmpump_b_p   2    0.15 1  vdd         pump_b      pump_a}
        {xmpump_a2_p  4    0.15 1  pump_a      pump_stack  hold_late_n}
        {xmpump_a1_p  4    0.15 1  pump_stack  vdd         clk_n}
        {xmclk_p      1    0.15 1  vdd         clk_n       clk}
        {xmlate_p     1    0.15 1  vdd         hold_late_n hold_late}
        {xmhold_a_p   2    0.15 1  vdd         hold_stack  track}
        {xmhold_b_p   2    0.15 1  hold_stack  hold_late   track_delayed}
    }}
    {vss nfet {
        {xmclk_n      0.5  0.15 1  vss         clk_n       clk}
        {xmlate_n     0.5  0.15 1  vss         hold_late_n hold_late}
        {xmhold_a_n   0.5  0.15 1  vss         hold_late   track}
        {xmhold_b_n   0.5  0.15 1  hold_late   vss         track_delayed}
        {xmon_b_n     1    0.15 1  vss         on_stack    track_delayed}
        {xmon_a_n     1    0.15 1  on_stack    track_on_n  track}
        {xmdelay1_n   0.42 4    1  vss         delay1      track}
        {xmdelay2_n   0.42 4    1  delay2      vss         delay1}
        {xmdelay3_n   0.42 4    1  vss         delay3      delay2}
        {xmdelay4_n   0.42 4    1  track_delayed vss       delay3}
    }}
    {vdd pfet {
        {xmdelay4_p   0.5  4    1  track_delayed vdd       delay3}
        {xmdelay3_p   0.5  4    1  vdd         delay3      delay2}
        {xmdelay2_p   0.5  4    1  delay2      vdd         delay1}
        {xmdelay1_p   0.5  4    1  vdd         delay1      track}
        {xmon_b_p     1    0.15 1  vdd         track_on_n  track_delayed}
        {xmon_a_p     1    0.15 1  track_on_n  vdd         track}
        {xmon_p       1    0.15 1  vdd         track_on    track_on_n}
    }}
    {vss nfet {
        {xmon_n       0.5  0.15 1  track_on    vss         track_on_n}
        {xmdrive_n    3    0.15 1  vss         pull_gate   track_on}
        {xmbottom_a_n 1    0.15 1  bottom_gate bottom_stack track_on}
        {xmbottom_b_n 1    0.15 1  bottom_stack vss        release}
        {xmrelease1_n 4    0.15 1  vss         latch_stack pull_mid}
        {xmlatch_n    0.42 0.15 1  latch_stack vss         release}
        {xmrelease_on_n 1  0.15 1  latch_stack release_n   track_on}
        {xmrelease2_n 0.42 1    1  release     vss         release_n}
    }}
    {vdd pfet {
        {xmrelease2_p 0.5  1    1  release     vdd         release_n}
        {xmrelease1_p 0.42 8    1  vdd         release_n   pull_mid}
        {xmrelease_on_p 1  0.15 1  release_n   vdd         track_on}
        {xmbottom_b_p 2    0.15 1  bottom_gate vdd         release}
        {xmbottom_a_p 2    0.15 1  vdd         bottom_gate track_on}
        {xmdrive_p    3    0.15 2  vdd         pull_gate   track_on}
    }}
}
set wells [string map [list CASCODE_NF $cascode_nf PULL_NF $pull_nf \
    CASCODE [expr {$cascode_w / double($cascode_nf)}] \
    PULL [expr {$pull_w / double($pull_nf)}]] $wells]

set geometry [dict create]
set tallest 0
foreach well $wells {
    lassign $well body kind devices
    foreach device $devices {
        lassign $device name w l nf even odd gate flavor
        dict set geometry $name [make_transistor $name $kind $w $l $nf $flavor]
        set tallest [expr {max($tallest, $w)}]
    }
}

set capacitors {
    {xcload     LOAD   vg      vss}
    {xcboot     BOOT   cap_top cap_bot}
    {xcpump_a   PUMP   boost_a pump_a}
    {xcdivide_a DIVIDE boost_a vss}
    {xcpump_b   PUMP   boost_b pump_b}
    {xcdivide_b DIVIDE boost_b vss}
}
set capacitors [string map [list LOAD $load_side BOOT $boot_side PUMP $pump_side \
    DIVIDE $divide_side] $capacitors]
foreach capacitor $capacitors {
    lassign $capacitor name side
    dict set geometry $name [make_capacitor $name $side]
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Capacitors along the bottom with their tops aligned, the metal3 channel
# above them, then one transistor row with its taps along the top.

load gate_generator

set cap_top_y 0
foreach capacitor $capacitors {
    lassign [dict get $geometry [lindex $capacitor 0] plate] x1 y1 x2 y2
    set cap_top_y [expr {max($cap_top_y, $y2 - $y1)}]
}
set track_top [expr {$cap_top_y + $channel_gap + ($track_count - 1) * $track_pitch}]
set row_y     [expr {$track_top + 1.0}]
set tap_y     [expr {$row_y + $tallest + 1.0}]

# ------------------------------------------------------------------------------
# Transistor row
# ------------------------------------------------------------------------------

proc tap_strip {body x1 x2} {
    global tap_y row_y
    if {$body eq "vss"} {
        set diff psubdiff
        set contact psubdiffcont
    } else {
        set diff nsubdiff
        set contact nsubdiffcont
    }
    rect $diff    $x1 $tap_y $x2 [expr {$tap_y + 0.41}]
    rect $contact [expr {$x1 + 0.12}] [expr {$tap_y + 0.12}] [expr {$x2 - 0.12}] [expr {$tap_y + 0.29}]
    rect locali   [expr {$x1 + 0.04}] [expr {$tap_y + 0.12}] [expr {$x2 - 0.04}] [expr {$tap_y + 0.29}]
    rect viali    [expr {$x1 + 0.12}] [expr {$tap_y + 0.12}] [expr {$x2 - 0.12}] [expr {$tap_y + 0.29}]
    rect metal1   [expr {$x1 + 0.06}] [expr {$tap_y + 0.09}] [expr {$x2 - 0.06}] [expr {$tap_y + 0.32}]

    # down the well's left edge to the channel
    rect metal1 $x1 [expr {$row_y - 0.42}] [expr {$x1 + 0.26}] [expr {$tap_y + 0.32}]
    set x [expr {$x1 + 0.13}]
    via1_strap $x [expr {$row_y - 0.29}]
    drop $body $x [expr {$row_y - 0.29}]
}

proc place_transistor {name x even odd gate} {
    global geometry row_y device_gap strap_y strap_x pull_mid_drop
    set g [dict get $geometry $name]
    set columns [dict get $g columns]
    set origin_x [expr {$x - [lindex $columns 0]}]
    set origin_y [expr {$row_y - [dict get $g bottom]}]
    box [um $origin_x] [um $origin_y] [um $origin_x] [um $origin_y]
    getcell $name child 0 0
    identify $name

    set index 0
    foreach column $columns {
        set cx [expr {$origin_x + $column}]
        set net [expr {$index % 2 == 0 ? $even : $odd}]
        if {$net eq "pull_mid"} {
            via1_column $cx [expr {$strap_y}]
            lappend strap_x $cx
            if {!$pull_mid_drop} {
                drop pull_mid $cx $strap_y
                set pull_mid_drop 1
            }
        } else {
            via1_column $cx [expr {$row_y + 0.16}]
            drop $net $cx [expr {$row_y + 0.16}]
        }
        incr index
    }

    # gate contacts strapped below the row, and above it where they alternate
    set last [expr {$origin_x + [lindex $columns end]}]
    set gate_x [expr {$last + 0.45}]
    set low $row_y
    set pads [dict get $g low_pads]
    set start $x
    foreach pad $pads {
        set start [expr {min($start, $origin_x + [lindex $pad 0] - 0.06)}]
    }
    rect metal1 $start [expr {$low - 0.42}] [expr {$gate_x + 0.16}] [expr {$low - 0.16}]
    set high_pads [dict get $g high_pads]
    if {[llength $high_pads] > 0} {
        set high [expr {$origin_y + [dict get $g top]}]
        set start $gate_x
        foreach pad $high_pads {
            set start [expr {min($start, $origin_x + [lindex $pad 0] - 0.06)}]
        }
        rect metal1 $start [expr {$high + 0.16}] [expr {$gate_x + 0.13}] [expr {$high + 0.42}]
        rect metal1 [expr {$gate_x - 0.13}] [expr {$low - 0.42}] [expr {$gate_x + 0.13}] [expr {$high + 0.42}]
    }
    via1_strap $gate_x [expr {$low - 0.29}]
    drop $gate $gate_x [expr {$low - 0.29}]
    return [expr {$gate_x + $device_gap}]
}

# The cascode's sources join the pull-down's drains on metal2 across the top
# of both, away from the vg columns, because every charge that pull_mid takes
# during track comes from the boost capacitor. A single drop at the first
# column takes pull_mid to the channel for the release detector's gates.
set pull_mid_drop 0
set strap_y [expr {$row_y + min($cascode_w / double($cascode_nf), $pull_w / double($pull_nf)) - 0.16}]
set strap_x {}

set x 0.3
foreach well $wells {
    lassign $well body kind devices
    set well_x1 $x
    set x [expr {$x + 1.1}]
    foreach device $devices {
        lassign $device name w l nf even odd gate
        set x [place_transistor $name $x $even $odd $gate]
    }
    set well_x2 [expr {$x - $device_gap + 0.6}]
    tap_strip $body [expr {$well_x1 + 0.25}] [expr {$well_x2 - 0.25}]
    if {$kind eq "pfet"} {
        rect nwell $well_x1 [expr {$row_y - 0.8}] $well_x2 [expr {$tap_y + 0.71}]
    }
    set x [expr {$well_x2 + $group_gap}]
}
set row_x2 $x
rect metal2 [expr {[tcl::mathfunc::min {*}$strap_x] - 0.13}] [expr {$strap_y - 0.16}] \
    [expr {[tcl::mathfunc::max {*}$strap_x] + 0.13}] [expr {$strap_y + 0.16}]

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

set x 0.3
foreach capacitor $capacitors {
    lassign $capacitor name side top_net bottom_net
    set g [dict get $geometry $name]
    lassign [dict get $g plate] px1 py1 px2 py2
    set origin_x [expr {$x - $px1}]
    set origin_y [expr {$cap_top_y - $py2}]
    box [um $origin_x] [um $origin_y] [um $origin_x] [um $origin_y]
    getcell $name child 0 0
    identify $name

    lassign [dict get $g top] tx1 ty1 tx2 ty2
    rise $top_net [expr {$origin_x + $tx1 + 1.0}] [expr {$origin_y + $ty2 - 1.0}] 0.3
    lassign [dict get $g strip] sx1 sy1 sx2 sy2
    rise $bottom_net [expr {$origin_x + ($sx1 + $sx2) / 2.0}] [expr {$origin_y + $sy2 - 1.0}] 0.24
    set x [expr {$x + $px2 - $px1 + $cap_gap}]
}
set cell_x2 [expr {max($row_x2, $x - $cap_gap + 0.3)}]

# ------------------------------------------------------------------------------
# Tracks and ports
# ------------------------------------------------------------------------------

foreach net {vdd vss vin vg} {
    reach $net 0.3
}
foreach net {clk track} {
    reach $net [expr {$cell_x2 - 0.3}]
}
dict for {net span} $track_span {
    lassign $span x1 x2
    dict for {other other_span} $track_span {
        lassign $other_span o1 o2
        if {$other ne $net && [dict get $track_index $other] == [dict get $track_index $net]
                && $o1 < $x2 + 1.0 && $x1 < $o2 + 1.0} {
            error "tracks of $net and $other overlap"
        }
    }
    set ty [track_y $net]
    rect metal3 [expr {$x1 - 0.3}] [expr {$ty - $track_width / 2}] [expr {$x2 + 0.3}] [expr {$ty + $track_width / 2}]
}

set index 0
foreach {net side} {vdd left vss left clk right track right vin left vg left} {
    set ty [track_y $net]
    if {$side eq "left"} {
        box [um 0] [um [expr {$ty - $track_width / 2}]] [um 0.6] [um [expr {$ty + $track_width / 2}]]
    } else {
        box [um [expr {$cell_x2 - 0.6}]] [um [expr {$ty - $track_width / 2}]] [um $cell_x2] [um [expr {$ty + $track_width / 2}]]
    }
    label $net c metal3
    port make [incr index]
}

save gate_generator
gds write gate_generator.gds
quit -noprompt
