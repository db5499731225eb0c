* ==============================================================================
* track.sp   input network sampling and start-up bench
* ==============================================================================

.param tclk  = {1/600k}
.param tramp = 2u
.param tedge = 2n

* ------------------------------------------------------------------------------
* Supply and analog sources
* ------------------------------------------------------------------------------

Vdd     vdd          0  PWL(0 0 {tramp} {vdd})

Vin     vin_source   0  PWL(0 1.5  13.3333u 1.5  13.3353u 0  33.3333u 0  33.3353u 0.5
+                           53.3333u 0.5  53.3353u 1.0  73.3333u 1.0  73.3353u 1.5)
Rin     vin_source   vin   1k

Vref    vref_source  0  {vref}
Rref    vref_source  vref  100

Vcm     vcm_source   0  {vcm}
Rcm     vcm_source   vcm   1k
Xvcm_decoupling  vcm 0  sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1

* ------------------------------------------------------------------------------
* Clock and sequencer outputs
* ------------------------------------------------------------------------------
* Frames start at 3.333 us, 12 cycles each, with codes 1023, 0, 341, 682 and
* 1023 for vin = 1.5, 0, 0.5, 1.0 and 1.5 V. Each bit follows its ideal SAR
* trial, and vin moves in cycle 6 of the frame before. sample runs from the
* falling edge of cycle 0 to that of cycle 1, and track from the rising edge of
* cycle 1 to that of cycle 2. A bit that falls does so at the rising clock
* edge, and a bit that rises does so 40 ns later, where clk_late would let it.

