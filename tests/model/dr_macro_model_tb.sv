// dr_macro_model_tb: timed model's self-check
//
// Run with +tables=tests/cases/model/grid.tab. Every known answer below comes
// from that table by hand.

`timescale 1ns/1ps

module dr_macro_model_tb;

    localparam realtime PERIOD = 20.0;
    // closeness of an interpolated figure to its known answer
    localparam real TOLERANCE = 1e-6;

    logic        CLK = 1'b0;
    logic        ENA = 1'b0;
    logic        WE = 1'b0;
    logic        WR = 1'b0;
    logic        RET = 1'b0;
    logic [3:0]  address = '0;
    logic [15:0] data = '0;
    wire  [15:0] q;
    wire         VMAXOK;
    real         vdd = 0.8;
    real         vmax = 1.2;
    real         vret = 0.7;
    real         temp = 27.0;
    real         iret_ua;

    dr_macro_model_bus model (
        .CLK, .ENA, .WE, .WR, .RET, .A(address), .D(data), .Q(q), .VMAXOK,
        .VDD(vdd), .VMAX(vmax), .VRET(vret), .TEMP(temp), .IRET_UA(iret_ua)
    );

    // clock: rises at 10, 30, 50 ns
    always #(PERIOD / 2) CLK = ~CLK;

    // WR as the controller makes it, high from CLK rise to CLK fall of a write
    // WR_EARLY drops it 3 ns into the high phase, WR_NONE never raises it.
    typedef enum {WR_RIGHT, WR_EARLY, WR_NONE} wr_fault_t;
    wr_fault_t wr_fault = WR_RIGHT;
    always @(posedge CLK) begin
        WR <= (ENA === 1'b1 && WE === 1'b1 && wr_fault != WR_NONE);
        if (ENA === 1'b1 && WE === 1'b1 && wr_fault == WR_EARLY)
            WR <= #3 1'b0;
    end
    always @(negedge CLK)
        WR <= 1'b0;

    int failures = 0;
    int checks = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("  FAIL  %s (at %0.3f ns)", what, $realtime);
        end
    endtask

    task automatic check_close(input real seen, input real expected, input string what);
        check(seen > expected - TOLERANCE && seen < expected + TOLERANCE,
              $sformatf("%s = %0.6f, expected %0.6f", what, seen, expected));
    endtask

    function automatic bit unknown(input logic [15:0] word);
        return (^word) === 1'bx;
    endfunction

    function automatic bit all_unknown(input logic [15:0] word);
        for (int index = 0; index < 16; index++)
            if (word[index] !== 1'bx)
                return 1'b0;
        return 1'b1;
    endfunction

    // ------------------------------------------------------------------
    // access tasks: inputs set 5 ns before a CLK rise
    // ------------------------------------------------------------------

    task automatic next_setup();
        @(negedge CLK);
        #(PERIOD / 4);
    endtask

    task automatic idle(input int cycles = 1);
        repeat (cycles) begin
            next_setup();
            ENA = 1'b0;
            WE = 1'b0;
            @(posedge CLK);
        end
    endtask

    task automatic write(input logic [3:0] where, input logic [15:0] word);
        next_setup();
        ENA = 1'b1;
        WE = 1'b1;
        address = where;
        data = word;
        @(posedge CLK);
        ENA <= 1'b0;
        WE <= 1'b0;
    endtask

    // a read, leaving time at its CLK rise
    task automatic read_start(input logic [3:0] where, output realtime rise);
        next_setup();
        ENA = 1'b1;
        WE = 1'b0;
        address = where;
        @(posedge CLK);
        rise = $realtime;
        ENA <= 1'b0;
    endtask

    // Q just before the next CLK rise
    task automatic strobe(output logic [15:0] word);
        next_setup();
        #(PERIOD / 4 - 0.001);
        word = q;
    endtask

    // a read, with Q taken at the next CLK rise
    task automatic read(input logic [3:0] where, output logic [15:0] word);
        realtime rise;
        read_start(where, rise);
        strobe(word);
    endtask

    // RET, high, falls a given time before the CLK rise of an access
    task automatic access_after_wake(input logic write_access, input logic [3:0] where,
                                     input logic [15:0] word, input realtime gap);
        @(posedge CLK);
        fork
            #(PERIOD - gap) RET = 1'b0;
            begin
                #(PERIOD - 5.0);
                ENA = 1'b1;
                WE = write_access;
                address = where;
                data = word;
            end
        join
        @(posedge CLK);
        ENA <= 1'b0;
        WE <= 1'b0;
    endtask

    task automatic check_read(input logic [3:0] where, input logic [15:0] expected, input string what);
        logic [15:0] word;
        read(where, word);
        check(word === expected, $sformatf("%s: word %0d reads %h, expected %h", what, where, word, expected));
    endtask

    task automatic check_read_unknown(input logic [3:0] where, input string what);
        logic [15:0] word;
        read(where, word);
        check(all_unknown(word), $sformatf("%s: word %0d reads %h, expected all X", what, where, word));
    endtask

    // an access the model must refuse, counted and answered with X
    task automatic check_refused_read(input logic [3:0] where, input string what);
        int counted;
        counted = model.macro.unsafe_accesses;
        check_read_unknown(where, what);
        check(model.macro.unsafe_accesses == counted + 1, $sformatf("%s: counted as an X access", what));
    endtask

    function automatic logic [15:0] pattern(input int word);
        return 16'h1111 * word[3:0] ^ 16'h8421;
    endfunction

    task automatic write_all();
        for (int word = 0; word < 16; word++)
            write(word[3:0], pattern(word));
    endtask

    task automatic check_all(input string what);
        for (int word = 0; word < 16; word++)
            check_read(word[3:0], pattern(word), what);
    endtask

    // supplies back to the bench's own point
    task automatic nominal();
        vdd = 0.8;
        vmax = 1.2;
        vret = 0.7;
        temp = 27.0;
    endtask

    // grid.tab at its grid points, over VDD and within each VDD over TEMP
    real vdds [4] = '{0.8, 0.9, 1.0, 1.1};
    real temps [3] = '{-40.0, 27.0, 125.0};
    real tacc [12] = '{9.0, 10.0, 12.0, 6.0, 7.0, 8.5, 4.5, 5.0, 6.0, 3.5, 4.0, 4.5};
    real twake [12] = '{27.0, 28.0, 30.0, 24.0, 25.5, 27.0, 22.5, 23.0, 24.5, 21.0, 21.5, 22.5};
    real iret [12] = '{0.5, 1.0, 4.0, 0.6, 1.2, 5.0, 0.7, 1.5, 6.5, 0.9, 2.0, 8.0};
    string range_faults [8] = '{"VDD 0.79 V", "VDD 1.11 V", "VMAX 1.13 V", "VMAX 1.27 V",
                                "VRET 0.66 V", "VRET 0.74 V", "TEMP -41 C", "TEMP 126 C"};

    realtime rise;
    logic [15:0] word;
    int counted;

    initial begin
        wait (model.macro.tables_loaded);
        $display("dr_macro_model_tb: corner %s", model.macro.corner);

        // ------------------------------------------------------------------
        $display("dr_macro_model_tb: figures at the grid points");
        begin
            for (int v = 0; v < 4; v++)
                for (int t = 0; t < 3; t++) begin
                    check_close(model.macro.access_time(vdds[v], temps[t]), tacc[3 * v + t],
                                $sformatf("access_time(%0.1f, %0.0f)", vdds[v], temps[t]));
                    check_close(model.macro.wakeup_time(vdds[v], temps[t]), twake[3 * v + t],
                                $sformatf("wakeup_time(%0.1f, %0.0f)", vdds[v], temps[t]));
                    check_close(model.macro.retention_current(vdds[v], temps[t]), iret[3 * v + t],
                                $sformatf("retention_current(%0.1f, %0.0f)", vdds[v], temps[t]));
                end
        end

        // ------------------------------------------------------------------
        $display("dr_macro_model_tb: figures between the grid points");
        // halfway on VDD only, on TEMP only, and on both
        check_close(model.macro.access_time(0.85, 27.0), 8.5, "access_time(0.85, 27)");
        check_close(model.macro.wakeup_time(0.85, 27.0), 26.75, "wakeup_time(0.85, 27)");
        check_close(model.macro.retention_current(0.85, 27.0), 1.1, "retention_current(0.85, 27)");
        check_close(model.macro.access_time(0.8, 76.0), 11.0, "access_time(0.8, 76)");
        check_close(model.macro.wakeup_time(0.8, 76.0), 29.0, "wakeup_time(0.8, 76)");
        check_close(model.macro.retention_current(0.8, 76.0), 2.5, "retention_current(0.8, 76)");
        check_close(model.macro.access_time(0.95, 76.0), 6.625, "access_time(0.95, 76)");
        check_close(model.macro.wakeup_time(0.95, 76.0), 25.0, "wakeup_time(0.95, 76)");
        check_close(model.macro.retention_current(0.95, 76.0), 3.55, "retention_current(0.95, 76)");
        // unequal fractions on the two axes: 0.3 of VDD, 0.25 of TEMP
        check_close(model.macro.access_time(0.83, -23.25), 8.35, "access_time(0.83, -23.25)");
        check_close(model.macro.wakeup_time(0.83, -23.25), 26.3875, "wakeup_time(0.83, -23.25)");
        check_close(model.macro.retention_current(0.83, -23.25), 0.6625, "retention_current(0.83, -23.25)");
        // last segments: 0.7 of VDD, 0.75 of TEMP
        check_close(model.macro.access_time(1.07, 100.5), 4.7875, "access_time(1.07, 100.5)");
        check_close(model.macro.wakeup_time(1.07, 100.5), 22.8125, "wakeup_time(1.07, 100.5)");
        check_close(model.macro.retention_current(1.07, 100.5), 6.125, "retention_current(1.07, 100.5)");
        // held at the grid's ends beyond them
        check_close(model.macro.access_time(0.7, 150.0), 12.0, "access_time(0.7, 150), held at (0.8, 125)");
        check_close(model.macro.access_time(1.2, -60.0), 3.5, "access_time(1.2, -60), held at (1.1, -40)");
        check_close(model.macro.retention_current(1.2, 150.0), 8.0, "retention_current(1.2, 150), held at (1.1, 125)");
        // the exposed retention current follows VDD and TEMP
        vdd = 0.95;
        temp = 76.0;
        #1 check_close(iret_ua, 3.55, "IRET_UA at 0.95 V, 76 C");
        nominal();
        #1 check_close(iret_ua, 1.0, "IRET_UA at 0.8 V, 27 C");

        // ------------------------------------------------------------------
        $display("dr_macro_model_tb: power-up");
        check(VMAXOK === 1'b1, "VMAXOK high with VMAX 1.2 V, VDD 0.8 V");
        check(all_unknown(q), "Q unknown before the first read");
        check_read_unknown(4'd2, "read before any write");

        // ------------------------------------------------------------------
        $display("dr_macro_model_tb: reads after writes");
        write(4'd3, 16'h1234);
        check_read(4'd3, 16'h1234, "read after write");
        write_all();
        check_all("every word");
        // back to back: write, read the same word, write, read another
        write(4'd7, 16'hbeef);
        check_read(4'd7, 16'hbeef, "read right after its write");
        write(4'd8, 16'h0ff0);
        check_read(4'd7, 16'hbeef, "read after a write to another word");
        check_read(4'd8, 16'h0ff0, "read after a read");
        write(4'd7, pattern(7));
        write(4'd8, pattern(8));
        // Q holds through writes and idle cycles
        read(4'd5, word);
        write(4'd6, 16'hffff);
        idle(2);
        check(q === pattern(5), $sformatf("Q holds %h through a write and idle cycles (is %h)", pattern(5), q));
        write(4'd6, pattern(6));

        // ------------------------------------------------------------------
        $display("dr_macro_model_tb: access time");
        // 10 ns at 0.8 V, 27 C
        read_start(4'd1, rise);
        #0.5 check(all_unknown(q), "Q unknown 0.5 ns after the CLK rise of a read");
        #(rise + 10.0 - 0.05 - $realtime);
        check(all_unknown(q), "Q unknown 0.05 ns before 10 ns (0.8 V, 27 C)");
        #0.1 check(q === pattern(1), "Q holds the word 0.05 ns after 10 ns (0.8 V, 27 C)");
        // 3.5 ns at 1.1 V, -40 C
        next_setup();
        vdd = 1.1;
        temp = -40.0;
        read_start(4'd2, rise);
        #(rise + 3.5 - 0.05 - $realtime);
        check(all_unknown(q), "Q unknown 0.05 ns before 3.5 ns (1.1 V, -40 C)");
        #0.1 check(q === pattern(2), "Q holds the word 0.05 ns after 3.5 ns (1.1 V, -40 C)");
        // 8.35 ns at 0.83 V, -23.25 C
        next_setup();
        vdd = 0.83;
        temp = -23.25;
        read_start(4'd4, rise);
        #(rise + 8.35 - 0.05 - $realtime);
        check(all_unknown(q), "Q unknown 0.05 ns before 8.35 ns (0.83 V, -23.25 C)");
        #0.1 check(q === pattern(4), "Q holds the word 0.05 ns after 8.35 ns (0.83 V, -23.25 C)");
        next_setup();
        nominal();

        // ------------------------------------------------------------------
        $display("dr_macro_model_tb: retention and wake-up");
        // 0.8 V, 27 C: Q due 10 ns after the CLK rise, wake-up 28 ns, so an
        // access works from 18 ns after RET falls
        idle();
        RET = 1'b1;
        idle(2);
        counted = model.macro.unsafe_accesses;
        check_read_unknown(4'd3, "read with RET high");
        check(model.macro.unsafe_accesses == counted + 1, "read with RET high counted as an X access");
        write(4'd9, 16'h5555);
        check(model.macro.unsafe_accesses == counted + 2, "write with RET high counted as an X access");
        // RET falls 5 ns before the read: 5 + 10 < 28
        counted = model.macro.unsafe_accesses;
        access_after_wake(1'b0, 4'd3, 16'h0000, 5.0);
        strobe(word);
        check(all_unknown(word), $sformatf("read 5 ns after RET falls gives X (%h)", word));
        check(model.macro.unsafe_accesses == counted + 1, "read 5 ns after RET falls counted as an X access");
        // 17 ns before the read: 17 + 10 < 28
        idle();
        RET = 1'b1;
        access_after_wake(1'b0, 4'd3, 16'h0000, 17.0);
        strobe(word);
        check(all_unknown(word), $sformatf("read 17 ns after RET falls gives X (%h)", word));
        check(model.macro.unsafe_accesses == counted + 2, "read 17 ns after RET falls counted as an X access");
        // 19 ns before the read: 19 + 10 > 28
        idle();
        RET = 1'b1;
        access_after_wake(1'b0, 4'd3, 16'h0000, 19.0);
        strobe(word);
        check(word === pattern(3), $sformatf("read 19 ns after RET falls gives %h (%h)", pattern(3), word));
        check(model.macro.unsafe_accesses == counted + 2, "read 19 ns after RET falls not counted");
        // a write inside the wake-up time stores X
        idle();
        RET = 1'b1;
        access_after_wake(1'b1, 4'd10, 16'haaaa, 5.0);
        check(model.macro.unsafe_accesses == counted + 3, "write 5 ns after RET falls counted as an X access");
        idle(2);
        check_read_unknown(4'd10, "word written 5 ns after RET falls");
        check_read_unknown(4'd9, "word written with RET high");
        check_read(4'd11, pattern(11), "word beside the lost ones");
        write(4'd9, pattern(9));
        write(4'd10, pattern(10));
        // a long retention keeps the array
        idle();
        RET = 1'b1;
        idle(10);
        RET = 1'b0;
        idle(2);
        check_all("after retention");

        // ------------------------------------------------------------------
        $display("dr_macro_model_tb: supplies out of range");
        begin
            for (int fault = 0; fault < 8; fault++) begin
                next_setup();
                case (fault)
                    0: vdd = 0.79;
                    1: vdd = 1.11;
                    2: vmax = 1.13;
                    3: vmax = 1.27;
                    4: vret = 0.66;
                    5: vret = 0.74;
                    6: temp = -41.0;
                    7: temp = 126.0;
                endcase
                check_refused_read(4'd12, $sformatf("read at %s", range_faults[fault]));
                counted = model.macro.unsafe_accesses;
                write(4'd12, 16'h0000);
                check(model.macro.unsafe_accesses == counted + 1, $sformatf("write at %s counted", range_faults[fault]));
                next_setup();
                nominal();
                idle();
                check_read_unknown(4'd12, $sformatf("word written at %s", range_faults[fault]));
                check_read(4'd13, pattern(13), $sformatf("word beside it after %s", range_faults[fault]));
                write(4'd12, pattern(12));
            end
            // the ends of every range work
            next_setup();
            vdd = 1.1;
            vmax = 1.26;
            vret = 0.735;
            temp = 125.0;
            check_read(4'd12, pattern(12), "read at the high ends of every range");
            next_setup();
            vdd = 0.8;
            vmax = 1.14;
            vret = 0.665;
            temp = -40.0;
            check_read(4'd12, pattern(12), "read at the low ends of every range");
            next_setup();
            nominal();
            // a supply that leaves its range during a read
            read_start(4'd13, rise);
            #2 vmax = 1.1;
            #1 check(all_unknown(q), "Q unknown when VMAX leaves its range during a read");
            #10 vmax = 1.2;
            check(all_unknown(q), "Q stays unknown after that read's access time");
            check_read(4'd13, pattern(13), "next read after VMAX returns");
        end

        // ------------------------------------------------------------------
        $display("dr_macro_model_tb: unknown address and control");
        next_setup();
        ENA = 1'b1;
        WE = 1'b0;
        address = 4'b01x1;
        @(posedge CLK);
        idle();
        check(all_unknown(q), "read of an unknown address gives X");
        check_read(4'd5, pattern(5), "a read of an unknown address loses nothing");
        // write to 01x1: words 5 and 7 lost, 4 and 6 kept
        write(4'b01x1, 16'h0000);
        idle();
        check_read_unknown(4'd5, "word 5 after a write to 01x1");
        check_read_unknown(4'd7, "word 7 after a write to 01x1");
        check_read(4'd4, pattern(4), "word 4 after a write to 01x1");
        check_read(4'd6, pattern(6), "word 6 after a write to 01x1");
        write(4'd5, pattern(5));
        write(4'd7, pattern(7));
        // WE unknown: maybe a write
        next_setup();
        ENA = 1'b1;
        WE = 1'bx;
        address = 4'd14;
        data = 16'h0000;
        @(posedge CLK);
        idle();
        check(all_unknown(q), "access with WE unknown gives X");
        check_read_unknown(4'd14, "word 14 after an access with WE unknown");
        write(4'd14, pattern(14));
        // ENA unknown with WE low: maybe a read
        next_setup();
        ENA = 1'bx;
        WE = 1'b0;
        address = 4'd15;
        @(posedge CLK);
        idle();
        check(all_unknown(q), "access with ENA unknown gives X");
        check_read(4'd15, pattern(15), "ENA unknown in a read loses nothing");

        // ------------------------------------------------------------------
        $display("dr_macro_model_tb: WR");
        wr_fault = WR_EARLY;
        write(4'd0, 16'h0000);
        wr_fault = WR_RIGHT;
        idle();
        check_read_unknown(4'd0, "write whose WR falls 3 ns into the high phase");
        write(4'd0, pattern(0));
        counted = model.macro.unsafe_accesses;
        wr_fault = WR_NONE;
        write(4'd0, 16'h0000);
        wr_fault = WR_RIGHT;
        idle();
        check(model.macro.unsafe_accesses == counted + 1, "write without WR counted as an X access");
        check_read_unknown(4'd0, "write without WR");
        write(4'd0, pattern(0));
        // WR high at a read: the cell sees write bias
        next_setup();
        ENA = 1'b1;
        WE = 1'b0;
        address = 4'd1;
        WR = 1'b1;
        @(posedge CLK);
        idle();
        check(all_unknown(q), "read with WR high gives X");
        check_read_unknown(4'd1, "word read with WR high");
        write(4'd1, pattern(1));
        check_all("after the WR checks");

        // ------------------------------------------------------------------
        $display("dr_macro_model_tb: VRET in retention");
        idle();
        vret = 0.6;
        idle(2);
        vret = 0.7;
        check_all("VRET 0.6 V outside retention");
        idle();
        RET = 1'b1;
        idle(2);
        vret = 0.6;
        idle(2);
        vret = 0.7;
        idle(2);
        RET = 1'b0;
        idle(2);
        for (int word = 0; word < 16; word++)
            check_read_unknown(word[3:0], "after VRET 0.6 V in retention");
        write_all();
        check_all("rewritten after the loss");

        // ------------------------------------------------------------------
        $display("dr_macro_model_tb: VMAXOK");
        // take as VMAX passes VDD, release 20 mV below it
        vmax = 0.79;
        #1 check(VMAXOK === 1'b1, "VMAXOK stays high with VMAX 10 mV below VDD");
        vmax = 0.775;
        #1 check(VMAXOK === 1'b0, "VMAXOK falls with VMAX 25 mV below VDD");
        vmax = 0.795;
        #1 check(VMAXOK === 1'b0, "VMAXOK stays low with VMAX 5 mV below VDD");
        vmax = 0.805;
        #1 check(VMAXOK === 1'b1, "VMAXOK rises with VMAX 5 mV above VDD");
        vdd = 0.81;
        #1 check(VMAXOK === 1'b1, "VMAXOK stays high as VDD passes VMAX by 5 mV");
        vdd = 0.83;
        #1 check(VMAXOK === 1'b0, "VMAXOK falls as VDD passes VMAX by 25 mV");
        nominal();
        #1 check(VMAXOK === 1'b1, "VMAXOK high again at the nominal supplies");

        $display("dr_macro_model_tb: %0d checks, %0d accesses answered with X", checks, model.macro.unsafe_accesses);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "dr_macro_model_tb: %0d checks failed", failures);
        $finish;
    end

endmodule
