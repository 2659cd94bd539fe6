# TC of mismatch samples

The row tc_samples holds the TC after trim of 10 mismatch seeds to 25 ppm/C at every corner. The trim scales VREF by a ratio at 27 C, so whatever tilt a seed's mismatch puts on VREF stays. The budget gives the slope sigma 7.5 ppm/C, added as squares: pnp 4.5, tap ratios 4, mirror bank 4, OTA offset drift 1, other resistors 2.

## Split testbench

`benches/blocks/core_out_tc_mismatch.sp` runs 20 seeds at tt and code 16 with the ideal OTA and ideal bias, and takes the end-point slope of VREF between 0 C and 100 C. It runs the seeds once with every draw on and once per group with only that group on:

| Group | Instances |
|---|---|
| pnp | Q1, Q2, Q3 (IS with XTI, and BF) |
| tap resistors | R1a, R1b, R2a, R2b |
| other resistors | R0, R3, R4, the fixed part of R_OUT and the ladder steps |
| MOSFETs | every device of maycurv_out, of which only the bank matters (see below) |

The groups share kit models, so they are split through the kit's `mult` parameter. The pnp, res_high_po and pfet/nfet subcircuits use `mult` only to divide their mismatch draw, so `tools/split_netlist.py` (`make split`) writes copies of the two leaf netlists in which each instance takes `mult` from its group's parameter. A value of 1e12 turns a group off and leaves every value unchanged. Every group draws the same numbers for a seed, so the group sigmas add up, as squares, to about the whole.

The OTA share is an estimate from `benches/blocks/ota_offset.sp`, run for seeds 1 to 20 at 0 C and 100 C (tt, ideal 1 uA bias). The input offset moves by 12.6 uV sigma (mean -12.3 uV, range -38 to +7 uV) from 0 C to 100 C. With 2.20% of VREF per mV at the taps (ideal testbench of the new core) this is 2.8 ppm/C sigma. The real bias current grows with temperature, which this estimate does not include.

## Split

| Group | Sigma, old core | Sigma, new core |
|---|---|---|
| all (ideal OTA) | 17.0 ppm/C | 7.2 ppm/C |
| pnp | 12.2 ppm/C | 4.5 ppm/C |
| tap resistors | 8.5 ppm/C | 2.6 ppm/C |
| other resistors | 1.5 ppm/C | 1.6 ppm/C |
| MOSFETs | 5.3 ppm/C | 4.6 ppm/C |
| OTA offset drift (estimate) | 3.0 ppm/C | 2.8 ppm/C |

No seed fell into the low-current state in these runs. The old core is Q1 and Q3 of one unit, Q2 of 24, taps at 0.654 with 44 and 83 units and a bank of 64/20 devices. The new core is described in the note on the curvature sweep, with Q1 and Q3 of 12 units, Q2 of 96 and taps at 0.897.

## Sizing from the split

- **pnp.** Q1 = Q3 = 12 units and Q2 = 96 units bring the share to 4.5 ppm/C, as the hand figure (4.4) gave. The counts stay.
- **Taps.** A tap ratio error ε puts ε VBE(T) into VREF. The first try kept one string per segment with 18 and 118 units (tap at 0.868). Its share stayed at 8.6 ppm/C because the smaller R0 (N = 8) raises the gain from the taps to VREF by about 1.7 against the old core, which ate the gain of the higher tap. R1a is the short segment, and its mismatch sets the ratio. We moved the tap to 14 and 122 units (0.897) and built R1a and R2a from three parallel strings of 42 units each, which cuts their mismatch by three for the same ohms. The share fell to 2.6 ppm/C. The tap sits at 0.617 V at slow, 1.62 V, 0 C, and the OTA tail keeps about 180 mV over VDSAT there (see the note on OTA PMOS headroom).
- **Mirror bank (D7 confirmed).** A second split of the MOSFETs, with the old 64/20 bank area doubled (128/20), gave 4.7 ppm/C for the A and B devices, 2.6 ppm/C for OUT, 0.08 for the two Q3 devices and 0.23 for the cascodes, switches and pin devices. An A to B ratio error acts like an offset on the PTAT current, divided by ln N, so N = 8 makes it about 1.5 times worse than N = 24. Doubling every bank device to two 90/14 in series (W/L of 64/20) gave 4.0 ppm/C, but 70 pF on GP cost the loop 8 degrees and left 49.6 degrees at fast. We kept 1.5 times the area (two 78/12.2 in series), 4.6 ppm/C and 53 pF on GP. The stack keeps the VSG and W/L of the 64/20 unit, because the start-up senses the branch through a 8/20 copy on GP. A bank of plain 128/20 devices lowered the VSG, and the start-up then kept injecting 0.87 uA at tt.

