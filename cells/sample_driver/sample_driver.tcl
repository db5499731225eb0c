# ==============================================================================
# sample_driver.tcl   layout of the sample driver and top-plate switch
# ==============================================================================

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y {w 0.26} {h 0.32}} {
    rect $layer [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

# Draws one device with the kit generator in a cell of its own and returns
# the channel's bounding box in um.
proc device {name kind params} {
    load $name
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    select top cell
    select area nmos,pmos
    set channel [select bbox]
    select clear
    save $name
    return [lmap value $channel {expr {$value * 0.005}}]
}

# Places a device cell so that its channel's lower left corner is at x, y.
proc place {name instance channel x y} {
    load sample_driver
    box 0 0 0 0
    set dx [expr {$x - [lindex $channel 0]}]
    set dy [expr {$y - [lindex $channel 1]}]
    getcell $name child 0 0 parent ${dx}um ${dy}um
    identify $instance
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Single fingers keep their gate contact on the side of the routing gap only,
# so that the source strips run straight to the rails.

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set mim  sky130_fd_pr__cap_mim_m3_1

set n_gap {guard 0 topc 1 botc 0}
set p_gap {guard 0 topc 0 botc 1}

set chan(stage1_n) [device stage1_n $nfet [concat {w 0.5 l 0.15 nf 1} $n_gap]]
set chan(stage1_p) [device stage1_p $pfet [concat {w 1   l 0.15 nf 1} $p_gap]]
set chan(stage2_n) [device stage2_n $nfet [concat {w 1   l 0.15 nf 1} $n_gap]]
set chan(stage2_p) [device stage2_p $pfet [concat {w 2   l 0.15 nf 1} $p_gap]]
set chan(stage3_n) [device stage3_n $nfet [concat {w 2   l 0.15 nf 1} $n_gap]]
set chan(stage3_p) [device stage3_p $pfet {w 3 l 0.15 nf 2 guard 0}]
set chan(last_n)   [device last_n   $nfet {w 4 l 0.15 nf 4 guard 0}]
set chan(last_p)   [device last_p   $pfet [concat {w 3   l 0.15 nf 1} $p_gap]]
set chan(top)      [device top_n    $nfet [concat {w 2.5 l 0.5  nf 1} $n_gap]]

load cstage3
sky130::${mim}_draw [dict merge [sky130::${mim}_defaults] {w 7 l 7}]
save cstage3
load cstrike
sky130::${mim}_draw [dict merge [sky130::${mim}_defaults] {w 14 l 14}]
save cstrike

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

set height    15.2
set width     34.05
set n_bottom  1.2
set p_top     13.5
set gap_y     7.2
set sgate_y   8.4

set x1        1.2
set x2        2.5
set x3        4.2
set x_last    30.65
set x_top     32.95

# Via stacks to the MIM top plates stand 1.34 um clear of capm (capm.11).
set stage3_stack  10.65
set sgate_stack   28.75

load sample_driver

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Fingers are centred on the x given, at the generator's pitch of 0.48 um.

proc gate_left {x nf {pitch 0.48}} { expr {$x - 0.075 - $pitch * ($nf - 1) / 2.0} }

place stage1_n xstage1_n $chan(stage1_n) [gate_left $x1 1] $n_bottom
place stage1_p xstage1_p $chan(stage1_p) [gate_left $x1 1] [expr {$p_top - 1}]
place stage2_n xstage2_n $chan(stage2_n) [gate_left $x2 1] $n_bottom
place stage2_p xstage2_p $chan(stage2_p) [gate_left $x2 1] [expr {$p_top - 2}]
place stage3_n xstage3_n $chan(stage3_n) [gate_left [expr {$x3 - 0.24}] 1] $n_bottom
place stage3_p xstage3_p $chan(stage3_p) [gate_left $x3 2] [expr {$p_top - 3}]
place last_n   xlast_n   $chan(last_n)   [gate_left $x_last 4] $n_bottom
place last_p   xlast_p   $chan(last_p)   [gate_left [expr {$x_last - 0.24}] 1] [expr {$p_top - 3}]
place top_n    xtop      $chan(top)      [expr {$x_top - 0.25}] $n_bottom

# Both MIMs are mirrored so that their top plates face the stage they load.
# Cstage3 lies over the first three stages, which use metal1 and metal2 only.
load sample_driver
box 0 0 0 0
getcell cstage3 h child 0 0 parent 4.73um 4.1um
identify xcstage3
getcell cstrike h child 0 0 parent 19.33um 7.6um
identify xcstrike

# ------------------------------------------------------------------------------
# Rails and taps
# ------------------------------------------------------------------------------

rect metal1 0 0 $width 0.5
rect metal1 0 [expr {$height - 0.5}] $width $height

rect psubdiff     0.3  0.165 [expr {$width - 0.3}]  0.335
rect psubdiffcont 0.42 0.165 [expr {$width - 0.42}] 0.335
rect locali       0.3  0.165 [expr {$width - 0.3}]  0.335
rect viali        0.42 0.165 [expr {$width - 0.42}] 0.335

foreach {left right} [list 0.4 5.1 [expr {$x_last - 0.9}] [expr {$x_last + 0.5}]] {
    rect nwell        $left 10.0 $right 15.1
    rect nsubdiff     [expr {$left + 0.2}]  14.75 [expr {$right - 0.2}]  14.92
    rect nsubdiffcont [expr {$left + 0.32}] 14.75 [expr {$right - 0.32}] 14.92
    rect locali       [expr {$left + 0.2}]  14.75 [expr {$right - 0.2}]  14.92
    rect viali        [expr {$left + 0.32}] 14.75 [expr {$right - 0.32}] 14.92
}

# ------------------------------------------------------------------------------
# Inverters stage1 and stage2
# ------------------------------------------------------------------------------

set p_rail [expr {$height - 0.5}]
foreach {x n_w p_w} [list $x1 0.5 1 $x2 1 2] {
    set n_top [expr {$n_bottom + $n_w}]
    set p_bottom [expr {$p_top - $p_w}]

    # sources to the rails
    rect metal1 [expr {$x - 0.335}] 0.3 [expr {$x - 0.105}] [expr {$n_bottom + 0.1}]
    rect metal1 [expr {$x - 0.335}] [expr {$p_top - 0.1}] [expr {$x - 0.105}] $p_rail

    # gate, from the nfet's pad to the pfet's pad
    rect metal1 [expr {$x - 0.145}] [expr {$n_top + 0.16}] [expr {$x + 0.145}] [expr {$p_bottom - 0.205}]

    # drains, jogged clear of the gate before dropping to metal1
    via via1 [expr {$x + 0.22}] [expr {$n_top - 0.2}]
    via via1 [expr {$x + 0.22}] [expr {$p_bottom + 0.2}]
    rect metal2 [expr {$x + 0.09}] [expr {$n_top - 0.33}] [expr {$x + 0.35}] [expr {$p_bottom + 0.33}]
    rect metal2 [expr {$x + 0.09}] [expr {$gap_y - 0.13}] [expr {$x + 0.76}] [expr {$gap_y + 0.13}]
    via via1 [expr {$x + 0.6}] $gap_y 0.32 0.26
}
rect metal1 [expr {$x1 + 0.44}] [expr {$gap_y - 0.13}] $x2 [expr {$gap_y + 0.13}]
rect metal1 [expr {$x2 + 0.44}] [expr {$gap_y - 0.13}] [expr {$x3 - 0.24}] [expr {$gap_y + 0.13}]

# ------------------------------------------------------------------------------
# Inverter stage3
# ------------------------------------------------------------------------------

set n_top [expr {$n_bottom + 2}]
set p_bottom [expr {$p_top - 3}]
set xn [expr {$x3 - 0.24}]

rect metal1 [expr {$xn - 0.335}] 0.3 [expr {$xn - 0.105}] [expr {$n_bottom + 0.1}]
rect metal1 [expr {$x3 - 0.595}] [expr {$p_top - 0.1}] [expr {$x3 - 0.365}] $p_rail

# The right source strip is closed in by the top gate pad, so it reaches
# the rail on metal2.
via via1 [expr {$x3 + 0.48}] [expr {$p_top - 0.4}]
via via1 [expr {$x3 + 0.48}] [expr {$p_rail + 0.25}]
rect metal2 [expr {$x3 + 0.35}] [expr {$p_top - 0.53}] [expr {$x3 + 0.61}] [expr {$p_rail + 0.38}]

# The unused top pad is too small alone for met1.6.
rect metal1 [expr {$x3 + 0.095}] [expr {$p_top + 0.205}] [expr {$x3 + 0.385}] [expr {$p_top + 0.6}]

# fingers joined below the pfet
rect poly [expr {$x3 - 0.405}] [expr {$p_bottom - 0.3}] [expr {$x3 + 0.315}] [expr {$p_bottom - 0.1}]
rect metal1 [expr {$xn - 0.145}] [expr {$n_top + 0.16}] [expr {$xn + 0.145}] [expr {$p_bottom - 0.205}]

via via1 $x3 [expr {$p_bottom + 0.2}]
via via1 [expr {$xn + 0.22}] [expr {$n_top - 0.2}]
rect metal2 [expr {$x3 - 0.13}] [expr {$n_top - 0.33}] [expr {$x3 + 0.13}] [expr {$p_bottom + 0.33}]
rect metal2 [expr {$xn + 0.09}] [expr {$n_top - 0.33}] [expr {$x3 + 0.13}] [expr {$n_top - 0.07}]

# ------------------------------------------------------------------------------
# Node stage3 and Cstage3
# ------------------------------------------------------------------------------

proc plate_stack {x y plate_edge} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.35}] [expr {$x + 0.3}] [expr {$y + 0.35}]
    via via2 $x $y 0.4 0.4
    via via3 $x $y 0.4 0.4
    rect metal4 $plate_edge [expr {$y - 0.35}] [expr {$x + 0.3}] [expr {$y + 0.35}]
}

