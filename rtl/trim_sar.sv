// Successive-approximation search that trims the LNA tail current at power-up.
`timescale 1ns / 1ps

module trim_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ready,
  input  logic       cmp,
  input  logic       enable,
  output logic [3:0] trim,
  output logic       done,
  output logic       bias_enable
);

  localparam logic [3:0] CODE_RESET = 4'b1000;

  // Every register but the synchronisers takes at most two gates of logic, so
  // that the search closes at 1 GHz on the slow corner. The bit timer is a
  // Johnson counter of ten states, and each decision is a one-hot flag made a
  // clock ahead of its edge from a tick made a clock ahead of that.
  logic       ready_meta, ready_sync;
  logic       cmp_meta, cmp_sync;
  logic       enable_meta, enable_sync;
  logic       ready_last;     // a second copy of ready_sync, held high in standby
  logic       ready_older;    // ready_last a clock later
  logic       settled;        // ready_sync was high for two clocks in a row
  logic       asleep;         // from enable_sync low until ready has been seen low
  logic       hold;           // code and done held from standby until ready settles
  logic       free;           // a fall of ready may clear the code
  logic [4:0] phase;          // Johnson counter, state n holds n clocks after ready mod 10
  logic       armed;          // the eight clocks of arming are over
  logic       tick;           // high in state 6 once armed
  logic [3:0] probe;          // one-hot bit still to decide
  logic [3:0] decide;         // one-hot, high in state 7 before that bit's decision
  logic       phase_five, phase_seven;

  // SYNCHRONIZERS
  // enable resets high, so the bias starts with the supply as before.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_meta  <= 1'b0;
      ready_sync  <= 1'b0;
      cmp_meta    <= 1'b0;
      cmp_sync    <= 1'b0;
      enable_meta <= 1'b1;
      enable_sync <= 1'b1;
    end else begin
      ready_meta  <= ready;
      ready_sync  <= ready_meta;
      cmp_meta    <= cmp;
      cmp_sync    <= cmp_meta;
      enable_meta <= enable;
      enable_sync <= enable_meta;
    end
  end

  // STANDBY
  // The bias follows enable_sync a clock later, and arming ends with
  // enable_sync, so the last decision uses a cmp sample taken before the
  // comparator turns off. The bias stays off until ready has fallen, even when
  // enable returns at once, so every wake sees ready fall and rise. A search cut
  // short then restarts from 1000 through ready, and after done the code and
  // done hold until ready has been high for two clocks. The standby logic reads
  // ready through a flop of its own, which keeps the load on ready_sync as it
  // was.
  assign settled = ready_last & ready_older;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_last  <= 1'b0;
      ready_older <= 1'b0;
      asleep      <= 1'b0;
      hold        <= 1'b0;
      free        <= 1'b1;
      bias_enable <= 1'b1;
    end else begin
      ready_last  <= ready_meta | ~enable_sync;
      ready_older <= ready_last;
      asleep      <= ~enable_sync | (asleep & ready_last);
      hold        <= (asleep & done) | (hold & ~settled);
      free        <= ~asleep & (~hold | settled);
      bias_enable <= enable_sync & ~asleep;
    end
  end

  // TIMING
  // States 5 (11111) and 7 (11100) each decode from two bits.
  assign phase_five  = phase[4] & phase[0];
  assign phase_seven = phase[2] & ~phase[1];

  // Arming ends on the first pass through state 7, eight clocks after ready.
  // Decisions fall on the later passes, ten clocks apart. Arming never ends
  // once done, so a search state cleared by a fall of ready decides nothing.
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
      armed  <= (armed | phase_seven) & ~done & enable_sync;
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
    end else if (~ready_sync & free) begin
      trim <= CODE_RESET;
      done <= 1'b0;
    end else begin
      trim <= (trim & ~(decide & {4{cmp_sync}})) | (decide >> 1);
      done <= done | decide[0];
    end
  end

endmodule