The mirror bank and the OTA drift stay over their lines, and the pnp, taps and resistors are under theirs. The sum is 7.2 ppm/C with the ideal OTA and about 7.7 ppm/C with the OTA estimate, against the 7.5 ppm/C budget.

## Attempts on tc_samples

| Attempt | Design | Run | Figure |
|---|---|---|---|
| 1 | old core | whole `signoff run`, schematic | 31.3 ppm/C at slow, seed 1, 3 of 20 seeds over 25 ppm/C |
| 2 | new core, taps at 0.897, bank at 1.5 times | `signoff sim signoff/maycurv.toml tc --corner tt`, `slow`, `fast` with `-j 1 --out build/signoff/core-tc`, `core-tc-slow`, `core-tc-fast`, schematic | met at every corner: 20.07 ppm/C at tt (sample 4), 20.86 ppm/C at slow (sample 4), 19.28 ppm/C at fast (sample 4) |
| 2, whole run | the same, with the final bias, start-up and compensation | `.ci/run` on a clean clone, extracted core | 35.4 ppm/C at tt (sample 10); samples 1 to 9 at 0.9 to 18.9 ppm/C |
| 3 | OTA degeneration resistors 2.85 x 100 (four times the area), see below | `signoff sim signoff/maycurv.toml tc --corner tt --samples 10 -j 6`, extracted core | 32.8 ppm/C at tt (sample 10); samples 1 to 9 at 0.87 to 17.0 ppm/C; best figure so far; in the whole run 32.7 (slow) and 32.9 ppm/C (fast) for seed 10 |

Sample 4 is the worst seed at every corner, followed by sample 7 (17.1, 18.1 and 16.1 ppm/C). The tt run used pin-default stacks of twelve 0.42/20 devices, replaced by fifteen 0.42/16 before the slow and fast runs. The pin defaults sit on the pins only, and the same seeds lead at every corner, so we did not rerun tt. The margin to 25 ppm/C is about 4 ppm/C, so the row has little room for the drawn layout.

| Corner | Nominal TC | Samples, least to most | Sigma of the 10 samples |
|---|---|---|---|
| tt | 2.57 ppm/C | 0.84 to 20.07 ppm/C | 6.61 ppm/C |
| slow | 3.36 ppm/C | 1.68 to 20.86 ppm/C | 6.94 ppm/C |
| fast | 2.01 ppm/C | 1.03 to 19.28 ppm/C | 6.18 ppm/C |

## Clean-clone run with the extracted core

In `.ci/run` on a clean clone, with the drawn core extracted and the final bias, start-up and compensation, the 10 seeds at tt gave 0.9 to 18.9 ppm/C for seeds 1 to 9 and 35.4 ppm/C for seed 10 (trim code 22, VREF 0.898612 V at 0 C and 0.901798 V at 100 C, a slope of +35 ppm/C). The extracted netlist lists its devices in another order than the schematic, so a seed draws other values than in the schematic runs above.

## Whole-circuit split on the extracted core

The split testbench above uses an ideal OTA and an ideal bias. To see what the real circuit adds, the operating points of that run's tt sample 10 were run again by hand from its run folder (its header and cells, code 22 and then code 16, at 0 C and 100 C, with sign-off's ngspice start-up file), keeping the draws of one group at a time and setting every other instance's `mult` to 1e12, as `tools/split_netlist.py` does for the block testbench. The groups add up: the single-group shifts sum to +38.6 ppm/C against +38.2 ppm/C with every draw on.

