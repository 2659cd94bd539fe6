# OTA offset drift and noise

The OTA's mismatch reaches VREF as an input offset that the trim at 27 C removes, but its slope over 0 to 100 C stays. The budget gives the OTA 4 ppm/C of slope sigma in the whole-circuit split. The OTA and the bias generator also set much of the output noise (note on output noise). Both were reworked together, because they depend on the same ratios.

## Cause

Referred to the input, a fold-sink error is the error current divided by the pair's transconductance, so every fold term scales with the fold current per unit of pair current and with the inverse of the pair's gm/I. The fold sinks carry the pair current (1.8 uA a side) plus the current of the PMOS fold sources. The pair (240/20, gm/I 16.4 at 0 C and 12.9 at 100 C) sat in moderate inversion. The same ratios set the noise: every device of the first stage is referred to the input by the pair's transconductance, and the input noise reaches VREF with a gain of about 20 up to the crossover.

## Changes kept

| Device | Before | Now | Reason |
|---|---|---|---|
| M2, M3 (input pair, lvt) | 240/20, nf = 24 | 600/8, nf = 60 | same area and gate capacitance, W/L of 75 against 12, higher gm/I |
| RP1 to RP4, RM1 to RM4 | res_high_po 2.85 x 100 | res_high_po 5.73 x 200 | same ohms, four times the area |
| M13 gate (second-stage sink) | VBN | VBN through about 7 MOhm (RF1 to RF10, 0.35 x 700 each) with a 20/20 nfet MOS capacitor (MF1, about 3.4 pF) to VSS; MF2 shorts the strips while the core detector is active, MF5 pulls the filter node to VSS in power-down | keeps the bias noise off GP above about 7 kHz (note on output noise) |

## Attempts

The first cut of this work was sized against the former bank (two 78/12.2 in series, no degeneration) and the N = 8 core. Its figures are on the schematic of the OTA with the extracted core, at tt unless named; each PM figure is `signoff sim signoff/maycurv.toml loop_ss_hot --corner tt --samples 0`, each noise figure the noise bench at tt and each start-up figure `startup --corner slow --samples 0`.

| Step | ss_hot PM | Noise, 10 Hz to 1 MHz | Start-up, slow |
|---|---|---|---|
| before | 54.3 deg | 473 uV | 24.8 us |
| M13 gate filter (2 MOhm, 80/20 MOS capacitor), pair 480/10, degeneration 5.73 x 200 | 47.2 deg (298 kHz) | 372 uV | |
| and C1 92 x 92 um | 57.7 deg (279 kHz) | 352 uV | 25.8 us |
| and fold sources of four 24/20 in series, 0.35 uA, M18 4.8/4 | 54.6 deg (278 kHz) | 353 uV | 23.2 us |
| and fold sinks 20/20 (dropped) | 52.2 deg (276 kHz) | 364 uV | 31.8 us |

Fold sinks of 20/20 (nf = 2) cut the fold share of the split from 4.28 to 3.32 ppm/C, but they load Y with twice the gate, and Y sees about the degeneration resistance of the mirror. The margin at ss_hot fell by 2.4 degrees, and at slow the core start-up path released at 20.1 us instead of 12.8 us, so start-up took 31.8 us against the 30 us limit. The sinks stayed at 10/20.

## With the degenerated bank and the N = 24 core

The first cut (last kept row above) was merged with the degenerated bank and the N = 24 core, and the whole `signoff run signoff/maycurv.toml` of that tree missed rows that were met before:

| Row | Figure | Limit |
|---|---|---|
| wake, slow | 31.1 us | at most 30 us |
| wake_ff_cold | 34.4 us | at most 30 us |
| startup_release, tt | 97.6% | 50 to 95% |
| startup_ramp_1ms, fast | ngspice had not finished after 20 minutes | |

Two causes were found on copies of that run's decks (its cells with the OTA netlist replaced, run with sign-off's ngspice start-up file):

- **Charge sharing at wake.** In power-down MF5 empties the 13 pF filter capacitor. At wake, MF2 joins it to VBN while the bias generator is still coming up, and VBN fell from 0.62 V to 0.23 V (slow, func bench), so the bias and the second-stage sink took about 8 us more to come up. A 3.4 pF capacitor with 7 MOhm keeps the corner near 7 kHz and took 5.5 us off the wake at slow.
- **Slower loop.** With the degenerated bank the loop crosses over lower (note on the degenerated bank), and the larger Miller capacitor and the halved fold-source current of the first cut slowed the last approach of GP after the core start-up path lets go. With the former C1 (80 x 80 um), fold sources (three 36/20 in series) and M18 (4/4), start-up and wake came back inside their rows.

| OTA on the merged tree | Start-up tt, slow, ff_cold | Release tt | Wake slow, ff_cold | PM ss_hot |
|---|---|---|---|---|
| first cut (whole run) | 21.9, 21.2, 29.5 us | 97.6% | 31.1, 34.4 us | |
| former OTA | 21.4, 25.2, 26.0 us | 71.4% | 19.7, 20.6 us | 62.6 deg |
| former OTA with pair 480/10 and degeneration 5.73 x 200 | 21.3, 24.3, 26.0 us | 70.5% | 18.9, 20.2 us | 57.0 deg |
| the same and the filter of the first cut | 23.2, 24.1, 28.5 us | 99.4% | 28.2, 27.7 us | |
| the same with the 7 MOhm, 3.4 pF filter | 20.1, 22.2, 20.6 us | 80.1% | 23.6, 23.6 us | |
| kept: pair 600/8, 5.73 x 200, 7 MOhm and 3.4 pF filter | 20.3, 21.5, 20.9 us | 80.1% | 23.8, 23.6 us | 55.0 deg |

The kept design has 65.1 degrees at fast and 64.8 degrees at ss, 1.62 V, 0 C, resistors low, on the same copies. Its rows at every corner are those of the whole run in the README.

## The pair's length and the 1 ms ramp

The 1 ms supply ramp at fast (bench startup_1ms) ran out of its 20 minutes with the 480/10 pair. A copy of its deck stopped at 15 us showed the cause: with the former OTA it took 8 s, with only the pair changed to 480/10 (nf = 48 or 24) more than 300 s, with 480/20 about 60 s, and with 480/8 or 360/15 5 to 7 s. While the supply is still a few tens of mV, the lvt card at L = 10 um drives ngspice to time steps of about 5 ns. The same pair area at L = 8 (600/8) runs the whole 1 ms ramp at fast in 489 s on a loaded machine, where the former OTA took 218 s. The pair is 600/8.

## Split

`make split-slopes` on the design as it stands (20 seeds at tt, code 16, extracted core; the table of the note on TC of mismatch samples): the OTA's draws alone give 4.04 ppm/C of slope sigma, against 7.1 ppm/C before this work and the 4 ppm/C line. Fold mirror M4, M5 3.75, other OTA devices 1.19, input pair 0.85, degeneration resistors 0.35 ppm/C.