rect metal2 [expr {$x3 - 0.13}] [expr {$gap_y - 0.15}] [expr {$x_last - 0.81}] [expr {$gap_y + 0.15}]
plate_stack $stage3_stack $gap_y 8.4

via via1 [expr {$x_last - 0.97}] $gap_y 0.32 0.26
rect metal1 [expr {$x_last - 1.13}] [expr {$gap_y - 0.13}] [expr {$x_last - 0.24}] [expr {$gap_y + 0.13}]

# ------------------------------------------------------------------------------
# Last stage
# ------------------------------------------------------------------------------

set n_top [expr {$n_bottom + 4}]
set p_bottom [expr {$p_top - 3}]
set xp [expr {$x_last - 0.24}]

# gate: four nfet fingers joined above, one pad up to the pfet
rect poly [expr {$x_last - 0.795}] [expr {$n_top + 0.11}] [expr {$x_last + 0.885}] [expr {$n_top + 0.28}]
rect metal1 [expr {$xp - 0.145}] [expr {$n_top + 0.16}] [expr {$xp + 0.145}] [expr {$p_bottom - 0.205}]

# unused pads grown for met1.6
rect metal1 [expr {$x_last + 0.575}] [expr {$n_top + 0.16}] [expr {$x_last + 0.865}] [expr {$n_top + 0.55}]
foreach offset {-0.72 0.24} {
    set x [expr {$x_last + $offset}]
    rect metal1 [expr {$x - 0.145}] 0.66 [expr {$x + 0.145}] [expr {$n_bottom - 0.16}]
}

