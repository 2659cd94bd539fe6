// Real-valued model of the trim ladder as seen at VREF.
`timescale 1ns / 1ps

module maycurv_ladder_model (
    input  logic [31:0] sel,
    input  logic        pd,
    output real         vref,
    output logic        known   // inputs defined and a DC path
);

    localparam real VREF_MID = 0.900;
    localparam real STEP     = 1.00298;

    // The lowest tap that is on takes the whole mirror current to VSS, and the steps above it
    // carry none. With no tap on, VREF has no DC path and is undefined, in power-down too.
    always @* begin
        vref = 0.0;
        // Icarus 13 reports a concatenation of known variables as unknown, so each is tested
        // on its own.
        known = !$isunknown(pd) && !$isunknown(sel) && |sel;
        if (known && !pd)
            for (int tap = 31; tap >= 0; tap--)
                if (sel[tap]) vref = VREF_MID * STEP ** (tap - 16);
    end

endmodule
