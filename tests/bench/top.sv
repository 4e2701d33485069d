// Scoreboard test: cam_bench against the ideal macro
`timescale 1ps/1ps

module top;
  parameter int CORRUPT = -1;
  parameter int DROP = -1;
  parameter int EXTRA = -1;
  parameter int LATENCY = 4;
  parameter int HALF_PS = 2500;

  logic clk = 1'b0;
  logic ready, mvalid, hit, rst, sleep, sreq, we;
  logic [15:0] match, key, wdata;
  logic [3:0] waddr;

  always #(HALF_PS) clk = ~clk;

  cam_bench bench (.*);
  ideal_macro #(.LATENCY(LATENCY), .CORRUPT(CORRUPT), .DROP(DROP), .EXTRA(EXTRA)) macro (.*);

  initial #(400 * 2 * HALF_PS) $finish;
endmodule
