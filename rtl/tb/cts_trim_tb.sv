// Self-checking bench of cts_trim against a behavioural chip: each code has
// a trip temperature, and HOTR reads the code applied during the period
// before a rising edge, valid 3 us after that edge.
`timescale 1ns / 1ns

module cts_trim_tb;


  logic       clk = 1'b0;
  logic       rst_n;              // unknown until the supply is up
  logic       trim_start = 1'b0;
  logic       code_load = 1'b0;
  logic [3:0] code_in = 4'b0000;
  logic       hot_raw = 1'b0;
  logic       hot, busy, done;
  logic [3:0] code;

  cts_trim dut (.*);

  `include "cts_trim_timing.svh"

  always #(T_CLK / 2) clk = ~clk;

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t ns: %s (code=%b busy=%b done=%b hot=%b)",
             $time, what, code, busy, done, hot);
  endtask

  // ---- behavioural chip ----
  real trip[16];
  real temp = 27.0;

  always @(posedge clk) begin : chip
    logic [3:0] applied;
    logic       h;
    applied = code;                     // before the edge's update
    h = (temp >= trip[applied]);
    #100 hot_raw = 1'bx;                // sampling, not to be read
    #(T_READ - 100) hot_raw = h;
  end

  function automatic logic [3:0] rule(input real t);
    // highest code whose trip is at or below t; 0 if none
    logic [3:0] r = 4'd0;
    for (int c = 0; c < 16; c++)
      if (trip[c] <= t) r = 4'(c);
    return r;
  endfunction

  task automatic set_linear(input real base, input real step);
    for (int c = 0; c < 16; c++) trip[c] = base + step * c;
  endtask

  // ---- monitors ----
  int   hi_edges = 0, lo_edges = 0, run_edges = 0;
  logic hr_edge, busy_edge;
  bit   checking = 1'b0;

  always @(posedge clk) begin
    hr_edge   = hot_raw;
    busy_edge = busy;
    if (trim_start) begin hi_edges++; lo_edges = 0; end
    else            begin lo_edges++; hi_edges = 0; end
    if (rst_n === 1'b1) run_edges++;
    else                run_edges = 0;
    #T_MON;
    if (checking) begin
      // reduction, as Icarus 13 misreads $isunknown of a concatenation
      if ((^{hot, code, busy, done}) === 1'bx) fail("output unknown");
      if (busy && hot) fail("HOT high while busy");
      if (busy && done) fail("busy and done together");
      if (hi_edges >= 3 && hot) fail("HOT high while trim_start held");
      if (run_edges <= 2 && hot) fail("HOT high before HOTR is valid");
      if (lo_edges >= 3 && run_edges >= 3 && !busy_edge && rst_n && hot !== hr_edge)
        fail("HOT does not follow hot_raw");
    end
  end

  // start at mid-period, run the search, check its length and result
  task automatic search(input logic [3:0] expect_code, input string name,
                        input bit drop = 1'b1);
    int n;
    #(T_CLK / 2 - T_MON);
    trim_start = 1'b1;
    n = 0;
    while (!busy && n < 5) begin wait_edges(1); n++; end
    if (!busy) begin fail({name, ": search did not start"}); return; end
    if (n > 3) fail({name, ": search started late"});
    n = 0;
    while (busy && n < 20) begin wait_edges(1); n++; end
    if (n != 8) fail($sformatf("%s: search took %0d periods, not 8", name, n));
    if (!done) fail({name, ": done low after the search"});
    if (code !== expect_code)
      fail($sformatf("%s: code %0d, expected %0d", name, code, expect_code));
    // the floor reads the code with trim_start still high
    wait_edges(4);
    if (hot) fail({name, ": HOT high after done, trim_start held"});
    if (drop) begin
      #(T_CLK / 2 - T_MON);
      trim_start = 1'b0;
      wait_edges(4);
      if (!done || code !== expect_code) fail({name, ": result lost on release"});
    end
  endtask

  initial begin
    real base;
    set_linear(100.0, 0.0);
    checking = 1'b0;

    // ---- power-on reset ----
    #1 rst_n = 1'b0;
    #(T_MON);
    if (code !== 4'b1111 || busy !== 1'b0 || done !== 1'b0 || hot !== 1'b0)
      fail("values under reset before any edge");
    wait_edges(2);
    if (code !== 4'b1111 || busy !== 1'b0 || done !== 1'b0 || hot !== 1'b0)
      fail("values under reset");
    #(T_CLK / 4) rst_n = 1'b1;
    checking = 1'b1;
    wait_edges(3);
    if (code !== 4'b1111) fail("code after reset is not 15");
    if (busy || done || hot) fail("busy, done or HOT high after reset");

    // ---- trips straddling 85 C, both ends ----
    temp = 85.0;
    set_linear(70.0, 2.5);   search(rule(85.0), "straddle 2.5 C");
    if (code !== 4'd6) fail("straddle 2.5 C: rule is not code 6");
    set_linear(84.0, 1.0);   search(4'd1, "straddle 1 C");
    set_linear(85.5, 1.0);   search(4'd0, "no code hot");
    set_linear(40.0, 3.0);   search(4'd15, "every code hot");
    set_linear(85.0, 3.0);   search(4'd0, "code 0 at 85 C");
    set_linear(40.0, 3.0);   trip[15] = 85.0; search(4'd15, "code 15 at 85 C");
    for (int k = 0; k < 50; k++) begin
      base = 50.0 + 0.77 * k;
      set_linear(base, 2.3);
      search(rule(85.0), $sformatf("sweep base %.2f", base));
    end
    // uneven steps, carry step large
    for (int c = 0; c < 16; c++) trip[c] = 72.0 + 1.7 * c + ((c >= 8) ? 3.0 : 0.0);
    search(rule(85.0), "uneven steps");

    // ---- HOT follows hot_raw once trim_start is released ----
    set_linear(70.0, 2.5);
    search(4'd6, "hot floor", 1'b0);       // code 6 reads hot at 85 C
    wait_edges(3);
    if (hot) fail("HOT high with trim_start still held");
    #(T_CLK / 2 - T_MON) trim_start = 1'b0;
    wait_edges(3);
    if (!hot) fail("HOT low after release at 85 C, code 6");
    temp = 80.0;
    wait_edges(3);
    if (hot) fail("HOT high at 80 C, code 6");
    temp = 86.0;
    wait_edges(3);
    if (!hot) fail("HOT low at 86 C, code 6");

    // ---- HOT held through a search started while hot ----
    temp = 100.0;
    wait_edges(2);
    if (!hot) fail("HOT low at 100 C before the search");
    search(rule(100.0), "search while hot");

    // ---- short trim_start pulse: busy alone holds HOT ----
    begin
      int n;
      #(T_CLK / 2 - T_MON) trim_start = 1'b1;
      wait_edges(4);
      if (!busy) fail("short pulse: search did not start");
      trim_start = 1'b0;
      n = 0;
      while (busy && n < 20) begin wait_edges(1); n++; end
      if (busy || code !== rule(100.0)) fail("short pulse: search result");
      wait_edges(2);
      if (!hot) fail("short pulse: HOT low at 100 C after the search");
    end
    temp = 85.0;

    // ---- code_load when idle ----
    for (int c = 0; c < 16; c++) begin
      #(T_CLK / 2 - T_MON);
      code_in = 4'(c); code_load = 1'b1;
      wait_edges(2);
      code_load = 1'b0; code_in = ~4'(c);
      wait_edges(2);
      if (code !== 4'(c)) fail($sformatf("code_load %0d gave %0d", c, code));
      if (!done) fail("code_load cleared done");
    end

    // ---- code_load ignored while busy ----
    set_linear(70.0, 2.5);
    fork
      search(4'd6, "code_load while busy");
      begin
        wait_edges(5);
        code_in = 4'b1001; code_load = 1'b1;
        wait_edges(4);
        if (code === 4'b1001) fail("code_load taken while busy");
        code_load = 1'b0;
      end
    join

    // ---- reset in the middle of a search ----
    #(T_CLK / 2 - T_MON) trim_start = 1'b1;
    wait_edges(6);
    if (!busy) fail("second search did not start");
    #(T_CLK / 4) rst_n = 1'b0;
    checking = 1'b0;
    #(T_MON);
    if (code !== 4'b1111 || busy || done || hot) fail("asynchronous reset");
    trim_start = 1'b0;
    wait_edges(2);
    #(T_CLK / 4) rst_n = 1'b1;
    checking = 1'b1;
    wait_edges(4);
    if (code !== 4'b1111 || busy || done) fail("state after second reset");

    // ---- power-up on a hot die: HOT waits for a valid HOTR ----
    #(T_CLK / 4) rst_n = 1'b0;
    checking = 1'b0;
    temp = 120.0;                      // every code reads hot
    wait_edges(2);
    #(T_CLK / 4) rst_n = 1'b1;
    checking = 1'b1;
    wait_edges(1);
    if (hot) fail("hot die: HOT high at the first edge after reset");
    wait_edges(1);
    if (hot) fail("hot die: HOT high at the second edge after reset");
    wait_edges(1);
    if (!hot) fail("hot die: HOT low at the third edge after reset");
    temp = 85.0;

    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "cts_trim_tb failed");
    $finish;
  end

  initial begin
    #(2_000 * T_CLK);
    $display("FAIL: bench timed out");
    $display("failures = %0d", failures + 1);
    $fatal(1, "timeout");
  end

endmodule
