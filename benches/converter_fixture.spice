* ==============================================================================
* converter_fixture.spice   converter macro with its bench supplies and input
* ==============================================================================

.include converter_timing.spice
.include decision_steps.spice

* Device bypass: a transistor whose terminal voltages moved less than the
* convergence tolerances since the last iteration keeps its currents. In a SAR
* most devices are idle most of each cycle; a 40-cycle run at tt took 127 s with
* it against 168 s without. The comparator's flip level moves by a fraction of an
* LSB with it and the calibration in the same run absorbs that; the trim bench,
* which resolves 0.4 mV, does not use it.
.option bypass=1

* input through its source impedance
rinput vin_source vin 1k

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------

xadc vdd vss vin vref vcm clk rst_n
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid cal_done
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ sgate vg top isard_adc
