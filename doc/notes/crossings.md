# Crossings

The locked corners pair slow transistors with high resistors, cold and at low supply, and fast transistors with low resistors, hot and at high supply. We also ran each block's shortest whole-circuit bench at the crossings that the specification's ranges allow. They are defined in `benches/crossings.toml` and run by `make crossings`, outside sign-off.

| Crossing | Transistors | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| ss_hot | ss | low | 1.98 V | 100 C |
| ff_cold | ff | high | 1.62 V | 0 C |
| ss_res_low | ss | low | 1.62 V | 0 C |
| ff_res_high | ff | high | 1.98 V | 100 C |

The benches are loop (OTA and bias), psrr, startup and func (start-up, bias and power-down), pins (pin defaults) and tc (core and output, trimmed at 27 C). Every figure below comes from the schematic of every block but the core, which is its extracted layout, without mismatch.

## First run

The first run was made on the integrated circuit with the bank of two 78/12.2 pfets in series, the new bias and start-up and the drawn core, with the command of `make crossings` at four cores (`signoff sim benches/crossings.toml loop psrr startup func pins tc --corner ss_hot,ff_cold,ss_res_low,ff_res_high --samples 0 -j 4`).

| Figure | ss_hot | ff_cold | ss_res_low | ff_res_high | Row |
|---|---|---|---|---|---|
| Phase margin, at the crossing's temperature | 45.2 deg | 68.4 deg | 45.3 deg | 63.0 deg | at least 50 |
| Phase margin, at the other end of 0 to 100 C | 43.2 deg | 64.6 deg | 46.5 deg | 65.9 deg | at least 50 |
| Start-up, 10 us ramp | 20.9 us | 34.8 us | 18.9 us | 30.5 us | at most 30 |
| Release point of the core start-up path | 90.2% | 46.1% | 64.3% | 64.0% | 50 to 95% |
| Wake from power-down | 21.3 us | 37.9 us | 23.4 us | 30.9 us | at most 30 |
| Supply current | 50.6 uA | 27.6 uA | 45.8 uA | 30.3 uA | at most 40 at tt only |
| Power-down current | 0.058 uA | 0.032 uA | 0.025 uA | 0.242 uA | at most 1 |
| PSRR at 1 kHz, 1.62 V | 54.2 dB | 60.7 dB | 55.7 dB | 59.5 dB | at least 50 |
| PSRR at 100 kHz, 1.62 V | 39.1 dB | 34.2 dB | 36.1 dB | 36.1 dB | stretch, at least 35 |
| Open pins, power-down current | 0.060 uA | 0.034 uA | 0.027 uA | 0.258 uA | at most 1 |
| Open TRIM pins, code | 16 | 16 | 16 | 16 | 16 |
| TC after trim | no figure | no figure | no figure | no figure | at most 25 |

Three faults showed up.

- The loop's phase margin falls to 43 to 47 degrees with slow transistors and low resistors. The branch current is highest there (4.1 to 4.4 uA), and the loop crosses over at 260 to 330 kHz against 137 kHz at the ff crossings.
- Start-up and wake take 30.5 to 37.9 us with fast transistors and high resistors, where the branch current is lowest (3.1 to 3.2 uA), and at ff_cold the core start-up path lets go at 46% of the working current.
- No TC came out at any crossing. The temperature sweep stopped at once with a fatal model check (a negative VSAT) in the diode of the OTA rail in maycurv_bias, a pfet of W = 4 um in two fingers, whose kit bin fails at ss and 100 C. The same stop hit the tc bench at the locked slow corner. The diode and its feed are now two single-finger devices each, the geometry of the beta multiplier's own units.

The supply current at ss_hot and ss_res_low is over 40 uA. The specification sets that limit at the typical corner and 1.8 V only, so this is recorded and gates nothing.

## Fixes and second run

- The loop got a larger Miller capacitor (80 x 80 um, about 12.9 pF) and a shorter nulling resistor (L = 100 um, about 104 kOhm). The attempts are in the note on the OTA loop at the crossings.
- The start-up cell got a GP pull-down of four VBN units while the core detector is active, and a second kick capacitor from PDB, so that the release of power-down kicks the bias loop as the supply ramp does. The attempts are in the note on start-up settling.

The loop, start-up and func benches were run again on the final cells (`signoff sim benches/crossings.toml loop startup func --corner tt,slow,fast,ss_hot,ff_cold,ss_res_low,ff_res_high --samples 0 -j 4`, schematic of every block but the core).

