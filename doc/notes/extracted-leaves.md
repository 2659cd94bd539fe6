# Extracted bank, ladder and OTA in the whole circuit

The bank, the ladder and the OTA are drawn, and each passes DRC, LVS and its own row in a configuration of kind analog. The whole-circuit rows still simulate their schematics, with the core as its extracted layout. This note records what happened when the three extracted netlists (capacitance only) were put into `signoff/maycurv.toml`, and why they are not there yet.

## Runs at tt

Each run is `signoff sim signoff/maycurv.toml BENCHES --corner tt --samples 0 -j N` on the merged tree, with the layout keys of the named blocks added to the configuration.

| Run | Extracted | Benches | Result |
|---|---|---|---|
| 1 | core, bank, ladder | trim tc loop startup func psrr noise | every row met but tc: the point at 30 C gave VREF 0.840 V and a TC of 689 ppm/C |
| 2 | core, bank, ladder | tc codes model startup_1us | every row met, tc 1.323 ppm/C; the tc bench took 8 minutes against about 1 |
| 3 | core, bank, ladder, OTA | trim tc loop startup func psrr noise gradient startup_1us | every row met at tt; the tc bench took 12 minutes and the whole set 16.6 minutes |

The figures of run 3, all at tt: TC 1.333 ppm/C, trimmed error 0.0012%, start-up 20.3 us, wake 19.8 us, supply current 36.2 uA, PSRR 66.4 dB at 1 kHz and 41.2 dB at 100 kHz, phase margin 75.1 degrees (68.7 at 100 C), start-up after a 1 us ramp 13.6 us, noise 263.7 uV. The release point of the start-up path moved from 60 to 91.3%, close to the 95% bound, so the corners and crossings must be run again with the extracted OTA before it goes into the rows. Its extraction puts 3.7 pF on the tail node (mostly the pair's n-well), 0.80 pF on OUT and 0.45 pF on each input.

## The 30 C point of run 1

The trim and TC benches solve code 16 at 27 C from nothing and seed every other point of a sample with its nets (note on the TC sweep run time). With the extracted bank, the point at 30 C failed Newton from the seed, then gmin stepping and source stepping, and ngspice took its operating point from a transient of 10 us, which says so only in the log. The loop had not settled by then (A and B 1.1 mV apart), and no current check saw it.

- Fix in the bench. A session whose log shows a transient operating point is solved again one point at a time, first from the seed and then from nothing; a point that still needs the transient stops the bench.
- The bank's inner nets were taken out of the seed for run 2. With the schematic bank they stay in it, as before.

## Branch-current probe

An extracted bank names its devices X0, X1 and so on, so the benches can no longer read the branch current as the drain current of stack A's mirror device. A 0 V source between the bank's A output and the core was tried as the probe. It reads the current out of stack A's cascode, which lags the mirror device during start-up by the charge of the cascode's source node. In the clean-clone CI run of commit 2df0847 the start-up release point read 47.7% at slow (row startup_release, at least 50%) and 44.9% at the ff, 1.62 V, 0 C crossing. On a copy of the slow deck that saved both currents, the mirror device gave 62.2%, as in every run before, at the same release instant (11.74 us). The probe source was removed, and the benches read the mirror device again; a drawn bank in these rows will need a labelled probe point at the mirror device's drain.

## Run time

In run 2 the seeded session of 11 temperatures took 3.8 minutes, because the point at 60 C failed every method before the transient, and solving that point again from the seed took another 1.9 minutes before it was solved from nothing. In run 3 the points at 0 and 40 C failed, and a point solved from nothing in its own ngspice run took 16 to 27 s, against 14 s in run 2. A seed of all 1851 nets made Newton converge at 0 C without stepping, but it took 55 s. At these costs the whole sign-off run, with its 30 trimmed TC samples, 40 trim samples and the code benches, would take far more than 30 minutes on 8 cores.

The extracted netlists therefore stay out of the whole-circuit rows, and the item stands in `signoff/pending`. The next step is a guess that converges with the drawn blocks at a low cost, for example a seed from the neighbouring temperature instead of 27 C.
