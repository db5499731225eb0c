* convert.sp   whole converter on eight DC inputs after calibration
* ==============================================================================

.include $ROOT/netlist/isard_sequencer.spice
.include $ROOT/netlist/isard_adc.spice
.include $ROOT/benches/converter_fixture.spice
.model isard_sequencer_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/isard_sequencer.vvp"] delay=100p

.include $ROOT/benches/convert_inputs.spice

.control
set num_threads=1
let stop = 6u + 152*(1/600k)
tran 50n $&stop
wrdata convert.txt v(clk) v(rst_n) v(cal_done) v(valid) v(vin_source) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