| Corner | Phase margin, 0 C | Phase margin, 100 C | Start-up | Release point | Wake |
|---|---|---|---|---|---|
| tt | 65.9 deg | 63.6 deg | 20.8 us | 64.6% | 14.2 us |
| slow | 68.3 deg | 66.5 deg | 23.7 us | 62.2% | 17.8 us |
| fast | 62.1 deg | 59.5 deg | 18.2 us | 71.7% | 11.4 us |
| ss_hot | 54.8 deg | 54.3 deg | 18.5 us | 87.6% | 10.6 us |
| ff_cold | 75.1 deg | 71.6 deg | 24.3 us | 50.4% | 18.8 us |
| ss_res_low | 56.6 deg | 55.4 deg | 18.4 us | 70.1% | 11.6 us |
| ff_res_high | 74.1 deg | 70.9 deg | 24.2 us | 66.7% | 17.8 us |

The cases that missed are kept as rows of the sign-off configuration, each on a command bench (`tools/crossing_bench.py`) that writes its own model header for the crossing: `pm_ss_hot`, `pm_ss_res_low`, `startup_ff_cold`, `startup_release_ff_cold` and `wake_ff_cold`, beside `startup_crossing` at ss_hot. The release point has little room at both ends (50.4% at ff_cold, 87.6% at ss_hot), because the detector's reference is a copy of the bias current, which is 0.20 of the branch current at ff_cold and 0.29 at ss_hot. A reference that follows the branch current would widen both margins.

PSRR at 100 kHz, a stretch row, is 32.7 to 42.5 dB over these corners and misses 35 dB at five of them.

## TC at the crossings

After the fix of the rail diode the tc bench was run again at the four crossings (`signoff sim benches/crossings.toml tc --corner ss_hot,ff_cold,ss_res_low,ff_res_high --samples 0 -j 4`). The trim search ran at every crossing, but each temperature sweep ran past the bench's 600 s limit while `.ci/run` and the main job shared the machine, so that run gave no TC figure. The note on the TC sweep run time has the cause.

With the faster trim and TC bench of that note, and the OTA degeneration of the third attempt in the note on TC of mismatch samples, the same command (`--out build/signoff/crosstc`, extracted core) gave:

| Crossing | Trim code | VREF at 0 C | VREF at 100 C | TC after trim | Limit |
|---|---|---|---|---|---|
| ss, 1.98 V, 100 C, resistors and capacitors low | 16 | 0.89976 V | 0.89960 V | 1.80 ppm/C | at most 25 |
| ff, 1.62 V, 0 C, resistors and capacitors high | 16 | 0.90016 V | 0.89996 V | 2.22 ppm/C | at most 25 |
| ss, 1.62 V, 0 C, resistors and capacitors low | 16 | 0.89999 V | 0.89990 V | 0.99 ppm/C | at most 25 |
| ff, 1.98 V, 100 C, resistors and capacitors high | 16 | 0.89992 V | 0.89962 V | 3.41 ppm/C | at most 25 |

Every crossing trims to code 16 and meets the row, and the stretch bar of 10 ppm/C too.

## PSRR and pins after the OTA degeneration change

`signoff sim benches/crossings.toml psrr pins --corner ss_hot,ff_cold,ss_res_low,ff_res_high --samples 0 -j 4` on commit 518d375 (extracted core): PSRR at 1 kHz and 1.62 V at least 54.3 dB (ss, resistors and capacitors low), met; PSRR at 100 kHz (stretch) 32.7 to 42.7 dB, missed at two crossings (32.7 dB at ff, resistors and capacitors high), as before the change; power-down current with every pin open at most 0.26 uA, VREF off at most 0.0011 mV, and open pins give code 16 at every crossing.

## Run with N = 24, the degenerated bank and the final OTA

`make crossings` (`signoff sim benches/crossings.toml loop psrr startup func pins tc --corner ss_hot,ff_cold,ss_res_low,ff_res_high --samples 0`, extracted core, schematic of every other leaf) on the design of commit 2e21e39 with the start-up's sense copy still at 1/6.4 of a bank stack, before that commit moved it to 1/5.4:

