trim step and span of the comparator with its trim array
* ==============================================================================
* trim_step.sp   input offset at trim codes 128, 129, 0 and 255
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
* One comparison per run: reset from the operating point, evaluate at 20 ns,
* read out 23 ns after the next rising edge.
vdd     vdd    0  {vdd}
vss     vss    0  0
vclk    clk_s  0  pulse({vdd} 0 20n 2n 2n 300n 1u)
rclk    clk_s  clk  100
ven     en_s   0  {vdd}
ren     en_s   comp_en  100

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
vcm     vcm_s  0  {vcm}
rcm     vcm_s  inn  1k
xdecap  inn  vss  sky130_fd_pr__cap_mim_m3_1 w=40 l=40 mf=1

vtop    top_s  0  {vcm}
rtop    top_s  inp  47k
ctop    inp    vss  2.7p

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xcmp   vdd vss clk comp_en inp inn out lat_p lat_n  comparator
xtrim  vdd vss lat_p lat_n t7 t6 t5 t4 t3 t2 t1 t0  trim_array
cout   out  vss  5f

vt7  t7_s  0  0
vt6  t6_s  0  0
vt5  t5_s  0  0
vt4  t4_s  0  0
vt3  t3_s  0  0
vt2  t2_s  0  0
vt1  t1_s  0  0
vt0  t0_s  0  0
rt7  t7_s  t7  1k
rt6  t6_s  t6  1k
rt5  t5_s  t5  1k
rt4  t4_s  t4  1k
rt3  t3_s  t3  1k
rt2  t2_s  t2  1k
rt1  t1_s  t1  1k
rt0  t0_s  t0  1k

.save v(vdd) v(vcm_s) v(out)

* ------------------------------------------------------------------------------
* Bisection at each code
* ------------------------------------------------------------------------------
.control
set num_threads=1
* Steps over 0.5 ns misjudge sub-mV inputs, so the step is capped.
option reltol=1e-4 trtol=1

op
let vsupply = v(vdd)
let common  = v(vcm_s)
setplot const
let vsupply = op1.vsupply
let common  = op1.common

* code, search centre and half window (V), bisection steps
let codes   = vector(4)
let centres = vector(4)
let windows = vector(4)
let steps   = vector(4)
compose codes   values 128   129   0     255
compose windows values 0.032 0.002 0.128 0.128
compose steps   values 12    8     11    11
let offsets  = vector(4)
let failures = 0
let out_value = 0

let c = 0
while c lt 4
  let code = codes[c]
  let bit = 0
  while bit lt 8
    let level = vsupply*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
    alter vt$&bit dc = $&level
    let bit = bit + 1
  end

  * Code 129 is searched close to the flip level of code 128.
  let centre = 0
  if c eq 1
    let centre = offsets[0]/1000
  end
  let low  = centre - windows[c]
  let high = centre + windows[c]

  * The search state lives in the const plot, because every tran opens a new one.
  let step = 0
  while step lt steps[c]
    let middle = (low + high)/2
    let level  = common + middle
    alter vtop dc = $&level
    tran 0.5n 350n
    let out_read = -10
    meas tran out_read find v(out) at=345n
    let const.out_value = out_read
    setplot const
    if out_value lt -1
      let failures = failures + 1
    end
    if out_value gt vsupply/2
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let offsets[c] = 1000*(low + high)/2
  let c = c + 1
end

let offset_mv  = offsets[0]
let step_mv    = offsets[1] - offsets[0]
let span_lo_mv = offsets[2] - offsets[0]
let span_hi_mv = offsets[3] - offsets[0]

echo search_failures = $&failures
echo offset_mv = $&offset_mv
echo step_mv = $&step_mv
echo span_lo_mv = $&span_lo_mv
echo span_hi_mv = $&span_hi_mv
.endc
.end
