# Start-up sense copy in the bank

The core detector of the start-up compares a copy of the branch current with a reference sink on VBN (M13 in maycurv_startup, nfet 1/20). The copy used to sit in the start-up cell as M12, a 28.9/12.2 pfet over four res_high_po_0p35 strips, which is neither made of the bank's units nor placed beside the bank. It could not follow the branch current in matching or in temperature. The copy is now part of maycurv_bank, built of the bank's own finger and strip, and drawn inside the bank's common-centroid arrangement.

| Device | Cell | Size | Nets |
|---|---|---|---|
| MSENSE | maycurv_bank | pfet_01v8 31.2/12.2, nf = 4 (four bank fingers of 7.8/12.2) | gate GP, drain SENSE, source `src_sense` |
| RSENSE[49:0] | maycurv_bank | 50 res_high_po_2p85 strips, L = 18.2, in series | VDD to `src_sense` |
| M13 | maycurv_startup | nfet_01v8 1/20, unchanged | DET to VSS, gate VBN |

SENSE is a new bank port at the end of its port list, and DET a new start-up port at the end of its list. The top cell `spice/maycurv.spice` joins them on the net DET. M12 and R1 to R4 are gone from the start-up cell, and every other name is kept.

## Sizes

We use four fingers, 1/5 of a stack (0.75 uA at 3.75 uA), over 50 strips, five times a stack's ten. The degeneration is then in exact proportion, so the copy keeps a stack's ratio along GP through the whole start-up. The former copy was 1/5.4 of a stack over about 120 kOhm. Four fingers is also the smallest count that can be placed on the array's centre in two rows with the mirror of a finger row.

The copy is 8% stronger than the former one, which alone would make the detector trip earlier. The drawn drain route adds about 25 fF to the detector node, which delays the release by about as much. Together they land the release within 3 points of its former place at every corner and crossing (table below), so M13 keeps its size.

After release DET sits near VDD, the copy runs in triode and carries only M13's current, so the supply current does not change.

## Layout

- The four sense fingers sit in finger rows 1 and 3, two in each. They end the first half of the row, so the mirrored pair sits at the row's centre, and the centroid of the four coincides with the common centroid of A, B, C1, C2 and OUT. Rows 0, 2 and 4 take a second dummy at each end, so every row is 24 cells long.
- The 50 sense strips are interleaved with the stacks' strips in the one strip row, 25 in each half, the second half mirrored, with a dummy at each end. Their centroid coincides with that of the stacks' strips.
- `src_sense` runs on its own lane like the other source nodes.
- The two drains of a row are joined on a short track in the row's channel, and a metal3 riser at the array's centre joins rows 1 and 3. SENSE is labelled at the riser's top, over row 3, for the level above to reach on metal4.
- Rows 1 and 3 need twelve channel tracks, so the row pitch went from 20.5 to 22.5 um.

The block grew from 334.8 by 169.7 um to 368.7 by 179.7 um (66258 um²). The note on the bank layout has the floorplan, the row orders and the sign-off figures.

The detector node is charged by the copy's surplus over M13, a few tenths of a uA, so its capacitance moves the release point. Between the first layout and the final one the SENSE wiring went from 37 to 25 fF, and the release at ss, 1.98 V, 100 C, resistors low went from 97.3 to 89.4%, about 0.7 points per fF there. The wire that joins SENSE to the start-up cell at the top level adds to the same node and must be kept to a few fF, or the release at that crossing leaves the window.

## Results

All figures are from the extracted core, bank, ladder and OTA and the schematics of the bias and start-up cells, made by these runs on the final layout:

- `signoff sim signoff/maycurv.toml startup --corner tt,slow,fast --samples 0 -j 3 --out build/sense_startup`
- `signoff sim signoff/maycurv.toml startup_cross startup_ff_cold --corner tt --samples 0 -j 2 --out build/sense_cross`
- `signoff sim signoff/maycurv.toml func --corner tt --samples 0 --out build/sense_func`, and the same at `--corner slow,fast -j 2 --out build/sense_func_corners`
- `signoff sim signoff/maycurv.toml startup_1us startup_1ms func_ff_cold --corner tt --samples 0 -j 3 --out build/sense_more`
- `signoff sim signoff/maycurv.toml startup --corner slow --samples 10 -j 3 --out build/sense_startup_seeds`

The former figures come from the same commands on commit b16184e, the last one with the copy in the start-up cell (extracted leaves), with `--out build/base_*`.

| Case | release_pct former | release_pct now | settle_us former | settle_us now |
|---|---|---|---|---|
| tt | 71.0 | 72.0 | 20.6 | 20.8 |
| slow | 67.3 | 67.6 | 21.1 | 21.0 |
| fast | 72.7 | 73.7 | 18.7 | 18.9 |
| ss, 1.98 V, 100 C, resistors low (startup_cross) | 86.5 | 89.4 | 18.5 | 18.7 |
| ff, 1.62 V, 0 C, resistors high (startup_ff_cold) | 55.1 | 53.5 | 22.4 | 22.4 |

