v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PNP ARRAY} 0 -400 0 0 0.4 0.4 {}
T {RESISTOR STRINGS} 0 -20 0 0 0.4 0.4 {}
T {Every resistor is a series string of one unit, res_high_po_2p85 L=18.2 (2216 ohm at tt, 27 C).
The contact heads have no TC, so one unit keeps the head share, and with it every ratio, flat.
Bodies sit at VSS.} 0 20 0 0 0.2 0.2 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=B}
C {iopin.sym} -400 -300 0 0 {name=p3 lab=C}
C {iopin.sym} -400 -270 0 0 {name=p4 lab=TA}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=TB}
C {iopin.sym} -400 -210 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 -200 0 0 {name=Q1[11:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 20 -230 20 -260 {lab=A}
N -20 -200 -60 -200 {lab=VSS}
N 20 -170 20 -140 {lab=VSS}
C {lab_pin.sym} 20 -260 0 0 {name=l1 lab=A}
C {lab_pin.sym} -60 -200 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -140 0 0 {name=l3 lab=VSS}
T {12 units, because the pnp draw moves
XTI with IS and only area shrinks
the slope error it leaves} 50 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 400 -200 0 0 {name=Q2[287:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 420 -230 420 -260 {lab=e2}
N 380 -200 340 -200 {lab=VSS}
N 420 -170 420 -140 {lab=VSS}
C {lab_pin.sym} 420 -260 0 0 {name=l4 lab=e2}
C {lab_pin.sym} 340 -200 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 420 -140 0 0 {name=l6 lab=VSS}
T {288 units, 24 times Q1, so R0 sees
VT ln 24 (82.2 mV at 27 C). The pnp, bank
and OTA slope errors all fall as 1 / ln N} 450 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 800 -200 0 0 {name=Q3[11:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 820 -230 820 -260 {lab=C}
N 780 -200 740 -200 {lab=VSS}
N 820 -170 820 -140 {lab=VSS}
C {lab_pin.sym} 820 -260 0 0 {name=l7 lab=C}
C {lab_pin.sym} 740 -200 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 820 -140 0 0 {name=l9 lab=VSS}
T {12 units like Q1, so VBE1 - VBE3
holds only the current ratio and
the VT ln(T) term} 850 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 200 0 0 {name=R0[17:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 0 170 0 140 {lab=B,r0[16:0]}
N 0 230 0 260 {lab=r0[16:0],e2}
N -20 200 -50 200 {lab=VSS}
C {lab_pin.sym} 0 140 0 0 {name=l10 lab=B,r0[16:0]}
C {lab_pin.sym} 0 260 0 0 {name=l11 lab=r0[16:0],e2}
C {lab_pin.sym} -50 200 0 0 {name=l12 lab=VSS}
T {18 units (39.9 kOhm), PTAT share of the
branch current, ln 24 / ln 8 times the 12 units
that N = 8 needed} 20 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 200 0 0 {name=R1A_S1[41:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 300 170 300 140 {lab=A,r1a_s1[40:0]}
N 300 230 300 260 {lab=r1a_s1[40:0],TA}
N 280 200 250 200 {lab=VSS}
C {lab_pin.sym} 300 140 0 0 {name=l13 lab=A,r1a_s1[40:0]}
C {lab_pin.sym} 300 260 0 0 {name=l14 lab=r1a_s1[40:0],TA}
C {lab_pin.sym} 250 200 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 500 200 0 0 {name=R1A_S2[41:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 500 170 500 140 {lab=A,r1a_s2[40:0]}
N 500 230 500 260 {lab=r1a_s2[40:0],TA}
N 480 200 450 200 {lab=VSS}
C {lab_pin.sym} 500 140 0 0 {name=l16 lab=A,r1a_s2[40:0]}
C {lab_pin.sym} 500 260 0 0 {name=l17 lab=r1a_s2[40:0],TA}
C {lab_pin.sym} 450 200 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 700 200 0 0 {name=R1A_S3[41:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 700 170 700 140 {lab=A,r1a_s3[40:0]}
N 700 230 700 260 {lab=r1a_s3[40:0],TA}
N 680 200 650 200 {lab=VSS}
C {lab_pin.sym} 700 140 0 0 {name=l19 lab=A,r1a_s3[40:0]}
C {lab_pin.sym} 700 260 0 0 {name=l20 lab=r1a_s3[40:0],TA}
C {lab_pin.sym} 650 200 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 500 420 0 0 {name=R1B[119:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 500 390 500 360 {lab=TA,r1b[118:0]}
N 500 450 500 480 {lab=r1b[118:0],VSS}
N 480 420 450 420 {lab=VSS}
C {lab_pin.sym} 500 360 0 0 {name=l22 lab=TA,r1b[118:0]}
C {lab_pin.sym} 500 480 0 0 {name=l23 lab=r1b[118:0],VSS}
C {lab_pin.sym} 450 420 0 0 {name=l24 lab=VSS}
T {Three strings of 42 in parallel (14 units, 31.0 kOhm).
The short segment's mismatch sets the tap ratio,
and three strings cut it for the same ohms} 330 280 0 0 0.2 0.2 {}
T {R1 = 134 units in ohms (297 kOhm) carries VBE1 / R1,
and R1/R0 = 7.44 zeroes the slope. The tap TA sits at
120/134 = 0.896 of VBE1 (about 0.62 V at slow, 0 C and 1.62 V,
inside the input pair's headroom), because a tap
mismatch puts its share of VBE into VREF} 530 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 200 0 0 {name=R2A_S1[41:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 1000 170 1000 140 {lab=B,r2a_s1[40:0]}
N 1000 230 1000 260 {lab=r2a_s1[40:0],TB}
N 980 200 950 200 {lab=VSS}
C {lab_pin.sym} 1000 140 0 0 {name=l25 lab=B,r2a_s1[40:0]}
C {lab_pin.sym} 1000 260 0 0 {name=l26 lab=r2a_s1[40:0],TB}
C {lab_pin.sym} 950 200 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 200 0 0 {name=R2A_S2[41:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 1200 170 1200 140 {lab=B,r2a_s2[40:0]}
N 1200 230 1200 260 {lab=r2a_s2[40:0],TB}
N 1180 200 1150 200 {lab=VSS}
C {lab_pin.sym} 1200 140 0 0 {name=l28 lab=B,r2a_s2[40:0]}
C {lab_pin.sym} 1200 260 0 0 {name=l29 lab=r2a_s2[40:0],TB}
C {lab_pin.sym} 1150 200 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 200 0 0 {name=R2A_S3[41:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 1400 170 1400 140 {lab=B,r2a_s3[40:0]}
N 1400 230 1400 260 {lab=r2a_s3[40:0],TB}
N 1380 200 1350 200 {lab=VSS}
C {lab_pin.sym} 1400 140 0 0 {name=l31 lab=B,r2a_s3[40:0]}
C {lab_pin.sym} 1400 260 0 0 {name=l32 lab=r2a_s3[40:0],TB}
C {lab_pin.sym} 1350 200 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 420 0 0 {name=R2B[119:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 1200 390 1200 360 {lab=TB,r2b[118:0]}
N 1200 450 1200 480 {lab=r2b[118:0],VSS}
N 1180 420 1150 420 {lab=VSS}
C {lab_pin.sym} 1200 360 0 0 {name=l34 lab=TB,r2b[118:0]}
C {lab_pin.sym} 1200 480 0 0 {name=l35 lab=r2b[118:0],VSS}
C {lab_pin.sym} 1150 420 0 0 {name=l36 lab=VSS}
T {same as R1a and R1b, so the
two tap ratios match} 1230 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1800 200 0 0 {name=R3[27:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 1800 170 1800 140 {lab=A,r3[26:0]}
N 1800 230 1800 260 {lab=r3[26:0],C}
N 1780 200 1750 200 {lab=VSS}
C {lab_pin.sym} 1800 140 0 0 {name=l37 lab=A,r3[26:0]}
C {lab_pin.sym} 1800 260 0 0 {name=l38 lab=r3[26:0],C}
C {lab_pin.sym} 1750 200 0 0 {name=l39 lab=VSS}
T {28 units, R1/R3 = 4.79, the lowest box TC
of the whole-circuit sweep at tt with N = 24
(26 and 27 units leave more curvature)} 1820 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2200 200 0 0 {name=R4[27:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 2200 170 2200 140 {lab=B,r4[26:0]}
N 2200 230 2200 260 {lab=r4[26:0],C}
N 2180 200 2150 200 {lab=VSS}
C {lab_pin.sym} 2200 140 0 0 {name=l40 lab=B,r4[26:0]}
C {lab_pin.sym} 2200 260 0 0 {name=l41 lab=r4[26:0],C}
C {lab_pin.sym} 2150 200 0 0 {name=l42 lab=VSS}
T {same as R3} 2220 280 0 0 0.2 0.2 {}
