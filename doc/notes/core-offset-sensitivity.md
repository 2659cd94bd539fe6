# Core: sensitivity of VREF to OTA offset

An offset Vos in series with one OTA input makes the loop hold TB - TA = Vos, so VB - VA = Vos / f with the tap fraction f = R1b/R1 = 83/127 = 0.654. The branch currents stay equal, so the extra current dI must satisfy the small-signal equations of nodes A, B and C together:

- node A sees the emitter conductance of Q1 (1.82 uA, 70.3 uS), R1 (3.27 uS) and R3 towards C (18.0 uS);
- node B sees R0 in series with Q2 (16.7 uS), R2 and R4;
- node C sees Q3 (8.18 uA, 316 uS), R3 and R4, and is fed with twice the branch current.

Solving these by hand for Vos = 1 mV gives VA moving by 1.08 mV, VB by 2.61 mV, VC by 0.68 mV and dI = 87 nA. With R_OUT at code 16 equal to 255.4 kOhm, VREF moves by 22.2 mV.

| Figure | VREF shift for 1 mV |
|---|---|
| Hand analysis | 22.2 mV (2.47%) |
| Ideal testbench, `vos=1m` | 21.2 mV (2.35%) |
| Whole circuit, `make offset` (tt, code 16, schematic) | 21.4 mV (2.38%) |

The hand figure and the whole-circuit run agree within 4%, inside the 10% that the check allows. `make offset` inserts 1 mV in series with the OTA's INP in a copy of the top cell under build/offset, so the product netlist is never touched. A positive offset on INP lowers VREF. The hand analysis was made on the first-cut resistor unit, and the later, wider unit keeps the same ratios, so the figures stand. The remaining difference is mainly the hand model of node C, which treats Q3 as a fixed conductance. The spread budget gives the OTA offset 2.0% at 3 sigma, so the input offset of the OTA must stay below about 0.85 mV at 3 sigma (0.28 mV at 1 sigma). A mismatch of the two tap ratios acts as an offset of about 0.45 V times the mismatch, so 0.1% of tap-ratio mismatch costs about 1.1% of VREF.
