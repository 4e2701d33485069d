// Controller directed testbench
`timescale 1ps/1ps

module cam_ctrl_tb;

    localparam int HALF_PERIOD = 2500;
    localparam int CHECK_DELAY = 1000;
    localparam int DRIVE_DELAY = 1250;
    localparam int DEPTH = 1024;

    logic        clk = 1'b0;
    logic        init = 1'b0;
    logic        sleep = 1'b0;
    logic        sreq = 1'b0;
    logic [15:0] key = '0;
    logic        we = 1'b0;
    logic [3:0]  waddr = '0;
    logic [15:0] wdata = '0;
    logic [3:0]  s1a, s1b;
    logic        v1a, v1b;
    logic [11:0] s2a, s2b;
    logic [15:0] wle;
    logic        wen;
    logic [15:0] wd;
    logic        ready;
    logic        idle;

    cam_ctrl dut (.*);

    always #HALF_PERIOD clk = ~clk;

    // Count results
    int errors = 0;
    int x_bits = 0;
    int passed = 0;
    int failed = 0;
    int case_errors;
    string case_name;
    int edge_index = 0;
    int rise_time = -1;
    int fall_time = -1;
    int release_time = -1;

    task automatic fail(input string message);
        errors++;
        if (errors <= 30)
            $display("  FAIL at %0t ps (transition %0d): %s", $time, edge_index, message);
    endtask

    task automatic start_case(input string name);
        case_name = name;
        case_errors = errors;
        $display("case: %s", name);
    endtask

    task automatic end_case;
        if (errors == case_errors) begin
            passed++;
            $display("  pass");
        end else begin
            failed++;
            $display("  FAILED (%0d errors)", errors - case_errors);
        end
    endtask

    // Model the issue rules
    // Each accepted key gets the transition it must be shown in, derived from the
    // issue rules directly rather than from the controller's registers.
    logic [15:0] accepted_key [DEPTH];
    int          accepted_edge [DEPTH];
    int          show_at [DEPTH];
    bit          slow_after [DEPTH];
    int          accepted_count;
    int          issued_count;
    int          checked_count;

    logic [3:0]  write_addr [DEPTH];
    logic [15:0] write_data [DEPTH];
    int          write_edge [DEPTH];
    int          open_edge [DEPTH];
    int          write_count;
    bit          write_pending;

    bit          model_ready;
    bit          model_idle;
    int          max_queue;
    logic [11:0] sl2_expected;
    logic [15:0] wd_expected;
    int          dut_last_shown;

    function automatic int last_show();
        return issued_count == 0 ? -1000 : show_at[issued_count - 1];
    endfunction

    function automatic bit write_active(input int edge_number);
        if (write_count == 0 || write_pending)
            return write_pending;
        return edge_number < open_edge[write_count - 1] + 2;
    endfunction

    task automatic model_reset;
        accepted_count = 0;
        issued_count = 0;
        checked_count = 0;
        write_count = 0;
        write_pending = 1'b0;
        model_ready = 1'b1;
        model_idle = 1'b0;
        sl2_expected = '0;
        wd_expected = '0;
        dut_last_shown = -1000;
    endtask

    task automatic model_edge(input int e, input bit rising);
        bit launched;
        bit allowed;
        bit direct;
        int j;

        launched = 1'b0;

        // issue the oldest queued key when its rules allow
        if (issued_count < accepted_count && accepted_edge[issued_count] < e) begin
            j = issued_count;
            allowed = 1'b1;
            if (j > 0 && e + 1 < show_at[j - 1] + (slow_after[j - 1] ? 4 : 1))
                allowed = 1'b0;
            for (int i = 0; i < j; i++)
                if (accepted_key[i][3:0] == accepted_key[j][3:0] && e + 1 < show_at[i] + 4)
                    allowed = 1'b0;
            if (allowed) begin
                show_at[j] = e + 1;
                slow_after[j] = 1'b0;
                for (int i = j + 1; i <= j + 3 && i < accepted_count; i++)
                    if (accepted_edge[i] < e && accepted_key[i][3:0] == accepted_key[j][3:0])
                        slow_after[j] = 1'b1;
                issued_count++;
                launched = 1'b1;
            end
        end

        // accept a search
        if (sreq && model_ready) begin
            direct = issued_count == accepted_count;
            if (issued_count > 0 && e + 1 < show_at[issued_count - 1] + (slow_after[issued_count - 1] ? 4 : 1))
                direct = 1'b0;
            for (int i = 0; i < issued_count; i++)
                if (accepted_key[i][3:0] == key[3:0] && e + 1 < show_at[i] + 4)
                    direct = 1'b0;
            accepted_key[accepted_count] = key;
            accepted_edge[accepted_count] = e;
            accepted_count++;
            if (direct) begin
                show_at[issued_count] = e + 1;
                slow_after[issued_count] = 1'b0;
                issued_count++;
                launched = 1'b1;
            end else if (launched && key[3:0] == accepted_key[issued_count - 1][3:0]) begin
                // the head launched at this edge counts this key among its next three
                slow_after[issued_count - 1] = 1'b1;
            end
            if (accepted_count - issued_count > 4)
                fail("model queue holds more than four keys");
        end
        if (accepted_count - issued_count > max_queue)
            max_queue = accepted_count - issued_count;

        // accept a write, then open its word line once the searches ahead have left
        if (rising && we && model_ready) begin
            write_addr[write_count] = waddr;
            write_data[write_count] = wdata;
            write_edge[write_count] = e;
            open_edge[write_count] = -1000;
            write_count++;
            write_pending = 1'b1;
        end
        if (!rising && write_pending && issued_count == accepted_count && last_show() <= e - 3
                && !launched) begin
            open_edge[write_count - 1] = e + 1;
            write_pending = 1'b0;
        end

        model_ready = !sleep && !write_pending && accepted_count - issued_count < 4;
        model_idle = sleep && issued_count == accepted_count && last_show() <= e - 4
                     && !write_active(e);
    endtask

    always @(posedge clk or negedge clk) begin
        edge_index++;
        if (clk)
            rise_time = $time;
        else
            fall_time = $time;
        if (init)
            model_reset();
        else
            model_edge(edge_index, clk);
    end

    always @(posedge init)
        model_reset();

    // Check the outputs once a transition
    task automatic check_outputs(input int e);
        bit          shown;
        logic [3:0]  nibble;
        logic [11:0] upper;
        logic [15:0] wle_expected;
        bit          wen_expected;
        logic [68:0] outputs;

        outputs = {s1a, v1a, s1b, v1b, s2a, s2b, wle, wen, wd, ready, idle};
        if ($isunknown(outputs)) begin
            foreach (outputs[i])
                if ($isunknown(outputs[i]))
                    x_bits++;
            fail("unknown output bit");
        end

        if (init) begin
            if (ready || v1a || v1b || wle != 0 || wen)
                fail("outputs active during init");
            return;
        end

        // check SL1 against the model
        shown = clk ? v1a : v1b;
        nibble = clk ? s1a : s1b;
        upper = clk ? s2a : s2b;
        if (checked_count < issued_count && show_at[checked_count] < e) begin
            fail($sformatf("key %0d (%h) was due in transition %0d", checked_count,
                           accepted_key[checked_count], show_at[checked_count]));
            checked_count++;
        end

        // check SL2, one transition behind SL1 and held when idle
        if (upper != sl2_expected)
            fail($sformatf("SL2 shows %h, %h expected", upper, sl2_expected));

        if (checked_count < issued_count && show_at[checked_count] == e) begin
            if (!shown || nibble != accepted_key[checked_count][3:0])
                fail($sformatf("SL1 shows %b/%h, key %0d (%h) expected", shown, nibble,
                               checked_count, accepted_key[checked_count]));
            sl2_expected = accepted_key[checked_count][15:4];
            checked_count++;
        end else if (shown) begin
            fail($sformatf("SL1 shows %h with no key due", nibble));
        end

        // check the word line and bit lines
        wle_expected = '0;
        wen_expected = 1'b0;
        for (int w = 0; w < write_count; w++) begin
            if (open_edge[w] == e || open_edge[w] == e + 1)
                wle_expected = 16'h0001 << write_addr[w];
            if (open_edge[w] == e || open_edge[w] == e - 1) begin
                wen_expected = 1'b1;
                wd_expected = write_data[w];
            end
        end
        if (wle != wle_expected)
            fail($sformatf("wle %h, %h expected", wle, wle_expected));
        // wd is read only while wen drives the bit lines
        if (wen != wen_expected || wen_expected && wd != wd_expected)
            fail($sformatf("wen/wd %b/%h, %b/%h expected", wen, wd, wen_expected, wd_expected));

        // check from the pins alone that no search is near an open word line
        if (clk && wle != 0 && (shown || dut_last_shown > e - 4))
            fail($sformatf("word line open in transition %0d, key shown in %0d", e,
                           shown ? e : dut_last_shown));
        if (shown)
            dut_last_shown = e;

        if (ready !== model_ready)
            fail($sformatf("ready %b, %b expected", ready, model_ready));
        // idle leaves from the falling-edge bank and is read only while the clock is low
        if (!clk && idle !== model_idle)
            fail($sformatf("idle %b, %b expected", idle, model_idle));
    endtask

    always @(posedge clk or negedge clk) begin
        #CHECK_DELAY;
        check_outputs(edge_index);
    end

    // Check launch edges
    always @(s1a, v1a, s2a, wle)
        if (!init && $time != fall_time && $time > 0)
            fail("falling-edge output moved away from a falling edge");
    always @(s1b, v1b, s2b, wen, wd)
        if (!init && $time != rise_time && $time > 0)
            fail("rising-edge output moved away from a rising edge");
    always @(negedge init)
        release_time = $time;

    always @(ready, idle)
        if (!init && $time != rise_time && $time != fall_time && $time != release_time)
            fail("ready or idle moved away from a clock edge");

    // Drive requests
    int random_state = 32'h1234_5678;

    function automatic logic [15:0] next_random();
        random_state = random_state * 1103515245 + 12345;
        return random_state[30:15];
    endfunction

    task automatic next_drive;
        @(posedge clk or negedge clk);
        #DRIVE_DELAY;
    endtask

    task automatic wait_transitions(input int count);
        sreq = 1'b0;
        we = 1'b0;
        repeat (count) next_drive();
    endtask

    task automatic send(input logic [15:0] value);
        bit taken;
        sreq = 1'b1;
        key = value;
        do begin
            taken = ready;
            next_drive();
        end while (!taken);
        sreq = 1'b0;
    endtask

    task automatic send_stream(input logic [15:0] values [], input int gap);
        foreach (values[i]) begin
            send(values[i]);
            if (gap > 1)
                wait_transitions(gap - 1);
        end
    endtask

    task automatic align_rising;
        if (clk)
            next_drive();
    endtask

    task automatic write_word(input logic [3:0] address, input logic [15:0] value);
        bit taken;
        align_rising();
        we = 1'b1;
        waddr = address;
        wdata = value;
        do begin
            taken = ready;
            next_drive();
            if (!taken)
                next_drive();
        end while (!taken);
        we = 1'b0;
    endtask

    task automatic drain;
        int guard;
        guard = 0;
        sreq = 1'b0;
        we = 1'b0;
        while ((issued_count < accepted_count || write_pending || checked_count < issued_count
                || last_show() > edge_index - 6) && guard < 200) begin
            next_drive();
            guard++;
        end
        repeat (6) next_drive();
        if (checked_count != accepted_count)
            fail($sformatf("%0d keys accepted, %0d shown", accepted_count, checked_count));
    endtask

    // Drain from a rise of sleep behind a queue of one nibble and a write
    // Keys of nibble 6 are sent back to back after a launch key, then a key and a write are
    // presented for a rising edge with sleep raised in the transition before it, so both are
    // still accepted. The drain is the number of rising edges from sleep to idle, and the
    // clock must run that many cycles after sleep rises before it may stop low.
    localparam int DRAIN_BOUND = 12;
    int drain_worst = 0;
    bit drain_full_seen = 1'b0;

    task automatic measure_drain(input bit start_rising, input bit launch_same, input int keys_before);
        int queued;
        int rises;
        int guard;
        bit pending_write;
        logic [15:0] value;

        // start at the chosen edge
        if (clk == start_rising)
            next_drive();
        send(launch_same ? 16'hC006 : 16'hC00B);
        for (int i = 0; i < keys_before; i++)
            send({12'(16'h100 + i * 16'h111), 4'h6});
        if (clk)
            send(16'hD806);

        // a key and a write at the rising edge, sleep raised just before it
        sreq = 1'b1;
        key = 16'hE906;
        we = 1'b1;
        waddr = 4'd6;
        wdata = 16'h6A6A;
        sleep = 1'b1;
        next_drive();
        sreq = 1'b0;
        we = 1'b0;
        queued = accepted_count - issued_count;
        pending_write = write_pending;

        // count rising edges until idle
        rises = clk ? 1 : 0;
        guard = 0;
        while (!idle && guard < 100) begin
            next_drive();
            if (clk)
                rises++;
            guard++;
        end
        if (!idle)
            fail("idle never rose");
        if (checked_count != accepted_count || write_pending || write_active(edge_index))
            fail("idle before the work drained");
        $display("  launch key %0s, start %0s, %0d keys: %0d queued, write %0s, idle after %0d rising edges",
                 launch_same ? "nibble 6" : "nibble B", start_rising ? "rising" : "falling", keys_before,
                 queued, pending_write ? "pending" : "none", rises);
        if (queued == 4 && pending_write)
            drain_full_seen = 1'b1;
        if (rises > drain_worst)
            drain_worst = rises;

        // wake and empty the pipelines
        sleep = 1'b0;
        drain();
    endtask

    // Run the directed cases
    initial begin
        logic [15:0] keys [];
        logic [15:0] value;
        logic [15:0] earlier;
        int first;
        int count_before;
        bit saw_full;
        int guard;

        max_queue = 0;
        model_reset();
        #1 init = 1'b1;

        start_case("reset clears every output");
        repeat (4) next_drive();
        if ($isunknown({s1a, v1a, s1b, v1b, s2a, s2b, wle, wen, wd, ready, idle}))
            fail("unknown output during init");
        if (ready)
            fail("ready during init");
        @(posedge clk);
        #100 init = 1'b0;
        #1;
        if (ready !== 1'b1)
            fail("ready did not rise at the release of init");
        #(DRIVE_DELAY - 101);
        end_case();

        start_case("direct load after init");
        first = accepted_count;
        send(16'h1234);
        drain();
        if (show_at[first] != accepted_edge[first] + 1)
            fail("first key not shown in the transition after its acceptance");
        end_case();

        start_case("fast keys back to back");
        first = accepted_count;
        keys = '{16'hA010, 16'hA021, 16'hA032, 16'hA043, 16'hA054, 16'hA065, 16'hA076,
                 16'hA087, 16'hA098};
        send_stream(keys, 1);
        drain();
        for (int j = first + 2; j < accepted_count; j++)
            if (show_at[j] != show_at[j - 1] + 1)
                fail($sformatf("key %0d not shown right after key %0d", j, j - 1));
        end_case();

        start_case("repeated nibble selects slow mode");
        first = accepted_count;
        keys = '{16'h1115, 16'h2225, 16'h3335, 16'h4447, 16'h5558, 16'h6665, 16'h7777,
                 16'h8881, 16'h9992, 16'hAAA3, 16'hBBB4};
        send_stream(keys, 1);
        drain();
        if (show_at[first + 1] != show_at[first] + 4 || show_at[first + 2] != show_at[first + 1] + 4)
            fail("repeated nibble reused before four transitions");
        if (show_at[first + 3] != show_at[first + 2] + 4 || show_at[first + 4] != show_at[first + 3] + 4)
            fail("head matching the third key behind it did not hold four transitions");
        if (show_at[first + 5] != show_at[first + 4] + 1)
            fail("distinct keys after slow mode not back to back");
        end_case();

        for (int gap = 1; gap <= 6; gap++) begin
            start_case($sformatf("request gap of %0d transitions", gap));
            keys = new[10];
            foreach (keys[i]) begin
                value = next_random();
                if (i == 3 || i == 7) begin
                    earlier = keys[i == 3 ? 2 : 4];
                    value[3:0] = earlier[3:0];
                end
                keys[i] = value;
            end
            send_stream(keys, gap);
            drain();
            end_case();
        end

        start_case("full queue with requests at every edge");
        first = accepted_count;
        keys = new[14];
        foreach (keys[i])
            keys[i] = {12'(i * 293 + 7), 4'h3};
        max_queue = 0;
        saw_full = 1'b0;
        fork
            send_stream(keys, 1);
            begin
                guard = 0;
                while (guard < 80) begin
                    next_drive();
                    if (accepted_count - issued_count == 4 && !ready)
                        saw_full = 1'b1;
                    guard++;
                end
            end
        join
        drain();
        if (max_queue != 4 || !saw_full)
            fail($sformatf("queue peaked at %0d without ready falling", max_queue));
        for (int j = first + 1; j < accepted_count; j++)
            if (show_at[j] != show_at[j - 1] + 4)
                fail($sformatf("key %0d of one nibble not four transitions after the last", j));
        end_case();

        start_case("search and write at the same edge");
        first = accepted_count;
        count_before = write_count;
        align_rising();
        sreq = 1'b1;
        key = 16'h0F0C;
        we = 1'b1;
        waddr = 4'd5;
        wdata = 16'hC3A5;
        if (!ready)
            fail("not ready before the combined request");
        next_drive();
        sreq = 1'b0;
        we = 1'b0;
        drain();
        if (accepted_edge[first] != write_edge[count_before])
            fail("search and write not accepted at one edge");
        if (open_edge[count_before] < show_at[first] + 4)
            fail("word line opened before the search left the word pipelines");
        end_case();

        start_case("write behind slow keys");
        first = accepted_count;
        count_before = write_count;
        keys = '{16'h0126, 16'h0136, 16'h0146, 16'h0156};
        send_stream(keys, 1);
        write_word(4'd9, 16'h9999);
        write_word(4'd10, 16'hAAAA);
        drain();
        if (open_edge[count_before] < show_at[accepted_count - 1] + 4)
            fail("word line opened before the slow keys left the word pipelines");
        if (write_count != count_before + 2)
            fail("second write lost or doubled");
        end_case();

        start_case("two writes back to back");
        count_before = write_count;
        write_word(4'd12, 16'h5A3C);
        write_word(4'd13, 16'hA5C3);
        drain();
        if (open_edge[count_before + 1] != open_edge[count_before] + 2)
            fail("back-to-back word lines not in consecutive cycles");
        end_case();

        start_case("sleep drains then raises idle");
        first = accepted_count;
        keys = '{16'h1001, 16'h2001, 16'h3001};
        send_stream(keys, 1);
        write_word(4'd3, 16'h0303);
        count_before = accepted_count;
        sleep = 1'b1;
        sreq = 1'b1;
        key = 16'hDEAD;
        guard = 0;
        while (!idle && guard < 60) begin
            next_drive();
            guard++;
        end
        sreq = 1'b0;
        if (!idle)
            fail("idle never rose");
        if (accepted_count != count_before)
            fail("search accepted during sleep");
        if (checked_count != accepted_count || write_pending)
            fail("idle before the work drained");
        repeat (4) next_drive();
        if (ready || !idle)
            fail("ready or idle changed while asleep");
        sleep = 1'b0;
        next_drive();
        if (!ready)
            fail("ready did not return after sleep fell");
        if (clk)
            next_drive();
        if (idle)
            fail("idle still high at the falling edge after sleep fell");
        first = accepted_count;
        send(16'h4444);
        drain();
        if (show_at[first] != accepted_edge[first] + 1)
            fail("key after sleep not loaded directly");
        end_case();

        start_case("sleep released before idle");
        first = accepted_count;
        keys = '{16'h1007, 16'h2007, 16'h3007, 16'h4007};
        send_stream(keys, 1);
        sleep = 1'b1;
        wait_transitions(3);
        if (ready || idle)
            fail("ready or idle wrong during the sleep request");
        sleep = 1'b0;
        keys = '{16'h5008, 16'h6009, 16'h700A};
        send_stream(keys, 1);
        drain();
        end_case();

        start_case("worst drain from sleep to idle");
        for (int start = 0; start < 2; start++)
            for (int same = 0; same < 2; same++)
                for (int count = 2; count <= 6; count++)
                    measure_drain(start, same, count);
        $display("drain_cycles = %0d", drain_worst);
        if (!drain_full_seen)
            fail("no run reached a full queue with a write pending");
        if (drain_worst > DRAIN_BOUND)
            fail($sformatf("drain of %0d cycles exceeds the bound of %0d", drain_worst, DRAIN_BOUND));
        end_case();

        start_case("init clears queue, launch registers and pending write");
        keys = '{16'h100E, 16'h200E, 16'h300E, 16'h400E};
        send_stream(keys, 1);
        write_word(4'd7, 16'h7777);
        init = 1'b1;
        sreq = 1'b1;
        key = 16'hBEEF;
        we = 1'b1;
        repeat (3) next_drive();
        if (ready || v1a || v1b || wle != 0 || wen || s2a != 0 || s2b != 0)
            fail("init left an output active");
        @(negedge clk);
        #100 init = 1'b0;
        sreq = 1'b0;
        we = 1'b0;
        #(DRIVE_DELAY - 100);
        repeat (8) next_drive();
        first = accepted_count;
        send(16'h5A5A);
        drain();
        if (first != 0 || show_at[0] != accepted_edge[0] + 1)
            fail("queue not empty after init");
        end_case();

        start_case("no unknown output after init");
        if (x_bits != 0)
            fail($sformatf("%0d unknown output bits seen", x_bits));
        end_case();

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "controller test failed");
        $finish;
    end

    initial begin
        #5_000_000;
        $display("timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "controller test timed out");
    end

endmodule