Seed 10, shift of the slope from the nominal -2.8 ppm/C at code 22:

| Group | Shift |
|---|---|
| core pnp | +6.6 ppm/C |
| core resistors | +4.5 ppm/C |
| OTA input pair | +3.9 ppm/C |
| OTA fold mirror (M4, M5) | +6.4 ppm/C |
| OTA degeneration resistors | +5.3 ppm/C |
| OTA cascodes, sources and second stage | -0.3 ppm/C |
| bank B | +8.3 ppm/C |
| bank OUT | +5.4 ppm/C |
| bank A | -1.0 ppm/C |
| bank C1, C2 and cascodes | -0.4 ppm/C |
| bias, start-up, switches and pins | +0.1 ppm/C |

Seed 10 is no single fault: eight groups pull the same way. Over seeds 1 to 20 at tt and code 16 (same method), the slope sigma of the whole circuit is 12.7 ppm/C, with 7.1 ppm/C from the OTA, 6.2 ppm/C from the bank and 6.3 ppm/C from the core (pnp and resistors together). The budget of 7.5 ppm/C assumed 1 ppm/C for the OTA and 4 ppm/C for the bank.

Both large shares come from current ratios that move with temperature. A threshold mismatch dVth in a mirror gives a current error of (gm/I) dVth, and gm/I changes over 0 to 100 C, so the error changes with it. The bank devices run at gm/I of about 12.6 per volt (VSG 1.22 V against a threshold of 1.06 to 1.07 V at tt), and the fold mirror of the OTA at 9.9 per volt with a degeneration of only gm R = 1.06 (47 kOhm, 107 mV). The OTA's offset is referred to the taps at 2.2% of VREF per mV, so 0.3 uV/C of offset drift is already 7 ppm/C; the estimate of 2.8 ppm/C from the OTA offset bench held the bias current constant.

## Attempt 3: OTA degeneration

Two OTA changes were tried in the same split (OTA draws alone, seeds 1 to 20, tt, code 16):

| Change | OTA share |
|---|---|
| none | 7.1 ppm/C |
| degeneration resistors 2.85 x 100 in place of 1.41 x 50 (same ohms, four times the area) | 6.0 ppm/C |
| the same, and each fold-mirror device as two 10/20 in series | 5.1 ppm/C |

The first was taken into maycurv_ota. The second was not: it halves the mirror's W/L, and the mirror would leave saturation at slow (its drain sits 250 mV over the degeneration at tt with 190 mV of overdrive); an L of 40 in one device has no model bin in the kit.

With the change, `signoff sim signoff/maycurv.toml tc --corner tt --samples 10 -j 6` (extracted core, the trim and TC bench of the note on the TC sweep run time) gave 32.8 ppm/C for sample 10 (trim code 23, 0.899941 V at 0 C and 0.902900 V at 100 C), against 35.4 ppm/C before, and 0.87 to 17.0 ppm/C for samples 1 to 9 (2.43 ppm/C nominal). The row is still missed at tt. In the clean-clone `.ci/run` of commit c5c2677 (extracted core, 10 seeds at each corner) it is missed by seed 10 alone at every corner:

| Corner | Nominal | Samples, least to most |
|---|---|---|
| tt | 2.43 ppm/C | 0.87 to 17.0 ppm/C, and 32.8 ppm/C for seed 10 |
| slow | 3.24 ppm/C | 0.99 to 19.0 ppm/C, and 32.7 ppm/C for seed 10 |
| fast | 1.81 ppm/C | 1.48 to 16.1 ppm/C, and 32.9 ppm/C for seed 10 |

## Out of reach in this design (withdrawn)

This conclusion, written after attempt 3, was too strong: the bank's ratio drift can be made flat with resistor degeneration, N = 24 is a change of the layout script's variables, and the OTA's drift had another cause (attempts 4 and 5 below). It is kept as it was written.


