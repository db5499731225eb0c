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

* ------------------------------------------------------------------------------
* Time-step markers
* ------------------------------------------------------------------------------

* The latch starts from near balance, where large trapezoidal steps hold it at
* its metastable point and the decision comes out wrong. Gear integration and a
* breakpoint every 2 ns over the first 96 ns of each low clock phase resolve
* the regeneration at a fraction of the cost of a global step limit.
.option method=gear
vmark0  mark0  0 pulse(0 1u {clock_start + period/2 +  0n} 2n 2n 2n {period})
vmark1  mark1  0 pulse(0 1u {clock_start + period/2 +  8n} 2n 2n 2n {period})
vmark2  mark2  0 pulse(0 1u {clock_start + period/2 + 16n} 2n 2n 2n {period})
vmark3  mark3  0 pulse(0 1u {clock_start + period/2 + 24n} 2n 2n 2n {period})
vmark4  mark4  0 pulse(0 1u {clock_start + period/2 + 32n} 2n 2n 2n {period})
vmark5  mark5  0 pulse(0 1u {clock_start + period/2 + 40n} 2n 2n 2n {period})
vmark6  mark6  0 pulse(0 1u {clock_start + period/2 + 48n} 2n 2n 2n {period})
vmark7  mark7  0 pulse(0 1u {clock_start + period/2 + 56n} 2n 2n 2n {period})
vmark8  mark8  0 pulse(0 1u {clock_start + period/2 + 64n} 2n 2n 2n {period})
vmark9  mark9  0 pulse(0 1u {clock_start + period/2 + 72n} 2n 2n 2n {period})
vmark10 mark10 0 pulse(0 1u {clock_start + period/2 + 80n} 2n 2n 2n {period})
vmark11 mark11 0 pulse(0 1u {clock_start + period/2 + 88n} 2n 2n 2n {period})
rmark0  mark0  0 1meg
rmark1  mark1  0 1meg
rmark2  mark2  0 1meg
rmark3  mark3  0 1meg
rmark4  mark4  0 1meg
rmark5  mark5  0 1meg
rmark6  mark6  0 1meg
rmark7  mark7  0 1meg
rmark8  mark8  0 1meg
rmark9  mark9  0 1meg
rmark10 mark10 0 1meg
rmark11 mark11 0 1meg
