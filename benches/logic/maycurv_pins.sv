// Pin defaults and power-down buffer of maycurv in front of the trim decoder.
`timescale 1ns / 1ps

module maycurv_pins (
    inout  wire        PD,
    inout  wire [4:0]  TRIM,
    output wire [31:0] SEL
);

    wire pd_bar;
    wire pd_internal;  // PDI of maycurv_out

    // PIN DEFAULTS
    // The pulls are weak, so a driven level wins over them, an unknown one included.
    pullup   (weak1) pd_default    (PD);
    pullup   (weak1) trim4_default (TRIM[4]);
    pulldown (weak0) trim3_default (TRIM[3]);
    pulldown (weak0) trim2_default (TRIM[2]);
    pulldown (weak0) trim1_default (TRIM[1]);
    pulldown (weak0) trim0_default (TRIM[0]);

    // POWER-DOWN BUFFER
    not pd_first  (pd_bar, PD);
    not pd_second (pd_internal, pd_bar);

    trimdec_view decoder (.trim(TRIM), .pd(pd_internal), .sel(SEL));

endmodule
