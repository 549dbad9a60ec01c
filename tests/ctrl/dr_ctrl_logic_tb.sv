// dr_ctrl_logic_tb: controller around the timed model
//
// dr_ctrl drives dr_macro_model at a 20 ns cycle, VDD 0.8 V, VMAX 1.2 V,
// VRET 0.7 V and 27 C, with the tables file given as +tables=FILE. The bench
// plays the chip: it requests accesses with CE, WE and RET_REQ, takes an
// access as granted when CE and RDY are high at a CLK rise, and keeps a
// reference memory of what every granted write stored. Each read's Q is
// compared with the reference just before the next CLK rise. Every check that
// fails is counted; the first 20 are printed with their time, and the last
// line is failures = N.

`timescale 1ns/1ps

module dr_ctrl_logic_tb;

    localparam realtime PERIOD = 20.0;
    localparam int      WORDS = 16;
    localparam int      RANDOM_CYCLES = 3000;
    localparam int      SEED = 20261224;
    // cycles to wait for RDY before counting a failure
    localparam int      READY_LIMIT = 12;
    localparam int      SHOWN_FAILURES = 20;

    // dr_ctrl's state encoding
    localparam logic [1:0] RESET = 2'd0;
    localparam logic [1:0] WAKE = 2'd1;
    localparam logic [1:0] READY = 2'd2;
    localparam logic [1:0] RETENTION = 2'd3;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        CE = 1'b0;
    logic        WE = 1'b0;
    logic        RET_REQ = 1'b0;
    logic        VMAX_GOOD = 1'b0;
    logic [3:0]  address = '0;
    logic [15:0] data = '0;
    wire  [15:0] q;
    wire         ENA, WR, RET, RDY, VMAXOK;
    real         vdd = 0.8;
    real         vmax = 1.2;
    real         vret = 0.7;
    real         temp = 27.0;
    real         iret_ua;

    dr_ctrl controller (
        .CLK, .RST_N, .CE, .WE, .RET_REQ, .VMAX_OK(VMAXOK), .VMAX_GOOD,
        .ENA, .WR, .RET, .RDY
    );

    dr_macro_model_bus model (
        .CLK, .ENA, .WE, .WR, .RET, .A(address), .D(data), .Q(q), .VMAXOK,
        .VDD(vdd), .VMAX(vmax), .VRET(vret), .TEMP(temp), .IRET_UA(iret_ua)
    );

    // clock: rises at 10, 30, 50 ns
    always #(PERIOD / 2) CLK = ~CLK;

    // ------------------------------------------------------------------
    // failures
    // ------------------------------------------------------------------

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("  FAIL  %0.3f ns: %s", $realtime, what);
        if (failures == SHOWN_FAILURES + 1)
            $display("  (further failures counted, not shown)");
    endtask

    task automatic expect_that(input bit condition, input string what);
        if (!condition)
            fail(what);
    endtask

    // ------------------------------------------------------------------
    // reference memory and checks at every CLK edge
    // ------------------------------------------------------------------

    // an unknown word holds no expectation
    logic [15:0] reference [WORDS];
    initial
        foreach (reference[word])
            reference[word] = 'x;

    int  cycles = 0;
    int  writes_granted = 0;
    int  reads_granted = 0;
    int  reads_compared = 0;
    int  unknown_bits = 0;

    bit          read_pending = 1'b0;
    logic [3:0]  read_address;
    logic [15:0] read_expected;
    realtime     read_time;
    bit          write_granted = 1'b0;
    logic        ce_at_rise = 1'b0;

    // Q of one read against the reference, bit by bit
    task automatic compare_read();
        int unknown;
        int wrong;
        if (read_expected !== 16'hxxxx) begin
            unknown = 0;
            wrong = 0;
            for (int index = 0; index < 16; index++) begin
                if (read_expected[index] === 1'bx)
                    continue;
                if (q[index] !== 1'b0 && q[index] !== 1'b1)
                    unknown++;
                else if (q[index] !== read_expected[index])
                    wrong++;
            end
            reads_compared++;
            unknown_bits += unknown;
            if (unknown != 0 || wrong != 0)
                fail($sformatf("read of word %0d at %0.3f ns gave %h, expected %h (%0d unknown, %0d wrong bits)",
                               read_address, read_time, q, read_expected, unknown, wrong));
        end
    endtask

    always @(posedge CLK) begin
        logic granted;
        cycles++;

        // the read of the last cycle, at its strobe
        if (read_pending)
            compare_read();
        read_pending = 1'b0;
        write_granted = 1'b0;

        // the controller's pins as the macro samples them
        ce_at_rise = CE;
        if (RST_N === 1'b1) begin
            expect_that(ENA === (CE & RDY),
                        $sformatf("ENA %b with CE %b and RDY %b", ENA, CE, RDY));
            expect_that(WR === 1'b0, "WR high at a CLK rise");
            expect_that(!(RET === 1'b1 && RDY !== 1'b0), "RDY high in retention");
            expect_that((^{ENA, WR, RET, RDY}) !== 1'bx,
                        $sformatf("unknown controller output: ENA %b WR %b RET %b RDY %b", ENA, WR, RET, RDY));
        end

        // the chip's view: an access is granted when CE and RDY are high
        granted = (CE === 1'b1 && RDY === 1'b1);
        if (granted && WE === 1'b1) begin
            reference[address] = data;
            write_granted = 1'b1;
            writes_granted++;
        end else if (granted) begin
            read_pending = 1'b1;
            read_address = address;
            read_expected = reference[address];
            read_time = $realtime;
            reads_granted++;
        end
    end

    // WR high through the high phase of a granted write, and only then
    always @(negedge CLK)
        if (write_granted)
            expect_that(WR === 1'b1, "no WR at the CLK fall of a granted write");

    always @(posedge WR)
        expect_that(write_granted && CLK === 1'b1, "WR rose outside a granted write");

    // retention only from a cycle with CE low
    always @(posedge RET)
        expect_that(ce_at_rise === 1'b0, "RET rose in a cycle with CE high");

    // every access the model answers with X, unless the bench caused it
    int excused_unsafe = 0;
    int model_unsafe = 0;
    always @(model.macro.unsafe_accesses) begin
        if (excused_unsafe > 0) begin
            excused_unsafe--;
            $display("  expected X access at %0.3f ns: %s", $realtime, model.macro.unsafe_reason);
        end else begin
            model_unsafe++;
            fail($sformatf("the controller let through an access the model answers with X: %s",
                           model.macro.unsafe_reason));
        end
    end

    // ------------------------------------------------------------------
    // stimulus: inputs set 5 ns before a CLK rise
    // ------------------------------------------------------------------

    // the edge's results settle 1 ns after a CLK rise
    localparam realtime SETTLE = 1.0;

    task automatic setup_point();
        @(negedge CLK);
        #(PERIOD / 4);
    endtask

    task automatic cycle(input logic ce, input logic we, input logic ret_req,
                         input logic [3:0] where = '0, input logic [15:0] word = '0);
        setup_point();
        CE = ce;
        WE = we;
        RET_REQ = ret_req;
        address = where;
        data = word;
        @(posedge CLK);
        #SETTLE;
    endtask

    task automatic idle(input int count = 1);
        repeat (count)
            cycle(1'b0, 1'b0, 1'b0);
    endtask

    task automatic write(input logic [3:0] where, input logic [15:0] word);
        cycle(1'b1, 1'b1, 1'b0, where, word);
    endtask

    task automatic read(input logic [3:0] where);
        cycle(1'b1, 1'b0, 1'b0, where);
    endtask

    // idle cycles until RDY is high at a setup point
    task automatic wait_ready(input string what);
        int count;
        count = 0;
        setup_point();
        while (RDY !== 1'b1 && count < READY_LIMIT) begin
            CE = 1'b0;
            WE = 1'b0;
            RET_REQ = 1'b0;
            @(posedge CLK);
            setup_point();
            count++;
        end
        expect_that(RDY === 1'b1, $sformatf("RDY not high %0d cycles after %s", READY_LIMIT, what));
        // on to the CLK rise, so the next cycle sets up in time
        CE = 1'b0;
        WE = 1'b0;
        RET_REQ = 1'b0;
        @(posedge CLK);
        #SETTLE;
    endtask

    function automatic logic [15:0] pattern(input int word, input int round);
        return (16'h1111 * word[3:0]) ^ (16'h8421 << round[1:0]) ^ (round[0] ? 16'hffff : 16'h0000);
    endfunction

    task automatic write_all(input int round);
        for (int word = 0; word < WORDS; word++)
            write(word[3:0], pattern(word, round));
    endtask

    task automatic read_all();
        for (int word = 0; word < WORDS; word++)
            read(word[3:0]);
    endtask

    // retention from READY, with CE low
    task automatic enter_retention(input int count);
        cycle(1'b0, 1'b0, 1'b1);
        expect_that(controller.state == RETENTION, "RET_REQ with CE low enters RETENTION");
        repeat (count)
            cycle(1'b0, 1'b0, 1'b1);
    endtask

    // a short low pulse on RST_N, 3 ns into the high phase
    task automatic reset_pulse(input logic [1:0] state, input string what);
        #(3.0 - SETTLE);
        expect_that(controller.state == state, $sformatf("controller in state %0d before the reset %s", state, what));
        RST_N = 1'b0;
        // a write that the reset cuts short is the bench's doing
        write_granted = 1'b0;
        #1;
        expect_that(ENA === 1'b0 && WR === 1'b0 && RET === 1'b0 && RDY === 1'b0,
                    $sformatf("outputs low in reset %s", what));
        setup_point();
        RST_N = 1'b1;
        CE = 1'b0;
        WE = 1'b0;
        RET_REQ = 1'b0;
        @(posedge CLK);
        #SETTLE;
    endtask

    int rises;

    initial begin
        wait (model.macro.tables_loaded);
        $display("dr_ctrl_logic_tb: corner %s, VDD %0.2f V, VMAX %0.2f V, VRET %0.3f V, %0.0f C",
                 model.macro.corner, vdd, vmax, vret, temp);

        // ------------------------------------------------------------------
        $display("dr_ctrl_logic_tb: power-up");
        idle(2);
        setup_point();
        RST_N = 1'b1;
        @(posedge CLK);
        idle(2);
        expect_that(RDY === 1'b0 && controller.state == RESET, "RESET held while VMAX_GOOD is low");
        setup_point();
        VMAX_GOOD = 1'b1;
        @(posedge CLK);
        wait_ready("VMAX_GOOD rises");

        // ------------------------------------------------------------------
        $display("dr_ctrl_logic_tb: writes and reads of every word");
        write_all(0);
        read_all();
        // back to back: each word read right after its write, then reads in a row
        for (int word = 0; word < WORDS; word++) begin
            write(word[3:0], pattern(word, 1));
            read(word[3:0]);
        end
        for (int word = WORDS - 1; word >= 0; word--)
            read(word[3:0]);
        // writes in a row to one word, then its read
        write(4'd5, 16'h0000);
        write(4'd5, 16'hffff);
        write(4'd5, pattern(5, 1));
        read(4'd5);

        // ------------------------------------------------------------------
        $display("dr_ctrl_logic_tb: retention requests during accesses");
        cycle(1'b1, 1'b1, 1'b1, 4'd3, 16'h3c3c);
        expect_that(RET === 1'b0 && RDY === 1'b1, "write with RET_REQ high stays out of retention");
        cycle(1'b1, 1'b0, 1'b1, 4'd3);
        expect_that(RET === 1'b0 && RDY === 1'b1, "read with RET_REQ high stays out of retention");
        cycle(1'b1, 1'b0, 1'b1, 4'd4);
        expect_that(RET === 1'b0 && RDY === 1'b1, "second read with RET_REQ high stays out of retention");
        // CE low: retention
        enter_retention(3);
        expect_that(RET === 1'b1 && RDY === 1'b0, "RET high and RDY low in retention");
        // requests in retention are refused
        cycle(1'b1, 1'b1, 1'b1, 4'd3, 16'hdead);
        cycle(1'b1, 1'b1, 1'b1, 4'd4, 16'hbeef);
        cycle(1'b1, 1'b0, 1'b1, 4'd3);
        expect_that(RET === 1'b1, "retention holds through refused requests");
        // wake: the first read after RDY returns holds the data of before
        cycle(1'b0, 1'b0, 1'b0);
        expect_that(RET === 1'b0, "RET falls at the CLK rise that samples RET_REQ low");
        setup_point();
        expect_that(RDY === 1'b1, "RDY high one cycle after the wake request");
        CE = 1'b1;
        WE = 1'b0;
        address = 4'd3;
        @(posedge CLK);
        #SETTLE;
        read_all();

        // ------------------------------------------------------------------
        $display("dr_ctrl_logic_tb: retention between accesses");
        write(4'd9, 16'h9999);
        idle();
        enter_retention(6);
        cycle(1'b0, 1'b0, 1'b0);
        // the first access after wake is a write
        setup_point();
        expect_that(RDY === 1'b1, "RDY high one cycle after the second wake request");
        CE = 1'b1;
        WE = 1'b1;
        address = 4'd10;
        data = 16'ha0a0;
        @(posedge CLK);
        #SETTLE;
        read(4'd9);
        read(4'd10);
        // one-cycle retention
        enter_retention(0);
        cycle(1'b0, 1'b0, 1'b0);
        wait_ready("a one-cycle retention");
        read(4'd9);
        read(4'd10);

        // ------------------------------------------------------------------
        $display("dr_ctrl_logic_tb: reset in every state");
        write_all(2);
        // READY, idle
        cycle(1'b0, 1'b0, 1'b0);
        reset_pulse(READY, "in READY");
        wait_ready("a reset in READY");
        read_all();
        // READY, during a write: WR is cut short, so the model loses that word
        write(4'd6, 16'h6666);
        excused_unsafe++;
        reset_pulse(READY, "during a write");
        reference[6] = 'x;
        wait_ready("a reset during a write");
        read_all();
        write(4'd6, pattern(6, 2));
        // READY, during a read
        read(4'd7);
        reset_pulse(READY, "during a read");
        wait_ready("a reset during a read");
        read_all();
        // RESET: held there by VMAX_GOOD
        setup_point();
        VMAX_GOOD = 1'b0;
        @(posedge CLK);
        idle(3);
        reset_pulse(RESET, "in RESET");
        setup_point();
        VMAX_GOOD = 1'b1;
        @(posedge CLK);
        wait_ready("a reset in RESET");
        read_all();
        // WAKE: reset in the cycle after the wake request
        enter_retention(2);
        cycle(1'b0, 1'b0, 1'b0);
        reset_pulse(WAKE, "in WAKE");
        wait_ready("a reset in WAKE");
        read_all();
        // RETENTION: the reset lowers RET at once
        enter_retention(3);
        reset_pulse(RETENTION, "in RETENTION");
        wait_ready("a reset in RETENTION");
        read_all();

        // ------------------------------------------------------------------
        $display("dr_ctrl_logic_tb: VMAX_OK falls");
        // README: without a warning from the supply monitor, CE stays low
        // for 4 cycles before VMAX goes and until RDY has fallen
        write_all(3);
        idle(4);
        setup_point();
        vmax = 0.7;
        #0.001 expect_that(VMAXOK === 1'b0, "VMAXOK falls with VMAX at 0.7 V");
        rises = 0;
        do begin
            @(posedge CLK);
            #SETTLE;
            rises++;
        end while (RDY === 1'b1 && rises < 10);
        expect_that(RDY === 1'b0 && rises == 2,
                    $sformatf("RDY falls at the second CLK rise after VMAX_OK falls (at rise %0d)", rises));
        // requests while VMAX is low: no write may land
        for (int word = 0; word < WORDS; word += 3)
            cycle(1'b1, 1'b1, 1'b0, word[3:0], 16'h0bad);
        cycle(1'b1, 1'b0, 1'b0, 4'd0);
        expect_that(RDY === 1'b0 && controller.state == RESET, "RESET held while VMAX_OK is low");
        setup_point();
        vmax = 1.2;
        CE = 1'b0;
        @(posedge CLK);
        wait_ready("VMAX returns");
        read_all();

        // ------------------------------------------------------------------
        $display("dr_ctrl_logic_tb: VMAX_GOOD falls");
        // the supply monitor warns 4 cycles ahead; the chip keeps writing
        setup_point();
        VMAX_GOOD = 1'b0;
        CE = 1'b1;
        WE = 1'b1;
        address = 4'd0;
        data = 16'h1000;
        @(posedge CLK);
        #SETTLE;
        rises = 1;
        expect_that(RDY === 1'b1, "RDY still high at the first CLK rise after VMAX_GOOD falls");
        for (int word = 1; word < 6; word++) begin
            cycle(1'b1, 1'b1, 1'b0, word[3:0], 16'h1000 + word[15:0]);
            rises++;
            if (rises == 2)
                expect_that(RDY === 1'b0, "RDY falls at the second CLK rise after VMAX_GOOD falls");
        end
        // VMAX leaves its range 4 cycles after the warning, still above VDD
        vmax = 1.0;
        for (int word = 6; word < WORDS; word++)
            cycle(1'b1, 1'b1, 1'b0, word[3:0], 16'h2000 + word[15:0]);
        expect_that(VMAXOK === 1'b1 && controller.state == RESET,
                    "RESET held by VMAX_GOOD alone with VMAX 1.0 V above VDD");
        setup_point();
        vmax = 1.2;
        CE = 1'b0;
        @(posedge CLK);
        setup_point();
        VMAX_GOOD = 1'b1;
        @(posedge CLK);
        wait_ready("VMAX_GOOD returns");
        read_all();

        // ------------------------------------------------------------------
        $display("dr_ctrl_logic_tb: %0d random cycles, seed %0d", RANDOM_CYCLES, SEED);
        write_all(1);
        begin
            int       seed;
            logic     ret_req;
            int       chance;
            seed = SEED;
            ret_req = 1'b0;
            for (int count = 0; count < RANDOM_CYCLES; count++) begin
                // RET_REQ in runs: raised 1 cycle in 12, held 3 cycles on average
                chance = {$random(seed)} % 12;
                if (!ret_req && chance == 0)
                    ret_req = 1'b1;
                else if (ret_req && chance < 4)
                    ret_req = 1'b0;
                cycle(({$random(seed)} % 10) < 6, {$random(seed)} % 2, ret_req,
                      {$random(seed)} % WORDS, $random(seed));
            end
        end
        idle(2);

        // ------------------------------------------------------------------
        // a bench that compares too little has not checked the controller
        expect_that(reads_compared >= 1000, $sformatf("only %0d reads compared", reads_compared));
        $display("dr_ctrl_logic_tb: %0d cycles, %0d writes and %0d reads granted, %0d reads compared",
                 cycles, writes_granted, reads_granted, reads_compared);
        $display("dr_ctrl_logic_tb: %0d unknown Q bits where a value was expected, %0d X accesses let through",
                 unknown_bits, model_unsafe);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
