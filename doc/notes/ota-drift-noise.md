# OTA offset drift and noise

The OTA's mismatch reaches VREF as an input offset that the trim at 27 C removes, but its slope over 0 to 100 C stays. The budget gives the OTA 4 ppm/C of slope sigma in the whole-circuit split. The OTA and the bias generator also set most of the output noise above the loop's crossover (note on output noise). Both were reworked together, because they depend on the same ratios.

## Cause

Referred to the input, a fold-sink error is the error current divided by the pair's transconductance, so every fold term scales with the fold current per unit of pair current and with the inverse of the pair's gm/I. The fold sinks carried the pair current (2 uA a side) plus 0.69 uA from the PMOS fold sources, 35% more than the pair. The pair (240/20, gm/I 16.4 at 0 C and 12.9 at 100 C) sat in moderate inversion. The PMOS sources add their own error current straight into X and Y.

The same ratios set the noise. Every device of the first stage is referred to the input by the pair's transconductance, and the input noise reaches VREF with a gain of about 20 up to the crossover.

## Changes

| Device | Before | After | Reason |
|---|---|---|---|
| M2, M3 (input pair, lvt) | 240/20, nf = 24 | 480/10, nf = 48 | same area and gate capacitance, four times the W/L, higher gm/I |
| RP1 to RP4, RM1 to RM4 | res_high_po 2.85 x 100 | res_high_po 5.73 x 200 | same ohms, four times the area |
| M8a to M8d, M9a to M9d (fold sources) | three 36/20 in series, 0.69 uA | four 24/20 in series, 0.35 uA | fold current 17% above the pair current instead of 35% |
| M18 (start-up boost into PX) | 4/4 | 4.8/4 | makes up at start-up for the current the fold source gave up |
| C1 (Miller) | 80 x 80 um, about 12.9 pF | 92 x 92 um, about 17 pF | the pair's higher gm raised the crossover and cost 7 degrees at ss_hot |
| M13 gate (second-stage sink) | VBN | VBN through about 2 MOhm (RF1 to RF10) with MF1 to VSS, shorted by MF2 while the core detector is active, MF5 to VSS in power-down | keeps the bias noise off GP (note on output noise) |

## Attempts

Figures are on the schematic of the OTA with the extracted core, at tt unless named.

| Step | ss_hot PM | Noise, 10 Hz to 1 MHz | Start-up, slow |
|---|---|---|---|
| before | 54.3 deg | 473 uV | 24.8 us |
| M13 gate filter, pair 480/10, degeneration 5.73 x 200 | 47.2 deg (298 kHz) | 372 uV | |
| and C1 92 x 92 um | 57.7 deg (279 kHz) | 352 uV | 25.8 us |
| and fold sources 0.35 uA, M18 4.8/4 | 54.6 deg (278 kHz) | 353 uV | 23.2 us |
| and fold sinks 20/20 (dropped) | 52.2 deg (276 kHz) | 364 uV | 31.8 us |

Each PM figure is `signoff sim signoff/maycurv.toml loop_ss_hot --corner tt --samples 0`, each noise figure the noise bench at tt and each start-up figure `startup --corner slow --samples 0`.

Doubling the Miller capacitor alone (113 x 113 um, old pair) gave 427 uV, and the pair change alone 428 uV. A larger capacitor is the only lever on the white noise of the first stage that the loop leaves, since a lower pair current raises the input noise as much as it lowers the bandwidth, but it slows GP at start-up.

Fold sinks of 20/20 (nf = 2) cut the fold share of the split from 4.28 to 3.32 ppm/C, but they load Y with twice the gate, and Y sees about the degeneration resistance of the mirror. The margin at ss_hot fell by 2.4 degrees, and at slow the core start-up path released at 20.1 us instead of 12.8 us, so start-up took 31.8 us against the 30 us limit. The sinks went back to 10/20. More degeneration would slow Y further, so it was not tried.

## Split

SPLIT_TABLE

ADDED_DRAWS
