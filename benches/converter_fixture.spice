* ==============================================================================
* converter_fixture.spice   converter macro with its bench supplies and input
* ==============================================================================

.include converter_timing.spice
.include decision_steps.spice

* input through its source impedance
rinput vin_source vin 1k

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------

xadc vdd vss vin vref vcm clk rst_n
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid cal_done
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ sgate vg top isard_adc
