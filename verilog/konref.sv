// Konref behavioural view

`timescale 1ns / 1ps

module konref (
    input  wire       VDD,
    input  wire       VSS,
    input  wire       EN,
    input  wire [4:0] TRIM,
    input  wire [1:0] SEL,
    output real       VREF,
    output real       VTEST
);

    `include "konref_taps.svh"

    // Decoded lines, named as in konref_logic
    logic ENA, ENB;
    logic T4, T3, T2, T1, T0;
    logic T4B, T3B, T2B, T1B, T0B;
    logic S1, S1B, S2, S2B, S3, S3B, SOFF;

    // Input checks
    logic powered;
    logic supply_unknown;
    logic input_unknown;

    // Inputs as the decoder reads them
    logic       enable;
    logic [4:0] trim_code;
    logic [1:0] select;

    // Check the supply and the pins
    // An unknown pin reads as 0, and EN as 0 whenever any pin is unknown, so the view
    // powers down to a defined state instead of passing the X on. The tests use a reduction,
    // because Icarus 12 and 13 return 1 from $isunknown on a concatenation of known bits.
    always_comb begin
        supply_unknown = (^{VDD, VSS} === 1'bx);
        powered = !supply_unknown && VDD && !VSS;
        input_unknown = (^{EN, TRIM, SEL} === 1'bx);
        for (int bit_index = 0; bit_index < 5; bit_index++)
            trim_code[bit_index] = (TRIM[bit_index] === 1'b1);
        for (int bit_index = 0; bit_index < 2; bit_index++)
            select[bit_index] = (SEL[bit_index] === 1'b1);
        enable = (EN === 1'b1) && !input_unknown;
    end

    // Decode the pins as konref_logic does
    always_comb begin
        ENA = enable;
        ENB = !enable;
        {T4, T3, T2, T1, T0} = trim_code;
        {T4B, T3B, T2B, T1B, T0B} = ~trim_code;
        S1 = enable && select == 2'b01;
        S2 = enable && select == 2'b10;
        S3 = enable && select == 2'b11;
        S1B = !S1;
        S2B = !S2;
        S3B = !S3;
        SOFF = !(S1 || S2 || S3);

        // Pull every line to VSS without a supply
        if (!powered) begin
            {ENA, ENB, T4, T3, T2, T1, T0, T4B, T3B, T2B, T1B, T0B} = '0;
            {S1, S1B, S2, S2B, S3, S3B, SOFF} = '0;
        end
    end

    // Drive VREF from the tap table and VTEST from the selected signal
    assign VREF = (powered && ENA) ? konref_tap_vref(trim_code) : 0.0;
    assign VTEST = S1 ? VREF : S2 ? KONREF_VBE : S3 ? KONREF_VPTAT : 0.0;

    // Warn on an unknown supply or pin
    // synthesis translate_off
    task automatic report_unknown;
        if (^{VDD, VSS} === 1'bx)
            $warning("konref: VDD or VSS is unknown (VDD=%b VSS=%b), every line is held low and VREF at 0 V", VDD, VSS);
        else if (VDD && !VSS && ^{EN, TRIM, SEL} === 1'bx)
            $warning("konref: unknown pin (EN=%b TRIM=%b SEL=%b) is read as 0, and the reference is powered down", EN, TRIM, SEL);
    endtask

    // Check once after the drivers' start at time 0, since a pin left open never changes
    initial #0 report_unknown();

    always @(VDD, VSS, EN, TRIM, SEL)
        report_unknown();
    // synthesis translate_on

endmodule
