# Core: placement under a linear gradient

The extraction holds capacitance only and the kit draws mismatch per instance, so no TC or trim row can see where a unit is drawn. The `gradient` bench (`tools/gradient_bench.py`) judges the placement of the drawn core instead. It tilts every unit of the extracted core by its own position and measures how far the trimmed TC moves.

## Method

- The layout script writes the centre of every drawn unit into `build/layout/maycurv_core_units.txt`, from the placement itself (see the note on the core layout).
- The bench takes signoff's netlist, in which the core is the extracted layout. Resistor strings are found by walking series runs out to the named nets, as `tools/core_counts.py` does, and each is paired with the drawn string that joins the same two nets. The three parallel strings of R1a (and of R2a) are told apart by the coordinates in their internal net names. Units are tilted along a string from its first net, and pnp units on one emitter in netlist order, since neither series nor parallel order changes the sum.
- The gradient is linear, 0.1% per 100 um about the centre of all drawn units, once along x and once along y. A res_high_po unit takes it on its length, which scales its body (the sheet resistance) and leaves the contact heads alone. A pnp unit takes it on IS, through a source of VT ln(1 + g) in series with its emitter, with VT following the simulated temperature.
- The untilted netlist and the two tilted ones are each trimmed and swept by the tc bench's own functions (`trim` and `sweep` of `tools/trim_bench.py`), and the bench prints the fitted linear slope and the box TC of each. The rows `tc_gradient_x` and `tc_gradient_y` take the size of the shift of the fitted slope, at most 1 ppm/C. The box TC is printed too, but a tilt of a flat curve can hide in it.

The rows run at tt only, because the tilt comes from where each unit is drawn, which no process corner changes.

## Results

| Layout | Run | Slope shift, x | Slope shift, y | Box TC shift, x | Box TC shift, y |
|---|---|---|---|---|---|
| centred (this layout) | A | +0.003 ppm/C | +0.003 ppm/C | 0.000 ppm/C | -0.005 ppm/C |
| R0 in the bottom row (planted fault) | B | -1.50 ppm/C | +4.92 ppm/C | +0.96 ppm/C | +3.23 ppm/C |

- Run A: `signoff sim signoff/maycurv.toml gradient --corner tt --samples 0 --out build/signoff/core-gradient2`, extracted core.
- Run B: the same command in a copy of the repository with `tests/faults/core_r0_one_row.patch` applied and `make layout` run, extracted core.

In the fault R0's 18 units move into the bottom resistor row, 334 um below the centre, and the R1b and R2b units there take R0's places, which moves R1b's centroid 27 um up. A gradient along y then tilts R1/R0 by about 0.36%, and R1/R0 sets the PTAT weight.

Both rows are met on this layout and both are missed by the fault, so `signoff/maycurv.toml` plants it with `fails` on tc_gradient_y. The untilted slope is -0.34 ppm/C and the box TC 1.12 ppm/C in both runs, at trim code 8, and no tilt moved the trim code.

The box TC moved less than the slope in the fault along y (3.2 against 4.9 ppm/C), and along x it moved the other way (+0.96 against -1.50), because the tilt adds to a bowed curve whose box value depends on where the tilt leaves its ends. The rows therefore hold the slope.

## Run time

The bench trims and sweeps three netlists, each about as long as one tc run (52 s at tt when run alone). Run A took 8.3 minutes and run B 6.9 minutes, each with another of our runs and other runs on the machine.

In the whole sign-off run this was the longest run: in the clean-clone CI run of commit b01ed40 it took 521 s at tt in the spec stage, and the planted fault, which reruns it on the redrawn core, took 687 s, so the whole run of both configurations took about 37 minutes against an aim of 30.

Cause. Each pnp unit's source was a behavioural source of its own, `V=VT(temper)*ln(1 + g)`. With 312 of them, the Newton step from the code-16 guess (the `.nodeset` of the tc bench) failed at every other operating point, and each fell back to gmin stepping: in `signoff sim signoff/maycurv.toml gradient --corner tt` the three codes around the trim took 6 s on the untilted netlist and 53 s on each tilted one, and the sweep of 11 temperatures 44 s against 151 s. The same deck with fixed sources of the 27 C value converged from the guess in 6 s, so the behavioural sources, not the tilt, were the cause.

Fix. One behavioural source gives VT at the simulated temperature on an internal net of the core, and each unit's source is a linear controlled source of it with gain ln(1 + g), the same voltage at every temperature. On the deck of the three codes around the trim (tilt along x, tt) it gave the same VREF as the behavioural sources within 1e-8 V in 6.9 s, against 56 s, without gmin stepping. Holding each unit's source at a fixed value and altering all 312 of them at every temperature also worked, but the sweep fell into gmin stepping again (34 s).

The same command after the fix took 3 minutes 34 seconds against 8 minutes 20 seconds before, with nothing else of ours on the machine; the trim code stayed 16 and the shifts stayed at the numerical floor (0.0002 ppm/C along x and along y, against 0.0002 and 0.0004 before). The rows of the 1 ms ramp and of the gradient now stand first among the project's rows in `signoff/maycurv.toml`, so that sign-off starts those two runs early rather than last.

## Bank, ladder and OTA

The bench also tilts the drawn bank, ladder and OTA by the unit tables that their layout scripts write. A MOS unit takes a threshold shift of 0.1 mV per 100 um, as a source in series with its gate (a larger threshold lowers an nfet's gate and raises a pfet's), and a resistor strip takes 0.1% per 100 um on its length. No top level places the blocks, so each is tilted about the centre of its own units. Every netlist line of a device takes the mean shift of that device's drawn fingers, and every strip of a series run the mean tilt of the run's drawn strips. For a linear gradient and shifts this small that is the same, to first order, as a shift of each unit by its own position, and it lets the same code serve a schematic (one line a device, named inner nets) and an extraction (one line a finger, inner nets of a run unnamed). A drawn unit that no netlist line matches stops the bench.

The whole-circuit rows simulate the schematics of these three blocks (note on the extracted bank, ladder and OTA), so the bench tilts 62 lines of the bank (the five mirror devices, the cascodes, the clamps and the 50 strips), 134 of the ladder (103 fixed units and 31 steps) and 12 of the OTA (the pair, the fold mirror and its eight strips). On the extracted netlists of a tt run with all four blocks extracted it matched 162, 134 and 132 lines, one a finger or strip, but no TC was run on them.

In the clean-clone CI run of commit 1f1e0ca the shifts are 0.0006 ppm/C along x and 0.008 ppm/C along y, against 0.0002 ppm/C for the core alone. The planted R0 fault still gives 4.98 ppm/C along y.

With the core, the bank, the ladder and the OTA extracted into every row and the sense copy drawn in the bank, the whole sign-off run of commit 8cdb86e gives 0.0004 ppm/C along x and 0.0082 ppm/C along y, and the planted R0 fault 4.975 ppm/C along y. The tilt then goes onto the extracted devices and strips of each block.
