# Start-up release with the drawn OTA

## Failure

With the extracted OTA in the whole circuit, the start-up bench read a release point of 99.9% at tt (row startup_release, at most 95%), against 71.6% with the OTA's schematic. With the bank and the ladder extracted as well it read 102.9%. With only the bank and the ladder extracted it read 75.8%. Each figure is one run of `signoff sim CONFIG startup --corner tt --samples 0` on commit 79e7fe0 with the named layout keys added to a copy of the configuration.

## Cause

The detector node of the core path is charged by the surplus of the sense copy over the reference sink, a few tenths of a uA. It drove the injection switch, the boost inverter and, through the port COREOK, the OTA's boost line. The extracted OTA puts about 70 fF of wire on that line (12.6 fF to PDB, 11.7 fF to VDD, 20.8 fF to VSS and smaller parts), which is about three times what the node held with the OTA's schematic.

Traces of the tt run with the extracted OTA show the effect. The detector node reached 0.38 V at 10.34 us, when the branch current was already 2.9 uA, while with the schematic it was at 0.54 V at 10.21 us and 2.5 uA. The GP pull-down and the boosted tail drive the branch current up at about 8 uA/us near the trip, so 0.15 us of extra delay is about 25 points of release.

## Fix

The detector node is now DET, inside the start-up cell. It drives the injection switch and the boost inverter as before, and a second minimum inverter (M38, M39), driven by the boost inverter, drives the port COREOK and the OTA's boost line. The signal on the line keeps its polarity and its levels. The injection switch stays on DET, so its own threshold still sets the release.

## Result

`signoff sim signoff/maycurv.toml startup --corner tt,slow,fast --samples 0 -j 3` on commit b16184e, with the extracted core, bank, ladder and OTA:

| Corner | release_pct | settle_us |
|---|---|---|
| tt | 71.0 | 20.6 |
| slow | 67.3 | 21.1 |
| fast | 72.7 | 18.7 |

On the same tree with every block except the core as its schematic (a copy of the configuration without the three layout keys), the release point read 66.7, 57.7 and 70.3% at tt, slow and fast. The buffer also took the OTA's schematic gates off the detector node.
