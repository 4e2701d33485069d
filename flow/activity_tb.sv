// Controller activity at full search rate and idle
`timescale 1ps/1ps

module activity_tb;

    localparam int HALF_PERIOD = 2500;
    localparam int DRIVE_DELAY = 1250;
    localparam int WARM_EDGES = 20;
    localparam int DUMP_EDGES = 400;

    logic        clk = 1'b0;
    logic        init = 1'b1;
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

    int random_state = 32'h2468_ACE1;
    logic [3:0] recent [3];
    int refused = 0;
    int shown = 0;

    function automatic logic [15:0] next_random();
        random_state = random_state * 1103515245 + 12345;
        return random_state[30:15];
    endfunction

    // Pick a key whose nibble differs from the last three, so every key issues at once
    function automatic logic [15:0] fast_key();
        logic [15:0] value;
        do
            value = next_random();
        while (value[3:0] == recent[0] || value[3:0] == recent[1] || value[3:0] == recent[2]);
        recent[2] = recent[1];
        recent[1] = recent[0];
        recent[0] = value[3:0];
        return value;
    endfunction

    always @(posedge clk or negedge clk)
        if (!init) begin
            if (sreq && !ready)
                refused++;
            if (clk ? v1b : v1a)
                shown++;
        end

    // Present a new key at every edge, or nothing with the clock running
    logic requests = 1'b1;

    task automatic drive_edges(input int count);
        repeat (count) begin
            @(posedge clk or negedge clk);
            #DRIVE_DELAY;
            sreq = requests;
            key = requests ? fast_key() : key;
        end
    endtask

    initial begin
        string dump_file;
        if (!$value$plusargs("vcd=%s", dump_file))
            dump_file = "activity.vcd";
        if ($test$plusargs("idle"))
            requests = 1'b0;
        recent = '{4'hF, 4'hF, 4'hF};
        #(3 * HALF_PERIOD + 100) init = 1'b0;

        // warm up
        $display("activity: %0d edges of warm-up", WARM_EDGES);
        drive_edges(WARM_EDGES);

        // record one new key at every edge
        $display("activity: %0d edges into %s", DUMP_EDGES, dump_file);
        $dumpfile(dump_file);
        $dumpvars(0, dut);
        drive_edges(DUMP_EDGES);
        $dumpoff;

        $display("activity: %0d keys shown, %0d requests refused", shown, refused);
        if (requests && (refused != 0 || shown < DUMP_EDGES))
            $fatal(1, "activity: fewer keys shown than edges, so the rate is below one key an edge");
        if (!requests && shown != 0)
            $fatal(1, "activity: keys shown with no request");
        $finish;
    end

endmodule
