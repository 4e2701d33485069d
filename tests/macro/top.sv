// Logic-level macro test: scoreboard, controller and core model
`timescale 1ps/1ps

module top;
  parameter int HALF_PS = 2500;
  parameter int CYCLES = 400;

  logic clk = 1'b0;
  logic clock_source = 1'b0;
  logic clk_run, clk_hold;
  logic rst, sleep, sreq, we;
  logic [15:0] key, wdata;
  logic [3:0]  waddr;
  logic [3:0]  s1a, s1b;
  logic        v1a, v1b;
  logic [11:0] s2a, s2b;
  logic [15:0] wle, wd, match;
  logic        wen, idle, ready_c, clkg, init, ready, hit, mvalid;

  // Gate the free-running clock as the fixture's a21o does
  always #(HALF_PS) clock_source = ~clock_source;
  always @(clock_source, clk_run, clk_hold) clk = clock_source & clk_run | clk_hold;

  cam_bench bench (
      .clk(clk), .ready(ready), .mvalid(mvalid), .hit(hit), .match(match), .idle(idle),
      .rst(rst), .sleep(sleep), .clk_run(clk_run), .clk_hold(clk_hold), .sreq(sreq), .key(key),
      .we(we), .waddr(waddr), .wdata(wdata));

  cam_ctrl_cosim control (
      .clk(clkg), .init(init), .sleep(sleep), .sreq(sreq), .key(key), .we(we), .waddr(waddr), .wdata(wdata),
      .s1a(s1a), .v1a(v1a), .s1b(s1b), .v1b(v1b), .s2a(s2a), .s2b(s2b),
      .wle(wle), .wen(wen), .wd(wd), .ready(ready_c), .idle(idle));

  core_model core (
      .clk(clk), .rst(rst), .sleep(sleep), .s1a(s1a), .v1a(v1a), .s1b(s1b), .v1b(v1b), .s2a(s2a), .s2b(s2b),
      .wle(wle), .wen(wen), .wd(wd), .idle(idle), .ready_c(ready_c),
      .clkg(clkg), .init(init), .ready(ready), .match(match), .hit(hit), .mvalid(mvalid));

  // Timeline
  int  edge_number = 0;
  int  strobes = 0;
  int  wakes = 0;
  logic wake_answered = 1'b1;
  time sleep_fall = 0;
  time last_strobe = 0;
  time first_full = 0;
  time last_full = 0;

  // Log every accepted request and every strobe the scoreboard takes
  always @(clk) begin
    edge_number++;
    if (rst === 1'b0 && ready === 1'b1 && sreq === 1'b1)
      $display("search %h accepted at %0t ps (edge %0d)", key, $time, edge_number);
    if (rst === 1'b0 && ready === 1'b1 && we === 1'b1 && clk === 1'b1)
      $display("write %0d %h accepted at %0t ps (edge %0d)", waddr, wdata, $time, edge_number);
    if (rst === 1'b0 && mvalid === 1'b1) begin
      strobes++;
      last_strobe = $time;
      $display("strobe %0d at %0t ps (edge %0d)", strobes, $time, edge_number);
      if (!wake_answered) begin
        wake_answered = 1'b1;
        $display("wake %0d answered at %0t ps, %0.3f cycles after sleep falls", wakes, $time,
                 real'($time - sleep_fall) / (2.0 * HALF_PS));
      end
    end
  end

  // Note the transitions in which every pipeline stage holds a key
  always @(clk) begin
    #(HALF_PS / 2);
    if (core.lines.valid === 1'b1 && core.issue1 === 1'b1 && core.issue2 === 1'b1 && core.mvalid_core === 1'b1) begin
      if (first_full == 0) first_full = $time - HALF_PS / 2;
      last_full = $time - HALF_PS / 2;
    end
  end

  // Note clock stops low, and those that began before power-down
  int clock_stops = 0;
  int stops_awake = 0;

  always @(negedge clk) begin
    #(HALF_PS + 1);
    if (clk === 1'b0) begin
      clock_stops++;
      if (core.pd !== 1'b1) stops_awake++;
      $display("clock stopped low at %0t ps, %s", $time - HALF_PS - 1, core.pd === 1'b1 ? "asleep" : "awake");
    end
  end

  // Note when the scoreboard prints its figures
  time report = 0;
  always @(posedge bench.garbled) report = $time;

  // Log power-down and wake-up
  always @(posedge sleep) $display("sleep rises at %0t ps", $time);
  always @(posedge core.pd) $display("power-down at %0t ps", $time);
  always @(negedge init) $display("init released at %0t ps", $time);
  always @(posedge ready) $display("ready rises at %0t ps", $time);
  always @(negedge sleep) begin
    wakes++;
    wake_answered = 1'b0;
    sleep_fall = $time;
    $display("wake %0d: sleep falls at %0t ps", wakes, $time);
  end

  // Stop after a fixed run and print the timeline
  initial begin
    #(CYCLES * 2 * HALF_PS);
    $display("last_strobe_ps = %0t", last_strobe);
    $display("report_ps = %0t", report);
    $display("pipeline_full_ps = %0t", first_full);
    $display("pipeline_full_end_ps = %0t", last_full == 0 ? 0 : last_full + HALF_PS);
    $display("clock_stops = %0d", clock_stops);
    $display("stops_awake = %0d", stops_awake);
    $finish;
  end
endmodule
