# Core: curvature ratio and unit counts

The core ratios come from the ideal-mirror testbench `benches/blocks/core_ideal_tc.sp` at tt. It has three equal ideal currents into A, B and twice that into C, set by an ideal amplifier on TB - TA, and an ideal copy of the same current into R_OUT. Every resistor in it is modelled as the unit strip (res_high_po_2p85, L=18.2, 2216.2 ohm at 27 C) with the head share of that strip (115.1 ohm without TC) and the kit's body coefficients. The R_OUT ladder to code 16 carries the head share of the 5.73 um steps. Q1 and Q3 are 12 units each and Q2 is 96 units (N = 8), repeated instances as in the schematic.

## Sweep

R1 was held at 120 units (266 kOhm) and, for each R1/R3, R0 was moved by the secant method until the slope of a straight-line fit over 0 to 100 C was +1 ppm/C. Q3 runs at twice the branch current, the choice kept from the first sweep with one-unit devices, where Q3 at one branch current gave a residue of 3.2 ppm/C at best.

| R1/R3 | R0 (kOhm) | R_OUT for 0.900 V (kOhm) | Branch at 27 C (uA) | Box TC (ppm/C) |
|---|---|---|---|---|
| 4 | 23.43 | 201.6 | 4.26 | 3.97 |
| 4.5 | 23.48 | 204.1 | 4.21 | 2.58 |
| 5 | 23.55 | 206.7 | 4.15 | 1.40 |
| 5.25 | 23.59 | 208.0 | 4.13 | 1.03 |
| 5.5 | 23.63 | 209.3 | 4.10 | 1.16 |
| 6 | 23.73 | 211.9 | 4.05 | 2.00 |
| 7 | 23.95 | 217.2 | 3.95 | 3.61 |

The minimum sits near R1/R3 = 5.25 and is flat between 5 and 5.5. The ratio R1/R0 that zeroes the slope is 11.3.

## Unit counts

With N = 8 the PTAT drop across R0 is only 54 mV, so R0 is about 11 units and one unit of R0 moves the slope by well over 100 ppm/C. One unit of R1 moves it by about 13 ppm/C and one unit of R3 by about 2.5 ppm/C. We therefore took R0 = 12 units, which puts the branch near 3.65 uA, and searched R1 and R3 near R1/R0 = 11.3 in the ideal testbench:

| R0 | R1 | R3 | Slope (ppm/C) | Branch at 27 C (uA) |
|---|---|---|---|---|
| 12 | 135 | 26 | -12.0 | 3.66 |
| 12 | 136 | 26 | +1.1 | 3.65 |
| 12 | 137 | 26 | +14.1 | 3.63 |
| 12 | 135 | 25 | -9.4 | 3.65 |
| 11 | 124 | 24 | -2.9 | 4.00 |
| 13 | 146 | 28 | -20.2 | 3.38 |

The cascoded bank moves the slope up by about 3 ppm/C against the ideal mirrors, because its branches sit at different drain voltages. We therefore keep R1 = 136 and raise R3 to 27 units. The taps are set by the tap-ratio mismatch (see the note on TC of mismatch samples).

| Resistor | Units | Value at 27 C |
|---|---|---|
| R0 | 12 | 26.6 kOhm |
| R1a, R2a | 14 in ohms, three parallel strings of 42 | 31.0 kOhm |
| R1b, R2b | 122 | 270.4 kOhm |
| R3, R4 | 27 | 59.8 kOhm (R1/R3 = 5.04) |
| R_OUT fixed part | 105 and a last strip of L=14.35 | 234.5 kOhm |

The tap fraction is 122/136 = 0.897. In the ideal testbench this set gives a slope of -1.0 ppm/C, a box TC of 1.3 ppm/C and 3.66 uA, and 1 mV in series with the amplifier input moves VREF by 2.20% (2.35% with the old core).

## With the real bank

`benches/blocks/core_out_ideal.sp` (ideal OTA and bias, real bank, ladder and switch, tt):

| Figure | Value |
|---|---|
| VREF at code 16 | 0.89988 V |
| Slope, 0 to 100 C | +1.56 ppm/C |
| Box TC | 1.51 ppm/C |
| Branch current | 3.66 uA |
| Code 0 and code 31 | -4.65%, +4.56% |
| Bank margin over VDSAT (drain-side device) | 0.171 V |
| Gate load on GP | 52.8 pF |