With 30 samples (10 at each corner), meeting 25 ppm/C with some margin needs a slope sigma near 8 ppm/C, so each of the three shares must be about halved:
- a larger ratio N in the core: the slope errors of the pnp, the bank ratio and the OTA offset all scale with 1/ln N, and N = 8 gives ln N = 2.1 against 3.2 for N = 24;
- a bank with twice the area or a lower gm/I: the loop lost 8 degrees with 70 pF on GP, and the bank has no VSG to spare at slow, 1.62 V, 0 C, so a lower gm/I needs lower-threshold devices and a new start-up sense;
- an OTA fold mirror with a lower gm/I and more degeneration, which needs headroom that the folded cascode does not have at slow.

That is a new core, drawn again, a new bank and a new compensation. The row stays in signoff/pending with its best figure and these three attempts.

## Attempt 4: N = 24

Q2 went to 288 units with R0 = 18, R1b = 120 and R3 = R4 = 28 units (see the note on the curvature sweep). VREF at code 16 then sits 2.4% high until the fixed part of R_OUT is shortened, and a seed whose own error adds to that can run off the top of the ladder. The 10 seeds were therefore run on a copy of the repository whose `tools/gen_out.py` has `FIXED_UNITS = 102` and `FIXED_TAIL_L = 24.56`, with the drawn N = 24 core: `signoff sim signoff/maycurv.toml tc --corner tt --samples 10 -j 2` on the copy, extracted core.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| TC after trim (ppm/C) | 14.57 | 9.72 | 10.01 | 0.72 | 5.81 | 3.05 | 1.63 | 3.41 | 4.45 | 13.46 |
| Trim code | 18 | 15 | 14 | 16 | 16 | 14 | 17 | 16 | 16 | 19 |

The nominal TC is 1.29 ppm/C at code 16, and the 10 samples have a sigma of 4.94 ppm/C with 14.57 ppm/C at worst, against 32.8 ppm/C at worst before. The row is met at tt on this copy. The extracted netlist lists its devices in a new order, so each seed draws other values than before, and the figures compare as a spread, not seed by seed.

## Attempt 5: degenerated bank, N = 24 and the OTA pair, whole circuit

The bank stacks are degenerated by ten core-unit strips (note on the degenerated bank), the core is N = 24 with the fixed part of R_OUT at 102 units and a 24.56 um strip, and the OTA pair is 600/8 with its fold degeneration at 5.73 x 200 (note on OTA drift and noise). The whole `signoff run signoff/maycurv.toml` of this design (extracted core) meets the row at every corner: 30 samples from 1.1 to 14.7 ppm/C, the worst sample 1 at fast.

The whole-circuit split is `make split-slopes` (`signoff sim benches/split.toml split --corner tt --samples 20 -j 4`, then `tools/slope_split.py --summary build/split`): the end-point slope from 0 C to 100 C at code 16, with every draw on and with each group's draws alone, over seeds 1 to 20 at tt, extracted core and the schematic of every other leaf.

| Budget line | Budget | Groups of the split | Sigma |
|---|---|---|---|
| pnp | 4 ppm/C | core pnp units | 4.01 ppm/C |
| taps, and R0 to R1 and R_OUT | 3 and 2 ppm/C (3.6 as squares) | every core resistor | 2.85 ppm/C |
| | | R_OUT and ladder | 0.09 ppm/C |
| mirror bank | 3 ppm/C | stack B 1.70, OUT 0.71, A 0.69, C1 and C2 0.13 | 1.97 ppm/C |
| OTA | 4 ppm/C | fold mirror 3.75, other devices 1.19, pair 0.85, degeneration 0.35 | 4.04 ppm/C |
| other | | bias 0.08, start-up, switches and pins 0.00 | 0.08 ppm/C |
| total | 7.5 ppm/C | every draw on | 6.47 ppm/C (6.67 with the groups added as squares) |

The bank fell from 6.2 to 2.0 ppm/C and the OTA from 7.1 to 4.0 ppm/C. The pnp and OTA lines sit on their budget (4.01 and 4.04 against 4 ppm/C); a sigma from 20 seeds is known to about 16%, so neither is over its line by more than the estimate's own spread, and the total keeps 1 ppm/C to the budget. The fold mirror (M4, M5, 10/20 over four 5.73 x 200 strips) is the largest OTA term; fold sinks of 20/20 would cut it (note on OTA drift and noise) but slowed start-up at slow past 30 us.

