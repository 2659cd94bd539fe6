# maycurv datasheet

maycurv is a 0.900 V curvature-compensated bandgap reference for SKY130. It runs from one supply of 1.62 to 1.98 V, drives a 10 pF load and is trimmed at 27 C by a 5-bit code in steps of about 0.3%.

The core works in current mode. An OTA holds two pnp_05v5 branches of 12 and 96 units at the same voltage through a cascoded PMOS mirror, so the branch current is the sum of a PTAT and a CTAT part and is flat to first order. A mirror copy of that current flows through R_OUT and a 32-tap ladder, and VREF is taken at the top of the ladder. The output therefore sits at 0.9 V without the 1.25 V headroom of a voltage-mode bandgap. A third pnp, fed by a flat current, draws a correction current through R3 and R4 that cancels the bow of VBE (the subtracting-current technique). A self-biased current generator feeds the OTA and the cascode gates, and a start-up cell senses the bias and branch currents and injects until they pass a fixed share of their working values.

The pnp array and the core resistors form the only drawn block (312.6 x 359.0 um, common centroid, with dummies). The trim decoder is written in SystemVerilog and placed and routed in sky130_fd_sc_hd cells by the OpenROAD flow. Every other block is a transistor schematic.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| VREF | output | 0.900 V after trim, for a 10 pF load and no DC load |
| PD | input | power-down, active high, pulled up weakly when left open |
| TRIM4..TRIM0 | input | trim code, 16 (10000) is mid-code, pulled weakly to 16 when left open |

PD and TRIM are static CMOS inputs referred to VDD and VSS.

## Electrical characteristics

Every figure in this section is simulated on transistors in ngspice: every analog block as its schematic, the decoder as its routed netlist of sky130_fd_sc_hd cells and the core as its extracted layout (capacitance only). The rows of run M come from the Verilog-A model instead. No figure is measured on silicon. The runs are listed at the end of this datasheet.

The sign-off corners are:

| Corner | Transistors | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.80 V | 27 C |
| slow | ss | high | 1.62 V | 0 C |
| fast | ff | low | 1.98 V | 100 C |

A temperature sweep covers 0 to 100 C at the corner's transistors, resistors and supply. Min and max are taken over the conditions given. Typ is the figure without mismatch at tt, or at the one corner that the conditions name. The limits of the specification are not repeated here.

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| VREF at code 16, untrimmed | tt, 27 C | | 0.8999 | | V | A, P |
| Untrimmed spread, mean shift and 3 sigma | slow, 27 C, 40 seeds | | mean +0.11, 3 sigma 2.50 | 2.61 | % | A |
| Trimmed VREF error against 0.900 V | 27 C, every corner | | | 0.146 | % | A |
| Trimmed VREF error against 0.900 V | slow, 27 C, 40 seeds | | | 0.140 | % | A |
| TC after trim, box method, 0 to 100 C | every corner, no mismatch | 1.81 | 2.43 | 3.24 | ppm/C | A, P |
| TC after trim, box method, 0 to 100 C | 10 seeds at each corner | 0.87 | 9.0 (median) | 32.9 | ppm/C | A, P |
| TC after trim, box method, 0 to 100 C | the four crossings, no mismatch | 0.99 | | 3.41 | ppm/C | H |
| TC at codes 0 and 31, untrimmed | slow and fast | | | 3.99 | ppm/C | A |
| Trim step between adjacent codes | 27 C, every code and corner | 0.2975 | 0.2980 | 0.2985 | % | A, P |
| VREF at code 0 against code 16 | 27 C, every corner | | -4.65 | -4.64 | % | A, P |
| VREF at code 31 against code 16 | 27 C, every corner | 4.56 | 4.56 | | % | A, P |
| Supply current | tt | | 35.8 | | uA | A |
| Power-down current | fast | | | 0.25 | uA | A |
| Power-down current, every pin open | fast | | | 0.26 | uA | A |
| VREF in power-down, every pin open | the four crossings | | | 0.0011 | mV | I |
| PSRR at 1 kHz | 1.62 V, every corner | 59.3 | 61.7 | 61.8 | dB | A, P |
| PSRR at 1 kHz | 1.62 V, the four crossings | 54.3 | | | dB | I |
| PSRR at 100 kHz | 1.62 V, every corner | 33.1 | 33.1 | 34.4 | dB | A, P |
| Phase margin of the OTA loop | every corner, and each at 0 and 100 C | 59.7 | 65.5 | | deg | A, P |
| Phase margin of the OTA loop | ss, R and C low, at 1.98 V and 100 C and at 1.62 V and 0 C | 54.3 | | | deg | A |
| Loop crossover frequency | tt | | 157 | | kHz | P |
| Start-up from a 10 us ramp, settled within 1% | slow, 40 seeds | | 23.2 | 24.8 | us | A, P |
| Start-up from a 10 us ramp, settled within 1% | every corner and crossing | | | 24.5 | us | A |
| Start-up after a 1 us or 1 ms ramp, from the end of the ramp | every corner | | | 14.2 | us | A |
| Release point of the core start-up path, against the working branch current | every corner and crossing | 50.3 | 62.2 (slow) | 70.0 | % | A, P |
| Start-up on release of power-down | every corner and crossing | | | 18.9 | us | A |
| Code of open TRIM pins, PD low | every corner and crossing | 16 | 16 | 16 | | A, I |
| Verilog-A model against the transistors, VREF over 0 to 100 C at the trimmed code | every corner | 0.0091 | 0.0091 | 0.0115 | mV | A (model against the extracted core) |
| VREF change from 1.62 to 1.98 V at the trimmed code | every corner, 0, 27 and 100 C | 0.20 | 0.22 | 0.38 | mV | M (model) |
| Largest distance of any code from the ladder law, 0 to 100 C | every corner | | 0.021 | 0.039 | LSB | M (model) |
| Trim decoder, failed checks of the self-checking bench (767 checks), and unknown outputs of the reset test | RTL and gate netlist in Icarus | | 0 and 0 | | | A |
| Trim decoder, route violations, and worst slack at slow and fast with a 5% derate | routed netlist, 10 ns virtual clock | | 0, 1.045 and 0.352 | | ns | A |

