* maycurv top level

* WHOLE CIRCUIT, MIRROR GATE RAIL IN TWO PIECES
* GPO is the OTA output and GPI everything else on the rail. maycurv joins them; the loop
* bench opens them to measure the OTA loop gain.
.subckt maycurv_inner VDD VSS VREF PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GPO GPI
xcore A B C TA TB VSS maycurv_core
xota VDD VSS TB TA GPO VBPO VBN VCP VCN PDI PDB COREOK maycurv_ota
xbias VDD VSS VBP VBN VCP VCN PDI PDB VBPO maycurv_bias
xstart VDD VSS GPI VBP VBN PDI PDB A VBPO COREOK DET maycurv_startup
xbank VDD VSS GPI VCP PDB A B C VREF DET maycurv_bank
xladder VDD VSS VREF PD PDI PDB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ maycurv_ladder
xdec TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PDI
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ VDD VSS maycurv_trimdec
.ends maycurv_inner

* IP PINS
.subckt maycurv VDD VSS VREF PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xinner VDD VSS VREF PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GP GP maycurv_inner
.ends maycurv
