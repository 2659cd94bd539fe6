# maycurv

maycurv is a 0.900 V curvature-compensated bandgap reference for the SkyWater SKY130 process. It runs from one supply of 1.62 to 1.98 V, drives a 10 pF load and is trimmed at 27 C by a 5-bit code in 0.3% steps. The core is current-mode: an OTA holds two pnp branches (12 and 96 units) at the same voltage through a cascoded PMOS mirror, and a mirror copy of the branch current flows through R_OUT and a 32-tap ladder. A third pnp, fed by a flat current, draws a correction current through R3 and R4 that cancels the bow of VBE (the subtracting-current technique).

The [datasheet](doc/datasheet.md) gives the electrical characteristics over corners and mismatch seeds, the trim table and procedure, the behavioural model and application notes, with plots made by `make plots`.

```
                         VDD
                          |
  maycurv_bias --VBP,VBN--+-----------------+------------------+
       | VBPO (OTA rail)  |                 |                  |
       | VCP,VCN    maycurv_ota        maycurv_startup         | VCP
       |            (folded cascode,   (kick on the ramp,      |
       +----------> PMOS 2nd stage)     current-sensed core    |
                      ^    |  GP        detector, boosts)      |
                 TA,TB|    +----------------)------------> maycurv_out
                      |                     v  A           cascoded PMOS bank
                  maycurv_core <--- A, B, C (branch currents)  |
                  Q1 12 units, Q2 96 units,                    +---> VREF
                  Q3 12 units with R3, R4             R_OUT + 32-tap ladder
                  (drawn, common centroid)                     ^ SEL0..31
                                 TRIM4..0, PD ---> maycurv_trimdec
```

The core is the only drawn block. Its layout (`layout/maycurv_core.tcl`, 312.6 x 359.0 um) holds the pnp array of 120 units in a ring of 48 dummies and the 562 resistor units in interleaved rows with dummies at both ends.

![maycurv_core layout](doc/img/maycurv_core_layout.png)

## Results

Every figure below is on transistors: every analog block as its schematic, the decoder as its routed netlist of sky130_fd_sc_hd cells, and the core as its extracted layout (capacitance only) wherever the run lists it. The runs are named in the last column.

