v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FIRST STAGE} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M1 L=4 W=4.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -370 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} 320 -430 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 320 -400 0 0 {name=l4 lab=VDD}
T {tail 2 uA} 350 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=M2 L=15 W=64 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -170 0 0 {name=l5 lab=FP}
C {lab_pin.sym} 120 -230 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 80 -200 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 120 -200 0 0 {name=l8 lab=TAIL}
T {lvt for input headroom, area for offset} 150 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=M3 L=15 W=64 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -170 0 0 {name=l9 lab=FM}
C {lab_pin.sym} 520 -230 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 480 -200 0 0 {name=l11 lab=INM}
C {lab_pin.sym} 520 -200 0 0 {name=l12 lab=TAIL}
T {input pair} 550 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M4 L=20 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 170 0 0 {name=l13 lab=FP}
C {lab_pin.sym} 120 230 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 80 200 0 0 {name=l15 lab=Y}
C {lab_pin.sym} 120 200 0 0 {name=l16 lab=VSS}
T {fold mirror 2.5 uA, long L for offset} 150 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M5 L=20 W=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 170 0 0 {name=l17 lab=FM}
C {lab_pin.sym} 520 230 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 480 200 0 0 {name=l19 lab=Y}
C {lab_pin.sym} 520 200 0 0 {name=l20 lab=VSS}
T {fold mirror} 550 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M6 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -30 0 0 {name=l21 lab=X}
C {lab_pin.sym} 120 30 0 0 {name=l22 lab=FP}
C {lab_pin.sym} 80 0 0 0 {name=l23 lab=VCN}
C {lab_pin.sym} 120 0 0 0 {name=l24 lab=VSS}
T {cascode} 150 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M7 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 0 {name=l25 lab=Y}
C {lab_pin.sym} 520 30 0 0 {name=l26 lab=FM}
C {lab_pin.sym} 480 0 0 0 {name=l27 lab=VCN}
C {lab_pin.sym} 520 0 0 0 {name=l28 lab=VSS}
T {cascode, diode side} 550 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=M8 L=16 W=17 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -370 0 0 {name=l29 lab=PX}
C {lab_pin.sym} 920 -430 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 880 -400 0 0 {name=l31 lab=VBP}
C {lab_pin.sym} 920 -400 0 0 {name=l32 lab=VDD}
T {source 1.5 uA, long L for offset} 950 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M9 L=16 W=17 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -370 0 0 {name=l33 lab=PY}
C {lab_pin.sym} 1220 -430 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l35 lab=VBP}
C {lab_pin.sym} 1220 -400 0 0 {name=l36 lab=VDD}
T {source 1.5 uA} 1250 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M10 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -170 0 0 {name=l37 lab=X}
C {lab_pin.sym} 920 -230 0 0 {name=l38 lab=PX}
C {lab_pin.sym} 880 -200 0 0 {name=l39 lab=VCP}
C {lab_pin.sym} 920 -200 0 0 {name=l40 lab=VDD}
T {cascode} 950 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M11 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -170 0 0 {name=l41 lab=Y}
C {lab_pin.sym} 1220 -230 0 0 {name=l42 lab=PY}
C {lab_pin.sym} 1180 -200 0 0 {name=l43 lab=VCP}
C {lab_pin.sym} 1220 -200 0 0 {name=l44 lab=VDD}
T {cascode} 1250 -220 0 0 0.2 0.2 {}
T {SECOND STAGE} 1500 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M12 L=0.5 W=24 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -370 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 1620 -430 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1580 -400 0 0 {name=l47 lab=X}
C {lab_pin.sym} 1620 -400 0 0 {name=l48 lab=VDD}
T {3 uA, wide for a low VSG} 1650 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M13 L=4 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 170 0 0 {name=l49 lab=OUT}
C {lab_pin.sym} 1620 230 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1580 200 0 0 {name=l51 lab=VBN}
C {lab_pin.sym} 1620 200 0 0 {name=l52 lab=VSS}
T {3 units} 1650 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -200 0 0 {name=R1 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -230 0 0 {name=l53 lab=X}
C {lab_pin.sym} 1900 -170 0 0 {name=l54 lab=Z}
C {lab_pin.sym} 1880 -200 0 0 {name=l55 lab=VSS}
T {nulling resistor, about 62 kOhm} 1950 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 100 0 0 {name=C1 model=cap_mim_m3_1 W=63 L=63 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 0 {name=l56 lab=Z}
C {lab_pin.sym} 1900 130 0 0 {name=l57 lab=OUT}
T {Miller capacitor, about 8 pF} 1950 80 0 0 0.2 0.2 {}
T {POWER-DOWN} 2200 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -400 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -370 0 0 {name=l58 lab=OUT}
C {lab_pin.sym} 2320 -430 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2280 -400 0 0 {name=l60 lab=PDB}
C {lab_pin.sym} 2320 -400 0 0 {name=l61 lab=VDD}
T {output to VDD} 2350 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -170 0 0 {name=l62 lab=X}
C {lab_pin.sym} 2320 -230 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 2280 -200 0 0 {name=l64 lab=PDB}
C {lab_pin.sym} 2320 -200 0 0 {name=l65 lab=VDD}
T {second stage off} 2350 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 170 0 0 {name=l66 lab=Y}
C {lab_pin.sym} 2320 230 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 2280 200 0 0 {name=l68 lab=PDI}
C {lab_pin.sym} 2320 200 0 0 {name=l69 lab=VSS}
T {fold mirror off} 2350 180 0 0 0.2 0.2 {}
T {WIRE LOADS} 2600 -560 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2700 -400 0 0 {name=C2 gnd=VSS value=50f m=1}
C {lab_pin.sym} 2700 -410 0 0 {name=l70 lab=OUT}
T {estimated wire load} 2730 -390 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2700 -200 0 0 {name=C3 gnd=VSS value=10f m=1}
C {lab_pin.sym} 2700 -210 0 0 {name=l71 lab=X}
T {estimated wire load} 2730 -190 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p72 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p73 lab=VSS}
C {iopin.sym} -300 -360 0 0 {name=p74 lab=INP}
C {iopin.sym} -300 -340 0 0 {name=p75 lab=INM}
C {iopin.sym} -300 -320 0 0 {name=p76 lab=OUT}
C {iopin.sym} -300 -300 0 0 {name=p77 lab=VBP}
C {iopin.sym} -300 -280 0 0 {name=p78 lab=VBN}
C {iopin.sym} -300 -260 0 0 {name=p79 lab=VCP}
C {iopin.sym} -300 -240 0 0 {name=p80 lab=VCN}
C {iopin.sym} -300 -220 0 0 {name=p81 lab=PDI}
C {iopin.sym} -300 -200 0 0 {name=p82 lab=PDB}
