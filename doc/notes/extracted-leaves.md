# Extracted bank, ladder and OTA in the whole circuit

The core, the bank, the ladder and the OTA are drawn, and each passes DRC, LVS and its own row in a configuration of kind analog. Their extracted netlists (capacitance only) replace their schematics in every row of `signoff/maycurv.toml`. The bias generator, the start-up cell and the decoder's cells are still simulated from their netlists. Three things had to change before the extracted blocks could go in.

## Branch-current probe

The benches read the branch current as the drain current of stack A's mirror device. That device is one instance of 20 fingers in the bank's schematic, and 20 devices that the extractor numbers (X11, X24 and so on) in the extracted bank, so a fixed probe name no longer works. `tools/branch_probe.py` finds every pfet of the bank between mid_a and src_a in the netlist that a run simulates and writes their signed sum as an ngspice expression. The decks call it through ngspice's `shell` and `source` it, and the trim and TC benches call it directly. On the schematic the start-up bench at slow gives the same release point as the old probe (61.878%).

Two other probes were measured on the schematic at the same release instants and dropped, because they are different quantities:

| Probe | slow | tt | fast |
|---|---|---|---|
| Mirror device's drain current (kept) | 61.9% | 71.6% | 75.6% |
| Current through stack A's degeneration | 81.7% | 88.5% | 91.2% |
| Current out of stack A's cascode (earlier run) | 47.7% | | |

The degeneration strips also carry the charge that the falling GP couples into src_a through the mirror device's gate, so their current leads the channel current during start-up. The cascode's output lags it by the charge of mid_a.

## Start-up release

The extracted OTA put 70 fF of wire on the start-up detector's node and moved the release point from 72 to 100% at tt. The start-up cell now buffers the OTA's boost line (note on the start-up release with the drawn OTA).

## Planted curvature fault

The fault that feeds Q3 from one bank branch patched the bank's schematic. With the bank extracted that patch no longer reaches the simulation, so it now patches the bank's layout script, which leaves the drain of the second curvature stack's cascode unstrapped. The model row still catches it.

## Convergence and run time

The first runs with the extracted blocks (commit 79e7fe0 with their layout keys added to a copy of the configuration) hit a point at 30 C that fell back to ngspice's 10 us transient operating point and gave VREF 0.840 V. The trim and TC benches now solve such a point again, first from the guess and then from nothing, and stop if it still falls back.

In the whole run of commit b16184e no point fell back to a transient. Three of the 11 temperatures of a TC sweep still fall back to gmin stepping, as they did with the schematics. Every run took about twice as long as with the schematics, and the configuration's run took 43.5 minutes. KLU and a design-value guess for each sample's first point took about a third off again (note on the run time with the drawn blocks).

## Figures at tt

`signoff sim signoff/maycurv.toml` with every bench at tt, `--samples 0 -j 8`, on the tree of commit 315c88d, with the extracted core, bank, ladder and OTA:

| Row | Figure |
|---|---|
| tc | 1.338 ppm/C |
| startup, release | 20.6 us, 71.0% |
| wake | 16.9 us |
| iq | 36.2 uA |
| psrr, psrr_100k | 66.4 dB, 41.3 dB |
| pm (27 C, 0 C and 100 C) | 75.1, 78.0 and 68.7 degrees |
| model | 0.0164 mV |
| tc_gradient_x, tc_gradient_y | 0.0003, 0.0084 ppm/C |
| noise_rms | 263.7 uV (pending) |
