maycurv_core, maycurv_bank and maycurv_ladder in power-down, fast corner
.include ../../build/sim/fast.spice
.include ../../build/xschem/maycurv_core.spice
.include ../../build/xschem/maycurv_bank.spice
.include ../../build/xschem/maycurv_ladder.spice
.param code=16 allsel=1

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
XBIAS VBP VBP VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBIAS VBP 0 1u

* OTA AND BIAS OFF
RGP GP 0 1T
RVCP VCP 0 1T

* PINS
RPD PD PDDRV 10k
VPD PDDRV 0 {vdd}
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
VSEL0 SEL0 0 {(code == 0) ? vdd : allsel*vdd}
VSEL1 SEL1 0 {(code == 1) ? vdd : allsel*vdd}
VSEL2 SEL2 0 {(code == 2) ? vdd : allsel*vdd}
VSEL3 SEL3 0 {(code == 3) ? vdd : allsel*vdd}
VSEL4 SEL4 0 {(code == 4) ? vdd : allsel*vdd}
VSEL5 SEL5 0 {(code == 5) ? vdd : allsel*vdd}
VSEL6 SEL6 0 {(code == 6) ? vdd : allsel*vdd}
VSEL7 SEL7 0 {(code == 7) ? vdd : allsel*vdd}
VSEL8 SEL8 0 {(code == 8) ? vdd : allsel*vdd}
VSEL9 SEL9 0 {(code == 9) ? vdd : allsel*vdd}
VSEL10 SEL10 0 {(code == 10) ? vdd : allsel*vdd}
VSEL11 SEL11 0 {(code == 11) ? vdd : allsel*vdd}
VSEL12 SEL12 0 {(code == 12) ? vdd : allsel*vdd}
VSEL13 SEL13 0 {(code == 13) ? vdd : allsel*vdd}
VSEL14 SEL14 0 {(code == 14) ? vdd : allsel*vdd}
VSEL15 SEL15 0 {(code == 15) ? vdd : allsel*vdd}
VSEL16 SEL16 0 {(code == 16) ? vdd : allsel*vdd}
VSEL17 SEL17 0 {(code == 17) ? vdd : allsel*vdd}
VSEL18 SEL18 0 {(code == 18) ? vdd : allsel*vdd}
VSEL19 SEL19 0 {(code == 19) ? vdd : allsel*vdd}
VSEL20 SEL20 0 {(code == 20) ? vdd : allsel*vdd}
VSEL21 SEL21 0 {(code == 21) ? vdd : allsel*vdd}
VSEL22 SEL22 0 {(code == 22) ? vdd : allsel*vdd}
VSEL23 SEL23 0 {(code == 23) ? vdd : allsel*vdd}
VSEL24 SEL24 0 {(code == 24) ? vdd : allsel*vdd}
VSEL25 SEL25 0 {(code == 25) ? vdd : allsel*vdd}
VSEL26 SEL26 0 {(code == 26) ? vdd : allsel*vdd}
VSEL27 SEL27 0 {(code == 27) ? vdd : allsel*vdd}
VSEL28 SEL28 0 {(code == 28) ? vdd : allsel*vdd}
VSEL29 SEL29 0 {(code == 29) ? vdd : allsel*vdd}
VSEL30 SEL30 0 {(code == 30) ? vdd : allsel*vdd}
VSEL31 SEL31 0 {(code == 31) ? vdd : allsel*vdd}

.control
set num_threads=1
op
print v(gp) v(vcp) v(vref) v(pdi) v(pdb) v(a) v(trim4) v(trim3)
let supply = -i(vdd)*1e6
echo "idd_pd_ua = $&supply"
alterparam allsel=0
reset
op
let supply = -i(vdd)*1e6
echo "idd_pd_tap_open_ua = $&supply"
.endc
.end
