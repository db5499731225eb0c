* ==============================================================================
* isard_adc.spice   converter core and macro above the cells
* ==============================================================================

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------

.subckt isard_adc_core vdd vss vin vref vcm clk sample track comp_en
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ t7 t6 t5 t4 t3 t2 t1 t0
+ comp sgate vg top clk_late

* input network
xgate   vdd vss clk track vin vg gate_generator
xtiming vdd vss clk track clk_late hold hold_n track_timing
xswitch9  vdd vss vin vref vg hold hold_n b9 bot9 bit_switch
xswitch8  vdd vss vin vref vg hold hold_n b8 bot8 bit_switch
xswitch7  vdd vss vin vref vg hold hold_n b7 bot7 bit_switch
xswitch6  vdd vss vin vref vg hold hold_n b6 bot6 bit_switch
xswitch5  vdd vss vin vref vg hold hold_n b5 bot5 bit_switch
xswitch4  vdd vss vin vref vg hold hold_n b4 bot4 bit_switch
xswitch3  vdd vss vin vref vg hold hold_n b3 bot3 bit_switch
xswitch2  vdd vss vin vref vg hold hold_n b2 bot2 bit_switch
xswitch1  vdd vss vin vref vg hold hold_n b1 bot1 bit_switch
xswitch0  vdd vss vin vref vg hold hold_n b0 bot0 bit_switch
xswitchd  vdd vss vin vref vg hold hold_n vss botd bit_switch

* capacitor array and top-plate switch
xdac    top bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd vss cdac
xsample vdd vss sample top vcm sgate sample_driver

* comparator and offset trim
xcomp   vdd vss clk comp_en top vcm comp lat_p lat_n comparator
xtrim   vdd vss lat_p lat_n t7 t6 t5 t4 t3 t2 t1 t0 trim_array

* ------------------------------------------------------------------------------
* Wire estimates between the cells
* ------------------------------------------------------------------------------
* Lengths come from the floor plan: the capacitor array (about 80 x 80 um)
* with the eleven bit switches in a row of about 120 um along its lower edge,
* the gate generator and track timing at the row's end, the comparator and
* trim array at the top-plate corner, and the sequencer 100 to 200 um away.
* Metal2 of minimum width has 0.08 fF/um to substrate; 0.1 fF/um is used to
* count the coupling to its neighbours.
cwire_vg        vg        vss 15f
cwire_sgate     sgate     vss 3f
cwire_top       top       vss 5f
cwire_lat_p     lat_p     vss 2f
cwire_lat_n     lat_n     vss 2f
cwire_clk       clk       vss 25f
cwire_clk_late  clk_late  vss 25f
cwire_bot9      bot9      vss 2f
cwire_bot8      bot8      vss 2f
cwire_bot7      bot7      vss 2f
cwire_bot6      bot6      vss 2f
cwire_bot5      bot5      vss 2f
cwire_bot4      bot4      vss 2f
cwire_bot3      bot3      vss 2f
cwire_bot2      bot2      vss 2f
cwire_bot1      bot1      vss 2f
cwire_bot0      bot0      vss 2f
cwire_botd      botd      vss 2f

* shared hold lines
* Each runs the length of the switch row with a drop into every switch. The
* estimate is several times the bare row because the two lines run side by
* side and switch in opposite directions.
cwire_hold      hold      vss 60f
cwire_hold_n    hold_n    vss 60f

* vcm decoupling, about 5 pF
* The top-plate switch draws up to 2 pC from vcm in each track phase, and vcm
* comes through 1 kOhm, so the charge is taken from this capacitor instead.
xdecap0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecap1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecap2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecap3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends isard_adc_core

* ------------------------------------------------------------------------------
* Converter macro with its sequencer
* ------------------------------------------------------------------------------

* sgate, vg and top are brought out for strike benches and probes.
.subckt isard_adc vdd vss vin vref vcm clk rst_n
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid cal_done
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ sgate vg top
xcore vdd vss vin vref vcm clk sample track comp_en
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ comp sgate vg top clk_late isard_adc_core
* control and trim lines from the sequencer, 100 to 200 um of metal2
cwire_sample  sample  vss 15f
cwire_track   track   vss 15f
cwire_comp_en comp_en vss 15f
cwire_comp    comp    vss 15f
cwire_b9 b9 vss 15f
cwire_b8 b8 vss 15f
cwire_b7 b7 vss 15f
cwire_b6 b6 vss 15f
cwire_b5 b5 vss 15f
cwire_b4 b4 vss 15f
cwire_b3 b3 vss 15f
cwire_b2 b2 vss 15f
cwire_b1 b1 vss 15f
cwire_b0 b0 vss 15f
cwire_trim7 trim7 vss 10f
cwire_trim6 trim6 vss 10f
cwire_trim5 trim5 vss 10f
cwire_trim4 trim4 vss 10f
cwire_trim3 trim3 vss 10f
cwire_trim2 trim2 vss 10f
cwire_trim1 trim1 vss 10f
cwire_trim0 trim0 vss 10f

xsequencer vdd vss clk rst_n comp clk_late sample track comp_en
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid cal_done isard_sequencer
.ends isard_adc
