# Output noise

The output noise is held to 200 uV rms from 10 Hz to 1 MHz at every corner (row `noise_rms`), so that 6.6 sigma stays inside half a trim step (1.35 mV) and a single reading at test lands on the right code. The 0.1 to 10 Hz part stays in any average, so the bench prints it as well.

## Bench

`benches/noise.sp` runs `.noise` of the whole circuit at code 16, with the trim pins and PD fed from DC levels through 1 kOhm and 10 pF on VREF. It prints:

| Figure | Meaning |
|---|---|
| `density_10_nv`, `density_1k_nv`, `density_100k_nv` | output density at 10 Hz, 1 kHz and 100 kHz, nV/sqrt(Hz) |
| `noise_rms_uv` | rms from 10 Hz to 1 MHz (the row) |
| `noise_pp_low_uv` | 6.6 times the rms from 0.1 to 10 Hz |
| `noise_BLOCK_uv` | the share of each block in the 10 Hz to 1 MHz rms, from `tools/noise_post.py` |
| `core_body_share_pct` | share of the core's resistor bodies in the output noise power |

This ngspice is built with KLU as its default solver, and stops a noise analysis under it with "Noise simulation is not (yet) supported with 'option KLU'". The deck selects Sparse 1.3 with `.options sparse`.

The first noise analysis also writes the output density to `noise_density.txt`, which `make plots` draws for the datasheet. It writes its integrated plot, which holds every device's share, to `noise_parts.txt`. The post script files each device under a block by its instance path, adds the shares as squares and checks that they add up to the total within 2%. It fails the bench, like a wrong operating point does, when the bodies of the core's res_high_po strips carry less than 5% of the output noise power. We checked this on a copy of the tt run with `noisy=0` altered on every core strip: the body share fell from 16.6% to 0, the heads alone still gave 45 uV (1.1%), and the bench failed. A check on the whole resistor would have passed.

## Contributions by block

Each figure is the rms from 10 Hz to 1 MHz of one block's devices at tt, from the post script. "Before" is the design of commit 5bc9e85 (N = 8 core, bank of two 78/12.2 in series, former OTA) with this bench copied in, `signoff sim signoff/maycurv.toml noise --corner tt --samples 0` on a copy of that commit. "Now" is the whole `signoff run signoff/maycurv.toml` of the design as it stands, in the clean-clone CI run of commit 038acd7. Both are on the extracted core (capacitance only) and the schematic of every other block.

