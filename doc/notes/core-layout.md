# Core layout

The drawn core is written by `layout/maycurv_core.tcl`, which `make layout` runs in Magic. The script places the kit's gencells (the pnp_05v5_W3p40L3p40 unit as one arrayed instance and one res_high_po_2p85 gencell a resistor row) and draws only the wires, taps and labels between them. The GDS goes to `build/layout/maycurv_core.gds`. The unit counts are the variables at the top of the script, and the same counts sit in the instance names of the schematic, because xschem takes no variable in a vector width.

| Device | Units | Schematic instances | Script variables |
|---|---|---|---|
| Q1, Q3 | 12 each | `Q1[11:0]`, `Q3[11:0]` | `q1_units`, `q3_units` |
| Q2 | 96 | `Q2[95:0]` | `q2_units` |
| R0 (B to e2) | 12 | `R0[11:0]` | `r0_units` |
| R1a (A to TA), R2a (B to TB) | three parallel strings of 42 each | `R1A_S1[41:0]` to `R1A_S3[41:0]`, `R2A_S1[41:0]` to `R2A_S3[41:0]` | `r1a_strings`, `r1a_units` (units a string) |
| R1b (TA to VSS), R2b (TB to VSS) | 122 each | `R1B[121:0]`, `R2B[121:0]` | `r1b_units` |
| R3 (A to C), R4 (B to C) | 27 each | `R3[26:0]`, `R4[26:0]` | `r3_units` |

Every unit is res_high_po_2p85 with L = 18.2 um, or the pnp_05v5_W3p40L3p40 unit.

![maycurv_core layout](../img/maycurv_core_layout.png)

`make layout-png` draws the picture above from the GDS.

## Floorplan

The block is 312.6 um wide and 359.0 um tall (112200 um²).

- The pnp array sits at the top left, inside its own substrate ring.
- Seven resistor rows sit below it, each one gencell with its own guard ring.
- Seven metal3 lanes run down the left side (A, B, C, e2, TA, TB, VSS). Every port is labelled on its lane at the top edge, and e2 is labelled there as well so that a bench can probe it in the extracted netlist.
- Links that carry a resistor chain from one row to the next run on short metal3 lanes at the row ends.

Each resistor head has a metal1 stub out to a metal2 track of its own above or below the row. A track either joins two units of one chain (a jump), runs to the lane of a named net, or runs to a link lane.

## PNP array

The 120 active units form 12 columns by 10 rows, with a ring of 48 dummies around them (14 by 12 cells at the 6.44 um pitch). Cells are taken in point-symmetric pairs, nearest the centre first. Q1 takes the pairs on one colour of a checkerboard and Q3 those on the other, so both sit in a diamond at the centre with Q2 around them, and all three share the array's centroid.

| Row | Cells (1 = Q1, 2 = Q2, 3 = Q3) |
|---|---|
| 9 | 2 2 2 2 2 2 2 2 2 2 2 2 |
| 8 | 2 2 2 2 2 2 2 2 2 2 2 2 |
| 7 | 2 2 2 2 2 1 3 2 2 2 2 2 |
| 6 | 2 2 2 2 1 3 1 3 2 2 2 2 |
| 5 | 2 2 2 1 3 1 3 1 3 2 2 2 |
| 4 | 2 2 2 3 1 3 1 3 1 2 2 2 |
| 3 | 2 2 2 2 3 1 3 1 2 2 2 2 |
| 2 | 2 2 2 2 2 3 1 2 2 2 2 2 |
| 1 | 2 2 2 2 2 2 2 2 2 2 2 2 |
| 0 | 2 2 2 2 2 2 2 2 2 2 2 2 |

Neighbouring units share their collector ring, which is the substrate tap. A local-interconnect strap joins base and collector in every unit, and a second strap joins emitter and base in every dummy, so a dummy is shorted and drops out of LVS. Each row carries up to three metal2 tracks over the emitter pads (A, C, e2), and each unit drops one via onto the track of its net.

## Resistor rows

Each divider is wired as one chain of units in order, given as segments between two nets. R1 runs through R1a's three strings (A to TA each) and then R1b (TA to VSS), 248 units in all, and R2 does the same between B, TB and VSS. The strings meet only on the lanes of A and TA (B and TB), and every string end has its own stub.

R1 and R2 are one interleaved sequence, 1 2 1 2 and so on, split over six rows of 83, 83, 83, 83, 83 and 81 units. The two tap dividers are therefore side by side strip by strip over the whole area. R1a and R2a fill the first three rows and one strip of the fourth, and R1b and R2b the rest. R0, R3 and R4 (66 units) share the seventh row, spread by the same interleaving (3 4 0 3 4 3 4 0 ...). Each row has one dummy strip at each end, with both heads tied to VSS. Rows alternate direction, so a chain leaves one row and enters the next at the same side. `make layout` prints every row's order in `build/layout/magic.log`.

