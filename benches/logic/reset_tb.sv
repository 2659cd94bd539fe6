// Bring-up of the trim decoder behind the pin defaults, from open and from unknown pins.
`timescale 1ns / 1ps

module reset_tb;

    localparam int         SETTLE       = 20;        // ns
    localparam logic       PD_DEFAULT   = 1'b1;
    localparam logic [4:0] TRIM_DEFAULT = 5'b10000;

    logic        pd_drive;
    logic [4:0]  trim_drive;
    wire         PD;
    wire  [4:0]  TRIM;
    wire  [31:0] sel;

    int states             = 0;
    int unknown_outputs    = 0;  // in states whose outputs must be known
    int unknown_allowed    = 0;  // where an unknown pin may reach the outputs
    int optimistic_outputs = 0;  // known where the pins leave the tap undecided
    int wrong_outputs      = 0;

    // A driven x or z is a strong level. Only z releases the pin to its default.
    assign PD   = pd_drive;
    assign TRIM = trim_drive;

    maycurv_pins pins (.PD(PD), .TRIM(TRIM), .SEL(sel));

    // REFERENCE
    function automatic logic [31:0] decode(input logic pd, input logic [4:0] code);
        return pd ? '1 : 32'd1 << code;
    endfunction

    function automatic logic at_pin(input logic drive, input logic default_level);
        return drive === 1'bz ? default_level : drive;
    endfunction

    // Every way of resolving the unknown pins is decoded. A tap is decided when all of them
    // agree, and its value is then the only correct one.
    task automatic reference(input logic pd, input logic [4:0] code,
                             output logic [31:0] value, output logic [31:0] decided);
        logic [5:0]  pins_in;
        logic [5:0]  resolved;
        logic [31:0] first;
        logic [31:0] taps;
        pins_in = {pd, code};
        decided = '1;
        for (int pattern = 0; pattern < 64; pattern++) begin
            for (int bit_index = 0; bit_index < 6; bit_index++)
                resolved[bit_index] = $isunknown(pins_in[bit_index]) ? pattern[bit_index]
                                                                     : pins_in[bit_index];
            taps = decode(resolved[5], resolved[4:0]);
            if (pattern == 0) first = taps;
            decided &= ~(taps ^ first);
        end
        value = first;
    endtask

    // STATES
    task automatic hold(input string name, input logic pd_level, input logic [4:0] trim_level,
                        input bit must_be_known);
        logic [4:0]  trim_at_pins;
        logic [31:0] value;
        logic [31:0] decided;
        int unknown = 0;

        pd_drive   = pd_level;
        trim_drive = trim_level;
        #SETTLE;

        for (int bit_index = 0; bit_index < 5; bit_index++)
            trim_at_pins[bit_index] = at_pin(trim_level[bit_index], TRIM_DEFAULT[bit_index]);
        reference(at_pin(pd_level, PD_DEFAULT), trim_at_pins, value, decided);

        for (int tap = 0; tap < 32; tap++) begin
            if ($isunknown(sel[tap])) begin
                unknown++;
            end else if (!decided[tap]) begin
                optimistic_outputs++;
                $display("FAIL %s: tap %0d reads %b where the pins leave it undecided", name, tap, sel[tap]);
            end else if (sel[tap] !== value[tap]) begin
                wrong_outputs++;
                $display("FAIL %s: tap %0d reads %b, expected %b", name, tap, sel[tap], value[tap]);
            end
        end

        states++;
        if (must_be_known) unknown_outputs += unknown;
        else               unknown_allowed += unknown;
        $display("%-28s PD %b TRIM %b  SEL %b  unknown %0d", name, PD, TRIM, sel, unknown);
    endtask

    // Open pins come first, from the all-x state at time zero. An open PD and an asserted PD
    // must both power down whatever TRIM holds.
    initial begin
        hold("open pins",                 1'bz, 5'bzzzzz, 1);
        hold("driven unknown",            1'bx, 5'bxxxxx, 0);
        hold("PD asserted, TRIM unknown", 1'b1, 5'bxxxxx, 1);
        hold("PD open, TRIM unknown",     1'bz, 5'bxxxxx, 1);
        hold("PD unknown, TRIM open",     1'bx, 5'bzzzzz, 0);
        hold("PD low, TRIM open",         1'b0, 5'bzzzzz, 1);
        hold("PD low, TRIM unknown",      1'b0, 5'bxxxxx, 0);
        hold("PD low, TRIM4 unknown",     1'b0, 5'bx0000, 0);
        hold("open pins again",           1'bz, 5'bzzzzz, 1);

        $display("states = %0d", states);
        $display("unknown_allowed = %0d", unknown_allowed);
        $display("optimistic_outputs = %0d", optimistic_outputs);
        $display("wrong_outputs = %0d", wrong_outputs);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
