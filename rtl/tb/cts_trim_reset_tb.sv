// cts_trim with every input unknown before and during reset (benches/logic.py).
`timescale 1ns / 1ns

// Counts the outputs (hot, code, busy, done) that are x or z just after rst_n
// falls and at every CLK edge from then on; prints edges and unknown_outputs.
module cts_trim_reset_tb;


  // every input unknown until driven
  logic       clk, rst_n, trim_start, code_load, hot_raw;
  logic [3:0] code_in;
  logic       hot, busy, done;
  logic [3:0] code;

  cts_trim dut (.*);

  `include "cts_trim_timing.svh"

  bit clock_on = 1'b0;
  always #(T_CLK / 2) if (clock_on) clk = ~clk;

  // ---- model chip: codes 0 to 7 read hot; HOTR unknown until it is driven ----
  localparam logic [15:0] HOT_AT = 16'h00ff;
  bit chip_on = 1'b0;

  always @(posedge clk) begin : sample
    logic h;
    h = HOT_AT[code];
    if (chip_on) begin
      #100 hot_raw = 1'bx;             // sampling, not to be read
      #(T_READ - 100) hot_raw = h;
    end
  end

  // ---- count ----
  int edges = 0, unknown_outputs = 0;
  bit watching = 1'b0;

  task automatic look(input string where);
    int n;
    // reductions, as Icarus 13 misreads $isunknown of a concatenation
    n = int'((^hot) === 1'bx) + int'((^code) === 1'bx) + int'((^busy) === 1'bx) + int'((^done) === 1'bx);
    if (n > 0)
      $display("UNKNOWN at %0t ns, %s: hot %b code %b busy %b done %b", $time, where, hot, code, busy, done);
    unknown_outputs += n;
  endtask

  always @(posedge clk) begin
    if (watching) begin
      #T_MON;
      edges++;
      look(rst_n === 1'b0 ? "edge under reset" : "edge");
    end
  end

  task automatic inputs_unknown;
    trim_start = 1'bx; code_load = 1'bx; code_in = 4'bxxxx; hot_raw = 1'bx;
    chip_on = 1'b0;
  endtask

  // release mid-period, inputs known before the next edge; HOTR stays unknown
  // through the two edges before it is valid
  task automatic leave_reset;
    rst_n = 1'b1;
    #(T_CLK / 10);
    trim_start = 1'b0; code_load = 1'b0; code_in = 4'b0000;
    wait_edges(1);
    chip_on = 1'b1;
    wait_edges(3);
  endtask

  // search with trim_start held to done, then released; code_load when idle
  task automatic work;
    half_period();
    trim_start = 1'b1;
    wait_edges(14);
    half_period();
    trim_start = 1'b0;
    wait_edges(4);
    half_period();
    code_in = 4'b0101; code_load = 1'b1;
    wait_edges(2);
    half_period();
    code_load = 1'b0;
    wait_edges(4);
  endtask

  // a period under reset with the clock unknown, then the clock, release and work
  task automatic restart;
    #T_CLK look("rst_n low, clock unknown");
    clk = 1'b0;
    clock_on = 1'b1;
    wait_edges(3);
    half_period();
    leave_reset();
    work();
  endtask

  initial begin
    // power-up: clock, rst_n and every input unknown
    #(2 * T_CLK);
    rst_n = 1'b0;
    watching = 1'b1;
    #T_MON look("rst_n fell, clock unknown");
    restart();

    // reset during a search, inputs unknown from before it and the clock unknown for a while
    half_period();
    trim_start = 1'b1;
    wait_edges(6);
    half_period();
    inputs_unknown();
    #(T_CLK / 4) rst_n = 1'b0;
    #T_MON look("rst_n fell in a search");
    wait_edges(2);
    clock_on = 1'b0;
    clk = 1'bx;
    restart();

    $display("edges = %0d", edges);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(200 * T_CLK);
    $fatal(1, "timed out");
  end

endmodule
