// ==============================================================================
// isard_sequencer.sv   conversion frame and offset calibration sequencer
// ==============================================================================

module isard_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic       clk_late,
    output logic       sample,
    output logic       track,
    output logic       comp_en,
    output logic [9:0] dac_bits,
    output logic [7:0] trim,
    output logic [9:0] code,
    output logic       valid,
    output logic       cal_done
);

  // ----------------------------------------------------------------------------
  // Constants
  // ----------------------------------------------------------------------------

  localparam logic [3:0] LAST_CYCLE = 4'd11;
  localparam logic [9:0] MID_CODE   = 10'b10_0000_0000;
  localparam logic [7:0] ZERO_TRIM  = 8'd128;

  // ----------------------------------------------------------------------------
  // Reset synchroniser
  // ----------------------------------------------------------------------------

  logic reset_meta;
  logic reset_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_sync_n, reset_meta} <= 2'b00;
    else        {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

  // ----------------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------------

  logic [3:0] cycle;
  logic [2:0] trim_index;
  logic [1:0] vote_index;
  logic [1:0] votes;
  logic [9:0] dac_code;
  logic [9:0] dac_prev;
  logic       sample_set;
  logic       sample_release;
  logic       sample_convert;

  // ----------------------------------------------------------------------------
  // Next cycle and decisions
  // ----------------------------------------------------------------------------

  logic       calibrating;
  logic       finishing;
  logic       majority;
  logic [3:0] next_cycle;
  logic [9:0] decided_bit;
  logic [9:0] resolved;
  logic [7:0] trim_bit;

  assign calibrating = !cal_done;

  // Calibration alternates between a sample cycle (0) and a decision cycle (1)
  always_comb
    if (calibrating)               next_cycle = (cycle == 4'd0) ? 4'd1 : 4'd0;
    else if (cycle == LAST_CYCLE)  next_cycle = 4'd0;
    else                           next_cycle = cycle + 4'd1;

  // comp_en high in the cycle now ending means a decision is waiting in comp
  assign finishing = calibrating && comp_en && vote_index == 2'd2 && trim_index == 3'd0;
  assign majority  = (votes[0] & votes[1]) | (comp & (votes[0] | votes[1]));
  assign trim_bit  = 8'd1 << trim_index;

  assign decided_bit = (cycle >= 4'd2) ? 10'd1 << (LAST_CYCLE - cycle) : 10'd0;
  assign resolved    = (dac_code & ~decided_bit) | (comp ? 10'd0 : decided_bit);

  // ----------------------------------------------------------------------------
  // Rising edge
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      cycle      <= 4'd1;
      comp_en    <= 1'b0;
      sample_set <= 1'b0;
      track      <= 1'b0;
      dac_code   <= MID_CODE;
      trim       <= ZERO_TRIM;
      trim_index <= 3'd7;
      vote_index <= 2'd0;
      votes      <= 2'b00;
      code       <= 10'd0;
      valid      <= 1'b0;
      cal_done   <= 1'b0;
    end else begin
      cycle      <= next_cycle;
      comp_en    <= calibrating ? next_cycle == 4'd1 : next_cycle >= 4'd2;
      sample_set <= calibrating && !finishing && next_cycle == 4'd0;
      track      <= !calibrating && next_cycle == 4'd1;
      valid      <= 1'b0;

      // Trim search
      if (calibrating && comp_en) begin
        if (vote_index == 2'd2) begin
          trim       <= (trim & ~trim_bit) | (majority ? trim_bit : 8'd0) | (trim_bit >> 1);
          trim_index <= trim_index - 3'd1;
          vote_index <= 2'd0;
          cal_done   <= trim_index == 3'd0;
        end else begin
          votes[vote_index[0]] <= comp;
          vote_index           <= vote_index + 2'd1;
        end
      end

      // Successive approximation. Conversion always starts at cycle 0, so the
      // first code and valid come only after a whole frame.
      if (!calibrating && comp_en) begin
        if (cycle == LAST_CYCLE) begin
          dac_code <= MID_CODE;
          code     <= resolved;
          valid    <= 1'b1;
        end else begin
          dac_code <= resolved | (decided_bit >> 1);
        end
      end
    end

  // ----------------------------------------------------------------------------
  // Falling edge
  // ----------------------------------------------------------------------------

  always_ff @(negedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      sample_release <= 1'b0;
      sample_convert <= 1'b0;
      dac_prev       <= MID_CODE;
    end else begin
      sample_release <= calibrating && cycle == 4'd0;
      sample_convert <= !calibrating && cycle == 4'd0;
      dac_prev       <= dac_code;
    end

  // Each output gate sees one input change per clock edge, so it cannot glitch
  assign sample = (sample_set & !sample_release) | sample_convert;

  // Switch order: a plate going down follows the clock edge, a plate going up
  // waits for clk_late, so no plate floats while another moves
  assign dac_bits = dac_code & (dac_prev | {10{clk_late}});

endmodule
