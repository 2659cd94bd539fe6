# Verilog-A model and the model bench

The model `model/maycurv.va` has the pins of the IP in the order of the subcircuit `maycurv` and computes VREF from the equations of the core at the simulator's temperature. `make model` compiles it with OpenVAF into `build/model/maycurv.osdi`. It is continuous in every pin, so it holds no `cross`, `timer` or `transition`.

## Model

- **pnp units.** Each of Q1 (12 units), Q2 (288) and Q3 (12) is a sum of units with base and collector at VSS, and a unit follows the Gummel-Poon law of ngspice's BJT: IS over temperature with the kit's XTI and EG, BF with XTB, the base leakage ISE and NE, the emission coefficient NF with its coefficients TNF1 and TNF2, the high-level knee IKF and the reverse Early voltage VAR. These come from the card of `pnp_05v5_W3p40L3p40` in the kit (reference temperature 30 C). IS and BF follow the corners, so the bench fits them.
- **Core.** KCL at A, B, Q2's emitter and C is solved exactly, by bisection on Q1's emitter current. With equal branches and balanced taps this is the architecture's VREF = R_OUT (VBE1/R1 + VT ln N / R0 + I_NL) with N = 24 and I_NL = (VBE1 - VBE3)/R3. The OTA holds TA - TB at its offset, and the taps (120 of 134 units) scale it to VA - VB. Q3's emitter current is what two bank stacks, R3 and R4 bring to C.
- **Resistors.** Every resistor is a count of res_high_po strips. A strip is its heads, which have no TC, and a body that scales with the drawn length and with 1 + tc1 dT + tc2 dT^2. R_OUT is the fixed units and last strip that `tools/gen_out.py` draws, the ladder steps up to the code and the tap switch. The steps were drawn so that R_OUT(c) = R_OUT(0) x 1.00298^c at the design point, so their summed length follows from that ratio, which gives VREF(c) = VREF16 x 1.00298^(c - 16) with the steps' own head share and TC.
- **Bank, start-up and switch.** The bank ratios are the currents of one stack at the drain voltage of B, C and VREF against one at VA. The model holds the wiring: one stack into A, B and VREF each, and two into C. The start-up cell's current into A and the switch resistance enter as they are measured.
- **Output and pins.** VREF is a current source of the output branch's current into R_OUT, so the 10 pF load sees R_OUT. PD high turns the source off and puts the fixed part of R_OUT and one switch between VREF and VSS. TRIM4..TRIM0 and PD switch at half of VDD over 20 mV.
- **Supply.** The bank ratios and the offset change with VDD by slopes that the bench measures at every temperature, about the corner's supply.

