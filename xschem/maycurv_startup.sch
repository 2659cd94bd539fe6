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
C {lab_pin.sym} 20 -390 0 0 {name=l1001 lab=PULL1}
C {lab_pin.sym} 20 -450 0 0 {name=l1002 lab=VDD}
C {lab_pin.sym} -20 -420 0 0 {name=l1003 lab=PDI}
C {lab_pin.sym} 20 -420 0 0 {name=l1004 lab=VDD}
T {weak pull-up, about 80 nA} 40 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=M2 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -310 0 0 {name=l1005 lab=PULL2}
C {lab_pin.sym} 20 -370 0 0 {name=l1006 lab=PULL1}
C {lab_pin.sym} -20 -340 0 0 {name=l1007 lab=PDI}
C {lab_pin.sym} 20 -340 0 0 {name=l1008 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M3 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 0 {name=l1009 lab=PULL3}
C {lab_pin.sym} 20 -290 0 0 {name=l1010 lab=PULL2}
C {lab_pin.sym} -20 -260 0 0 {name=l1011 lab=PDI}
C {lab_pin.sym} 20 -260 0 0 {name=l1012 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=M4 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -150 0 0 {name=l1013 lab=PULL4}
C {lab_pin.sym} 20 -210 0 0 {name=l1014 lab=PULL3}
C {lab_pin.sym} -20 -180 0 0 {name=l1015 lab=PDI}
C {lab_pin.sym} 20 -180 0 0 {name=l1016 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M5 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -70 0 0 {name=l1017 lab=PULL5}
C {lab_pin.sym} 20 -130 0 0 {name=l1018 lab=PULL4}
C {lab_pin.sym} -20 -100 0 0 {name=l1019 lab=PDI}
C {lab_pin.sym} 20 -100 0 0 {name=l1020 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -20 0 0 {name=M6 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 10 0 0 {name=l1021 lab=PULL6}
C {lab_pin.sym} 20 -50 0 0 {name=l1022 lab=PULL5}
C {lab_pin.sym} -20 -20 0 0 {name=l1023 lab=PDI}
C {lab_pin.sym} 20 -20 0 0 {name=l1024 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=M7 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 90 0 0 {name=l1025 lab=PULL7}
C {lab_pin.sym} 20 30 0 0 {name=l1026 lab=PULL6}
C {lab_pin.sym} -20 60 0 0 {name=l1027 lab=PDI}
C {lab_pin.sym} 20 60 0 0 {name=l1028 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=M8 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l1029 lab=BIASOK}
C {lab_pin.sym} 20 110 0 0 {name=l1030 lab=PULL7}
C {lab_pin.sym} -20 140 0 0 {name=l1031 lab=PDI}
C {lab_pin.sym} 20 140 0 0 {name=l1032 lab=VDD}
T {eight 0.5/20 in series set the 80 nA} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M9 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 210 0 0 {name=l1033 lab=BIASOK}
C {lab_pin.sym} 20 270 0 0 {name=l1034 lab=VSS}
C {lab_pin.sym} -20 240 0 0 {name=l1035 lab=VBN}
C {lab_pin.sym} 20 240 0 0 {name=l1036 lab=VSS}
T {unit copy of bias current} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -420 0 0 {name=M10 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -450 0 0 {name=l1037 lab=VBP}
C {lab_pin.sym} 320 -390 0 0 {name=l1038 lab=VSS}
C {lab_pin.sym} 280 -420 0 0 {name=l1039 lab=BIASOK}
C {lab_pin.sym} 320 -420 0 0 {name=l1040 lab=VSS}
T {bias injection} 340 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 210 0 0 {name=l1041 lab=BIASOK}
C {lab_pin.sym} 320 270 0 0 {name=l1042 lab=VSS}
C {lab_pin.sym} 280 240 0 0 {name=l1043 lab=PDI}
C {lab_pin.sym} 320 240 0 0 {name=l1044 lab=VSS}
T {clears BIASOK in power-down, minimum size} 340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l1045 lab=VDD}
C {lab_pin.sym} 300 -170 0 0 {name=l1046 lab=BIASOK}
T {about 0.5 pF, lifts BIASOK while the supply ramps} 350 -220 0 0 0.2 0.2 {}
T {The supply ramp charges C1, so the kick fires near 1.1 V of the ramp. The chain alone reaches the threshold only near the end of a 10 us ramp.} 340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -20 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -50 0 0 {name=l1148 lab=PDB}
C {lab_pin.sym} 300 10 0 0 {name=l1149 lab=BIASOK}
T {about 0.5 pF, lifts BIASOK when power-down is released. The supply is already up then, so C1 gives no kick and the chain alone took 11 us at slow.} 340 -10 0 0 0.2 0.2 {}
T {OTA RAIL PATH} 600 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=M19 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 530 0 0 {name=l1047 lab=SENSE}
C {lab_pin.sym} 620 470 0 0 {name=l1048 lab=VDD}
C {lab_pin.sym} 580 500 0 0 {name=l1049 lab=VBPO}
C {lab_pin.sym} 620 500 0 0 {name=l1050 lab=VDD}
T {one rail finger} 640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 580 0 0 {name=M20 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 610 0 0 {name=l1051 lab=RAILOK}
C {lab_pin.sym} 620 550 0 0 {name=l1052 lab=SENSE}
C {lab_pin.sym} 580 580 0 0 {name=l1053 lab=VBPO}
C {lab_pin.sym} 620 580 0 0 {name=l1054 lab=VDD}
T {second finger in series, half a finger of current} 640 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 760 0 0 {name=M21 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 730 0 0 {name=l1055 lab=RAILOK}
C {lab_pin.sym} 620 790 0 0 {name=l1056 lab=STACKR}
C {lab_pin.sym} 580 760 0 0 {name=l1057 lab=VBN}
C {lab_pin.sym} 620 760 0 0 {name=l1058 lab=VSS}
T {threshold once released, about 30% of the sensed current} 640 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 860 0 0 {name=M35 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 830 0 0 {name=l1059 lab=STACKR}
C {lab_pin.sym} 620 890 0 0 {name=l1060 lab=VSS}
C {lab_pin.sym} 580 860 0 0 {name=l1061 lab=VBN}
C {lab_pin.sym} 620 860 0 0 {name=l1062 lab=VSS}
T {second device of the stack, 0.13 uA after release} 640 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=M22 L=16 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 670 0 0 {name=l1063 lab=RAILOK}
C {lab_pin.sym} 920 730 0 0 {name=l1064 lab=HOLDR}
C {lab_pin.sym} 880 700 0 0 {name=l1065 lab=VBN}
C {lab_pin.sym} 920 700 0 0 {name=l1066 lab=VSS}
T {raises the threshold to about 85% while the rail is pulled} 940 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=M23 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 770 0 0 {name=l1067 lab=HOLDR}
C {lab_pin.sym} 920 830 0 0 {name=l1068 lab=VSS}
C {lab_pin.sym} 880 800 0 0 {name=l1069 lab=RAILBAD}
C {lab_pin.sym} 920 800 0 0 {name=l1070 lab=VSS}
T {hysteresis switch, minimum size} 940 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M24 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 530 0 0 {name=l1071 lab=RAILOK}
C {lab_pin.sym} 1220 470 0 0 {name=l1072 lab=VDD}
C {lab_pin.sym} 1180 500 0 0 {name=l1073 lab=PDB}
C {lab_pin.sym} 1220 500 0 0 {name=l1074 lab=VDD}
T {holds RAILOK high in power-down, minimum size} 1240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 640 0 0 {name=M25 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 670 0 0 {name=l1075 lab=RAILBAD}
C {lab_pin.sym} 1220 610 0 0 {name=l1076 lab=VDD}
C {lab_pin.sym} 1180 640 0 0 {name=l1077 lab=RAILOK}
C {lab_pin.sym} 1220 640 0 0 {name=l1078 lab=VDD}
T {inverter, minimum size} 1240 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 760 0 0 {name=M26 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 730 0 0 {name=l1079 lab=RAILBAD}
C {lab_pin.sym} 1220 790 0 0 {name=l1080 lab=VSS}
C {lab_pin.sym} 1180 760 0 0 {name=l1081 lab=RAILOK}
C {lab_pin.sym} 1220 760 0 0 {name=l1082 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M27 L=4 W=10 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 770 0 0 {name=l1083 lab=PULLR}
C {lab_pin.sym} 1520 830 0 0 {name=l1084 lab=VSS}
C {lab_pin.sym} 1480 800 0 0 {name=l1085 lab=VBN}
C {lab_pin.sym} 1520 800 0 0 {name=l1086 lab=VSS}
T {ten units, slews VBPO at about 1 V/us} 1540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 680 0 0 {name=M28 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 650 0 0 {name=l1087 lab=VBPO}
C {lab_pin.sym} 1520 710 0 0 {name=l1088 lab=PULLR}
C {lab_pin.sym} 1480 680 0 0 {name=l1089 lab=RAILBAD}
C {lab_pin.sym} 1520 680 0 0 {name=l1090 lab=VSS}
T {rail pull-down switch} 1540 670 0 0 0.2 0.2 {}
T {CORE PATH} 600 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -220 0 0 {name=M13 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -250 0 0 {name=l1095 lab=DET}
C {lab_pin.sym} 620 -190 0 0 {name=l1096 lab=VSS}
C {lab_pin.sym} 580 -220 0 0 {name=l1097 lab=VBN}
C {lab_pin.sym} 620 -220 0 0 {name=l1098 lab=VSS}
T {reference sink against the bank's sense copy on DET (four bank fingers, 1/5 of a stack). Trips at about 45% of the copy} 640 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -420 0 0 {name=M18 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -390 0 0 {name=l1099 lab=DET}
C {lab_pin.sym} 1520 -450 0 0 {name=l1100 lab=VDD}
C {lab_pin.sym} 1480 -420 0 0 {name=l1101 lab=PDB}
C {lab_pin.sym} 1520 -420 0 0 {name=l1102 lab=VDD}
T {holds DET high in power-down, minimum size} 1540 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -260 0 0 {name=M31 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -230 0 0 {name=l1103 lab=BOOST}
C {lab_pin.sym} 1520 -290 0 0 {name=l1104 lab=VDD}
C {lab_pin.sym} 1480 -260 0 0 {name=l1105 lab=DET}
C {lab_pin.sym} 1520 -260 0 0 {name=l1106 lab=VDD}
T {inverter, minimum size} 1540 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -140 0 0 {name=M32 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -170 0 0 {name=l1107 lab=BOOST}
C {lab_pin.sym} 1520 -110 0 0 {name=l1108 lab=VSS}
C {lab_pin.sym} 1480 -140 0 0 {name=l1109 lab=DET}
C {lab_pin.sym} 1520 -140 0 0 {name=l1110 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -140 0 0 {name=M33 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -170 0 0 {name=l1111 lab=PULLO}
C {lab_pin.sym} 1820 -110 0 0 {name=l1112 lab=VSS}
C {lab_pin.sym} 1780 -140 0 0 {name=l1113 lab=VBN}
C {lab_pin.sym} 1820 -140 0 0 {name=l1114 lab=VSS}
T {one more unit on VBPO while the core detector is active} 1840 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -260 0 0 {name=M34 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -290 0 0 {name=l1115 lab=VBPO}
C {lab_pin.sym} 1820 -230 0 0 {name=l1116 lab=PULLO}
C {lab_pin.sym} 1780 -260 0 0 {name=l1117 lab=BOOST}
C {lab_pin.sym} 1820 -260 0 0 {name=l1118 lab=VSS}
T {OTA boost switch} 1840 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -420 0 0 {name=M16 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -390 0 0 {name=l1119 lab=A}
C {lab_pin.sym} 1220 -450 0 0 {name=l1120 lab=LIMIT}
C {lab_pin.sym} 1180 -420 0 0 {name=l1121 lab=DET}
C {lab_pin.sym} 1220 -420 0 0 {name=l1122 lab=VDD}
T {core injection into A, its drain current is the start-up current} 1240 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -620 0 0 {name=M17 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -590 0 0 {name=l1123 lab=LIMIT}
C {lab_pin.sym} 1220 -650 0 0 {name=l1124 lab=VDD}
C {lab_pin.sym} 1180 -620 0 0 {name=l1125 lab=VBP}
C {lab_pin.sym} 1220 -620 0 0 {name=l1126 lab=VDD}
T {two VBP units, limits injection to 2 uA} 1240 -630 0 0 0.2 0.2 {}
T {The injection lifts A, so the OTA drives GP down and the bank turns on. Pulling GP down directly would fight the second stage.} 1240 -700 0 0 0.2 0.2 {}
C {iopin.sym} -300 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -540 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -520 0 0 {name=p3 lab=GP}
C {iopin.sym} -300 -500 0 0 {name=p4 lab=VBP}
C {iopin.sym} -300 -480 0 0 {name=p5 lab=VBN}
C {iopin.sym} -300 -460 0 0 {name=p6 lab=PDI}
C {iopin.sym} -300 -440 0 0 {name=p7 lab=PDB}
C {iopin.sym} -300 -420 0 0 {name=p8 lab=A}
C {iopin.sym} -300 -400 0 0 {name=p9 lab=VBPO}
C {iopin.sym} -300 -380 0 0 {name=p10 lab=COREOK}
C {iopin.sym} -300 -360 0 0 {name=p11 lab=DET}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -260 0 0 {name=M36 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -290 0 0 {name=l1140 lab=GP}
C {lab_pin.sym} 2220 -230 0 0 {name=l1141 lab=PULLG}
C {lab_pin.sym} 2180 -260 0 0 {name=l1142 lab=BOOST}
C {lab_pin.sym} 2220 -260 0 0 {name=l1143 lab=VSS}
T {GP pull-down switch} 2240 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -140 0 0 {name=M37 L=4 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -170 0 0 {name=l1144 lab=PULLG}
C {lab_pin.sym} 2220 -110 0 0 {name=l1145 lab=VSS}
C {lab_pin.sym} 2180 -140 0 0 {name=l1146 lab=VBN}
C {lab_pin.sym} 2220 -140 0 0 {name=l1147 lab=VSS}
T {four units. The OTA's second-stage sink alone slews the 53 pF of GP too slowly when the bias current is low.} 2240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -260 0 0 {name=M38 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -230 0 0 {name=l1162 lab=COREOK}
C {lab_pin.sym} 2620 -290 0 0 {name=l1163 lab=VDD}
C {lab_pin.sym} 2580 -260 0 0 {name=l1164 lab=BOOST}
C {lab_pin.sym} 2620 -260 0 0 {name=l1165 lab=VDD}
T {buffer to the OTA's boost line, minimum size. The detector node DET charges from the copy's surplus of a few tenths of a uA, so the 70 fF of the drawn OTA's boost wire on it delayed the release by 0.15 us and moved the release point from 72 to 100% at tt.} 2640 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -140 0 0 {name=M39 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -170 0 0 {name=l1166 lab=COREOK}
C {lab_pin.sym} 2620 -110 0 0 {name=l1167 lab=VSS}
C {lab_pin.sym} 2580 -140 0 0 {name=l1168 lab=BOOST}
C {lab_pin.sym} 2620 -140 0 0 {name=l1169 lab=VSS}
