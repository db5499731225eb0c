# ==============================================================================
# comparator.tcl   layout of the StrongARM comparator
# ==============================================================================

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc hwire {layer x1 x2 y {w 0.26}} {
    rect $layer [expr {min($x1, $x2) - $w/2}] [expr {$y - $w/2}] [expr {max($x1, $x2) + $w/2}] [expr {$y + $w/2}]
}

proc vwire {layer x y1 y2 {w 0.26}} {
    rect $layer [expr {$x - $w/2}] [expr {min($y1, $y2) - $w/2}] [expr {$x + $w/2}] [expr {max($y1, $y2) + $w/2}]
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

# Vias from metal1 (1) up to metal4 (4), each with the landings that its
# enclosure rules need, so that vias stack at one point.
# Landings on pads and jogs lie flat (h), those on strips stand (v).
proc stack {x y from to {lie v}} {
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            1 {
                if {$lie eq "h"} {
                    centred via1 $x $y 0.32 0.26
                } else {
                    centred via1 $x $y 0.26 0.32
                }
            }
            2 {
                centred metal2 $x $y 0.28 0.37
                centred metal3 $x $y 0.33 0.38
                centred via2   $x $y 0.28 0.28
            }
            3 {
                centred metal3 $x $y 0.5 0.5
                centred metal4 $x $y 0.33 0.33
                centred via3   $x $y 0.32 0.32
            }
        }
    }
}

# Draws one device with the kit generator in a cell of its own and returns
# the bounding box of its channels in um.
proc device {name kind params} {
    load $name
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    select top cell
    select area nmos,pmos,pmoslvt
    set channel [select bbox]
    select clear
    save $name
    set ::chan($name) [lmap value $channel {expr {$value * 0.005}}]
}

# Places a device cell with the lower left corner of its channels at x, y and
# keeps the placed channel box under the instance name.
proc place {name instance x y} {
    load comparator
    box 0 0 0 0
    lassign $::chan($name) x0 y0 x1 y1
    getcell $name child 0 0 parent [expr {$x - $x0}]um [expr {$y - $y0}]um
    identify $instance
    set ::ch($instance) [list $x $y [expr {$x + $x1 - $x0}] [expr {$y + $y1 - $y0}]]
}

proc left   {instance} { expr {[lindex $::ch($instance) 0] - 0.145} }
proc right  {instance} { expr {[lindex $::ch($instance) 2] + 0.145} }
proc bottom {instance} { lindex $::ch($instance) 1 }
proc top    {instance} { lindex $::ch($instance) 3 }
proc middle {instance} { expr {([lindex $::ch($instance) 1] + [lindex $::ch($instance) 3]) / 2.0} }

