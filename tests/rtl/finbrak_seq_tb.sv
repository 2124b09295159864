// Self-checking testbench for the power-up sequencer.
`timescale 1ns / 1ps

module finbrak_seq_tb;

  logic         clk = 1'b0;
  logic         rst_n = 1'b1;
  logic         ready = 1'b0;
  logic [7:0]   q;
  logic [3:0]   a;
  logic         wlen, pre_n, saen, done;
  logic [127:0] trim;

  finbrak_seq dut (.*);

  always #10 clk = ~clk;  // 50 MHz

  // MACRO MODEL
  // Q stays unknown until 25 ns after WLEN rises (the access limit) and after WLEN falls, so a capture at the wrong time leaves X behind.
  logic [7:0] memory [16];
  logic       q_valid = 1'b0;

  always @(posedge wlen) begin
    q_valid <= #25 1'b1;
  end
  always @(negedge wlen) begin
    q_valid <= #1 1'b0;
  end

  assign q = q_valid ? memory[a] : 8'hxx;

  // CHECKS
  int failures = 0;
  int unknown_outputs = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %t: %s", $time, what);
    end
  endtask

  task automatic check_known(input string when);
    logic [135:0] outputs;
    outputs = {a, wlen, pre_n, saen, done, trim};
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i])) begin
        unknown_outputs++;
        $display("UNKNOWN at %t (%s): output bit %0d", $time, when, i);
      end
  endtask

  function automatic logic [127:0] expected_trim();
    logic [127:0] value;
    for (int w = 0; w < 16; w++) value[w*8 +: 8] = memory[w];
    return value;
  endfunction

  // WORD TIMING
  // Runs beside every pass and checks each word's five cycles against the clock.
  realtime saen_rise, wlen_rise;
  int      words_seen;
  bit      timing_checks = 1'b1;  // cleared while a pass is cut short on purpose

  always @(posedge saen) begin
    saen_rise  = $realtime;
    words_seen = 0;
  end

  always @(posedge wlen) begin
    wlen_rise = $realtime;
    check(pre_n === 1'b1, "PRE_N high while WLEN is high");
    check(saen === 1'b1, "SAEN high while WLEN is high");
    check($realtime - saen_rise == 320.0 + 100.0 * words_seen + 20.0,
          "WLEN rises in the second cycle of its word, 16 cycles after SAEN");
    check(a === 4'(words_seen), "word address in order");
    words_seen++;
  end

  always @(negedge wlen) begin
    if (words_seen > 0 && timing_checks) check($realtime - wlen_rise == 40.0, "WLEN high for two cycles");
  end

  always @(negedge pre_n) begin
    check(wlen === 1'b0, "precharge only with WLEN low");
  end

  always @(a) begin
    if ($time > 0) check(wlen === 1'b0, "address changes only with WLEN low");
  end

  task automatic run_pass(input string name);
    realtime start;
    @(posedge saen);
    start = $realtime;
    check(done === 1'b0, {name, ": DONE low at the start of a pass"});
    @(posedge done);
    check($realtime - start == 1920.0, {name, ": pass takes 1.92 us"});
    check(words_seen == 16, {name, ": every word read once"});
    check(saen === 1'b0, {name, ": SAEN low after the pass"});
    check(trim === expected_trim(), {name, ": shadow latches hold the array"});
  endtask

  // SEQUENCE
  initial begin
    for (int w = 0; w < 16; w++) memory[w] = 8'(w * 8'h1d + 8'h5a);

    $timeformat(-9, 1, " ns", 10);

    // reset with no unknown output
    #1 rst_n = 1'b0;
    #1 check_known("reset asserted");
    repeat (3) @(posedge clk);
    #1 check_known("reset held over clock edges");
    check(wlen === 1'b0 && pre_n === 1'b1 && saen === 1'b0 && done === 1'b0, "idle outputs in reset");
    @(negedge clk) rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1 check_known("after reset");

    // done stays low until ready
    repeat (20) @(posedge clk);
    check(done === 1'b0 && saen === 1'b0, "no pass and DONE low while READY is low");

    // first pass
    #3 ready = 1'b1;
    run_pass("first pass");
    repeat (10) @(posedge clk);
    check(done === 1'b1 && saen === 1'b0, "DONE held after the pass");

    // a pass on READY rising
    for (int w = 0; w < 16; w++) memory[w] = ~memory[w];
    #7 ready = 1'b0;
    repeat (4) @(posedge clk);
    check(done === 1'b0, "DONE falls with READY");
    #5 ready = 1'b1;
    run_pass("second pass");

    // READY lost in a pass
    #2 ready = 1'b0;
    repeat (4) @(posedge clk);
    #3 ready = 1'b1;
    @(posedge saen);
    repeat (31) @(posedge clk);
    timing_checks = 1'b0;
    ready = 1'b0;
    repeat (4) @(posedge clk);
    check(done === 1'b0 && saen === 1'b0 && wlen === 1'b0, "pass abandoned when READY falls");
    timing_checks = 1'b1;
    #4 ready = 1'b1;
    run_pass("pass after an interrupted pass");

    // asynchronous reset in a pass
    ready = 1'b0;
    repeat (4) @(posedge clk);
    #3 ready = 1'b1;
    @(posedge wlen);
    timing_checks = 1'b0;
    #5 rst_n = 1'b0;
    #1 check_known("reset asserted in a pass");
    check(wlen === 1'b0 && saen === 1'b0 && trim === '0, "reset clears at once");

    $display("logic.failures %0d", failures);
    $display("logic.reset_unknown_outputs %0d", unknown_outputs);
    if (failures == 0 && unknown_outputs == 0) $display("PASS");
    else                                       $display("FAIL");
    $finish;
  end

  initial begin
    #20000 $display("FAIL: timeout");
    $display("logic.failures %0d", failures + 1);
    $finish;
  end

endmodule
