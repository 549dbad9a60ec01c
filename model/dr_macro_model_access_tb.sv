// dr_macro_model_access_tb: access pattern replayed on the model
//
// The controller and the timed model take the cycles of the whole-macro access
// bench from +pattern=FILE (written by scripts/model_bench.py from
// measure/patterns.py), with the inputs moving as benches/stimulus/access.inc
// moves them and VMAX_GOOD high. Supplies and temperature come from +vdd,
// +vmax, +vret and +temp, the tables from +tables.
//
// Each read after the first is measured as measure/macro.py measures the
// transistors: from the CLK rise to the last Q bit taking its new value,
// every bit moving, and Q right when sampled before the next CLK rise. The
// worst is printed last. A wrong or unknown Q, an access the model refuses or
// an unreadable pattern stops the run with $fatal.

`timescale 1ns/1ps

module dr_macro_model_access_tb;

    localparam int BITS = 16;

    // pattern
    real period_ns = 0.0;
    real settle_ns = -1.0;
    real sample_before_ns = -1.0;
    int  rst_n_of [$];
    int  ce_of [$];
    int  we_of [$];
    int  ret_req_of [$];
    int  address_of [$];
    int  data_of [$];
    int  expect_of [$];

    // pins
    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        CE = 1'b0;
    logic        WE = 1'b0;
    logic        RET_REQ = 1'b0;
    logic        VMAX_GOOD = 1'b1;
    logic [3:0]  address = '0;
    logic [15:0] data = '0;
    wire  [15:0] q;
    wire         ENA, WR, RET, RDY, VMAXOK;
    real         vdd = 0.0;
    real         vmax = 0.0;
    real         vret = 0.0;
    real         temp = 0.0;
    real         iret_ua;

    dr_ctrl controller (
        .CLK, .RST_N, .CE, .WE, .RET_REQ, .VMAX_OK(VMAXOK), .VMAX_GOOD,
        .ENA, .WR, .RET, .RDY
    );

    dr_macro_model_bus model (
        .CLK, .ENA, .WE, .WR, .RET, .A(address), .D(data), .Q(q), .VMAXOK,
        .VDD(vdd), .VMAX(vmax), .VRET(vret), .TEMP(temp), .IRET_UA(iret_ua)
    );

    // ------------------------------------------------------------------
    // pattern file
    // ------------------------------------------------------------------

    task automatic load_pattern(input string path);
        int    file;
        int    line_number;
        string line;
        string keyword;
        real   value;
        int    fields [7];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "dr_macro_model_access_tb: cannot open pattern file '%s'", path);
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            keyword = "";
            if ($sscanf(line, "%s", keyword) != 1 || keyword[0] == "#")
                continue;
            if (keyword == "cycle") begin
                if ($sscanf(line, "cycle %d %d %d %d %d %d %d", fields[0], fields[1], fields[2], fields[3],
                            fields[4], fields[5], fields[6]) != 7)
                    $fatal(1, "dr_macro_model_access_tb: %s line %0d: a cycle needs 7 numbers", path, line_number);
                rst_n_of.push_back(fields[0]);
                ce_of.push_back(fields[1]);
                we_of.push_back(fields[2]);
                ret_req_of.push_back(fields[3]);
                address_of.push_back(fields[4]);
                data_of.push_back(fields[5]);
                expect_of.push_back(fields[6]);
            end else if (keyword == "period_ns" || keyword == "settle_ns" || keyword == "sample_before_ns") begin
                if ($sscanf(line, "%s %f", keyword, value) != 2)
                    $fatal(1, "dr_macro_model_access_tb: %s line %0d: %s needs a number", path, line_number, keyword);
                if (keyword == "period_ns")
                    period_ns = value;
                else if (keyword == "settle_ns")
                    settle_ns = value;
                else
                    sample_before_ns = value;
            end else begin
                $fatal(1, "dr_macro_model_access_tb: %s line %0d: unknown keyword '%s'", path, line_number, keyword);
            end
        end
        $fclose(file);
        if (!(period_ns > 0.0) || settle_ns < 0.0 || settle_ns >= period_ns / 2 ||
            sample_before_ns < 0.0 || sample_before_ns >= period_ns / 2)
            $fatal(1, "dr_macro_model_access_tb: %s: period_ns, settle_ns and sample_before_ns missing or out of range", path);
        if (ce_of.size() == 0)
            $fatal(1, "dr_macro_model_access_tb: %s: no cycles", path);
    endtask

    // ------------------------------------------------------------------
    // Q bit changes
    // ------------------------------------------------------------------

    logic [15:0] q_seen = 'x;
    realtime     changed [BITS];

    initial
        foreach (changed[bit_index])
            changed[bit_index] = 0.0;

    always @(q)
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            if (q[bit_index] !== q_seen[bit_index]) begin
                changed[bit_index] = $realtime;
                q_seen[bit_index] = q[bit_index];
            end

    // ------------------------------------------------------------------
    // replay
    // ------------------------------------------------------------------

    function automatic realtime rise_ns(input int cycle);
        return (cycle + 0.5) * period_ns;
    endfunction

    task automatic apply(input int cycle);
        RST_N = (rst_n_of[cycle] != 0);
        CE = (ce_of[cycle] != 0);
        WE = (we_of[cycle] != 0);
        RET_REQ = (ret_req_of[cycle] != 0);
        address = 4'(address_of[cycle]);
        data = 16'(data_of[cycle]);
    endtask

    // clock: low for half a period, then rising at each cycle's sampling edge
    initial begin
        wait (period_ns > 0.0);
        forever begin
            #(period_ns / 2) CLK = 1'b1;
            #(period_ns / 2) CLK = 1'b0;
        end
    end

    // inputs move settle_ns after each cycle's start, as the stimulus does
    initial begin
        string path;
        if (!$value$plusargs("pattern=%s", path))
            $fatal(1, "dr_macro_model_access_tb: no pattern file (give +pattern=FILE)");
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vmax=%f", vmax) ||
            !$value$plusargs("vret=%f", vret) || !$value$plusargs("temp=%f", temp))
            $fatal(1, "dr_macro_model_access_tb: give +vdd, +vmax, +vret and +temp");
        load_pattern(path);
        apply(0);
        for (int cycle = 1; cycle < ce_of.size(); cycle++) begin
            #(cycle * period_ns + settle_ns - $realtime);
            apply(cycle);
        end
    end

    // ------------------------------------------------------------------
    // access times
    // ------------------------------------------------------------------

    real worst_ns = 0.0;
    int  measured = 0;

    initial begin
        int          previous;
        int          reads;
        logic [15:0] expected;
        realtime rise;
        realtime latest;
        wait (ce_of.size() > 0);
        previous = -1;
        reads = 0;
        for (int cycle = 0; cycle < expect_of.size(); cycle++) begin
            if (expect_of[cycle] < 0)
                continue;
            reads++;
            expected = 16'(expect_of[cycle]);
            rise = rise_ns(cycle);
            #(rise_ns(cycle + 1) - sample_before_ns - $realtime);

            // Q sampled before the next CLK rise
            if (q !== expected)
                $fatal(1, "dr_macro_model_access_tb: read at %0.3f ns gave %h, expected %h", rise, q, expected);

            // the first read has no known word before it
            if (previous >= 0) begin
                if ((16'(previous) ^ expected) !== 16'hffff)
                    $fatal(1, "dr_macro_model_access_tb: the read at %0.3f ns leaves a bit where it was", rise);
                latest = rise;
                for (int bit_index = 0; bit_index < BITS; bit_index++) begin
                    if (!(changed[bit_index] > rise))
                        $fatal(1, "dr_macro_model_access_tb: Q%0d did not move in the read at %0.3f ns",
                               bit_index, rise);
                    if (changed[bit_index] > latest)
                        latest = changed[bit_index];
                end
                $display("dr_macro_model_access_tb: read at %0.3f ns, last bit %0.4f ns later", rise, latest - rise);
                if (latest - rise > worst_ns)
                    worst_ns = latest - rise;
                measured++;
            end
            previous = expect_of[cycle];
        end

        // the end of the pattern
        #(expect_of.size() * period_ns - $realtime);
        if (reads < 2)
            $fatal(1, "dr_macro_model_access_tb: the pattern has %0d reads, too few to measure", reads);
        if (model.macro.unsafe_accesses != 0)
            $fatal(1, "dr_macro_model_access_tb: the model refused %0d accesses (%s)",
                   model.macro.unsafe_accesses, model.macro.unsafe_reason);
        $display("dr_macro_model_access_tb: worst access %0.4f ns over %0d reads", worst_ns, measured);
        $finish;
    end

endmodule
