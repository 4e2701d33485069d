// Controller testbench with a golden CAM
`timescale 1ps/1ps

`ifndef CORE
`define CORE cam_model_core
`endif

module ctrl_tb;
  parameter int HALF_PS = 2500;
  parameter int DRIVE_PS = 1000;
  parameter int SEED = 1729;
  parameter int X_WINDOW_EDGES = 600;

  // Pins, controller outputs and core outputs
  logic        clk = 1'b0;
  logic        clock_run = 1'b1;
  logic        stop_level = 1'b0;
  logic        rst = 1'b1;
  logic        sleep = 1'b0;
  logic        sreq = 1'b0;
  logic [15:0] key = '0;
  logic        we = 1'b0;
  logic [3:0]  waddr = '0;
  logic [15:0] wdata = '0;
  wire  [3:0]  s1a, s1b;
  wire         v1a, v1b;
  wire  [11:0] s2a, s2b;
  wire  [15:0] wle, wd, match;
  wire         wen, idle, ready_c, clkg, init, ready, hit, mvalid;

  cam_ctrl_cosim control (
      .clk(clkg), .init(init), .sleep(sleep), .sreq(sreq), .key(key), .we(we), .waddr(waddr),
      .wdata(wdata), .s1a(s1a), .v1a(v1a), .s1b(s1b), .v1b(v1b), .s2a(s2a), .s2b(s2b),
      .wle(wle), .wen(wen), .wd(wd), .ready(ready_c), .idle(idle));

  `CORE core (
      .clk(clk), .rst(rst), .sleep(sleep), .s1a(s1a), .v1a(v1a), .s1b(s1b), .v1b(v1b),
      .s2a(s2a), .s2b(s2b), .wle(wle), .wen(wen), .wd(wd), .idle(idle), .ready_c(ready_c),
      .clkg(clkg), .init(init), .ready(ready), .match(match), .hit(hit), .mvalid(mvalid));

  // Run the clock, stopping it at stop_level while clock_run is 0
  always begin
    #(HALF_PS);
    if (clock_run || clk !== stop_level) clk = ~clk;
  end

  // Figures
  int edge_index = 0;
  int checked = 0;
  int failures = 0;
  int x_outputs = 0;
  int drain_cycles = 0;
  int searches_accepted = 0;
  int writes_accepted = 0;
  int issues = 0;
  int slow_issues = 0;
  int strobes_dropped = 0;
  int resets = 0;
  int drains = 0;
  int writes_committed = 0;
  int writes_dropped = 0;
  int write_resets = 0;
  int wakes_timed = 0;
  real wake_cycles = 0.0;
  real wake_ready_cycles = 0.0;
  int longest_ready_low = 0;
  int drain_slack = 1000;
  int init_rises = 0;
  int pd_rises = 0;
  string drain_case = "";

  // Failures by check, printed at the end
  int    listed_misses = 0;
  string failed_checks [$];
  int    failed_counts [$];

  task automatic fail(input string check, input string text);
    int index;
    index = -1;
    failures++;
    foreach (failed_checks[i]) if (failed_checks[i] == check) index = i;
    if (index < 0) begin
      failed_checks.push_back(check);
      failed_counts.push_back(0);
      index = failed_checks.size() - 1;
    end
    failed_counts[index] = failed_counts[index] + 1;
    if (failures <= 20 || failed_counts[index] <= 3)
      $display("FAIL %0d: %0t ps, edge %0d: %s: %s", failures, $time, edge_index, check, text);
  endtask

  // Count several failures of one check with one message
  task automatic fail_many(input string check, input int count, input string text);
    fail(check, text);
    failures += count - 1;
    foreach (failed_checks[i]) if (failed_checks[i] == check) failed_counts[i] = failed_counts[i] + count - 1;
  endtask

  // Golden contents and expected answers, oldest first
  logic [15:0] memory [16];
  logic [15:0] expect_match [$];
  logic        expect_hit [$];
  int          due_edge [$];

  // Keys accepted and not yet issued, as the controller's queue holds them
  logic [15:0] waiting_key [$];
  int          waiting_edge [$];
  int          waiting_serial [$];
  int          last_issue [16];
  int          slow_until = 0;
  logic        slow_from_arrival = 1'b0;
  int          last_launch = -1000;
  int          late_serial = -1;
  int          serial = 0;

  // Edge state seen by the stimulus
  logic init_before = 1'b1;
  logic sleep_before = 1'b0;
  logic released = 1'b0;
  int   x_window = X_WINDOW_EDGES;
  logic search_taken = 1'b0;
  logic write_taken = 1'b0;

  // Write held by the controller, as the bench sees it
  // 0: none, 1: accepted and pending, 2: word line set at write_commit_edge, golden updated at the
  // rising edge after it unless rst is high there.
  int          write_state = 0;
  logic [3:0]  write_address;
  logic [15:0] write_data_held;
  int          write_edge = -1;
  int          write_commit_edge = -1000;
  logic [3:0]  line_address;
  logic [15:0] line_data;
  logic        line_cut = 1'b0;

  // Runs of ready low while awake
  int ready_low_run = 0;
  int ready_low_bound = 0;

  // Drain from the first edge that sees sleep to power-down
  logic drain_watch = 1'b0;
  int   drain_start = 0;
  int   drain_bound = 0;

  // Wake from the fall of sleep
  logic wake_watch = 1'b0;
  int   wake_edges_seen = 0;
  logic wake_timed = 1'b0;
  logic wake_timing = 1'b0;
  logic wake_ready_seen = 1'b0;
  realtime sleep_fell_at = 0;

  // Count the bits that are neither 0 nor 1
  function automatic int unknown_bits(input logic [127:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  // Look a key up in the golden contents
  function automatic logic [15:0] answer(input logic [15:0] search_key);
    logic [15:0] vector;
    for (int w = 0; w < 16; w++) vector[w] = memory[w] == search_key;
    return vector;
  endfunction

  // Icarus takes no part-select of a queue element, so copy it out first
  function automatic logic [3:0] waiting_nibble(input int index);
    logic [15:0] word;
    word = waiting_key[index];
    return word[3:0];
  endfunction

  // Clear the issue history, as init does in the controller
  task automatic forget_history();
    for (int n = 0; n < 16; n++) last_issue[n] = -1000;
    slow_until = 0;
    slow_from_arrival = 1'b0;
    last_launch = -1000;
  endtask

  // Lose the pending write, as rst before its word line opens does
  task automatic drop_write();
    if (write_state != 0) begin
      writes_dropped++;
      line_cut = 1'b1;
    end
    write_state = 0;
  endtask

  // Drop every search in flight
  task automatic flush();
    strobes_dropped += expect_match.size();
    expect_match.delete();
    expect_hit.delete();
    due_edge.delete();
    waiting_key.delete();
    waiting_edge.delete();
    waiting_serial.delete();
    forget_history();
  endtask

  // Check the issue made at edge x against the controller's rule (k = 4, m = 3)
  // v1b and s1b hold a rising edge's launch until the next rising edge, v1a a falling edge's.
  task automatic check_issue(input int x, input logic valid, input logic [3:0] nibble);
    logic slow;
    logic slow_before;
    string check;
    if (valid !== 1'b0 && valid !== 1'b1) begin
      fail("issue", "issue flag unknown");
      return;
    end
    if (valid) begin
      issues++;
      if (waiting_key.size() == 0) begin
        fail("issue", $sformatf("nibble %h issued with no accepted search waiting", nibble));
        return;
      end
      if (nibble !== waiting_nibble(0))
        fail("issue", $sformatf("nibble %h issued where the oldest waiting key is %h", nibble, waiting_key[0]));
      if (x < slow_until) begin
        check = "slow gap";
        if (slow_from_arrival) check = "slow gap, follower accepted at the head's edge";
        fail(check, $sformatf("key %h issued %0d transitions after a slow-mode head, 4 needed",
                              waiting_key[0], x - slow_until + 4));
      end
      if (x - last_issue[nibble] < 4)
        fail("issue", $sformatf("nibble %h issued again %0d transitions after its last issue",
                                nibble, x - last_issue[nibble]));

      // Compare the head with its next three keys, counting a key accepted at this edge
      slow = 1'b0;
      slow_before = 1'b0;
      for (int i = 1; i < 4 && i < waiting_key.size(); i++)
        if (waiting_edge[i] <= x && waiting_nibble(i) == waiting_nibble(0)) begin
          slow = 1'b1;
          if (waiting_edge[i] < x) slow_before = 1'b1;
        end
      if (slow) slow_issues++;
      slow_until = slow ? x + 4 : x + 1;
      slow_from_arrival = slow & ~slow_before;
      last_issue[nibble] = x;
      last_launch = x;

      // Expect the strobe at x + 5
      // The key is shown in the transition after edge x + 1 and answered at the edge that ends
      // two transitions later, and the tb samples that answer at the edge after it.
      due_edge.push_back(x + 5);
      void'(waiting_key.pop_front());
      void'(waiting_edge.pop_front());
      void'(waiting_serial.pop_front());
    end else begin
      // Flag a key that the rule lets issue and that stays queued, once
      if (waiting_key.size() > 0 && waiting_edge[0] <= x && x >= slow_until
          && x - last_issue[waiting_nibble(0)] >= 4 && waiting_serial[0] != late_serial) begin
        fail("issue", $sformatf("key %h free to issue and held", waiting_key[0]));
        late_serial = waiting_serial[0];
      end
    end
  endtask

  // Take the strobe of the transition that ends at this edge
  task automatic check_strobe();
    logic due_now;
    logic [15:0] vector;
    logic        flag;
    due_now = due_edge.size() > 0 && due_edge[0] == edge_index;
    if (mvalid === 1'b1) begin
      if (expect_match.size() == 0) begin
        fail("strobe", $sformatf("strobe with no search outstanding (match %h hit %b)", match, hit));
      end else begin
        vector = expect_match.pop_front();
        flag = expect_hit.pop_front();
        checked++;
        if (match !== vector || hit !== flag)
          fail("answer", $sformatf("match %h hit %b, expected %h hit %b", match, hit, vector, flag));
      end
      if (due_now) void'(due_edge.pop_front());
      else fail("strobe", "strobe at an edge where no answer is due");
    end else if (due_now) begin
      void'(due_edge.pop_front());
      if (rst !== 1'b1) begin
        fail("strobe", "missing strobe");
        if (expect_match.size() > 0) begin
          void'(expect_match.pop_front());
          void'(expect_hit.pop_front());
        end
      end
    end
  endtask

  // Check ready against the bench's own count
  // Awake, with no write pending and fewer than four keys waiting, ready must be high, and it
  // must be low with a write pending or four keys waiting. A run of ready low while awake ends
  // within 4 edges (the next launch frees a slot) or, behind a write, within 4 edges a waiting key
  // plus 5 for the word line to open at a falling edge with the issue history clear.
  task automatic check_ready();
    logic excused;
    logic high;
    int   queued;
    excused = rst !== 1'b0 || init !== 1'b0 || init_before !== 1'b0 || sleep_before !== 1'b0;
    if (excused) begin
      ready_low_run = 0;
      return;
    end
    queued = waiting_key.size();
    high = write_state != 1 && queued < 4;
    if (ready !== high && high)
      fail("ready", $sformatf("ready %b while awake with %0d keys waiting and no write pending", ready, queued));
    else if (ready !== high && write_state == 1)
      fail("ready", $sformatf("ready %b with a write pending", ready));
    else if (ready !== high)
      fail("ready", $sformatf("ready %b with four keys waiting", ready));
    if (ready !== 1'b1) begin
      if (ready_low_run == 0) ready_low_bound = write_state == 1 ? 4 * queued + 5 : 4;
      ready_low_run++;
      if (ready_low_run > longest_ready_low) longest_ready_low = ready_low_run;
      if (ready_low_run == ready_low_bound + 1)
        fail("ready run", $sformatf("ready low for more than %0d edges while awake", ready_low_bound));
    end else begin
      ready_low_run = 0;
    end
  endtask

  // Check the word line and the bit lines against the bench's commit edge
  // wle is set at the commit edge and cleared at the falling edge after, so the edges after it
  // sample it set; wen and wd are driven from the rising edge between them.
  task automatic check_write_port();
    logic        window;
    logic [15:0] expected;
    if (rst !== 1'b0 || init !== 1'b0 || init_before !== 1'b0) return;
    window = edge_index == write_commit_edge + 1 || edge_index == write_commit_edge + 2;
    if (window && line_cut) return;
    expected = window ? 16'h0001 << line_address : 16'h0000;
    if (wle !== expected)
      fail("word line", $sformatf("wle %h where the bench expects %h", wle, expected));
    if (window && edge_index == write_commit_edge + 2 && (wen !== 1'b1 || wd !== line_data))
      fail("word line", $sformatf("wen %b wd %h while word %0d is written with %h", wen, wd, line_address, line_data));
  endtask

  // Open the word line once the queue is empty and no key launched in the last three edges,
  // then commit the word to the golden memory at the rising edge after
  task automatic advance_write(input logic rising);
    if (write_state == 1 && !rising && edge_index > write_edge && waiting_key.size() == 0
        && edge_index - last_launch >= 4) begin
      write_state = 2;
      write_commit_edge = edge_index;
      line_address = write_address;
      line_data = write_data_held;
      line_cut = 1'b0;
    end else if (write_state == 2 && rising && edge_index == write_commit_edge + 1) begin
      memory[write_address] = write_data_held;
      writes_committed++;
      write_state = 0;
    end
  endtask

  // Check that power-down follows sleep within the drain the queue and the write allow
  task automatic check_drain();
    if (!drain_watch) return;
    if (rst !== 1'b0 || sleep !== 1'b1) begin
      drain_watch = 1'b0;
    end else if (core.pd === 1'b1) begin
      drain_watch = 1'b0;
      if (drain_start + drain_bound - edge_index < drain_slack)
        drain_slack = drain_start + drain_bound - edge_index;
    end else if (edge_index >= drain_start + drain_bound) begin
      fail("drain", $sformatf("no power-down %0d edges after sleep was seen (%s)", drain_bound, drain_case));
      drain_watch = 1'b0;
    end
  endtask

  // Check that ready is high at the third edge after power-down ends
  task automatic check_wake();
    if (!wake_watch) return;
    if (rst !== 1'b0) begin
      wake_watch = 1'b0;
      wake_timing = 1'b0;
      return;
    end
    wake_edges_seen++;
    if (wake_edges_seen == 3) begin
      if (ready !== 1'b1) fail("wake", "ready low at the third edge after power-down ended");
      wake_watch = 1'b0;
    end
  endtask

  // Score every clock edge
  always @(clk) begin : scoreboard
    logic rising;
    edge_index++;
    rising = clk;
    search_taken = 1'b0;
    write_taken = 1'b0;

    // Count unknown output bits once reset has been released
    if (released) begin
      if (unknown_bits({match, hit, mvalid, ready}, 19) != 0)
        fail("unknown output", $sformatf("match %h hit %b mvalid %b ready %b", match, hit, mvalid, ready));
      if (x_window > 0) begin
        x_window--;
        x_outputs += unknown_bits({match, hit, mvalid, ready}, 19);
        x_outputs += unknown_bits({s1a, v1a, s1b, v1b, s2a, s2b, wle, wen, wd, ready_c, idle}, 69);
      end
    end

    // Issue at the previous edge, unless init covered that edge or cleared it since
    if (edge_index > 1 && init_before === 1'b0 && init === 1'b0)
      check_issue(edge_index - 1, rising ? v1a : v1b, rising ? s1a : s1b);

    check_strobe();
    check_ready();
    check_write_port();
    check_drain();
    check_wake();

    // Drop what a reset or an init loses
    if (rst === 1'b1) begin
      drop_write();
      flush();
    end else if (init !== 1'b0) begin
      if (expect_match.size() != 0 || waiting_key.size() != 0)
        fail("init", $sformatf("%0d searches lost at an init without reset", expect_match.size()));
      if (write_state != 0) fail("init", "write lost at an init without reset");
      drop_write();
      flush();
    end else begin
      advance_write(rising);
    end

    // Check that sleep lowers ready by the next edge
    // ready follows init, so at the first edge after a reset released under sleep the controller
    // has not seen sleep yet. That case is a listed miss, kept apart from the failures.
    if (sleep_before === 1'b1 && ready !== 1'b0) begin
      if (init_before === 1'b1) begin
        listed_misses++;
        if (listed_misses <= 3)
          $display("listed miss %0d: %0t ps, edge %0d: ready high at the first edge after a reset released under sleep",
                   listed_misses, $time, edge_index);
      end else begin
        fail("sleep", "ready high one edge after sleep");
      end
    end

    // Accept a search before a write of the same edge
    if (sreq === 1'b1 && ready === 1'b1) begin
      search_taken = 1'b1;
      searches_accepted++;
      expect_match.push_back(answer(key));
      expect_hit.push_back(|answer(key));
      waiting_key.push_back(key);
      waiting_edge.push_back(edge_index);
      waiting_serial.push_back(serial++);
    end
    if (rising && we === 1'b1 && ready === 1'b1) begin
      write_taken = 1'b1;
      writes_accepted++;
      if (write_state != 0) fail("write", "write accepted while another is pending");
      write_state = 1;
      write_address = waddr;
      write_data_held = wdata;
      write_edge = edge_index;
    end

    // Start the drain bound at the first edge that sees sleep
    // The last waiting key launches within 4 edges each, power-down follows the last launch by
    // up to 7 edges, and a write behind the keys adds 3 (word line at a falling edge, wen cleared).
    if (sleep === 1'b1 && sleep_before !== 1'b1 && rst === 1'b0 && init === 1'b0 && core.pd !== 1'b1) begin
      drain_watch = 1'b1;
      drain_start = edge_index;
      drain_bound = 4 * waiting_key.size() + (write_state != 0 ? 9 : 6);
    end

    init_before = init;
    sleep_before = sleep;
    if (rst === 1'b0) released = 1'b1;
  end

  // Count inits and power-downs, for the cases that must have none
  always @(posedge init) init_rises++;
  always @(posedge core.pd) pd_rises++;

  // Time the wake from the fall of sleep to ready and to the first answer
  always @(negedge sleep)
    if (core.pd === 1'b1 && rst === 1'b0) begin
      sleep_fell_at = $realtime;
      wake_timing = wake_timed && clock_run === 1'b1;
      wake_ready_seen = 1'b0;
    end

  always @(negedge core.pd)
    if (rst === 1'b0) begin
      wake_watch = 1'b1;
      wake_edges_seen = 0;
    end

  always @(posedge ready)
    if (wake_timing && !wake_ready_seen) begin
      wake_ready_seen = 1'b1;
      if (($realtime - sleep_fell_at) / (2.0 * HALF_PS) > wake_ready_cycles)
        wake_ready_cycles = ($realtime - sleep_fell_at) / (2.0 * HALF_PS);
    end

  always @(posedge mvalid)
    if (wake_timing) begin
      real cycles;
      wake_timing = 1'b0;
      wakes_timed++;
      cycles = ($realtime - sleep_fell_at) / (2.0 * HALF_PS);
      if (cycles > wake_cycles) wake_cycles = cycles;
      if (cycles > 4.0) fail("wake", $sformatf("first answer %0.3f cycles after sleep fell, 4 allowed", cycles));
    end

  // Count rising clock edges from sleep rising to power-down
  logic  draining = 1'b0;
  int    drain_rises = 0;

  always @(posedge sleep) begin
    draining = 1'b1;
    drain_rises = 0;
  end

  always @(posedge clk) if (draining) drain_rises++;

  always @(posedge core.pd)
    if (draining) begin
      draining = 1'b0;
      drains++;
      if (drain_rises > drain_cycles) begin
        drain_cycles = drain_rises;
        $display("longest drain so far: %0d cycles (%s)", drain_cycles, drain_case);
      end
    end

  // Stimulus helpers
  integer seed = SEED;
  logic   release_at_edge = 1'b0;
  logic   junk = 1'b0;
  logic   sleep_with_request = 1'b0;
  logic [3:0] recent [3];

  // Draw from the fixed seed
  function automatic int unsigned pick(input int unsigned range);
    return {$random(seed)} % range;
  endfunction

  function automatic logic [15:0] random_word();
    return {$random(seed)} & 32'hffff;
  endfunction

  // Step to the drive point after the next clock edge
  task automatic next_edge();
    @(clk);
    if (release_at_edge) begin
      rst <= 1'b0;
      release_at_edge = 1'b0;
    end
    #(DRIVE_PS);
  endtask

  // Present no request, or a refused one while ready is low and junk is set
  // The key and write port move freely without a request, so sreq and we are what count.
  task automatic no_request();
    if (junk && ready === 1'b0) begin
      sreq = 1'b1;
      we = 1'b1;
    end else begin
      sreq = 1'b0;
      we = 1'b0;
    end
    key = random_word();
    waddr = pick(16);
    wdata = random_word();
  endtask

  // Idle for a number of edges
  task automatic idle_edges(input int count);
    for (int i = 0; i < count; i++) begin
      no_request();
      next_edge();
    end
  endtask

  // Raise sleep with a request that the next edge will accept
  task automatic raise_sleep_if(input logic accepted);
    if (sleep_with_request && accepted) begin
      sleep = 1'b1;
      sleep_with_request = 1'b0;
    end
  endtask

  // Hold a search until it is accepted
  task automatic offer(input logic [15:0] search_key);
    sreq = 1'b1;
    key = search_key;
    we = 1'b0;
    for (int i = 0; i < 200; i++) begin
      raise_sleep_if(ready === 1'b1);
      next_edge();
      if (search_taken) break;
    end
    if (!search_taken) fail("stimulus", $sformatf("search %h not accepted in 200 edges", search_key));
    no_request();
  endtask

  // Hold a write until a rising edge accepts it
  task automatic write_word(input logic [3:0] address, input logic [15:0] data);
    sreq = 1'b0;
    we = 1'b1;
    waddr = address;
    wdata = data;
    for (int i = 0; i < 200; i++) begin
      raise_sleep_if(ready === 1'b1 && clk === 1'b0);
      next_edge();
      if (write_taken) break;
    end
    if (!write_taken) fail("stimulus", $sformatf("write of word %0d not accepted in 200 edges", address));
    no_request();
  endtask

  // Present a search and a write for the same rising edge until both are accepted
  task automatic search_beside_write(input logic [15:0] search_key, input logic [3:0] address,
                                     input logic [15:0] data);
    logic done;
    done = 1'b0;
    for (int i = 0; i < 100 && !done; i++) begin
      if (clk === 1'b1) begin
        no_request();
        next_edge();
      end
      sreq = 1'b1;
      key = search_key;
      we = 1'b1;
      waddr = address;
      wdata = data;
      next_edge();
      if (search_taken != write_taken) fail("write", "search and write at one edge taken apart");
      done = search_taken | write_taken;
    end
    if (!done) fail("stimulus", "search beside a write not accepted in 100 tries");
    no_request();
  endtask

  // Wait for ready, with refused requests while it is low
  task automatic wait_ready(input int limit);
    for (int i = 0; i < limit && ready !== 1'b1; i++) begin
      no_request();
      next_edge();
    end
    if (ready !== 1'b1) fail("ready", $sformatf("ready still low after %0d edges", limit));
  endtask

  // Wait for every answer, then for an empty issue history
  task automatic settle();
    for (int i = 0; i < 100 && expect_match.size() != 0; i++) idle_edges(1);
    if (expect_match.size() != 0) fail("strobe", "answers still outstanding after 100 edges");
    idle_edges(4);
  endtask

  // Search every stored word and a few keys near them
  task automatic search_all();
    for (int w = 0; w < 16; w++) offer(memory[w]);
    for (int i = 0; i < 4; i++) offer(memory[pick(16)] ^ (16'h0001 << pick(16)));
  endtask

  // Keys with a chosen low nibble, a stored word where one has it
  function automatic logic [15:0] key_with_nibble(input logic [3:0] nibble);
    int found [16];
    int count;
    count = 0;
    for (int w = 0; w < 16; w++)
      if (memory[w][3:0] == nibble) begin
        found[count] = w;
        count++;
      end
    if (count > 0 && pick(2) == 0) return memory[found[pick(count)]];
    return {random_word() & 16'hfff0} | nibble;
  endfunction

  // Draw a key near the stored words or uniform
  function automatic logic [15:0] uniform_key();
    case (pick(4))
      0, 1: return memory[pick(16)];
      2: return memory[pick(16)] ^ (16'h0001 << pick(16));
      default: return random_word();
    endcase
  endfunction

  // Repeat one of the last three low nibbles with the given percentage
  function automatic logic [15:0] repeated_key(input int percent);
    logic [3:0] nibble;
    nibble = pick(100) < percent ? recent[pick(3)] : pick(16);
    recent[2] = recent[1];
    recent[1] = recent[0];
    recent[0] = nibble;
    return key_with_nibble(nibble);
  endfunction

  // Hold rst, already high, for the given number of edges and release it at the last one
  task automatic hold_reset(input int edges);
    for (int i = 0; i < edges; i++) begin
      if (i == edges - 1) release_at_edge = 1'b1;
      no_request();
      next_edge();
    end
  endtask

  // Reset for the given number of edges, released at the last one
  task automatic reset_for(input int edges);
    resets++;
    rst = 1'b1;
    hold_reset(edges);
  endtask

  // Stop the clock at a level for a number of cycles, starting at the edge that enters it
  // The waiting keys are sampled in the middle of the stop for the cases that need them.
  int stop_waiting = 0;

  task automatic stop_clock(input logic level, input int cycles, input logic wake_inside);
    if (clk === level) next_edge();
    stop_level = level;
    clock_run = 1'b0;
    #(cycles * HALF_PS);
    stop_waiting = waiting_key.size();
    if (wake_inside) sleep = 1'b0;
    #(cycles * HALF_PS);
    clock_run = 1'b1;
    @(clk);
    #(DRIVE_PS);
  endtask

  // Print the running counts
  task automatic report_phase(input string name);
    $display("%s done at %0t ps: %0d searches accepted, %0d checked, %0d writes, %0d issues (%0d slow), %0d failures",
             name, $time, searches_accepted, checked, writes_accepted, issues, slow_issues, failures);
  endtask

  // Run the phases
  initial begin : stimulus
    int target;
    logic [3:0] nibble;
    logic [15:0] old_word, new_word;
    logic [3:0] address;

    forget_history();
    for (int w = 0; w < 16; w++) memory[w] = 'x;
    for (int i = 0; i < 3; i++) recent[i] = pick(16);

    // Load the words after reset, counting unknown outputs from the release
    $display("phase reset release and load");
    idle_edges(3);
    reset_for(4);
    for (int w = 0; w < 16; w++) write_word(w, {random_word() & 16'hfff0} | ((w * 7 + 3) % 16));
    report_phase("load");

    // Phase 1: uniform keys at full rate
    $display("phase 1: uniform random keys at full rate");
    target = searches_accepted + 4000;
    for (int i = 0; i < 12000 && searches_accepted < target; i++) begin
      sreq = 1'b1;
      we = 1'b0;
      key = uniform_key();
      next_edge();
    end
    no_request();
    report_phase("phase 1");

    // Phase 2: repeated low nibbles with gaps of 0 to 6 transitions
    $display("phase 2: repeated-nibble keys");
    for (int w = 0; w < 16; w++) write_word(w, {random_word() & 16'hfff0} | (w % 6));
    write_word(14, memory[3]);
    write_word(15, memory[8]);
    for (int i = 0; i < 3; i++) recent[i] = pick(6);
    for (int p = 0; p < 3; p++) begin
      int percent;
      percent = p == 0 ? 10 : p == 1 ? 30 : 60;
      for (int i = 0; i < 1500; i++) begin
        offer(repeated_key(percent));
        idle_edges(pick(7));
      end
      report_phase($sformatf("phase 2, %0d %% repeats", percent));
    end

    // Phase 3: writes back to back, beside a search and behind slow keys
    $display("phase 3: writes");
    for (int i = 0; i < 32; i++) write_word(pick(16), random_word());
    search_all();
    for (int i = 0; i < 40; i++) begin
      address = pick(16);
      old_word = memory[address];
      new_word = pick(3) == 0 ? memory[pick(16)] : random_word();
      search_beside_write(old_word, address, new_word);
      offer(new_word);
      offer(old_word);
      idle_edges(pick(3));
    end
    for (int i = 0; i < 60; i++) begin
      address = pick(16);
      nibble = pick(2) == 0 ? memory[address][3:0] : pick(16);
      for (int k = 0; k < 4; k++) offer(key_with_nibble(nibble));
      old_word = memory[address];
      new_word = {random_word() & 16'hfff0} | nibble;
      write_word(address, new_word);
      offer(new_word);
      offer(old_word);
      offer(key_with_nibble(nibble));
      idle_edges(pick(5));
    end
    search_all();
    report_phase("phase 3");

    // Phase 4: sleep behind slow keys and a write, clock stopped low, wake at either phase
    $display("phase 4: sleep and wake");
    junk = 1'b1;
    for (int keys = 0; keys <= 5; keys++)
      for (int write = 0; write < 2; write++)
        for (int delay = 0; delay < 3; delay++)
          for (int wake = 0; wake < 3; wake++) begin
            settle();
            nibble = pick(16);
            drain_case = $sformatf("%0d keys of nibble %h, %0d writes, sleep %0d edges after the last request",
                                   keys, nibble, write, delay);
            for (int k = 0; k < keys; k++) begin
              sleep_with_request = delay == 0 && k == keys - 1 && !write;
              offer(key_with_nibble(nibble));
            end
            sleep_with_request = delay == 0 && write;
            if (write) write_word(pick(16), key_with_nibble(nibble));
            sleep_with_request = 1'b0;
            if (delay > 0) idle_edges(delay - 1);
            sleep = 1'b1;
            for (int i = 0; i < 60 && core.pd !== 1'b1; i++) idle_edges(1);
            if (core.pd !== 1'b1) fail("sleep", "no power-down 60 edges after sleep");
            idle_edges(1 + pick(4));
            if (wake == 0) begin
              stop_clock(1'b0, 4 + pick(20), 1'b1);
            end else begin
              stop_clock(1'b0, 4 + pick(20), 1'b0);
              if (wake == 2) next_edge();
              wake_timed = 1'b1;
              sleep = 1'b0;
            end
            wait_ready(20);
            search_all();
            if (wake_timing) fail("wake", "no answer timed after the wake");
            wake_timed = 1'b0;
            wake_timing = 1'b0;
          end
    junk = 1'b0;
    $display("worst drain so far: %0d cycles over %0d sleeps", drain_cycles, drains);
    report_phase("phase 4");

    // Phase 5: reset with a search at each pipeline stage, with keys queued, and at random
    $display("phase 5: reset");
    junk = 1'b1;
    for (int stage = 0; stage < 4; stage++)
      for (int hold = 1; hold <= 3; hold++)
        for (int phase = 0; phase < 2; phase++) begin
          settle();
          if ((clk === 1'b1) != (phase == 1)) idle_edges(1);
          offer(memory[pick(16)]);
          idle_edges(1 + stage);
          if (expect_match.size() != 1) fail("stimulus", "reset stage test without its search in flight");
          reset_for(hold);
          wait_ready(20);
          search_all();
        end
    for (int offset = 0; offset < 12; offset++)
      for (int hold = 1; hold <= 2; hold++) begin
        settle();
        nibble = pick(16);
        for (int k = 0; k < 5; k++) offer(key_with_nibble(nibble));
        idle_edges(offset);
        reset_for(hold);
        wait_ready(20);
        search_all();
      end
    for (int i = 0; i < 20; i++) begin
      target = 4 + pick(40);
      for (int e = 0; e < target; e++) begin
        sreq = 1'b1;
        we = 1'b0;
        key = pick(2) == 0 ? uniform_key() : key_with_nibble(pick(4));
        next_edge();
      end
      reset_for(1 + pick(4));
      wait_ready(20);
      search_all();
    end
    junk = 1'b0;
    report_phase("phase 5");

    // Phase 6: requests while ready is low, then every word must be as written
    $display("phase 6: requests while not ready");
    junk = 1'b1;
    for (int i = 0; i < 40; i++) begin
      nibble = pick(16);
      for (int k = 0; k < 8; k++) offer(key_with_nibble(nibble));
      write_word(pick(16), random_word());
      idle_edges(4);
      drain_case = $sformatf("8 keys of nibble %h, 1 writes, sleep 4 edges after the last request", nibble);
      sleep = 1'b1;
      for (int e = 0; e < 60 && core.pd !== 1'b1; e++) idle_edges(1);
      if (core.pd !== 1'b1) fail("sleep", "no power-down 60 edges after sleep");
      idle_edges(4);
      sleep = 1'b0;
      idle_edges(pick(4));
      wait_ready(20);
      search_all();
    end
    junk = 1'b0;
    report_phase("phase 6");

    // Phase 7: sleep raised and withdrawn before power-down, behind keys and a write
    $display("phase 7: sleep withdrawn before power-down");
    junk = 1'b1;
    for (int keys = 0; keys <= 5; keys++)
      for (int write = 0; write < 2; write++) begin
        int longest;
        longest = keys >= 2 ? 6 : keys == 1 ? 3 : write ? 2 : 1;
        for (int hold = 1; hold <= longest; hold++) begin
          int inits, downs;
          settle();
          nibble = pick(16);
          for (int k = 0; k < keys; k++) offer(key_with_nibble(nibble));
          if (write) write_word(pick(16), key_with_nibble(nibble));

          // with nothing in flight, sleep is seen at a rising edge and withdrawn before the fall
          if (keys == 0 && !write && clk === 1'b1) idle_edges(1);
          inits = init_rises;
          downs = pd_rises;
          sleep = 1'b1;
          idle_edges(hold);
          sleep = 1'b0;
          if (pd_rises != downs)
            fail("withdraw", $sformatf("power-down before sleep was withdrawn (%0d keys, %0d writes, %0d edges)",
                                       keys, write, hold));
          for (int k = 0; k < 4; k++) offer(uniform_key());
          settle();
          if (init_rises != inits)
            fail("withdraw", $sformatf("init after a withdrawn sleep (%0d keys, %0d writes, %0d edges)",
                                       keys, write, hold));
          search_all();
        end
      end
    junk = 1'b0;
    report_phase("phase 7");

    // Phase 8: reset while asleep, during the drain and with the clock stopped
    $display("phase 8: reset while asleep");
    junk = 1'b1;
    for (int variant = 0; variant < 4; variant++) begin
      int failures_before;
      failures_before = failures;
      for (int i = 0; i < 4; i++) begin
        int keys;
        settle();
        nibble = pick(16);
        keys = pick(6);
        for (int k = 0; k < keys; k++) offer(key_with_nibble(nibble));
        drain_case = $sformatf("%0d keys of nibble %h, reset variant %0d", keys, nibble, variant);
        sleep = 1'b1;
        if (variant == 3) begin
          idle_edges(1 + pick(3));
          reset_for(1 + pick(3));
        end
        for (int e = 0; e < 60 && core.pd !== 1'b1; e++) idle_edges(1);
        if (core.pd !== 1'b1) fail("sleep", "no power-down 60 edges after sleep");
        idle_edges(1 + pick(3));
        case (variant)
          0: begin
            reset_for(1 + pick(3));
            idle_edges(pick(3));
            sleep = 1'b0;
          end
          1: begin
            resets++;
            rst = 1'b1;
            idle_edges(1 + pick(2));
            sleep = 1'b0;
            idle_edges(pick(3));
            hold_reset(1 + pick(2));
          end
          2: begin
            int cycles;
            cycles = 4 + pick(20);
            if (clk === 1'b0) next_edge();
            stop_level = 1'b0;
            clock_run = 1'b0;
            #(cycles * HALF_PS);
            resets++;
            rst = 1'b1;
            #(cycles * HALF_PS);
            clock_run = 1'b1;
            @(clk);
            #(DRIVE_PS);
            hold_reset(1 + pick(2));
            idle_edges(pick(2));
            sleep = 1'b0;
          end
          default: begin
            idle_edges(pick(3));
            sleep = 1'b0;
          end
        endcase
        wait_ready(20);
        search_all();
      end
      $display("  %0s: %0d failures", variant == 0 ? "rst raised and released while asleep" :
               variant == 1 ? "sleep falling while rst is high" :
               variant == 2 ? "rst raised with the clock stopped while asleep" :
               "rst raised and released during the drain", failures - failures_before);
    end
    junk = 1'b0;
    report_phase("phase 8");

    // Phase 9: clock stopped low and high while awake, with keys waiting and a request held
    $display("phase 9: clock stopped with keys queued");
    for (int level = 0; level < 2; level++)
      for (int i = 0; i < 12; i++) begin
        int burst;
        settle();
        burst = 3 + pick(8);
        for (int e = 0; e < burst; e++) begin
          sreq = 1'b1;
          we = 1'b0;
          key = key_with_nibble(pick(4));
          next_edge();
        end

        // end with three keys of one nibble, so that two still wait at the stop
        nibble = pick(16);
        for (int k = 0; k < 3; k++) offer(key_with_nibble(nibble));
        if (i % 3 == 2) write_word(pick(16), random_word());
        sreq = 1'b1;
        we = 1'b0;
        key = key_with_nibble(pick(4));
        stop_clock(level, 2 + pick(150), 1'b0);
        if (stop_waiting == 0)
          fail("clock stop", $sformatf("clock stopped %0s with no key waiting, so the case did not run",
                                       level ? "high" : "low"));
        for (int e = 0; e < 4; e++) begin
          sreq = 1'b1;
          key = key_with_nibble(pick(4));
          next_edge();
        end
        no_request();
        settle();
        search_all();
      end
    stop_level = 1'b0;
    report_phase("phase 9");

    // Phase 10: rst at offsets around the rising edge that opens the word line of a pending write
    $display("phase 10: reset with a write pending");
    junk = 1'b1;
    for (int ahead = 0; ahead < 2; ahead++)
      for (int c = 0; c <= 12; c++) begin
        int offset_ps, failures_before, violations_before;
        logic keep_old;
        string name;
        settle();
        address = pick(16);
        old_word = memory[address];
        new_word = random_word();
        if (new_word == old_word) new_word = ~old_word;
        if (ahead) begin
          nibble = pick(16);
          for (int k = 0; k < 3; k++) offer(key_with_nibble(nibble));
        end
        failures_before = failures;
        violations_before = core.violations;
        write_word(address, new_word);
        if (write_state != 1) fail("stimulus", "reset case without its write pending");

        // raise rst at once, or at an offset from the rising edge after the word line is set
        if (c == 0) begin
          name = "rst right after acceptance";
          keep_old = 1'b1;
        end else begin
          offset_ps = c == 1 ? -1400 : c == 2 ? -1000 : c == 3 ? -500 : c == 4 ? 100 : c == 5 ? 300 :
                      c == 6 ? 500 : c == 7 ? 800 : c == 8 ? 1200 : c == 9 ? 1800 : c == 10 ? 2300 :
                      c == 11 ? 3000 : 4000;
          name = $sformatf("rst %s%0.1f ns from the word-line edge", offset_ps < 0 ? "-" : "+",
                           (offset_ps < 0 ? -offset_ps : offset_ps) / 1000.0);
          keep_old = offset_ps < 0;
          for (int e = 0; e < 40 && write_state == 1; e++) idle_edges(1);
          if (write_state != 2) fail("write", "word line not set 40 edges after the write was accepted");
          no_request();
          #(HALF_PS - DRIVE_PS + offset_ps);
        end
        resets++;
        write_resets++;
        rst = 1'b1;
        next_edge();
        hold_reset(1);
        wait_ready(20);

        // search the old and the new word, then write a known word again
        if (memory[address] !== (keep_old ? old_word : new_word))
          fail("stimulus", $sformatf("golden word %0d is %h, the reset rule gives %h", address, memory[address],
                                     keep_old ? old_word : new_word));
        offer(old_word);
        offer(new_word);
        settle();
        $display("  %s, %0d keys ahead: word %0d %0s, %0d failures, %0d model violations", name, 3 * ahead,
                 address, keep_old ? "keeps its old contents" : "takes the write",
                 failures - failures_before, core.violations - violations_before);
        write_word(address, memory[address]);
        offer(memory[address]);
      end
    junk = 1'b0;
    search_all();
    report_phase("phase 10");

    // Phase 11: sleep falls at eleven points of the cycle with a search held
    $display("phase 11: wake within 4 cycles");
    for (int c = 0; c < 11; c++) begin
      settle();
      drain_case = "wake sequence";
      sleep = 1'b1;
      for (int e = 0; e < 60 && core.pd !== 1'b1; e++) idle_edges(1);
      if (core.pd !== 1'b1) fail("sleep", "no power-down 60 edges after sleep");
      idle_edges(1 + pick(3));
      sreq = 1'b1;
      we = 1'b0;
      key = memory[pick(16)];
      wake_timed = 1'b1;
      #(c < 10 ? 250 + 500 * c : 1470);
      sleep = 1'b0;
      for (int e = 0; e < 20 && !search_taken; e++) next_edge();
      if (!search_taken) fail("wake", "first search after the wake not accepted in 20 edges");
      no_request();
      settle();
      if (wake_timing) fail("wake", "no answer timed after the wake");
      wake_timed = 1'b0;
      wake_timing = 1'b0;
    end
    $display("worst wake: ready %0.3f cycles, first answer %0.3f cycles after sleep fell, over %0d wakes",
             wake_ready_cycles, wake_cycles, wakes_timed);
    report_phase("phase 11");

    // Let the last answers leave, then count what never came
    idle_edges(20);
    if (expect_match.size() != 0)
      fail_many("strobe", expect_match.size(), $sformatf("%0d searches never answered", expect_match.size()));
    if (core.violations != 0)
      fail_many("core model", core.violations, $sformatf("%0d core model violations", core.violations));
    if (wakes_timed == 0) fail("wake", "no wake was timed");
    $display("issues %0d, slow %0d, resets %0d, sleeps %0d, searches dropped by reset %0d, core model violations %0d",
             issues, slow_issues, resets, drains, strobes_dropped, core.violations);
    $display("writes committed %0d, dropped by reset %0d; longest ready-low run while awake %0d edges; least drain slack %0d edges",
             writes_committed, writes_dropped, longest_ready_low, drain_slack);
    foreach (failed_checks[i]) $display("failures of %s: %0d", failed_checks[i], failed_counts[i]);
    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $display("listed_misses = %0d", listed_misses);
    $display("x_outputs = %0d", x_outputs);
    $display("drain_cycles = %0d", drain_cycles);
    $display("wake_cycles = %0.3f", wake_cycles);
    $display("wake_ready_cycles = %0.3f", wake_ready_cycles);
    $display("ready_low_edges = %0d", longest_ready_low);
    $display("write_resets = %0d", write_resets);
    $finish;
  end

  // Stop a run that hangs, without figures
  initial begin
    #(64'd2_000_000_000);
    $display("ctrl_tb: time limit reached at %0t ps", $time);
    $fatal(1);
  end
endmodule