# A strip of metal1 from the channel edge to a rail.
proc to_rail {instance x rail} {
    set y [expr {abs([bottom $instance] - $rail) < abs([top $instance] - $rail) ? [bottom $instance] + 0.1 : [top $instance] - 0.1}]
    vwire metal1 $x $y $rail 0.23
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

set up   {guard 0 topc 1 botc 0}
set down {guard 0 topc 0 botc 1}

device n042_up $nfet [concat {w 0.42 l 0.15 nf 1} $up]
device n042_dn $nfet [concat {w 0.42 l 0.15 nf 1} $down]
device n084_up $nfet [concat {w 0.84 l 0.15 nf 1} $up]
device p084_up $pfet [concat {w 0.84 l 0.15 nf 1} $up]
device p084_dn $pfet [concat {w 0.84 l 0.15 nf 1} $down]
device p168_dn $pfet [concat {w 1.68 l 0.15 nf 1} $down]
device latch_p $plvt [concat {w 1    l 0.35 nf 1} $down]
device tail    $plvt [concat {w 0.84 l 2    nf 1} $down]
device pair    $plvt [concat {w 5    l 2    nf 4} $up]
device dummy   $plvt [concat {w 5    l 2    nf 1} $up]

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# The cell is mirrored about x = axis. From the bottom: clock logic, decision
# logic, latch, input pair. Rails are shared by neighbouring rows.

set width  18.0
set height 30.0
set axis   9.0

set rail0  0.25
set rail1  9.0
set rail2  15.5
set rail3  22.2

set logic2_n 1.2
set logic2_p 7.8
set logic1_p 10.2
set logic1_n 14.3
set latch_n  16.7
set latch_p  20.0
set pair_y   23.4

proc X {offset} { expr {$::axis + $offset} }

load comparator

# ------------------------------------------------------------------------------
# Logic columns
# ------------------------------------------------------------------------------
# A column is an nfet under or over a pfet with one gate line of metal1
# between their pads. Its output leaves on metal2 at x_o, 0.62 um to the side
# s of the gate, clear of the gate's own via landing.

proc logic_device {cell instance g row width} {
    set kind [string index $cell 0]
    if {$row == 2} {
        if {$kind eq "n"} { set y $::logic2_n } else { set y [expr {$::logic2_p - $width}] }
    } else {
        if {$kind eq "n"} { set y [expr {$::logic1_n - $width}] } else { set y $::logic1_p }
    }
    place $cell $instance [expr {$g - 0.075}] $y
}

proc pad_y {instance kind row} {
    if {($kind eq "n") == ($row == 2)} {
        return [expr {[top $instance] + ($kind eq "n" ? 0.275 : 0.32)}]
    }
    return [expr {[bottom $instance] - ($kind eq "n" ? 0.275 : 0.32)}]
}

proc cells_for {row wn wp} {
    set n [format "n%03d_%s" [expr {round($wn * 100)}] [expr {$row == 2 ? "up" : "dn"}]]
    set p [format "p%03d_%s" [expr {round($wp * 100)}] [expr {$row == 2 ? "dn" : "up"}]]
    list $n $p
}

proc rails_of {row} {
    if {$row == 2} { list $::rail0 $::rail1 } else { list $::rail2 $::rail1 }
}

proc gate_line {n p g row} {
    set yn [pad_y $n n $row]
    set yp [pad_y $p p $row]
    rect metal1 [expr {$g - 0.145}] [expr {min($yn, $yp) - 0.115}] [expr {$g + 0.145}] [expr {max($yn, $yp) + 0.115}]
}

proc inverter {n p g s row {wn 0.42} {wp 0.84}} {
    lassign [cells_for $row $wn $wp] ncell pcell
    lassign [rails_of $row] nrail prail
    logic_device $ncell $n $g $row $wn
    logic_device $pcell $p $g $row $wp
    gate_line $n $p $g $row

    to_rail $n [expr {$g - $s * 0.22}] $nrail
    to_rail $p [expr {$g - $s * 0.22}] $prail

    set xd [expr {$g + $s * 0.22}]
    set xo [expr {$g + $s * 0.62}]
    stack $xd [middle $n] 1 2
    stack $xd [middle $p] 1 2
    hwire metal2 $xd $xo [middle $n]
    hwire metal2 $xd $xo [middle $p]
    vwire metal2 $xo [middle $n] [middle $p]
    return $xo
}

# Two-input NAND: input a drives the nfet next to the output, b the one on the
# rail. Column b sits 1 um to the side s of column a.
proc nand {na pa nb pb g s row} {
    lassign [cells_for $row 0.42 0.84] ncell pcell
    lassign [rails_of $row] nrail prail
    set gb [expr {$g + $s}]
    logic_device $ncell $na $g  $row 0.42
    logic_device $pcell $pa $g  $row 0.84
    logic_device $ncell $nb $gb $row 0.42
    logic_device $pcell $pb $gb $row 0.84
    gate_line $na $pa $g  $row
    gate_line $nb $pb $gb $row

    to_rail $nb [expr {$g + $s * 1.22}] $nrail
    to_rail $pa [expr {$g - $s * 0.22}] $prail
    to_rail $pb [expr {$g + $s * 1.22}] $prail

    # series node and output bars between the columns
    foreach instance [list $na $pa] {
        rect metal1 [expr {$g + $s * 0.105}] [bottom $instance] [expr {$g + $s * 0.895}] [top $instance]
    }

    set xd [expr {$g - $s * 0.22}]
    set xo [expr {$g - $s * 0.62}]
    set xp [expr {$g + $s * 0.5}]
    stack $xd [middle $na] 1 2
    stack $xp [middle $pa] 1 2
    hwire metal2 $xd $xo [middle $na]
    hwire metal2 $xo $xp [middle $pa]
    vwire metal2 $xo [middle $na] [middle $pa]
    return $xo
}

# A net on a metal3 track from an output line at x_o to gate lines.
proc track {y xo args} {
    stack $xo $y 2 3
    set xs [list $xo]
    foreach g $args {
        stack $g $y 1 3
        lappend xs $g
    }
    hwire metal3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.3
}

# ------------------------------------------------------------------------------
# Clock logic (row 2)
# ------------------------------------------------------------------------------
# rst = !(!clk & comp_en), buffered twice

set xo_ck   [inverter xMCKN xMCKP [X -4.3] 1 2]
set xo_gate [nand xMGN1 xMGP1 xMGN2 xMGP2 [X -2.3] 1 2]
set xo_b1   [inverter xMBN1 xMBP1 [X 0.3] 1 2]
set xo_b2   [inverter xMBN2 xMBP2 [X 1.9] 1 2 0.84 1.68]

set clk_track  2.95
set row2_a     3.65
set row2_b     4.35
set rst_track  5.15

# clk rises on the axis from the bottom edge
vwire metal2 [X 0] 0.13 $clk_track
track $clk_track [X 0] [X -4.3]
track $row2_a $xo_ck [X -2.3]
track $row2_a $xo_b1 [X 1.9]
track $row2_b $xo_gate [X 0.3]

# comp_en rises straight to the gate line of the rail-side NAND input
vwire metal2 [X -1.3] 0.13 2.5
stack [X -1.3] 2.5 1 2

# rst leaves on metal4 up the axis
stack $xo_b2 $rst_track 2 3
hwire metal3 $xo_b2 [X 0] $rst_track 0.3
stack [X 0] $rst_track 3 4

# ------------------------------------------------------------------------------
# Decision logic (row 1)
# ------------------------------------------------------------------------------
# Set and reset inverters mirror each other, so out_p and out_n see equal
# loads. The NAND latch and the output inverter follow on either side.

set xo_r  [inverter xMRN xMRP [X -2.53] -1 1]
set xo_s  [inverter xMSN xMSP [X 2.53] 1 1]
set xo_p  [nand xMPN1 xMPP1 xMPN2 xMPP2 [X -4.43] -1 1]
set xo_q  [nand xMQN1 xMQP1 xMQN2 xMQP2 [X 4.43] 1 1]
set xo_o  [inverter xMON xMOP [X -7.03] -1 1]

set row1_a 11.9
set row1_b 12.6
set row1_c 13.3

track $row1_a $xo_r [X -4.43]
track $row1_a $xo_s [X 4.43]
track $row1_b $xo_q [X -5.43]
track $row1_c $xo_p [X -7.03] [X 5.43]

# out leaves at the left edge
rect metal2 0 11.87 [expr {$xo_o + 0.13}] 12.13

# out_n and out_p come down from the latch
foreach side {-1 1} {
    set line [X [expr {$side * 1.93}]]
    set gate [X [expr {$side * 2.53}]]
    hwire metal2 $line $gate $row1_b
    stack $gate $row1_b 1 2 h
}

# ------------------------------------------------------------------------------
# Latch
# ------------------------------------------------------------------------------
# Each half holds a latch column and its two reset switches, placed as mirror
# images about the axis.

foreach {side suffix opposite} {-1 N P  1 P N} {
    set column [X [expr {$side * 2.2}]]
    place n084_up xMLN$suffix [expr {$column - 0.075}] $latch_n
    place latch_p xMLP$suffix [expr {$column - 0.175}] $latch_p
    place n084_up xMRI$suffix [X [expr {$side * 3.4 - 0.075}]] $latch_n
    place n042_up xMRO$suffix [X [expr {$side * 0.9 - 0.075}]] $latch_n

    # vss
    to_rail xMLN$suffix [X [expr {$side * 2.42}]] $rail2
    to_rail xMRI$suffix [X [expr {$side * 3.18}]] $rail2
    to_rail xMRO$suffix [X [expr {$side * 0.68}]] $rail2

    # gate line of the latch column
    rect metal1 [expr {$column - 0.145}] [expr {[pad_y xMLN$suffix n 2] - 0.115}] [expr {$column + 0.145}] [expr {[bottom xMLP$suffix] - 0.205}]

    # output node: drains of the column and of its reset switch
    set line [X [expr {$side * 1.93}]]
    stack [X [expr {$side * 1.98}]] [middle xMLN$suffix] 1 2
    stack [X [expr {$side * 1.88}]] 20.5 1 2
    vwire metal2 $line $row1_b 20.5 0.36
    rect metal1 [X [expr {$side * 2.095}]] $latch_n [X [expr {$side * 1.005}]] [expr {$latch_n + 0.3}]

    # integration node: source of the latch pfet and drain of its reset switch
    set node [X [expr {$side * 3.62}]]
    stack [X [expr {$side * 2.52}]] 20.5 1 2
    hwire metal2 [X [expr {$side * 2.52}]] $node 20.5
    stack $node 20.5 2 4
    stack $node [middle xMRI$suffix] 1 4
}

# rst to the reset switches and the tail
hwire metal3 [X -3.4] [X 3.4] 18.3 0.3
foreach offset {-3.4 3.4} {
    stack [X $offset] 18.3 2 3
    stack [X $offset] [expr {[top xMRIN] + 0.275}] 1 2 h
    vwire metal2 [X $offset] [expr {[top xMRIN] + 0.275}] 18.3
}
foreach offset {-0.9 0.9} {
    stack [X $offset] 18.3 2 3
    stack [X $offset] [expr {[top xMRON] + 0.275}] 1 2 h
    vwire metal2 [X $offset] [expr {[top xMRON] + 0.275}] 18.3
}
vwire metal4 [X 0] $rst_track 19.68 0.33
stack [X 0] 18.3 3 4
stack [X 0] 19.68 1 4 h

# Cross coupling: each output jogs toward the axis on metal2, then crosses
# on metal1 to the other column's gate line.
foreach {side y} {-1 18.7  1 19.2} {
    set line [X [expr {$side * 1.93}]]
    set jog  [X [expr {$side * 1.5}]]
    hwire metal2 $line $jog $y
    stack $jog $y 1 2 h
    hwire metal1 $jog [X [expr {-$side * 2.2}]] $y
}

# tail device on the axis
place tail xMTAIL [X -1] $latch_p
to_rail xMTAIL [X -1.145] $rail3
stack [X 1.145] 20.42 1 2
vwire metal2 [X 1.145] 20.42 [expr {$pair_y + 0.5}]

# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------
# Fingers A B B A (A = MINP on inp, B = MINN on inn) share the tail strips.
# Strips from the left: lat_n, tail, lat_p, tail, lat_n. The dummies stand on
# diffusion of their own because LVS drops a dummy only when its gate, source
# and drain are one net.

place pair xMINP [X -4.435] $pair_y
place dummy xDUML [X -7.285] $pair_y
place dummy xDUMR [X 5.285] $pair_y

set pad [expr {[top xMINP] + 0.32}]

# tail
hwire metal2 [X -2.29] [X 2.29] [expr {$pair_y + 0.5}]
foreach offset {-2.29 2.29} { stack [X $offset] [expr {$pair_y + 0.5}] 1 2 }

# lat_p
set y [expr {$pair_y + 2}]
stack [X 0] $y 1 2
hwire metal2 [X 0] [X 3.62] $y
stack [X 3.62] $y 2 4

# lat_n
set y [expr {$pair_y + 3.5}]
foreach offset {-4.58 4.58} { stack [X $offset] $y 1 2 }
hwire metal2 [X -4.58] [X 4.58] $y
stack [X -3.62] $y 2 4

# integration nodes run to the top edge, where the trim array abuts
foreach offset {-3.62 3.62} {
    vwire metal4 [X $offset] [expr {[middle xMRIN] + 0.1}] [expr {$height - 0.165}] 0.33
}

# inn on the pad row, inp one track above
rect metal2 0 [expr {$pad - 0.13}] [X 1.275] [expr {$pad + 0.13}]
foreach offset {-1.145 1.145} { stack [X $offset] $pad 1 2 }
set inp_y [expr {$pad + 0.68}]
foreach offset {-3.435 3.435} {
    vwire metal1 [X $offset] $pad $inp_y 0.3
    stack [X $offset] $inp_y 1 2
}
rect metal2 0 [expr {$inp_y - 0.13}] [X 3.565] [expr {$inp_y + 0.13}]

# dummies: gate, strips and bulk on vdd
foreach {offset outer} {-6.285 -7.43  6.285 7.43} {
    foreach strip [list $outer [expr {2 * $offset - $outer}]] {
        to_rail [expr {$offset < 0 ? "xDUML" : "xDUMR"}] [X $strip] $rail3
    }
    set x [X $outer]
    rect metal1 [expr {$x - 0.115}] [expr {$pad - 0.4}] [expr {$x + 0.115}] [expr {$pad + 0.115}]
    rect metal1 $x [expr {$pad - 0.115}] [expr {$x + ($outer < 0 ? 0.3 : -0.3)}] [expr {$pad + 0.115}]
}

# ------------------------------------------------------------------------------
# Rails, wells and taps
# ------------------------------------------------------------------------------

foreach y [list $rail0 $rail1 $rail2 $rail3] {
    rect metal1 0 [expr {$y - 0.25}] $width [expr {$y + 0.25}]
}
proc tap {kind y x1 x2} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $diff   $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $cont   [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali  $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect viali   [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

tap p $rail0 0.3 [expr {$width - 0.3}]
tap p $rail2 0.3 [expr {$width - 0.3}]
rect nwell 0.1 5.4 [expr {$width - 0.1}] 11.8
tap n $rail1 0.5 [expr {$width - 0.5}]
rect nwell [X -8.1] 19.3 [X 8.1] 29.3
tap n $rail3 [X -7.7] [X 7.7]

# supply straps at the cell edges
vwire metal3 0.3 $rail0 $rail2 0.3
vwire metal3 [expr {$width - 0.3}] $rail1 $rail3 0.3
foreach y [list $rail0 $rail2] { stack 0.3 $y 1 3 }
foreach y [list $rail1 $rail3] { stack [expr {$width - 0.3}] $y 1 3 }

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

port_label vdd     metal1 0.6 [expr {$rail1 - 0.25}] 1.1 [expr {$rail1 + 0.25}]
port_label vss     metal1 0.6 0 1.1 0.5
port_label clk     metal2 [X -0.13] 0 [X 0.13] 0.3
port_label comp_en metal2 [X -1.43] 0 [X -1.17] 0.3
port_label inp     metal2 0 [expr {$inp_y - 0.13}] 0.3 [expr {$inp_y + 0.13}]
port_label inn     metal2 0 [expr {$pad - 0.13}] 0.3 [expr {$pad + 0.13}]
port_label out     metal2 0 11.87 0.3 12.13
port_label lat_p   metal4 [X 3.455] [expr {$height - 0.3}] [X 3.785] $height
port_label lat_n   metal4 [X -3.785] [expr {$height - 0.3}] [X -3.455] $height

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

save comparator
gds write comparator.gds
quit -noprompt
