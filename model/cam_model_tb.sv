// Trace runs of the real-number model
`timescale 1ns/1ps

module cam_model_tb;

  import cam_model_pkg::*;

  // Corner figures from the block simulations (ns, fF, uA, V)
  parameter real T = 2.5;
  parameter real VDD = 1.2;
  parameter real V_PRE = 1.2;
  parameter real C_ML1 = 20.0;
  parameter real I_CHAIN = 40.0;
  parameter real T_COMPARE = 0.2;
  parameter real T2ND = 3.0;
  parameter real TPREC = 1.0;
  parameter real TSL = 0.35;
  parameter real TSETUP = 0.15;
  parameter real T1ST_TRANSIENT = -1.0;
  parameter int K = 4;
  parameter int M_EQ1 = 3;

  // Pin drive point after each clock edge
  parameter real DRIVE = 1.0;

  localparam real T1ST = t1st(C_ML1, V_PRE, VDD, I_CHAIN, T_COMPARE);
  localparam int M = eq2_m(T, T2ND, TPREC);
  localparam int KEYS = 65536;

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic        sreq = 1'b0;
  logic [15:0] key = '0;
  wire         clkg, init, ready, ready_c, idle, hit, mvalid, wen;
  wire  [15:0] match, wle, wd;
  wire  [3:0]  s1a, s1b;
  wire         v1a, v1b;
  wire  [11:0] s2a, s2b;

  // Controller on the core's gated clock and init, as in the macro
  cam_ctrl_cosim control (
      .clk(clkg), .init(init), .sleep(1'b0), .sreq(sreq), .key(key), .we(1'b0), .waddr(4'h0),
      .wdata(16'h0000), .s1a(s1a), .v1a(v1a), .s1b(s1b), .v1b(v1b), .s2a(s2a), .s2b(s2b),
      .wle(wle), .wen(wen), .wd(wd), .ready(ready_c), .idle(idle));

  cam_model_core #(.T(T), .T1ST(T1ST), .T2ND(T2ND), .TPREC(TPREC), .TSL(TSL), .TSETUP(TSETUP)) core (
      .clk(clk), .rst(rst), .sleep(1'b0), .s1a(s1a), .v1a(v1a), .s1b(s1b), .v1b(v1b), .s2a(s2a), .s2b(s2b),
      .wle(wle), .wen(wen), .wd(wd), .idle(idle), .ready_c(ready_c),
      .clkg(clkg), .init(init), .ready(ready), .match(match), .hit(hit), .mvalid(mvalid));

  // Both edges are used, so a transition is half a period
  always #(T) clk = ~clk;

  // Expected answers, in acceptance order
  logic [15:0] stored [16];
  logic [15:0] keys [KEYS];
  int          length;
  int          answered;
  int          errors = 0;
  int          gaps [5];
  real         first_answer, last_answer;

  function automatic logic [15:0] expected(input logic [15:0] search_key);
    logic [15:0] vector;
    for (int w = 0; w < 16; w++) vector[w] = stored[w] == search_key;
    return vector;
  endfunction

  // Check each strobe against the stored words and count the transitions since the last one
  always @(posedge clk or negedge clk)
    if (!rst) begin
      int gap;
      #(T / 2);
      if (mvalid === 1'b1) begin
        if (answered >= length) begin
          errors++;
          $display("cam_model_tb: strobe %0d with no search left", answered);
        end else if (match !== expected(keys[answered]) || hit !== |expected(keys[answered])) begin
          errors++;
          if (errors <= 10)
            $display("cam_model_tb: key %h answered %b, expected %b", keys[answered], match,
                     expected(keys[answered]));
        end
        if (answered == 0) begin
          first_answer = $realtime;
        end else begin
          gap = $rtoi(($realtime - last_answer) / T + 0.5);
          gaps[gap < 4 ? gap : 4]++;
        end
        last_answer = $realtime;
        answered++;
      end else if (mvalid !== 1'b0) begin
        errors++;
        $display("cam_model_tb: strobe unknown at %0.3f ns", $realtime);
      end
    end

  // Read one hexadecimal field of up to four digits
  task automatic hex_field(input string text, output logic ok, output logic [15:0] value);
    value = '0;
    ok = text.len() > 0 && text.len() <= 4;
    for (int i = 0; i < text.len(); i++) begin
      if (text[i] >= "0" && text[i] <= "9") value = {value[11:0], 4'(text[i] - "0")};
      else if (text[i] >= "a" && text[i] <= "f") value = {value[11:0], 4'(text[i] - "a" + 10)};
      else if (text[i] >= "A" && text[i] <= "F") value = {value[11:0], 4'(text[i] - "A" + 10)};
      else ok = 1'b0;
    end
  endtask

  // Read a trace: word lines, then key lines; anything else stops the run
  task automatic read_trace(input string path);
    int          file, count, index;
    logic [15:0] value;
    logic        word_ok, key_ok;
    string       line, command, first, second, rest;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cam_model_tb: no trace %s", path);
    length = 0;
    for (int w = 0; w < 16; w++) stored[w] = 'x;
    while ($fgets(line, file)) begin
      command = "";
      first = "";
      second = "";
      rest = "";
      count = $sscanf(line, "%s %s %s %s", command, first, second, rest);
      if (count <= 0 || command[0] == "#") continue;
      index = -1;
      word_ok = 1'b0;
      key_ok = 1'b0;
      if (command == "word" && count == 3 && $sscanf(first, "%d", index) == 1) hex_field(second, word_ok, value);
      if (command == "key" && count == 2) hex_field(first, key_ok, value);
      if (word_ok && index >= 0 && index < 16) begin
        stored[index] = value;
      end else if (key_ok && length < KEYS) begin
        keys[length] = value;
        length++;
      end else begin
        $fatal(1, "cam_model_tb: %s: unreadable line '%s'", path, line);
      end
    end
    $fclose(file);
    for (int w = 0; w < 16; w++)
      if ($isunknown(stored[w])) $fatal(1, "cam_model_tb: %s: word %0d not given", path, w);
    if (length < 2) $fatal(1, "cam_model_tb: %s: fewer than two keys", path);
  endtask

  // Run one trace from reset with a request at every edge
  // The slow share is that of answers four transitions or more after the one before, the gap
  // of a slow-mode key with m = 3.
  task automatic run_trace(input string name, input string path, output real throughput,
                           output real slow_share, output int violations);
    int accepted, edges, counted;
    read_trace(path);

    // preset the words one transition into the reset, after the core's own clearing
    rst = 1'b1;
    sreq = 1'b0;
    #(T);
    for (int w = 0; w < 16; w++) core.word[w] = stored[w];
    answered = 0;
    accepted = 0;
    for (int g = 0; g < 5; g++) gaps[g] = 0;
    counted = core.violations;
    repeat (4) @(posedge clk);
    rst = 1'b0;

    // offer the next key after every edge; an edge accepts it where sreq and ready are high
    for (edges = 0; edges < 8 * length + 100 && answered < length; edges++) begin
      #(DRIVE);
      sreq = accepted < length;
      key = accepted < length ? keys[accepted] : 16'h0000;
      @(clk);
      if (sreq && ready === 1'b1) accepted++;
    end
    sreq = 1'b0;
    repeat (8) @(clk);

    // report the run
    if (answered != length || accepted != length) begin
      errors++;
      $display("cam_model_tb: %s: %0d of %0d searches accepted, %0d answered", name, accepted, length, answered);
    end
    throughput = answered > 1 ? 1e3 * (answered - 1) / (last_answer - first_answer) : 0.0;
    slow_share = answered > 1 ? real'(gaps[4]) / (answered - 1) : 0.0;
    violations = core.violations - counted;
    $display("%s: %0d keys, %0d answered, %0.3f Msearch/s, %0d violations", name, length, answered,
             throughput, violations);
    $display("%s: answers 1, 2, 3 and 4 or more transitions apart: %0d %0d %0d %0d", name, gaps[1], gaps[2],
             gaps[3], gaps[4]);
  endtask

  initial begin
    string random_path, repeat_path;
    real   random_rate, repeat_rate, random_slow, repeat_slow, eq1_rate, clocked, serial;
    int    random_violations, repeat_violations;
    if (!$value$plusargs("random=%s", random_path)) $fatal(1, "cam_model_tb: no +random trace");
    if (!$value$plusargs("repeat=%s", repeat_path)) $fatal(1, "cam_model_tb: no +repeat trace");

    // figures of the corner
    $display("t_ns = %0.4f", T);
    $display("v_pre = %0.4f", V_PRE);
    $display("tsetup_ns = %0.4f", TSETUP);
    $display("t1st_ns = %0.4f", T1ST);
    $display("t2nd_ns = %0.4f", T2ND);
    $display("tprec_ns = %0.4f", TPREC);
    $display("m = %0d", M);
    if (T1ST_TRANSIENT > 0.0) begin
      $display("t1st_transient_ns = %0.4f", T1ST_TRANSIENT);
      $display("t1st_err_pct = %0.3f", 100.0 * (T1ST > T1ST_TRANSIENT ? T1ST - T1ST_TRANSIENT : T1ST_TRANSIENT - T1ST)
                                              / T1ST_TRANSIENT);
    end

    // sustained throughput on both traces
    run_trace("random", random_path, random_rate, random_slow, random_violations);
    run_trace("repeat", repeat_path, repeat_rate, repeat_slow, repeat_violations);

    // Eq. 1 for the controller's k and m
    eq1_rate = 1e3 / eq1_tavg(T, K, M_EQ1);
    $display("throughput_random_msps = %0.3f", random_rate);
    $display("throughput_repeat_msps = %0.3f", repeat_rate);
    $display("slow_share_random = %0.4f", random_slow);
    $display("slow_share_repeat = %0.4f", repeat_slow);
    $display("eq1_msps = %0.3f", eq1_rate);
    $display("eq1_err_pct = %0.3f", 100.0 * (random_rate > eq1_rate ? random_rate - eq1_rate : eq1_rate - random_rate)
                                    / eq1_rate);

    // The same array on the same clock without overlap: each key waits for the word pipeline
    // to empty, 1 + m transitions
    clocked = 1e3 / ((1 + M) * T);
    $display("conventional_cycle_ns = %0.4f", (1 + M) * T);
    $display("conventional_msps = %0.3f", clocked);
    $display("speedup = %0.4f", random_rate / clocked);

    // A self-timed search in series, for information: T2ND holds the one setup
    serial = TSL + T1ST + T2ND + TPREC;
    $display("serial_ns = %0.4f", serial);
    $display("serial_msps = %0.3f", 1e3 / serial);

    // violations of the core and wrong or missing answers
    $display("violations_random = %0d", random_violations);
    $display("violations_repeat = %0d", repeat_violations);
    $display("violations_precharge = %0d", core.precharge_violations);
    $display("violations_first = %0d", core.first_violations);
    $display("violations_second = %0d", core.second_violations);
    $display("violations = %0d", core.violations);
    $display("answer_errors = %0d", errors);
    $display("model run complete");
    $finish;
  end

endmodule
