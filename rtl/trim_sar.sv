// Successive-approximation search that trims the LNA tail current at power-up.
`timescale 1ns / 1ps

module trim_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ready,
  input  logic       cmp,
  output logic [3:0] trim,
  output logic       done
);

  localparam logic [3:0] CODE_RESET = 4'b1000;

  // Every register but the synchronisers takes at most two gates of logic, so
  // that the search closes at 1 GHz on the slow corner. The bit timer is a
  // Johnson counter of ten states, and each decision is a one-hot flag made a
  // clock ahead of its edge from a tick made a clock ahead of that.
  logic       ready_meta, ready_sync;
  logic       cmp_meta, cmp_sync;
  logic [4:0] phase;          // Johnson counter, state n holds n clocks after ready mod 10
  logic       armed;          // the eight clocks of arming are over
  logic       tick;           // high in state 6 once armed
  logic [3:0] probe;          // one-hot bit still to decide
  logic [3:0] decide;         // one-hot, high in state 7 before that bit's decision
  logic       phase_five, phase_seven;

  // SYNCHRONIZERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_meta <= 1'b0;
      ready_sync <= 1'b0;
      cmp_meta   <= 1'b0;
      cmp_sync   <= 1'b0;
    end else begin
      ready_meta <= ready;
      ready_sync <= ready_meta;
      cmp_meta   <= cmp;
      cmp_sync   <= cmp_meta;
    end
  end

  // TIMING
  // States 5 (11111) and 7 (11100) each decode from two bits.
  assign phase_five  = phase[4] & phase[0];
  assign phase_seven = phase[2] & ~phase[1];

  // Arming ends on the first pass through state 7, eight clocks after ready.
  // Decisions fall on the later passes, ten clocks apart.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase  <= '0;
      armed  <= 1'b0;
      tick   <= 1'b0;
      probe  <= CODE_RESET;
      decide <= '0;
    end else if (!ready_sync) begin
      phase  <= '0;
      armed  <= 1'b0;
      tick   <= 1'b0;
      probe  <= CODE_RESET;
      decide <= '0;
    end else begin
      phase  <= {phase[3:0], ~phase[4]};
      armed  <= armed | phase_seven;
      tick   <= armed & phase_five;
      decide <= tick ? probe : 4'b0000;
      probe  <= (probe & ~decide) | (decide >> 1);
    end
  end

  // SEARCH
  // The bit under decision is cleared when cmp is high, and the next bit is set.
  // The bit under decision is always set, which saves a gate.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim <= CODE_RESET;
      done <= 1'b0;
    end else if (!ready_sync) begin
      trim <= CODE_RESET;
      done <= 1'b0;
    end else begin
      trim <= (trim & ~(decide & {4{cmp_sync}})) | (decide >> 1);
      done <= done | decide[0];
    end
  end

endmodule
