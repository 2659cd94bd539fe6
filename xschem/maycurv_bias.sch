v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BETA MULTIPLIER} 0 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=VBN}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {unit source, mirrors VBP} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VSS}
T {unit sink, sets VBN} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M3 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -270 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 320 -330 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 320 -300 0 0 {name=l12 lab=VDD}
T {unit source, sets VBP} 340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M4 L=4 W=8 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -130 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 320 -70 0 0 {name=l15 lab=SOURCE}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=VSS}
T {8 units} 340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 20 0 0 {name=R1 L=122.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 -10 0 0 {name=l17 lab=SOURCE}
C {lab_pin.sym} 320 50 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 300 20 0 0 {name=l19 lab=VSS}
T {sets 1 uA per unit} 350 10 0 0 0.2 0.2 {}
T {CASCODE GATES} 600 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M5 L=16 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -270 0 0 {name=l20 lab=VCP}
C {lab_pin.sym} 580 -300 0 0 {name=l21 lab=VCP}
C {lab_pin.sym} 620 -330 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 620 -300 0 0 {name=l23 lab=VDD}
T {long L, VSG about 0.26 V over VBP at slow, so the degenerated bank keeps its saturation there} 640 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M6 L=10 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -130 0 0 {name=l24 lab=VCP}
C {lab_pin.sym} 580 -100 0 0 {name=l25 lab=VBN}
C {lab_pin.sym} 620 -70 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l27 lab=VSS}
T {0.4 of a unit} 640 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M7 L=10 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -270 0 0 {name=l28 lab=VCN}
C {lab_pin.sym} 880 -300 0 0 {name=l29 lab=VBP}
C {lab_pin.sym} 920 -330 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 920 -300 0 0 {name=l31 lab=VDD}
T {0.4 of a unit} 940 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M8 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -130 0 0 {name=l32 lab=VCN}
C {lab_pin.sym} 880 -100 0 0 {name=l33 lab=VCN}
C {lab_pin.sym} 920 -70 0 0 {name=l34 lab=STACK}
C {lab_pin.sym} 920 -100 0 0 {name=l35 lab=VSS}
T {two long devices, VGS 0.25 V over VBN} 940 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 20 0 0 {name=M13 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -10 0 0 {name=l36 lab=STACK}
C {lab_pin.sym} 880 20 0 0 {name=l37 lab=VCN}
C {lab_pin.sym} 920 50 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 920 20 0 0 {name=l39 lab=VSS}
T {POWER-DOWN CLAMPS} 1200 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M9 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -270 0 0 {name=l40 lab=VBP}
C {lab_pin.sym} 1180 -300 0 0 {name=l41 lab=PDB}
C {lab_pin.sym} 1220 -330 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1220 -300 0 0 {name=l43 lab=VDD}
T {L 0.5 for low leakage} 1240 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M10 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -270 0 0 {name=l44 lab=VCP}
C {lab_pin.sym} 1380 -300 0 0 {name=l45 lab=PDB}
C {lab_pin.sym} 1420 -330 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1420 -300 0 0 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -130 0 0 {name=l48 lab=VBN}
C {lab_pin.sym} 1180 -100 0 0 {name=l49 lab=PDI}
C {lab_pin.sym} 1220 -70 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1220 -100 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -130 0 0 {name=l52 lab=VCN}
C {lab_pin.sym} 1380 -100 0 0 {name=l53 lab=PDI}
C {lab_pin.sym} 1420 -70 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1420 -100 0 0 {name=l55 lab=VSS}
T {ESTIMATED WIRE LOADS} 1200 60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 140 0 0 {name=C1 gnd=VDD value=50f m=1}
C {lab_pin.sym} 1200 130 0 0 {name=l56 lab=VBP}
C {devices/parax_cap.sym} 1320 140 0 0 {name=C2 gnd=VDD value=50f m=1}
C {lab_pin.sym} 1320 130 0 0 {name=l57 lab=VCP}
C {devices/parax_cap.sym} 1440 140 0 0 {name=C3 gnd=VSS value=50f m=1}
C {lab_pin.sym} 1440 130 0 0 {name=l58 lab=VBN}
C {devices/parax_cap.sym} 1560 140 0 0 {name=C4 gnd=VSS value=50f m=1}
C {lab_pin.sym} 1560 130 0 0 {name=l59 lab=VCN}
C {iopin.sym} -300 -460 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -440 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -420 0 0 {name=p3 lab=VBP}
C {iopin.sym} -300 -400 0 0 {name=p4 lab=VBN}
C {iopin.sym} -300 -380 0 0 {name=p5 lab=VCP}
C {iopin.sym} -300 -360 0 0 {name=p6 lab=VCN}
C {iopin.sym} -300 -340 0 0 {name=p7 lab=PDI}
C {iopin.sym} -300 -320 0 0 {name=p8 lab=PDB}
T {second long device of the VCN stack} 940 10 0 0 0.2 0.2 {}
T {VCP to VDD, minimum size} 1440 -310 0 0 0.2 0.2 {}
T {VBN to VSS, minimum size} 1240 -110 0 0 0.2 0.2 {}
T {VCN to VSS, minimum size} 1440 -110 0 0 0.2 0.2 {}
T {OTA RAIL} 1800 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=M14 L=4 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -130 0 0 {name=l1001 lab=VBPO}
C {lab_pin.sym} 1820 -70 0 0 {name=l1002 lab=VSS}
C {lab_pin.sym} 1780 -100 0 0 {name=l1003 lab=VBN}
C {lab_pin.sym} 1820 -100 0 0 {name=l1004 lab=VSS}
T {two units from VBN, outside the beta loop} 1840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M15 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -270 0 0 {name=l1005 lab=VBPO}
C {lab_pin.sym} 1820 -330 0 0 {name=l1006 lab=VDD}
C {lab_pin.sym} 1780 -300 0 0 {name=l1007 lab=VBPO}
C {lab_pin.sym} 1820 -300 0 0 {name=l1008 lab=VDD}
T {two VBP units as a diode, so VBPO sits at VBP. Single fingers of W=2 like M3, because the kit's bin for W=4 with two fingers has a negative VSAT at ss and 100 C, which stops a temperature sweep} 1840 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -270 0 0 {name=l1009 lab=VBPO}
C {lab_pin.sym} 2120 -330 0 0 {name=l1010 lab=VDD}
C {lab_pin.sym} 2080 -300 0 0 {name=l1011 lab=PDB}
C {lab_pin.sym} 2120 -300 0 0 {name=l1012 lab=VDD}
T {VBPO to VDD, minimum size} 2140 -310 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1680 140 0 0 {name=C5 gnd=VDD value=50f m=1}
C {lab_pin.sym} 1680 130 0 0 {name=l1013 lab=VBPO}
C {iopin.sym} -300 -300 0 0 {name=p9 lab=VBPO}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M15B L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -270 0 0 {name=l1105 lab=VBPO}
C {lab_pin.sym} 2420 -330 0 0 {name=l1106 lab=VDD}
C {lab_pin.sym} 2380 -300 0 0 {name=l1107 lab=VBPO}
C {lab_pin.sym} 2420 -300 0 0 {name=l1108 lab=VDD}
T {second unit of M15} 2440 -310 0 0 0.2 0.2 {}
