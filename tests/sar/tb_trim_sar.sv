// Self-checking testbench of trim_sar around a behavioural trim DAC and tail comparator.
`timescale 1ns / 1ps

module tb_trim_sar;

  localparam real STEP = 0.015;           // DAC step, share of the target
  localparam int SEARCH_CLOCKS = 50;      // ready to done: 2 sync + 8 arming + 4 x 10
  localparam int LIMIT_CLOCKS = 120;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       ready = 1'bx;          // ready as the bias gives it while bias_enable is high
  logic       ready_bias = 1'b1;     // falls 3 ns after bias_enable, rises 5 ns after it
  wire        ready_pin = ready & ready_bias;
  logic       cmp;
  logic       enable = 1'bx;
  logic [3:0] trim;
  logic       done;
  logic       bias_enable;

  int failures = 0;
  int checks = 0;
  int unknown_outputs = 0;

  trim_sar dut (
    .clk  (clk),
    .rst_n(rst_n),
    .ready(ready_pin),
    .cmp  (cmp),
    .enable(enable),
    .trim (trim),
    .done (done),
    .bias_enable(bias_enable)
  );

  always #0.5 clk = ~clk;

  // DAC AND COMPARATOR MODEL
  // The tail current is normalised to its target at code 1000 and zero offset.
  // cmp is high while the current is above the target, and follows the code
  // after the settling time of the bias and comparator (a transport delay).
  real target = 1.0;
  real offset = 0.0;
  real settle = 3.0;
  bit  chatter = 1'b0;

  function automatic real tail(input logic [3:0] code);
    return 1.0 + offset + STEP * ($itor(code) - 8.0);
  endfunction

  always @(bias_enable)
    if (bias_enable === 1'b0)
      ready_bias <= #3 1'b0;
    else
      ready_bias <= #5 1'b1;

  // In standby the comparator's output goes high 1 ns after bias_enable falls,
  // and follows the code again once the bias is back.
  always @(trim, target, offset, bias_enable) begin
    if (!chatter) begin
      if (bias_enable === 1'b0)
        cmp <= #1 1'b1;
      else if ($isunknown(trim))
        cmp <= #(settle) 1'bx;
      else
        cmp <= #(settle) (tail(trim) > target);
    end
  end

  // A comparator sitting on its trip point flips on every rising edge.
  always @(posedge clk)
    if (chatter) cmp = ~cmp;

  // RESET TEST
  // Every edge from the first rising edge after rst_n first falls.
  bit reset_asserted = 1'b0;
  bit watching = 1'b0;

  always @(negedge rst_n) reset_asserted = 1'b1;

  always @(posedge clk or negedge clk) begin
    if (clk === 1'b1 && reset_asserted) watching = 1'b1;
    if (watching && ($isunknown(trim) || $isunknown(done) || $isunknown(bias_enable))) begin
      unknown_outputs++;
      if (unknown_outputs <= 10)
        $display("UNKNOWN at %0.3f ns: trim=%b done=%b bias_enable=%b", $realtime, trim, done, bias_enable);
    end
  end

  // done must never fall in standby or in a wake, so its falls are counted
  // while a standby case runs.
  bit watch_done = 1'b0;
  int done_falls = 0;

  always @(negedge done)
    if (watch_done) done_falls++;

  // CHECKS
  task automatic check(input string name, input bit condition, input string detail = "");
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s (trim %b, done %b at %0.3f ns)", name, detail, trim, done, $realtime);
    end
  endtask

  // Largest code whose current is at or under the target, by definition.
  function automatic logic [3:0] code_under(input real goal);
    logic [3:0] best = 4'd0;
    for (int code = 0; code < 16; code++)
      if (tail(code[3:0]) <= goal) best = code[3:0];
    return best;
  endfunction

  // Trial codes of the search after each decision. A set bit of stale makes
  // that decision see the previous trial code, as a comparator slower than the
  // wait would.
  function automatic logic [15:0] reference(input logic [2:0] stale);
    logic [15:0] codes;
    logic [3:0] trial = 4'b1000;
    logic [3:0] previous = 4'b1000;
    logic [3:0] seen;
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      seen = (bit_index < 3 && stale[bit_index]) ? previous : trial;
      previous = trial;
      if (tail(seen) > target) trial[bit_index] = 1'b0;
      if (bit_index > 0) trial[bit_index - 1] = 1'b1;
      codes[4 * (3 - bit_index) +: 4] = trial;
    end
    return codes;
  endfunction

  // STIMULUS HELPERS
  logic [3:0] history[LIMIT_CLOCKS + 1];
  logic       done_history[LIMIT_CLOCKS + 1];

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #0.1;
  endtask

  // Counts rising edges from now until done rises, keeping the code after each.
  // A search stopped within two clocks of its end can still raise done on the
  // first edge, because ready reaches the search through the synchroniser, so
  // done counts only once it has been seen low after that.
  task automatic run_to_done(output int taken);
    bit restarted = 1'b0;
    taken = 0;
    while (!(restarted && done === 1'b1) && taken < LIMIT_CLOCKS) begin
      @(posedge clk);
      #0.1;
      taken++;
      history[taken] = trim;
      done_history[taken] = done;
      if (done === 1'b0 && taken >= 2) restarted = 1'b1;
    end
  endtask

  task automatic set_case(input real new_offset, input real new_target, input real new_settle);
    offset = new_offset;
    target = new_target;
    settle = new_settle;
  endtask

  task automatic idle;
    ready = 1'b0;
    clocks(4);
  endtask

  // Checks a search that starts now, with ready or rst_n just changed.
  task automatic finish_search(input string name, input logic [3:0] expected, input bit check_trials);
    int       taken;
    logic [15:0] trials;
    bit       held = 1'b1;
    bit       trials_right = 1'b1;
    trials = reference(3'b000);
    run_to_done(taken);
    check(name, taken == SEARCH_CLOCKS,
          $sformatf("done after %0d clocks, expected %0d", taken, SEARCH_CLOCKS));
    check(name, trim === expected, $sformatf("final code, expected %b", expected));
    for (int edge_count = 2; edge_count < 20 && edge_count <= taken; edge_count++)
      if (history[edge_count] !== 4'b1000 || done_history[edge_count] !== 1'b0) held = 1'b0;
    check(name, held, "code 1000 and done low until the first decision");
    if (check_trials && taken == SEARCH_CLOCKS) begin
      for (int step = 0; step < 4; step++)
        if (history[20 + 10 * step] !== trials[4 * step +: 4]) trials_right = 1'b0;
      check(name, trials_right, $sformatf("trial codes %b %b %b %b, expected %b %b %b %b",
            history[20], history[30], history[40], history[50],
            trials[3:0], trials[7:4], trials[11:8], trials[15:12]));
    end
    clocks(20);
    check(name, trim === expected && done === 1'b1, "code and done held after done");
  endtask

  // Clocks until done is seen high, at most limit, keeping the code after each
  // and noting whether it passed through 1000 with done low on the way.
  task automatic wait_done(input int limit, output int taken, output bit through_reset);
    taken = 0;
    through_reset = 1'b0;
    while (done !== 1'b1 && taken < limit) begin
      @(posedge clk);
      #0.1;
      taken++;
      if (trim === 4'b1000 && done === 1'b0) through_reset = 1'b1;
    end
  endtask

  // Clocks during which done and the code are watched for any change.
  task automatic watch_held(input string name, input int count, input logic [3:0] code);
    bit held = 1'b1;
    repeat (count) begin
      @(posedge clk);
      #0.1;
      if (trim !== code || done !== 1'b1) held = 1'b0;
    end
    check(name, held, $sformatf("code %b and done held", code));
  endtask

  task automatic search(input string name, input logic [3:0] expected);
    idle();
    check(name, trim === 4'b1000 && done === 1'b0, "code 1000 and done low while ready is low");
    ready = 1'b1;
    finish_search(name, expected, 1'b1);
  endtask

  // CASES
  int         taken;
  real        fraction[3] = '{0.1, 0.5, 0.9};
  logic [3:0] expected;
  logic [15:0] trials;
  string      name;
  int         drop_at[4] = '{6, 19, 33, 49};
  int         late[5] = '{0, 1, 2, 5, 20};

  initial begin
    // RESET FROM UNKNOWN
    // Every input is unknown until rst_n falls. ready and cmp settle during reset.
    #2.3;
    rst_n = 1'b0;
    #0.05;
    check("reset from power-up", trim === 4'b1000 && done === 1'b0, "asynchronous reset value");
    clocks(3);
    ready = 1'b0;
    enable = 1'b1;
    clocks(5);
    check("reset from power-up", trim === 4'b1000 && done === 1'b0, "held in reset");
    rst_n = 1'b1;
    clocks(2);

    // EVERY TARGET CODE
    // The crossing sits a tenth, a half and nine tenths of a step above each code,
    // under process offsets from -9 % to +9 %.
    for (int code = 0; code < 16; code++) begin
      for (int place = 0; place < 3; place++) begin
        set_case(-0.09 + 0.012 * code - 0.002 * place, 0.0, 3.0);
        target = tail(code[3:0]) + fraction[place] * STEP;
        expected = code_under(target);
        name = $sformatf("target code %b, crossing at %0.1f of a step", code[3:0], fraction[place]);
        check(name, expected == code[3:0], "model places the crossing above this code");
        search(name, code[3:0]);
      end
    end

    // OUT OF RANGE
    set_case(0.20, 1.0, 3.0);
    search("current above range at every code", 4'b0000);
    set_case(-0.20, 1.0, 3.0);
    search("current below range at every code", 4'b1111);

    // CMP CHANGING AT THE SAMPLING EDGE
    // The first synchroniser flop samples cmp eight clocks after each code step.
    // A comparator that settles one picosecond sooner must give the right code,
    // one that settles one picosecond later must use the previous trial code,
    // and one that changes on the edge itself may do either at each decision.
    for (int code = 0; code < 16; code += 3) begin
      logic [3:0] allowed[8];
      bit         found;

      set_case(0.004 * code - 0.03, 0.0, 8.0 - 0.001);
      target = tail(code[3:0]) + 0.5 * STEP;
      name = $sformatf("cmp settles just before the sampling edge, code %b", code[3:0]);
      search(name, code_under(target));

      settle = 8.0 + 0.001;
      name = $sformatf("cmp settles just after the sampling edge, code %b", code[3:0]);
      idle();
      ready = 1'b1;
      trials = reference(3'b111);
      finish_search(name, trials[15:12], 1'b0);

      settle = 8.0;
      for (int stale = 0; stale < 8; stale++) begin
        trials = reference(stale[2:0]);
        allowed[stale] = trials[15:12];
      end
      name = $sformatf("cmp changes on the sampling edge, code %b", code[3:0]);
      idle();
      ready = 1'b1;
      run_to_done(taken);
      check(name, taken == SEARCH_CLOCKS, $sformatf("done after %0d clocks", taken));
      found = 1'b0;
      for (int stale = 0; stale < 8; stale++) if (trim === allowed[stale]) found = 1'b1;
      check(name, found, "final code is one that fresh or stale decisions give");
    end

    // Chattering comparator: any code will do, but on time and never unknown.
    set_case(0.0, 1.0, 3.0);
    idle();
    chatter = 1'b1;
    ready = 1'b1;
    run_to_done(taken);
    check("cmp flips on every rising edge", taken == SEARCH_CLOCKS && !$isunknown(trim),
          $sformatf("done after %0d clocks", taken));
    chatter = 1'b0;
    offset = offset + 1e-6;   // so that cmp follows the model again

    // CODE HOLDS AFTER DONE
    // The code ends at 0111, so a search that kept deciding would move it either way.
    set_case(0.007, 1.0, 3.0);
    search("search before the current moves", 4'b0111);
    expected = trim;
    offset = -0.10;
    clocks(30);
    offset = 0.10;
    clocks(30);
    check("code holds while the current moves after done", trim === expected && done === 1'b1,
          $sformatf("expected %b", expected));

    // READY DROPS MID-SEARCH
    // Low for one clock from every clock of a search and of the clocks after
    // done, and for four clocks from a few. The search must restart from 1000
    // and find the same code.
    for (int at = 0; at < 64; at++) begin
      int  drop;
      int  low;
      bit  cleared;
      drop = (at < 60) ? at : drop_at[at - 60];
      low = (at < 60) ? 1 : 4;
      cleared = 1'b1;
      set_case(-0.04 + 0.003 * (at % 20), 1.0, 3.0);
      expected = code_under(target);
      name = $sformatf("ready low for %0d clocks from clock %0d", low, drop);
      idle();
      ready = 1'b1;
      clocks(drop);
      ready = 1'b0;
      for (int edge_count = 1; edge_count <= low; edge_count++) begin
        clocks(1);
        if (edge_count >= 3 && (trim !== 4'b1000 || done !== 1'b0)) cleared = 1'b0;
      end
      check(name, cleared, "code 1000 and done low from the third clock of ready low");
      ready = 1'b1;
      finish_search(name, expected, 1'b1);
    end

    // RESET MID-SEARCH
    // rst_n falls 0.3 ns after an edge of every clock of a search, with ready
    // high. Every other case releases it before the next edge.
    for (int at = 0; at < 60; at++) begin
      set_case(0.045 - 0.004 * (at % 20), 1.0, 3.0);
      expected = code_under(target);
      name = $sformatf("reset at clock %0d of a search", at);
      idle();
      ready = 1'b1;
      clocks(at);
      #0.2;
      rst_n = 1'b0;
      #0.05;
      check(name, trim === 4'b1000 && done === 1'b0, "asynchronous reset value");
      if (at % 2 == 0) begin
        clocks(2);
        check(name, trim === 4'b1000 && done === 1'b0, "held in reset");
        #0.5;
      end else begin
        #0.2;
      end
      rst_n = 1'b1;
      finish_search(name, expected, 1'b1);
    end

    // STANDBY DURING A SEARCH
    // enable falls at every clock of a search. In a short standby ready stays
    // high, and in a long one it falls three clocks in and returns three clocks
    // after enable. A search that ended before the bias went off keeps its code.
    // Any other restarts from 1000 and finds the code of a search left alone,
    // which it cannot if a decision saw the comparator's standby output.
    for (int at = 0; at < 60; at++) begin
      int  taken;
      int  asleep;
      bit  through_reset;
      bit  long_standby;
      bit  code_held;
      logic [3:0] code_then;
      logic       done_then;
      long_standby = (at % 3 == 0);
      asleep = long_standby ? 12 : 1;
      set_case(-0.04 + 0.0037 * (at % 20), 1.0, 3.0);
      expected = code_under(target);
      name = $sformatf("standby of %0d clocks from clock %0d of a search", asleep, at);
      idle();
      ready = 1'b1;
      clocks(at);
      enable = 1'b0;
      done_falls = 0;
      watch_done = 1'b1;
      code_held = 1'b1;
      for (int edge_count = 1; edge_count <= asleep; edge_count++) begin
        clocks(1);
        if (long_standby && edge_count == 3) ready = 1'b0;
        if (edge_count == 6) begin
          code_then = trim;
          done_then = done;
        end
        if (edge_count > 6 && (trim !== code_then || done !== done_then)) code_held = 1'b0;
      end
      if (long_standby) check(name, code_held, "code and done held in standby");
      enable = 1'b1;
      if (long_standby) begin
        clocks(3);
        ready = 1'b1;
      end
      if (done === 1'b1) begin
        check(name, trim === expected, $sformatf("search ended before standby, code %b expected", expected));
        watch_held(name, 60, expected);
      end else begin
        // A search whose last decisions fall in the two clocks that enable takes
        // to cross its synchroniser ends there, on samples taken before standby.
        wait_done(LIMIT_CLOCKS, taken, through_reset);
        check(name, done === 1'b1 && trim === expected,
              $sformatf("code %b expected, done after %0d clocks", expected, taken));
        check(name, through_reset || taken <= 4, "code 1000 before the restarted search");
        watch_held(name, 30, expected);
      end
      watch_done = 1'b0;
      check(name, done_falls == 0, $sformatf("done fell %0d times", done_falls));
    end

    // STANDBY AFTER DONE
    // ready stays low for 0 to 20 clocks after enable rises, and in some wakes
    // it is high for one clock and low again before it settles. done never falls.
    for (int wake_case = 0; wake_case < 20; wake_case++) begin
      int lag;
      bit glitch;
      bit ready_falls;
      lag = late[wake_case % 5];
      glitch = (wake_case / 5) % 2;
      ready_falls = (wake_case < 10) || (wake_case % 5 != 0);
      set_case(-0.02 + 0.0031 * wake_case, 1.0, 3.0);
      expected = code_under(target);
      name = $sformatf("wake after done, ready %0d clocks late%s%s", lag, glitch ? " with a glitch" : "",
                       ready_falls ? "" : ", ready high throughout");
      search(name, expected);
      done_falls = 0;
      watch_done = 1'b1;
      enable = 1'b0;
      clocks(3);
      if (ready_falls) ready = 1'b0;
      watch_held(name, 10, expected);
      enable = 1'b1;
      if (ready_falls) begin
        if (glitch) begin
          clocks(1);
          ready = 1'b1;
          clocks(1);
          ready = 1'b0;
        end
        watch_held(name, lag, expected);
        ready = 1'b1;
      end
      watch_held(name, 30, expected);
      watch_done = 1'b0;
      check(name, done_falls == 0, $sformatf("done fell %0d times", done_falls));

      // BROWN-OUT AFTER THE WAKE
      // Once ready has settled, a fall of ready restarts the search as before.
      if (wake_case % 4 == 0) begin
        name = $sformatf("ready falls after a wake, case %0d", wake_case);
        ready = 1'b0;
        clocks(3);
        check(name, trim === 4'b1000 && done === 1'b0, "code 1000 and done low from the third clock");
        ready = 1'b1;
        finish_search(name, expected, 1'b1);
      end
    end

    // ENABLE AT THE SAMPLING EDGE
    // enable changes 1 ps before, on and 1 ps after a rising edge, in a search
    // and after done. The outcome is either side of the edge, never unknown.
    for (int skew = -1; skew <= 1; skew++) begin
      int  taken;
      bit  through_reset;
      set_case(0.013, 1.0, 3.0);
      expected = code_under(target);
      name = $sformatf("enable falls %0d ps from the edge after done", skew);
      search(name, expected);
      @(posedge clk);
      #(1.0 + 0.001 * skew);
      enable = 1'b0;
      clocks(5);
      ready = 1'b0;
      clocks(5);
      @(posedge clk);
      #(1.0 + 0.001 * skew);
      enable = 1'b1;
      clocks(4);
      ready = 1'b1;
      watch_held(name, 20, expected);

      name = $sformatf("enable falls %0d ps from the edge of a decision", skew);
      idle();
      ready = 1'b1;
      clocks(29);
      @(posedge clk);
      #(1.0 + 0.001 * skew);
      enable = 1'b0;
      clocks(5);
      ready = 1'b0;
      clocks(5);
      enable = 1'b1;
      clocks(3);
      ready = 1'b1;
      wait_done(LIMIT_CLOCKS, taken, through_reset);
      check(name, done === 1'b1 && trim === expected && through_reset,
            $sformatf("restarted search, code %b expected", expected));
    end

    // BIAS ENABLE
    // bias_enable falls on the third clock after enable. With ready already
    // down it rises on the fifth clock after enable. When enable returns
    // before ready has fallen, it waits for the fall.
    enable = 1'b0;
    clocks(2);
    check("bias_enable follows enable", bias_enable === 1'b1, "high two clocks after enable falls");
    clocks(1);
    check("bias_enable follows enable", bias_enable === 1'b0, "low three clocks after enable falls");
    clocks(6);
    enable = 1'b1;
    clocks(4);
    check("bias_enable follows enable", bias_enable === 1'b0, "low four clocks after enable rises");
    clocks(1);
    check("bias_enable follows enable", bias_enable === 1'b1, "high five clocks after enable rises");
    clocks(20);
    enable = 1'b0;
    clocks(1);
    enable = 1'b1;
    clocks(4);
    check("bias_enable waits for ready", bias_enable === 1'b0 && ready_bias === 1'b1,
          "low with ready still high after a standby of one clock");
    clocks(6);
    check("bias_enable waits for ready", bias_enable === 1'b1, "high once ready has fallen");
    rst_n = 1'b0;
    #0.05;
    check("bias_enable in reset", bias_enable === 1'b1, "high in reset");
    rst_n = 1'b1;
    clocks(2);

    // SUMMARY
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // A bench that stops here prints no counts, so its run fails.
  initial begin
    #200us;
    $display("bench stopped by its watchdog at %0.3f ns", $realtime);
    $finish(1);
  end

endmodule
