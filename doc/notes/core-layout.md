# Core layout

The drawn core is written by `layout/maycurv_core.tcl`, which `make layout` runs in Magic. The script places the kit's gencells (the pnp_05v5_W3p40L3p40 unit as one arrayed instance and one res_high_po_2p85 gencell a resistor row) and draws only the wires, taps and labels between them. The GDS goes to `build/layout/maycurv_core.gds`. The unit counts are the variables at the top of the script, and the same counts sit in the instance names of the schematic (`Q1[11:0]`, `Q2[95:0]`, `Q3[11:0]`, `R0[11:0]`, `R1A[15:0]`, `R1B[110:0]`, `R2A[15:0]`, `R2B[110:0]`, `R3[22:0]`, `R4[22:0]`), because xschem takes no variable in a vector width.

![maycurv_core layout](../img/maycurv_core_layout.png)

`make layout-png` draws the picture above from the GDS.

## Floorplan

The block is 244.5 um wide and 276.6 um tall (67630 um²).

- The pnp array sits at the top left, inside its own substrate ring.
- Five resistor rows sit below it, each one gencell with its own guard ring.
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

R1 (R1a and R1b, 127 units) and R2 (127 units) are one interleaved sequence, 1 2 1 2 and so on, split over four rows of 64, 64, 64 and 62 units. The two tap dividers are therefore side by side strip by strip over the whole area. R0, R3 and R4 share the fifth row, spread by the same interleaving (3 4 0 3 4 3 4 0 ...). Each row has one dummy strip at each end, with both heads tied to VSS. Rows alternate direction, so a chain leaves one row and enters the next at the same side. The taps TA and TB are taken from the head between units 16 and 17 of their chains.

## Results

All figures come from `signoff run signoff/maycurv_core.toml -j 2 --out build/signoff/layout-core` on the GDS from `make layout`.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck (one thread) | no violation |
| DRC, Magic's full rules | no errors |
| LVS, Magic and netgen | 432 devices and 6 ports match |
| Wiring capacitance | 1686 fF in all |

The analog configuration holds one row, VBE1 − VBE2 at the emitters of Q1 and Q2 (`benches/core_dvbe.sp`, 3.5 uA into A and B and 7 uA into C, 27 C). At equal emitter currents the figure is VT ln 8, 53.8 mV. The bench forces equal branch currents, not equal emitter currents, and the resistor share of each branch moves with the corner, so the ratio of the emitter currents moves the figure by a few mV. The limits of 49 to 58.5 mV hold an emitter current ratio of 0.83 to 1.2 and catch an array ratio of 6 or 10.

| Corner | dvbe_mv, extracted | dvbe_mv, schematic |
|---|---|---|
| tt | 53.63 | 53.63 |
| slow | 55.42 | 55.42 |
| fast | 51.03 | 51.03 |

The schematic figures come from `signoff sim signoff/maycurv_core.toml core_dvbe --corner CORNER --schematic`. The extraction holds capacitance only, so the DC figures agree. Mismatch was not simulated.

The script was also run once with R0 = 13, R1a = R2a = 21, R1b = R2b = 104 and R3 = R4 = 26 units, with the schematic's instance names and bus labels changed to match, and the same `signoff run` passed DRC, LVS and the row. New counts therefore need only the variables at the top of the script and the widths in the schematic.

## Failures met

- **Vector widths in xschem.** A `tcleval()` in an instance name or a bus label is not expanded when netlisting, and the device came out as the default `R1`. The counts are therefore written in the instance names.
- **No resistor dummies from the gencell.** The res_high_po gencell ignores its `dummy` parameter and draws only `nx` strips. Each row is drawn with two strips more than its units, and the end strips are wired as shorted dummies.
- **Guard ring drawn through the array.** The selection box of an arrayed instance is its first element only, so the first ring enclosed one unit and cut across the array. LVS found 21 pnp groups against 3, with 18 emitters floating. The array's extent is now computed from the pitch.
- **Stale cells.** A second run in the same folder loaded the saved `.mag` of the first and stopped with a Tcl error. The script no longer saves `.mag` files, and `make layout` clears the folder first.
