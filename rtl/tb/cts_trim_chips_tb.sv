// cts_trim around model chips, one chip after another (benches/logic.py).
`timescale 1ns / 1ns

// +chips=FILE: four hex words a chip, read by $readmemh:
//   hot pattern at 85 C, hot pattern at 75 C (bit c: code c reads hot),
//   code_in during the search, code_in when idle
// +count=N: chips in the file
// Prints "result CHIP RUN CODE" after each search, then chips_run and tb_failures.
module cts_trim_chips_tb;

  localparam int MAX_CHIPS = 4096;

  logic       clk = 1'b0;
  logic       rst_n;                   // unknown until the first reset
  logic       trim_start = 1'b0;
  logic       code_load = 1'b0;
  logic [3:0] code_in = 4'b0000;
  logic       hot_raw = 1'b0;
  logic       hot, busy, done;
  logic [3:0] code;

  cts_trim dut (.*);

  `include "cts_trim_timing.svh"

  always #(T_CLK / 2) clk = ~clk;

  logic [15:0] words[4 * MAX_CHIPS];
  int          count;
  int          chip = -1;              // chip under test
  int          failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL chip %0d at %0t ns: %s (code %b busy %b done %b hot %b)",
             chip, $time, what, code, busy, done, hot);
  endtask

  // ---- model chip ----
  // HOTR at an edge reads the code applied in the period before it
  logic [15:0] hot_at;                 // pattern at the present temperature

  always @(posedge clk) begin : sample
    logic h;
    h = hot_at[code];
    #100 hot_raw = 1'bx;               // sampling, not to be read
    #(T_READ - 100) hot_raw = h;
  end

  // ---- monitors, at every edge ----
  int   hi_edges = 0, lo_edges = 0;    // trim_start high or low, in a row
  int   arm_edges = 0;                 // trim_start high since release or its rise
  int   run_edges = 0;                 // since rst_n release
  int   busy_edges = 0;                // length of the present search
  logic hr_edge, busy_edge, done_edge;

  always @(posedge clk) begin
    hr_edge   = hot_raw;
    busy_edge = busy;
    done_edge = done;
    if (trim_start) begin hi_edges++; lo_edges = 0; end
    else            begin lo_edges++; hi_edges = 0; end
    if (rst_n === 1'b1) run_edges++;
    else                run_edges = 0;
    if (rst_n === 1'b1 && trim_start) arm_edges++;
    else                              arm_edges = 0;
    #T_MON;
    if (chip >= 0 && rst_n === 1'b0) begin
      if (code !== 4'b1111 || busy !== 1'b0 || done !== 1'b0 || hot !== 1'b0)
        fail("values under reset");
    end else if (chip >= 0 && rst_n === 1'b1) begin
      // reduction, as Icarus 13 misreads $isunknown of a concatenation
      if ((^{hot, code, busy, done}) === 1'bx) fail("output unknown");
      if (busy && hot) fail("HOT high while busy");
      if (busy && done) fail("busy and done together");
      if (hi_edges >= 3 && hot) fail("HOT high while trim_start held");
      if (run_edges <= 2 && hot) fail("HOT high before HOTR is valid");
      if (lo_edges >= 3 && run_edges >= 3 && !busy_edge && hot !== hr_edge)
        fail("HOT does not follow HOTR");
      if (busy && !busy_edge && arm_edges != 3)
        fail($sformatf("search started with trim_start high for %0d edges", arm_edges));
      if (!busy && arm_edges == 3) fail("search did not start on the third edge");
      if (busy) busy_edges++;
      if (!busy && busy_edge) begin
        if (busy_edges != 8) fail($sformatf("search took %0d periods, not 8", busy_edges));
        if (!done) fail("done low after the search");
      end
      if (!busy) busy_edges = 0;
      if (done_edge && !done && !busy) fail("done fell outside a search");
      if (!done_edge && done && !(busy_edge && !busy)) fail("done rose outside the end of a search");
    end
  end

  // rst_n low for two edges, checked as soon as it falls; start: trim_start through it
  task automatic reset(input bit start);
    half_period();
    rst_n = 1'b0;
    #T_MON;
    if (code !== 4'b1111 || busy !== 1'b0 || done !== 1'b0 || hot !== 1'b0)
      fail("values just after rst_n fell");
    trim_start = start;
    code_load  = 1'b0;
    wait_edges(2);
    half_period();
    rst_n = 1'b1;
    #T_MON;
  endtask

  // a search, started by a rising trim_start unless it is already high;
  // hold: trim_start high until done; load: code_in offered during the search
  task automatic search(input int run, input bit hold, input bit load, input logic [3:0] load_code);
    int n;
    if (!trim_start) begin
      half_period();
      trim_start = 1'b1;
    end
    n = 0;
    while (!busy && n < 5) begin wait_edges(1); n++; end
    if (!busy) fail("search did not start");
    if (!hold) begin
      half_period();
      trim_start = 1'b0;
    end
    if (load) begin
      wait_edges(1);
      half_period();
      code_in = load_code; code_load = 1'b1;
      wait_edges(5);
      half_period();
      code_load = 1'b0; code_in = ~load_code;
    end
    n = 0;
    while (busy && n < 20) begin wait_edges(1); n++; end
    if (busy) fail("search did not end");
    $display("result %0d %0d %0d", chip, run, code);
    wait_edges(4);
    if (trim_start) begin
      half_period();
      trim_start = 1'b0;
      wait_edges(4);
    end
  endtask

  task automatic run_chip(input int index);
    logic [15:0] hot85, hot75;
    logic [3:0]  busy_code, idle_code, found;
    chip      = index;
    hot85     = words[4 * index];
    hot75     = words[4 * index + 1];
    busy_code = words[4 * index + 2][3:0];
    idle_code = words[4 * index + 3][3:0];

    // power-up at 75 C, before code_load
    hot_at = hot75;
    reset(1'b0);
    wait_edges(4);
    if (code !== 4'd15 || busy || done) fail("75 C power-up: not code 15, idle");
    if (!hot75[15] && hot) fail("75 C power-up: HOT high, code 15 cool");

    // 85 C soak; the floor holds trim_start until done; code_load ignored
    hot_at = hot85;
    wait_edges(2);
    search(1, 1'b1, 1'b1, busy_code);
    found = code;
    if (!done) fail("done low after trim_start release");

    // code_load when idle: loaded, done kept
    half_period();
    code_in = idle_code; code_load = 1'b1;
    wait_edges(2);
    half_period();
    code_load = 1'b0; code_in = ~idle_code;
    wait_edges(2);
    if (code !== idle_code) fail($sformatf("code_load %0d gave %0d", idle_code, code));
    if (!done) fail("code_load cleared done");

    // a second search with no reset in between, from the loaded code;
    // trim_start released once busy, then the MCU's code_load during it
    search(2, 1'b0, 1'b1, busy_code);
    if (code !== found) fail("search after a load: another code");

    // trim_start held through reset, released once busy: busy alone holds HOT
    reset(1'b1);
    search(3, 1'b0, 1'b0, 4'd0);
    if (code !== found) fail("third search: another code");
  endtask

  initial begin
    string path;
    if (!$value$plusargs("chips=%s", path) || !$value$plusargs("count=%d", count))
      $fatal(1, "usage: +chips=FILE +count=N");
    if (count < 1 || count > MAX_CHIPS) $fatal(1, "count %0d out of range", count);
    $readmemh(path, words, 0, 4 * count - 1);
    for (int w = 0; w < 4 * count; w++)
      if ((^words[w]) === 1'bx) $fatal(1, "%s: word %0d unread", path, w);
    wait_edges(1);
    for (int c = 0; c < count; c++) run_chip(c);
    $display("chips_run = %0d", count);
    $display("tb_failures = %0d", failures);
    $finish;
  end

  // a chip takes about 50 periods
  initial begin
    longint limit;
    wait (count > 0);
    limit = longint'(count) * 200 * T_CLK;
    #(limit);
    $fatal(1, "timed out at chip %0d", chip);
  end

endmodule