Vclk    clk_source     0  PULSE(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk    clk_source     clk     100

Vsample sample_source  0  PULSE(0 {vdd} {2.5*tclk} {tedge} {tedge} {tclk-tedge} {12*tclk})
Rsample sample_source  sample  100

Vtrack  track_source   0  PULSE(0 {vdd} {3*tclk} {tedge} {tedge} {tclk-tedge} {12*tclk})
Rtrack  track_source   track   100

Vbit9 bit9_source 0 PWL(
+ 0 0  3.3733u 0  3.3753u {vdd}  28.3333u {vdd}  28.3353u 0
+ 43.3733u 0  43.3753u {vdd}  48.3333u {vdd}  48.3353u 0
+ 63.3733u 0  63.3753u {vdd})
Vbit8 bit8_source 0 PWL(
+ 0 0  8.3733u 0  8.3753u {vdd}  23.3333u {vdd}  23.3353u 0
+ 28.3733u 0  28.3753u {vdd}  30.0000u {vdd}  30.0020u 0
+ 48.3733u 0  48.3753u {vdd}  63.3333u {vdd}  63.3353u 0
+ 68.3733u 0  68.3753u {vdd}  70.0000u {vdd}  70.0020u 0
+ 88.3733u 0  88.3753u {vdd})
Vbit7 bit7_source 0 PWL(
+ 0 0  10.0400u 0  10.0420u {vdd}  23.3333u {vdd}  23.3353u 0
+ 30.0400u 0  30.0420u {vdd}  31.6667u {vdd}  31.6687u 0
+ 50.0400u 0  50.0420u {vdd}  51.6667u {vdd}  51.6687u 0
+ 70.0400u 0  70.0420u {vdd}  83.3333u {vdd}  83.3353u 0
+ 90.0400u 0  90.0420u {vdd})
Vbit6 bit6_source 0 PWL(
+ 0 0  11.7067u 0  11.7087u {vdd}  23.3333u {vdd}  23.3353u 0
+ 31.7067u 0  31.7087u {vdd}  33.3333u {vdd}  33.3353u 0
+ 51.7067u 0  51.7087u {vdd}  63.3333u {vdd}  63.3353u 0
+ 71.7067u 0  71.7087u {vdd}  73.3333u {vdd}  73.3353u 0
+ 91.7067u 0  91.7087u {vdd})
Vbit5 bit5_source 0 PWL(
+ 0 0  13.3733u 0  13.3753u {vdd}  23.3333u {vdd}  23.3353u 0
+ 33.3733u 0  33.3753u {vdd}  35.0000u {vdd}  35.0020u 0
+ 53.3733u 0  53.3753u {vdd}  55.0000u {vdd}  55.0020u 0
+ 73.3733u 0  73.3753u {vdd}  83.3333u {vdd}  83.3353u 0
+ 93.3733u 0  93.3753u {vdd})
Vbit4 bit4_source 0 PWL(
+ 0 0  15.0400u 0  15.0420u {vdd}  23.3333u {vdd}  23.3353u 0
+ 35.0400u 0  35.0420u {vdd}  36.6667u {vdd}  36.6687u 0
+ 55.0400u 0  55.0420u {vdd}  63.3333u {vdd}  63.3353u 0
+ 75.0400u 0  75.0420u {vdd}  76.6667u {vdd}  76.6687u 0
+ 95.0400u 0  95.0420u {vdd})
Vbit3 bit3_source 0 PWL(
+ 0 0  16.7067u 0  16.7087u {vdd}  23.3333u {vdd}  23.3353u 0
+ 36.7067u 0  36.7087u {vdd}  38.3333u {vdd}  38.3353u 0
+ 56.7067u 0  56.7087u {vdd}  58.3333u {vdd}  58.3353u 0
+ 76.7067u 0  76.7087u {vdd}  83.3333u {vdd}  83.3353u 0
+ 96.7067u 0  96.7087u {vdd})
Vbit2 bit2_source 0 PWL(
+ 0 0  18.3733u 0  18.3753u {vdd}  23.3333u {vdd}  23.3353u 0
+ 38.3733u 0  38.3753u {vdd}  40.0000u {vdd}  40.0020u 0
+ 58.3733u 0  58.3753u {vdd}  63.3333u {vdd}  63.3353u 0
+ 78.3733u 0  78.3753u {vdd}  80.0000u {vdd}  80.0020u 0
+ 98.3733u 0  98.3753u {vdd})
Vbit1 bit1_source 0 PWL(
+ 0 0  20.0400u 0  20.0420u {vdd}  23.3333u {vdd}  23.3353u 0
+ 40.0400u 0  40.0420u {vdd}  41.6667u {vdd}  41.6687u 0
+ 60.0400u 0  60.0420u {vdd}  61.6667u {vdd}  61.6687u 0
+ 80.0400u 0  80.0420u {vdd}  83.3333u {vdd}  83.3353u 0
+ 100.0400u 0  100.0420u {vdd})
Vbit0 bit0_source 0 PWL(
+ 0 0  21.7067u 0  21.7087u {vdd}  23.3333u {vdd}  23.3353u 0
+ 41.7067u 0  41.7087u {vdd}  43.3333u {vdd}  43.3353u 0
+ 61.7067u 0  61.7087u {vdd}  63.3333u {vdd}  63.3353u 0
+ 81.7067u 0  81.7087u {vdd}  83.3333u {vdd}  83.3353u 0
+ 101.7067u 0  101.7087u {vdd})

Rbit9  bit9_source  bit9  100
Rbit8  bit8_source  bit8  100
Rbit7  bit7_source  bit7  100
Rbit6  bit6_source  bit6  100
Rbit5  bit5_source  bit5  100
Rbit4  bit4_source  bit4  100
Rbit3  bit3_source  bit3  100
Rbit2  bit2_source  bit2  100
Rbit1  bit1_source  bit1  100
Rbit0  bit0_source  bit0  100
Rbitd   0  bitd  100

* Time points through the plate makes after each track end
* The hold lines make every plate 20 to 40 ns after track falls, and the
* top plate moves within a few ns of that. A flat source with a point every
* 0.25 ns over that window, repeated every frame, keeps the 5 ns maximum step
* from stepping over the move.
Vmake_steps make_steps 0 PWL(
+ 0n 0  0.25n 0  0.5n 0  0.75n 0  1n 0  1.25n 0  1.5n 0  1.75n 0  2n 0  2.25n 0
+ 2.5n 0  2.75n 0  3n 0  3.25n 0  3.5n 0  3.75n 0  4n 0  4.25n 0  4.5n 0  4.75n 0
+ 5n 0  5.25n 0  5.5n 0  5.75n 0  6n 0  6.25n 0  6.5n 0  6.75n 0  7n 0  7.25n 0
+ 7.5n 0  7.75n 0  8n 0  8.25n 0  8.5n 0  8.75n 0  9n 0  9.25n 0  9.5n 0  9.75n 0
+ 10n 0  10.25n 0  10.5n 0  10.75n 0  11n 0  11.25n 0  11.5n 0  11.75n 0  12n 0  12.25n 0
+ 12.5n 0  12.75n 0  13n 0  13.25n 0  13.5n 0  13.75n 0  14n 0  14.25n 0  14.5n 0  14.75n 0
+ 15n 0  15.25n 0  15.5n 0  15.75n 0  16n 0  16.25n 0  16.5n 0  16.75n 0  17n 0  17.25n 0
+ 17.5n 0  17.75n 0  18n 0  18.25n 0  18.5n 0  18.75n 0  19n 0  19.25n 0  19.5n 0  19.75n 0
+ 20n 0  20.25n 0  20.5n 0  20.75n 0  21n 0  21.25n 0  21.5n 0  21.75n 0  22n 0  22.25n 0
+ 22.5n 0  22.75n 0  23n 0  23.25n 0  23.5n 0  23.75n 0  24n 0  24.25n 0  24.5n 0  24.75n 0
+ 25n 0  25.25n 0  25.5n 0  25.75n 0  26n 0  26.25n 0  26.5n 0  26.75n 0  27n 0  27.25n 0
+ 27.5n 0  27.75n 0  28n 0  28.25n 0  28.5n 0  28.75n 0  29n 0  29.25n 0  29.5n 0  29.75n 0
+ 30n 0
+ 20u 0 r=0 td={4*tclk+15n})
Rmake_steps make_steps 0 1k

* ------------------------------------------------------------------------------
* Input network
* ------------------------------------------------------------------------------

xgate    vdd 0 clk track vin vg gate_generator
xtiming  vdd 0 clk track clk_late hold hold_n track_timing

* wire estimates of the converter netlist
cwire_hold      hold      0  60f
cwire_hold_n    hold_n    0  60f
cwire_clk_late  clk_late  0  25f

xbit9  vdd 0 vin vref vg hold hold_n bit9 b9 bit_switch
xbit8  vdd 0 vin vref vg hold hold_n bit8 b8 bit_switch
xbit7  vdd 0 vin vref vg hold hold_n bit7 b7 bit_switch
xbit6  vdd 0 vin vref vg hold hold_n bit6 b6 bit_switch
xbit5  vdd 0 vin vref vg hold hold_n bit5 b5 bit_switch
xbit4  vdd 0 vin vref vg hold hold_n bit4 b4 bit_switch
xbit3  vdd 0 vin vref vg hold hold_n bit3 b3 bit_switch
xbit2  vdd 0 vin vref vg hold hold_n bit2 b2 bit_switch
xbit1  vdd 0 vin vref vg hold hold_n bit1 b1 bit_switch
xbit0  vdd 0 vin vref vg hold hold_n bit0 b0 bit_switch
xbitd  vdd 0 vin vref vg hold hold_n bitd bd bit_switch

xdac     top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd 0 cdac

xsample  vdd 0 sample top vcm sgate sample_driver

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.save v(vdd) v(vin) v(vin_source) v(vref) v(vref_source) v(vcm) v(vcm_source)
+ v(vg) v(top) v(sgate) v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(bd)
+ v(xgate.boost_a) v(xgate.boost_b) v(xgate.cap_top) v(xgate.cap_bot) v(xgate.gate_p)
+ v(xgate.hold_late) v(xgate.track_on) v(xgate.pull_gate) v(xgate.pull_mid)
+ v(xgate.slow_gate) v(xgate.pass_on)
+ v(hold) v(hold_n) v(clk_late)
+ v(xbit9.ref_gate) v(xbit8.ref_gate) v(xbit7.ref_gate) v(xbit6.ref_gate) v(xbit5.ref_gate)
+ v(xbit4.ref_gate) v(xbit3.ref_gate) v(xbit2.ref_gate) v(xbit1.ref_gate) v(xbit0.ref_gate)
+ v(xbitd.ref_gate)
+ v(xbit9.ground_gate) v(xbit8.ground_gate) v(xbit7.ground_gate) v(xbit6.ground_gate)
+ v(xbit5.ground_gate) v(xbit4.ground_gate) v(xbit3.ground_gate) v(xbit2.ground_gate)
+ v(xbit1.ground_gate) v(xbit0.ground_gate) v(xbitd.ground_gate)

.control
set num_threads=1
tran 1n 103.4u 0 5n

meas tran vref_level find v(vref_source) at=1u
meas tran vdd_level  find v(vdd) at=3u
let lsb = vref_level / 1024

* Sampling error
* The sampled charge is C_tot * (V(top) - mean bottom voltage), the mean taken
* over the bottom plates with their unit weights. Its error against the ideal
* C_tot * (vcm - vin) is read just before sample falls, in LSB of vref / 1024.
let bottom = (512*v(b9) + 256*v(b8) + 128*v(b7) + 64*v(b6) + 32*v(b5) + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + 1*v(b0) + v(bd)) / 1024
let charge_error = (v(top) - v(vcm_source)) - (bottom - v(vin_source))
meas tran error_frame1 find charge_error at=25.8333u
meas tran error_frame2 find charge_error at=45.8333u
meas tran error_frame3 find charge_error at=65.8333u
meas tran error_frame4 find charge_error at=85.8333u
compose sample_errors values $&error_frame1 $&error_frame2 $&error_frame3 $&error_frame4
let error_lsb = vecmax(abs(sample_errors)) / lsb

* Boost at the end of each track phase
meas tran vg_end0 find v(vg) at=6.6u
meas tran vin_end0 find v(vin) at=6.6u
meas tran vg_end1 find v(vg) at=26.6u
meas tran vin_end1 find v(vin) at=26.6u
meas tran vg_end2 find v(vg) at=46.6u
meas tran vin_end2 find v(vin) at=46.6u
meas tran vg_end3 find v(vg) at=66.6u
meas tran vin_end3 find v(vin) at=66.6u
meas tran vg_end4 find v(vg) at=86.6u
meas tran vin_end4 find v(vin) at=86.6u
let boost0 = vg_end0 - vin_end0
let boost1 = vg_end1 - vin_end1
let boost2 = vg_end2 - vin_end2
let boost3 = vg_end3 - vin_end3
let boost4 = vg_end4 - vin_end4
compose boost_levels values $&boost0 $&boost1 $&boost2 $&boost3 $&boost4
let boost_ratio_min = vecmin(boost_levels) / vdd_level

* Start-up
* Frames 0 and 4 both track 1.5 V, so frame 4 gives the settled level.
let ready_level = 0.98 * vg_end4
meas tran ready_time when v(vg)=$&ready_level rise=1 from=2u
let startup_cycles = (ready_time - 2u) * 600k

* Top-plate rise from each track start to the sampling instant
let top_offset = v(top) - v(vcm)
meas tran top_rise0 max top_offset from=5u  to=5.8u
meas tran top_rise1 max top_offset from=25u to=25.8u
meas tran top_rise2 max top_offset from=45u to=45.8u
meas tran top_rise3 max top_offset from=65u to=65.8u
meas tran top_rise4 max top_offset from=85u to=85.8u
compose top_rises values $&top_rise0 $&top_rise1 $&top_rise2 $&top_rise3 $&top_rise4
let top_rise_v = vecmax(top_rises)

* Top-plate low point from each track end to 200 ns after it
meas tran top_low0 min v(top) from=6.6667u  to=6.8667u
meas tran top_low1 min v(top) from=26.6667u to=26.8667u
meas tran top_low2 min v(top) from=46.6667u to=46.8667u
meas tran top_low3 min v(top) from=66.6667u to=66.8667u
meas tran top_low4 min v(top) from=86.6667u to=86.8667u
compose top_lows values $&top_low0 $&top_low1 $&top_low2 $&top_low3 $&top_low4
let top_low_v = vecmin(top_lows)

* Device stress after the supply ramp
* A device counts as conducting while its gate is 0.3 V past the lower (NMOS)
* or upper (PMOS) end of its channel, below every corner's threshold. The
* pull-down cascode is left out of the conducting figure and reported apart.
let window = time gt 2u

* NMOS terminals (gate, drain, source)
let ngate1  = v(xgate.boost_b)
let ndrain1  = v(vdd)
let nsource1  = v(xgate.boost_a)
let ngate2  = v(xgate.boost_a)
let ndrain2  = v(vdd)
let nsource2  = v(xgate.boost_b)
let ngate3  = v(xgate.boost_a)
let ndrain3  = v(vdd)
let nsource3  = v(xgate.cap_top)
let ngate4  = v(xgate.hold_late)
let ndrain4  = v(xgate.cap_bot)
let nsource4  = 0 * v(vdd)
let ngate5  = v(vg)
let ndrain5  = v(vin)
let nsource5  = v(xgate.cap_bot)
let ngate6  = v(vg)
let ndrain6  = v(xgate.gate_p)
let nsource6  = v(xgate.cap_bot)
let ngate7  = v(xgate.track_on)
let ndrain7  = v(xgate.slow_gate)
let nsource7  = v(xgate.cap_bot)
let ngate8  = v(xgate.pull_gate)
let ndrain8  = v(xgate.pull_mid)
let nsource8  = 0 * v(vdd)
let ngate9  = v(sgate)
let ndrain9  = v(top)
let nsource9  = v(vcm)
let ngate10 = v(vg)
let ndrain10 = v(vin)
let nsource10 = v(b9)
let ngate11 = v(xbit9.ground_gate)
let ndrain11 = v(b9)
let nsource11 = 0 * v(vdd)
let ngate12 = v(vg)
let ndrain12 = v(vin)
let nsource12 = v(b8)
let ngate13 = v(xbit8.ground_gate)
let ndrain13 = v(b8)
let nsource13 = 0 * v(vdd)
let ngate14 = v(vg)
let ndrain14 = v(vin)
let nsource14 = v(b7)
let ngate15 = v(xbit7.ground_gate)
let ndrain15 = v(b7)
let nsource15 = 0 * v(vdd)
let ngate16 = v(vg)
let ndrain16 = v(vin)
let nsource16 = v(b6)
let ngate17 = v(xbit6.ground_gate)
let ndrain17 = v(b6)
let nsource17 = 0 * v(vdd)
let ngate18 = v(vg)
let ndrain18 = v(vin)
let nsource18 = v(b5)
let ngate19 = v(xbit5.ground_gate)
let ndrain19 = v(b5)
let nsource19 = 0 * v(vdd)
let ngate20 = v(vg)
let ndrain20 = v(vin)
let nsource20 = v(b4)
let ngate21 = v(xbit4.ground_gate)
let ndrain21 = v(b4)
let nsource21 = 0 * v(vdd)
let ngate22 = v(vg)
let ndrain22 = v(vin)
let nsource22 = v(b3)
let ngate23 = v(xbit3.ground_gate)
let ndrain23 = v(b3)
let nsource23 = 0 * v(vdd)
let ngate24 = v(vg)
let ndrain24 = v(vin)
let nsource24 = v(b2)
let ngate25 = v(xbit2.ground_gate)
let ndrain25 = v(b2)
let nsource25 = 0 * v(vdd)
let ngate26 = v(vg)
let ndrain26 = v(vin)
let nsource26 = v(b1)
let ngate27 = v(xbit1.ground_gate)
let ndrain27 = v(b1)
let nsource27 = 0 * v(vdd)
let ngate28 = v(vg)
let ndrain28 = v(vin)
let nsource28 = v(b0)
let ngate29 = v(xbit0.ground_gate)
let ndrain29 = v(b0)
let nsource29 = 0 * v(vdd)
let ngate30 = v(vg)
let ndrain30 = v(vin)
let nsource30 = v(bd)
let ngate31 = v(xbitd.ground_gate)
let ndrain31 = v(bd)
let nsource31 = 0 * v(vdd)
let ngate32 = v(vg)
let ndrain32 = v(xgate.slow_gate)
let nsource32 = v(xgate.cap_bot)
let ngate33 = v(xgate.gate_p)
let ndrain33 = v(xgate.pass_on)
let nsource33 = v(xgate.cap_bot)

* PMOS terminals (gate, drain, source)
let pgate1  = v(xgate.gate_p)
let pdrain1  = v(vg)
let psource1  = v(xgate.cap_top)
let pgate2  = v(vg)
let pdrain2  = v(xgate.gate_p)
let psource2  = v(xgate.cap_top)
let pgate3  = v(xbit9.ref_gate)
let pdrain3  = v(b9)
let psource3  = v(vref)
let pgate4  = v(xbit8.ref_gate)
let pdrain4  = v(b8)
let psource4  = v(vref)
let pgate5  = v(xbit7.ref_gate)
let pdrain5  = v(b7)
let psource5  = v(vref)
let pgate6  = v(xbit6.ref_gate)
let pdrain6  = v(b6)
let psource6  = v(vref)
let pgate7  = v(xbit5.ref_gate)
let pdrain7  = v(b5)
let psource7  = v(vref)
let pgate8  = v(xbit4.ref_gate)
let pdrain8  = v(b4)
let psource8  = v(vref)
let pgate9  = v(xbit3.ref_gate)
let pdrain9  = v(b3)
let psource9  = v(vref)
let pgate10 = v(xbit2.ref_gate)
let pdrain10 = v(b2)
let psource10 = v(vref)
let pgate11 = v(xbit1.ref_gate)
let pdrain11 = v(b1)
let psource11 = v(vref)
let pgate12 = v(xbit0.ref_gate)
let pdrain12 = v(b0)
let psource12 = v(vref)
let pgate13 = v(xbitd.ref_gate)
let pdrain13 = v(bd)
let psource13 = v(vref)
let pgate14 = v(xgate.slow_gate)
let pdrain14 = v(vg)
let psource14 = v(xgate.cap_top)
let pgate15 = v(vg)
let pdrain15 = v(xgate.slow_gate)
let psource15 = v(xgate.cap_top)
let pgate16 = v(xgate.pass_on)
let pdrain16 = v(xgate.gate_p)
let psource16 = v(xgate.cap_top)
let pgate17 = v(xgate.gate_p)
let pdrain17 = v(xgate.pass_on)
let psource17 = v(xgate.cap_top)

let oxide_max_v  = 0
let vds_on_max_v = 0

foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33
  let gate_drain  = abs(ngate$i - ndrain$i)
  let gate_source = abs(ngate$i - nsource$i)
  let oxide = vecmax(window * (gate_drain + gate_source + abs(gate_drain - gate_source)) / 2)
  let oxide_max_v = (oxide_max_v + oxide + abs(oxide_max_v - oxide)) / 2
  let channel_low = (ndrain$i + nsource$i - abs(ndrain$i - nsource$i)) / 2
  let vds_on = vecmax(window * ((ngate$i - channel_low) gt 0.3) * abs(ndrain$i - nsource$i))
  let vds_on_max_v = (vds_on_max_v + vds_on + abs(vds_on_max_v - vds_on)) / 2
end

foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let gate_drain  = abs(pgate$i - pdrain$i)
  let gate_source = abs(pgate$i - psource$i)
  let oxide = vecmax(window * (gate_drain + gate_source + abs(gate_drain - gate_source)) / 2)
  let oxide_max_v = (oxide_max_v + oxide + abs(oxide_max_v - oxide)) / 2
  let channel_high = (pdrain$i + psource$i + abs(pdrain$i - psource$i)) / 2
  let vds_on = vecmax(window * ((channel_high - pgate$i) gt 0.3) * abs(pdrain$i - psource$i))
  let vds_on_max_v = (vds_on_max_v + vds_on + abs(vds_on_max_v - vds_on)) / 2
end

* Pull-down cascode
let cascode_gate_drain  = abs(v(vdd) - v(vg))
let cascode_gate_source = abs(v(vdd) - v(xgate.pull_mid))
let oxide = vecmax(window * (cascode_gate_drain + cascode_gate_source + abs(cascode_gate_drain - cascode_gate_source)) / 2)
let oxide_max_v = (oxide_max_v + oxide + abs(oxide_max_v - oxide)) / 2
let cascode_vds_off_v = vecmax(window * abs(v(vg) - v(xgate.pull_mid)))

* Figures
print error_lsb
print startup_cycles
print boost_ratio_min
print oxide_max_v
print vds_on_max_v
print cascode_vds_off_v
print top_rise_v
print top_low_v
shell env PYTHONPATH=$ROOT python3 -m isard.posts cputime
.endc

.end
