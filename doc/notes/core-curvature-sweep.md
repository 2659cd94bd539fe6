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

## N = 24

Q2 is now 288 units, 24 times Q1, because the slope errors of the pnp draw, the bank ratio and the OTA offset all scale with 1 / ln N. Q1 and Q3 stay at 12 units. R0 must grow by ln 24 / ln 8 = 1.53 for the same PTAT current, to 18.3 units, and we took 18. The counts were then swept on the whole circuit rather than in the ideal testbench, with the `tc` bench at tt (trim at 27 C, then 0 to 100 C in 10 C steps). For each point the core's schematic netlist was written with the new counts and a copy of `signoff/maycurv.toml` in `build/` pointed the core's `schematic` key at it, and the run was `signoff sim COPY tc --corner tt --samples 0 --schematic`. The figures are on the schematic.

| R0 | R1 (R1b) | R3, R4 | Branch at 27 C (uA) | Trim code | Fitted slope (ppm/C) | Box TC (ppm/C) |
|---|---|---|---|---|---|---|
| 18 | 133 (119) | 27 | 3.747 | 8 | -11.7 | 12.00 |
| 18 | 134 (120) | 26 | 3.718 | 11 | +3.5 | 3.23 |
| 18 | 134 (120) | 27 | 3.733 | 9 | +1.5 | 1.44 |
| 18 | 134 (120) | 28 | 3.747 | 8 | -0.3 | 1.12 |
| 18 | 135 (121) | 27 | 3.719 | 11 | +14.5 | 14.25 |
| 18 | 137 (123) | 27 | 3.691 | 13 | +40.4 | 40.12 |

The slope is taken from the printed VREF values, which have five decimals, so it reads to about 0.1 ppm/C. One unit of R1 moves it by 13 ppm/C and one unit of R3 by about 1.9 ppm/C. We chose R0 = 18, R1 = 134 (R1a as before, three strings of 42, and R1b = 120) and R3 = R4 = 28. R1/R0 is 7.44, R1/R3 is 4.79, and the tap sits at 120/134 = 0.896 of VBE1. The even count of R3 also lets the layout mirror its units exactly.

| Resistor | Units | Value at 27 C |
|---|---|---|
| R0 | 18 | 39.9 kOhm |
| R1a, R2a | 14 in ohms, three parallel strings of 42 | 31.0 kOhm |
| R1b, R2b | 120 | 265.9 kOhm |
| R3, R4 | 28 | 62.1 kOhm |

## VREF at code 16

With the new counts the branch current at tt rises from 3.659 uA to 3.747 uA, since R0 in whole units is 1.8% short of the same PTAT current and R1 had to follow it for the slope. VREF at code 16 moves from 0.899902 V to 0.921558 V (+2.40%), and the trim lands at code 8. The row vref_typ (0.15%) is then missed until R_OUT is shortened by the same ratio. The fixed part of R_OUT is set in `tools/gen_out.py`. A copy of the repository with `FIXED_UNITS = 102` and `FIXED_TAIL_L = 24.56` (in place of 105 and 14.35) gave 0.900004 V at code 16 and trim code 16 (`signoff sim signoff/maycurv.toml trim --corner tt --samples 0` on the copy, extracted core). The last strip is then longer than a unit, so its head share (5%) stays near that of the unit (6.5%); 103 units and a strip of 5.1 um would give the same ohms with a 20% head share.

Keeping 18 units and moving N to 272/12 = 22.7 instead would keep VREF where it was, with R1 and R3 close to their old counts, for a ln N 1.8% below that of N = 24.

## Figures on the extracted core

| Figure | N = 8 (before) | N = 24 |
|---|---|---|
| Box TC after trim, tt | 2.43 ppm/C | 1.12 ppm/C |
| Box TC after trim, slow | 3.24 ppm/C | 2.02 ppm/C |
| Box TC after trim, fast | 1.81 ppm/C | 1.88 ppm/C |
| Trim code at tt | 16 | 8 (8 at slow, 9 at fast) |
| Branch current at tt | 3.659 uA | 3.747 uA |
| VBE1 - VBE2 at 3.5 uA a branch (row dvbe), tt | 53.95 mV | 82.30 mV |

The TC figures come from `signoff sim signoff/maycurv.toml tc --corner tt --samples 0` (and `--corner slow`, `--corner fast`), dvbe from `signoff run signoff/maycurv_core.toml`. The N = 8 figures are those of the clean-clone run in the README, and its tt figure was run again here (2.426 ppm/C). The trim codes at N = 24 sit eight steps low because of the VREF shift above, and the same R_OUT change brings them back to mid-code.

## Run time

The 312 pnp units of N = 24 do not slow the whole circuit down. One `signoff sim signoff/maycurv.toml tc --corner tt --samples 0` took 77.6 s on the N = 8 core (a copy of the repository at the commit before N = 24) and 52.3 s on the N = 24 core, run one after the other with nothing else of ours on the machine, extraction included. Both solve code 16 from nothing the same way (four gmin lines in the ngspice log), but in the sweep more temperatures of the N = 24 core converge from the code-16 guess (eight gmin lines in the log against twelve).