`row_strips` (84) caps the units a row. The script splits each group into the fewest rows under that cap, of near equal length, so R0, R3 and R4 fit in one row, and the block comes out close to square.

## Changing the counts

- In the script, set the variables in its first section. A new number of strings needs nothing else.
- In the schematic, set each instance's width to the units less one (`R1B[121:0]`) and its two bus labels to the units less two (`TA,r1b[120:0]` and `r1b[120:0],VSS`). For a new number of strings, copy or delete a string instance of R1a and of R2a together with its labels and VSS pin, and give it its own net name (`r1a_s4`).
- Run `make layout`, `make netlist` and the `signoff run` below, then `tools/core_counts.py` on both netlists.

LVS does not catch a count that is off. It merges series resistors and does not compare their bodies, so a schematic with R1b one unit short still matched the layout. `tools/core_counts.py NETLIST` walks every series run out to the named nets and prints each run's ends, its units and how many such runs there are, and the pnp units on each emitter net. Both tables must match the counts above.

## Results

All layout figures come from `signoff run signoff/maycurv_core.toml -j 2 --out build/signoff/layout2-core` on the GDS from `make layout`.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck (one thread) | no violation |
| DRC, Magic's full rules | no errors |
| LVS, Magic and netgen | 682 devices and 6 ports match |
| Wiring capacitance | 2949 fF in all |
| Area | 112198 um² |

`tools/core_counts.py` on the extracted netlist (`build/signoff/layout2-core/netlists/maycurv_core.spice`) and on the schematic's (`build/xschem/maycurv_core.spice`) gives the same runs: three of 42 units from A to TA and three from B to TB, one of 122 from TA and one from TB to VSS, 12 from B to e2, and 27 from A to C and from B to C. The extracted netlist adds the 14 shorted resistor dummies (VSS to VSS) and the 48 shorted pnp dummies. Its pnp emitters are 12 on A, 96 on e2 and 12 on C.

The analog configuration holds one row, VBE1 − VBE2 at the emitters of Q1 and Q2 (`benches/core_dvbe.sp`, 3.5 uA into A and B and 7 uA into C, 27 C). At equal emitter currents the figure is VT ln 8, 53.8 mV. The bench forces equal branch currents, not equal emitter currents, and the resistor share of each branch moves with the corner, so the ratio of the emitter currents moves the figure by a few mV. The limits of 49 to 58.5 mV hold an emitter current ratio of 0.83 to 1.2.

| Corner | dvbe_mv, extracted | dvbe_mv, schematic | Emitter current ratio |
|---|---|---|---|
| tt | 53.95 | 53.95 | 1.007 |
| slow | 55.55 | 55.55 | 1.071 |
| fast | 51.61 | 51.61 | 0.920 |

The schematic figures come from `signoff sim signoff/maycurv_core.toml core_dvbe --corner tt,slow,fast --schematic -j 2 --out build/signoff/layout2-core-sch`. The extraction holds capacitance only, so the DC figures agree. Mismatch was not simulated. The new R1 and R3 moved the figures by 0.3 to 0.6 mV from the first layout (53.63, 55.42 and 51.03 mV), well inside the limits.

The row's physics is unchanged, so we kept its limits and checked that they still catch a wrong array ratio. The schematic netlist was copied with Q2 at 72 and at 120 units (ratios 6 and 10) and run by the same command on a copy of the configuration in `build/`:

| Q2 units | tt | slow | fast | Row |
|---|---|---|---|---|
| 72 | 47.56 | 49.01 | 45.43 | missed at tt and fast |
| 120 | 58.94 | 60.65 | 56.45 | missed at tt and slow |

Both are caught, since the row takes its worst corner.

The script was also run once with R0 = 13, four strings of 40 units for R1a and R2a, R1b = R2b = 118 and R3 = R4 = 26 units, with a copy of the schematic changed to match. The same `signoff run` on a copy of the configuration passed DRC, LVS and the row, and `tools/core_counts.py` found those counts in the extracted netlist. An even number of strings therefore needs no change in the script.

## Failures met

The present counts passed DRC, LVS and the row at the first run. The failures below were met on the first layout.

- **Vector widths in xschem.** A `tcleval()` in an instance name or a bus label is not expanded when netlisting, and the device came out as the default `R1`. The counts are therefore written in the instance names.
- **No resistor dummies from the gencell.** The res_high_po gencell ignores its `dummy` parameter and draws only `nx` strips. Each row is drawn with two strips more than its units, and the end strips are wired as shorted dummies.
- **Guard ring drawn through the array.** The selection box of an arrayed instance is its first element only, so the first ring enclosed one unit and cut across the array. LVS found 21 pnp groups against 3, with 18 emitters floating. The array's extent is now computed from the pitch.
- **Stale cells.** A second run in the same folder loaded the saved `.mag` of the first and stopped with a Tcl error. The script no longer saves `.mag` files, and `make layout` clears the folder first.
