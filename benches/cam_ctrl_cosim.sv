// Controller wrapper for d_cosim
`timescale 1ns/10ps

module cam_ctrl_cosim #(
    parameter real PIN_DELAY = 0.0
) (
    input  wire        clk,
    input  wire        init,
    input  wire        sleep,
    input  wire        sreq,
    input  wire [15:0] key,
    input  wire        we,
    input  wire [3:0]  waddr,
    input  wire [15:0] wdata,
    output wire [3:0]  s1a,
    output wire        v1a,
    output wire [3:0]  s1b,
    output wire        v1b,
    output wire [11:0] s2a,
    output wire [11:0] s2b,
    output wire [15:0] wle,
    output wire        wen,
    output wire [15:0] wd,
    output wire        ready,
    output wire        idle
);

    // sg13g2_dfrbpq_1 CLK to Q, typ 1.20 V 25 C library, 0.1 ns clock slew, 1 to 5 fF load: 0.19 to 0.21 ns
    localparam real CLOCK_TO_Q = 0.2;

    wire [3:0]  s1a_now, s1b_now;
    wire        v1a_now, v1b_now;
    wire [11:0] s2a_now, s2b_now;
    wire [15:0] wle_now;
    wire        wen_now;
    wire [15:0] wd_now;
    wire        ready_now;
    wire        idle_now;

    cam_ctrl controller (
        .clk(clk),
        .init(init),
        .sleep(sleep),
        .sreq(sreq),
        .key(key),
        .we(we),
        .waddr(waddr),
        .wdata(wdata),
        .s1a(s1a_now),
        .v1a(v1a_now),
        .s1b(s1b_now),
        .v1b(v1b_now),
        .s2a(s2a_now),
        .s2b(s2b_now),
        .wle(wle_now),
        .wen(wen_now),
        .wd(wd_now),
        .ready(ready_now),
        .idle(idle_now)
    );

    // Delay every output by one flop's clock to output
    // The DDR select switches at the clock edge, so the register it leaves must hold past it.
    // PIN_DELAY of it is the co-simulation's output delay in the transistor benches.
    assign #(CLOCK_TO_Q - PIN_DELAY) s1a = s1a_now;
    assign #(CLOCK_TO_Q - PIN_DELAY) v1a = v1a_now;
    assign #(CLOCK_TO_Q - PIN_DELAY) s1b = s1b_now;
    assign #(CLOCK_TO_Q - PIN_DELAY) v1b = v1b_now;
    assign #(CLOCK_TO_Q - PIN_DELAY) s2a = s2a_now;
    assign #(CLOCK_TO_Q - PIN_DELAY) s2b = s2b_now;
    assign #(CLOCK_TO_Q - PIN_DELAY) wle = wle_now;
    assign #(CLOCK_TO_Q - PIN_DELAY) wen = wen_now;
    assign #(CLOCK_TO_Q - PIN_DELAY) wd = wd_now;
    assign #(CLOCK_TO_Q - PIN_DELAY) ready = ready_now;
    assign #(CLOCK_TO_Q - PIN_DELAY) idle = idle_now;

endmodule
