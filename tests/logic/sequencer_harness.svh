// ==============================================================================
// sequencer_harness.svh   sequencer outputs, clock and instance of the logic benches
// ==============================================================================
// The including bench declares PERIOD, clk, rst_n and comp with the start
// values its case needs; the instance connects by name.

  logic       sample;
  logic       track;
  logic       comp_en;
  logic [9:0] dac_bits;
  logic [7:0] trim;
  logic [9:0] code;
  logic       valid;
  logic       cal_done;

  always #(PERIOD / 2.0) clk = ~clk;

  isard_sequencer dut (.*);
