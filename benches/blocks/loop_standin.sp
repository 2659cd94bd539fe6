.subckt maycurv_inner VDD VSS VREF PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GPO GPI

* BIAS
xbp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1
+ ad={int((1+1)/2)*2/1*0.29} as={int((1+2)/2)*2/1*0.29} pd={2*int((1+1)/2)*(2/1+0.29)} ps={2*int((1+2)/2)*(2/1+0.29)}
ibp VBP VSS 1u
vcp VBP VCP 0.25
xbn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1
+ ad={int((1+1)/2)*1/1*0.29} as={int((1+2)/2)*1/1*0.29} pd={2*int((1+1)/2)*(1/1+0.29)} ps={2*int((1+2)/2)*(1/1+0.29)}
ibn VDD VBN 1u
vcn VCN VBN 0.25
epdi PDI VSS PD VSS 1
epdb PDB VSS VDD PD 1

* START-UP
* Ideal current-sensed start-up: feeds node A until the output branch passes 2.45 uA.
bstart VDD A i=0.5*max(0, 2.45e-6 - i(vsense))
xst GPI VSS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1
+ ad={int((1+1)/2)*1/1*0.29} as={int((1+2)/2)*1/1*0.29} pd={2*int((1+1)/2)*(1/1+0.29)} ps={2*int((1+2)/2)*(1/1+0.29)}

* OTA
xota VDD VSS TB TA GPO VBP VBN VCP VCN PDI PDB VDD maycurv_ota

* MIRROR BANK
xma SA GPI VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=64 nf=8
+ ad={int((8+1)/2)*64/8*0.29} as={int((8+2)/2)*64/8*0.29} pd={2*int((8+1)/2)*(64/8+0.29)} ps={2*int((8+2)/2)*(64/8+0.29)}
xmac A VCP SA VDD sky130_fd_pr__pfet_01v8 L=1 W=16 nf=2
+ ad={int((2+1)/2)*16/2*0.29} as={int((2+2)/2)*16/2*0.29} pd={2*int((2+1)/2)*(16/2+0.29)} ps={2*int((2+2)/2)*(16/2+0.29)}
xmb SB GPI VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=64 nf=8
+ ad={int((8+1)/2)*64/8*0.29} as={int((8+2)/2)*64/8*0.29} pd={2*int((8+1)/2)*(64/8+0.29)} ps={2*int((8+2)/2)*(64/8+0.29)}
xmbc B VCP SB VDD sky130_fd_pr__pfet_01v8 L=1 W=16 nf=2
+ ad={int((2+1)/2)*16/2*0.29} as={int((2+2)/2)*16/2*0.29} pd={2*int((2+1)/2)*(16/2+0.29)} ps={2*int((2+2)/2)*(16/2+0.29)}
xmc1 SC1 GPI VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=64 nf=8
+ ad={int((8+1)/2)*64/8*0.29} as={int((8+2)/2)*64/8*0.29} pd={2*int((8+1)/2)*(64/8+0.29)} ps={2*int((8+2)/2)*(64/8+0.29)}
xmc1c C VCP SC1 VDD sky130_fd_pr__pfet_01v8 L=1 W=16 nf=2
+ ad={int((2+1)/2)*16/2*0.29} as={int((2+2)/2)*16/2*0.29} pd={2*int((2+1)/2)*(16/2+0.29)} ps={2*int((2+2)/2)*(16/2+0.29)}
xmc2 SC2 GPI VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=64 nf=8
+ ad={int((8+1)/2)*64/8*0.29} as={int((8+2)/2)*64/8*0.29} pd={2*int((8+1)/2)*(64/8+0.29)} ps={2*int((8+2)/2)*(64/8+0.29)}
xmc2c C VCP SC2 VDD sky130_fd_pr__pfet_01v8 L=1 W=16 nf=2
+ ad={int((2+1)/2)*16/2*0.29} as={int((2+2)/2)*16/2*0.29} pd={2*int((2+1)/2)*(16/2+0.29)} ps={2*int((2+2)/2)*(16/2+0.29)}
xmo SO GPI VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=64 nf=8
+ ad={int((8+1)/2)*64/8*0.29} as={int((8+2)/2)*64/8*0.29} pd={2*int((8+1)/2)*(64/8+0.29)} ps={2*int((8+2)/2)*(64/8+0.29)}
xmoc VREF VCP SO VDD sky130_fd_pr__pfet_01v8 L=1 W=16 nf=2
+ ad={int((2+1)/2)*16/2*0.29} as={int((2+2)/2)*16/2*0.29} pd={2*int((2+1)/2)*(16/2+0.29)} ps={2*int((2+2)/2)*(16/2+0.29)}
* An enlarged bank for matching roughly doubles the gate load on GP.
cbank GPI VDD 15p
vsense VREF VOUTR 0
rout VOUTR VSS 257k

* CORE
xq1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
r0 B E2 47k
xq2_0 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_9 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_10 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_11 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_12 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_13 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_14 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_15 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_16 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_17 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_18 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_19 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_20 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_21 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_22 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_23 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
r1a A TA 129.5k
r1b TA VSS 240.5k
r2a B TB 129.5k
r2b TB VSS 240.5k
r3 A C 75k
r4 B C 75k
xq3 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
