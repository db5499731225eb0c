* ==============================================================================
* converter_timing.spice   supplies, clock and reset of the benches
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

.param period        = {1/600k}
.param frame         = {12*period}
.param ramp          = 5u
.param clock_start   = 6u
.param reset_release = {clock_start + 3.3*period}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vsupply     vdd         0 pwl(0 0 {ramp} {vdd})
vground     vss         0 0
vref_source vref_source 0 pwl(0 0 {ramp} {vref})
rref        vref_source vref 100
vcm_source  vcm_source  0 pwl(0 0 {ramp} {vcm})
rcm         vcm_source  vcm  1k

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------

vclock  clock_source 0 pulse(0 {vdd} {clock_start} 2n 2n {period/2 - 2n} {period})
rclock  clock_source clk   50
vreset  reset_source 0 pwl(0 0 {reset_release} 0 {reset_release + 2n} {vdd})
rreset  reset_source rst_n 50

* Gear integration: trapezoidal steps can hold the latch at its metastable
* point, so the decision comes out wrong.
.option method=gear
