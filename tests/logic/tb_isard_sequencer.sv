// ==============================================================================
// tb_isard_sequencer.sv   sequencer against its reference model
// ==============================================================================

`timescale 1ns / 1ps

module tb_isard_sequencer;

  // ----------------------------------------------------------------------------
  // Clock, reset and design
  // ----------------------------------------------------------------------------

  localparam real        PERIOD   = 1666.667;
  localparam logic [9:0] MID_CODE = 10'b10_0000_0000;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       comp  = 1'b0;

  `include "sequencer_harness.svh"

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      if (failed <= 20) $display("FAIL %0t ns: %s", $time, what);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Comparator stand-in
  // ----------------------------------------------------------------------------
  // Random mode draws every decision. Otherwise the comparator has an input
  // offset in trim units (raising trim lowers it) and converts vin_code + 0.5,
  // and one vote of a triple can be flipped to exercise the majority.

  bit          random_mode;
  bit          dissent;
  real         offset;
  int          vin_codes[$];
  int          sampled_codes[$];
  int          vin_index;
  int          vin_held;
  int          votes_seen;
  int          dissent_slot;
  int          seed = 7;

  function automatic int draw(input int choices);
    draw = {$random(seed)} % choices;
  endfunction

  always @(negedge clk) begin
    if (rst_n && comp_en) begin
      #50;
      if (random_mode) begin
        comp = draw(2);
      end else if (!cal_done) begin
        if (votes_seen % 3 == 0) dissent_slot = draw(4);
        comp = (offset > real'(int'(trim) - 128));
        if (dissent && votes_seen % 3 == dissent_slot) comp = !comp;
        votes_seen++;
      end else begin
        comp = (real'(dac_bits) > real'(vin_held) + 0.5);
      end
    end
  end

  // Each sampling instant after calibration starts one conversion
  always @(negedge sample)
    if (rst_n && cal_done) begin
      vin_held = vin_codes[vin_index % vin_codes.size()];
      vin_index++;
      sampled_codes.push_back(vin_held);
    end

  // ----------------------------------------------------------------------------
  // Reference model
  // ----------------------------------------------------------------------------

  logic       exp_sample;
  logic       exp_track;
  logic       exp_comp_en;
  logic [9:0] exp_bits;
  logic [7:0] exp_trim;
  logic [9:0] exp_code;
  logic       exp_valid;
  logic       exp_cal_done;
  bit         model_active;

  task automatic model_reset();
    exp_sample   = 1'b0;
    exp_track    = 1'b0;
    exp_comp_en  = 1'b0;
    exp_bits     = MID_CODE;
    exp_trim     = 8'd128;
    exp_code     = 10'd0;
    exp_valid    = 1'b0;
    exp_cal_done = 1'b0;
  endtask

  task automatic model_run();
    int         trim_bit;
    int         ones;
    logic [9:0] result;

    repeat (2) @(posedge clk);

    // Calibration, three comparisons a trim bit
    trim_bit = 7;
    ones     = 0;
    for (int comparison = 0; comparison < 24; comparison++) begin
      @(posedge clk);
      if (comparison > 0) begin
        ones += comp;
        if (comparison % 3 == 0) begin
          exp_trim[trim_bit]     = (ones >= 2);
          exp_trim[trim_bit - 1] = 1'b1;
          trim_bit--;
          ones = 0;
        end
      end
      exp_sample  = 1'b1;
      exp_comp_en = 1'b0;
      @(negedge clk);
      exp_sample = 1'b0;
      @(posedge clk);
      exp_comp_en = 1'b1;
      @(negedge clk);
    end
    @(posedge clk);
    ones += comp;
    exp_trim[0]  = (ones >= 2);
    exp_cal_done = 1'b1;

    // Conversion frames: DAC reset, top plate to vcm, track, sampling instant
    forever begin
      exp_comp_en = 1'b0;
      exp_bits    = MID_CODE;
      @(negedge clk);
      exp_sample = 1'b1;
      @(posedge clk);
      exp_valid = 1'b0;
      exp_track = 1'b1;
      @(negedge clk);
      exp_sample = 1'b0;
      @(posedge clk);
      exp_track   = 1'b0;
      exp_comp_en = 1'b1;
      result      = MID_CODE;
      for (int index = 9; index >= 0; index--) begin
        @(negedge clk);
        @(posedge clk);
        result[index] = !comp;
        if (index > 0) begin
          exp_bits[index]     = !comp;
          exp_bits[index - 1] = 1'b1;
        end
      end
      exp_code  = result;
      exp_valid = 1'b1;
    end
  endtask

  always begin : model_process
    wait (rst_n === 1'b0);
    model_active = 1'b1;
    model_reset();
    wait (rst_n === 1'b1);
    fork : model_thread
      model_run();
      @(negedge rst_n);
    join_any
    disable model_thread;
  end

  // ----------------------------------------------------------------------------
  // Output comparison, a quarter cycle after every edge
  // ----------------------------------------------------------------------------

  always @(clk) begin
    #(PERIOD / 4.0);
    if (model_active) begin
      check({sample, track, comp_en} === {exp_sample, exp_track, exp_comp_en},
            $sformatf("sample track comp_en %b%b%b, model %b%b%b", sample, track, comp_en,
                      exp_sample, exp_track, exp_comp_en));
      check(dac_bits === exp_bits, $sformatf("dac_bits %b, model %b", dac_bits, exp_bits));
      check(trim === exp_trim, $sformatf("trim %0d, model %0d", trim, exp_trim));
      check({code, valid, cal_done} === {exp_code, exp_valid, exp_cal_done},
            $sformatf("code %0d valid %b cal_done %b, model %0d %b %b", code, valid, cal_done,
                      exp_code, exp_valid, exp_cal_done));
      check(cal_done || (!track && dac_bits == MID_CODE && !valid),
            "track, DAC or valid moved during calibration");
    end
  end

  // ----------------------------------------------------------------------------
  // Switch order
  // ----------------------------------------------------------------------------
  // Between a rising edge and clk_late only the plates going down may have
  // moved, and a falling edge moves no plate. The first edge after power-up
  // finds the lines unknown until the reset reaches them; the reset test
  // covers that.

  logic [9:0] lines_before;

  always @(clk) begin
    lines_before = dac_bits;
    #(ORDER_DELAY / 2.0);
    if (model_active && !$isunknown(lines_before)) begin
      if (clk)
        check(dac_bits === (lines_before & exp_bits),
              $sformatf("DAC lines %b before clk_late, from %b toward %b", dac_bits, lines_before, exp_bits));
      else
        check(dac_bits === lines_before, $sformatf("DAC lines moved on a falling edge: %b to %b",
                                                   lines_before, dac_bits));
    end
  end

  // ----------------------------------------------------------------------------
  // Edge counts from reset release
  // ----------------------------------------------------------------------------

  int edges;
  int cal_done_edge;
  int first_valid_edge;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      edges            = 0;
      cal_done_edge    = -1;
      first_valid_edge = -1;
    end else begin
      edges++;
      #(PERIOD / 8.0);
      if (cal_done && cal_done_edge < 0) cal_done_edge = edges;
      if (valid && first_valid_edge < 0) first_valid_edge = edges;
    end

  // ----------------------------------------------------------------------------
  // Scenarios
  // ----------------------------------------------------------------------------

  task automatic run_scenario(input string name, input bit random_decisions, input real trim_offset,
                              input bit flip_votes, input int frames);
    int expected_trim;
    int converted;

    // Reset lands between clock edges
    @(posedge clk);
    #(PERIOD / 3.0);
    rst_n        = 1'b0;
    random_mode  = random_decisions;
    offset       = trim_offset;
    dissent      = flip_votes;
    votes_seen   = 0;
    vin_index    = 0;
    sampled_codes.delete();
    repeat (3) @(posedge clk);
    #(PERIOD / 4.0);
    rst_n = 1'b1;

    // Calibration
    repeat (51) @(posedge clk);
    #(PERIOD / 4.0);
    check(cal_done_edge == 51, $sformatf("%s: cal_done at edge %0d, expected 51", name, cal_done_edge));

    // Trim against a brute-force search
    if (!random_decisions) begin
      expected_trim = 255;
      while (expected_trim > 0 && !(real'(expected_trim - 128) < trim_offset)) expected_trim--;
      check(trim == expected_trim, $sformatf("%s: trim %0d, expected %0d", name, trim, expected_trim));
    end

    // Conversions
    converted = 0;
    repeat (frames * 12) begin
      @(posedge clk);
      #(PERIOD / 4.0);
      if (valid) begin
        check(edges - cal_done_edge >= 12,
              $sformatf("%s: valid %0d cycles after cal_done", name, edges - cal_done_edge));
        if (!random_decisions)
          check(code == sampled_codes[converted],
                $sformatf("%s: code %0d, input code %0d", name, code, sampled_codes[converted]));
        converted++;
      end
    end
    check(first_valid_edge - cal_done_edge == 12,
          $sformatf("%s: first valid %0d cycles after cal_done", name, first_valid_edge - cal_done_edge));
    check(converted == frames, $sformatf("%s: %0d codes in %0d frames", name, converted, frames));
    $display("%-16s trim %3d, %0d codes", name, trim, converted);
  endtask

  initial begin
    vin_codes = '{1023, 0, 1, 1022, 511, 512, 300, 700, 85, 938};
    for (int index = 0; index < 6; index++) vin_codes.push_back(draw(1024));

    run_scenario("random decisions", 1'b1, 0.0, 1'b0, 8);
    run_scenario("random again", 1'b1, 0.0, 1'b0, 4);
    run_scenario("offset +37.5", 1'b0, 37.5, 1'b1, 17);
    run_scenario("offset -45.5", 1'b0, -45.5, 1'b1, 17);
    run_scenario("offset +0.5", 1'b0, 0.5, 1'b1, 4);
    run_scenario("offset -0.5", 1'b0, -0.5, 1'b0, 4);
    run_scenario("offset +300", 1'b0, 300.0, 1'b0, 3);
    run_scenario("offset -300", 1'b0, -300.0, 1'b1, 3);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
