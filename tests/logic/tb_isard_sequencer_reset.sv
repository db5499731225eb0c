// ==============================================================================
// tb_isard_sequencer_reset.sv   unknown outputs through and after reset
// ==============================================================================

`timescale 1ns / 1ps

module tb_isard_sequencer_reset;

  localparam real PERIOD = 1666.667;
  localparam real SETTLE = 5.0;

  logic       clk   = 1'b0;
  logic       rst_n = 1'bx;
  logic       comp  = 1'bx;

  `include "sequencer_harness.svh"

  wire [32:0] outputs = {sample, track, comp_en, dac_bits, trim, code, valid, cal_done};
  wire [32:0] reset_state = {3'b000, 10'b10_0000_0000, 8'd128, 10'd0, 2'b00};

  int passed   = 0;
  int failed   = 0;
  int unknowns = 0;
  int seed     = 11;

  // Every unknown or floating output bit counts
  task automatic check_reset_state(input string when);
    int count = 0;
    for (int index = 0; index < 33; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count++;
    unknowns += count;
    if (count == 0 && outputs === reset_state) passed++;
    else begin
      failed++;
      $display("FAIL %0t ns, %s: outputs %b, %0d unknown", $time, when, outputs, count);
    end
  endtask

  initial begin
    // Power-up with the comparator output unknown. The reset pin starts
    // unknown too, because an input that is low from time zero gives the
    // asynchronous reset no edge in simulation.
    #0.5 rst_n = 1'b0;
    #(SETTLE);
    check_reset_state("5 ns after reset at power-up");
    repeat (4) begin
      @(clk);
      #(PERIOD / 4.0);
      check_reset_state("clocked reset");
    end

    // Calibrate part-way, then reset between edges
    comp  = 1'b0;
    rst_n = 1'b1;
    repeat (30) begin
      @(negedge clk);
      #50 comp = {$random(seed)} % 2;
    end
    #(PERIOD / 5.0);
    rst_n = 1'b0;
    comp  = 1'bx;
    #(SETTLE);
    check_reset_state("5 ns after reset during calibration");

    // Convert, then reset while tracking
    @(negedge clk);
    comp  = 1'b0;
    rst_n = 1'b1;
    wait (cal_done === 1'b1);
    repeat (14) begin
      @(negedge clk);
      #50 comp = {$random(seed)} % 2;
    end
    wait (track === 1'b1);
    #(PERIOD / 3.0);
    rst_n = 1'b0;
    comp  = 1'bz;
    #(SETTLE);
    check_reset_state("5 ns after reset during tracking");
    repeat (3) begin
      @(clk);
      #(PERIOD / 4.0);
      check_reset_state("reset held");
    end

    // Release and check that nothing unknown comes out of calibration
    comp = 1'b1;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (70) begin
      @(clk);
      #(PERIOD / 4.0);
      if ($isunknown(outputs)) begin
        failed++;
        unknowns++;
        $display("FAIL %0t ns: unknown output %b after release", $time, outputs);
      end else passed++;
    end

    $display("reset_unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
