// dr_ctrl_reset_tb: controller reset with unknown inputs

`timescale 1ns/1ps

// one controller and its reset sequence
module dr_ctrl_reset_harness #(
    parameter int WAKE_CYCLES = 1
);

    // codes of dr_ctrl's state_t
    localparam logic [1:0] RESET     = 2'd0;
    localparam logic [1:0] WAKE      = 2'd1;
    localparam logic [1:0] READY     = 2'd2;
    localparam logic [1:0] RETENTION = 2'd3;

    localparam realtime PERIOD  = 20.0;
    localparam int LAST_WAKE    = WAKE_CYCLES - 1;
    localparam int HOLD_CYCLES  = 4;
    localparam int CHECK_CYCLES = 12;
    localparam int STEP_LIMIT   = 40;
    localparam int REPORT_LIMIT = 10;

    // clock from the first reset on: rises 10 ns after it starts
    logic CLK = 1'b0;
    bit   clock_on = 1'b0;

    initial forever begin
        wait (clock_on);
        #(PERIOD / 2) CLK = ~CLK;
    end

    // RST_N and the inputs start unknown, as at power-up
    logic RST_N;
    logic CE;
    logic WE;
    logic RET_REQ;
    logic VMAX_OK;
    logic VMAX_GOOD;

    logic ENA, WR, RET, RDY;

    dr_ctrl #(.WAKE_CYCLES(WAKE_CYCLES)) dut (
        .CLK, .RST_N, .CE, .WE, .RET_REQ, .VMAX_OK, .VMAX_GOOD,
        .ENA, .WR, .RET, .RDY
    );

    // output samples, in reset and after release
    int    samples = 0;
    int    unknowns = 0;
    int    resets = 0;
    int    reported = 0;
    string stage = "power-up";

    // one output sample, X or Z counted
    task automatic check_output(input logic value, input string name);
        samples++;
        if (value !== 1'b0 && value !== 1'b1) begin
            unknowns++;
            if (reported < REPORT_LIMIT)
                $display("  unknown: %s = %b at %0.3f ns (WAKE_CYCLES %0d, %s)",
                         name, value, $realtime, WAKE_CYCLES, stage);
            reported++;
        end
    endtask

    task automatic sample();
        check_output(ENA, "ENA");
        check_output(WR, "WR");
        check_output(RET, "RET");
        check_output(RDY, "RDY");
    endtask

    // next CLK edge, sampled 1 ns after it
    task automatic step_edge();
        @(CLK);
        #1;
        sample();
    endtask

    function automatic string state_name(input logic [1:0] target, input int count);
        case (target)
            RESET:     return "RESET";
            WAKE:      return (count == 0) ? "WAKE, first cycle" : "WAKE, last cycle";
            READY:     return "READY";
            RETENTION: return "RETENTION";
            default:   return "unknown state";
        endcase
    endfunction

    function automatic string phase_name(input logic phase);
        if (phase)
            return "high";
        return "low";
    endfunction

    function automatic bit at_target(input logic [1:0] target, input int count);
        if (dut.state !== target)
            return 1'b0;
        return target != WAKE || dut.wake_count === count;
    endfunction

    // inputs that lead towards a state
    // WAKE is entered again from READY by way of RETENTION.
    task automatic drive_toward(input logic [1:0] target);
        CE = 1'b0;
        WE = 1'b0;
        VMAX_GOOD = 1'b1;
        VMAX_OK = (target != RESET);
        case (target)
            WAKE:      RET_REQ = (dut.state === READY);
            RETENTION: RET_REQ = 1'b1;
            default:   RET_REQ = 1'b0;
        endcase
    endtask

    // walk to a state and phase, a limited number of edges
    task automatic go_to(input logic [1:0] target, input int count, input logic phase);
        bit reached;

        reached = 1'b0;
        for (int edges = 0; edges < STEP_LIMIT && !reached; edges++) begin
            step_edge();
            reached = CLK === phase && at_target(target, count);
            if (!reached && CLK === 1'b0) begin
                #2;
                drive_toward(target);
            end
        end
        if (!reached)
            $fatal(1, "dr_ctrl_reset_tb: WAKE_CYCLES %0d: %s with CLK %s not reached in %0d clock edges",
                   WAKE_CYCLES, state_name(target, count), phase_name(phase), STEP_LIMIT);
    endtask

    // reset with unknown inputs, then release
    // Called 5 ns after a CLK edge, or before the first one. Reset is released
    // 5 ns after a CLK fall, with the inputs defined 2 ns before.
    task automatic reset_and_release();
        int unknowns_before;
        int samples_before;

        unknowns_before = unknowns;
        samples_before = samples;
        RST_N = 1'b0;
        clock_on = 1'b1;
        resets++;
        #1 sample();
        {CE, WE, RET_REQ, VMAX_OK, VMAX_GOOD} = 5'bx;
        repeat (2 * HOLD_CYCLES)
            step_edge();
        if (CLK === 1'b1)
            step_edge();
        $display("  reset held %0d clocks with unknown inputs: %0d unknown of %0d samples",
                 HOLD_CYCLES, unknowns - unknowns_before, samples - samples_before);

        // writes and reads alternate once the controller is ready
        unknowns_before = unknowns;
        samples_before = samples;
        #2;
        CE = 1'b1;
        WE = 1'b1;
        RET_REQ = 1'b0;
        VMAX_OK = 1'b1;
        VMAX_GOOD = 1'b1;
        #2 RST_N = 1'b1;
        #1 sample();
        for (int edges = 0; edges < 2 * CHECK_CYCLES; edges++) begin
            step_edge();
            if (CLK === 1'b0)
                #2 WE = ~WE;
        end
        $display("  %0d clocks after release: %0d unknown of %0d samples",
                 CHECK_CYCLES, unknowns - unknowns_before, samples - samples_before);
    endtask

    task automatic reset_in(input logic [1:0] target, input int count, input logic phase);
        stage = $sformatf("reset in %s, CLK %s", state_name(target, count), phase_name(phase));
        $display("dr_ctrl_reset_tb: WAKE_CYCLES %0d: %s", WAKE_CYCLES, stage);
        go_to(target, count, phase);
        #4;
        if (!at_target(target, count))
            $fatal(1, "dr_ctrl_reset_tb: WAKE_CYCLES %0d: left %s before reset",
                   WAKE_CYCLES, state_name(target, count));
        reset_and_release();
    endtask

    task automatic run();
        int expected_resets;

        // power-up: no clock yet, every flop and input unknown
        stage = "reset at power-up";
        $display("dr_ctrl_reset_tb: WAKE_CYCLES %0d: %s", WAKE_CYCLES, stage);
        if (clock_on || dut.state !== 2'bxx)
            $fatal(1, "dr_ctrl_reset_tb: WAKE_CYCLES %0d: controller not at power-up", WAKE_CYCLES);
        reset_and_release();

        // each state, reset in either CLK phase
        for (int phase = 1; phase >= 0; phase--) begin
            reset_in(RESET, 0, phase[0]);
            reset_in(WAKE, 0, phase[0]);
            if (LAST_WAKE > 0)
                reset_in(WAKE, LAST_WAKE, phase[0]);
            reset_in(READY, 0, phase[0]);
            reset_in(RETENTION, 0, phase[0]);
        end

        expected_resets = 1 + 2 * ((LAST_WAKE > 0) ? 5 : 4);
        if (resets != expected_resets || samples == 0)
            $fatal(1, "dr_ctrl_reset_tb: WAKE_CYCLES %0d: %0d resets and %0d samples, expected %0d resets",
                   WAKE_CYCLES, resets, samples, expected_resets);
        $display("dr_ctrl_reset_tb: WAKE_CYCLES %0d: %0d resets, %0d unknown of %0d samples",
                 WAKE_CYCLES, resets, unknowns, samples);
        clock_on = 1'b0;
    endtask

endmodule

// both wake times, one after the other
module dr_ctrl_reset_tb;

    dr_ctrl_reset_harness #(.WAKE_CYCLES(1)) harness_1 ();
    dr_ctrl_reset_harness #(.WAKE_CYCLES(3)) harness_3 ();

    initial begin
        harness_1.run();
        harness_3.run();
        $display("unknowns = %0d", harness_1.unknowns + harness_3.unknowns);
        $finish;
    end

endmodule