| Figure | ss_hot | ff_cold | ss_res_low | ff_res_high | Row |
|---|---|---|---|---|---|
| Phase margin, at the crossing's temperature | 55.0 deg | 88.4 deg | 64.8 deg | 80.5 deg | at least 50 |
| Phase margin, at the other end of 0 to 100 C | 62.6 deg | 81.5 deg | 56.9 deg | 88.0 deg | at least 50 |
| Loop crossover | 309 kHz | 94 kHz | 294 kHz | 120 kHz | |
| Start-up, 10 us ramp | 17.9 us | 20.9 us | 18.9 us | 23.3 us | at most 30 |
| Release point of the core start-up path | 98.1% | 61.4% | 73.8% | 87.3% | 50 to 95% |
| Wake from power-down | 14.7 us | 23.6 us | 18.2 us | 19.4 us | at most 30 |
| Supply current | 51.0 uA | 27.9 uA | 46.2 uA | 30.7 uA | at most 40 at tt only |
| Power-down current | 0.058 uA | 0.033 uA | 0.026 uA | 0.248 uA | at most 1 |
| PSRR at 1 kHz, 1.62 V | 57.2 dB | 63.5 dB | 58.5 dB | 62.9 dB | at least 50 |
| PSRR at 100 kHz, 1.62 V | 39.8 dB | 43.5 dB | 37.7 dB | 46.9 dB | stretch, at least 35 |
| Open pins, power-down current | 0.061 uA | 0.034 uA | 0.027 uA | 0.264 uA | at most 1 |
| Open TRIM pins, code | 16 | 16 | 16 | 16 | 16 |
| TC after trim | 0.97 ppm/C | 1.38 ppm/C | 1.04 ppm/C | 2.06 ppm/C | at most 25 |

The release point at ss_hot, 98.1%, is outside the window. The OTA of the final design brings GP in faster after the core path lets go, so the branch is further along when the detector trips. The sense copy went to 1/5.4 of a bank stack (note on the degenerated bank), which centres the two ends of the window. Every other figure is met, and PSRR at 100 kHz now meets the stretch bar at every crossing: the degenerated bank passes less of the ripple on GP into the branch. The supply current at ss_hot and ss_res_low is over 40 uA, which the specification sets at tt and 1.8 V only; it is recorded and gates nothing.

The same command on the design of commit 038acd7, with the copy at 1/5.4:

| Figure | ss_hot | ff_cold | ss_res_low | ff_res_high | Row |
|---|---|---|---|---|---|
| Phase margin, at the crossing's temperature | 54.9 deg | 88.3 deg | 64.8 deg | 80.4 deg | at least 50 |
| Phase margin, at the other end of 0 to 100 C | 62.6 deg | 81.5 deg | 56.8 deg | 87.9 deg | at least 50 |
| Start-up, 10 us ramp | 18.0 us | 21.1 us | 19.0 us | 23.5 us | at most 30 |
| Release point of the core start-up path | 86.5% | 55.3% | 65.7% | 79.8% | 50 to 95% |
| Wake from power-down | 14.8 us | 23.7 us | 18.1 us | 19.1 us | at most 30 |
| Supply current | 50.9 uA | 27.9 uA | 46.2 uA | 30.7 uA | at most 40 at tt only |
| Power-down current | 0.058 uA | 0.033 uA | 0.026 uA | 0.248 uA | at most 1 |
| PSRR at 1 kHz, 1.62 V | 57.2 dB | 63.5 dB | 58.5 dB | 62.9 dB | at least 50 |
| PSRR at 100 kHz, 1.62 V | 39.8 dB | 43.5 dB | 37.7 dB | 46.9 dB | stretch, at least 35 |
| Open pins, power-down current | 0.061 uA | 0.034 uA | 0.027 uA | 0.264 uA | at most 1 |
| Open TRIM pins, code | 16 | 16 | 16 | 16 | 16 |
| TC after trim | 0.97 ppm/C | 1.38 ppm/C | 1.04 ppm/C | 2.06 ppm/C | at most 25 |

Every row is met at every crossing. The supply current over 40 uA at the two ss crossings is recorded and gates nothing, as before.

## Run with the bank and the ladder as leaves of their own

The same command on the design of commit 41ffc27, in which the bank and the ladder are leaves of their own, the OTA's fold mirror devices are drawn in two fingers each and the schematics of the drawn bank, ladder and OTA hold no estimated wire loads. As before, the core is its extracted layout and every other leaf its schematic:

