comparator decision time, correctness and energy at +-0.5 LSB
* ==============================================================================
* comparator_decision.sp   drawn comparator, trim array load at code 128
* ==============================================================================

* The trim array is no cell of this configuration, so its schematic is the load.
.include $ROOT/build/cells/trim_array.spice

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
.param period = 1.666667u
.param lsb    = {1.5/1024}

vdd     vdd    0  pwl(0 0 500n {vdd})
vss     vss    0  0
vclk    clk_s  0  pulse(0 {vdd} 1u 2n 2n {period/2-2n} {period})
rclk    clk_s  clk  100
ven     en_s   0  pwl(0 0 500n {vdd})
ren     en_s   comp_en  100

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* inn sits at vcm behind 1 kOhm with on-chip decoupling
vcm     vcm_s  0  {vcm}
rcm     vcm_s  inn  1k
xdecap  inn  vss  sky130_fd_pr__cap_mim_m3_1 w=40 l=40 mf=1

* The top plate is 2.7 pF fed through 1 kOhm, the same as inn. A floating top
* plate takes the kick of the evaluation edge unlike inn, which shifts the flip
* level by about 2 mV at code 128. The converter trims that shift out and the
* trim bench measures it, so this bench feeds both inputs alike and times
* decisions at 0.5 LSB from the flip level.
vtop    top_s  0  pwl(0 {vcm}
+  {1u+0*period-0.4u} {vcm}                 {1u+0*period-0.4u+2n} {vcm+0.6}
+  {1u+0*period+0.9u} {vcm+0.6}             {1u+0*period+0.9u+2n} {vcm-0.5*lsb}
+  {1u+1*period+0.9u} {vcm-0.5*lsb}         {1u+1*period+0.9u+2n} {vcm-0.65}
+  {1u+2*period+0.9u} {vcm-0.65}            {1u+2*period+0.9u+2n} {vcm+0.5*lsb}
+  {1u+3*period+0.9u} {vcm+0.5*lsb}         {1u+3*period+0.9u+2n} {vcm-0.5*lsb}
+  {1u+4*period+0.9u} {vcm-0.5*lsb}         {1u+4*period+0.9u+2n} {vcm+0.5*lsb}
+  {1u+5*period+0.9u} {vcm+0.5*lsb}         {1u+5*period+0.9u+2n} {vcm-0.5*lsb}
+  {1u+6*period+0.9u} {vcm-0.5*lsb}         {1u+6*period+0.9u+2n} {vcm+0.5*lsb}
+  {1u+7*period+0.9u} {vcm+0.5*lsb}         {1u+7*period+0.9u+2n} {vcm+0.65}
+  {1u+8*period+0.9u} {vcm+0.65}            {1u+8*period+0.9u+2n} {vcm-0.5*lsb})
rtop    top_s  inp  1k
ctop    inp    vss  2.7p

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xcmp   vdd vss clk comp_en inp inn out lat_p lat_n  comparator
xtrim  vdd vss lat_p lat_n t7 t6 t5 t4 t3 t2 t1 t0  trim_array
cout   out  vss  5f

* code 128
vt7  t7_s  0  pwl(0 0 500n {vdd})
rt7  t7_s  t7  1k
vt6  t6  0  0
vt5  t5  0  0
vt4  t4  0  0
vt3  t3  0  0
vt2  t2  0  0
vt1  t1  0  0
vt0  t0  0  0

.save v(vdd) v(clk) v(out) v(inp) v(inn) v(lat_p) v(lat_n) i(vdd)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
set num_threads=1
* Steps over 0.5 ns misjudge sub-mV inputs and can hold the latch at its
* unstable balance point, so the step is capped and the truncation error
* tolerance tightened.
option reltol=1e-4 trtol=1
tran 0.5n 18u

let period = 1.666667e-6
let vsupply = vecmax(v(vdd))
let half    = vsupply/2

* decision k is made at falling edge k and read 100 ns after rising edge k+1
* inputs change 100 ns after the previous decision, so a big step settles
let expected = vector(10)
compose expected values 1 0 0 1 0 1 0 1 1 0
let small = vector(10)
compose small values 0 1 0 1 1 1 1 1 0 1

* a failed measure keeps its old value, so each one is preset to a value that
* counts as a failure
let errors = 0
let decision_worst = 0
let k = 0
while k lt 10
  let tfall = 1e-6 + k*period + period/2
  let tread = 1e-6 + (k+1)*period + 100e-9
  let out_read = -10
  meas tran out_read find v(out) at=$&tread
  let got = out_read gt half
  let errors = errors + abs(got - expected[k]) + (out_read lt -1)
  if small[k] > 0
    let t_out = 1
    meas tran t_clk when v(clk)=$&half fall=1 from=$&tfall
    meas tran t_out when v(out)=$&half cross=1 from=$&tfall
    let delay = t_out - t_clk
    if delay gt decision_worst
      let decision_worst = delay
    end
  end
  let k = k + 1
end

* energy over the eight cycles after the first decision
let tstart = 1e-6 + period
let tstop  = 1e-6 + 9*period
meas tran charge integ i(vdd) from=$&tstart to=$&tstop
let energy_pj = -charge*vsupply/8*1e12
let decision_ns = decision_worst*1e9

echo errors = $&errors
echo decision_ns = $&decision_ns
echo energy_pj = $&energy_pj
.endc
.end
