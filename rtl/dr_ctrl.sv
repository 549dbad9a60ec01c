// dr_ctrl: macro mode controller

`timescale 1ns/100ps

module dr_ctrl #(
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

    localparam int COUNT_BITS = (WAKE_CYCLES > 1) ? $clog2(WAKE_CYCLES) : 1;
    localparam logic [COUNT_BITS-1:0] LAST_WAKE = COUNT_BITS'(WAKE_CYCLES - 1);

    typedef enum logic [1:0] {
        RESET     = 2'd0,
        WAKE      = 2'd1,
        READY     = 2'd2,
        RETENTION = 2'd3
    } state_t;

    state_t                state;
    state_t                state_next;
    logic [COUNT_BITS-1:0] wake_count;
    logic                  vmax_meta;
    logic                  vmax_seen;
    logic                  ready_rise;
    logic                  ready_fall;
    logic                  write_toggle_rise;
    logic                  write_toggle_fall;
    logic                  write_cycle;

    // synchronise the VMAX-present flag
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            vmax_meta <= 1'b0;
            vmax_seen <= 1'b0;
        end else begin
            // both flags: VMAX_OK says VMAX is above VDD, VMAX_GOOD from
            // the chip's supply monitor says it is inside 1.14 to 1.26 V
            vmax_meta <= VMAX_OK & VMAX_GOOD;
            vmax_seen <= vmax_meta;
        end
    end

    // next state
    always_comb begin
        state_next = state;
        if (!vmax_seen) begin
            state_next = RESET;
        end else begin
            case (state)
                RESET:     state_next = WAKE;
                WAKE:      if (wake_count == LAST_WAKE) state_next = READY;
                READY:     if (RET_REQ && !CE) state_next = RETENTION;
                RETENTION: if (!RET_REQ) state_next = WAKE;
                default:   state_next = RESET;
            endcase
        end
    end

    // state and wake counter
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state      <= RESET;
            wake_count <= '0;
        end else begin
            state <= state_next;
            if (state_next == WAKE && state == WAKE)
                wake_count <= wake_count + 1'b1;
            else
                wake_count <= '0;
        end
    end

    // RET from its own flop, so that no state decode can glitch it
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            RET <= 1'b0;
        else
            RET <= (state_next == RETENTION);
    end

    // RDY as two flops on opposite edges, gated by the synchronised flag
    // The rising-edge half drops RDY at the edge that enters RESET or
    // RETENTION, and the falling-edge half raises it inside the last WAKE
    // cycle. The flag drops RDY one edge before RESET, at the same edge that
    // stops writes, so no access is granted without its WR. Inputs of the
    // AND that move at the same edge all fall, so RDY is glitch-free.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            ready_rise <= 1'b0;
        else
            ready_rise <= (state_next == WAKE) || (state_next == READY);
    end

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N)
            ready_fall <= 1'b0;
        else
            ready_fall <= (state == READY) || (state == WAKE && wake_count == LAST_WAKE);
    end

    assign RDY = ready_rise & ready_fall & vmax_seen;

    // access enable, latched by the macro while CLK is low
    assign ENA = CE & RDY;

    // WR as toggle flops on opposite edges
    // A write cycle flips the rising-edge toggle, and the falling edge copies
    // it, so their XOR is high from CLK rise to CLK fall and never pulses in
    // a read. RDY already carries the VMAX flag.
    assign write_cycle = CE && WE && RDY;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            write_toggle_rise <= 1'b0;
        else if (write_cycle)
            write_toggle_rise <= ~write_toggle_rise;
    end

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N)
            write_toggle_fall <= 1'b0;
        else
            write_toggle_fall <= write_toggle_rise;
    end

    assign WR = write_toggle_rise ^ write_toggle_fall;

endmodule
