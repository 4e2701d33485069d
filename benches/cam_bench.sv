// Whole-circuit stimulus and scoreboard
// Times are kept in ps. The 10 ps resolution keeps ngspice's co-simulation from reporting the
// few-ps steps back in time that a rejected analog time point causes.
`timescale 1ns/10ps

// Timed changes of rst, sleep and the clock gate are scheduled PIN_DELAY_PS early, because the
// co-simulation's output delay adds that much on their way to the pins. A release at an edge
// reaches the pins PIN_DELAY_PS after it.
module cam_bench #(
    parameter int HOLD_PS = 400,
    parameter int PIN_DELAY_PS = 0
) (
    input  logic        clk,
    input  logic        ready,
    input  logic        mvalid,
    input  logic        hit,
    input  logic [15:0] match,
    input  logic        idle,
    output logic        rst,
    output logic        sleep,
    output logic        clk_run,
    output logic        clk_hold,
    output logic        sreq,
    output logic [15:0] key,
    output logic        we,
    output logic [3:0]  waddr,
    output logic [15:0] wdata
);

  // Scenario, compiled in, and golden contents
  `include "scenario.svh"
  int          line_number;
  logic [15:0] memory [16];
  logic        known  [16];

  // Expected answers, oldest first
  logic [15:0] expect_vector [$];
  logic        expect_hit    [$];
  logic        expect_fast   [$];
  int          expect_wake   [$];

  // Figures
  int  correct, errors, slow_keys, fast_intervals, fast_edges, strobes;
  int  last_strobe_edge, rises;
  real fast_time_ps, first_ps, last_strobe_ps, period_ps, last_rise_ps, first_rise_ps;
  real wake_fall_ps;
  real wake_falls [$];
  int  wake_number, wakes_answered;
  logic fast_pending, garbled, chain_break;
  logic expect_chained [$];

  // Clock phase and a release of sleep waiting for its edge
  real  last_fall_ps, high_ps, low_ps, strobe_rise_ps, period_avg_ps;
  logic wake_waiting, wake_on_rise;
  int   wake_offset_ps;

  // Clock stops, whole periods of the free-running source
  logic stop_waiting, stop_high, skip_phase, skip_period;
  int   stop_ns, stop_cycles;

  // Drain after each rise of sleep, in rising clock edges up to idle
  logic draining;
  int   drain_rises, drain_cycles, drains;

  // Request state
  typedef enum {IDLE_OP, SEARCH_OP, WRITE_OP, BOTH_OP} operation_t;
  operation_t  pending;
  logic [15:0] pending_key, pending_data;
  logic [3:0]  pending_address;
  logic        pending_fast;
  int          wait_edges, reset_edges;
  logic        finished, asleep_checked, knocking;
  logic [15:0] knock_key;
  int          edge_count;

  initial begin
    rst = 1'b1;
    sleep = 1'b0;
    clk_run = 1'b1;
    clk_hold = 1'b0;
    sreq = 1'b0;
    key = '0;
    we = 1'b0;
    waddr = '0;
    wdata = '0;
    correct = 0;
    errors = 0;
    slow_keys = 0;
    fast_intervals = 0;
    fast_edges = 0;
    last_strobe_edge = 0;
    rises = 0;
    first_rise_ps = -1.0;
    strobes = 0;
    fast_time_ps = 0.0;
    first_ps = -1.0;
    last_strobe_ps = -1.0;
    period_ps = 0.0;
    last_rise_ps = -1.0;
    wake_fall_ps = -1.0;
    wake_number = 0;
    wakes_answered = 0;
    fast_pending = 1'b0;
    garbled = 1'b0;
    chain_break = 1'b1;
    last_fall_ps = -1.0;
    high_ps = 0.0;
    low_ps = 0.0;
    wake_waiting = 1'b0;
    wake_on_rise = 1'b1;
    wake_offset_ps = 0;
    stop_waiting = 1'b0;
    stop_high = 1'b0;
    skip_phase = 1'b0;
    skip_period = 1'b0;
    stop_ns = 0;
    stop_cycles = 0;
    draining = 1'b0;
    drain_rises = 0;
    drain_cycles = 0;
    drains = 0;
    strobe_rise_ps = -1.0;
    pending = IDLE_OP;
    wait_edges = 0;
    reset_edges = 0;
    finished = 1'b0;
    asleep_checked = 1'b0;
    knocking = 1'b0;
    knock_key = '0;
    edge_count = 0;
    for (int w = 0; w < 16; w++) begin
      memory[w] = '0;
      known[w] = 1'b0;
    end
    line_number = 0;
  end

  // Expected answer of a search against the golden contents
  function automatic logic [15:0] answer(input logic [15:0] search_key);
    logic [15:0] vector;
    for (int w = 0; w < 16; w++) vector[w] = known[w] && memory[w] == search_key;
    return vector;
  endfunction

  // Record an accepted search
  task automatic accept_search(input logic [15:0] search_key, input logic fast);
    logic [15:0] vector;
    vector = answer(search_key);
    expect_vector.push_back(vector);
    expect_hit.push_back(|vector);
    expect_fast.push_back(fast);
    expect_wake.push_back(wake_number);
    expect_chained.push_back(!chain_break);
    chain_break = 1'b0;
  endtask

  // Check one strobe taken at the edge that ends its transition
  task automatic check_strobe(input real now_ps);
    logic [15:0] vector;
    logic        flag, fast, chained;
    int          woken;
    strobes++;
    if (expect_vector.size() == 0) begin
      $display("cam_bench: %0.0f ps: strobe with no search outstanding", now_ps);
      errors++;
      return;
    end
    vector = expect_vector.pop_front();
    flag = expect_hit.pop_front();
    fast = expect_fast.pop_front();
    woken = expect_wake.pop_front();
    chained = expect_chained.pop_front();
    if (match === vector && hit === flag) begin
      correct++;
      // A later wake can come before this one's first answer, so each keeps its own time
      if (woken > wakes_answered && woken <= wake_falls.size()) begin
        wakes_answered = woken;
        wake_fall_ps = wake_falls[woken - 1];
        if ((strobe_rise_ps - wake_fall_ps) / period_ps > first_ps) first_ps = (strobe_rise_ps - wake_fall_ps) / period_ps;
      end
    end else begin
      $display("cam_bench: %0.0f ps: match %h hit %b, expected %h hit %b", now_ps, match, hit, vector, flag);
      errors++;
    end
    // Strobes come at clock edges: count the transitions between them, so that the
    // sampled edge times (10 ps steps of the co-simulation) add no error to the rate
    if (last_strobe_ps >= 0.0 && chained) begin
      if (fast) begin
        fast_intervals++;
        fast_edges += edge_count - last_strobe_edge;
        fast_time_ps += now_ps - last_strobe_ps;
      end
      if (edge_count - last_strobe_edge > 1) slow_keys++;
    end
    last_strobe_ps = now_ps;
    last_strobe_edge = edge_count;
    fast_pending = fast;
  endtask

  // Read the next scenario command
  task automatic next_command();
    string       text;
    logic [63:0] op, edge_name;
    int          count, first, second, third;
    pending = IDLE_OP;
    if (garbled || line_number >= SCENARIO_LINES) begin
      if (!garbled) $display("cam_bench: scenario %s ends with no end command", SCENARIO_NAME);
      garbled = 1'b1;
      return;
    end
    text = SCENARIO[line_number];
    line_number++;
    op = 0;
    count = $sscanf(text, "%s", op);
    if (op == "preset") begin
      count = $sscanf(text, "%s %d %h", op, first, second);
      if (count != 3 || first < 0 || first > 15) garbled = 1'b1;
      else begin
        memory[first] = second[15:0];
        known[first] = 1'b1;
      end
    end else if (op == "search" || op == "slow") begin
      count = $sscanf(text, "%s %h", op, first);
      if (count != 2) garbled = 1'b1;
      pending = SEARCH_OP;
      pending_key = first[15:0];
      pending_fast = op == "search";
    end else if (op == "write") begin
      chain_break = 1'b1;
      count = $sscanf(text, "%s %d %h", op, first, second);
      if (count != 3 || first < 0 || first > 15) garbled = 1'b1;
      pending = WRITE_OP;
      pending_address = first[3:0];
      pending_data = second[15:0];
    end else if (op == "both") begin
      count = $sscanf(text, "%s %h %d %h", op, first, second, third);
      if (count != 4 || second < 0 || second > 15) garbled = 1'b1;
      pending = BOTH_OP;
      pending_key = first[15:0];
      pending_fast = 1'b1;
      pending_address = second[3:0];
      pending_data = third[15:0];
    end else if (op == "sleep") begin
      chain_break = 1'b1;
      count = $sscanf(text, "%s %d %h", op, first, second);
      if (count < 2 || first < 1) garbled = 1'b1;
      wait_edges = first;
      knocking = count == 3;
      knock_key = second[15:0];
      sleep <= #((HOLD_PS - PIN_DELAY_PS) / 1000.0) 1'b1;
    end else if (op == "gap" || op == "reset" || op == "end") begin
      chain_break = 1'b1;
      count = $sscanf(text, "%s %d", op, first);
      if (count != 2 || first < 1) garbled = 1'b1;
      else if (op == "reset") reset_edges = first;
      else wait_edges = first;
      if (op == "end") finished = 1'b1;
    end else if (op == "stop") begin
      chain_break = 1'b1;
      count = $sscanf(text, "%s %s %d", op, edge_name, first);
      if (count != 3 || !(edge_name == "low" || edge_name == "high") || first < 1) garbled = 1'b1;
      stop_waiting = 1'b1;
      stop_high = edge_name == "high";
      stop_ns = first;
    end else if (op == "wake") begin
      chain_break = 1'b1;
      count = $sscanf(text, "%s %s %d", op, edge_name, first);
      if (count != 3 || !(edge_name == "rise" || edge_name == "fall")) garbled = 1'b1;
      wake_waiting = 1'b1;
      wake_on_rise = edge_name == "rise";
      wake_offset_ps = first;
    end else begin
      garbled = 1'b1;
    end
    if (garbled) $display("cam_bench: scenario %s line %0d unreadable: '%s'", SCENARIO_NAME, line_number, text);
  endtask

  // Stop the clock for the nearest whole number of periods
  // The gate opens again at the same point of the same phase, so the free-running source
  // restarts the clock in phase. The edge that ends the stop has a stretched phase, and the
  // next rising edge a stretched period, which the clock measurements skip.
  task automatic start_stop();
    real hold_ps, restart_ps;
    int  cycles;
    stop_waiting = 1'b0;
    if (period_ps <= 0.0) begin
      $display("cam_bench: stop before the clock period is known");
      garbled = 1'b1;
      return;
    end
    cycles = $rtoi(stop_ns * 1000.0 / period_ps + 0.5);
    if (cycles < 1) cycles = 1;
    stop_cycles += cycles;
    skip_phase = 1'b1;
    skip_period = 1'b1;
    last_strobe_ps = -1.0;
    hold_ps = HOLD_PS - PIN_DELAY_PS;
    restart_ps = hold_ps + cycles * period_ps;
    if (stop_high) begin
      clk_hold <= #(hold_ps / 1000.0) 1'b1;
      clk_hold <= #(restart_ps / 1000.0) 1'b0;
    end else begin
      clk_run <= #(hold_ps / 1000.0) 1'b0;
      clk_run <= #(restart_ps / 1000.0) 1'b1;
    end
  endtask

  // Print the figures
  task automatic report();
    if (garbled) begin
      $display("cam_bench: scenario unreadable, no figures");
      return;
    end
    errors += expect_vector.size();
    if (expect_vector.size() != 0) $display("cam_bench: %0d searches never answered", expect_vector.size());
    $display("correct = %0d", correct);
    $display("errors = %0d", errors);
    $display("strobes = %0d", strobes);
    $display("slow_keys = %0d", slow_keys);
    // Fast rate: fast intervals over the transitions they took, each half the clock
    // period averaged over the whole run (stopped periods included) and rounded to the
    // 10 ps time step
    if (fast_intervals > 0 && rises > 1) begin
      period_avg_ps = 10.0 * $rtoi((last_rise_ps - first_rise_ps) / (rises - 1 + stop_cycles) / 10.0 + 0.5);
      $display("fast_msps = %0.2f", 1.0e6 * fast_intervals / (fast_edges * period_avg_ps / 2.0));
      $display("fast_msps_timed = %0.2f", 1.0e6 * fast_intervals / fast_time_ps);
    end
    if (wake_number > 0) $display("first_cycles = %0.3f", wakes_answered == wake_number ? first_ps : 99.0);
    if (drains > 0) $display("drain_cycles = %0d", drain_cycles);
    if (stop_cycles > 0) $display("stop_cycles = %0d", stop_cycles);
  endtask

  // Count the rising edges from a rise of sleep to the controller's idle
  always @(posedge sleep) begin
    draining = 1'b1;
    drain_rises = 0;
  end

  always @(negedge sleep) draining = 1'b0;

  always @(posedge idle)
    if (draining) begin
      draining = 1'b0;
      drains++;
      if (drain_rises > drain_cycles) drain_cycles = drain_rises;
    end

  // The first answer after a wake counts from the strobe's rise at the pins
  always @(posedge mvalid) strobe_rise_ps = $realtime * 1000.0;

  // One step a clock edge
  always @(clk) begin : step
    real  now_ps;
    logic rising;
    now_ps = $realtime * 1000.0;
    rising = clk === 1'b1;
    edge_count++;
    if (rising) begin
      if (last_rise_ps >= 0.0 && !skip_period) period_ps = now_ps - last_rise_ps;
      if (last_fall_ps >= 0.0 && !skip_phase) low_ps = now_ps - last_fall_ps;
      last_rise_ps = now_ps;
      if (first_rise_ps < 0.0) first_rise_ps = now_ps;
      rises++;
      skip_period = 1'b0;
      if (draining) drain_rises++;
    end else begin
      if (last_rise_ps >= 0.0 && !skip_phase) high_ps = now_ps - last_rise_ps;
      last_fall_ps = now_ps;
    end
    skip_phase = 1'b0;

    // Results of the transition that ends here
    if (!rst && mvalid === 1'b1 && period_ps > 0.0) check_strobe(now_ps);
    if (!rst && period_ps > 0.0 && (mvalid === 1'bx || mvalid === 1'bz)) begin
      $display("cam_bench: %0.0f ps: mvalid unknown", now_ps);
      errors++;
    end

    // ready must stay low from the first edge after sleep rises
    if (sleep && asleep_checked && ready === 1'b1) begin
      $display("cam_bench: %0.0f ps: ready high while asleep", now_ps);
      errors++;
    end
    asleep_checked = sleep;

    // A request made while asleep must be refused
    if (knocking && sreq && ready === 1'b1) begin
      $display("cam_bench: %0.0f ps: request accepted while asleep", now_ps);
      errors++;
    end

    // Acceptance at this edge: a search before a write of the same edge
    if (sreq && ready === 1'b1 && (pending == SEARCH_OP || pending == BOTH_OP)) begin
      accept_search(pending_key, pending_fast);
      pending = pending == BOTH_OP ? WRITE_OP : IDLE_OP;
    end
    if (rising && we && ready === 1'b1 && pending == WRITE_OP) begin
      memory[pending_address] = pending_data;
      known[pending_address] = 1'b1;
      pending = IDLE_OP;
    end

    // Searches in flight are lost at a reset
    if (rst) begin
      expect_vector.delete();
      expect_hit.delete();
      expect_fast.delete();
      expect_wake.delete();
      expect_chained.delete();
      last_strobe_ps = -1.0;
    end

    // Release of sleep relative to the chosen edge
    if (wake_waiting) begin
      if (rising == wake_on_rise && wake_offset_ps >= 0) begin
        wake_waiting = 1'b0;
        wake_number++;
        wake_falls.push_back(now_ps + wake_offset_ps);
        sleep <= #((wake_offset_ps - PIN_DELAY_PS) / 1000.0) 1'b0;
      end else if (rising != wake_on_rise && wake_offset_ps < 0) begin
        wake_waiting = 1'b0;
        wake_number++;
        wake_falls.push_back(now_ps + (rising ? high_ps : low_ps) + wake_offset_ps);
        sleep <= #(((rising ? high_ps : low_ps) + wake_offset_ps - PIN_DELAY_PS) / 1000.0) 1'b0;
      end
    end

    // Reset held for its edges, released at an edge
    if (reset_edges > 0) begin
      reset_edges--;
      if (reset_edges == 0) rst <= 1'b0;
    end

    // Next command, with a clock stop started at an edge of its level
    if (wait_edges > 0) wait_edges--;
    if (wait_edges == 0) knocking = 1'b0;
    if (stop_waiting && rising == stop_high && !garbled) start_stop();
    while (pending == IDLE_OP && wait_edges == 0 && reset_edges == 0 && !wake_waiting && !stop_waiting
           && !garbled && !finished) begin
      next_command();
      if (stop_waiting && rising == stop_high && !garbled) start_stop();
    end
    if (reset_edges > 0) rst <= #((HOLD_PS - PIN_DELAY_PS) / 1000.0) 1'b1;
    if (finished && wait_edges == 0) begin
      report();
      finished = 1'b0;
      garbled = 1'b1;
    end

    // Present the request for the next edge (a write only for a rising edge)
    sreq <= #(HOLD_PS / 1000.0) pending == SEARCH_OP || pending == BOTH_OP && !rising || knocking && sleep;
    key <= #(HOLD_PS / 1000.0) knocking ? knock_key : pending_key;
    we <= #(HOLD_PS / 1000.0) (pending == WRITE_OP || pending == BOTH_OP) && !rising;
    waddr <= #(HOLD_PS / 1000.0) pending_address;
    wdata <= #(HOLD_PS / 1000.0) pending_data;
  end

endmodule