Every case is inside the 50 to 95% release window and the 30 us start-up limit. Over ten mismatch seeds at slow the start-up takes 20.8 to 22.2 us and releases at 60.2 to 70.3%.

| Figure | Former | Now |
|---|---|---|
| supply current iq_ua, tt | 36.2 uA | 36.2 uA (limit 40 uA) |
| wake_us, tt, slow, fast | 16.9, 22.4, 13.5 us | 18.2, 24.4, 15.4 us |
| wake at ff, 1.62 V, 0 C, resistors high (func_ff_cold) | 23.7 us | 26.0 us |
| start-up after a 1 us ramp, tt | 15.1 us, release 117.6% | 13.8 us, release 100.3% |
| start-up after a 1 ms ramp, tt | | no injection above 0.5 uA, settled by the end of the ramp |

Wake is 1.3 to 2.3 us slower at every corner, and at ff_cold 4 us are left to the 30 us limit. In power-down M18 holds DET at VDD, and on wake M13 must discharge it while the bias kick is still up. With the larger capacitance on DET the discharge is slower, the injection starts later and weaker, and the bias falls back before the core has started. Copies of the two tt func decks, with DET, VBN and the injection saved and run by hand with `ngspice -b` (no sign-off start-up file, so the wake times read 14.9 and 17.1 us), show it:

| At tt, after the release of power-down at 30 us | Former | Now |
|---|---|---|
| injection above 0.5 uA from | 30.68 us | 30.81 us |
| injection peak | 2.73 uA | 2.23 uA |
| DET at 31 us | 0.0 V | 0.37 V |
| VBN at 32 us, 33 us | 0.51 V, 0.65 V | 0.39 V, 0.42 V |
| mean injection, 31 to 34 us | 0.94 uA | 0.15 uA |
| branch current at 25% of its final value | 35.9 us | 38.0 us |

Holding DET low in power-down instead of high would remove the discharge. That is a change of the start-up cell and its power-down current, which was not tried here. Loop, supply rejection and trim at tt are unchanged (phase margin 75.0 degrees, 68.6 at 100 C; PSRR 66.5 dB at 1 kHz and 41.4 dB at 100 kHz; trimmed error 0.0012%), from `signoff sim signoff/maycurv.toml loop psrr --corner tt` and `trim --corner tt`.

The gradient bench tilts the sense fingers and strips with the rest of the bank (216 lines of the bank). `signoff sim signoff/maycurv.toml gradient --corner tt --samples 0 --out build/sense_gradient` gives a TC shift of 0.0003 ppm/C in x and 0.0083 ppm/C in y (limit 1 ppm/C).

At the schematic level (`--schematic`, no wiring) the new copy released at 61.2% at tt against 66.4% for the former one, which is the effect of the stronger copy alone.

The model bench still fits: `signoff sim signoff/maycurv.toml model --corner tt --samples 0 --out build/sense_model` gives 0.0164 mV (limit 0.5 mV). Its amplifier deck now builds a copy of the sense copy from the bank's schematic sizes to feed DET.

## Attempts

| Attempt | Design | Figures (release_pct tt, slow, fast, ss_hot, ff_cold) | Result |
|---|---|---|---|
| 1 | four fingers over 50 strips, drain riser up to the top edge (37 fF on SENSE) | 75.4, 69.1, 78.7, 97.3, 54.9 | ss_hot over 95%, dropped |
| 2 | the same with the riser stopped at row 3 (25 fF) | 72.0, 67.6, 73.7, 89.4, 53.5 | kept |
| 3 | four fingers side by side in row 2 only (20 fF) | extraction only | 5 fF less for 22 um more width, dropped |
| 4 | eight fingers in rows 0, 1, 3 and 4 over 25 strips, M13 at 2/20 (50 fF) | 76.2, 71.3, 77.9, 95.9, 55.0 | ss_hot over 95%, dropped |

Attempts 1, 2 and 4 were run with the commands above at `-j 1` on their own layouts.

## Open item

The planted fault `startup_reference_width` (M13 at W = 0.5) is no longer caught by the row startup_release. With the copy in the bank the fault releases at 59.6, 54.3 and 60.2% at tt, slow and fast, all inside the window, against 47.7% at slow with the former copy on the same extracted leaves. The release now moves less with the reference, because more of it is the delay of charging DET. The patch was rewritten only for its new context, and the fault stays in the configuration as a listed miss in `signoff/pending`. A detector whose release follows its threshold more closely would catch it again; none was tried.
