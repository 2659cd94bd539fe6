// Trim decoder with taps 3 and 4 swapped, for the tests of the logic bench.
module maycurv_trimdec (
    input  logic [4:0]  trim,
    input  logic        pd,
    output logic [31:0] sel
);

    wire [31:0] taps = (32'd1 << trim) | {32{pd}};

    assign sel = {taps[31:5], taps[3], taps[4], taps[2:0]};

endmodule