The TC of the mismatch seeds is the one row that misses its limit of 25 ppm/C. Seed 10 gives 32.8 ppm/C at tt, 32.7 at slow and 32.9 at fast, and the other 27 samples lie between 0.87 and 19.0 ppm/C. Three recorded attempts did not close it, and the row stays on the project's pending list. PSRR at 100 kHz is a stretch goal of 35 dB and is also missed (32.7 dB at the crossing ff with resistors and capacitors high, run I).

## Trim

The ladder is geometric, so each code moves VREF by the same ratio:

    VREF(c) = 0.900 V x 1.00298^(c - 16)

at the typical corner. The step next to 0.900 V is then about 0.3% of 0.900 V for every sample, whatever its untrimmed value, and the nearest code lies within 0.15% of 0.900 V. The table gives the design value of each code at tt.

| Code | TRIM4..0 | VREF (V) | Code | TRIM4..0 | VREF (V) |
|---|---|---|---|---|---|
| 0 | 00000 | 0.8582 | 16 | 10000 | 0.9000 |
| 1 | 00001 | 0.8607 | 17 | 10001 | 0.9027 |
| 2 | 00010 | 0.8633 | 18 | 10010 | 0.9054 |
| 3 | 00011 | 0.8659 | 19 | 10011 | 0.9081 |
| 4 | 00100 | 0.8684 | 20 | 10100 | 0.9108 |
| 5 | 00101 | 0.8710 | 21 | 10101 | 0.9135 |
| 6 | 00110 | 0.8736 | 22 | 10110 | 0.9162 |
| 7 | 00111 | 0.8762 | 23 | 10111 | 0.9189 |
| 8 | 01000 | 0.8788 | 24 | 11000 | 0.9217 |
| 9 | 01001 | 0.8814 | 25 | 11001 | 0.9244 |
| 10 | 01010 | 0.8841 | 26 | 11010 | 0.9272 |
| 11 | 01011 | 0.8867 | 27 | 11011 | 0.9299 |
| 12 | 01100 | 0.8894 | 28 | 11100 | 0.9327 |
| 13 | 01101 | 0.8920 | 29 | 11101 | 0.9355 |
| 14 | 01110 | 0.8947 | 30 | 11110 | 0.9383 |
| 15 | 01111 | 0.8973 | 31 | 11111 | 0.9411 |

Each part is trimmed once at 27 C. VREF is read through a buffer or an input of at least 10 GOhm, because its source resistance of about 250 kOhm would otherwise move the reading by more than 0.0025%. The search is:

1. Power up with PD low and code 16, and measure VREF.
2. Predict the code as 16 + round(ln(0.900 V / VREF) / ln(1.00298)), clipped to 0 to 31.
3. Measure that code and its two neighbours.
4. While the code nearest 0.900 V is the lowest or the highest of those measured, measure the next code beyond it.
5. Program the code nearest 0.900 V.

The ladder rises monotonically with the code, so the walk ends on the nearest code of all. The trim scales VREF by a ratio at 27 C, so any slope that mismatch gives a part stays after trim.

## Power-down and start-up

With PD high, or PD left open, the bias, OTA, start-up and output blocks are off and the decoder turns on every tap switch, so VREF is held at VSS through R_OUT. Only the weak pin defaults and leakage then draw current (at most 0.26 uA at fast, run A).

The start-up cell needs no external signal. During the supply ramp a capacitor from VDD kicks the bias loop, and a second one from the inverted PD signal does the same when power-down is released. The core path injects into the summing node while a scaled copy of the branch current is low, and lets go when the branch current has reached 50.3 to 70.0% of its working value (run A). VREF then settles with the output pole of R_OUT and the 10 pF load. From a 10 us ramp at slow, VREF is within 1% of its final value 23.2 us after the ramp starts (runs A and P), and within 24.8 us for every one of the 40 seeds (run A). On release of power-down it settles within 18.9 us at every corner and crossing.

## Behavioural model

