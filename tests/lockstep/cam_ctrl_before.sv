// Controller before the lean rebuild, the lockstep reference
// This is rtl/cam_ctrl.sv as it stood before the queue was stored once (commit f97ddec), with
// two switches: RP1 adds the key accepted at the head's launch edge to its slow-mode compare,
// and WRITE_RULE keeps an open word line and its bit lines through init. With both set it is
// the behaviour that the rebuilt controller must match edge for edge.
`timescale 1ns/10ps

module cam_ctrl_before #(
    parameter bit RP1 = 1'b0,
    parameter bit WRITE_RULE = 1'b0
) (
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

    // Define the edge state
    // shown[i] marks a key launched i + 1 edges ago and nibble[i] holds its low nibble.
    typedef struct packed {
        logic [3:0][15:0] queue;
        logic [2:0]       count;
        logic [3:0]       shown;
        logic [2:0][3:0]  nibble;
        logic [1:0]       hold;
        logic             pending;
        logic             busy;
        logic             idle;
    } state_t;

    typedef struct packed {
        state_t      state;
        logic        launch;
        logic [15:0] launch_key;
        logic        accept_write;
        logic        open_word;
        logic        rp1_event;
    } step_t;

    // Advance the state by one clock edge
    function automatic step_t advance(
        input state_t      now,
        input logic        rising,
        input logic        request,
        input logic [15:0] search_key,
        input logic        write,
        input logic        sleeping,
        input logic        word_line_set,
        input logic        bit_lines_driven
    );
        step_t next;
        logic  accept_search;
        logic  history_clear;
        logic  conflict;
        logic  pin_conflict;
        logic  slow;
        logic  writing;
        logic [63:0] queue;
        logic [11:0] nibble;
        logic [3:0]  shown;

        next = '0;
        queue = now.queue;
        nibble = now.nibble;
        shown = now.shown;
        next.state = now;
        accept_search = request & ~now.busy;
        next.accept_write = rising & write & ~now.busy;
        history_clear = ~|shown[2:0];

        // block a nibble still inside its word pipelines
        conflict = 1'b0;
        for (int i = 0; i < 3; i++)
            if (shown[i] && nibble[4*i +: 4] == queue[3:0])
                conflict = 1'b1;

        // the same check for a key loaded straight from the pins
        pin_conflict = 1'b0;
        for (int i = 0; i < 3; i++)
            if (shown[i] && nibble[4*i +: 4] == search_key[3:0])
                pin_conflict = 1'b1;

        // compare the head with the next three keys
        slow = 1'b0;
        for (int i = 1; i < 4; i++)
            if (i < now.count && queue[16*i +: 4] == queue[3:0])
                slow = 1'b1;

        // issue the head or count down the slow-mode gap
        if (now.count != 0 && now.hold == 0 && !conflict) begin
            next.launch = 1'b1;
            next.launch_key = queue[15:0];
            queue = {16'h0000, queue[63:16]};
            next.state.count = now.count - 3'd1;
            next.state.hold = slow ? 2'd3 : 2'd0;
        end else if (now.hold != 0) begin
            next.state.hold = now.hold - 2'd1;
        end

        // load straight from the pins when nothing is queued or scheduled, else enqueue
        if (accept_search) begin
            if (now.count == 0 && now.hold == 0 && !pin_conflict) begin
                next.launch = 1'b1;
                next.launch_key = search_key;
            end else begin
                for (int i = 0; i < 4; i++)
                    if (i == next.state.count)
                        queue[16*i +: 16] = search_key;
                next.state.count = next.state.count + 3'd1;
                if (RP1 && next.launch && search_key[3:0] == next.launch_key[3:0] && !slow) begin
                    next.state.hold = 2'd3;
                    next.rp1_event = 1'b1;
                end
            end
        end

        next.state.queue = queue;

        // shift the issue history
        next.state.shown = {shown[2:0], next.launch};
        next.state.nibble = {now.nibble[1:0], next.launch ? next.launch_key[3:0] : 4'h0};

        // open the word line once every earlier search has left the word pipelines
        if (next.accept_write)
            next.state.pending = 1'b1;
        if (!rising && now.pending && now.count == 0 && history_clear && !next.launch) begin
            next.open_word = 1'b1;
            next.state.pending = 1'b0;
        end

        // admit the next request only with a free slot
        next.state.busy = sleeping | next.state.pending | (next.state.count == 3'd4);

        // report drained once the last answer has left
        writing = rising ? word_line_set : (next.open_word | bit_lines_driven);
        next.state.idle = sleeping & (next.state.count == 0) & ~next.launch & ~|shown
                        & ~next.state.pending & ~writing;
        return next;
    endfunction

    // Store the state at both edges
    // Each edge stores the wanted state XOR the other edge's register, so the state is
    // rise_state ^ fall_state and only one term moves at any edge.
    state_t rise_state, fall_state, state;
    step_t  at_rise, at_fall;
    logic [15:0] key_a, key_b;
    logic [3:0]  write_addr;
    logic [15:0] write_data;

    assign state = rise_state ^ fall_state;
    assign at_rise = advance(state, 1'b1, sreq, key, we, sleep, |wle, wen);
    assign at_fall = advance(state, 1'b0, sreq, key, we, sleep, |wle, wen);

    always_ff @(posedge clk or posedge init)
        if (init)
            rise_state <= '0;
        else
            rise_state <= at_rise.state ^ fall_state;

    always_ff @(negedge clk or posedge init)
        if (init)
            fall_state <= '0;
        else
            fall_state <= at_fall.state ^ rise_state;

    // Launch phase b at rising edges
    always_ff @(posedge clk or posedge init)
        if (init) begin
            v1b <= 1'b0;
            key_b <= '0;
            s2b <= '0;
        end else begin
            v1b <= at_rise.launch;
            if (at_rise.launch)
                key_b <= at_rise.launch_key;
            s2b <= v1a ? key_a[15:4] : s2a;
        end

    // Launch phase a at falling edges
    always_ff @(negedge clk or posedge init)
        if (init) begin
            v1a <= 1'b0;
            key_a <= '0;
            s2a <= '0;
        end else begin
            v1a <= at_fall.launch;
            if (at_fall.launch)
                key_a <= at_fall.launch_key;
            s2a <= v1b ? key_b[15:4] : s2b;
        end

    // Capture the write and drive the bit lines
    // wen and wd move only at rising edges, one edge after wle was set, so the data
    // never changes while a word line is open.
    logic [15:0] wle_set, wd_word;
    logic        wen_set;
    always_ff @(posedge clk or posedge init)
        if (init) begin
            write_addr <= '0;
            write_data <= '0;
        end else if (at_rise.accept_write) begin
            write_addr <= waddr;
            write_data <= wdata;
        end

    // Set the word line one half cycle early
    always_ff @(negedge clk or posedge init)
        if (init)
            wle_set <= '0;
        else
            wle_set <= at_fall.open_word ? 16'h0001 << write_addr : 16'h0000;

    if (WRITE_RULE) begin : held
        // init clears a set word line only while the clock is low; wen and the word ignore it
        logic [15:0] wle_held;
        always_latch
            if (!clk)
                wle_held = init ? 16'h0000 : wle_set;
        always_ff @(posedge clk) begin
            wen_set <= |wle_held;
            if (|wle_held)
                wd_word <= write_data;
        end
        assign wle = wle_held;
        assign wen = wen_set;
        assign wd = wen_set ? wd_word : 16'h0000;
    end else begin : cleared
        always_ff @(posedge clk or posedge init)
            if (init) begin
                wen_set <= 1'b0;
                wd_word <= '0;
            end else begin
                wen_set <= |wle_set;
                if (|wle_set)
                    wd_word <= write_data;
            end
        assign wle = wle_set;
        assign wen = wen_set;
        assign wd = wd_word;
    end

    assign s1a = key_a[3:0];
    assign s1b = key_b[3:0];
    assign ready = ~state.busy & ~init;
    assign idle = state.idle;

endmodule
