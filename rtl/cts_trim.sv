// Trim logic of the over-temperature trip macro.
// d_cosim (ivlng) steps Icarus in this time unit.
`timescale 1ns / 1ns

module cts_trim (
    input  logic       clk,         // CLK, 10 kHz
    input  logic       rst_n,       // power-on reset, asynchronous
    input  logic       trim_start,  // from the test floor, asynchronous
    input  logic       code_load,   // level: hold 2 periods, code_in steady
    input  logic [3:0] code_in,
    input  logic       hot_raw,     // HOTR; stable 3 us after a rising edge
    output logic       hot,         // HOT pin, the MCU's reset
    output logic [3:0] code,
    output logic       busy,
    output logic       done
);

  // trim_start synchroniser, then its last value for the edge;
  // a start held high through reset starts a search on release
  logic start_m, start_s, start_q;
  logic start_rise;

  // one-hot bit under trial; in phase 1 HOTR holds the trial's sample
  logic [3:0] bit_q;
  logic       phase;

  assign start_rise = start_s & ~start_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_m <= 1'b0;
      start_s <= 1'b0;
      start_q <= 1'b0;
    end else begin
      start_m <= trim_start;
      start_s <= start_m;
      start_q <= start_s;
    end
  end

  // highest trip until the MCU loads its code
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= 4'b1111;
      bit_q <= 4'b0000;
      phase <= 1'b0;
      busy  <= 1'b0;
      done  <= 1'b0;
    end else if (start_rise) begin
      code  <= 4'b1000;
      bit_q <= 4'b1000;
      phase <= 1'b0;
      busy  <= 1'b1;
      done  <= 1'b0;
    end else if (busy) begin
      phase <= ~phase;
      if (phase) begin
        // keep the bit if the trial reads hot; try the next one
        code  <= (hot_raw ? code : (code & ~bit_q)) | (bit_q >> 1);
        bit_q <= bit_q >> 1;
        if (bit_q[0]) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end else if (code_load) begin
      code <= code_in;
    end
  end

  // HOTR is first valid at the third edge after reset: until the first edge
  // VHOLD holds its power-up level, and the sample at the first edge comes
  // before any reset, so it reads the loop as it powered up (point A or B)
  logic [1:0] warm;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)            warm <= 2'd0;
    else if (warm != 2'd2) warm <= warm + 2'd1;
  end

  // held low after reset until HOTR is valid, through the search and while
  // the floor holds trim_start
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) hot <= 1'b0;
    else        hot <= hot_raw & (warm == 2'd2) & ~busy & ~start_s;
  end

endmodule
