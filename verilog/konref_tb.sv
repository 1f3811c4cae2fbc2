// Konref behavioural view testbench

`timescale 1ns / 1ps

module konref_tb;

    localparam int VECTORS = 256;
    localparam int CODES = 32;
    localparam int LINES = 19;

    // Largest difference of a real output from the model's value, in V
    localparam real TOLERANCE = 1.0e-9;

    // Detailed messages before the bench only counts
    localparam int SHOWN_ERRORS = 20;

    // Every unknown test below uses a reduction, because Icarus 12 and 13 return 1 from
    // $isunknown on a concatenation of single bits even when each bit is known.

    // Pins, driven from time 0 so that no unknown reaches the view
    logic       VDD = 1'b1;
    logic       VSS = 1'b0;
    logic       EN = 1'b0;
    logic [4:0] TRIM = 5'd0;
    logic [1:0] SEL = 2'd0;
    real        VREF;
    real        VTEST;

    konref dut (
        .VDD(VDD),
        .VSS(VSS),
        .EN(EN),
        .TRIM(TRIM),
        .SEL(SEL),
        .VREF(VREF),
        .VTEST(VTEST)
    );

    // Second view with its pins open (Z) from time 0
    real open_vref;
    real open_vtest;

    konref open_pins (
        .VDD(1'b1),
        .VSS(1'b0),
        .EN(1'bz),
        .TRIM(5'bz),
        .SEL(2'bz),
        .VREF(open_vref),
        .VTEST(open_vtest)
    );

    wire [LINES-1:0] open_decoded = {
        open_pins.ENA, open_pins.ENB,
        open_pins.T4, open_pins.T3, open_pins.T2, open_pins.T1, open_pins.T0,
        open_pins.T4B, open_pins.T3B, open_pins.T2B, open_pins.T1B, open_pins.T0B,
        open_pins.S1, open_pins.S1B, open_pins.S2, open_pins.S2B, open_pins.S3, open_pins.S3B, open_pins.SOFF
    };

    // Decoded lines in table order: ena enb t4..t0 t4b..t0b s1 s1b s2 s2b s3 s3b soff
    wire [LINES-1:0] decoded = {
        dut.ENA, dut.ENB,
        dut.T4, dut.T3, dut.T2, dut.T1, dut.T0,
        dut.T4B, dut.T3B, dut.T2B, dut.T1B, dut.T0B,
        dut.S1, dut.S1B, dut.S2, dut.S2B, dut.S3, dut.S3B, dut.SOFF
    };

    // Truth table of the transistor pin logic
    logic [LINES-1:0] expected [0:VECTORS-1];
    bit               row_present [0:VECTORS-1];
    int               rows;

    // Tap table and readings of the model
    real tap_vref [0:CODES-1];
    bit  tap_present [0:CODES-1];
    real reading_vbe;
    real reading_vptat;
    bit  vbe_present;
    bit  vptat_present;
    int  taps;

    int errors = 0;
    int compared = 0;

    // Count and show an error
    task automatic fail(input string message);
        errors++;
        if (errors <= SHOWN_ERRORS)
            $display("konref_tb: error: %0s", message);
        else if (errors == SHOWN_ERRORS + 1)
            $display("konref_tb: further errors are counted only");
    endtask

    // Read the truth table that ngspice produced
    task automatic read_table(input string path);
        reg [8*256-1:0] line;
        int file, count, vector, line_number;
        byte first;
        logic en, ena, enb, s1, s1b, s2, s2b, s3, s3b, soff;
        logic [4:0] trim, t, tb;
        logic [1:0] sel;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "konref_tb: cannot open the truth table %0s", path);
        line_number = 0;
        while (!$feof(file)) begin
            line = 0;
            count = $fgets(line, file);
            line_number++;
            first = 0;
            if (count > 0)
                void'($sscanf(line, "%c", first));
            if (count > 0 && first != "#" && first != 0) begin
                count = $sscanf(line, "%d %b %b %b %b %b %b %b %b %b %b %b %b %b %b",
                                vector, en, trim, sel, ena, enb, t, tb, s1, s1b, s2, s2b, s3, s3b, soff);
                if (count != 15)
                    fail($sformatf("table line %0d is garbled", line_number));
                else if (vector < 0 || vector >= VECTORS)
                    fail($sformatf("table line %0d has vector %0d", line_number, vector));
                else if (row_present[vector])
                    fail($sformatf("table line %0d repeats vector %0d", line_number, vector));
                else if (^{en, trim, sel, ena, enb, t, tb, s1, s1b, s2, s2b, s3, s3b, soff} === 1'bx)
                    fail($sformatf("table line %0d has an unknown level", line_number));
                else if ({en, trim, sel} !== vector[7:0])
                    fail($sformatf("table line %0d has pins %b %b %b for vector %0d", line_number, en, trim, sel, vector));
                else begin
                    expected[vector] = {ena, enb, t, tb, s1, s1b, s2, s2b, s3, s3b, soff};
                    row_present[vector] = 1'b1;
                    rows++;
                end
            end
        end
        $fclose(file);
    endtask

    // Read the model's tap and reading lines
    task automatic read_taps(input string path);
        reg [8*256-1:0] line;
        reg [8*32-1:0] name;
        int file, count, code;
        real value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "konref_tb: cannot open the model lines %0s", path);
        while (!$feof(file)) begin
            line = 0;
            count = $fgets(line, file);
            if (count > 0) begin
                if ($sscanf(line, "model: tap %d = %f", code, value) == 2) begin
                    if (code < 0 || code >= CODES || tap_present[code])
                        fail($sformatf("model lines have a bad or repeated tap %0d", code));
                    else begin
                        tap_vref[code] = value;
                        tap_present[code] = 1'b1;
                        taps++;
                    end
                end else if ($sscanf(line, "model: reading %s = %f", name, value) == 2) begin
                    if (name == "vbe") begin
                        reading_vbe = value;
                        vbe_present = 1'b1;
                    end else if (name == "vptat") begin
                        reading_vptat = value;
                        vptat_present = 1'b1;
                    end
                end
            end
        end
        $fclose(file);
        if (taps != CODES)
            fail($sformatf("model lines have %0d taps, not %0d", taps, CODES));
        if (!vbe_present || !vptat_present)
            fail("model lines lack the vbe or vptat reading");
    endtask

    // Compare a real output with its expected value
    task automatic check_real(input string name, input real value, input real target, input string where);
        if (value != value)
            fail($sformatf("%0s: %0s is NaN", where, name));
        else if (value - target > TOLERANCE || target - value > TOLERANCE)
            fail($sformatf("%0s: %0s = %.9f V, expected %.9f V", where, name, value, target));
    endtask

    // Compare every output with the transistor table's row
    // VREF and VTEST follow the row's own enable, trim and select lines, so the real outputs
    // are checked against the netlist's decode, not against a second copy of it.
    task automatic check_outputs(input int vector, input string where);
        logic [LINES-1:0] row;
        real vref_target, vtest_target;
        compared++;
        if (^decoded === 1'bx)
            fail($sformatf("%0s: decoded lines are unknown (%b)", where, decoded));
        if (!row_present[vector]) begin
            fail($sformatf("%0s: the truth table has no row for vector %0d", where, vector));
        end else begin
            row = expected[vector];
            if (decoded !== row)
                fail($sformatf("%0s: decoded lines %b, transistor table %b", where, decoded, row));

            // Expected real outputs from the row's ENA, T4..T0 and S lines
            vref_target = row[18] ? tap_vref[row[16:12]] : 0.0;
            if (row[6])
                vtest_target = vref_target;
            else if (row[4])
                vtest_target = reading_vbe;
            else if (row[2])
                vtest_target = reading_vptat;
            else
                vtest_target = 0.0;
            check_real("VREF", VREF, vref_target, where);
            check_real("VTEST", VTEST, vtest_target, where);
        end
    endtask

    // Check the view with an unknown pin against the EN-low row of the known bits
    task automatic check_unknown_pin(input logic en, input logic [4:0] trim, input logic [1:0] sel);
        logic [4:0] trim_read;
        logic [1:0] sel_read;
        string where;
        {EN, TRIM, SEL} = {en, trim, sel};
        #10;
        where = $sformatf("EN=%b TRIM=%b SEL=%b", en, trim, sel);
        for (int bit_index = 0; bit_index < 5; bit_index++)
            trim_read[bit_index] = (trim[bit_index] === 1'b1);
        for (int bit_index = 0; bit_index < 2; bit_index++)
            sel_read[bit_index] = (sel[bit_index] === 1'b1);
        if (dut.input_unknown !== 1'b1)
            fail($sformatf("%0s: the view did not flag the unknown pin", where));
        check_outputs({1'b0, trim_read, sel_read}, where);
    endtask

    // Check the view without a defined supply: every line low, VREF and VTEST at 0 V
    task automatic check_supply(input logic vdd, input logic vss);
        string where;
        {VDD, VSS, EN, TRIM, SEL} = {vdd, vss, 1'b1, 5'd16, 2'b01};
        #10;
        where = $sformatf("VDD=%b VSS=%b", vdd, vss);
        compared++;
        if (decoded !== '0)
            fail($sformatf("%0s: decoded lines %b, expected all low", where, decoded));
        check_real("VREF", VREF, 0.0, where);
        check_real("VTEST", VTEST, 0.0, where);
        {VDD, VSS} = 2'b10;
    endtask

    string table_path;
    string taps_path;

    initial begin
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "konref_tb: give the truth table with +table=FILE");
        if (!$value$plusargs("taps=%s", taps_path))
            $fatal(1, "konref_tb: give the model lines with +taps=FILE");

        // Read the tables
        read_table(table_path);
        $display("konref_tb: %0d table rows from %0s", rows, table_path);
        read_taps(taps_path);
        $display("konref_tb: %0d taps from %0s", taps, taps_path);

        // Step through every EN, TRIM and SEL vector
        for (int vector = 0; vector < VECTORS; vector++) begin
            {EN, TRIM, SEL} = vector[7:0];
            #10;
            check_outputs(vector, $sformatf("vector %0d (EN=%b TRIM=%b SEL=%b)", vector, EN, TRIM, SEL));
            if (vector % 32 == 31)
                $display("konref_tb: vectors 0 to %0d compared, %0d errors", vector, errors);
        end

        // Drive unknown pins, each warned by the view
        $display("konref_tb: unknown pins and supplies, the view warns on each (the open pins warned at time 0)");
        check_unknown_pin(1'bx, 5'd16, 2'b01);
        check_unknown_pin(1'bz, 5'd31, 2'b11);
        check_unknown_pin(1'b1, 5'b1z001, 2'b10);
        check_unknown_pin(1'b1, 5'b0x110, 2'b00);
        check_unknown_pin(1'b1, 5'd16, 2'bx1);
        check_unknown_pin(1'b1, 5'd7, 2'b1z);
        check_supply(1'bx, 1'b0);
        check_supply(1'b1, 1'bz);

        // Check the view whose pins are open, read as vector 0 with EN low
        compared++;
        if (open_pins.input_unknown !== 1'b1)
            fail("open pins: the view did not flag them");
        if (!row_present[0])
            fail("open pins: the truth table has no row for vector 0");
        else if (open_decoded !== expected[0])
            fail($sformatf("open pins: decoded lines %b, transistor table %b", open_decoded, expected[0]));
        check_real("VREF", open_vref, 0.0, "open pins");
        check_real("VTEST", open_vtest, 0.0, "open pins");

        // Check the supply off, which is no error
        {VDD, VSS, EN, TRIM, SEL} = {1'b0, 1'b0, 1'b1, 5'd16, 2'b01};
        #10;
        compared++;
        if (decoded !== '0)
            fail($sformatf("VDD=0: decoded lines %b, expected all low", decoded));
        check_real("VREF", VREF, 0.0, "VDD=0");
        check_real("VTEST", VTEST, 0.0, "VDD=0");

        // Judge
        if (rows != VECTORS)
            fail($sformatf("the truth table has %0d rows, not %0d", rows, VECTORS));
        if (errors != 0)
            $fatal(1, "konref_tb: FAIL, %0d cases compared against %0d table rows and %0d taps, %0d errors",
                   compared, rows, taps, errors);
        $display("konref_tb: PASS, %0d cases compared against %0d table rows and %0d taps, 0 errors",
                 compared, rows, taps);
        $finish;
    end

endmodule
