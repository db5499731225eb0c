trim array latch-node balance at code 128
* ==============================================================================
* trim_array_balance.sp   latch-node capacitance balance of the trim array
* ==============================================================================

.param tramp = 1u
.param vlat  = 0.3
.param bit0  = 0
.param ac_p  = 1
.param ac_n  = 0

* ------------------------------------------------------------------------------
* Supply and trim code
* ------------------------------------------------------------------------------
* The small-signal runs take their operating point from the DC values, so the
* ramps only matter to a transient.

Vdd    vdd        0  DC {vdd} PWL(0 0 {tramp} {vdd})
Vss    vss        0  0

Vt7    t7_source  0  DC {vdd}        PWL(0 0 {tramp} {vdd})
Vt6    t6_source  0  0
Vt5    t5_source  0  0
Vt4    t4_source  0  0
Vt3    t3_source  0  0
Vt2    t2_source  0  0
Vt1    t1_source  0  0
Vt0    t0_source  0  DC {bit0*vdd}   PWL(0 0 {tramp} {bit0*vdd})

Rt7    t7_source  t7  1k
Rt6    t6_source  t6  1k
Rt5    t5_source  t5  1k
Rt4    t4_source  t4  1k
Rt3    t3_source  t3  1k
Rt2    t2_source  t2  1k
Rt1    t1_source  t1  1k
Rt0    t0_source  t0  1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* Both latch nodes sit at 0.3 V, a level they pass early in each integration.
* One node at a time carries the ac drive, so the coupling between the two
* counts on both.

xdut   vdd vss lat_p lat_n t7 t6 t5 t4 t3 t2 t1 t0  trim_array

Vlat_p lat_p  0  DC {vlat} AC {ac_p}
Vlat_n lat_n  0  DC {vlat} AC {ac_n}

.save i(vlat_p) i(vlat_n)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1

* code 128, lat_p
ac lin 1 1meg 1meg
let c = abs(imag(i(vlat_p))) / (2*pi*frequency)
set c_p128 = $&c

* code 128, lat_n
alterparam ac_p = 0
alterparam ac_n = 1
reset
ac lin 1 1meg 1meg
let c = abs(imag(i(vlat_n))) / (2*pi*frequency)
set c_n128 = $&c

* code 129, lat_p
alterparam ac_p = 1
alterparam ac_n = 0
alterparam bit0 = 1
reset
ac lin 1 1meg 1meg
let c = abs(imag(i(vlat_p))) / (2*pi*frequency)
set c_p129 = $&c

let unit = $c_p129 - $c_p128
let balance_units = abs($c_p128 - $c_n128) / unit
let unit_ff = 1e15 * unit
echo balance_units = $&balance_units
echo unit_ff = $&unit_ff
.endc
.end
