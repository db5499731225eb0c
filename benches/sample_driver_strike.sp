* ==============================================================================
* sample_driver_strike.sp   strike on sgate while the switch is held off
* ==============================================================================

.param tramp   = 2u
.param tedge   = 2n
.param trise   = 3u
.param tfall   = 5u
.param tstrike = 7u
.param qstrike = 250f
.param tau_r   = 5p
.param tau_d   = 100p
.param istrike = {qstrike / (tau_d - tau_r)}

* ------------------------------------------------------------------------------
* Supply and sources
* ------------------------------------------------------------------------------
* sample goes high once, so the driver has switched, and is low at the strike.

Vdd      vdd            0  PWL(0 0 {tramp} {vdd})

Vsample  sample_source  0  PWL(0 0  {trise} 0  {trise+tedge} {vdd}  {tfall} {vdd}  {tfall+tedge} 0)
Rsample  sample_source  sample  100

Vcm      vcm_source     0  {vcm}
Rcm      vcm_source     vcm  1k
Xvcm_decoupling  vcm 0  sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1

* ------------------------------------------------------------------------------
* Driver and load
* ------------------------------------------------------------------------------
* top carries the capacitor array's total of 2.7 pF.

xdut   vdd 0 sample top vcm sgate sample_driver
Ctop   top 0 2.7p

* ------------------------------------------------------------------------------
* Strike
* ------------------------------------------------------------------------------

Istrike  0  sgate  EXP(0 {istrike} {tstrike} {tau_r} {tstrike} {tau_d})

* EXP sources set no time-step breakpoints, so a flat PWL marks the strike
* to keep the simulator from stepping over the 100 ps pulse.
Vbreak   strike_mark  0  PWL(0 0  {tstrike} 0  {tstrike+2p} 0  {tstrike+10p} 0
+                            {tstrike+30p} 0  {tstrike+100p} 0)
Rbreak   strike_mark  0  1k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.save v(sgate)

.control
set num_threads=1
tran 1n 7.2u 0 5n

meas tran sgate_peak_v max v(sgate) from=6.99u to=7.1u
.endc

.end
