// ==============================================================================
// isard_sequencer_cosim.sv   sequencer wrapper for ngspice d_cosim
// ==============================================================================

// Unit and precision are kept equal because the Icarus shim scales its time
// steps by one of them only. A 1 ns tick lets the shim pass the sub-ns steps
// that ngspice takes back after an event, which at 1 ps it reports as time
// reversals, and so voids the run. Every ordering comes from a clock edge
// 833 ns away, so the 1 ns grid moves no decision.
`timescale 1ns / 1ns

module isard_sequencer_cosim (
    input  wire [3:0]  stimulus,
    output wire [20:0] drive,
    output wire [11:0] result
);

  wire       sample;
  wire       track;
  wire       comp_en;
  wire [9:0] dac_bits;
  wire [7:0] trim;
  wire [9:0] code;
  wire       valid;
  wire       cal_done;

  isard_sequencer sequencer (
      .clk      (stimulus[3]),
      .rst_n    (stimulus[2]),
      .comp     (stimulus[1]),
      .clk_late (stimulus[0]),
      .sample   (sample),
      .track    (track),
      .comp_en  (comp_en),
      .dac_bits (dac_bits),
      .trim     (trim),
      .code     (code),
      .valid    (valid),
      .cal_done (cal_done)
  );

  // d_cosim maps the first pin of each vector to its most significant bit.
  // The outputs are split in two because the Icarus shim passes at most 32
  // bits a port, and a 33-bit port stalls the simulation.
  assign drive  = {sample, track, comp_en, dac_bits, trim};
  assign result = {code, valid, cal_done};

endmodule
