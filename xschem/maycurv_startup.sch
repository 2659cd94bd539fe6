v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS LOOP PATH} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=M1 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -390 0 0 {name=l1 lab=PULL1}
C {lab_pin.sym} -20 -420 0 0 {name=l2 lab=PDI}
C {lab_pin.sym} 20 -450 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -420 0 0 {name=l4 lab=VDD}
T {weak pull-up, about 80 nA} 40 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=M2 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -310 0 0 {name=l5 lab=PULL2}
C {lab_pin.sym} -20 -340 0 0 {name=l6 lab=PDI}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=PULL1}
C {lab_pin.sym} 20 -340 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M3 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=PULL3}
C {lab_pin.sym} -20 -260 0 0 {name=l10 lab=PDI}
C {lab_pin.sym} 20 -290 0 0 {name=l11 lab=PULL2}
C {lab_pin.sym} 20 -260 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=M4 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -150 0 0 {name=l13 lab=PULL4}
C {lab_pin.sym} -20 -180 0 0 {name=l14 lab=PDI}
C {lab_pin.sym} 20 -210 0 0 {name=l15 lab=PULL3}
C {lab_pin.sym} 20 -180 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M5 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -70 0 0 {name=l17 lab=PULL5}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=PDI}
C {lab_pin.sym} 20 -130 0 0 {name=l19 lab=PULL4}
C {lab_pin.sym} 20 -100 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -20 0 0 {name=M6 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 10 0 0 {name=l21 lab=PULL6}
C {lab_pin.sym} -20 -20 0 0 {name=l22 lab=PDI}
C {lab_pin.sym} 20 -50 0 0 {name=l23 lab=PULL5}
C {lab_pin.sym} 20 -20 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=M7 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 90 0 0 {name=l25 lab=PULL7}
C {lab_pin.sym} -20 60 0 0 {name=l26 lab=PDI}
C {lab_pin.sym} 20 30 0 0 {name=l27 lab=PULL6}
C {lab_pin.sym} 20 60 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=M8 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l29 lab=BIASOK}
C {lab_pin.sym} -20 140 0 0 {name=l30 lab=PDI}
C {lab_pin.sym} 20 110 0 0 {name=l31 lab=PULL7}
C {lab_pin.sym} 20 140 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M9 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 210 0 0 {name=l33 lab=BIASOK}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 240 0 0 {name=l36 lab=VSS}
T {unit copy of bias current} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -420 0 0 {name=M10 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -450 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 280 -420 0 0 {name=l38 lab=BIASOK}
C {lab_pin.sym} 320 -390 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 -420 0 0 {name=l40 lab=VSS}
T {bias injection} 340 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 210 0 0 {name=l41 lab=BIASOK}
C {lab_pin.sym} 280 240 0 0 {name=l42 lab=PDI}
C {lab_pin.sym} 320 270 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 320 240 0 0 {name=l44 lab=VSS}
T {CORE PATH} 600 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -420 0 0 {name=M12 L=20 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -390 0 0 {name=l45 lab=COREOK}
C {lab_pin.sym} 580 -420 0 0 {name=l46 lab=GP}
C {lab_pin.sym} 620 -450 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 620 -420 0 0 {name=l48 lab=VDD}
T {1/8 of a bank branch, 0.48 uA} 640 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -220 0 0 {name=M13 L=15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -250 0 0 {name=l49 lab=COREOK}
C {lab_pin.sym} 580 -220 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 620 -190 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 620 -220 0 0 {name=l52 lab=VSS}
T {release at 70% of the copy} 640 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -420 0 0 {name=M16 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {core injection into A, its drain current is the start-up current} 1240 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -620 0 0 {name=M17 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {two VBP units, limits injection to 2 uA} 1240 -630 0 0 0.2 0.2 {}
T {POWER-DOWN} 1500 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -420 0 0 {name=M18 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -390 0 0 {name=l69 lab=COREOK}
C {lab_pin.sym} 1480 -420 0 0 {name=l70 lab=PDB}
C {lab_pin.sym} 1520 -450 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1520 -420 0 0 {name=l72 lab=VDD}
C {iopin.sym} -300 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -540 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -520 0 0 {name=p3 lab=GP}
C {iopin.sym} -300 -500 0 0 {name=p4 lab=VBP}
C {iopin.sym} -300 -480 0 0 {name=p5 lab=VBN}
C {iopin.sym} -300 -460 0 0 {name=p6 lab=PDI}
C {iopin.sym} -300 -440 0 0 {name=p7 lab=PDB}

C {lab_pin.sym} 1220 -390 0 0 {name=l90 lab=A}
C {lab_pin.sym} 1180 -420 0 0 {name=l91 lab=COREOK}
C {lab_pin.sym} 1220 -450 0 0 {name=l92 lab=LIMIT}
C {lab_pin.sym} 1220 -420 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1220 -590 0 0 {name=l94 lab=LIMIT}
C {lab_pin.sym} 1180 -620 0 0 {name=l95 lab=VBP}
C {lab_pin.sym} 1220 -650 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 1220 -620 0 0 {name=l97 lab=VDD}
T {The injection lifts A, so the OTA drives GP down and the bank turns on. Pulling GP down directly would fight the second stage.} 1240 -700 0 0 0.2 0.2 {}
C {iopin.sym} -300 -420 0 0 {name=p8 lab=A}
T {eight 0.5/20 in series set the 80 nA} 40 -350 0 0 0.2 0.2 {}
T {clears BIASOK in power-down, minimum size} 340 230 0 0 0.2 0.2 {}
T {holds COREOK high in power-down, minimum size} 1540 -430 0 0 0.2 0.2 {}
