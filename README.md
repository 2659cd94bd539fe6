# maycurv

maycurv is a 0.900 V curvature-compensated bandgap reference for the SkyWater SKY130 process. It runs from one supply of 1.62 to 1.98 V, drives a 10 pF load and is trimmed at 27 C by a 5-bit code in 0.3% steps. The core is current-mode: an OTA holds two pnp branches (12 and 96 units) at the same voltage through a cascoded PMOS mirror, and a mirror copy of the branch current flows through R_OUT and a 32-tap ladder. A third pnp, fed by a flat current, draws a correction current through R3 and R4 that cancels the bow of VBE (the subtracting-current technique).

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

The core is the only drawn block. Its layout (`layout/maycurv_core.tcl`, 312.6 x 359.0 um) holds the pnp array of 120 units in a ring of dummies and the 682 resistor units in interleaved rows.

![maycurv_core layout](doc/img/maycurv_core_layout.png)

## Results

All figures come from the schematic (every analog block as transistors, the decoder as sky130_fd_sc_hd cells) in `signoff run signoff/maycurv.toml`. The core is not drawn yet, so no figure comes from an extracted layout.

| Row | Limit | Worst figure | Status |
|---|---|---|---|
| TC after trim, box method, 0 to 100 C, every corner | at most 25 ppm/C | 3.94 ppm/C (slow) | met |
| TC after trim, typical (stretch) | at most 10 ppm/C | 3.49 ppm/C | met |
| TC after trim, 10 mismatch seeds, slow and fast | at most 25 ppm/C | 31.3 ppm/C (slow, seed 1) | missed, pending |
| TC at codes 0 and 31, slow and fast | at most 25 ppm/C | 4.76 ppm/C (code 31, slow) | met |
| VREF at code 16 against 0.900 V, typical | within 0.15% | +0.007% | met |
| Untrimmed spread, 40 seeds, slow, 1.62 V, 27 C | at most 3.85% (4% less the 0.15% of the typical row) | 3.11% | met |
| Trimmed error, every seed and corner, 27 C | at most 0.15% | 0.144% (slow, seed 7) | met |
| Trim step, every code, every corner | 0.27% to 0.31% | 0.2975% to 0.2985% | met |
| Trim range against code 16 | beyond -4.5% and +4.5% | -4.64% and +4.56% (fast) | met |
| Start-up, 40 seeds, slow, 0 C, 10 us ramp | at most 30 us | 22.9 us | met |
| Start-up, every corner | at most 30 us | 21.4 us (slow) | met |
| Start-up on release of power-down | at most 30 us | 25.8 us (slow) | met |
| Start-up after a 1 us and a 1 ms supply ramp, every corner, from the end of the ramp | at most 20 us | 11.7 us (1 us ramp, slow) | met |
| Start-up at ss, 1.98 V, 100 C, resistors and capacitors low | at most 30 us | 14.5 us | met |
| Supply current, tt, 1.8 V | at most 40 uA | 36.7 uA | met |
| Power-down current, fast, 1.98 V, 100 C | at most 1 uA | 0.18 uA | met |
| PSRR at 1 kHz, 1.62 V, every corner | at least 50 dB | 57.3 dB (fast) | met |
| PSRR at 100 kHz, 1.62 V (stretch) | at least 35 dB | 31.3 dB (fast) | missed |
| Phase margin of the OTA loop, every corner | at least 50 degrees | 58.4 degrees (fast) | met |
| Model against transistors, trim decoder bench, reset test and flow |  | not built | pending |

The whole run took between 10.4 and 17.3 minutes of wall time on 8 cores in the runs made for this table, the longer one inside `.ci/run`. Rows that are not met are listed, with their reasons, in `signoff/pending`, and the design notes in `doc/notes/` record each failure and the attempts made on it.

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

The project needs ngspice, xschem, Yosys (with its built-in `read_slang`), Magic, Netgen, Python 3, the SKY130 kit under `$PDK_ROOT` and `signoff`, the sign-off command that judges every figure against the specification. `scripts/setup.sh` installs the Debian packages that a fresh machine lacks (make, patch, rsync, python3-venv) and puts pytest into a virtual environment under `build/`, because the distribution's Python is externally managed. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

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

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (schematics and symbols); `maycurv_out` is written by `tools/gen_out.py`, the others are drawn by hand |
| `spice/` | hand-written top cell |
| `layout/` | Magic script of the drawn core |
| `rtl/`, `scripts/` | trim decoder and its synthesis script |
| `benches/` | whole-circuit testbenches; `benches/blocks/` holds the block testbenches used during design |
| `tools/` | measurements (box-method TC, PSRR, trim search), command benches, corner headers, netlist conversion, the output generator and the unit count of the core |
| `signoff/` | configurations (whole circuit and drawn core), the locked limits and the pending list |
| `doc/` | design review, design notes and the layout picture |