| Row | Limit | Worst figure | Status | Run |
|---|---|---|---|---|
| TC after trim, box method, 0 to 100 C, every corner | at most 25 ppm/C | 3.24 ppm/C (slow); tt 2.43, fast 1.81 | met | A, extracted core |
| TC after trim, typical (stretch) | at most 10 ppm/C | 2.43 ppm/C | met | A, extracted core |
| TC after trim at the four crossings | at most 25 ppm/C | 3.41 ppm/C (ff, 1.98 V, 100 C, resistors high); 0.99 to 3.41 | met | H, extracted core |
| TC after trim, 10 mismatch seeds at each of tt, slow and fast | at most 25 ppm/C | 32.9 ppm/C (fast, seed 10); seed 10 at 32.8 (tt) and 32.7 (slow); the other 27 samples 0.87 to 19.0 | missed after three recorded attempts, pending | A, extracted core |
| TC at codes 0 and 31, slow and fast | at most 25 ppm/C | 3.99 ppm/C (code 31, slow) | met | A, extracted core |
| VREF at code 16 against 0.900 V, typical | within 0.15% | -0.011% | met | A, extracted core |
| Untrimmed spread, 40 seeds, slow, 1.62 V, 27 C | mean and 3 sigma within 3.85% | mean +0.11%, 3 sigma 2.50%, so at most 2.61% | met | A, extracted core |
| Trimmed error, every seed and corner, 27 C | at most 0.15% | 0.146% (fast), 0.140% over the 40 seeds | met | A, extracted core |
| Trim step and range, every code and corner | 0.27% to 0.31%, beyond -4.5% and +4.5% | 0.2975% to 0.2985%, -4.64% and +4.56% | met | A, extracted core |
| Start-up, 40 seeds, slow, 0 C, 10 us ramp | at most 30 us | 24.8 us | met | A, extracted core |
| Start-up, every corner and crossing | at most 30 us | 24.5 us (ff, 1.62 V, 0 C, resistors high); 23.2 us on the corners | met | A, extracted core |
| Release point of the core start-up path | 50% to 95% | 50.3% (ff, 1.62 V, 0 C, resistors high) to 70.0% | met | A, extracted core |
| Start-up after a 1 us and a 1 ms ramp, from the end of the ramp | at most 20 us | 14.2 us (1 us ramp, slow) | met | A, extracted core |
| Start-up on release of power-down | at most 30 us | 18.9 us (ff, 1.62 V, 0 C, resistors high); 17.5 us on the corners | met | A, extracted core |
| Supply current, tt, 1.8 V | at most 40 uA | 35.8 uA | met | A, extracted core |
| Power-down current, fast, 1.98 V, 100 C | at most 1 uA | 0.25 uA | met | A, extracted core |
| Power-down current with every pin open through 1 GOhm, fast | at most 1 uA | 0.26 uA | met | A, extracted core |
| Code of open TRIM pins with PD low | 16 | 16 at every corner and crossing | met | A and I, extracted core |
| PSRR at 1 kHz, 1.62 V, every corner | at least 50 dB | 59.3 dB (fast); 54.3 dB at the crossing ss, resistors and capacitors low | met | A and I, extracted core |
| PSRR at 100 kHz, 1.62 V (stretch) | at least 35 dB | 33.1 dB (tt); 32.7 dB at the crossing ff, resistors and capacitors high | missed, listed | A and I, extracted core |
| Phase margin of the OTA loop, every corner, 0 C and 100 C, and the two ss crossings | at least 50 degrees | 59.7 degrees (fast, 100 C) on the corners, 54.3 degrees (ss, 1.98 V, 100 C, resistors low) | met | A, extracted core |
| Verilog-A model against the transistors, VREF over 0 to 100 C at the trimmed code, every corner | at most 0.5 mV | 0.0115 mV (fast); tt 0.0091, slow 0.0099 | met | A, model against the extracted core |
| Trim decoder self-checking bench, every code in both orders with PD on and off, RTL and gate netlist | no failed check | 0 of 767 checks failed on each view | met | A |
| Trim decoder reset test in Icarus behind the pin defaults, RTL and gate netlist | no unknown output | 0 | met | A |
| Trim decoder through the OpenROAD flow, 5% derate | no route violation, no negative slack at slow and fast | 0 violations; worst slack 1.045 ns (slow, hold) and 0.352 ns (fast, hold) | met | A, routed netlist |
| Planted faults: open curvature stack, start-up reference width, reversed decoder ladder, one Q2 unit on Q1 in the core layout | each caught | model 72.2 mV, release point 26.2%, 766 failed checks, LVS count mismatch | met | A |
| Drawn core: DRC, LVS, VBE1 - VBE2 at 27 C | no error, match, 49 to 58.5 mV | clean, match, 51.6 to 55.6 mV | met | A (maycurv_core configuration), extracted core |

| Run | What was run |
|---|---|
| A | `.ci/run` on a clean clone of commit 220c7fe with an empty HOME and the locked limits beside it: exit 0, SIGNOFF OPEN on maycurv (open: tc_samples only), SIGNOFF PASS on maycurv_core, every planted fault caught, CI wall time 1501 s, of which the spec check of maycurv took 1205 s and its fault check 209 s; every figure the same as in the run of ae834d6 (1727 s) |
| H | `signoff sim benches/crossings.toml tc --corner ss_hot,ff_cold,ss_res_low,ff_res_high --samples 0 -j 4` on the design before the benches took the routed decoder, in the crossings note |
| I | `signoff sim benches/crossings.toml psrr pins --corner ss_hot,ff_cold,ss_res_low,ff_res_high --samples 0 -j 4` on commit 518d375, before the benches took the routed decoder (power-down current with the pins open at most 0.26 uA, VREF off at most 0.0011 mV at the crossings) |

