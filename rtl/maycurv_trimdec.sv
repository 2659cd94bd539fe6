// One-hot trim tap select, with every tap on in power-down.
module maycurv_trimdec (
    input  logic [4:0]  trim,  // trim code, 16 is mid-code
    input  logic        pd,    // power-down, active high
    output logic [31:0] sel    // tap switch gates
);

    always_comb begin
        if (pd) sel = '1;
        else    sel = 32'd1 << trim;
    end

endmodule