`model/maycurv.va` is a Verilog-A model of the whole reference with the IP's pins, for system simulation. `make model` compiles it with OpenVAF, and ngspice loads it as an OSDI device:

    .model maycurv_model maycurv
    nref vdd vss vref pd trim4 trim3 trim2 trim1 trim0 maycurv_model
    .control
    pre_osdi build/model/maycurv.osdi
    .endc

The model computes VREF from the core's equations at the simulator's temperature: each pnp unit by the Gummel-Poon law with the kit's XTI and EG, the PTAT term of Q1 and Q2, the curvature current through R3 and R4 with Q3's real emitter current, res_high_po strips whose heads have no TC, the bank ratios, the OTA offset, the ladder and its tap switch. Its defaults are the fit at tt. The `model` bench fits every parameter from block benches at each corner and writes them to `model_parameters.json` in its run folder. VREF is a current source into R_OUT, so the output sees the source resistance of the real block with its 10 pF load, and PD high holds VREF at VSS. The model holds no start-up, no small-signal supply gain and no supply current of the OTA, bias and start-up cells.

## Application notes

- **Load.** VREF is the output current into R_OUT and the ladder, about 250 kOhm at code 16, so it must see no DC load. A 25 MOhm load already pulls VREF down by 1%. Buffer VREF before any resistive load or switched-capacitor input. The loop and the start-up are shown with 10 pF only. A larger capacitor slows the output pole (R_OUT times the load) in proportion.
- **Supply.** VDD must stay within 1.62 to 1.98 V. Rejection is at least 54 dB at 1 kHz at every corner and crossing, but it falls to about 33 dB near 100 kHz, so ripple between 10 kHz and 1 MHz should be kept off VDD.
- **Pin defaults.** An open PD powers the block down, and open TRIM pins select code 16. The defaults are weak (about 44 nA at tt), so a pin that is meant to stay at its default can be left open, while every other pin must be driven to a static level.
- **Layout of the pins.** VREF is a high-impedance node, so it should be routed short, away from switching nets and with a VSS shield on both sides. VSS of the block should join the quiet ground of the analog section. PD and TRIM carry no current in operation and can be routed on minimum width. Keep the 10 pF load close to the block.

## Plots

Each plot is remade by `make plots` from the run folders of run P. Every curve comes from transistors with the extracted core.

![VREF against temperature after trim at tt, slow and fast, nominal and 10 mismatch seeds](img/maycurv_vref_temperature.png)

*VREF from 0 to 100 C after trim at 27 C, at tt, slow and fast, with the 10 mismatch seeds of the sign-off (run P, bench tc). Seed 10 is the seed that misses 25 ppm/C at every corner.*

![VREF against trim code at tt, 27 C](img/maycurv_vref_code.png)

*VREF at every trim code at tt and 27 C against the design law, and the step from each code to the next (run P, bench codes). The dotted lines mark 0.27% and 0.31%.*

![PSRR against frequency at 1.62 V at tt, slow and fast](img/maycurv_psrr.png)

*Supply rejection from 10 Hz to 10 MHz at 1.62 V, at the process, resistor and temperature of each corner (run P, bench psrr).*

![Start-up from a 10 us supply ramp at slow](img/maycurv_startup.png)

*VDD and VREF during start-up from a 10 us ramp at slow, without mismatch (run P, bench startup). The dotted line marks the time from which VREF stays within 1% of its final value.*

![OTA loop gain and phase at tt](img/maycurv_loop.png)

*Loop gain and phase of the OTA loop at tt, broken at the OTA output with the DC loop closed (run P, bench loop), with the phase margin at the crossover.*

![Layout of the drawn core](img/maycurv_core_layout.png)

*Layout of maycurv_core, the pnp array in its ring of dummies and the resistor rows (`make layout-png`).*

## Runs

| Run | What was run | Netlist |
|---|---|---|
| A | `.ci/run` on a clean clone of commit 220c7fe with an empty HOME, the run of the results table of the README | schematics, extracted core, routed decoder; the model against them |
| H | `signoff sim benches/crossings.toml tc --corner ss_hot,ff_cold,ss_res_low,ff_res_high --samples 0 -j 4`, in the crossings note | schematics, extracted core, decoder as Yosys's netlist |
| I | `signoff sim benches/crossings.toml psrr pins --corner ss_hot,ff_cold,ss_res_low,ff_res_high --samples 0 -j 4` on commit 518d375 | schematics, extracted core, decoder as Yosys's netlist |
| M | `make model-records` on commit a2ef836, in the note on the model records | model fitted at each corner to the leaves' schematics and the extracted core, decoder as Yosys's netlist |
| P | `bash scripts/setup.sh` and `make plots JOBS=7` on a clean clone of commit b33dd67, 878 s: `signoff sim signoff/maycurv.toml BENCH --corner C --samples N -j 7` for tc (tt, slow and fast, 10 seeds), codes (tt), psrr (tt, slow and fast), startup (slow) and loop (tt), then `tools/plots.py` | schematics, extracted core, routed decoder |

Where runs A and P give the same figure, they agree to the digits shown.