# sources
foreach offset {-0.96 0 0.96} {
    set x [expr {$x_last + $offset}]
    via via1 $x [expr {$n_bottom + 0.3}]
    via via1 $x 0.25
    rect metal2 [expr {$x - 0.13}] 0.12 [expr {$x + 0.13}] [expr {$n_bottom + 0.43}]
}
rect metal1 [expr {$xp + 0.105}] [expr {$p_top - 0.1}] [expr {$xp + 0.335}] $p_rail

# drains to sgate
foreach offset {-0.48 0.48} {
    set x [expr {$x_last + $offset}]
    via via1 $x [expr {$n_top - 0.3}]
    rect metal2 [expr {$x - 0.13}] [expr {$n_top - 0.43}] [expr {$x + 0.13}] [expr {$sgate_y + 0.15}]
}
via via1 [expr {$xp - 0.22}] [expr {$p_bottom + 0.3}]
rect metal2 [expr {$x_last - 0.61}] [expr {$sgate_y - 0.15}] [expr {$xp - 0.09}] [expr {$p_bottom + 0.43}]

# ------------------------------------------------------------------------------
# Node sgate, Cstrike and the switch gate
# ------------------------------------------------------------------------------

rect metal2 [expr {$sgate_stack - 0.3}] [expr {$sgate_y - 0.15}] [expr {$x_top + 0.13}] [expr {$sgate_y + 0.15}]
plate_stack $sgate_stack $sgate_y 26.5

