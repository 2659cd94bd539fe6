// Trim decoder as RTL or as the synthesised netlist, behind one set of vector ports.
`timescale 1ns / 1ps

module trimdec_view (
    input  wire [4:0]  trim,
    input  wire        pd,
    output wire [31:0] sel
);

`ifdef GATE_LEVEL
    // Yosys splits the ports of the netlist into escaped single bits
    maycurv_trimdec decoder (
        .\trim[0] (trim[0]), .\trim[1] (trim[1]), .\trim[2] (trim[2]), .\trim[3] (trim[3]),
        .\trim[4] (trim[4]),
        .pd(pd),
        .\sel[0] (sel[0]), .\sel[1] (sel[1]), .\sel[2] (sel[2]), .\sel[3] (sel[3]),
        .\sel[4] (sel[4]), .\sel[5] (sel[5]), .\sel[6] (sel[6]), .\sel[7] (sel[7]),
        .\sel[8] (sel[8]), .\sel[9] (sel[9]), .\sel[10] (sel[10]), .\sel[11] (sel[11]),
        .\sel[12] (sel[12]), .\sel[13] (sel[13]), .\sel[14] (sel[14]), .\sel[15] (sel[15]),
        .\sel[16] (sel[16]), .\sel[17] (sel[17]), .\sel[18] (sel[18]), .\sel[19] (sel[19]),
        .\sel[20] (sel[20]), .\sel[21] (sel[21]), .\sel[22] (sel[22]), .\sel[23] (sel[23]),
        .\sel[24] (sel[24]), .\sel[25] (sel[25]), .\sel[26] (sel[26]), .\sel[27] (sel[27]),
        .\sel[28] (sel[28]), .\sel[29] (sel[29]), .\sel[30] (sel[30]), .\sel[31] (sel[31])
    );
`else
    maycurv_trimdec decoder (.trim(trim), .pd(pd), .sel(sel));
`endif

endmodule
