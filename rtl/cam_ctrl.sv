// CAM input controller
`timescale 1ns/10ps

module cam_ctrl (
    input  logic        clk,
    input  logic        init,
    input  logic        sleep,
    input  logic        sreq,
    input  logic [15:0] key,
    input  logic        we,
    input  logic [3:0]  waddr,
    input  logic [15:0] wdata,
    output logic [3:0]  s1a,
    output logic        v1a,
    output logic [3:0]  s1b,
    output logic        v1b,
    output logic [11:0] s2a,
    output logic [11:0] s2b,
    output logic [15:0] wle,
    output logic        wen,
    output logic [15:0] wd,
    output logic        ready,
    output logic        idle
);

    // Control state
    // The rising-edge bank holds the state after each rising edge and the falling-edge bank the state
    // after each falling edge, so each edge decides from the other bank with no decode. ready also
    // leaves as the XOR of a rising and a falling register, so it changes once an edge. idle leaves
    // from the falling-edge bank, because the core reads it only while the clock is low.
    typedef struct packed {
        logic [2:0] count;
        logic [1:0] head;
        logic [1:0] tail;
        logic [1:0] hold;
        logic       pending;
        logic       busy;
        logic       idle;
    } control_t;

    // A launch made some edges ago
    typedef struct packed {
        logic       valid;
        logic [3:0] nibble;
    } launched_t;

    // A key enqueued some edges ago, with its conflicts against the launches before it
    // near: it may not launch at the next edge; nearest: nor at the edge after.
    typedef struct packed {
        logic entered;
        logic near;
        logic nearest;
    } entry_t;

    // The slot a launch came from, or the capture register
    typedef struct packed {
        logic       capture;
        logic [1:0] slot;
    } source_t;

    typedef struct packed {
        control_t   control;
        logic       launch;
        logic       load;
        logic       straight;
        logic [3:0] nibble;
        source_t    source;
        logic       accept;
        logic       enqueue;
        entry_t     entry;
        logic [1:0] pin_slot;
        logic [1:0] capture_slot;
        logic       accept_write;
        logic       open_word;
        logic       active;
    } step_t;

    // Decide one clock edge
    // Every key in slot j carries same[d - 1], set when it was accepted: its low nibble equals
    // that of the key in slot j - d. The slots form a ring in queue order, so that is the key d
    // places ahead, wherever the head is, and a flag whose slot held no key then is never read. A
    // head whose follower holds such a flag runs in slow mode. A key accepted at the edge where
    // the head launches is compared with it too, so the head sees its third follower.
    function automatic step_t decide(
        input logic            rising,
        input control_t        now,
        input launched_t [3:0] last,
        input entry_t          entry_1,
        input entry_t          entry_2,
        input logic            capture_queued,
        input logic [3:0][3:0] slot_nibble,
        input logic [3:0][2:0] slot_same,
        input logic [3:0]      slot_equal,
        input logic [3:0]      capture_nibble,
        input logic [3:0]      capture_seen,
        input logic            capture_equal,
        input logic            request,
        input logic [3:0]      pin_nibble,
        input logic            write,
        input logic            sleeping,
        input logic            word_line_set,
        input logic            bit_lines_driven
    );
        step_t           next;
        logic [2:0][2:0] same_at;
        logic [1:0]      index;
        logic            head_equal, slow, late, conflict, pin_conflict, launch_queued, writing, history, empty;
        logic [2:0]      kept, grown;

        next = '0;
        next.control = now;

        // flags of the followers by their place behind the head, the captured key last at a rising edge
        for (int p = 1; p < 4; p++) begin
            index = now.head + 2'(p);
            same_at[p - 1] = slot_same[index];
            if (capture_queued && now.count == 3'(p + 1))
                same_at[p - 1] = {3{capture_seen[now.head]}};
        end

        // compare the pin key with the head and with the last launches
        head_equal = capture_queued && now.count == 3'd1 ? capture_equal : slot_equal[now.head];
        next.entry.near = last[0].valid && pin_nibble == last[0].nibble
                       || last[1].valid && pin_nibble == last[1].nibble;
        next.entry.nearest = last[0].valid && pin_nibble == last[0].nibble;
        pin_conflict = next.entry.near || last[2].valid && pin_nibble == last[2].nibble;

        // launch the head unless a slow-mode gap runs or its nibble is still in the pipelines
        conflict = now.count == 3'd1 && entry_1.entered && entry_1.near
                || now.count == 3'd1 + 3'(entry_1.entered) && entry_2.entered && entry_2.nearest;
        launch_queued = now.count != 0 && now.hold == 0 && !conflict;
        slow = now.count > 3'd1 && same_at[0][0] || now.count > 3'd2 && same_at[1][1]
            || now.count > 3'd3 && same_at[2][2];

        // accept the pin key, loading it straight when nothing is queued or scheduled
        // With the queue empty the pin key goes to the launch register whatever its nibble, and
        // only its valid bit and the queue count wait for the compare with the last launches.
        empty = now.count == 0 && now.hold == 0;
        next.accept = request && !now.busy;
        next.straight = next.accept && empty && !pin_conflict;
        next.enqueue = next.accept && !next.straight;
        late = next.accept && now.count != 0 && head_equal;

        next.launch = launch_queued || next.straight;
        next.load = launch_queued || empty && next.accept;
        next.nibble = empty ? pin_nibble
                    : capture_queued && now.count == 3'd1 ? capture_nibble : slot_nibble[now.head];
        next.source = !rising && empty ? 3'b100 : {capture_queued && now.count == 3'd1, now.head};
        next.pin_slot = now.tail;
        next.capture_slot = now.tail - 2'd1;
        next.entry.entered = next.enqueue;

        // count the queue and the slow-mode gap
        kept = now.count - 3'(launch_queued);
        grown = kept + 3'(next.accept);
        next.control.count = next.enqueue ? grown : kept;
        next.control.head = now.head + 2'(launch_queued);
        next.control.tail = now.tail + 2'(next.enqueue);
        if (launch_queued)
            next.control.hold = slow || late ? 2'd3 : 2'd0;
        else if (now.hold != 0)
            next.control.hold = now.hold - 2'd1;

        // open the word line once every earlier search has left the word pipelines
        history = last[0].valid || last[1].valid || last[2].valid;
        next.accept_write = rising && write && !now.busy;
        next.open_word = !rising && now.pending && now.count == 0 && !history;
        next.control.pending = now.pending && !next.open_word || next.accept_write;

        // admit the next request only with a free slot, and report drained once the last answer has left
        // An accepted key is queued or launched, so neither needs its compare with the last launches
        next.control.busy = sleeping || next.control.pending || kept == 3'd4 || next.accept && grown == 3'd4;
        writing = rising ? word_line_set : next.open_word || bit_lines_driven;
        next.control.idle = sleeping && !next.accept && kept == 0 && !launch_queued && !history && !last[3].valid
                         && !next.control.pending && !writing;

        // clock the control banks only while something can change
        next.active = request || write || now.count != 0 || now.hold != 0 || history || last[3].valid
                   || now.pending || word_line_set || bit_lines_driven
                   || sleeping != now.busy || sleeping != now.idle;
        return next;
    endfunction

    // Registers
    control_t        rise_control, fall_control;
    logic            rise_out, fall_out;
    logic [3:0][15:0] slot_key;
    logic [3:0][3:0] slot_nibble;
    logic [3:0][2:0] slot_same;
    logic [15:0]     capture_key;
    logic [3:0]      capture_seen;
    entry_t          entry_rise, entry_fall;
    logic [3:0]      nibble_a, nibble_b, old_nibble_a, old_nibble_b;
    logic            old_v1a, old_v1b;
    source_t         source_a, source_b;
    logic [3:0]      write_address, line_address;
    logic [15:0]     write_data, write_word;
    logic            open_word, line_open;
    step_t           at_rise, at_fall;
    launched_t [3:0] last_rise, last_fall;

    // Clear every control register with one inverter, since the kit's flip-flops clear on a low
    logic clear_n;
    assign clear_n = !init;
    for (genvar j = 0; j < 4; j++) begin : nibbles
        assign slot_nibble[j] = slot_key[j][3:0];
    end

    // Launches one to four edges back, as each edge sees them
    assign last_rise = {old_v1b, 4'h0, old_v1a, old_nibble_a, v1b, nibble_b, v1a, nibble_a};
    assign last_fall = {old_v1a, 4'h0, old_v1b, old_nibble_b, v1a, nibble_a, v1b, nibble_b};

    // The pin nibble against every slot and the capture register, shared by both edges
    logic [3:0] slot_equal;
    logic       capture_equal;
    for (genvar j = 0; j < 4; j++) begin : equal
        assign slot_equal[j] = key[3:0] == slot_nibble[j];
    end
    assign capture_equal = key[3:0] == capture_key[3:0];

    assign at_rise = decide(1'b1, fall_control, last_rise, entry_fall, entry_rise, entry_fall.entered, slot_nibble,
                            slot_same, slot_equal, capture_key[3:0], capture_seen, capture_equal, sreq, key[3:0],
                            we, sleep, line_open, wen);
    assign at_fall = decide(1'b0, rise_control, last_fall, entry_rise, entry_fall, 1'b0, slot_nibble,
                            slot_same, slot_equal, capture_key[3:0], capture_seen, capture_equal, sreq, key[3:0],
                            we, sleep, line_open, wen);

    // Upper bits of the last launch of each phase, for SL2
    function automatic logic [11:0] upper(input source_t source, input logic [3:0][15:0] keys,
                                          input logic [15:0] captured_key);
        logic [1:0]  slot;
        logic [15:0] word;
        slot = source.slot;
        word = source.capture ? captured_key : keys[slot];
        return word[15:4];
    endfunction

    logic [11:0] upper_a, upper_b;
    assign upper_a = upper(source_a, slot_key, capture_key);
    assign upper_b = upper(source_b, slot_key, capture_key);

    // Gated clocks
    logic clock_rise, clock_fall, clock_capture, clock_write, clock_line, clock_word, clock_low;
    logic [3:0] slot_pin, slot_capture;

    // A bank left behind by the other one is clocked once more to catch up. Every field but busy
    // and idle changes only with the queue, the gap, the launch history or a write, which keep
    // both banks active, so only those two are compared.
    logic banks_differ;
    assign banks_differ = rise_control.busy != fall_control.busy || rise_control.idle != fall_control.idle;
    cam_gate_rise gate_rise (.clk(clk), .enable(at_rise.active || banks_differ), .gated(clock_rise));
    cam_gate_fall gate_fall (.clk(clk), .enable(at_fall.active || banks_differ), .gated(clock_fall));
    cam_gate_fall gate_capture (.clk(clk), .enable(at_fall.accept), .gated(clock_capture));
    cam_gate_rise gate_write (.clk(clk), .enable(at_rise.accept_write), .gated(clock_write));
    cam_gate_fall gate_line (.clk(clk), .enable(at_fall.open_word), .gated(clock_line));
    cam_gate_rise gate_word (.clk(clk), .enable(line_open), .gated(clock_word));
    assign clock_low = !clk;

    // Control, history and entry flags at rising edges
    always_ff @(posedge clock_rise or negedge clear_n)
        if (!clear_n) begin
            rise_control <= '0;
            rise_out <= '0;
            v1b <= 1'b0;
            old_v1b <= 1'b0;
            old_nibble_b <= '0;
            entry_rise <= '0;
            s2b <= '0;
        end else begin
            rise_control <= at_rise.control;
            rise_out <= at_rise.control.busy ^ fall_out;
            v1b <= at_rise.launch;
            old_v1b <= v1b;
            old_nibble_b <= nibble_b;
            entry_rise <= at_rise.entry;
            s2b <= v1a ? upper_a : s2a;
        end

    // The same at falling edges
    always_ff @(posedge clock_fall or negedge clear_n)
        if (!clear_n) begin
            fall_control <= '0;
            fall_out <= '0;
            v1a <= 1'b0;
            old_v1a <= 1'b0;
            old_nibble_a <= '0;
            entry_fall <= '0;
            s2a <= '0;
        end else begin
            fall_control <= at_fall.control;
            fall_out <= at_fall.control.busy ^ rise_out;
            v1a <= at_fall.launch;
            old_v1a <= v1a;
            old_nibble_a <= nibble_a;
            entry_fall <= at_fall.entry;
            s2a <= v1b ? upper_b : s2b;
        end

    // Launch phase b at rising edges and phase a at falling edges
    // Only the nibble is launched. The upper bits stay in their slot or in the capture register,
    // which a key loaded straight from the pins is written to as well, until SL2 takes them at the
    // next edge. These registers sit in the control banks, because the launch decision comes too
    // late in the transition for a clock gate's enable.
    always_ff @(posedge clock_rise or negedge clear_n)
        if (!clear_n) begin
            nibble_b <= '0;
            source_b <= '0;
        end else if (at_rise.load) begin
            nibble_b <= at_rise.nibble;
            source_b <= at_rise.source;
        end

    always_ff @(posedge clock_fall or negedge clear_n)
        if (!clear_n) begin
            nibble_a <= '0;
            source_a <= '0;
        end else if (at_fall.load) begin
            nibble_a <= at_fall.nibble;
            source_a <= at_fall.source;
        end

    // Write each slot only when a key lands in it
    // A key's flags compare it with the slots behind it in the ring, so their wiring is fixed. The
    // slots are four named instances, so that their gated clocks have plain names for the tree.
    logic [3:0][2:0] pin_same, capture_same;
    for (genvar j = 0; j < 4; j++) begin : flags
        assign slot_pin[j] = at_rise.accept && at_rise.pin_slot == 2'(j);
        assign slot_capture[j] = entry_fall.entered && at_rise.capture_slot == 2'(j);
        assign pin_same[j] = {slot_equal[(j + 1) % 4], slot_equal[(j + 2) % 4],
                              entry_fall.entered ? capture_equal : slot_equal[(j + 3) % 4]};
        assign capture_same[j] = {capture_seen[(j + 1) % 4], capture_seen[(j + 2) % 4], capture_seen[(j + 3) % 4]};
    end

    cam_slot slot_0 (.clk, .clear_n, .from_pin(slot_pin[0]), .from_capture(slot_capture[0]), .key,
                     .pin_same(pin_same[0]), .capture_key, .capture_same(capture_same[0]),
                     .stored(slot_key[0]), .same(slot_same[0]));
    cam_slot slot_1 (.clk, .clear_n, .from_pin(slot_pin[1]), .from_capture(slot_capture[1]), .key,
                     .pin_same(pin_same[1]), .capture_key, .capture_same(capture_same[1]),
                     .stored(slot_key[1]), .same(slot_same[1]));
    cam_slot slot_2 (.clk, .clear_n, .from_pin(slot_pin[2]), .from_capture(slot_capture[2]), .key,
                     .pin_same(pin_same[2]), .capture_key, .capture_same(capture_same[2]),
                     .stored(slot_key[2]), .same(slot_same[2]));
    cam_slot slot_3 (.clk, .clear_n, .from_pin(slot_pin[3]), .from_capture(slot_capture[3]), .key,
                     .pin_same(pin_same[3]), .capture_key, .capture_same(capture_same[3]),
                     .stored(slot_key[3]), .same(slot_same[3]));

    // Hold a key accepted at a falling edge until the next rising edge
    // Every key ahead of it sits in a slot then, so it is compared with each slot by number.
    always_ff @(posedge clock_capture or negedge clear_n)
        if (!clear_n) begin
            capture_key <= '0;
            capture_seen <= '0;
        end else begin
            capture_key <= key;
            capture_seen <= slot_equal;
        end

    // Take an accepted write
    always_ff @(posedge clock_write or negedge clear_n)
        if (!clear_n) begin
            write_address <= '0;
            write_data <= '0;
        end else begin
            write_address <= waddr;
            write_data <= wdata;
        end

    // Set the word line at the falling edge
    always_ff @(posedge clock_line)
        line_address <= write_address;

    // Take the word at the rising edge that opens its line
    // The next write's data can arrive at that edge, and the bit lines must not move again before
    // the next rising edge, long after the line has closed.
    always_ff @(posedge clock_word)
        write_word <= write_data;

    always_ff @(posedge clock_low or negedge clear_n)
        if (!clear_n)
            open_word <= 1'b0;
        else
            open_word <= at_fall.open_word;

    // Keep the open word line through the clock-high phase
    // init may clear the open bit only while the clock is low, so a reset never cuts a word
    // line short: a write is dropped before its word line opens or finishes.
    cam_latch_low word_line_latch (.clk(clk), .d(open_word && !init), .q(line_open));

    // Drive the bit lines from the rising edge that opens the word line to the next one
    // wen is not cleared by init, so the lines stay driven until the word line has closed.
    always_ff @(posedge clk)
        wen <= line_open;

    assign wle = line_open ? 16'h0001 << line_address : 16'h0000;
    assign wd = wen ? write_word : 16'h0000;
    assign s1a = nibble_a;
    assign s1b = nibble_b;
    assign ready = !(rise_out ^ fall_out) && !init;
    assign idle = fall_control.idle;

endmodule


// One queue slot, clocked only when a key lands in it
module cam_slot (
    input  logic        clk,
    input  logic        clear_n,
    input  logic        from_pin,
    input  logic        from_capture,
    input  logic [15:0] key,
    input  logic [2:0]  pin_same,
    input  logic [15:0] capture_key,
    input  logic [2:0]  capture_same,
    output logic [15:0] stored,
    output logic [2:0]  same
);
    logic gated;

    cam_gate_rise gate (.clk(clk), .enable(from_pin || from_capture), .gated(gated));

    always_ff @(posedge gated or negedge clear_n)
        if (!clear_n) begin
            stored <= '0;
            same <= '0;
        end else if (from_pin) begin
            stored <= key;
            same <= pin_same;
        end else begin
            stored <= capture_key;
            same <= capture_same;
        end
endmodule


// Clock gate for rising-edge registers
module cam_gate_rise (
    input  logic clk,
    input  logic enable,
    output logic gated
);
`ifdef CAM_KIT_CELLS
    sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic enabled;
    always_latch
        if (!clk)
            enabled = enable;
    assign gated = clk && enabled;
`endif
endmodule


// Clock gate for falling-edge registers
// The gated clock rises at the falling edges of clk, so its registers need no inverter each. The
// enable is latched while clk is high.
module cam_gate_fall (
    input  logic clk,
    input  logic enable,
    output logic gated
);
`ifdef CAM_KIT_CELLS
    logic clock_n;
    sg13g2_inv_1 invert (.A(clk), .Y(clock_n));
    sg13g2_lgcp_1 gate (.CLK(clock_n), .GATE(enable), .GCLK(gated));
`else
    logic enabled;
    always_latch
        if (clk)
            enabled = enable;
    assign gated = !clk && enabled;
`endif
endmodule


// Latch open while the clock is low
module cam_latch_low (
    input  logic clk,
    input  logic d,
    output logic q
);
`ifdef CAM_KIT_CELLS
    sg13g2_dllrq_1 latch (.D(d), .GATE_N(clk), .RESET_B(1'b1), .Q(q));
`else
    always_latch
        if (!clk)
            q = d;
`endif
endmodule
