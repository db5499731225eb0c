comparator input-referred noise, estimate from .noise
* ==============================================================================
* comparator_noise.sp   integration-phase noise of the comparator
* ==============================================================================

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so this is an estimate from .noise: the comparator is held in its
* integration phase with the latch nodes pinned at their mid-integration
* level, and the input-referred density is weighted by the integrate-and-dump
* response of the measured integration time.

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
vdd      vdd    0  {vdd}
vss      vss    0  0
vclk     clk_a  0  pwl(0 {vdd} 20n {vdd} 22n 0)
vhold    clk_a  clk_s  0
rclk     clk_s  clk  100
ven      en_s   0  {vdd}
ren      en_s   comp_en  100

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Ideal input sources, so only the comparator's own noise is counted.
vtop     inp  0  dc {vcm} ac 1
vcm      inn  0  {vcm}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xcmp   vdd vss clk comp_en inp inn out lat_p lat_n  comparator
xtrim  vdd vss lat_p lat_n t7 t6 t5 t4 t3 t2 t1 t0  trim_array
cout   out  vss  5f

vt7  t7_s  0  {vdd}
rt7  t7_s  t7  1k
vt6  t6  0  0
vt5  t5  0  0
vt4  t4  0  0
vt3  t3  0  0
vt2  t2  0  0
vt1  t1  0  0
vt0  t0  0  0

* Latch node pins for the noise operating point. The inductors are noiseless
* and pass under 10 nA during the short transient, where the pin sits at 0 V.
vpin     pin    0  0
lpin_p   pin    lat_p  1
lpin_n   pin    lat_n  1

.save v(vdd) v(clk) v(lat_p) v(lat_n) v(xcmp.out_p) v(xcmp.out_n)

* ------------------------------------------------------------------------------
* Integration time, then noise
* ------------------------------------------------------------------------------
.control
set num_threads=1
option reltol=1e-4 trtol=1
let t_int    = 0
let v_mid    = 0
let v_supply = 0

* integration ends when the cross-coupled pair lifts either output
tran 0.1n 150n
let half = vecmax(v(vdd))/2
meas tran t_fall when v(clk)=$&half fall=1
meas tran t_end_p when v(xcmp.out_p)=0.1 rise=1
meas tran t_end_n when v(xcmp.out_n)=0.1 rise=1
let t_end = t_end_p
if t_end_n lt t_end_p
  let t_end = t_end_n
end
let t_int = t_end - t_fall
let t_mid = t_fall + t_int/2
meas tran v_mid find v(lat_p) at=$&t_mid
let const.t_int = t_int
let const.v_mid = v_mid
let const.v_supply = 2*half
setplot const

save all
alter vhold dc = $&v_supply
alter vpin dc = $&v_mid
noise v(lat_p,lat_n) vtop dec 20 10k 10g

* integrate-and-dump weighting of the input-referred density
setplot noise1
let f = frequency
let n = length(f)
let x = pi*f*const.t_int
let weighted = inoise_spectrum^2*(sin(x)/x)^2
let upper = weighted[1,n-1]
let lower = weighted[0,n-2]
let f_upper = f[1,n-1]
let f_lower = f[0,n-2]
let area = mean((upper + lower)/2*(f_upper - f_lower))*(n - 1)
let noise_mv = 1000*sqrt(area)
let t_int_ns = 1e9*const.t_int
echo t_int_ns = $&t_int_ns
echo noise_mv = $&noise_mv
.endc
.end
