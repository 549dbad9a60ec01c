// dr_ctrl_tb: directed controller test

`timescale 1ns/1ps

module dr_ctrl_tb;

    localparam realtime PERIOD = 20.0;

    logic CLK = 1'b0;
    logic RST_N;
    logic CE;
    logic WE;
    logic RET_REQ;
    logic VMAX_OK;
    logic VMAX_GOOD;

    logic ENA, WR, RET, RDY;
    logic ENA_3, WR_3, RET_3, RDY_3;

    int passed = 0;
    int failed = 0;

    // one controller at the default wake time, one at three cycles
    dr_ctrl dut (
        .CLK, .RST_N, .CE, .WE, .RET_REQ, .VMAX_OK, .VMAX_GOOD,
        .ENA, .WR, .RET, .RDY
    );

    dr_ctrl #(.WAKE_CYCLES(3)) dut_3 (
        .CLK, .RST_N, .CE, .WE, .RET_REQ, .VMAX_OK, .VMAX_GOOD,
        .ENA(ENA_3), .WR(WR_3), .RET(RET_3), .RDY(RDY_3)
    );

    // clock: rises at 10, 30, 50 ns, falls at 20, 40, 60 ns
    always #(PERIOD / 2) CLK = ~CLK;

    // record edges
    realtime rdy_rise_time = -1, rdy_fall_time = -1, rdy_3_rise_time = -1;
    realtime wr_rise_time = -1, wr_fall_time = -1, wr_3_rise_time = -1;
    realtime ret_rise_time = -1, ret_fall_time = -1;
    int      wr_pulses = 0, wr_3_pulses = 0, ena_rises = 0, rdy_rises = 0;

    always @(posedge RDY) begin
        rdy_rise_time = $realtime;
        rdy_rises++;
    end
    always @(negedge RDY) rdy_fall_time = $realtime;
    always @(posedge RDY_3) rdy_3_rise_time = $realtime;
    always @(posedge WR) begin
        wr_rise_time = $realtime;
        wr_pulses++;
    end
    always @(negedge WR) wr_fall_time = $realtime;
    always @(posedge WR_3) begin
        wr_3_rise_time = $realtime;
        wr_3_pulses++;
    end
    always @(posedge RET) ret_rise_time = $realtime;
    always @(negedge RET) ret_fall_time = $realtime;
    always @(posedge ENA) ena_rises++;

    // count unknown outputs once reset has been asserted
    // The XOR reduction is used because Icarus 13 can report $isunknown of a
    // concatenation as true for known bits inside a condition.
    bit watch_unknown = 0;
    int unknowns = 0;
    always @(ENA, WR, RET, RDY, ENA_3, WR_3, RET_3, RDY_3) begin
        if (watch_unknown && (^{ENA, WR, RET, RDY, ENA_3, WR_3, RET_3, RDY_3}) === 1'bx) begin
            unknowns++;
            $display("  unknown output at %0.3f ns: %b %b", $realtime,
                     {ENA, WR, RET, RDY}, {ENA_3, WR_3, RET_3, RDY_3});
        end
    end

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
            $display("  pass  %s", what);
        end else begin
            failed++;
            $display("  FAIL  %s (at %0.3f ns)", what, $realtime);
        end
    endtask

    task automatic check_time(input realtime seen, input realtime expected, input string what);
        check(seen == expected, $sformatf("%s at %0.3f ns (expected %0.3f ns)", what, seen, expected));
    endtask

    task automatic wait_until(input realtime when);
        if (when < $realtime)
            $fatal(1, "dr_ctrl_tb: step at %0.3f ns is already past", when);
        #(when - $realtime);
    endtask

    // set the inputs in the low phase, 5 ns before a CLK rise
    task automatic set_inputs(input realtime when, input logic ce, input logic we, input logic ret_req);
        wait_until(when);
        CE = ce;
        WE = we;
        RET_REQ = ret_req;
    endtask

    function automatic bit all_low();
        return ENA === 1'b0 && WR === 1'b0 && RET === 1'b0 && RDY === 1'b0 &&
               ENA_3 === 1'b0 && WR_3 === 1'b0 && RET_3 === 1'b0 && RDY_3 === 1'b0;
    endfunction

    int pulses_before;

    initial begin
        $display("dr_ctrl_tb: reset");
        RST_N = 1'b0;
        VMAX_OK = 1'b0;
        VMAX_GOOD = 1'b1;
        CE = 1'bx;
        WE = 1'bx;
        RET_REQ = 1'bx;
        #1 watch_unknown = 1;
        #4 check(all_low(), "outputs 0 in reset with unknown inputs");

        // release reset with VMAX absent, and try to write and retain
        set_inputs(45, 1'b1, 1'b1, 1'b1);
        RST_N = 1'b1;
        $display("dr_ctrl_tb: VMAX_OK low");
        wait_until(119);
        check(all_low(), "VMAX_OK low holds RESET through four clocks");
        check(wr_pulses == 0 && ena_rises == 0 && rdy_rises == 0, "no WR, ENA or RDY while VMAX_OK is low");

        // VMAX_OK rises: two synchroniser clocks, then WAKE at 170 ns
        $display("dr_ctrl_tb: power-up wake");
        set_inputs(125, 1'b0, 1'b0, 1'b0);
        VMAX_OK = 1'b1;
        wait_until(179);
        check(RDY === 1'b0, "RDY low in WAKE before its CLK fall");
        wait_until(181);
        check_time(rdy_rise_time, 180, "RDY rises at the CLK fall of the WAKE cycle");
        check(RET === 1'b0 && WR === 1'b0 && ENA === 1'b0, "ENA, WR, RET low with CE low in WAKE");

        // first access at 190 ns: write
        $display("dr_ctrl_tb: write, then read");
        set_inputs(185, 1'b1, 1'b1, 1'b0);
        #0.001 check(ENA === 1'b1, "ENA follows CE once RDY is high");
        wait_until(195);
        check_time(wr_rise_time, 190, "WR rises at the CLK rise of a write");
        set_inputs(205, 1'b1, 1'b0, 1'b0);
        check_time(wr_fall_time, 200, "WR falls at the CLK fall of the write");
        check(wr_pulses == 1, "one WR pulse for one write");
        check(wr_3_pulses == 0 && RDY_3 === 1'b0, "no write while still in WAKE (WAKE_CYCLES 3)");

        // read at 210 ns, right after the write
        pulses_before = wr_pulses;
        wait_until(224);
        check(wr_pulses == pulses_before && WR === 1'b0, "no WR pulse in a read after a write");
        check_time(rdy_3_rise_time, 220, "RDY rises inside the third WAKE cycle (WAKE_CYCLES 3)");

        // retention request with CE high at 230 ns is deferred
        $display("dr_ctrl_tb: retention");
        set_inputs(225, 1'b1, 1'b1, 1'b1);
        wait_until(235);
        check(RET === 1'b0 && RDY === 1'b1, "retention request deferred while CE is high");
        check_time(wr_rise_time, 230, "the deferring cycle still writes");
        check(wr_3_pulses == 1 && wr_3_rise_time == 230, "first access after WAKE writes (WAKE_CYCLES 3)");

        // CE low at 250 ns: retention
        set_inputs(245, 1'b0, 1'b0, 1'b1);
        wait_until(251);
        check_time(ret_rise_time, 250, "RET rises at the CLK rise that samples RET_REQ with CE low");
        check_time(rdy_fall_time, 250, "RDY falls as RETENTION is entered");
        check(RET_3 === 1'b1 && RDY_3 === 1'b0, "both controllers in RETENTION");

        // accesses in retention are refused
        set_inputs(265, 1'b1, 1'b1, 1'b1);
        pulses_before = wr_pulses;
        wait_until(304);
        check(ENA === 1'b0 && ENA_3 === 1'b0, "ENA low in RETENTION with CE high");
        check(wr_pulses == pulses_before && WR === 1'b0, "no WR in RETENTION");
        check(RET === 1'b1 && RDY === 1'b0, "RET high, RDY low in RETENTION");

        // RET_REQ low sampled at 310 ns: wake
        $display("dr_ctrl_tb: wake from retention");
        set_inputs(305, 1'b0, 1'b0, 1'b0);
        wait_until(311);
        check_time(ret_fall_time, 310, "RET falls at the CLK rise that samples RET_REQ low");
        check(RET_3 === 1'b0 && RDY_3 === 1'b0, "RET falls, RDY stays low (WAKE_CYCLES 3)");
        wait_until(319);
        check(RDY === 1'b0, "RDY low in WAKE before its CLK fall");
        wait_until(321);
        check_time(rdy_rise_time, 320, "RDY rises at the CLK fall of the WAKE cycle");
        set_inputs(325, 1'b1, 1'b0, 1'b0);
        #0.001 check(ENA === 1'b1 && ENA_3 === 1'b0, "read at 330 ns enabled after wake, not yet with WAKE_CYCLES 3");
        wait_until(361);
        check_time(rdy_3_rise_time, 360, "RDY rises 50 ns after RET falls (WAKE_CYCLES 3)");

        // write at 370 ns in both
        set_inputs(365, 1'b1, 1'b1, 1'b0);
        wait_until(375);
        check(WR === 1'b1 && WR_3 === 1'b1, "WR high in the first write after wake");

        // keep writing while VMAX_OK falls at 405 ns: seen and RDY low at 430 ns, RESET at 450 ns
        set_inputs(385, 1'b1, 1'b1, 1'b0);
        $display("dr_ctrl_tb: VMAX_OK loss");
        wait_until(405);
        VMAX_OK = 1'b0;
        wait_until(429);
        check(RDY === 1'b1, "RDY still high before the synchroniser has seen VMAX_OK low");
        wait_until(431);
        check_time(rdy_fall_time, 430, "RDY falls at the second CLK rise after VMAX_OK falls");
        wait_until(451);
        check(all_low(), "outputs 0 back in RESET");
        check_time(wr_rise_time, 430, "last write before RESET");

        // VMAX_OK back at 465 ns: WAKE at 510 ns, RDY at 520 ns
        wait_until(465);
        VMAX_OK = 1'b1;
        wait_until(521);
        check_time(rdy_rise_time, 520, "RDY rises again after VMAX_OK returns");

        // asynchronous reset in the middle of a write
        $display("dr_ctrl_tb: reset during a write");
        set_inputs(525, 1'b1, 1'b1, 1'b0);
        wait_until(533);
        check(WR === 1'b1, "WR high before reset");
        RST_N = 1'b0;
        #0.001;
        check(all_low(), "reset clears every output at once");
        wait_until(560);
        check(all_low(), "outputs stay 0 in reset");

        // VMAX_GOOD low holds RESET with VMAX_OK high
        $display("dr_ctrl_tb: VMAX_GOOD");
        VMAX_GOOD = 1'b0;
        set_inputs(565, 1'b1, 1'b1, 1'b0);
        RST_N = 1'b1;
        wait_until(644);
        check(all_low(), "VMAX_GOOD low holds RESET through four clocks");

        // VMAX_GOOD rises at 645 ns: WAKE at 690 ns, RDY at 700 ns
        VMAX_GOOD = 1'b1;
        wait_until(701);
        check_time(rdy_rise_time, 700, "RDY rises after VMAX_GOOD rises");

        // VMAX_GOOD falls at 725 ns: seen and RDY low at 750 ns, RESET at 770 ns
        wait_until(725);
        VMAX_GOOD = 1'b0;
        wait_until(749);
        check(RDY === 1'b1, "RDY still high before the synchroniser has seen VMAX_GOOD low");
        wait_until(751);
        check_time(rdy_fall_time, 750, "RDY falls at the second CLK rise after VMAX_GOOD falls");
        wait_until(771);
        check(all_low(), "outputs 0 back in RESET after VMAX_GOOD falls");

        check(unknowns == 0, $sformatf("no unknown output after reset was asserted (%0d seen)", unknowns));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "dr_ctrl_tb: %0d checks failed", failed);
        $finish;
    end

endmodule
