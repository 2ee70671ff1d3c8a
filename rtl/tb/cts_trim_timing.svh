// Period, HOTR timing and waits shared by the trim logic's testbenches.

localparam int T_CLK  = 100_000;  // 10 kHz
localparam int T_READ = 3_000;    // HOTR valid after the edge
localparam int T_MON  = 1_000;    // checks, after the edge's updates

task automatic wait_edges(input int n);
  repeat (n) @(posedge clk);
  #T_MON;
endtask

task automatic half_period;       // from T_MON after an edge to mid-period
  #(T_CLK / 2 - T_MON);
endtask
