// Stimulus, scoreboard and input controller in one co-simulation
`timescale 1ns/10ps

// PIN_DELAY_PS must equal the delay of the decks' d_cosim model. ngspice cuts a time step back
// to every output that the Verilog side makes inside it, and a cut step that then fails leaves
// the Verilog side ahead of ngspice ('time reversal'). An output delay at least as long as the
// decks' largest time step lets ngspice take every output without a cut.
module macro_bench #(
    parameter int PIN_DELAY_PS = 50
) (
    input  wire        clk,
    input  wire        ready,
    input  wire        mvalid,
    input  wire        hit,
    input  wire [15:0] match,
    input  wire        clkg,
    input  wire        init,
    input  wire        sleep_pin,
    output wire        rst,
    output wire        sleep,
    output wire        clk_run,
    output wire        clk_hold,
    output wire [3:0]  s1a,
    output wire        v1a,
    output wire [3:0]  s1b,
    output wire        v1b,
    output wire [11:0] s2a,
    output wire [11:0] s2b,
    output wire [15:0] wle,
    output wire        wen,
    output wire [15:0] wd,
    output wire        ready_c,
    output wire        idle
);

    // ngspice runs one Icarus simulation at a time, so the bench and the controller share it.
    wire        sreq, we;
    wire [15:0] key, wdata;
    wire [3:0]  waddr;

    cam_bench #(.PIN_DELAY_PS(PIN_DELAY_PS)) bench (
        .clk(clk), .ready(ready), .mvalid(mvalid), .hit(hit), .match(match), .idle(idle),
        .rst(rst), .sleep(sleep), .clk_run(clk_run), .clk_hold(clk_hold), .sreq(sreq), .key(key),
        .we(we), .waddr(waddr), .wdata(wdata)
    );

    cam_ctrl_cosim #(.PIN_DELAY(PIN_DELAY_PS / 1000.0)) control (
        .clk(clkg), .init(init), .sleep(sleep_pin), .sreq(sreq), .key(key), .we(we), .waddr(waddr),
        .wdata(wdata), .s1a(s1a), .v1a(v1a), .s1b(s1b), .v1b(v1b), .s2a(s2a), .s2b(s2b), .wle(wle),
        .wen(wen), .wd(wd), .ready(ready_c), .idle(idle)
    );

endmodule