The whole `signoff run` of both configurations takes about 25 minutes on 8 cores (run A). The trim, TC and code benches solve code 16 from nothing and seed every other point of the same sample from it, with a 10 C temperature grid; the note on the TC sweep run time shows that this changes no figure. Rows that are not met are listed with their reasons in `signoff/pending`. The design notes in `doc/notes/` record each failure and the attempts made on it, and `doc/design_review.rst` keeps the review findings with the run that covers each.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| VREF | output | 0.900 V after trim, 10 pF load, no DC load |
| PD | input | power-down, active high, pulled up weakly when left open |
| TRIM4..TRIM0 | input | trim code, 16 is mid-code, pulled weakly to 16 when left open |

VREF(c) = 0.900 V x 1.00298^(c - 16) at the typical corner. Each sample is trimmed at 27 C to the code nearest 0.900 V.

## Build and test

The project needs ngspice, xschem, Yosys (with its built-in `read_slang`), Magic, Netgen, Icarus Verilog, OpenVAF, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Python 3, the SKY130 kit under `$PDK_ROOT` and `signoff`, the sign-off command that judges every figure against the specification. `scripts/setup.sh` installs the Debian packages that a fresh machine lacks (make, patch, rsync, python3-venv), puts pytest and matplotlib into a virtual environment under `build/`, because the distribution's Python is externally managed, and stops if a tool or the kit is missing. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

Main job (builds every view and prints the typical figure of every bench at tt, without mismatch samples; a missed row is reported and the next bench still runs):

    bash scripts/setup.sh && make

Tests (unit tests, the unit counts of the drawn core against its schematic, then the whole `signoff run` of both configurations, then the pending list):

    bash scripts/setup.sh && make test

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the core in Magic (`build/layout/maycurv_core.gds`) |
| `make counts` | extracts the core and compares the unit count of every string with the schematic, because LVS merges series units and allows 1% on their length |
| `make layout-png` | redraws the layout picture in `doc/img/` |
| `make crossings` | runs the loop, PSRR, start-up, power-down, pin and TC benches at the crossings of `benches/crossings.toml`, outside sign-off (results in the crossings note) |
| `make split` | writes the netlist copies that the mismatch-split testbench switches by group |
| `make offset` | the offset sensitivity case (1 mV in series with the OTA input at tt) |
| `make model` | compiles the Verilog-A model `model/maycurv.va` with OpenVAF (`build/model/maycurv.osdi`) |
| `make model-records` | runs the model bench at tt, slow and fast, then the fitted model over every code, temperature and supply (results in the note on the model records) |
| `make decoder` | synthesises the trim decoder for the Icarus benches and runs it through the OpenROAD flow for the whole-circuit benches, which simulate the routed netlist |
| `make logic`, `make reset`, `make flow` | the decoder's self-checking bench, its reset test and its flow with timing at slow and fast |
| `make plots` | runs the benches behind the datasheet's plots and redraws them in `doc/img/` (`JOBS=N` sets the parallel runs) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (schematics and symbols); `maycurv_out` is written by `tools/gen_out.py`, the others are drawn by hand |
| `spice/` | hand-written top cell |
| `layout/` | Magic script of the drawn core |
| `rtl/`, `scripts/` | trim decoder, its synthesis script and the flow script |
| `flow/` | the decoder's flow configuration, constraints and timing script |
| `model/` | Verilog-A model of the whole reference |
| `benches/` | whole-circuit testbenches; `benches/logic/` holds the decoder's Icarus benches and the pin-default model, `benches/blocks/` the block testbenches used during design |
| `tools/` | measurements (box-method TC, PSRR, trim search), command benches (trim, TC, model, logic), corner headers, netlist conversion, the output generator, the unit count of the core and the plots |
| `signoff/` | configurations (whole circuit and drawn core), the locked limits and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, plots and the layout picture |