Every leaf figure is a cubic in T - 27 C. The defaults are written into the model file by `make model-defaults` (note on the model's defaults). It does not model the start-up, the supply current of the OTA, bias and start-up cells, the weak pin pulls, or any small-signal supply gain, because the bisection carries no derivative. VREF against supply is therefore a DC record.

## Bench

`tools/model_bench.py` is the `model` command bench. At each corner it runs, in order:

| Step | Circuit | Result |
|---|---|---|
| Trim | whole circuit at 27 C, through `trim_bench.trim` | trimmed code |
| Devices | one pnp unit at seven emitter currents (10 nA to 1 uA) with base and collector current; res_high_po 2.85 um at L = 18.2 and 14.35 um and 5.73 um at L = 5 and 20 um; 0 to 100 C in 10 C steps | IS, BF, heads, body per um, tc1, tc2 |
| Model | the compiled model with the device fit and ideal leaves, every parameter on its `.model` line | VA, VB, VC, tap, branch current and VREF at each temperature |
| Bank | four copies of a bank stack at those drain voltages, VCP from maycurv_bias, GP servoed to the branch current at VA; one tap switch at the branch current; each temperature at the corner's supply and 50 mV either side | stack ratios, switch resistance, GP |
| Amplifier | maycurv_ota with maycurv_bias and maycurv_startup, TB at the tap voltage and TA servoed until the output sits on the bank's GP; the start-up cell's A pin held at VA; same points | offset, start-up current, supply slopes |
| Model | the compiled model with every fitted parameter, at the trimmed code | VREF(T) |
| Model as shipped | the compiled model with nothing on its `.model` line, at the trimmed code | VREF(T) |
| Circuit | whole circuit at the trimmed code, 0 to 100 C, through `trim_bench.sweep`, the sweep of the tc bench | VREF(T) |

It prints `err_mv`, the largest difference of the fitted model's curve from the circuit's, `shipped_err_mv`, the same for the model as shipped (row `model_shipped`, judged at tt), the fitted parameters and block figures, and writes the parameters to `model_parameters.json` in its run folder. The whole circuit gives the trimmed code and nothing else, so the comparison tests the model's wiring. The bias current, the start-up release, the offset range and the servoed branch current of every leaf point are checked, and the bench stops on any failed simulation or missing input.

## Results

Runs of `signoff sim signoff/maycurv.toml model --corner C --samples 0 -j 1`, with the core as its extracted layout and the other blocks as schematics, two runs sharing the machine:

| Corner | Code | err_mv | Branch (uA) | IS (aA) | BF | Offset at 27 C (uV) | Switch at 27 C (ohm) | Run time |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | 0.0091 | 3.659 | 7.152 | 18.74 | -1.60 | 37.3 | 82 s |
| slow | 16 | 0.0099 | 3.233 | 6.180 | 24.04 | -7.44 | 43.9 | 116 s |
| fast | 17 | 0.0115 | 4.265 | 8.488 | 15.16 | 6.00 | 33.9 | 88 s |

The Gummel-Poon law with the card's temperature parameters meets every pnp point within 6.8 uV. The strip fit meets every strip within 0.001 ppm, and the cubics meet the bank ratios within 0.02 ppm and the offset within 0.06 uV. At tt the offset of the amplifier bench at 27 C (-1.596 uV) is the TA - TB of the whole circuit's operating point (-1.58 uV), and at fast 6.00 against 5.99 uV.

What each effect is worth was found by running the fitted model at tt with one effect taken out (runs by hand on the tt parameters, VREF change over 0 to 100 C):

| Effect taken out | VREF change |
|---|---|
| reverse Early voltage of the pnp | -7.4 to -5.5 mV |
| base current (BF and ISE) | -1.7 to -1.1 mV |
| TC of NF | -0.26 to +0.20 mV |
| tap switch | -0.16 to -0.13 mV |
| OTA offset | -0.05 to +0.02 mV (-0.16 to -0.13 mV at slow) |
| bank ratios | +0.02 to +0.03 mV |
| heads without TC (heads given the body's TC) | under 0.01 mV |

## Failures and fixes

- **One deck with both servos.** The first leaf deck held the bank and the amplifier together, with the amplifier servoed on the bank's GP. Its operating point did not converge at any temperature (gmin and source stepping failed, singular matrix at the bank's pin-bias net). The bank and the amplifier now run in separate decks, the second one taking GP from the first.
- **Servo gain.** With 1e10 V/A on the branch current, the first operating point ran away to GP = -2370 V. At 1e9 V/A it converges, with the branch current within 14 pA.
- **Supply slope about the wrong supply.** The first runs applied the offset's supply slope about 1.8 V at every corner. The model then sat 0.14 mV low at fast (err_mv 0.1451) and 0.10 mV high at slow (0.0991). The slope now acts about the corner's own supply.
- **Bank probed in its own leaf.** The first bank bench probed each stack of maycurv_out in place. With the planted fault below, the open stack read zero current and the model followed it, so err_mv was 0.0127 mV at tt with the fault. The bench now uses copies of the stack at the sizes that `tools/gen_out.py` draws, and the model holds which stack feeds which node.
- **Supply slope at 27 C only.** With slopes taken at 27 C alone, the model changed by 0.209 mV from 1.62 to 1.98 V at tt and 100 C, against 0.294 mV on transistors. The slopes are now cubics in temperature, and the model changes by 0.273 mV there (see the note on the model records).

## Planted fault

`tests/faults/curvature_stack_open.patch` relabels the drain of the second curvature stack (MCC2) in the generated maycurv_out from C to C2, so Q3 gets one branch current instead of two. The `[[fault]]` entry rebuilds the netlist and expects row `model` to fail. On a patched copy of the project (`signoff sim signoff/maycurv.toml model --corner C --samples 0 -j 1`), every corner misses:

| Corner | Trimmed code | err_mv | Branch (uA) |
|---|---|---|---|
| tt | 0 | 72.2 | 3.92 |
| slow | 0 | 72.3 | 3.47 |
| fast | 0 | 72.2 | 4.57 |

The stack wired to the wrong summing node would be the more obvious slip, but it takes the circuit out of its working state, so the bench would stop rather than report a figure. In one operating point at tt and 27 C, the stack on A gives VREF = 1.34 V with a branch of 5.45 uA, which scales to about 6.3 uA at fast, over the 6 uA that the current check allows (fast was not simulated). The stack on B gives VREF = 0.388 V, 1.58 uA and 0.14 uA of start-up current at tt.

## Run time

A model run takes 1.4 to 2 minutes of one core, most of it the whole circuit's trim and sweep. Sign-off runs the bench at three corners and the planted fault at three more, about 10 minutes of one core in all.
