v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FIRST STAGE} 0 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M1 L=4 W=9.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -570 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} 320 -630 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 280 -600 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 320 -600 0 0 {name=l4 lab=VDD}
T {tail 4 uA, sets the slew at start-up} 350 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=M2 L=8 W=600 nf=60 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -170 0 0 {name=l5 lab=FP}
C {lab_pin.sym} 120 -230 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 80 -200 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 120 -200 0 0 {name=l8 lab=TAIL}
T {lvt for headroom, area sets the offset. 600/8 keeps the area of 240/20 at W/L 75, for a higher gm/I, so the pair and every later stage are quieter and drift less at the input. L 10 at this area stalls ngspice on the slow supply ramp.} 150 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=M3 L=8 W=600 nf=60 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -170 0 0 {name=l9 lab=FM}
C {lab_pin.sym} 520 -230 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 480 -200 0 0 {name=l11 lab=INM}
C {lab_pin.sym} 520 -200 0 0 {name=l12 lab=TAIL}
T {input pair} 550 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M4 L=20 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 170 0 0 {name=l13 lab=FP}
C {lab_pin.sym} 120 230 0 0 {name=l14 lab=SP}
C {lab_pin.sym} 80 200 0 0 {name=l15 lab=Y}
C {lab_pin.sym} 120 200 0 0 {name=l16 lab=VSS}
T {fold mirror, L 20 for matching; two fingers of 5, so M4 and M5 interdigitate in the layout} 150 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M5 L=20 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 170 0 0 {name=l17 lab=FM}
C {lab_pin.sym} 520 230 0 0 {name=l18 lab=SM}
C {lab_pin.sym} 480 200 0 0 {name=l19 lab=Y}
C {lab_pin.sym} 520 200 0 0 {name=l20 lab=VSS}
T {fold mirror, diode side} 550 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 400 0 0 {name=RP1 L=200 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 100 370 0 0 {name=l21 lab=SP}
C {lab_pin.sym} 100 430 0 0 {name=l22 lab=DP1}
C {lab_pin.sym} 80 400 0 0 {name=l23 lab=VSS}
T {degeneration, halves the mirror share; 5.73 x 200: the ohms of 1.41 x 50 at sixteen times its area, so a quarter of its mismatch} 150 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 400 0 0 {name=RP2 L=200 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 220 370 0 0 {name=l24 lab=DP1}
C {lab_pin.sym} 220 430 0 0 {name=l25 lab=DP2}
C {lab_pin.sym} 200 400 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 340 400 0 0 {name=RP3 L=200 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 340 370 0 0 {name=l27 lab=DP2}
C {lab_pin.sym} 340 430 0 0 {name=l28 lab=DP3}
C {lab_pin.sym} 320 400 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 460 400 0 0 {name=RP4 L=200 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 460 370 0 0 {name=l30 lab=DP3}
C {lab_pin.sym} 460 430 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 440 400 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 400 0 0 {name=RM1 L=200 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 500 370 0 0 {name=l33 lab=SM}
C {lab_pin.sym} 500 430 0 0 {name=l34 lab=DM1}
C {lab_pin.sym} 480 400 0 0 {name=l35 lab=VSS}
T {degeneration, sized as RP1 to RP4} 550 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 620 400 0 0 {name=RM2 L=200 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 620 370 0 0 {name=l36 lab=DM1}
C {lab_pin.sym} 620 430 0 0 {name=l37 lab=DM2}
C {lab_pin.sym} 600 400 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 740 400 0 0 {name=RM3 L=200 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 740 370 0 0 {name=l39 lab=DM2}
C {lab_pin.sym} 740 430 0 0 {name=l40 lab=DM3}
C {lab_pin.sym} 720 400 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 400 0 0 {name=RM4 L=200 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 860 370 0 0 {name=l42 lab=DM3}
C {lab_pin.sym} 860 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 840 400 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M6 L=8 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -30 0 0 {name=l45 lab=X}
C {lab_pin.sym} 120 30 0 0 {name=l46 lab=FP}
C {lab_pin.sym} 80 0 0 0 {name=l47 lab=VCN}
C {lab_pin.sym} 120 0 0 0 {name=l48 lab=VSS}
T {long cascode, holds X off the pair} 150 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M7 L=8 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 0 {name=l49 lab=Y}
C {lab_pin.sym} 520 30 0 0 {name=l50 lab=FM}
C {lab_pin.sym} 480 0 0 0 {name=l51 lab=VCN}
C {lab_pin.sym} 520 0 0 0 {name=l52 lab=VSS}
T {cascode, diode side} 550 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=M8a L=20 W=36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -570 0 0 {name=l53 lab=SX1}
C {lab_pin.sym} 920 -630 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 880 -600 0 0 {name=l55 lab=VBP}
C {lab_pin.sym} 920 -600 0 0 {name=l56 lab=VDD}
T {stacked source, three 36/20 in series: about 0.7 uA at low gm} 950 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -600 0 0 {name=M8b L=20 W=36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 -570 0 0 {name=l57 lab=SX2}
C {lab_pin.sym} 1040 -630 0 0 {name=l58 lab=SX1}
C {lab_pin.sym} 1000 -600 0 0 {name=l59 lab=VBP}
C {lab_pin.sym} 1040 -600 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -600 0 0 {name=M8c L=20 W=36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -570 0 0 {name=l61 lab=PX}
C {lab_pin.sym} 1160 -630 0 0 {name=l62 lab=SX2}
C {lab_pin.sym} 1120 -600 0 0 {name=l63 lab=VBP}
C {lab_pin.sym} 1160 -600 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=M9a L=20 W=36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -570 0 0 {name=l65 lab=SY1}
C {lab_pin.sym} 1320 -630 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1280 -600 0 0 {name=l67 lab=VBP}
C {lab_pin.sym} 1320 -600 0 0 {name=l68 lab=VDD}
T {stacked source} 1350 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -600 0 0 {name=M9b L=20 W=36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 -570 0 0 {name=l69 lab=SY2}
C {lab_pin.sym} 1440 -630 0 0 {name=l70 lab=SY1}
C {lab_pin.sym} 1400 -600 0 0 {name=l71 lab=VBP}
C {lab_pin.sym} 1440 -600 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -600 0 0 {name=M9c L=20 W=36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 -570 0 0 {name=l73 lab=PY}
C {lab_pin.sym} 1560 -630 0 0 {name=l74 lab=SY2}
C {lab_pin.sym} 1520 -600 0 0 {name=l75 lab=VBP}
C {lab_pin.sym} 1560 -600 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M10 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -170 0 0 {name=l77 lab=X}
C {lab_pin.sym} 920 -230 0 0 {name=l78 lab=PX}
C {lab_pin.sym} 880 -200 0 0 {name=l79 lab=VCP}
C {lab_pin.sym} 920 -200 0 0 {name=l80 lab=VDD}
T {cascode, L 1 for headroom at X} 950 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M11 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -170 0 0 {name=l81 lab=Y}
C {lab_pin.sym} 1320 -230 0 0 {name=l82 lab=PY}
C {lab_pin.sym} 1280 -200 0 0 {name=l83 lab=VCP}
C {lab_pin.sym} 1320 -200 0 0 {name=l84 lab=VDD}
T {cascode} 1350 -220 0 0 0.2 0.2 {}
T {SECOND STAGE} 1700 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=M12 L=0.5 W=24 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -370 0 0 {name=l85 lab=OUT}
C {lab_pin.sym} 1820 -430 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 1780 -400 0 0 {name=l87 lab=X}
C {lab_pin.sym} 1820 -400 0 0 {name=l88 lab=VDD}
T {wide for a low VSG} 1850 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M13 L=4 W=6.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 170 0 0 {name=l89 lab=OUT}
C {lab_pin.sym} 1820 230 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1780 200 0 0 {name=l91 lab=VBNF}
C {lab_pin.sym} 1820 200 0 0 {name=l92 lab=VSS}
T {8 uA, sets the GP pole and the GP slew; gate on the filtered VBN} 1850 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -200 0 0 {name=R1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -230 0 0 {name=l93 lab=X}
C {lab_pin.sym} 2100 -170 0 0 {name=l94 lab=Z}
C {lab_pin.sym} 2080 -200 0 0 {name=l95 lab=VSS}
T {nulling resistor, about 104 kOhm. Longer puts the zero under the crossover and lifts the crossover at ss with resistors low.} 2150 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 100 0 0 {name=C1 model=cap_mim_m3_1 W=26.67 L=26.67 MF=9 spiceprefix=X}
C {lab_pin.sym} 2100 70 0 0 {name=l96 lab=Z}
C {lab_pin.sym} 2100 130 0 0 {name=l97 lab=OUT}
T {Miller capacitor, about 12.9 pF, sets the margin at ss with resistors low. Nine parts of 26.67 x 26.67 keep the area of 80 x 80, because the kit draws a MIM part at most 30 um wide. Their longer edge adds about 1% of capacitance.} 2150 80 0 0 0.2 0.2 {}
T {POWER-DOWN} 2400 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -400 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 -370 0 0 {name=l98 lab=OUT}
C {lab_pin.sym} 2520 -430 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 2480 -400 0 0 {name=l100 lab=PDB}
C {lab_pin.sym} 2520 -400 0 0 {name=l101 lab=VDD}
T {output to VDD} 2550 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 -170 0 0 {name=l102 lab=X}
C {lab_pin.sym} 2520 -230 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 2480 -200 0 0 {name=l104 lab=PDB}
C {lab_pin.sym} 2520 -200 0 0 {name=l105 lab=VDD}
T {second stage off} 2550 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 170 0 0 {name=l106 lab=Y}
C {lab_pin.sym} 2520 230 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2480 200 0 0 {name=l108 lab=PDI}
C {lab_pin.sym} 2520 200 0 0 {name=l109 lab=VSS}
T {fold mirror off} 2550 180 0 0 0.2 0.2 {}
C {iopin.sym} -300 -600 0 0 {name=p100 lab=VDD}
C {iopin.sym} -300 -580 0 0 {name=p101 lab=VSS}
C {iopin.sym} -300 -560 0 0 {name=p102 lab=INP}
C {iopin.sym} -300 -540 0 0 {name=p103 lab=INM}
C {iopin.sym} -300 -520 0 0 {name=p104 lab=OUT}
C {iopin.sym} -300 -500 0 0 {name=p105 lab=VBP}
C {iopin.sym} -300 -480 0 0 {name=p106 lab=VBN}
C {iopin.sym} -300 -460 0 0 {name=p107 lab=VCP}
C {iopin.sym} -300 -440 0 0 {name=p108 lab=VCN}
C {iopin.sym} -300 -420 0 0 {name=p109 lab=PDI}
C {iopin.sym} -300 -400 0 0 {name=p110 lab=PDB}
T {START-UP SLEW BOOST} 3200 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -600 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 -570 0 0 {name=l1014 lab=SLEW}
C {lab_pin.sym} 3320 -630 0 0 {name=l1015 lab=VDD}
C {lab_pin.sym} 3280 -600 0 0 {name=l1016 lab=BOOSTB}
C {lab_pin.sym} 3320 -600 0 0 {name=l1017 lab=VDD}
T {on while the core detector is active} 3340 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -400 0 0 {name=M18 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 -370 0 0 {name=l1018 lab=PX}
C {lab_pin.sym} 3320 -430 0 0 {name=l1019 lab=SLEW}
C {lab_pin.sym} 3280 -400 0 0 {name=l1020 lab=VBP}
C {lab_pin.sym} 3320 -400 0 0 {name=l1021 lab=VDD}
T {about 2 uA into PX only, so X rises and GP falls at about 0.3 V/us} 3340 -410 0 0 0.2 0.2 {}
C {iopin.sym} -300 -380 0 0 {name=p111 lab=BOOSTB}
T {SINK GATE FILTER} 3700 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 -600 0 0 {name=RF1 L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3800 -630 0 0 {name=l2001 lab=VBN}
C {lab_pin.sym} 3800 -570 0 0 {name=l2002 lab=VF1}
C {lab_pin.sym} 3780 -600 0 0 {name=l2003 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3920 -600 0 0 {name=RF2 L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3920 -630 0 0 {name=l2004 lab=VF1}
C {lab_pin.sym} 3920 -570 0 0 {name=l2005 lab=VF2}
C {lab_pin.sym} 3900 -600 0 0 {name=l2006 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4040 -600 0 0 {name=RF3 L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4040 -630 0 0 {name=l2007 lab=VF2}
C {lab_pin.sym} 4040 -570 0 0 {name=l2008 lab=VF3}
C {lab_pin.sym} 4020 -600 0 0 {name=l2009 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4160 -600 0 0 {name=RF4 L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4160 -630 0 0 {name=l2010 lab=VF3}
C {lab_pin.sym} 4160 -570 0 0 {name=l2011 lab=VF4}
C {lab_pin.sym} 4140 -600 0 0 {name=l2012 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4280 -600 0 0 {name=RF5 L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4280 -630 0 0 {name=l2013 lab=VF4}
C {lab_pin.sym} 4280 -570 0 0 {name=l2014 lab=VF5}
C {lab_pin.sym} 4260 -600 0 0 {name=l2015 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4400 -600 0 0 {name=RF6 L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4400 -630 0 0 {name=l2016 lab=VF5}
C {lab_pin.sym} 4400 -570 0 0 {name=l2017 lab=VF6}
C {lab_pin.sym} 4380 -600 0 0 {name=l2018 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4520 -600 0 0 {name=RF7 L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4520 -630 0 0 {name=l2019 lab=VF6}
C {lab_pin.sym} 4520 -570 0 0 {name=l2020 lab=VF7}
C {lab_pin.sym} 4500 -600 0 0 {name=l2021 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4640 -600 0 0 {name=RF8 L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4640 -630 0 0 {name=l2022 lab=VF7}
C {lab_pin.sym} 4640 -570 0 0 {name=l2023 lab=VF8}
C {lab_pin.sym} 4620 -600 0 0 {name=l2024 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4760 -600 0 0 {name=RF9 L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4760 -630 0 0 {name=l2025 lab=VF8}
C {lab_pin.sym} 4760 -570 0 0 {name=l2026 lab=VF9}
C {lab_pin.sym} 4740 -600 0 0 {name=l2027 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4880 -600 0 0 {name=RF10 L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4880 -630 0 0 {name=l2028 lab=VF9}
C {lab_pin.sym} 4880 -570 0 0 {name=l2029 lab=VBNF}
C {lab_pin.sym} 4860 -600 0 0 {name=l2030 lab=VSS}
T {about 7 MOhm in ten strips of 0.35 x 700. The bias noise reaches VREF mostly through this sink and GP, and the filter takes it off above about 7 kHz. The strips add far less noise than they remove.} 3800 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -300 0 0 {name=MF1 L=20 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3820 -330 0 0 {name=l2031 lab=VSS}
C {lab_pin.sym} 3820 -270 0 0 {name=l2032 lab=VSS}
C {lab_pin.sym} 3780 -300 0 0 {name=l2033 lab=VBNF}
C {lab_pin.sym} 3820 -300 0 0 {name=l2034 lab=VSS}
T {MOS capacitor, about 3.4 pF of gate, to VSS so that supply ripple stays off the gate; small, because it shares its charge with VBN when the short closes at wake} 3850 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -300 0 0 {name=MF2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4320 -330 0 0 {name=l2035 lab=VBNF}
C {lab_pin.sym} 4320 -270 0 0 {name=l2036 lab=VBN}
C {lab_pin.sym} 4280 -300 0 0 {name=l2037 lab=BOOST}
C {lab_pin.sym} 4320 -300 0 0 {name=l2038 lab=VSS}
T {shorts the filter while the core detector is active, so the slow RC stays out of start-up} 4350 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -400 0 0 {name=MF3 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4720 -370 0 0 {name=l2039 lab=BOOST}
C {lab_pin.sym} 4720 -430 0 0 {name=l2040 lab=VDD}
C {lab_pin.sym} 4680 -400 0 0 {name=l2041 lab=BOOSTB}
C {lab_pin.sym} 4720 -400 0 0 {name=l2042 lab=VDD}
T {inverter} 4750 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -200 0 0 {name=MF4 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4720 -230 0 0 {name=l2043 lab=BOOST}
C {lab_pin.sym} 4720 -170 0 0 {name=l2044 lab=VSS}
C {lab_pin.sym} 4680 -200 0 0 {name=l2045 lab=BOOSTB}
C {lab_pin.sym} 4720 -200 0 0 {name=l2046 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -300 0 0 {name=MF5 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5020 -330 0 0 {name=l2047 lab=VBNF}
C {lab_pin.sym} 5020 -270 0 0 {name=l2048 lab=VSS}
C {lab_pin.sym} 4980 -300 0 0 {name=l2049 lab=PDI}
C {lab_pin.sym} 5020 -300 0 0 {name=l2050 lab=VSS}
T {filter node to VSS in power-down} 5050 -320 0 0 0.2 0.2 {}
