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

  // Run the clock, stopping it low while clock_run is 0
  always begin
    #(HALF_PS);
    if (clk || clock_run) clk = ~clk;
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

  task automatic fail(input string text);
    failures++;
    if (failures <= 20) $display("FAIL %0d: %0t ps, edge %0d: %s", failures, $time, edge_index, text);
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
  int          late_serial = -1;
  int          serial = 0;

  // Edge state seen by the stimulus
  logic init_before = 1'b1;
  logic sleep_before = 1'b0;
  logic released = 1'b0;
  int   x_window = X_WINDOW_EDGES;
  logic search_taken = 1'b0;
  logic write_taken = 1'b0;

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
    if (valid !== 1'b0 && valid !== 1'b1) begin
      fail("issue flag unknown");
      return;
    end
    if (valid) begin
      issues++;
      if (waiting_key.size() == 0) begin
        fail($sformatf("nibble %h issued with no accepted search waiting", nibble));
        return;
      end
      if (nibble !== waiting_nibble(0))
        fail($sformatf("nibble %h issued where the oldest waiting key is %h", nibble, waiting_key[0]));
      if (x < slow_until)
        fail($sformatf("key %h issued %0d transitions after a slow-mode head, 4 needed",
                       waiting_key[0], x - slow_until + 4));
      if (x - last_issue[nibble] < 4)
        fail($sformatf("nibble %h issued again %0d transitions after its last issue",
                       nibble, x - last_issue[nibble]));

      // Compare the head with the next three keys queued before this edge
      slow = 1'b0;
      for (int i = 1; i < 4 && i < waiting_key.size(); i++)
        if (waiting_edge[i] < x && waiting_nibble(i) == waiting_nibble(0)) slow = 1'b1;
      if (slow) slow_issues++;
      slow_until = slow ? x + 4 : x + 1;
      last_issue[nibble] = x;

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
        fail($sformatf("key %h free to issue and held", waiting_key[0]));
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
        fail($sformatf("strobe with no search outstanding (match %h hit %b)", match, hit));
      end else begin
        vector = expect_match.pop_front();
        flag = expect_hit.pop_front();
        checked++;
        if (match !== vector || hit !== flag)
          fail($sformatf("match %h hit %b, expected %h hit %b", match, hit, vector, flag));
      end
      if (due_now) void'(due_edge.pop_front());
      else fail("strobe at an edge where no answer is due");
    end else if (due_now) begin
      void'(due_edge.pop_front());
      if (rst !== 1'b1) begin
        fail("missing strobe");
        if (expect_match.size() > 0) begin
          void'(expect_match.pop_front());
          void'(expect_hit.pop_front());
        end
      end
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
        fail($sformatf("unknown output: match %h hit %b mvalid %b ready %b", match, hit, mvalid, ready));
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

    // Drop what a reset or an init loses
    if (rst === 1'b1) begin
      flush();
    end else if (init !== 1'b0) begin
      if (expect_match.size() != 0 || waiting_key.size() != 0)
        fail($sformatf("%0d searches lost at an init without reset", expect_match.size()));
      flush();
    end

    // Check that sleep lowers ready by the next edge
    if (sleep_before === 1'b1 && ready !== 1'b0) fail("ready high one edge after sleep");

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
      memory[waddr] = wdata;
    end

    init_before = init;
    sleep_before = sleep;
    if (rst === 1'b0) released = 1'b1;
  end

  // Count rising clock edges from sleep rising to power-down
  logic  draining = 1'b0;
  int    drain_rises = 0;
  string drain_case = "";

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
    if (!search_taken) fail($sformatf("search %h not accepted in 200 edges", search_key));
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
    if (!write_taken) fail($sformatf("write of word %0d not accepted in 200 edges", address));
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
      if (search_taken != write_taken) fail("search and write at one edge taken apart");
      done = search_taken | write_taken;
    end
    if (!done) fail("search beside a write not accepted in 100 tries");
    no_request();
  endtask

  // Wait for ready, with refused requests while it is low
  task automatic wait_ready(input int limit);
    for (int i = 0; i < limit && ready !== 1'b1; i++) begin
      no_request();
      next_edge();
    end
    if (ready !== 1'b1) fail($sformatf("ready still low after %0d edges", limit));
  endtask

  // Wait for every answer, then for an empty issue history
  task automatic settle();
    for (int i = 0; i < 100 && expect_match.size() != 0; i++) idle_edges(1);
    if (expect_match.size() != 0) fail("answers still outstanding after 100 edges");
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

  // Reset for the given number of edges, released at the last one
  task automatic reset_for(input int edges);
    resets++;
    rst = 1'b1;
    for (int i = 0; i < edges; i++) begin
      if (i == edges - 1) release_at_edge = 1'b1;
      no_request();
      next_edge();
    end
  endtask

  // Stop the clock low for a number of cycles, starting after a rising edge
  task automatic stop_clock(input int cycles, input logic wake_inside);
    if (clk === 1'b0) next_edge();
    clock_run = 1'b0;
    #(cycles * HALF_PS);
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
            if (core.pd !== 1'b1) fail("no power-down 60 edges after sleep");
            idle_edges(1 + pick(4));
            if (wake == 0) begin
              stop_clock(4 + pick(20), 1'b1);
            end else begin
              stop_clock(4 + pick(20), 1'b0);
              if (wake == 2) next_edge();
              sleep = 1'b0;
            end
            wait_ready(20);
            search_all();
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
          if (expect_match.size() != 1) fail("reset stage test without its search in flight");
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
      if (core.pd !== 1'b1) fail("no power-down 60 edges after sleep");
      idle_edges(4);
      sleep = 1'b0;
      idle_edges(pick(4));
      wait_ready(20);
      search_all();
    end
    junk = 1'b0;
    report_phase("phase 6");

    // Let the last answers leave, then count what never came
    idle_edges(20);
    if (expect_match.size() != 0) begin
      failures += expect_match.size() - 1;
      fail($sformatf("%0d searches never answered", expect_match.size()));
    end
    if (core.violations != 0) begin
      failures += core.violations - 1;
      fail($sformatf("%0d core model violations", core.violations));
    end
    $display("issues %0d, slow %0d, resets %0d, sleeps %0d, searches dropped by reset %0d, core model violations %0d",
             issues, slow_issues, resets, drains, strobes_dropped, core.violations);
    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    $display("drain_cycles = %0d", drain_cycles);
    $finish;
  end

  // Stop a run that hangs, without figures
  initial begin
    #(64'd2_000_000_000);
    $display("ctrl_tb: time limit reached at %0t ps", $time);
    $fatal(1);
  end
endmodule
