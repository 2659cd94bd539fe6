# maycurv

maycurv is a 0.900 V curvature-compensated bandgap reference for the SkyWater SKY130 process. It runs from one supply of 1.62 to 1.98 V, drives a 10 pF load and is trimmed at 27 C by a 5-bit code in 0.3% steps. The core is current-mode: an OTA holds two pnp branches (12 and 96 units) at the same voltage through a cascoded PMOS mirror, and a mirror copy of the branch current flows through R_OUT and a 32-tap ladder. A third pnp, fed by a flat current, draws a correction current through R3 and R4 that cancels the bow of VBE (the subtracting-current technique).

```
                         VDD
                          |
  maycurv_bias --VBP,VBN--+-----------------+------------------+
       |                  |                 |                  |
       | VCP,VCN    maycurv_ota        maycurv_startup         | VCP
       |            (folded cascode,   (current-sensed,        |
       +----------> PMOS 2nd stage)     releases near 70%)     |
                      ^    |  GP            |  inject          |
                 TA,TB|    +----------------)------------> maycurv_out
                      |                     v  A           cascoded PMOS bank
                  maycurv_core <--- A, B, C (branch currents)  |
                  Q1 12 units, Q2 96 units,                    +---> VREF
                  Q3 with R3, R4 (curvature)          R_OUT + 32-tap ladder
                                                               ^ SEL0..31
                                 TRIM4..0, PD ---> maycurv_trimdec
```

## Results

All figures come from the schematic (every analog block as transistors, the decoder as sky130_fd_sc_hd cells). The rows of the core and output stage were last measured one bench and one corner at a time with `signoff sim signoff/maycurv.toml BENCH --corner CORNER`, after the core moved to 12, 96 and 12 pnp units. The start-up rows come from the earlier whole `signoff run` and were not rerun. The core is not drawn yet, so no figure comes from an extracted layout.

| Row | Limit | Worst figure | Status |
|---|---|---|---|
| TC after trim, box method, 0 to 100 C, every corner | at most 25 ppm/C | 3.36 ppm/C (slow) | met |
| TC after trim, typical (stretch) | at most 10 ppm/C | 2.57 ppm/C | met |
| TC after trim, 10 mismatch seeds, every corner | at most 25 ppm/C | 20.9 ppm/C (slow, seed 4) | met |
| TC at codes 0 and 31, slow and fast | at most 25 ppm/C | 4.11 ppm/C (code 31, slow) | met |
| VREF at code 16 against 0.900 V, typical | within 0.15% | -0.010% | met |
| Untrimmed spread, 40 seeds, slow, 1.62 V, 27 C | at most 3.85% (4% less the 0.15% of the typical row) | 2.23% | met |
| Trimmed error, every seed and corner, 27 C | at most 0.15% | 0.145% (fast, nominal) | met |
| Trim step, every code, every corner | 0.27% to 0.31% | 0.2975% to 0.2985% | met |
| Trim range against code 16 | beyond -4.5% and +4.5% | -4.64% and +4.56% (fast) | met |
| Start-up, 40 seeds, slow, 0 C, 10 us ramp | at most 30 us | 35.4 us | missed, pending |
| Start-up, every corner | at most 30 us | 33.9 us (slow, rerun after the core change), 27.0 us (tt) | missed at slow, pending |
| Start-up on release of power-down | at most 30 us | 24.5 us (slow) | met |
| Supply current, tt, 1.8 V | at most 40 uA | 34.0 uA | met |
| Power-down current, fast, 1.98 V, 100 C | at most 1 uA | 0.24 uA | met |
| PSRR at 1 kHz, 1.62 V, every corner | at least 50 dB | 57.9 dB (fast) | met |
| PSRR at 100 kHz, 1.62 V (stretch) | at least 35 dB | 43.1 dB (slow) | met |
| Phase margin of the OTA loop, every corner | at least 50 degrees | 54.3 degrees (fast) | met |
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

The project needs ngspice, xschem, Yosys (with its built-in `read_slang`), Python 3 with pytest, the SKY130 kit under `$PDK_ROOT` and `signoff`, the sign-off command that judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Main job (builds every view and prints the typical results):

    bash scripts/setup.sh && make

Tests (unit tests, then the whole `signoff run`, then the pending list):

    bash scripts/setup.sh && make test

`make offset` runs the offset sensitivity case (1 mV in series with the OTA input at tt).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (schematics and symbols); `maycurv_core` and `maycurv_out` are written by `tools/gen_core_out.py` |
| `spice/` | hand-written top cell |
| `rtl/`, `scripts/` | trim decoder and its synthesis script |
| `benches/` | whole-circuit testbenches; `benches/blocks/` holds the block testbenches used during design |
| `tools/` | measurements (box-method TC, PSRR, trim search), corner headers, netlist conversion |
| `signoff/` | configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
