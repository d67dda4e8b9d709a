// Self-checking testbench for trim_sar around a behavioural tail comparator.
`timescale 1ns / 1ps

module tb_trim_sar;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       ready = 1'b0;
  logic       cmp = 1'b0;
  logic [3:0] trim;
  logic       done;

  int passed = 0;
  int failed = 0;
  int unknown_cycles = 0;
  bit watch_unknown = 1'b0;

  real target_ua = 5000.0;
  real tail_ua;

  trim_sar dut (
    .clk  (clk),
    .rst_n(rst_n),
    .ready(ready),
    .cmp  (cmp),
    .trim (trim),
    .done (done)
  );

  always #0.5 clk = ~clk;

  // BEHAVIOURAL COMPARATOR
  // Tail current of the LNA stand-in: 1.5 % of 5 mA per code step, code 1000 nominal,
  // with a fixed process offset. cmp follows the code 3 ns late, like the settling bias.
  real process_offset = 0.0;

  function automatic real tail_current(input logic [3:0] code);
    return 5000.0 * (1.0 + process_offset + 0.015 * ($itor(code) - 8.0));
  endfunction

  always @(trim or target_ua or process_offset) begin
    tail_ua = tail_current(trim);
    cmp <= #3 (tail_ua > target_ua);
  end

  // UNKNOWN OUTPUT WATCH
  always @(posedge clk) begin
    if (watch_unknown && ($isunknown(trim) || $isunknown(done)))
      unknown_cycles++;
  end

  // CHECKS
  task automatic check(input string name, input bit condition);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s (trim=%b done=%b)", name, trim, done);
    end
  endtask

  function automatic logic [3:0] expected_code(input real target);
    logic [3:0] best;
    best = 4'd0;
    for (int code = 0; code < 16; code++) begin
      if (tail_current(code[3:0]) <= target)
        best = code[3:0];
    end
    return best;
  endfunction

  task automatic search_and_check(input real offset, input real target);
    logic [3:0] expected;
    process_offset = offset;
    target_ua = target;
    ready = 1'b0;
    repeat (4) @(posedge clk);
    check($sformatf("code held at 1000 while not ready (offset %0.3f)", offset),
          trim == 4'b1000 && done == 1'b0);
    ready = 1'b1;
    fork
      wait (done === 1'b1);
      repeat (200) @(posedge clk);
    join_any
    disable fork;
    @(posedge clk);
    expected = expected_code(target);
    check($sformatf("final code %b for offset %0.3f target %0.1f uA", expected, offset, target),
          done === 1'b1 && trim === expected);
    repeat (20) @(posedge clk);
    check("code holds after done", done === 1'b1 && trim === expected);
  endtask

  initial begin
    // RESET
    repeat (3) @(posedge clk);
    #0.1;
    check("reset value", trim === 4'b1000 && done === 1'b0);
    rst_n = 1'b1;
    watch_unknown = 1'b1;

    // SEARCHES
    search_and_check(0.0, 5000.0);
    search_and_check(0.05, 5000.0);
    search_and_check(-0.05, 5000.0);
    search_and_check(0.0037, 5000.0);
    search_and_check(0.20, 5000.0);
    search_and_check(-0.20, 5000.0);
    search_and_check(0.0, 5000.0 * 1.075);

    // READY DROPS MID-SEARCH
    process_offset = 0.05;
    target_ua = 5000.0;
    ready = 1'b0;
    repeat (4) @(posedge clk);
    ready = 1'b1;
    repeat (27) @(posedge clk);
    check("search under way before ready drops", done == 1'b0 && trim != 4'b1000);
    ready = 1'b0;
    repeat (4) @(posedge clk);
    check("restart returns code to 1000", trim === 4'b1000 && done === 1'b0);
    search_and_check(0.05, 5000.0);

    // RESET MID-SEARCH
    ready = 1'b0;
    repeat (4) @(posedge clk);
    ready = 1'b1;
    repeat (30) @(posedge clk);
    rst_n = 1'b0;
    #0.2;
    check("asynchronous reset mid-search", trim === 4'b1000 && done === 1'b0);
    @(posedge clk);
    rst_n = 1'b1;
    search_and_check(-0.03, 5000.0);

    check("no unknown output after reset", unknown_cycles == 0);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
