# Run time with the drawn blocks

With the extracted bank, ladder and OTA in every row, every whole-circuit run took about twice as long as with their schematics. The extraction splits each multi-finger device into its fingers and adds the dummies, so the three blocks went from 344 to 768 instances, most of them MOS devices, and gained 1358 wire capacitors.

| Block | Schematic instances | Extracted instances | Extracted wire capacitors |
|---|---|---|---|
| maycurv_bank | 62 | 174 (10 dummies) | 368 |
| maycurv_ladder | 235 | 349 | 646 |
| maycurv_ota | 47 | 245 (28 dummies) | 344 |

## Runs

One run of each bench at tt, all benches side by side on 8 cores (`signoff sim signoff/maycurv.toml BENCHES --corner tt --samples 0 -j 8`), in seconds:

| Bench | Schematic blocks (CI of 1f1e0ca) | Extracted, Sparse 1.3 | Extracted, KLU and guess |
|---|---|---|---|
| trim | 22 | 47 | 29 |
| tc | 69 | 141 | 95 |
| codes | 71 | 141 | 86 |
| tc_ends | 117 (slow) | 171 | 109 |
| startup | 24 (slow sample) | 50 | 32 |
| startup_1ms | 308 | 298 | 249 |
| loop | 47 | 86 | 46 |
| gradient | 264 | 605 | 363 |

The middle column is commit b16184e, the right one the tree of commit 315c88d. The whole `signoff run signoff/maycurv.toml` of b16184e took 43.5 minutes (spec 1914 s, faults 694 s), against 21 minutes for the same configuration in the clean-clone CI run of commit 1f1e0ca, and every row but noise_rms was met.

## What was tried

Each trial ran a deck copied from the run folder of a tc sample at tt (11 temperatures from the sample's 27 C guess, three of which fall back to gmin stepping) or of the start-up bench at slow, by hand with sign-off's start-up file, four at a time.

- **Gmin stepping with 10 fixed steps** (`gminsteps=10`) in place of ngspice's dynamic stepping. Four times slower, and three of the 11 points landed 20 to 32 mV low. Dropped.
- **An iteration limit of 400** (`itl1=400`). The same three points fell back, in the same time. Dropped.
- **Looser tolerances** (`reltol=1e-5 vntol=1e-9 abstol=1e-12` and two steps between). The same three points fell back, in the same time, so the fallbacks are not a tolerance effect. Dropped.
- **KLU** (`.option klu`). The start-up deck at slow took 24.9 s against 39.9 s, with the same release point (67.2987%) and settling time (21.1416 us). An operating point from nothing took 13.7 s against 21.3 s, and VREF moved by 6 nV. Points from a guess fare worse under KLU: the 31 seeded codes at slow took more than ten minutes against 306 s (the whole run of commit 315c88d ran out of time there), with six points falling back to gmin stepping where Sparse 1.3 had none, and the 11 points of a tc sample fell back six times against three, up to 0.45 uV away from the Sparse answer. Kept for the transient, AC and unseeded runs, as `[spice] options` of the configuration and in the crossing benches' own header. Every operating point from a guess selects Sparse 1.3.
- **A design-value guess for each sample's first point.** Twelve nets at their design values (VREF 0.90 V, A and B 0.63 V, C 0.66 V, TA and TB 0.57 V, VBN 0.73 V, VCN 0.96 V, GP 1.21 V below the supply, VBP and VBPO 1.23 V below it, VCP 1.55 V below it) brought code 16 at 27 C up in 6.7 s under Sparse 1.3 against 23.9 s by gmin stepping from nothing, at ngspice's own tolerance, 5 nV from the point from nothing. Solved to the tight tolerance of the seeded points, the same guess fell back to gmin stepping and took 30 s, so the first point keeps ngspice's own tolerance as before. A first point that falls back or fails the current checks is solved from nothing. In the tc runs of `make plots` on commit e8cd980 the guess still fell back at 31 of the 33 points, because it left the start-up's logic free; with DET, COREOK and RAILOK at the supply and BOOST, RAILBAD and BIASOK at ground as well, tt sample 1 came up in 8.2 s against 18.8 s. Slow sample 7 still fell back, even from all 105 guess nets of the slow corner's own solution, so at slow the guess mostly saves nothing. Kept.
- **Seeding the ends of the TC sweep from their neighbours.** From the 27 C guess, the points at 0, 10 and 100 C fell back to gmin stepping (tc sample 3 at tt, run by hand with the log in order), and those three took about as long as the other eight. The sweep now solves 20 to 80 C from the 27 C guess in one run, then 10 C from the nets at 20 C, 0 C from those at 10 C, 90 C from 80 C and 100 C from 90 C, each in a run of its own. At tt the tc bench then needed no gmin stepping at all and gave the same VREF at every temperature to the printed microvolt and the same TC (1.338 ppm/C). The start point took 9 s, the middle 39 s and each end point 9 s. Over the 33 tc runs of `make plots` on commit e8cd980 the TC moved by up to 0.017 ppm/C against the whole run of commit 8cdb86e (slow: 2.431 against 2.415 ppm/C), about 1.5 uV over the sweep, which is the spread of the tight tolerance between a point from a guess and one from gmin stepping. Kept.

Under KLU the model bench's amplifier deck, which closes the OTA around an ideal servo, failed every operating point (gmin and source stepping both failed). It selects Sparse 1.3 itself and then gives the same model error as before (0.0164 mV at tt). The noise bench already selects Sparse 1.3, because ngspice has no noise analysis under KLU.

## Result

The clean-clone `.ci/run` of commit e5eb884, with an empty HOME, exited 0 in 2305 s. The sign-off run of the five configurations in it took 36.5 minutes on 8 cores: maycurv 35.1 minutes (spec 1590 s, faults 518 s) and the four block configurations 1.4 minutes together. That is over the 30 minutes asked of a whole run, and the item stays in `signoff/pending` with the three attempts above.

| Bench | Runs | Mean in that CI run |
|---|---|---|
| tc | 33 | 126 s |
| trim | 43 | 49 s |
| startup | 43 | 40 s |
| codes | 3 | 198 s |
| startup_1ms | 3 | 211 s |
| model | 3 | 177 s |
| tc_ends | 2 | 176 s |
| gradient | 1 | 501 s |

The spec benches add up to about 12,400 core-seconds, and the 8 cores were busy for all but the last two minutes of the spec step, so the order of the runs matters little. The next steps would cut work, not waiting: fewer extracted devices (wider fingers in the bank and the OTA, at the cost of the common-centroid grain), or a first point at slow that converges without gmin stepping, which costs about 25 s in each of the 40 trim samples.


## Time-outs on a slower host

The clean-clone `.ci/run` of commit da8b8ac, whose netlists are those of e5eb884, ran on a host that was about 2.5 times slower. The maycurv configuration took 81 minutes (spec 3498 s, faults 1368 s), and the codes bench at slow passed its own 10 minutes with 25 of its 32 codes solved, so the trim step rows could not be judged and sign-off failed. The codes runs at tt and fast took 578 and 518 s, and the gradient bench 1419 s against its 25 minutes. On the same host `signoff sim signoff/maycurv.toml codes --corner tt --samples 0 -j 1` alone took 514 s, with the same single fall-back to gmin stepping at code 16 as before, against the mean of 198 s in the table above.

The configuration now sets `patience = 2`, which doubles every time-out of sign-off. No bench, point or tolerance was changed for it, and the run time itself stays in `signoff/pending`.
