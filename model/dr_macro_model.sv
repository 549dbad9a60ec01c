// dr_macro_model: timed model of the macro
//
// Behavioural model of dr_macro for logic simulation in Icarus (-g2012); it is
// not synthesised. Access time, wake-up time and retention current come from
// a tables file of one process corner, read at time 0 and interpolated over a
// grid of VDD and temperature.
//
// Tables file: +tables=FILE, or the parameter TABLES when no plusarg is given.
// Blank lines and lines whose first non-blank character is # are skipped;
// every other line is a keyword and its values, separated by blanks:
//
//   corner   NAME
//   vdd_v    4 VDD points in volts, ascending, 0.8 first and 1.1 last
//   temp_c   3 temperatures in Celsius, ascending, -40 first and 125 last
//   tacc_ns  12 read access times
//   twake_ns 12 wake-up times
//   iret_ua  12 retention currents
//
// A figure's 12 values run over VDD in axis order and, within each VDD, over
// the temperatures in axis order: (vdd 1, temp 1), (vdd 1, temp 2), ...
// Each keyword appears once. A missing file, a missing keyword, a line with
// too few or too many values, a value that does not parse, a figure that is
// not positive or an axis that does not span the specification's range stops
// the simulation with $fatal.

`timescale 1ns/1ps

module dr_macro_model #(
    parameter string TABLES = "",
    // VMAXOK rises as VMAX passes VDD and falls 20 mV below it: dr_vsel.sp
    // trips with equal device counts where the rails meet, and releases the
    // well, and VMAXOK with it, 20 to 35 mV below the higher rail
    parameter real VMAXOK_TAKE_V    = 0.0,
    parameter real VMAXOK_RELEASE_V = 0.020
) (
    input  logic CLK,
    input  logic ENA,
    input  logic WE,
    input  logic WR,
    input  logic RET,
    input  logic A0, A1, A2, A3,
    input  logic D0, D1, D2, D3, D4, D5, D6, D7,
    input  logic D8, D9, D10, D11, D12, D13, D14, D15,
    output logic Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7,
    output logic Q8, Q9, Q10, Q11, Q12, Q13, Q14, Q15,
    output logic VMAXOK,
    // supplies in volts, temperature in Celsius
    input  real  VDD,
    input  real  VMAX,
    input  real  VRET,
    input  real  TEMP,
    // retention current at the present VDD and TEMP, from the tables
    output real  IRET_UA
);

    // specification ranges
    localparam real VDD_LOW   = 0.8;
    localparam real VDD_HIGH  = 1.1;
    localparam real VMAX_LOW  = 1.14;
    localparam real VMAX_HIGH = 1.26;
    localparam real VRET_LOW  = 0.665;
    localparam real VRET_HIGH = 0.735;
    localparam real TEMP_LOW  = -40.0;
    localparam real TEMP_HIGH = 125.0;

    // table grid
    localparam int VDD_POINTS  = 4;
    localparam int TEMP_POINTS = 3;
    localparam int GRID_POINTS = VDD_POINTS * TEMP_POINTS;
    localparam int FIGURES     = 3;
    localparam int TACC        = 0;
    localparam int TWAKE       = 1;
    localparam int IRET        = 2;
    string table_keywords [6] = '{"corner", "vdd_v", "temp_c", "tacc_ns", "twake_ns", "iret_ua"};
    // axis ends must meet the specification's range this closely
    localparam real AXIS_TOLERANCE = 1e-6;

    localparam int WORDS = 16;

    real   vdd_axis [VDD_POINTS];
    real   temp_axis [TEMP_POINTS];
    real   grid [FIGURES][VDD_POINTS][TEMP_POINTS];
    string corner = "";
    bit    tables_loaded = 1'b0;

    // accesses the model answered with X, for a bench to read
    int    unsafe_accesses = 0;
    string unsafe_reason = "";

    // pins as words
    wire  [3:0]  address = {A3, A2, A1, A0};
    wire  [15:0] data = {D15, D14, D13, D12, D11, D10, D9, D8, D7, D6, D5, D4, D3, D2, D1, D0};
    logic [15:0] q_word = 'x;
    assign {Q15, Q14, Q13, Q12, Q11, Q10, Q9, Q8, Q7, Q6, Q5, Q4, Q3, Q2, Q1, Q0} = q_word;

    logic [15:0] memory [WORDS];

    // ------------------------------------------------------------------
    // tables file
    // ------------------------------------------------------------------

    // tab, line feed and carriage return by code: Icarus 13 reads "\r" as "r"
    function automatic bit is_blank(input byte character);
        return character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    // a decimal number: sign, digits, point, digits, exponent
    function automatic bit is_number(input string text);
        int position;
        int digits;
        int exponent_digits;
        position = 0;
        digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            exponent_digits = 0;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                return 1'b0;
        end
        return position == text.len();
    endfunction

    // the present line's words, and the values after its keyword
    // (module queues: Icarus 13 takes no queue as a task argument)
    string tokens[$];
    real   values[$];

    // values of one line after its keyword, checked for count and form
    task automatic parse_values(input string path, input int line_number, input string keyword,
                                input int count);
        values.delete();
        if (tokens.size() - 1 != count)
            $fatal(1, "dr_macro_model: %s line %0d: %s needs %0d values, found %0d",
                   path, line_number, keyword, count, tokens.size() - 1);
        for (int index = 1; index < tokens.size(); index++) begin
            if (!is_number(tokens[index]))
                $fatal(1, "dr_macro_model: %s line %0d: %s value %0d, '%s', is not a number",
                       path, line_number, keyword, index, tokens[index]);
            values.push_back(tokens[index].atoreal());
        end
    endtask

    task automatic check_axis(input string path, input string keyword, input real low, input real high);
        for (int index = 1; index < values.size(); index++)
            if (values[index] <= values[index - 1])
                $fatal(1, "dr_macro_model: %s: %s is not ascending", path, keyword);
        if (values[0] < low - AXIS_TOLERANCE || values[0] > low + AXIS_TOLERANCE ||
            values[values.size() - 1] < high - AXIS_TOLERANCE ||
            values[values.size() - 1] > high + AXIS_TOLERANCE)
            $fatal(1, "dr_macro_model: %s: %s must run from %g to %g", path, keyword, low, high);
    endtask

    task automatic load_tables(input string path);
        int    file;
        int    line_number;
        string line;
        int    start;
        string keyword;
        int    figure;
        int    slot;
        logic [5:0] seen;

        seen = '0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "dr_macro_model: cannot open tables file '%s'", path);
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;

            // split on blanks
            tokens.delete();
            start = 0;
            for (int position = 0; position <= line.len(); position++) begin
                if (position == line.len() || is_blank(line[position])) begin
                    if (position > start)
                        tokens.push_back(line.substr(start, position - 1));
                    start = position + 1;
                end
            end

            // blank and comment lines
            if (tokens.size() == 0)
                continue;
            keyword = tokens[0];
            if (keyword[0] == "#")
                continue;

            // each keyword once
            slot = -1;
            foreach (table_keywords[index])
                if (keyword == table_keywords[index])
                    slot = index;
            if (slot < 0)
                $fatal(1, "dr_macro_model: %s line %0d: unknown keyword '%s'", path, line_number, keyword);
            if (seen[slot])
                $fatal(1, "dr_macro_model: %s line %0d: %s given twice", path, line_number, keyword);
            seen[slot] = 1'b1;

            if (keyword == "corner") begin
                if (tokens.size() != 2)
                    $fatal(1, "dr_macro_model: %s line %0d: corner needs one name", path, line_number);
                corner = tokens[1];
            end else if (keyword == "vdd_v") begin
                parse_values(path, line_number, keyword, VDD_POINTS);
                check_axis(path, keyword, VDD_LOW, VDD_HIGH);
                foreach (vdd_axis[index])
                    vdd_axis[index] = values[index];
            end else if (keyword == "temp_c") begin
                parse_values(path, line_number, keyword, TEMP_POINTS);
                check_axis(path, keyword, TEMP_LOW, TEMP_HIGH);
                foreach (temp_axis[index])
                    temp_axis[index] = values[index];
            end else begin
                figure = (keyword == "tacc_ns") ? TACC : (keyword == "twake_ns") ? TWAKE : IRET;
                parse_values(path, line_number, keyword, GRID_POINTS);
                for (int index = 0; index < GRID_POINTS; index++) begin
                    if (!(values[index] > 0.0))
                        $fatal(1, "dr_macro_model: %s line %0d: %s value %0d is not positive",
                               path, line_number, keyword, index + 1);
                    grid[figure][index / TEMP_POINTS][index % TEMP_POINTS] = values[index];
                end
            end
        end
        $fclose(file);

        if (seen != 6'b111111)
            $fatal(1, "dr_macro_model: %s: needs corner, vdd_v, temp_c, tacc_ns, twake_ns and iret_ua", path);
        $display("dr_macro_model: tables of corner %s from %s", corner, path);
    endtask

    initial begin
        string path;
        path = TABLES;
        if (!$value$plusargs("tables=%s", path) && path == "")
            $fatal(1, "dr_macro_model: no tables file (give +tables=FILE or the parameter TABLES)");
        load_tables(path);
        tables_loaded = 1'b1;
    end

    // ------------------------------------------------------------------
    // figures
    // ------------------------------------------------------------------

    function automatic real clamp(input real value, input real low, input real high);
        return (value < low) ? low : (value > high) ? high : value;
    endfunction

    // bilinear interpolation of one figure, held at the grid's ends
    function automatic real bilinear(input int figure, input real vdd, input real temp);
        int  vdd_index;
        int  temp_index;
        real vdd_fraction;
        real temp_fraction;
        real at_low_vdd;
        real at_high_vdd;

        vdd  = clamp(vdd, vdd_axis[0], vdd_axis[VDD_POINTS - 1]);
        temp = clamp(temp, temp_axis[0], temp_axis[TEMP_POINTS - 1]);

        // the segment that holds the point
        vdd_index = 0;
        while (vdd_index < VDD_POINTS - 2 && vdd > vdd_axis[vdd_index + 1])
            vdd_index++;
        temp_index = 0;
        while (temp_index < TEMP_POINTS - 2 && temp > temp_axis[temp_index + 1])
            temp_index++;

        vdd_fraction  = (vdd - vdd_axis[vdd_index]) / (vdd_axis[vdd_index + 1] - vdd_axis[vdd_index]);
        temp_fraction = (temp - temp_axis[temp_index]) / (temp_axis[temp_index + 1] - temp_axis[temp_index]);

        at_low_vdd  = grid[figure][vdd_index][temp_index] +
                      temp_fraction * (grid[figure][vdd_index][temp_index + 1] - grid[figure][vdd_index][temp_index]);
        at_high_vdd = grid[figure][vdd_index + 1][temp_index] +
                      temp_fraction * (grid[figure][vdd_index + 1][temp_index + 1] - grid[figure][vdd_index + 1][temp_index]);
        return at_low_vdd + vdd_fraction * (at_high_vdd - at_low_vdd);
    endfunction

    // CLK rise of a read to its last Q bit, ns
    function automatic real access_time(input real vdd, input real temp);
        return bilinear(TACC, vdd, temp);
    endfunction

    // CLK rise that lowers RET to the last Q bit of the first read after it, ns
    function automatic real wakeup_time(input real vdd, input real temp);
        return bilinear(TWAKE, vdd, temp);
    endfunction

    // current from all supplies in retention, uA
    function automatic real retention_current(input real vdd, input real temp);
        return bilinear(IRET, vdd, temp);
    endfunction

    always begin
        IRET_UA = tables_loaded ? retention_current(VDD, TEMP) : 0.0;
        @(VDD, TEMP, tables_loaded);
    end

    // ------------------------------------------------------------------
    // supplies
    // ------------------------------------------------------------------

    function automatic string supply_fault();
        if (VDD < VDD_LOW || VDD > VDD_HIGH)
            return $sformatf("VDD %0.3f V outside %0.3f to %0.3f V", VDD, VDD_LOW, VDD_HIGH);
        if (VMAX < VMAX_LOW || VMAX > VMAX_HIGH)
            return $sformatf("VMAX %0.3f V outside %0.3f to %0.3f V", VMAX, VMAX_LOW, VMAX_HIGH);
        if (VRET < VRET_LOW || VRET > VRET_HIGH)
            return $sformatf("VRET %0.3f V outside %0.3f to %0.3f V", VRET, VRET_LOW, VRET_HIGH);
        if (TEMP < TEMP_LOW || TEMP > TEMP_HIGH)
            return $sformatf("TEMP %0.1f C outside %0.1f to %0.1f C", TEMP, TEMP_LOW, TEMP_HIGH);
        return "";
    endfunction

    // VMAXOK with the selector's hysteresis
    always begin
        if (VMAX > VDD + VMAXOK_TAKE_V)
            VMAXOK = 1'b1;
        else if (VMAX < VDD - VMAXOK_RELEASE_V || VMAXOK !== 1'b1)
            VMAXOK = 1'b0;
        @(VDD, VMAX);
    end

    // ------------------------------------------------------------------
    // array
    // ------------------------------------------------------------------

    // words an address may select: every word that matches its known bits
    function automatic bit may_select(input logic [3:0] selected, input int word);
        logic [3:0] candidate;
        candidate = word[3:0];
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (selected[bit_index] !== 1'bx && selected[bit_index] !== 1'bz &&
                selected[bit_index] !== candidate[bit_index])
                return 1'b0;
        return 1'b1;
    endfunction

    task automatic lose_words(input logic [3:0] selected);
        for (int word = 0; word < WORDS; word++)
            if (may_select(selected, word))
                memory[word] = 'x;
    endtask

    function automatic bit array_known();
        for (int word = 0; word < WORDS; word++)
            if ((^memory[word]) !== 1'bx)
                return 1'b1;
        return 1'b0;
    endfunction

    initial
        for (int word = 0; word < WORDS; word++)
            memory[word] = 'x;

    // retention keeps the array only with VRET in range
    always begin
        if (RET !== 1'b0 && (VRET < VRET_LOW || VRET > VRET_HIGH)) begin
            if (array_known())
                $display("dr_macro_model: array lost at %0.3f ns: VRET %0.3f V in retention", $realtime, VRET);
            for (int word = 0; word < WORDS; word++)
                memory[word] = 'x;
        end
        @(RET, VRET);
    end

    // ------------------------------------------------------------------
    // accesses
    // ------------------------------------------------------------------

    // wake-up starts when RET falls
    // The wake-up time as measured ends with the first read's last Q bit, so
    // an access is early when its Q would be due before the wake-up time has
    // passed, whether it reads or writes.
    realtime ret_fall_time = -1.0e9;
    always @(negedge RET)
        ret_fall_time = $realtime;

    // access in progress
    bit          read_open = 1'b0;
    bit          read_high = 1'b0;
    bit          write_open = 1'b0;
    logic [3:0]  access_address;
    logic [15:0] write_word;

    // each read carries a number; Q settles only for the latest read
    int          read_number = 0;
    int          settled_number = 0;
    logic [15:0] read_word;

    task automatic note_unsafe(input string reason);
        unsafe_accesses++;
        unsafe_reason = reason;
        $display("dr_macro_model: X at %0.3f ns: %s", $realtime, reason);
    endtask

    // an access in progress goes wrong
    task automatic spoil(input string reason, input bit lose_read_word);
        note_unsafe(reason);
        if (read_open) begin
            read_number++;
            q_word = 'x;
            read_open = 1'b0;
            read_high = 1'b0;
            if (lose_read_word)
                lose_words(access_address);
        end
        if (write_open) begin
            lose_words(access_address);
            write_open = 1'b0;
        end
    endtask

    // why an access at this CLK rise gives X, or "" when it works
    function automatic string access_fault(input bit may_write);
        string fault;
        if (!tables_loaded)
            return "tables not loaded";
        if (ENA !== 1'b1 || WE === 1'bx || WE === 1'bz || RET === 1'bx || RET === 1'bz ||
            (^address) === 1'bx)
            return "unknown address or control";
        if (RET === 1'b1)
            return "access with RET high";
        if (!may_write && WR !== 1'b0)
            return "WR high at a read";
        fault = supply_fault();
        if (fault != "")
            return fault;
        if ($realtime + access_time(VDD, TEMP) < ret_fall_time + wakeup_time(VDD, TEMP))
            return $sformatf("access %0.3f ns after RET fell, inside the wake-up time", $realtime - ret_fall_time);
        return "";
    endfunction

    always @(posedge CLK) begin
        string fault;
        bit    may_write;
        if (ENA !== 1'b0) begin
            may_write = (WE !== 1'b0);
            fault = access_fault(may_write);

            // a new access ends any read still settling
            read_number++;
            read_open = 1'b0;

            if (fault != "") begin
                note_unsafe(fault);
                q_word <= 'x;
                // a read with WR high puts write bias on its cell
                if (may_write || WR !== 1'b0)
                    lose_words(address);
            end else if (WE === 1'b1) begin
                write_open = 1'b1;
                access_address = address;
                write_word = data;
            end else begin
                read_open = 1'b1;
                read_high = 1'b1;
                access_address = address;
                read_word = memory[address];
                q_word <= 'x;
                settled_number <= #(access_time(VDD, TEMP)) read_number;
            end
        end
    end

    // read data after the access time
    always @(settled_number)
        if (read_open && settled_number == read_number) begin
            q_word = read_word;
            read_open = 1'b0;
        end

    // the write lands at CLK fall if WR held through the high phase
    always @(negedge CLK) begin
        read_high = 1'b0;
        if (write_open) begin
            if (WR === 1'b1) begin
                memory[access_address] = write_word;
                write_open = 1'b0;
            end else begin
                spoil("WR not high at the end of a write", 1'b0);
            end
        end
    end

    // WR must stay low through a read and high through a write
    always @(WR) begin
        if (read_open && read_high && CLK === 1'b1 && WR !== 1'b0)
            spoil("WR rose during a read", 1'b1);
        if (write_open && CLK === 1'b1 && WR !== 1'b1)
            spoil("WR fell before CLK fell in a write", 1'b0);
    end

    // retention or a supply leaving its range during an access
    always @(RET)
        if ((read_open || write_open) && RET !== 1'b0)
            spoil("RET rose during an access", 1'b0);

    always @(VDD, VMAX, VRET, TEMP)
        if ((read_open || write_open) && supply_fault() != "")
            spoil(supply_fault(), 1'b0);

endmodule

// dr_macro_model_bus: the model with its address, data and Q pins as buses,
// for benches that give the tables by +tables; the model itself is the
// instance macro
module dr_macro_model_bus (
    input  logic        CLK,
    input  logic        ENA,
    input  logic        WE,
    input  logic        WR,
    input  logic        RET,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    output logic        VMAXOK,
    input  real         VDD,
    input  real         VMAX,
    input  real         VRET,
    input  real         TEMP,
    output real         IRET_UA
);

    dr_macro_model macro (
        .CLK, .ENA, .WE, .WR, .RET,
        .A0(A[0]), .A1(A[1]), .A2(A[2]), .A3(A[3]),
        .D0(D[0]), .D1(D[1]), .D2(D[2]), .D3(D[3]),
        .D4(D[4]), .D5(D[5]), .D6(D[6]), .D7(D[7]),
        .D8(D[8]), .D9(D[9]), .D10(D[10]), .D11(D[11]),
        .D12(D[12]), .D13(D[13]), .D14(D[14]), .D15(D[15]),
        .Q0(Q[0]), .Q1(Q[1]), .Q2(Q[2]), .Q3(Q[3]),
        .Q4(Q[4]), .Q5(Q[5]), .Q6(Q[6]), .Q7(Q[7]),
        .Q8(Q[8]), .Q9(Q[9]), .Q10(Q[10]), .Q11(Q[11]),
        .Q12(Q[12]), .Q13(Q[13]), .Q14(Q[14]), .Q15(Q[15]),
        .VMAXOK, .VDD, .VMAX, .VRET, .TEMP, .IRET_UA
    );

endmodule