| Figure | ss_hot | ff_cold | ss_res_low | ff_res_high | Row |
|---|---|---|---|---|---|
| Phase margin, at the crossing's temperature | 55.0 deg | 88.8 deg | 65.0 deg | 81.0 deg | at least 50 |
| Phase margin, at the other end of 0 to 100 C | 62.8 deg | 82.0 deg | 56.9 deg | 88.5 deg | at least 50 |
| Start-up, 10 us ramp | 17.9 us | 20.7 us | 19.0 us | 23.5 us | at most 30 |
| Release point of the core start-up path | 86.7% | 54.7% | 64.5% | 79.6% | 50 to 95% |
| Wake from power-down | 14.5 us | 23.9 us | 18.1 us | 19.6 us | at most 30 |
| Supply current | 51.0 uA | 27.9 uA | 46.2 uA | 30.7 uA | at most 40 at tt only |
| Power-down current | 0.058 uA | 0.033 uA | 0.026 uA | 0.248 uA | at most 1 |
| PSRR at 1 kHz, 1.62 V | 56.8 dB | 62.9 dB | 58.3 dB | 62.5 dB | at least 50 |
| PSRR at 100 kHz, 1.62 V | 40.7 dB | 41.8 dB | 38.6 dB | 45.1 dB | stretch, at least 35 |
| Open pins, power-down current | 0.061 uA | 0.034 uA | 0.027 uA | 0.264 uA | at most 1 |
| Open TRIM pins, code | 16 | 16 | 16 | 16 | 16 |
| TC after trim | 0.97 ppm/C | 1.38 ppm/C | 1.07 ppm/C | 2.10 ppm/C | at most 25 |

Every row is met at every crossing, within a few tenths of the run before, and the release point at ff_cold (54.7%) keeps 4.7 points from its bound. The supply current over 40 uA at the two ss crossings is recorded and gates nothing. The extracted bank, ladder and OTA were not in that run.

## Run with the extracted bank, ladder and OTA

The same command on commit 800a73e, in which the core, the bank, the ladder and the OTA are their extracted layouts in every row, the start-up's sense copy is drawn in the bank and the start-up cell buffers the OTA's boost line (run K of the README; 7.3 minutes on 8 cores):

| Figure | ss_hot | ff_cold | ss_res_low | ff_res_high | Row |
|---|---|---|---|---|---|
| Phase margin, at the crossing's temperature | 52.9 deg | 87.8 deg | 63.3 deg | 79.6 deg | at least 50 |
| Phase margin, at the other end of 0 to 100 C | 60.9 deg | 80.6 deg | 55.0 deg | 87.3 deg | at least 50 |
| Start-up, 10 us ramp | 18.7 us | 23.1 us | 15.7 us | 24.7 us | at most 30 |
| Release point of the core start-up path | 89.4% | 53.7% | 72.1% | 78.5% | 50 to 95% |
| Wake from power-down | 16.5 us | 26.0 us | 20.8 us | 21.8 us | at most 30 |
| Supply current | 50.9 uA | 27.9 uA | 46.2 uA | 30.7 uA | at most 40 at tt only |
| Power-down current | 0.059 uA | 0.033 uA | 0.026 uA | 0.248 uA | at most 1 |
| PSRR at 1 kHz, 1.62 V | 56.6 dB | 65.5 dB | 57.9 dB | 62.8 dB | at least 50 |
| PSRR at 100 kHz, 1.62 V | 33.4 dB | 37.7 dB | 31.6 dB | 36.8 dB | stretch, at least 35 |
| Open pins, power-down current | 0.061 uA | 0.034 uA | 0.027 uA | 0.264 uA | at most 1 |
| Open TRIM pins, code | 16 | 16 | 16 | 16 | 16 |
| TC after trim | 0.97 ppm/C | 1.38 ppm/C | 1.07 ppm/C | 2.11 ppm/C | at most 25 |

Every row is met at every crossing. Against the run with the schematics of the three blocks:

- The phase margin at ss_hot fell from 55.0 to 52.9 degrees with the extracted OTA and bank.
- The release point moved to 89.4% at ss_hot (86.7% before) and 53.7% at ff_cold (54.7%), 5.6 and 3.7 points from its bounds.
- Wake at ff_cold rose from 23.9 to 26.0 us, because the detector node now carries the sense copy's drain wiring (note on the start-up sense copy in the bank).
- PSRR at 100 kHz fell by 7 dB at the two ss crossings, to 33.4 and 31.6 dB, under the stretch bar of 35 dB, which gates nothing. On the three locked corners it stays at 39.7 dB or more.
- TC, supply current and the power-down figures are within a few hundredths of the run before.

