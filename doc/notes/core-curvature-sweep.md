# Core: curvature ratio and unit counts

The core ratios come from the ideal-mirror testbench `benches/blocks/core_ideal_tc.sp` at tt. It has three equal ideal currents into A, B and k times into C, set by a VCVS of gain 1e6 on TB - TA, and an ideal copy of the same current into R_OUT. Every resistor in it is modelled as the unit strip (res_high_po_0p69, L=4, 2409.6 ohm at 27 C), with the head share of that strip and the kit's body coefficients. The R_OUT ladder to code 16 carries the head share of the 5.73 um steps.

For each Q3 ratio k and R1/R3, R0 is moved by the secant method until the slope of a straight-line fit over 0 to 100 C is +1 ppm/C. R1 is 314 kOhm, with taps at 0.65 of R1.

| k | R1/R3 | R0 (kOhm) | branch at 27 C (uA) | box TC (ppm/C) |
|---|---|---|---|---|
| 1 | 3 | 50.17 | 3.69 | 7.11 |
| 1 | 4 | 51.04 | 3.62 | 5.48 |
| 1 | 5 | 51.93 | 3.54 | 4.34 |
| 1 | 5.5 | 52.38 | 3.51 | 3.92 |
| 1 | 6 | 52.83 | 3.48 | 3.59 |
| 1 | 7 | 53.73 | 3.42 | 3.16 |
| 2 | 3 | 46.49 | 3.67 | 5.41 |
| 2 | 4 | 46.49 | 3.58 | 2.69 |
| 2 | 4.5 | 46.55 | 3.54 | 1.51 |
| 2 | 5 | 46.66 | 3.49 | 0.88 |
| 2 | 5.25 | 46.72 | 3.47 | 1.22 |
| 2 | 5.5 | 46.80 | 3.45 | 1.64 |
| 2 | 6 | 46.97 | 3.40 | 2.46 |
| 2 | 7 | 47.42 | 3.32 | 3.89 |

With Q3 at one branch current the residue only falls slowly as R3 grows, because the subtracted current loses its second-order part. Q3 at twice the branch current has a clear minimum near R1/R3 = 5, as expected from the hand analysis, so we use k = 2 and spend the extra 3.5 uA.

## Unit counts

Every ratio that sets VREF or its TC is an integer number of units, so the slope can only move in steps. One unit of R0 (19 units) moves the slope by roughly 80 ppm/C and one unit of R1 by roughly 10 ppm/C, while one unit of the fixed part of R_OUT moves VREF by 1%. We therefore searched integer sets near the continuous optimum and kept the one that puts VREF within 0.1% of 0.900 V at code 16 with the slope closest to +1 ppm/C at a branch current near 3.5 uA.

| Resistor | Units | Value at 27 C (0.69 x 4 unit) |
|---|---|---|
| R0 | 19 | 45.8 kOhm |
| R1a, R2a | 44 | 106.0 kOhm |
| R1b, R2b | 83 | 200.0 kOhm |
| R3, R4 | 23 | 55.4 kOhm (R1/R3 = 5.52) |
| R_OUT fixed part | 101 | 243.4 kOhm |

In the ideal testbench this set gives 0.9007 V, 3.53 uA, a slope of -3.3 ppm/C and a box TC of 3.7 ppm/C. With the real mirror bank, ladder and tap switch (`benches/blocks/core_out_ideal.sp`) it gives 0.9007 V at code 16, a slope of +0.14 ppm/C and a box TC of 1.3 ppm/C at tt. The shift comes mostly from the cascoded mirror, whose branches sit at different drain voltages.

The unit later became res_high_po_2p85 L=18.2 (2216 ohm) for matching, with the same counts and a fixed part of R_OUT of 100 units plus a strip of L=14.0. The reasons and the new figures are in "Core and output: matching of the ratio resistors and the mirror bank".