| Block | Before | Now |
|---|---|---|
| core pnp units | 116.4 uV | 81.5 uV |
| core resistors | 198.2 uV | 145.8 uV |
| OTA input pair | 196.8 uV | 109.0 uV |
| OTA fold mirror (M4, M5) | 158.6 uV | 93.7 uV |
| OTA degeneration resistors | 141.8 uV | 84.3 uV |
| other OTA devices | 119.5 uV | 72.1 uV |
| bias generator | 249.7 uV | 32.3 uV |
| bank devices | 99.7 uV | 44.7 uV |
| resistors of maycurv_out (R_OUT, ladder and, now, the bank's degeneration strips) | 19.7 uV | 70.0 uV |
| start-up | 3.9 uV | 1.6 uV |
| total | 473.0 uV | 262.3 uV |
| density at 1 kHz | 1823 nV/sqrt(Hz) | 1222 nV/sqrt(Hz) |
| density at 100 kHz | 806 nV/sqrt(Hz) | 399 nV/sqrt(Hz) |
| 0.1 to 10 Hz, 6.6 sigma | 546 uV | 377 uV |

N = 24 lowers the gain from the OTA input and from the taps to VREF, the degenerated bank lowers the loop's crossover and the bank's own current noise, and the filter on the gate of the second-stage sink takes the bias generator's noise off GP. The degeneration strips add their thermal noise, most of it from stack B, whose current sets the PTAT branch directly.

## Corners

The clean-clone CI run of commit 038acd7, extracted core:

| Corner | 10 Hz | 1 kHz | 100 kHz | 10 Hz to 1 MHz | 0.1 to 10 Hz, 6.6 sigma |
|---|---|---|---|---|---|
| tt (1.80 V, 27 C) | 8612 nV/sqrt(Hz) | 1222 nV/sqrt(Hz) | 399 nV/sqrt(Hz) | 262 uV | 377 uV |
| slow (ss, 1.62 V, 0 C) | 8635 nV/sqrt(Hz) | 1234 nV/sqrt(Hz) | 352 nV/sqrt(Hz) | 247 uV | 378 uV |
| fast (ff, 1.98 V, 100 C) | 7912 nV/sqrt(Hz) | 1169 nV/sqrt(Hz) | 467 nV/sqrt(Hz) | 289 uV | 346 uV |

The clean-clone CI run of commit 1f1e0ca, with the OTA's fold mirror in two fingers and no estimated wire loads in the drawn blocks' schematics, gives 262.0, 246.6 and 289.4 uV at tt, slow and fast, the same to 0.3 uV.

The row `noise_rms` (200 uV at every corner) is missed at all three corners and stands in `signoff/pending`.

## Where the noise lies

A copy of the tt run's deck that prints the output density and its running integral (N = 24 core, degenerated bank and the first cut of the OTA rework, 249 uV in all) shows that 112 uV lie below 10 kHz, 175 uV between 10 kHz and 100 kHz and 142 uV between 100 kHz and 1 MHz, added as squares. The density is flat at about 830 nV/sqrt(Hz) from 3 kHz to 20 kHz and falls by half at about 60 kHz. At 10 kHz the core's resistors give 508 nV/sqrt(Hz) (the tap segments R1a and R2a most, about 280 and 270 nV/sqrt(Hz)), the OTA input pair 350, the fold mirror 294, the core's pnp units 275, the resistors of the output block 236 (the strips of stack B 178), the OTA's degeneration resistors 217 and the bank's devices 148.

The roll-off near 60 kHz is the pole of VREF itself: the output is the branch current in R_OUT (about 240 kOhm) with the 10 pF load, 1/(2 pi R_OUT C) = 66 kHz. Every source inside the loop reaches VREF through it, so the noise bandwidth is set by the load and by R_OUT, not by the loop. The same time constant (2.4 us, more with the ladder's own capacitance) takes about 11 us of each start-up and wake to settle to 1%, and those rows have 6 to 12 us of margin.

## Attempts on noise_rms

| Attempt | Design | Run | 10 Hz to 1 MHz |
|---|---|---|---|
| 1 | OTA first stage and bias filter (first cut in the note on OTA drift and noise), N = 8 core, former bank | noise bench at tt on that tree | 473 uV before, 353 uV after |
| 2 | N = 24 core and degenerated bank, with the first cut of the OTA | whole `signoff run` of the merged tree, extracted core | 252 uV (tt), 237 uV (slow), 278 uV (fast); start-up and wake rows missed, so the OTA's Miller capacitor and fold sources went back (note on OTA drift and noise) |
| 3 | the design as it stands: N = 24, degenerated bank, pair 600/8, degeneration 5.73 x 200, 7 MOhm and 3.4 pF filter | whole run, the clean-clone CI run of commit 038acd7 | 262 uV (tt), 247 uV (slow), 289 uV (fast) |

Beside attempt 3, the levers that the loop leaves were tried on copies of the tt and fast decks of attempt 2 (its cells with the OTA edited, schematic core, run without sign-off's ngspice start-up file, so they read a few uV off the signed figures):

| Change to the OTA of attempt 2 | tt | fast |
|---|---|---|
| none | 248 uV | 273 uV |
| Miller capacitor 113 x 113 um | 232 uV | |
| Miller capacitor 130 x 130 um | 223 uV | |
| fold degeneration strips twice as long | 242 uV | |
| Miller capacitor 130 x 130 um and the longer fold strips | 216 uV | |
| Miller capacitor 150 x 150 um and the longer fold strips | 208 uV | 225 uV |
| Miller capacitor 200 x 200 um (80 pF) and the longer fold strips | | 210 uV |
| tail current 1.5 times | 258 uV | |
| tail current 0.67 times | 252 uV | |

A larger Miller capacitor lowers the loop's crossover, but the output pole at 66 kHz bounds the gain: four times the area still leaves 210 uV at fast, and it costs the supply rejection at 1 kHz and start-up time. More tail current raises the pair's gm, which quiets the OTA at its input but moves the crossover up by as much, so the noise rose.

## Why the row is out of reach in this design

At fast the noise is 289 uV, so its power must fall to 48%. The bandwidth is that of R_OUT and the 10 pF load, and every density behind it (the core's resistors and pnp units, the OTA, the bank and its strips) is the thermal or shot noise of a branch of a few uA, which falls only as the square root of its current. Halving the power at the same bandwidth needs about twice the current in the core, the bank and the OTA, by a hand estimate some 30 uA more, against a supply-current row of 40 uA at tt that the design meets at 35.3 uA. Halving the bandwidth instead doubles R_OUT C, which adds about 11 us to every start-up and wake, and those rows have 6 to 12 us of margin. A filter between GP and the OUT stack would have to be bypassed during start-up and would still be in the path for the last approach after the core's start-up path lets go. The three attempts above and this estimate are recorded so that `out_of_reach` can be set on the row; the figure stands in `signoff/pending` with its best value until then.

## Bias noise through the second-stage sink

The beta multiplier's noise reached VREF mostly through the second-stage sink M13 of the OTA, whose gate sat on VBN. On copies of the tt run of the first cut we isolated nodes from the bias noise with an ideal 1 TOhm and 1 F (experiments only):

| Change | Bias share | Total |
|---|---|---|
| none | 250 uV | 473 uV |
| M13 gate isolated | 55 uV | 406 uV |
| OTA PMOS gates (VBPO) isolated | 195 uV | 447 uV |
| 10 pF from VBN to VSS | 132 uV | 423 uV |
| 10 pF from VBP to VDD | 156 uV | 431 uV |
| 1 MOhm and 5 pF on the M13 gate | 85 uV | 412 uV |

Caps on VBN or VBP sit inside the beta loop and slow its start. The gate of M13 now takes VBN through ten 0.35 x 700 um strips (about 7 MOhm) with an nfet MOS capacitor of 20/20 (about 3.4 pF) to VSS, a corner near 7 kHz; the bias share is 32 uV at tt. While the core detector is active, an nfet across the strips shorts the filter, so the slow time constant stays out of start-up, and in power-down the filter node is pulled to VSS. The first cut had 2 MOhm and 13 pF; that capacitor pulled VBN down when the short closed at wake (note on OTA drift and noise).

With the core, the bank, the ladder and the OTA extracted into every row, the whole sign-off run of commit 8cdb86e gives 263.7, 248.1 and 291.7 uV at tt, slow and fast. The row stays pending with its three attempts.
