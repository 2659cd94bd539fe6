v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIRROR BANK} 0 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -520 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -490 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -460 0 0 {name=p3 lab=GP}
C {iopin.sym} -400 -430 0 0 {name=p4 lab=VCP}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=PDB}
C {iopin.sym} -400 -370 0 0 {name=p6 lab=A}
C {iopin.sym} -400 -340 0 0 {name=p7 lab=B}
C {iopin.sym} -400 -310 0 0 {name=p8 lab=C}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=VREF}
C {iopin.sym} -400 -250 0 0 {name=p10 lab=SENSE}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -360 0 0 {name=RA[9:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 0 -390 0 -420 {lab=VDD,ra[8:0]}
C {lab_pin.sym} 0 -420 0 0 {name=l1 lab=VDD,ra[8:0]}
N 0 -330 0 -300 {lab=ra[8:0],src_a}
C {lab_pin.sym} 0 -300 0 0 {name=l2 lab=ra[8:0],src_a}
N -20 -360 -50 -360 {lab=VSS}
C {lab_pin.sym} -50 -360 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -20 -160 0 0 {name=MA L=12.2 W=156 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 0 -130 0 -100 {lab=mid_a}
C {lab_pin.sym} 0 -100 0 0 {name=l4 lab=mid_a}
N -40 -160 -70 -160 {lab=GP}
C {lab_pin.sym} -70 -160 0 0 {name=l5 lab=GP}
N 0 -190 0 -220 {lab=src_a}
C {lab_pin.sym} 0 -220 0 0 {name=l6 lab=src_a}
N 0 -160 30 -160 {lab=VDD}
C {lab_pin.sym} 30 -160 0 0 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -20 40 0 0 {name=MCA L=1 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 0 70 0 100 {lab=A}
C {lab_pin.sym} 0 100 0 0 {name=l8 lab=A}
N -40 40 -70 40 {lab=VCP}
C {lab_pin.sym} -70 40 0 0 {name=l9 lab=VCP}
N 0 10 0 -20 {lab=mid_a}
C {lab_pin.sym} 0 -20 0 0 {name=l10 lab=mid_a}
N 0 40 30 40 {lab=VDD}
C {lab_pin.sym} 30 40 0 0 {name=l11 lab=VDD}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 -360 0 0 {name=RB[9:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 300 -390 300 -420 {lab=VDD,rb[8:0]}
C {lab_pin.sym} 300 -420 0 0 {name=l12 lab=VDD,rb[8:0]}
N 300 -330 300 -300 {lab=rb[8:0],src_b}
C {lab_pin.sym} 300 -300 0 0 {name=l13 lab=rb[8:0],src_b}
N 280 -360 250 -360 {lab=VSS}
C {lab_pin.sym} 250 -360 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 280 -160 0 0 {name=MB L=12.2 W=156 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 300 -130 300 -100 {lab=mid_b}
C {lab_pin.sym} 300 -100 0 0 {name=l15 lab=mid_b}
N 260 -160 230 -160 {lab=GP}
C {lab_pin.sym} 230 -160 0 0 {name=l16 lab=GP}
N 300 -190 300 -220 {lab=src_b}
C {lab_pin.sym} 300 -220 0 0 {name=l17 lab=src_b}
N 300 -160 330 -160 {lab=VDD}
C {lab_pin.sym} 330 -160 0 0 {name=l18 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 280 40 0 0 {name=MCB L=1 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 300 70 300 100 {lab=B}
C {lab_pin.sym} 300 100 0 0 {name=l19 lab=B}
N 260 40 230 40 {lab=VCP}
C {lab_pin.sym} 230 40 0 0 {name=l20 lab=VCP}
N 300 10 300 -20 {lab=mid_b}
C {lab_pin.sym} 300 -20 0 0 {name=l21 lab=mid_b}
N 300 40 330 40 {lab=VDD}
C {lab_pin.sym} 330 40 0 0 {name=l22 lab=VDD}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 -360 0 0 {name=RC1[9:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 600 -390 600 -420 {lab=VDD,rc1[8:0]}
C {lab_pin.sym} 600 -420 0 0 {name=l23 lab=VDD,rc1[8:0]}
N 600 -330 600 -300 {lab=rc1[8:0],src_c1}
C {lab_pin.sym} 600 -300 0 0 {name=l24 lab=rc1[8:0],src_c1}
N 580 -360 550 -360 {lab=VSS}
C {lab_pin.sym} 550 -360 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 -160 0 0 {name=MC1 L=12.2 W=156 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 600 -130 600 -100 {lab=mid_c1}
C {lab_pin.sym} 600 -100 0 0 {name=l26 lab=mid_c1}
N 560 -160 530 -160 {lab=GP}
C {lab_pin.sym} 530 -160 0 0 {name=l27 lab=GP}
N 600 -190 600 -220 {lab=src_c1}
C {lab_pin.sym} 600 -220 0 0 {name=l28 lab=src_c1}
N 600 -160 630 -160 {lab=VDD}
C {lab_pin.sym} 630 -160 0 0 {name=l29 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 580 40 0 0 {name=MCC1 L=1 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 600 70 600 100 {lab=C}
C {lab_pin.sym} 600 100 0 0 {name=l30 lab=C}
N 560 40 530 40 {lab=VCP}
C {lab_pin.sym} 530 40 0 0 {name=l31 lab=VCP}
N 600 10 600 -20 {lab=mid_c1}
C {lab_pin.sym} 600 -20 0 0 {name=l32 lab=mid_c1}
N 600 40 630 40 {lab=VDD}
C {lab_pin.sym} 630 40 0 0 {name=l33 lab=VDD}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 -360 0 0 {name=RC2[9:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 900 -390 900 -420 {lab=VDD,rc2[8:0]}
C {lab_pin.sym} 900 -420 0 0 {name=l34 lab=VDD,rc2[8:0]}
N 900 -330 900 -300 {lab=rc2[8:0],src_c2}
C {lab_pin.sym} 900 -300 0 0 {name=l35 lab=rc2[8:0],src_c2}
N 880 -360 850 -360 {lab=VSS}
C {lab_pin.sym} 850 -360 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 -160 0 0 {name=MC2 L=12.2 W=156 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 900 -130 900 -100 {lab=mid_c2}
C {lab_pin.sym} 900 -100 0 0 {name=l37 lab=mid_c2}
N 860 -160 830 -160 {lab=GP}
C {lab_pin.sym} 830 -160 0 0 {name=l38 lab=GP}
N 900 -190 900 -220 {lab=src_c2}
C {lab_pin.sym} 900 -220 0 0 {name=l39 lab=src_c2}
N 900 -160 930 -160 {lab=VDD}
C {lab_pin.sym} 930 -160 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 880 40 0 0 {name=MCC2 L=1 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 900 70 900 100 {lab=C}
C {lab_pin.sym} 900 100 0 0 {name=l41 lab=C}
N 860 40 830 40 {lab=VCP}
C {lab_pin.sym} 830 40 0 0 {name=l42 lab=VCP}
N 900 10 900 -20 {lab=mid_c2}
C {lab_pin.sym} 900 -20 0 0 {name=l43 lab=mid_c2}
N 900 40 930 40 {lab=VDD}
C {lab_pin.sym} 930 40 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 -360 0 0 {name=ROUT[9:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 1200 -390 1200 -420 {lab=VDD,rout[8:0]}
C {lab_pin.sym} 1200 -420 0 0 {name=l45 lab=VDD,rout[8:0]}
N 1200 -330 1200 -300 {lab=rout[8:0],src_out}
C {lab_pin.sym} 1200 -300 0 0 {name=l46 lab=rout[8:0],src_out}
N 1180 -360 1150 -360 {lab=VSS}
C {lab_pin.sym} 1150 -360 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -160 0 0 {name=MOUT L=12.2 W=156 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1200 -130 1200 -100 {lab=mid_out}
C {lab_pin.sym} 1200 -100 0 0 {name=l48 lab=mid_out}
N 1160 -160 1130 -160 {lab=GP}
C {lab_pin.sym} 1130 -160 0 0 {name=l49 lab=GP}
N 1200 -190 1200 -220 {lab=src_out}
C {lab_pin.sym} 1200 -220 0 0 {name=l50 lab=src_out}
N 1200 -160 1230 -160 {lab=VDD}
C {lab_pin.sym} 1230 -160 0 0 {name=l51 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1180 40 0 0 {name=MCOUT L=1 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1200 70 1200 100 {lab=VREF}
C {lab_pin.sym} 1200 100 0 0 {name=l52 lab=VREF}
N 1160 40 1130 40 {lab=VCP}
C {lab_pin.sym} 1130 40 0 0 {name=l53 lab=VCP}
N 1200 10 1200 -20 {lab=mid_out}
C {lab_pin.sym} 1200 -20 0 0 {name=l54 lab=mid_out}
N 1200 40 1230 40 {lab=VDD}
C {lab_pin.sym} 1230 40 0 0 {name=l55 lab=VDD}
T {POWER-DOWN CLAMPS} 1600 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -360 0 0 {name=MCLAMP_GP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1620 -330 1620 -300 {lab=GP}
C {lab_pin.sym} 1620 -300 0 0 {name=l56 lab=GP}
N 1580 -360 1550 -360 {lab=PDB}
C {lab_pin.sym} 1550 -360 0 0 {name=l57 lab=PDB}
N 1620 -390 1620 -420 {lab=VDD}
C {lab_pin.sym} 1620 -420 0 0 {name=l58 lab=VDD}
N 1620 -360 1650 -360 {lab=VDD}
C {lab_pin.sym} 1650 -360 0 0 {name=l59 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -360 0 0 {name=MCLAMP_VCP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1820 -330 1820 -300 {lab=VCP}
C {lab_pin.sym} 1820 -300 0 0 {name=l60 lab=VCP}
N 1780 -360 1750 -360 {lab=PDB}
C {lab_pin.sym} 1750 -360 0 0 {name=l61 lab=PDB}
N 1820 -390 1820 -420 {lab=VDD}
C {lab_pin.sym} 1820 -420 0 0 {name=l62 lab=VDD}
N 1820 -360 1850 -360 {lab=VDD}
C {lab_pin.sym} 1850 -360 0 0 {name=l63 lab=VDD}
T {Minimum length, so PD pulls GP
and VCP to VDD at once} 1580 -250 0 0 0.2 0.2 {}
T {Ten core units (22.2 kOhm, 78 mV at 3.5 uA) in each source.
Their drop is VREF Rs/R_OUT and flat in temperature, so the
ratio error of a threshold draw hardly drifts and the gain
trim removes it. Bodies at VSS} 0 -520 0 0 0.2 0.2 {}
T {156/12.2 in 20 fingers of 7.8, one stack per 3.5 uA,
two for C. The gate area on GP is that of the former
undegenerated stacks, because more area costs phase
margin at fast} 1240 -200 0 0 0.2 0.2 {}
T {16/1 cascodes keep the output
stack in saturation at 1.62 V} 1240 20 0 0 0.2 0.2 {}
T {START-UP SENSE COPY} 2200 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2200 -360 0 0 {name=RSENSE[49:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 2200 -390 2200 -420 {lab=VDD,rsense[48:0]}
C {lab_pin.sym} 2200 -420 0 0 {name=l64 lab=VDD,rsense[48:0]}
N 2200 -330 2200 -300 {lab=rsense[48:0],src_sense}
C {lab_pin.sym} 2200 -300 0 0 {name=l65 lab=rsense[48:0],src_sense}
N 2180 -360 2150 -360 {lab=VSS}
C {lab_pin.sym} 2150 -360 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -160 0 0 {name=MSENSE L=12.2 W=31.2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2200 -130 2200 -100 {lab=SENSE}
C {lab_pin.sym} 2200 -100 0 0 {name=l67 lab=SENSE}
N 2160 -160 2130 -160 {lab=GP}
C {lab_pin.sym} 2130 -160 0 0 {name=l68 lab=GP}
N 2200 -190 2200 -220 {lab=src_sense}
C {lab_pin.sym} 2200 -220 0 0 {name=l69 lab=src_sense}
N 2200 -160 2230 -160 {lab=VDD}
C {lab_pin.sym} 2230 -160 0 0 {name=l70 lab=VDD}
T {Four bank fingers, 1/5 of a stack (0.75 uA at 3.75 uA),
over 50 core units, five times a stack's ten, so the copy
keeps a stack's ratio along GP through start-up. With M13
unchanged the release lands within 3 points of the former
1/5.4 copy at every corner and crossing. The drain is the
start-up detector's node DET, which the copy's surplus over
M13 charges, so wiring on it delays the release. It has no
cascode and a short drain route for that reason} 2240 -200 0 0 0.2 0.2 {}
