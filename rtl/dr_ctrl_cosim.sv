// dr_ctrl_cosim: controller top for ngspice d_cosim

// The shim steps Icarus in units of the finest precision, and reports a
// time reversal once ngspice retreats further than one unit after a
// rejected step. 100 ps absorbs those retreats and stays well inside a
// bridge delay.
`timescale 1ns/100ps

module dr_ctrl_cosim #(
    parameter int WAKE_CYCLES = 1
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic CE,
    input  logic WE,
    input  logic RET_REQ,
    input  logic VMAX_OK,
    input  logic VMAX_GOOD,
    output logic ENA,
    output logic WR,
    output logic RET,
    output logic RDY
);

    logic [6:0] pins;
    logic [6:0] levels = '0;

    // hold each input while its bridge reports X
    // An analog edge passes through X between the bridge's two thresholds,
    // and 0-X-1 is two rising edges to a flip-flop, so every flop would
    // clock twice. Holding the last level turns the band into hysteresis.
    assign pins = {CLK, RST_N, CE, WE, RET_REQ, VMAX_OK, VMAX_GOOD};

    always @(pins) begin
        for (int i = 0; i < 7; i++) begin
            if (pins[i] === 1'b0 || pins[i] === 1'b1)
                levels[i] = pins[i];
        end
    end

    dr_ctrl #(.WAKE_CYCLES(WAKE_CYCLES)) core (
        .CLK      (levels[6]),
        .RST_N    (levels[5]),
        .CE       (levels[4]),
        .WE       (levels[3]),
        .RET_REQ  (levels[2]),
        .VMAX_OK  (levels[1]),
        .VMAX_GOOD(levels[0]),
        .ENA,
        .WR,
        .RET,
        .RDY
    );

endmodule
