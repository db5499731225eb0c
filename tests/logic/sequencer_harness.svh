// ==============================================================================
// sequencer_harness.svh   sequencer outputs, clock and instance of the logic benches
// ==============================================================================
// The including bench declares PERIOD, clk, rst_n and comp with the start
// values its case needs; the instance connects by name. clk_late stands in
// for the track timing cell's order delay.

  localparam real ORDER_DELAY = 40.0;

  logic       sample;
  logic       track;
  logic       comp_en;
  logic [9:0] dac_bits;
  logic [7:0] trim;
  logic [9:0] code;
  logic       valid;
  logic       cal_done;
  wire        clk_late;

  always #(PERIOD / 2.0) clk = ~clk;
  assign #(ORDER_DELAY) clk_late = clk;

  isard_sequencer dut (.*);
