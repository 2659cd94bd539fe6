.param code=16

VDD VDD 0 {vdd}
XCORE COREA COREB COREC TA TB 0 maycurv_core
VIA A COREA 0
VIB B COREB 0
VIC C COREC 0
* The start-up's sense copy has its drain on VDD and carries no current.
XBANK VDD 0 GP VCP PDB A B C VREF VDD maycurv_bank
XLADDER VDD 0 VREF PD PDI PDB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 maycurv_ladder
CLOAD VREF 0 10p

* BIAS CONTRACT EMULATION
VDDB VDDB 0 {vdd}
* The kit's mult only scales the mismatch draw, so the emulated bias has none.
XBIAS VBP VBP VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1e12
IBIAS VBP 0 1u
EVCP VCP 0 vol='V(VBP) - 0.25'

* START-UP EMULATION
* The ideal OTA also balances near 0.5 uA, where the taps meet at low current. This source
* pushes node A while VREF is below about 0.6 V and gives a few fA at the working point.
BKICK 0 A I='2e-6*ln(1 + exp(80*(0.6 - V(VREF))))'

* IDEAL OTA
EOTA GPO 0 vol='V(VDD) - 1.22 + 1e4*(V(TB) - V(TA))'
ROTA GPO GP 10k

* PINS
RPD PD PDDRV 10k
VPD PDDRV 0 0
RT4 TRIM4 T4 10k
VT4 T4 0 {vdd}
RT3 TRIM3 T3 10k
VT3 T3 0 0
RT2 TRIM2 T2 10k
VT2 T2 0 0
RT1 TRIM1 T1 10k
VT1 T1 0 0
RT0 TRIM0 T0 10k
VT0 T0 0 0
VSEL0 SEL0 0 {(code == 0) ? vdd : 0}
VSEL1 SEL1 0 {(code == 1) ? vdd : 0}
VSEL2 SEL2 0 {(code == 2) ? vdd : 0}
VSEL3 SEL3 0 {(code == 3) ? vdd : 0}
VSEL4 SEL4 0 {(code == 4) ? vdd : 0}
VSEL5 SEL5 0 {(code == 5) ? vdd : 0}
VSEL6 SEL6 0 {(code == 6) ? vdd : 0}
VSEL7 SEL7 0 {(code == 7) ? vdd : 0}
VSEL8 SEL8 0 {(code == 8) ? vdd : 0}
VSEL9 SEL9 0 {(code == 9) ? vdd : 0}
VSEL10 SEL10 0 {(code == 10) ? vdd : 0}
VSEL11 SEL11 0 {(code == 11) ? vdd : 0}
VSEL12 SEL12 0 {(code == 12) ? vdd : 0}
VSEL13 SEL13 0 {(code == 13) ? vdd : 0}
VSEL14 SEL14 0 {(code == 14) ? vdd : 0}
VSEL15 SEL15 0 {(code == 15) ? vdd : 0}
VSEL16 SEL16 0 {(code == 16) ? vdd : 0}
VSEL17 SEL17 0 {(code == 17) ? vdd : 0}
VSEL18 SEL18 0 {(code == 18) ? vdd : 0}
VSEL19 SEL19 0 {(code == 19) ? vdd : 0}
VSEL20 SEL20 0 {(code == 20) ? vdd : 0}
VSEL21 SEL21 0 {(code == 21) ? vdd : 0}
VSEL22 SEL22 0 {(code == 22) ? vdd : 0}
VSEL23 SEL23 0 {(code == 23) ? vdd : 0}
VSEL24 SEL24 0 {(code == 24) ? vdd : 0}
VSEL25 SEL25 0 {(code == 25) ? vdd : 0}
VSEL26 SEL26 0 {(code == 26) ? vdd : 0}
VSEL27 SEL27 0 {(code == 27) ? vdd : 0}
VSEL28 SEL28 0 {(code == 28) ? vdd : 0}
VSEL29 SEL29 0 {(code == 29) ? vdd : 0}
VSEL30 SEL30 0 {(code == 30) ? vdd : 0}
VSEL31 SEL31 0 {(code == 31) ? vdd : 0}

.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.nodeset v(TA)=0.54 v(TB)=0.54 v(COREA)=0.62 v(COREB)=0.62 v(COREC)=0.65 v(GP)=0.58
