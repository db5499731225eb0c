* ==============================================================================
* isard_sequencer.spice   sequencer co-simulation with its logic bridges
* ==============================================================================
* The deck must define the d_cosim model isard_sequencer_vvp, because only the
* deck knows the project root. Its sim_args hold the absolute path of the
* compiled design and its delay is 100p, for example
*   .model isard_sequencer_vvp d_cosim simulation="ivlng" delay=100p
*   + sim_args=["$ROOT/build/rtl/isard_sequencer.vvp"]

.subckt isard_sequencer vdd vss clk rst_n comp clk_late sample track comp_en
+ bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid cal_done

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

ainput [%vd(clk vss) %vd(rst_n vss) %vd(comp vss) %vd(clk_late vss)]
+ [clk_d rst_n_d comp_d clk_late_d] seq_input
.model seq_input adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

alogic [clk_d rst_n_d comp_d clk_late_d]
+ [sample_d track_d comp_en_d
+  bit9_d bit8_d bit7_d bit6_d bit5_d bit4_d bit3_d bit2_d bit1_d bit0_d
+  trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+  code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+  valid_d cal_done_d] isard_sequencer_vvp

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

aoutput
+ [sample_d track_d comp_en_d
+  bit9_d bit8_d bit7_d bit6_d bit5_d bit4_d bit3_d bit2_d bit1_d bit0_d
+  trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+  code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+  valid_d cal_done_d]
+ [%vd(sample vss) %vd(track vss) %vd(comp_en vss)
+  %vd(bit9 vss) %vd(bit8 vss) %vd(bit7 vss) %vd(bit6 vss) %vd(bit5 vss)
+  %vd(bit4 vss) %vd(bit3 vss) %vd(bit2 vss) %vd(bit1 vss) %vd(bit0 vss)
+  %vd(trim7 vss) %vd(trim6 vss) %vd(trim5 vss) %vd(trim4 vss)
+  %vd(trim3 vss) %vd(trim2 vss) %vd(trim1 vss) %vd(trim0 vss)
+  %vd(code9 vss) %vd(code8 vss) %vd(code7 vss) %vd(code6 vss) %vd(code5 vss)
+  %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)
+  %vd(valid vss) %vd(cal_done vss)] seq_output
.model seq_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

.ends isard_sequencer
