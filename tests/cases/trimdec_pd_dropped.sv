// Trim decoder that ignores PD, for the tests of the reset bench.
module maycurv_trimdec (
    input  logic [4:0]  trim,
    input  logic        pd,
    output logic [31:0] sel
);

    always_comb sel = 32'd1 << trim;

endmodule
