// One-hot trim tap select, with every tap on in power-down.
module maycurv_trimdec (
    input  logic [4:0]  trim,  // trim code, 16 is mid-code
    input  logic        pd,    // power-down, active high
    output logic [31:0] sel    // tap switch gates
);

    // PD is ORed into every tap rather than tested by an if, which would take the running
    // branch for an unknown PD and show a clean code in simulation where the gates give x.
    always_comb sel = (32'd1 << trim) | {32{pd}};

endmodule
