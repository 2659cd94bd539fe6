# TC sweep: run time and solver settings

Until the changes at the end of this note, the tc bench trimmed at 27 C by a binary search and then swept the temperature from 0 to 100 C in one `dc temp` run of 21 points. Under sign-off's own ngspice settings every temperature of the sweep starts over with gmin stepping, so each point is solved like a separate operating point. On the circuit with the GP pull-down in the start-up cell a sweep of 21 points took 5.5 to 6 minutes when eight runs shared the 8 cores (`.ci/run` on a clean clone: 352 s at tt, 370 s at slow, 326 s at fast), against about 3 minutes for the first circuit.

## Settings tried and dropped

| Setting | Run | Result |
|---|---|---|
| iteration limit 400 | sweep deck copied by hand, plain ngspice | each point starts from the last, 10 times faster, but from 15 C on VREF stays 140 to 190 uV below separate operating points |
| iteration limit 400 and tolerance 1e-4 | by hand, and `signoff sim ... tc --corner slow,fast` | smooth and fast on the first circuit; with the GP pull-down the sweeps at slow and fast ran past 300 s |
| tolerance 1e-4 | `.ci/run` on a clean clone | the same figures as the default (slow: 0.901297 V at 0 C and 0.901006 V at 100 C in both), but 531 to 566 s a sweep, too close to the limit |
| tolerance 1e-5 | `signoff sim ... tc --corner slow` | ran past 300 s |

## Why each point cost a full operating point

Read from the tt run folder of the clean-clone `.ci/run` (extracted core, 5424 circuit equations) and run by hand with sign-off's start-up file:

- One operating point takes 2782 Newton iterations and 10.8 s on an idle core: direct Newton fails, dynamic gmin stepping fails, true gmin stepping succeeds. About half of the time per iteration is the 50 standard cells of the decoder.
- Continuation does not help: a `dc temp` sweep with tolerance 1e-6 and an iteration limit of 400, a 5 C step and a `dc vdd` sweep in 50 mV steps all fall back to gmin stepping at every point, with sign-off's start-up file and without it. Taking out the rail detector's hold devices, the OTA slew devices, the pin pulls or the decoder, one at a time and all together, does not change that, so no single net was found to blame.
- ngspice's KLU solver halves the factor time but raises the load time, with no gain overall on this circuit. With the drawn bank, ladder and OTA extracted it takes about a third off, and the configuration now selects it (note on the run time with the drawn blocks). Source stepping alone takes 1761 iterations; it was not used, because a bandgap brought up by stepping its sources may land in the zero-current state.
- A `.nodeset` from the 27 C solution does help. With the default tolerance its answer is up to 0.5 mV off (0.899206 V against 0.899721 V at 100 C), because Newton stops while VREF still creeps; with tolerance 1e-6 it agrees with the full solution to 5 nV. A nodeset of all 1599 nets costs 12.8 s of matrix loading in 35 iterations; one of the 105 nets of the bias, OTA, start-up, bank and top level costs 2.9 s in all. From that guess 16 of 21 temperatures converged directly; the others (0, 10, 85, 90 and 95 C) fell back to gmin stepping by themselves.

## What was changed

- **A guess from the sample's own solution.** The trim and TC benches solve code 16 at 27 C from nothing, then pass the nets of the bias, OTA, start-up cell, bank and top level as a `.nodeset` to every other operating point of the same sample (other codes, other temperatures), with tolerance 1e-6. The trim pins, the decoder's selects and the ladder change with the code and are left free. A point that does not converge from the guess falls back to gmin stepping as before, so the guess saves time and changes no answer: at tt (after the OTA change of the TC note's third attempt) the 11 points differ from separate full operating points by at most 154 nV and the TC by 0.00003 ppm/C (2.42601 against 2.42598 ppm/C), run by hand from the deck of `signoff sim signoff/maycurv.toml tc --corner tt --samples 0`. In that run 8 of 11 temperatures converged from the guess.
- **10 C steps.** The sweep has 11 points (0 to 100 C in 10 C steps) in place of 21. Taking every other point of the 17 sweeps of the clean-clone run (tc at three corners, ten tt samples, tc_ends at slow and fast) changes the box-method TC by at most 0.010 ppm/C (tt sample 3: 2.509 against 2.506 ppm/C; sample 9: 1.467 against 1.457); every other sweep is monotonic, or has its turning point on the grid, and reads the same. A 20 C grid would still be within 0.025 ppm/C.
- **Trim from the ladder's ratio.** The trim measures VREF at code 16, takes the code that the ladder's design ratio (1.00298 a step) gives, and measures that code and both neighbours in a second ngspice run by changing the pin sources between operating points; it walks on only while the nearest code is at the edge of what it measured. The binary search before took six or seven runs. Both pick the nearest code on a rising ladder (unit test over 901 untrimmed values from -4.5% to +4.5%, at most two simulations each). The runs of one sample draw the same mismatch.
- **The code sweep.** The codes bench was a deck with 32 operating points, each solved from nothing; it took 376 to 443 s a corner in the first clean-clone run and ran past its 10 minutes at every corner in the clean-clone run of commit 1ed3a12, with 30 tc samples sharing the machine. It is now a command of the same script: code 16 from nothing, then the other 31 codes from its guess in one ngspice run, with the same figures (smallest and largest step, both ends against code 16) and the same current checks. At tt it took 73 s on an idle core, every code converged from the guess, and it gave steps of 0.2979% to 0.2981% and ends of -4.649% and +4.565% (`signoff sim signoff/maycurv.toml codes --corner tt --samples 0`).
- A tc run now takes 1.4 minutes on an idle core (was about 4.5) and 2.3 minutes of one core with six runs sharing the machine (11 tc runs at tt in 5.7 minutes with `-j 6`). The time limit of one ngspice run stays 1200 s, and the tc and tc_ends benches may take 25 minutes a run.
