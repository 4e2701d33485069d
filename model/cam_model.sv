// Real-number model of lamsearch-cam
`timescale 1ns/1ps

package cam_model_pkg;

  // Eq. 2 of the synchronous overlapped search, with the transition T as the unit
  function automatic int eq2_m(input real t, input real t2nd, input real tprec);
    return int'($ceil(t2nd / t)) + int'($ceil(tprec / t));
  endfunction

  // Eq. 1: average search time for a k-bit first segment and m
  function automatic real eq1_tavg(input real t, input int k, input int m);
    real fast;
    fast = (1.0 - 1.0 / (2.0 ** k)) ** m;
    return t * fast + (1 + m) * t * (1.0 - fast);
  endfunction

  // First-segment evaluate time: the compare node's delay, then ML1 discharged by the chain
  // from its precharge level to 0.1 VDD (fF, V, uA in; ns out)
  function automatic real t1st(input real c_ml1_ff, input real v_pre, input real vdd,
                               input real i_chain_ua, input real t_compare_ns);
    return t_compare_ns + c_ml1_ff * (v_pre - 0.1 * vdd) / i_chain_ua;
  endfunction

endpackage


// Core of the macro: search lines, words, self-precharge, outputs and power control
// The pipeline is the array's: a key shown in transition t is captured at the edge that ends t
// and answered at the edge that ends t+2, and its words precharge from that edge. A word
// searched before its precharge has ended, a first segment that misses its setup and a second
// segment that misses its answer edge are counted as violations and answer x.
module cam_model_core #(
    parameter real T = 2.5,
    parameter real T1ST = 0.75,
    parameter real T2ND = 3.0,
    parameter real TPREC = 1.0,
    parameter real TSL = 0.35,
    parameter real TSETUP = 0.15,
    parameter real CLOCK_TO_Q = 0.15,
    parameter real LATCH = 0.05,
    parameter real GATE = 0.1,
    parameter real INIT = 0.2,
    parameter real ISOLATE = 0.1,
    parameter real WORD_LINE = 0.1,
    parameter real WRITE_TIME = 1.0
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        sleep,
    input  logic [3:0]  s1a,
    input  logic        v1a,
    input  logic [3:0]  s1b,
    input  logic        v1b,
    input  logic [11:0] s2a,
    input  logic [11:0] s2b,
    input  logic [15:0] wle,
    input  logic        wen,
    input  logic [15:0] wd,
    input  logic        idle,
    input  logic        ready_c,
    output logic        clkg,
    output logic        init,
    output logic        ready,
    output logic [15:0] match,
    output logic        hit,
    output logic        mvalid
);

  import cam_model_pkg::*;

  // Transitions from the first segment's capture to the answer, set by the issue chain
  localparam int SECOND = 2;
  localparam int STAGES = SECOND + 1;

  // Stored words and the time each word is precharged again
  logic [15:0] word [16];
  real         free_at [16];

  // One search in each pipeline stage
  // first: words whose first segment matched in time; late: words that missed their edge
  logic        valid [STAGES + 1];
  logic [3:0]  nibble [STAGES + 1];
  logic [15:0] first [STAGES + 1];
  logic [15:0] late [STAGES + 1];
  logic [15:0] unknown [STAGES + 1];
  logic [11:0] upper [STAGES + 1];
  logic        upper_seen [STAGES + 1];
  real         fall_at [STAGES + 1];
  real         captured_at [STAGES + 1];

  logic [15:0] match_core;
  logic        hit_core, mvalid_core;

  // Power control
  logic pd;
  logic waking = 1'b0;
  int   wake_edges = 0;

  // Figures
  int violations = 0;
  int precharge_violations = 0;
  int first_violations = 0;
  int second_violations = 0;
  int searches = 0;

  task automatic violation(input string text);
    violations++;
    if (violations <= 20) $display("cam_model_core: %0.3f ns: %s", $realtime, text);
  endtask

  initial
    for (int w = 0; w < 16; w++) begin
      word[w] = 'x;
      free_at[w] = 0.0;
    end

  // Latch power-down once the controller has drained, only while the clock is low
  assign #LATCH pd = sleep === 1'b1 && (pd === 1'b1 || idle === 1'b1 && clk === 1'b0);

  // Count two clock edges after power-down ends
  always @(posedge pd) begin
    waking = 1'b1;
    wake_edges = 0;
  end

  always @(clk)
    if (waking && pd === 1'b0) begin
      wake_edges++;
      if (wake_edges == 2) waking = 1'b0;
    end

  // Gate the clock, hold init and isolate the outputs
  assign #GATE clkg = clk & ~pd;
  assign #INIT init = rst | pd | waking;
  assign #ISOLATE ready = ready_c & ~(pd | waking);
  assign #ISOLATE match = match_core & ~{16{pd | waking}};
  assign #ISOLATE hit = hit_core & ~(pd | waking);
  assign #ISOLATE mvalid = mvalid_core & ~(pd | waking);

  task automatic empty_stage(input int s);
    valid[s] = 1'b0;
    first[s] = '0;
    late[s] = '0;
    unknown[s] = '0;
    upper_seen[s] = 1'b0;
  endtask

  task automatic shift_stages();
    for (int s = STAGES; s > 0; s--) begin
      valid[s] = valid[s - 1];
      nibble[s] = nibble[s - 1];
      first[s] = first[s - 1];
      late[s] = late[s - 1];
      unknown[s] = unknown[s - 1];
      upper[s] = upper[s - 1];
      upper_seen[s] = upper_seen[s - 1];
      fall_at[s] = fall_at[s - 1];
      captured_at[s] = captured_at[s - 1];
    end
    empty_stage(0);
  endtask

  // Clear the pipelines and force the precharge
  task automatic clear_stages();
    for (int s = 0; s <= STAGES; s++) empty_stage(s);
  endtask

  initial clear_stages();

  always @(init)
    if (init !== 1'b0) begin
      clear_stages();
      match_core = '0;
      hit_core = 1'b0;
      mvalid_core = 1'b0;
      for (int w = 0; w < 16; w++) free_at[w] = $realtime;
    end

  // Answer the search whose second segment ends at this edge
  task automatic answer(input int s, input real now);
    logic [15:0] result;
    result = '0;
    for (int w = 0; w < 16; w++) begin
      if (unknown[s][w] || late[s][w] || (first[s][w] && !upper_seen[s])) begin
        result[w] = 1'bx;
      end else if (first[s][w] && now - captured_at[s] < T2ND - 1e-6) begin
        second_violations++;
        violation($sformatf("word %0d second segment ends %0.3f ns after its answer edge", w,
                            captured_at[s] + T2ND - now));
        result[w] = 1'bx;
      end else if (first[s][w]) begin
        result[w] = upper[s] == word[w][15:4];
      end
      if (first[s][w] || late[s][w] || unknown[s][w])
        free_at[w] = now + TPREC;
    end
    match_core <= #CLOCK_TO_Q result;
    hit_core <= #CLOCK_TO_Q |result;
    mvalid_core <= #CLOCK_TO_Q 1'b1;
    searches++;
  endtask

  // Evaluate the first segment of every word for the key shown from this edge
  // Icarus 13 evaluates $isunknown of a part-select of the word array wrongly here, so the
  // nibble is copied first. The precharge device is gated by en, which falls at every edge, so
  // a word's precharge must end by the edge that shows its next key.
  task automatic first_segment(input real edge_at);
    logic [3:0] low;
    for (int w = 0; w < 16; w++) begin
      low = word[w][3:0];
      if ($isunknown(low) || $isunknown(nibble[0])) begin
        unknown[0][w] = 1'b1;
        continue;
      end
      if (low != nibble[0]) continue;
      if (free_at[w] > edge_at + 1e-6) begin
        precharge_violations++;
        if (free_at[w] > 1.0e29) violation($sformatf("word %0d searched while its last search is in flight", w));
        else violation($sformatf("word %0d searched %0.3f ns before its precharge ends", w, free_at[w] - edge_at));
        unknown[0][w] = 1'b1;
      end else begin
        first[0][w] = 1'b1;
        free_at[w] = 1.0e30;
      end
    end
    fall_at[0] = edge_at + TSL + T1ST;
  endtask

  // Step every pipeline stage at each edge of the gated clock
  always @(clkg)
    if (init === 1'b0) begin
      real now;
      now = $realtime;

      // capture the first segment of the transition that ends here
      if (valid[0]) begin
        if (fall_at[0] + TSETUP > now + 1e-6) begin
          first_violations++;
          violation($sformatf("first segment ends %0.3f ns after its setup", fall_at[0] + TSETUP - now));
          late[0] = first[0];
          first[0] = '0;
        end
        captured_at[0] = now;
      end

      // answer the oldest search, or leave the outputs at zero
      if (valid[STAGES - 1]) begin
        answer(STAGES - 1, now);
      end else begin
        match_core <= #CLOCK_TO_Q '0;
        hit_core <= #CLOCK_TO_Q 1'b0;
        mvalid_core <= #CLOCK_TO_Q 1'b0;
      end

      // shift the pipelines and read the next key once its lines settle
      shift_stages();
      fork
        show_lines(now);
      join_none
    end

  // Take the lines shown in this transition: the nibble of a new key, the upper bits of the last
  task automatic show_lines(input real edge_at);
    logic        shown_valid;
    logic [3:0]  shown_nibble;
    logic [11:0] shown_upper;
    shown_valid = clkg ? v1a : v1b;
    shown_nibble = clkg ? s1a : s1b;
    shown_upper = clkg ? s2a : s2b;
    #(TSL);
    if (init !== 1'b0) return;
    if (valid[1] && !upper_seen[1]) begin
      upper[1] = shown_upper;
      upper_seen[1] = 1'b1;
    end
    if (shown_valid === 1'b1) begin
      valid[0] = 1'b1;
      nibble[0] = shown_nibble;
      first_segment(edge_at);
    end else if (shown_valid !== 1'b0) begin
      violation("issue flag unknown");
      valid[0] = 1'b1;
      nibble[0] = 'x;
      unknown[0] = '1;
      fall_at[0] = edge_at + TSL + T1ST;
    end
  endtask

  // Write the words whose line is open while the bit lines are driven
  // A write is the time a word line is open with wen high, and the cell must see its final data
  // for WRITE_TIME of it. wd moving inside a write starts that time again, so a write cut short or
  // whose data moves late leaves the word unknown.
  logic [15:0] word_line;
  logic [15:0] writing = '0;
  logic [15:0] moved = '0;
  real         write_start [16];
  assign #WORD_LINE word_line = wle & {16{clkg}} & ~{16{pd | waking}};

  always @(word_line, wen, wd)
    for (int w = 0; w < 16; w++) begin
      logic open;
      open = word_line[w] === 1'b1 && wen === 1'b1;

      // start a write, or start its time again when the data moves
      if (open && !writing[w]) begin
        writing[w] = 1'b1;
        moved[w] = 1'b0;
        write_start[w] = $realtime;
      end else if (open && wd !== word[w]) begin
        moved[w] = 1'b1;
        write_start[w] = $realtime;
      end

      if (word_line[w] !== 1'b0) begin
        if (free_at[w] > $realtime + 1e-6) violation($sformatf("word %0d written while a search uses it", w));
        if (open) word[w] = wd;
        else if (word_line[w] === 1'bx || wen === 1'bx) word[w] = 'x;
      end

      // end a write, leaving the word unknown if its data was not held long enough
      if (!open && writing[w]) begin
        writing[w] = 1'b0;
        if ($realtime - write_start[w] < WRITE_TIME - 1e-6) begin
          violation($sformatf("word %0d half-written (%0.3f ns %0s)", w, $realtime - write_start[w],
                              moved[w] ? "after its data moved" : "with its line open"));
          word[w] = 'x;
        end
      end
    end

endmodule
