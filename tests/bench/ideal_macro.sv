// Ideal macro for testing the scoreboard
`timescale 1ps/1ps

module ideal_macro #(
    parameter int LATENCY = 4,        // edges from acceptance to the edge that takes the answer
    parameter int SLOW_EXTRA = 3,     // extra transitions of a key that repeats the last nibble
    parameter int CORRUPT = -1,       // answer number whose vector is flipped in bit 0
    parameter int DROP = -1,          // answer number that never comes
    parameter int EXTRA = -1,         // answer number followed by a strobe of nothing
    parameter int WAKE_EDGES = 2      // edges after sleep falls before ready returns
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        sleep,
    input  logic        sreq,
    input  logic [15:0] key,
    input  logic        we,
    input  logic [3:0]  waddr,
    input  logic [15:0] wdata,
    output logic        ready,
    output logic        mvalid,
    output logic        hit,
    output logic [15:0] match
);

  `include "scenario.svh"

  logic [15:0] memory [16];
  int          due_edge [$];
  logic [15:0] due_vector [$];
  int          edge_number, last_due, answers, waking;
  logic [3:0]  last_nibble;
  logic        last_valid, was_asleep;

  initial begin
    int word, value;
    logic [63:0] op;
    string text;
    for (int w = 0; w < 16; w++) memory[w] = '0;
    for (int line = 0; line < SCENARIO_LINES; line++) begin
      op = 0;
      text = SCENARIO[line];
      if ($sscanf(text, "%s %d %h", op, word, value) == 3 && op == "preset") memory[word] = value[15:0];
    end
    ready = 1'b0;
    mvalid = 1'b0;
    hit = 1'b0;
    match = '0;
    edge_number = 0;
    last_due = 0;
    answers = 0;
    waking = 0;
    last_valid = 1'b0;
    was_asleep = 1'b0;
  end

  always @(clk) begin : step
    logic [15:0] vector;
    int          due;
    edge_number++;

    // Acceptance
    if (ready && sreq && !rst) begin
      for (int w = 0; w < 16; w++) vector[w] = memory[w] == key;
      due = edge_number + LATENCY;
      if (due <= last_due) due = last_due + 1;
      if (last_valid && key[3:0] == last_nibble && due < last_due + 1 + SLOW_EXTRA) due = last_due + 1 + SLOW_EXTRA;
      last_due = due;
      last_nibble = key[3:0];
      last_valid = 1'b1;
      due_edge.push_back(due);
      due_vector.push_back(vector);
    end
    if (ready && we && clk && !rst) memory[waddr] = wdata;
    if (rst) begin
      due_edge.delete();
      due_vector.delete();
      last_valid = 1'b0;
    end

    // Strobe for the next edge
    mvalid <= #300 1'b0;
    if (due_edge.size() != 0 && due_edge[0] == edge_number + 1) begin
      void'(due_edge.pop_front());
      vector = due_vector.pop_front();
      answers++;
      if (answers == CORRUPT) vector[0] = ~vector[0];
      if (answers != DROP) begin
        mvalid <= #300 1'b1;
        match <= #300 vector;
        hit <= #300 |vector;
      end
      if (answers == EXTRA) begin
        due_edge.push_front(edge_number + 2);
        due_vector.push_front(16'h0000);
      end
    end

    // ready low in reset and sleep, back a few edges after sleep falls
    if (sleep) begin
      was_asleep = 1'b1;
      waking = WAKE_EDGES;
    end else if (waking > 0) begin
      waking--;
    end
    ready <= #300 !rst && !sleep && waking == 0;
  end

endmodule
