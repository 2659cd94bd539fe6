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
C {sky130_fd_pr/pnp_05v5.sym} 400 -200 0 0 {name=Q2[95:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 420 -230 420 -260 {lab=e2}
N 380 -200 340 -200 {lab=VSS}
N 420 -170 420 -140 {lab=VSS}
C {lab_pin.sym} 420 -260 0 0 {name=l4 lab=e2}
C {lab_pin.sym} 340 -200 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 420 -140 0 0 {name=l6 lab=VSS}
T {96 units, 8 times Q1, so R0 sees
VT ln 8 (53.8 mV at 27 C)} 450 -330 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po_2p85.sym} 0 200 0 0 {name=R0[11:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 0 170 0 140 {lab=B,r0[10:0]}
N 0 230 0 260 {lab=r0[10:0],e2}
N -20 200 -50 200 {lab=VSS}
C {lab_pin.sym} 0 140 0 0 {name=l10 lab=B,r0[10:0]}
C {lab_pin.sym} 0 260 0 0 {name=l11 lab=r0[10:0],e2}
C {lab_pin.sym} -50 200 0 0 {name=l12 lab=VSS}
T {12 units (26.6 kOhm), PTAT
share of the branch current} 20 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 200 0 0 {name=R1A[15:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 300 170 300 140 {lab=A,r1a[14:0]}
N 300 230 300 260 {lab=r1a[14:0],TA}
N 280 200 250 200 {lab=VSS}
C {lab_pin.sym} 300 140 0 0 {name=l13 lab=A,r1a[14:0]}
C {lab_pin.sym} 300 260 0 0 {name=l14 lab=r1a[14:0],TA}
C {lab_pin.sym} 250 200 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 400 0 0 {name=R1B[110:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 300 370 300 340 {lab=TA,r1b[109:0]}
N 300 430 300 460 {lab=r1b[109:0],VSS}
N 280 400 250 400 {lab=VSS}
C {lab_pin.sym} 300 340 0 0 {name=l16 lab=TA,r1b[109:0]}
C {lab_pin.sym} 300 460 0 0 {name=l17 lab=r1b[109:0],VSS}
C {lab_pin.sym} 250 400 0 0 {name=l18 lab=VSS}
T {R1 = 127 units (281 kOhm) carries VBE1 / R1.
The tap TA sits at 111/127 = 0.874 of VBE1,
as high as the input pair's headroom at
slow, 0 C and 1.62 V allows, because a tap
mismatch puts its share of VBE into VREF} 330 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 700 200 0 0 {name=R2A[15:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 700 170 700 140 {lab=B,r2a[14:0]}
N 700 230 700 260 {lab=r2a[14:0],TB}
N 680 200 650 200 {lab=VSS}
C {lab_pin.sym} 700 140 0 0 {name=l19 lab=B,r2a[14:0]}
C {lab_pin.sym} 700 260 0 0 {name=l20 lab=r2a[14:0],TB}
C {lab_pin.sym} 650 200 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 700 400 0 0 {name=R2B[110:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 700 370 700 340 {lab=TB,r2b[109:0]}
N 700 430 700 460 {lab=r2b[109:0],VSS}
N 680 400 650 400 {lab=VSS}
C {lab_pin.sym} 700 340 0 0 {name=l22 lab=TB,r2b[109:0]}
C {lab_pin.sym} 700 460 0 0 {name=l23 lab=r2b[109:0],VSS}
C {lab_pin.sym} 650 400 0 0 {name=l24 lab=VSS}
T {same as R1a and R1b, so the
two tap ratios match} 730 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1100 200 0 0 {name=R3[22:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 1100 170 1100 140 {lab=A,r3[21:0]}
N 1100 230 1100 260 {lab=r3[21:0],C}
N 1080 200 1050 200 {lab=VSS}
C {lab_pin.sym} 1100 140 0 0 {name=l25 lab=A,r3[21:0]}
C {lab_pin.sym} 1100 260 0 0 {name=l26 lab=r3[21:0],C}
C {lab_pin.sym} 1050 200 0 0 {name=l27 lab=VSS}
T {23 units, R1/R3 = 5.5 near the
curvature minimum with Q3 at
twice the branch current} 1120 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1500 200 0 0 {name=R4[22:0] L=18.2 model=res_high_po_2p85 spiceprefix=X mult=1}
N 1500 170 1500 140 {lab=B,r4[21:0]}
N 1500 230 1500 260 {lab=r4[21:0],C}
N 1480 200 1450 200 {lab=VSS}
C {lab_pin.sym} 1500 140 0 0 {name=l28 lab=B,r4[21:0]}
C {lab_pin.sym} 1500 260 0 0 {name=l29 lab=r4[21:0],C}
C {lab_pin.sym} 1450 200 0 0 {name=l30 lab=VSS}
T {same as R3} 1520 280 0 0 0.2 0.2 {}
