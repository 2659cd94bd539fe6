# TC sweep: run time and solver settings

The tc bench trims at 27 C in separate operating points and then sweeps the temperature from 0 to 100 C in one `dc temp` run. Under sign-off's own ngspice settings every temperature of the sweep starts over with gmin stepping, so each point is solved like a separate operating point. On the circuit with the GP pull-down in the start-up cell a sweep takes 5.5 to 6 minutes when eight runs share the 8 cores (`.ci/run` on a clean clone: 352 s at tt, 370 s at slow, 326 s at fast), against about 3 minutes for the first circuit. The time limit of one ngspice run in the trim and TC benches was raised from 300 s to 1200 s, and the tc and tc_ends benches may take 25 minutes a run, so that a sweep on a loaded machine is not cut short.

We tried to shorten it and dropped every try:

| Setting | Run | Result |
|---|---|---|
| iteration limit 400 | sweep deck copied by hand, plain ngspice | each point starts from the last, 10 times faster, but from 15 C on VREF stays 140 to 190 uV below separate operating points |
| iteration limit 400 and tolerance 1e-4 | by hand, and `signoff sim ... tc --corner slow,fast` | smooth and fast on the first circuit; with the GP pull-down the sweeps at slow and fast ran past 300 s |
| tolerance 1e-4 | `.ci/run` on a clean clone | the same figures as the default (slow: 0.901297 V at 0 C and 0.901006 V at 100 C in both), but 531 to 566 s a sweep, too close to the limit |
| tolerance 1e-5 | `signoff sim ... tc --corner slow` | ran past 300 s |

The step seen in plain ngspice comes from the sweep's continuation, which sign-off's settings do not use, so the sweep stays on the default tolerance. The whole `signoff run` is therefore longer than the 30 minutes that CI aims at. A shorter run would need fewer temperatures or a trim search that shares one ngspice session, and neither is made yet.

The same sweep at the four crossings ran past 600 s in `signoff sim benches/crossings.toml tc --corner ss_hot,ff_cold,ss_res_low,ff_res_high --samples 0 -j 4`, run while `.ci/run` and the main job were using the other cores, so the crossings note has no TC figure.
