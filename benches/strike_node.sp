* ==============================================================================
* strike_node.sp   strikes on vg and sgate while holding
* ==============================================================================

.param tclk    = {1/600k}
.param tramp   = 2u
.param tedge   = 2n
.param tau_r   = 5p
.param tau_d   = 100p
.param istrike = {qstrike / (tau_d - tau_r)}
.param tvg     = 8u
.param tsgate  = 9u

* ------------------------------------------------------------------------------
* Supply, sources and held logic
* ------------------------------------------------------------------------------
* track and sample stay low, as in a conversion, and the DAC holds mid-code.
* vin sits at 0 V, where a switch lifted by a strike would pass the most charge.

Vdd     vdd          0  PWL(0 0 {tramp} {vdd})

Vin     vin_source   0  0
Rin     vin_source   vin   1k

Vref    vref_source  0  {vref}
Rref    vref_source  vref  100

Vcm     vcm_source   0  {vcm}
Rcm     vcm_source   vcm   1k
Xvcm_decoupling  vcm 0  sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1

Vclk    clk_source   0  PULSE(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk    clk_source   clk     100

Rtrack  0  track   100
Rsample 0  sample  100
Rbit9   vdd  bit9  100
Rbit8   0    bit8  100
Rbit7   0    bit7  100
Rbit6   0    bit6  100
Rbit5   0    bit5  100
Rbit4   0    bit4  100
Rbit3   0    bit3  100
Rbit2   0    bit2  100
Rbit1   0    bit1  100
Rbit0   0    bit0  100
Rbitd   0    bitd  100

* ------------------------------------------------------------------------------
* Input network
* ------------------------------------------------------------------------------

xgate    vdd 0 clk track vin vg gate_generator
xtiming  vdd 0 clk track clk_late hold hold_n track_timing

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
* Strikes
* ------------------------------------------------------------------------------
* Double exponential of charge qstrike into each PMOS drain node in turn.

Istrike_vg     0  vg     EXP(0 {istrike} {tvg} {tau_r} {tvg} {tau_d})
Istrike_sgate  0  sgate  EXP(0 {istrike} {tsgate} {tau_r} {tsgate} {tau_d})

* EXP sources set no time-step breakpoints, so a flat PWL marks each strike
* to keep the simulator from stepping over the 100 ps pulse.
Vbreak  strike_mark  0  PWL(0 0  {tvg} 0  {tvg+2p} 0  {tvg+10p} 0  {tvg+30p} 0  {tvg+100p} 0
+                           {tsgate} 0  {tsgate+2p} 0  {tsgate+10p} 0  {tsgate+30p} 0  {tsgate+100p} 0)
Rbreak  strike_mark  0  1k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.save v(vg) v(sgate) v(top) v(b0)

.control
set num_threads=1
tran 1n 9.5u 0 5n

meas tran vg_peak_v    max v(vg)    from=7.99u to=8.1u
meas tran sgate_peak_v max v(sgate) from=8.99u to=9.1u
.endc

.end
