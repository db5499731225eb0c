sequencer co-simulation through the ngspice bridges

* ==============================================================================
* sequencer_cosim.sp   calibration and first frame through the bridges
* ==============================================================================

.param tclk = {1/600k}

.model isard_sequencer_vvp d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/isard_sequencer.vvp"]
.include "$ROOT/netlist/isard_sequencer.spice"

* ------------------------------------------------------------------------------
* Supply, clock and reset
* ------------------------------------------------------------------------------

vvdd  vdd   0 pwl(0 0 1u {vdd})
vvss  vss   0 0
vclk  clk_s 0 pulse(0 {vdd} {0.5*tclk-1n} 2n 2n {0.5*tclk-2n} {tclk})
rclk  clk_s clk 50
vrst  rst_s 0 pwl(0 0 {2.75*tclk-1n} 0 {2.75*tclk+1n} {vdd})
rrst  rst_s rst_n 50

* Order delay of the track timing cell, 40 ns after each clock edge
vlate late_s 0 pulse(0 {vdd} {0.5*tclk-1n+40n} 2n 2n {0.5*tclk-2n} {tclk})
rlate late_s clk_late 50

* ------------------------------------------------------------------------------
* Comparator stand-in
* ------------------------------------------------------------------------------
* The decisions are typed in as levels, each set 0.2 cycles after the falling
* edge on which the comparator would decide. The 24 calibration votes give
* trim 170 (one dissenting vote in five of the eight triples) and the first
* frame reads code 602.

vcomp comp_s 0 pwl(
+ 0 0
+ {7.2*tclk} 0 {7.2*tclk+2n} {vdd}
+ {13.2*tclk} {vdd} {13.2*tclk+2n} 0
+ {19.2*tclk} 0 {19.2*tclk+2n} {vdd}
+ {21.2*tclk} {vdd} {21.2*tclk+2n} 0
+ {23.2*tclk} 0 {23.2*tclk+2n} {vdd}
+ {25.2*tclk} {vdd} {25.2*tclk+2n} 0
+ {27.2*tclk} 0 {27.2*tclk+2n} {vdd}
+ {29.2*tclk} {vdd} {29.2*tclk+2n} 0
+ {31.2*tclk} 0 {31.2*tclk+2n} {vdd}
+ {35.2*tclk} {vdd} {35.2*tclk+2n} 0
+ {41.2*tclk} 0 {41.2*tclk+2n} {vdd}
+ {43.2*tclk} {vdd} {43.2*tclk+2n} 0
+ {45.2*tclk} 0 {45.2*tclk+2n} {vdd}
+ {51.2*tclk} {vdd} {51.2*tclk+2n} 0
+ {57.2*tclk} 0 {57.2*tclk+2n} {vdd}
+ {59.2*tclk} {vdd} {59.2*tclk+2n} 0
+ {60.2*tclk} 0 {60.2*tclk+2n} {vdd}
+ {61.2*tclk} {vdd} {61.2*tclk+2n} 0
+ {63.2*tclk} 0 {63.2*tclk+2n} {vdd}
+ {64.2*tclk} {vdd} {64.2*tclk+2n} 0
+ {65.2*tclk} 0 {65.2*tclk+2n} {vdd})
rcomp comp_s comp 1k

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

xseq vdd vss clk rst_n comp clk_late sample track comp_en
+ bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid cal_done
+ isard_sequencer

.save v(vdd) v(clk) v(rst_n) v(sample) v(track) v(comp_en) v(bit9) v(bit0) v(valid) v(cal_done)
+ v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
let period = 1/600e3
let limit = 67.5*period
tran 2n $&limit 0 0.5n

let half = vecmax(v(vdd))/2
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_cal_done when v(cal_done)=$&half rise=1
meas tran t_first_sample when v(sample)=$&half rise=1
let cal_cycles = (t_cal_done - t_release)/period
let sample_delay_ns = (t_first_sample - 5.5*period)*1e9

* Trim after calibration
let t_trim = 60*period
meas tran level_trim7 find v(trim7) at=$&t_trim
meas tran level_trim6 find v(trim6) at=$&t_trim
meas tran level_trim5 find v(trim5) at=$&t_trim
meas tran level_trim4 find v(trim4) at=$&t_trim
meas tran level_trim3 find v(trim3) at=$&t_trim
meas tran level_trim2 find v(trim2) at=$&t_trim
meas tran level_trim1 find v(trim1) at=$&t_trim
meas tran level_trim0 find v(trim0) at=$&t_trim
let trim_code = (128*level_trim7 + 64*level_trim6 + 32*level_trim5 + 16*level_trim4
+ + 8*level_trim3 + 4*level_trim2 + 2*level_trim1 + level_trim0)/half/2

* First frame
let t_frame = t_cal_done - 10e-9
meas tran t_track_on when v(track)=$&half rise=1
meas tran t_frame_sample when v(sample)=$&half rise=1 td=$&t_frame
meas tran t_frame_release when v(sample)=$&half fall=1 td=$&t_frame
meas tran t_comp_enable when v(comp_en)=$&half rise=1 td=$&t_frame
meas tran t_valid_on when v(valid)=$&half rise=1
meas tran t_valid_off when v(valid)=$&half fall=1
let track_cycles = (t_track_on - t_cal_done)/period
let sample_cycles = (t_frame_sample - t_cal_done)/period
let release_cycles = (t_frame_release - t_cal_done)/period
let comp_en_cycles = (t_comp_enable - t_cal_done)/period
let valid_cycles = (t_valid_on - t_cal_done)/period
let valid_width_cycles = (t_valid_off - t_valid_on)/period

let t_code = 66*period
meas tran level_code9 find v(code9) at=$&t_code
meas tran level_code8 find v(code8) at=$&t_code
meas tran level_code7 find v(code7) at=$&t_code
meas tran level_code6 find v(code6) at=$&t_code
meas tran level_code5 find v(code5) at=$&t_code
meas tran level_code4 find v(code4) at=$&t_code
meas tran level_code3 find v(code3) at=$&t_code
meas tran level_code2 find v(code2) at=$&t_code
meas tran level_code1 find v(code1) at=$&t_code
meas tran level_code0 find v(code0) at=$&t_code
let first_code = (512*level_code9 + 256*level_code8 + 128*level_code7 + 64*level_code6
+ + 32*level_code5 + 16*level_code4 + 8*level_code3 + 4*level_code2 + 2*level_code1
+ + level_code0)/half/2

print cal_cycles sample_delay_ns trim_code sample_cycles track_cycles release_cycles
print comp_en_cycles valid_cycles valid_width_cycles first_code
.endc

.end
