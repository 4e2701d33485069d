// Lockstep comparison of the controller with the one it replaced
`timescale 1ps/1ps

module lockstep_tb;
  parameter int HALF_PS = 2500;
  parameter int SEED = 4242;
  parameter int EDGES = 1_200_000;

  logic        clk = 1'b0;
  logic        init = 1'b1;
  logic        sleep = 1'b0;
  logic        sreq = 1'b0;
  logic [15:0] key = '0;
  logic        we = 1'b0;
  logic [3:0]  waddr = '0;
  logic [15:0] wdata = '0;

  // One set of outputs a controller
  typedef struct packed {
    logic [3:0]  s1a;
    logic        v1a;
    logic [3:0]  s1b;
    logic        v1b;
    logic [11:0] s2a;
    logic [11:0] s2b;
    logic [15:0] wle;
    logic        wen;
    logic [15:0] wd;
    logic        ready;
    logic        idle;
  } pins_t;

  pins_t lean_pins, rule_pins, before_pins;

  always #(HALF_PS) clk = ~clk;

  cam_ctrl dut (
      .clk, .init, .sleep, .sreq, .key, .we, .waddr, .wdata,
      .s1a(lean_pins.s1a), .v1a(lean_pins.v1a), .s1b(lean_pins.s1b), .v1b(lean_pins.v1b), .s2a(lean_pins.s2a), .s2b(lean_pins.s2b),
      .wle(lean_pins.wle), .wen(lean_pins.wen), .wd(lean_pins.wd), .ready(lean_pins.ready), .idle(lean_pins.idle));

  cam_ctrl_before #(.RP1(1'b1), .WRITE_RULE(1'b1)) reference (
      .clk, .init, .sleep, .sreq, .key, .we, .waddr, .wdata,
      .s1a(rule_pins.s1a), .v1a(rule_pins.v1a), .s1b(rule_pins.s1b), .v1b(rule_pins.v1b), .s2a(rule_pins.s2a), .s2b(rule_pins.s2b),
      .wle(rule_pins.wle), .wen(rule_pins.wen), .wd(rule_pins.wd), .ready(rule_pins.ready), .idle(rule_pins.idle));

  cam_ctrl_before today (
      .clk, .init, .sleep, .sreq, .key, .we, .waddr, .wdata,
      .s1a(before_pins.s1a), .v1a(before_pins.v1a), .s1b(before_pins.s1b), .v1b(before_pins.v1b), .s2a(before_pins.s2a),
      .s2b(before_pins.s2b), .wle(before_pins.wle), .wen(before_pins.wen), .wd(before_pins.wd), .ready(before_pins.ready),
      .idle(before_pins.idle));

  // Outputs that the core reads: SL1 only with its valid bit, wd only while wen drives the lines,
  // idle only while the clock is low, where the core's power-down latch takes it
  function automatic pins_t seen(input pins_t p);
    pins_t v;
    v = p;
    if (p.v1a !== 1'b1) v.s1a = '0;
    if (p.v1b !== 1'b1) v.s1b = '0;
    if (p.wen !== 1'b1) v.wd = '0;
    if (clk) v.idle = 1'b0;
    return v;
  endfunction

  // Figures
  longint edges = 0;
  longint samples = 0;
  longint lean_differences = 0;
  longint before_differences = 0;
  longint wd_idle_differences = 0;
  int     rp1_episodes = 0;
  int     write_rule_episodes = 0;
  int     unexplained = 0;
  int     rp1_events = 0;
  int     write_resets = 0;
  int     resets = 0;
  int     sleeps = 0;
  longint accepted = 0;
  longint writes = 0;

  // An open difference with today's controller, and what started it
  logic   in_episode = 1'b0;
  logic [2:0] lean_count;
  logic       lean_pending;

  // The lean controller's state is in the bank of the last edge
  assign lean_count = clk ? dut.rise_control.count : dut.fall_control.count;
  assign lean_pending = clk ? dut.rise_control.pending : dut.fall_control.pending;
  logic   released = 1'b0;

  always @(negedge init) released = 1'b1;
  int     agree_edges = 0;
  int     since_rp1 = 1000;
  int     since_write_reset = 1000;

  always @(posedge clk or negedge clk) begin
    edges++;
    if (reference.at_rise.rp1_event && clk || reference.at_fall.rp1_event && !clk) begin
      rp1_events++;
      since_rp1 = 0;
    end else begin
      since_rp1++;
    end
    if (!init && sreq && lean_pins.ready) accepted++;
    if (!init && clk && we && lean_pins.ready) writes++;
  end

  // A reset that rises while a word line is set
  always @(posedge init)
    if (|rule_pins.wle || rule_pins.wen) begin
      write_resets++;
      since_write_reset = 0;
    end

  always @(posedge clk or negedge clk) since_write_reset++;

  // Compare twice a transition, after each output has settled
  task automatic compare();
    pins_t a, b, c;
    a = seen(lean_pins);
    b = seen(rule_pins);
    c = seen(before_pins);
    samples++;
    if (released && $isunknown(a) || a !== b) begin
      lean_differences++;
      if (lean_differences <= 20)
        $display("lockstep: %0t ps: lean %h, reference %h", $time, a, b);
    end
    if (lean_pins.wd !== before_pins.wd && lean_pins.wen === 1'b0 && before_pins.wen === 1'b0) wd_idle_differences++;
    if (released && c !== a) begin
      before_differences++;
      agree_edges = 0;
      if (!in_episode) begin
        in_episode = 1'b1;
        if (since_rp1 <= 3) begin
          rp1_episodes++;
        end else if (since_write_reset <= 3) begin
          write_rule_episodes++;
        end else begin
          unexplained++;
          if (unexplained <= 20) $display("lockstep: %0t ps: unexplained difference, lean %h, before %h", $time, a, c);
        end
      end
    end else if (in_episode) begin
      // An episode ends once both controllers agree and hold nothing
      agree_edges++;
      if (agree_edges > 8 && lean_count == 0 && today.state.count == 0 && !lean_pending
          && !today.state.pending)
        in_episode = 1'b0;
    end
  endtask

  always @(posedge clk or negedge clk) begin
    #(HALF_PS / 5);
    compare();
    #(HALF_PS * 3 / 5);
    compare();
  end

  // Stimulus
  integer     seed = SEED;
  logic [3:0] recent [4];
  int         repeat_percent = 30;
  int         request_percent = 90;
  int         write_percent = 3;

  function automatic int unsigned pick(input int unsigned range);
    return {$random(seed)} % range;
  endfunction

  // Keys whose low nibble repeats one of the last four with a set share
  function automatic logic [15:0] next_key();
    logic [3:0] nibble;
    nibble = pick(100) < repeat_percent ? recent[pick(4)] : 4'(pick(16));
    for (int i = 3; i > 0; i--) recent[i] = recent[i - 1];
    recent[0] = nibble;
    return {16'(pick(65536)) & 16'hfff0} | nibble;
  endfunction

  task automatic drive();
    sreq = pick(100) < request_percent;
    key = next_key();
    we = pick(100) < write_percent;
    waddr = pick(16);
    wdata = pick(65536);
  endtask

  // Step to a point inside the next transition
  task automatic next_edge(input int at_ps);
    @(clk);
    #(at_ps);
  endtask

  initial begin
    for (int i = 0; i < 4; i++) recent[i] = pick(16);
    $display("lockstep: %0d edges, seed %0d", EDGES, SEED);
    repeat (3) next_edge(HALF_PS / 2);
    init = 1'b0;

    while (edges < EDGES) begin
      int choice;
      choice = pick(1000);

      // change the mix now and then
      if (choice < 20) begin
        repeat_percent = pick(80);
        request_percent = 20 + pick(81);
        write_percent = pick(12);
      end

      // a reset at any point of a transition, released at an edge
      if (choice >= 20 && choice < 26) begin
        #(pick(HALF_PS - 200));
        init = 1'b1;
        resets++;
        repeat (1 + pick(3)) next_edge(100);
        init = 1'b0;
        #(HALF_PS / 2);
      end

      // sleep, with power-down once the lean controller reports idle, or withdrawn before it
      if (choice >= 26 && choice < 32) begin
        sleeps++;
        sleep = 1'b1;
        for (int e = 0; e < 40 && !(lean_pins.idle && !clk); e++) begin
          drive();
          next_edge(HALF_PS / 2);
        end
        if (pick(4) == 0) begin
          sleep = 1'b0;
        end else begin
          if (clk) next_edge(HALF_PS / 2);
          init = 1'b1;
          repeat (2 + pick(6)) begin
            drive();
            next_edge(HALF_PS / 2);
          end
          sleep = 1'b0;
          repeat (2) next_edge(100);
          init = 1'b0;
          #(HALF_PS / 2);
        end
      end

      // requests and writes
      drive();
      next_edge(HALF_PS / 2);
    end

    $display("lockstep: %0d edges, %0d samples, %0d searches and %0d writes accepted, %0d resets (%0d with a word line set), %0d sleeps",
             edges, samples, accepted, writes, resets, write_resets, sleeps);
    $display("lockstep: today's controller differs at %0d samples in %0d episodes after an RP1 decision and %0d after a reset of a set word line; %0d more with wd while wen is low",
             before_differences, rp1_episodes, write_rule_episodes, wd_idle_differences);
    $display("lean_differences = %0d", lean_differences);
    $display("unexplained = %0d", unexplained);
    $display("rp1_episodes = %0d", rp1_episodes);
    $display("write_rule_episodes = %0d", write_rule_episodes);
    $display("rp1_events = %0d", rp1_events);
    $display("edges = %0d", edges);
    $finish;
  end
endmodule
