// ==============================================================================
// tb_isard_sequencer_power.sv   switching activity for the power figure
// ==============================================================================

`timescale 1ns / 1ps

module tb_isard_sequencer_power;

  localparam real PERIOD = 1666.667;
  localparam int  FRAMES = 40;

  logic       clk   = 1'b0;
  logic       rst_n = 1'bx;
  logic       comp  = 1'b0;

  `include "sequencer_harness.svh"

  // ----------------------------------------------------------------------------
  // Comparator stand-in
  // ----------------------------------------------------------------------------
  // An offset of 20.5 trim units, then random input codes

  int seed = 3;
  int vin_code;

  always @(negedge sample)
    if (cal_done === 1'b1) vin_code = {$random(seed)} % 1024;

  always @(negedge clk)
    if (comp_en === 1'b1) begin
      #50;
      if (cal_done !== 1'b1) comp = (20.5 > real'(int'(trim) - 128));
      else                   comp = (real'(dac_bits) > real'(vin_code) + 0.5);
    end

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  initial begin
    #0.5 rst_n = 1'b0;
    #(2.2 * PERIOD);
    rst_n = 1'b1;
    $dumpfile("build/rtl/isard_sequencer_power.vcd");
    $dumpvars(0, dut);
    repeat (51 + 12 * FRAMES) @(posedge clk);
    #(PERIOD / 4.0);
    $display("power run: trim %0d, last code %0d, cal_done %b", trim, code, cal_done);
    $finish;
  end

endmodule
