gate generator boost ratio and rise time at vin = 1.5 V
* ==============================================================================
* gate_generator_boost.sp   boost ratio and rise time of the gate generator
* ==============================================================================

.param tclk  = {1/600k}
.param tramp = 2u
.param tedge = 2n
.param ttrack = {4.5*tclk}

* ------------------------------------------------------------------------------
* Supply and inputs
* ------------------------------------------------------------------------------
* track rises on a falling clk edge and stays high for one cycle in four. The
* first track phase follows three hold cycles after the ramp, so the booster
* has charged the boost capacitor by then.

Vdd     vdd           0  PWL(0 0 {tramp} {vdd})

Vclk    clk_source    0  PULSE(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk    clk_source    clk    50

Vtrack  track_source  0  PULSE(0 {vdd} {ttrack} {tedge} {tedge} {tclk-tedge} {4*tclk})
Rtrack  track_source  track  100

Vin     vin_source    0  1.5
Rin     vin_source    vin    1k

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------
* vg drives the eleven input switches of the bit switches. Each bottom plate
* carries 1 pF, which is about the MSB's share of the 2.0 to 3.5 pF array and
* more than any other bit's. The vg wire is twice the converter's 15 fF
* estimate.

xgate    vdd 0 clk track vin vg gate_generator

xswitch9  vin vg bot9 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xswitch8  vin vg bot8 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xswitch7  vin vg bot7 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xswitch6  vin vg bot6 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xswitch5  vin vg bot5 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xswitch4  vin vg bot4 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xswitch3  vin vg bot3 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xswitch2  vin vg bot2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xswitch1  vin vg bot1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xswitch0  vin vg bot0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xswitchd  vin vg botd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

cbot9  bot9  0  1p
cbot8  bot8  0  1p
cbot7  bot7  0  1p
cbot6  bot6  0  1p
cbot5  bot5  0  1p
cbot4  bot4  0  1p
cbot3  bot3  0  1p
cbot2  bot2  0  1p
cbot1  bot1  0  1p
cbot0  bot0  0  1p
cbotd  botd  0  1p

cwire_vg  vg  0  30f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Each level is read 10 ns before track starts to fall, at 9.157, 15.823,
* 22.490, 29.157 and 35.823 us.

.save v(vdd) v(vg) v(vin)

.control
set num_threads=1
tran 1n 35.84u 0 5n

meas tran vdd_level find v(vdd) at=5u
meas tran vg0  find v(vg)  at=9.15667u
meas tran vin0 find v(vin) at=9.15667u
meas tran vg1  find v(vg)  at=15.82333u
meas tran vin1 find v(vin) at=15.82333u
meas tran vg2  find v(vg)  at=22.49u
meas tran vin2 find v(vin) at=22.49u
meas tran vg3  find v(vg)  at=29.15667u
meas tran vin3 find v(vin) at=29.15667u
meas tran vg4  find v(vg)  at=35.82333u
meas tran vin4 find v(vin) at=35.82333u
let boost0 = vg0 - vin0
let boost1 = vg1 - vin1
let boost2 = vg2 - vin2
let boost3 = vg3 - vin3
let boost4 = vg4 - vin4
compose boost_levels values $&boost0 $&boost1 $&boost2 $&boost3 $&boost4
let boost_ratio = vecmin(boost_levels) / vdd_level
print boost_ratio

* Rise of vg, 10 to 90 % of its level, in the track phase from 27.5 us
let vg_low_mark  = 0.1 * vg3
let vg_high_mark = 0.9 * vg3
meas tran vg_t10 when v(vg)=$&vg_low_mark  rise=1 from=27.4u
meas tran vg_t90 when v(vg)=$&vg_high_mark rise=1 from=27.4u
let vg_rise_ns = (vg_t90 - vg_t10) * 1e9
print vg_rise_ns
.endc

.end
