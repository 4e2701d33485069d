// Scoreboard test: cam_bench against the ideal macro
`timescale 1ps/1ps

module top;
  parameter int CORRUPT = -1;
  parameter int DROP = -1;
  parameter int EXTRA = -1;
  parameter int LATENCY = 4;
  parameter int HALF_PS = 2500;

  logic clk = 1'b0;
  logic clock_source = 1'b0;
  logic clk_run, clk_hold;
  logic idle = 1'b0;
  logic ready, mvalid, hit, rst, sleep, sreq, we;
  logic [15:0] match, key, wdata;
  logic [3:0] waddr;

  // Gate the free-running clock as the fixture's a21o does
  always #(HALF_PS) clock_source = ~clock_source;
  always @(clock_source, clk_run, clk_hold) clk = clock_source & clk_run | clk_hold;

  cam_bench bench (.*);
  ideal_macro #(.LATENCY(LATENCY), .CORRUPT(CORRUPT), .DROP(DROP), .EXTRA(EXTRA)) macro (.*);

  // Check that every clock edge falls on a source edge of the same direction
  int  phase_errors = 0;
  time last_edge = 0;
  time longest_low = 0;
  time longest_high = 0;

  always @(clk) begin
    if ($time % HALF_PS != 0 || ($time / HALF_PS) % 2 != (clk ? 1 : 0)) phase_errors++;
    if (clk && $time - last_edge > longest_low) longest_low = $time - last_edge;
    if (!clk && $time - last_edge > longest_high) longest_high = $time - last_edge;
    last_edge = $time;
  end

  initial begin
    #(400 * 2 * HALF_PS);
    $display("clock_phase_errors = %0d", phase_errors);
    $display("clock_low_max_ps = %0t", longest_low);
    $display("clock_high_max_ps = %0t", longest_high);
    $finish;
  end
endmodule
