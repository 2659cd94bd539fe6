# Core and output: matching of the ratio resistors and the mirror bank

The untrimmed VREF spread was dominated, after the OTA offset, by the ratio resistors and the output mirror. We widened the resistor unit and lengthened the bank devices, so both shares now sit well inside the spread budget.

## Cause

- The kit gives res_high_po a body mismatch of 2.06% um / sqrt(W L) and a head mismatch of 6.3% um^0.5 / sqrt(W) per strip. The 0.69 x 4 unit had 1.24% on its body and 7.6% on its 409 ohm head, about 1.65% per unit. The tap ratios of R1 and R2 carry this to VREF with a gain of about 11, so the resistors alone gave 1.9% sigma.
- The bank devices (pfet_01v8 64/8) have only threshold mismatch in the kit, 5.86 mV um / sqrt(W L). At gm/Id of 13.5 /V this is 0.54% sigma on the ratio of the output device to branch B.

## Fix

- Every ratio resistor (R0, R1a/b, R2a/b, R3, R4 and the fixed part of R_OUT) is now a series string of res_high_po_2p85 L=18.2 units, 2216 ohm at tt and 27 C. The unit has 0.27% on its body and 0.19% from its 115 ohm head, 0.33% in all. The unit counts are unchanged.
- The smaller head share raises the unit's temperature coefficient. At L=19.9 (the old 2410 ohm) the slope fell to -4.9 ppm/C, because the branch current grew less with temperature and the 5.73 um ladder steps no longer tracked the unit. We shortened the unit to L=18.2, which raises the branch current by 9% and brings the slope back to +0.9 ppm/C.
- The shorter unit moved VREF up by 0.2%. The fixed part of R_OUT is therefore 100 units plus a last strip of the same width with L=14.0 (0.78 of a unit), which puts VREF at code 16 back at 0.9003 V. The ladder steps are recomputed from the new unit value, so the steps stay 0.3%.
- The bank devices are pfet_01v8 W=64 L=20 nf=8, the longest L of the kit's bins. Longer L at the same width lowers gm/Id to 10 /V, so 2.5 times the area gives half the ratio sigma. W=128 L=16 gives the same matching with 46 pF instead of 32 pF on GP.

## Results

The block testbench `benches/blocks/core_out_mismatch.sp` runs 40 seeds at tt and code 16 with the ideal OTA and the ideal bias. The OTA offset is therefore not included. Each seed draws the same values as a run with `.option seed=k`. The testbench repeats the seeds with the resistor mismatch off and with the PMOS mismatch off. The pnp units and the tap switch keep their mismatch in every run.

| Sigma over 40 seeds, tt | Before | After |
|---|---|---|
| VREF, all mismatch | 1.98% | 0.48% |
| VREF, resistor mismatch off | 0.61% | 0.28% |
| VREF, PMOS mismatch off | 1.87% | 0.38% |
| I(out) / I(B) of the bank | 0.54% | 0.25% |

The "before" column is the same testbench run on the netlists of the 0.69 x 4 unit and the 64/8 bank, with the ideal OTA centred at VDD - 1.13 V as the old bank needed.

| Figure at code 16 | tt | slow | fast |
|---|---|---|---|
| VREF | 0.9003 V | 0.9014 V | 0.8996 V |
| Slope, 0 to 100 C | +0.87 ppm/C | -0.01 ppm/C | +2.48 ppm/C |
| Box TC | 1.26 ppm/C | 1.11 ppm/C | 2.43 ppm/C |
| Branch current | 3.84 uA | 3.43 uA | 4.30 uA |
| Code 0 and code 31 | -4.68%, +4.60% | -4.69%, +4.60% | -4.67%, +4.58% |
| Bank margin over VDSAT | 0.174 V | 0.187 V | 0.156 V |
| Output cascode margin at code 31 | 0.419 V | 0.249 V | 0.570 V |

These come from `core_out_ideal.sp`, `core_out_slow.sp` and `core_out_fast.sp`.

## Costs

- The branch current rises from 3.53 uA to 3.84 uA at tt, so maycurv_out draws 19.3 uA instead of 17.7 uA.
- The gate load of the bank on GP is 32.7 pF at tt (sum of cgg, pin-default devices included), against 12.3 pF before. The bank's VSG is 1.22 V at tt, so GP sits at 0.58 V at tt and 0.37 V at slow, 1.62 V, 0 C.
- The drawn resistor body area grows from 1160 um^2 to 21800 um^2 (419 units and the last strip).
- The strips add poly-to-substrate capacitance of 6.1 fF per unit. Each of R1 and R2 carries 0.78 pF spread along 281 kOhm, R3 and R4 0.14 pF each, R0 0.12 pF and the fixed part of R_OUT 0.62 pF. The taps see this as a pole near 6 MHz, which the loop must still clear.

The core later moved to Q1 and Q3 of 12 units, Q2 of 96 and new resistor counts, and the bank to stacks of two 78/12.2 devices. The figures above are those of the earlier design. The notes on the curvature sweep and on TC of mismatch samples have the current ones.