set n_top [expr {$n_bottom + 2.5}]
rect metal2 [expr {$x_top - 0.13}] [expr {$n_top + 0.145}] [expr {$x_top + 0.13}] $sgate_y
via via1 $x_top [expr {$n_top + 0.275}]

# ------------------------------------------------------------------------------
# MIM bottom plates to vss
# ------------------------------------------------------------------------------

foreach {left right} {0.5 8.9  11.6 27.1} {
    rect metal3 $left 0 $right 0.4
    rect metal2 $left 0 $right 0.4
    for {set x [expr {$left + 0.3}]} {$x < $right - 0.3} {set x [expr {$x + 1.0}]} {
        via via2 $x 0.2 0.4 0.28
        via via1 [expr {$x + 0.5}] 0.2 0.3 0.26
    }
}

# ------------------------------------------------------------------------------
# Switch terminals
# ------------------------------------------------------------------------------
# top leaves on metal1 straight from the drain, vcm on metal2 below it.

set n_mid [expr {$n_bottom + 1.25}]
rect metal1 [expr {$x_top + 0.28}] [expr {$n_mid - 0.2}] $width [expr {$n_mid + 0.2}]

via via1 [expr {$x_top - 0.395}] [expr {$n_bottom + 0.2}]
rect metal2 [expr {$x_top - 0.525}] 0.6 [expr {$x_top - 0.265}] [expr {$n_bottom + 0.33}]
rect metal2 [expr {$x_top - 0.525}] 0.6 $width 0.9

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

port_label vdd    metal1 0 [expr {$height - 0.5}] 0.5 $height
port_label vss    metal1 0 0 0.5 0.5
port_label sample metal1 0 [expr {$gap_y - 0.13}] 0.3 [expr {$gap_y + 0.13}]
port_label top    metal1 [expr {$width - 0.3}] [expr {$n_mid - 0.2}] $width [expr {$n_mid + 0.2}]
port_label vcm    metal2 [expr {$width - 0.3}] 0.6 $width 0.9
port_label sgate  metal2 [expr {$x_top - 0.6}] [expr {$sgate_y - 0.15}] [expr {$x_top - 0.2}] [expr {$sgate_y + 0.15}]

rect metal1 0 [expr {$gap_y - 0.13}] $x1 [expr {$gap_y + 0.13}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

save sample_driver
gds write sample_driver.gds
quit -noprompt
