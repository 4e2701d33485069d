// Behavioural CAM core
`timescale 1ps/1ps

module core_model #(
    parameter int LATCH_PS = 50,
    parameter int GATE_PS = 100,
    parameter int INIT_PS = 200,
    parameter int ISOLATE_PS = 100,
    parameter int SELECT_PS = 100,
    parameter int DRIVE_PS = 150,
    parameter int ENABLE_PS = 450,
    parameter int CLOCK_TO_Q = 150,
    parameter int WORD_LINE_PS = 100,
    parameter int RUNT_PS = 1000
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

  `include "scenario.svh"

  // Search lines as the array sees them, tagged with the transition that shows them
  typedef struct packed {
    logic        valid;
    logic [3:0]  nibble;
    logic [11:0] upper;
    logic [31:0] number;
  } lines_t;

  // Power control
  logic pd;
  logic waking = 1'b0;
  int   wake_edges = 0;

  // Array and word pipelines
  logic [15:0] word [16];
  logic        ml1 [16];
  logic [31:0] discharged_in [16];
  logic [15:0][2:0] local_line;
  logic [15:0] window_open;
  logic [15:0] mlr1, ff1, ff2, mraw, match_core;
  logic        issue1, issue2, mvalid_core, hit_core;

  // Select, search lines and evaluate pulse
  logic        sck, clkg_late, enable;
  logic [31:0] shown = 0;
  lines_t      lines;
  logic [15:0] precharge, window, word_line;

  // Figures
  int  violations = 0;
  int  runts = 0;
  real last_clkg_ps = -1.0;

  task automatic violation(input string text);
    violations++;
    if (violations <= 20) $display("core_model: %0t ps: %s", $time, text);
  endtask

  // Load the preset words
  // Words without a preset start unknown, as the cells of the transistor deck do.
  initial begin
    logic [63:0] op;
    int          number, value;
    string       text;
    for (int w = 0; w < 16; w++) word[w] = 'x;
    for (int line = 0; line < SCENARIO_LINES; line++) begin
      op = 0;
      text = SCENARIO[line];
      if ($sscanf(text, "%s %d %h", op, number, value) == 3 && op == "preset")
        word[number] = value[15:0];
    end
  end

  // Latch power-down once the controller has drained, only while the clock is low
  // The latch is fast so that the wake counter sees an edge 100 ps after sleep falls.
  assign #LATCH_PS pd = sleep === 1'b1 && (pd === 1'b1 || idle === 1'b1 && clk === 1'b0);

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

  // Gate the clock and hold init
  assign #GATE_PS clkg = clk & ~pd;
  assign #INIT_PS init = rst | pd | waking;

  // Note clock pulses cut short by the gate
  always @(clkg) begin
    if (init === 1'b0 && last_clkg_ps >= 0.0 && $realtime - last_clkg_ps < RUNT_PS) begin
      runts++;
      $display("core_model: %0t ps: clkg pulse of %0.0f ps", $time, $realtime - last_clkg_ps);
    end
    last_clkg_ps = $realtime;
  end

  // Isolate the outputs
  assign #ISOLATE_PS ready = ready_c & ~(pd | waking);
  assign #ISOLATE_PS match = match_core & ~{16{pd | waking}};
  assign #ISOLATE_PS hit = hit_core & ~(pd | waking);
  assign #ISOLATE_PS mvalid = mvalid_core & ~(pd | waking);

  // Select phase a while the clock is high
  assign #SELECT_PS sck = clkg;
  always @(sck) shown = shown + 1;
  assign #DRIVE_PS lines = {sck ? v1a : v1b, sck ? s1a : s1b, sck ? s2a : s2b, shown};

  // Flag a launch register that changes while its phase is shown
  always @(s1a, v1a, s2a)
    if (sck === 1'b1 && init === 1'b0) violation("phase a changed while it is shown");
  always @(s1b, v1b, s2b)
    if (sck === 1'b0 && init === 1'b0) violation("phase b changed while it is shown");

  // Raise en once the lines have settled
  assign #ENABLE_PS clkg_late = clkg;
  assign enable = (clkg === clkg_late) & ~init;

  assign precharge = mlr1 & ff1 & ff2 & {16{enable}};
  assign window = mlr1 & ~ff1 & {16{enable}};

  // Evaluate the first segment of one word
  // A key with the word's nibble that finds ML1 low from an earlier key, or precharging,
  // leaves ML1 unknown, so a reuse too early shows as a wrong answer.
  task automatic first_segment(input int w);
    logic same;
    same = lines.valid & (lines.nibble == word[w][3:0]);
    if (init !== 1'b0) begin
      ml1[w] = 1'b1;
    end else if (precharge[w] === 1'b1 && same === 1'b0) begin
      ml1[w] = 1'b1;
    end else if (precharge[w] !== 1'b0) begin
      if (ml1[w] !== 1'bx && same !== 1'b0) violation($sformatf("word %0d searched while it precharges", w));
      ml1[w] = 1'bx;
    end else if (same === 1'b1) begin
      if (ml1[w] === 1'b1) begin
        ml1[w] = 1'b0;
        discharged_in[w] = lines.number;
      end else if (!(ml1[w] === 1'b0 && discharged_in[w] == lines.number)) begin
        if (ml1[w] !== 1'bx) violation($sformatf("word %0d searched again before its precharge", w));
        ml1[w] = 1'bx;
      end
    end else if (same !== 1'b0) begin
      if (ml1[w] !== 1'bx) violation($sformatf("word %0d compared with an unknown key", w));
      ml1[w] = 1'bx;
    end
  endtask

  // Evaluate the local segments of one word
  task automatic local_segments(input int w);
    logic        same;
    logic [15:0] content;
    logic [2:0]  line;
    logic [11:0] upper;
    content = word[w];
    upper = lines.upper;
    line = local_line[w];
    if (init !== 1'b0) begin
      line = 3'b111;
    end else if (precharge[w] === 1'b1 && window[w] === 1'b0) begin
      line = 3'b111;
    end else if (precharge[w] !== 1'b0 || window[w] === 1'bx) begin
      line = 3'bxxx;
    end else if (window[w] === 1'b1) begin
      if (!window_open[w] && line !== 3'b111) begin
        if (line !== 3'bxxx) violation($sformatf("word %0d local lines not precharged", w));
        line = 3'bxxx;
      end
      for (int i = 0; i < 3; i++) begin
        same = upper[4*i +: 4] == content[4 + 4*i +: 4];
        if (same === 1'b1 && line[i] === 1'b1) line[i] = 1'b0;
        else if (same !== 1'b0) line[i] = 1'bx;
      end
    end
    local_line[w] = line;
    window_open[w] = window[w] === 1'b1;
  endtask

  always @(lines, precharge, window, init)
    for (int w = 0; w < 16; w++) begin
      first_segment(w);
      local_segments(w);
    end

  // Combine the local senses in the transition after the window
  always_comb
    for (int w = 0; w < 16; w++)
      mraw[w] = ~|local_line[w] & ff1[w] & ~ff2[w];

  // Capture every stage at both clock edges
  always @(clkg)
    if (init === 1'b0) begin
      for (int w = 0; w < 16; w++) mlr1[w] <= #CLOCK_TO_Q ~ml1[w];
      ff1 <= #CLOCK_TO_Q mlr1;
      ff2 <= #CLOCK_TO_Q ff1;
      match_core <= #CLOCK_TO_Q mraw;
      hit_core <= #CLOCK_TO_Q |mraw;
      issue1 <= #CLOCK_TO_Q lines.valid;
      issue2 <= #CLOCK_TO_Q issue1;
      mvalid_core <= #CLOCK_TO_Q issue2;
    end

  // Clear every stage while init is high and at its release
  always @(init) begin
    mlr1 = '0;
    ff1 = '0;
    ff2 = '0;
    match_core = '0;
    hit_core = 1'b0;
    issue1 = 1'b0;
    issue2 = 1'b0;
    mvalid_core = 1'b0;
    window_open = '0;
  end

  // Open word lines in clock-high halves
  assign #WORD_LINE_PS word_line = wle & {16{clkg}} & ~{16{pd | waking}};

  // Write the words whose line is open while the bit lines are driven
  always @(word_line, wen, wd)
    for (int w = 0; w < 16; w++)
      if (word_line[w] !== 1'b0) begin
        if (lines.valid !== 1'b0 || ml1[w] !== 1'b1 || local_line[w] !== 3'b111)
          violation($sformatf("word %0d written while a search uses it", w));
        if (word_line[w] === 1'b1 && wen === 1'b1) word[w] = wd;
        else if (word_line[w] === 1'bx || wen === 1'bx) word[w] = 'x;
      end

  // Report the model's own checks
  final begin
    $display("model_violations = %0d", violations);
    $display("clkg_runts = %0d", runts);
  end

endmodule
