# Core layout

The drawn core is written by `layout/maycurv_core.tcl`, which `make layout` runs in Magic. The script places the kit's gencells (the pnp_05v5_W3p40L3p40 unit as one arrayed instance and one res_high_po_2p85 gencell a resistor row) and draws only the wires, taps and labels between them. The GDS goes to `build/layout/maycurv_core.gds`. The unit counts are the variables at the top of the script, and the same counts sit in the instance names of the schematic, because xschem takes no variable in a vector width.

| Device | Units | Schematic instances | Script variables |
|---|---|---|---|
| Q1, Q3 | 12 each | `Q1[11:0]`, `Q3[11:0]` | `q1_units`, `q3_units` |
| Q2 | 288 | `Q2[287:0]` | `q2_units` |
| R0 (B to e2) | 18 | `R0[17:0]` | `r0_units` |
| R1a (A to TA), R2a (B to TB) | three parallel strings of 42 each | `R1A_S1[41:0]` to `R1A_S3[41:0]`, `R2A_S1[41:0]` to `R2A_S3[41:0]` | `r1a_strings`, `r1a_units` (units a string) |
| R1b (TA to VSS), R2b (TB to VSS) | 120 each | `R1B[119:0]`, `R2B[119:0]` | `r1b_units` |
| R3 (A to C), R4 (B to C) | 28 each | `R3[27:0]`, `R4[27:0]` | `r3_units` |

Every unit is res_high_po_2p85 with L = 18.2 um, or the pnp_05v5_W3p40L3p40 unit.

![maycurv_core layout](../img/maycurv_core_layout.png)

`make layout-png` draws the picture above from the GDS.

## Floorplan

The block is 311.0 um wide and 596.7 um tall (185600 um²). The whole core is point-symmetric about one centre, the centre of the pnp array.

- Eight resistor rows, each one gencell with its own guard ring, four above the array and four below it.
- The pnp array sits between the two halves, centred on the rows, inside its own substrate ring.
- Seven metal3 lanes run down the left side (A, B, C, e2, TA, TB, VSS). Every port is labelled on its lane at the top edge, and e2 is labelled there as well so that a bench can probe it in the extracted netlist.
- Links that carry a string from one row to another run on metal3 lanes at the row ends (33 links).

Each resistor head has a metal1 stub out to a metal2 track of its own above or below the row. A track either joins two units of one string (a jump), runs to the lane of a named net, or runs to a link lane. A row and its mirror get the same track space, so they sit at the same distance from the array.

## PNP array

The 312 active units form 18 columns by 18 rows, with a ring of dummies around them (20 by 20 cells at the 6.44 um pitch, 88 dummies with the 12 spare corner cells). Cells are taken in point-symmetric pairs, nearest the centre first. Q1 takes the pairs on one colour of a checkerboard and Q3 those on the other, so both sit in a diamond at the centre with Q2 around them, and all three share the array's centroid. `make layout` prints the pattern in `build/layout/maycurv_core/magic.log`.

Neighbouring units share their collector ring, which is the substrate tap. A local-interconnect strap joins base and collector in every unit, and a second strap joins emitter and base in every dummy, so a dummy is shorted and drops out of LVS. Each row carries up to three metal2 tracks over the emitter pads (A, C, e2), and each unit drops one via onto the track of its net.

## Resistor rows

Every string is wired as a chain of its own between its two nets: the three strings of R1a and of R2a, R1b, R2b, R0, R3 and R4. The upper half of the rows holds half of every string, and the lower half repeats the upper rows in reverse order. Rows alternate direction, so each unit has a twin mirrored through the centre of the array, and the centroid of every string is that centre.

Each string is centred on its own, not only R1 as a whole. R1a is three strings in parallel, so its 126 units carry only 14 units of R1's ohms, and a gradient across R1 weighs each unit of R1b nine times as much as a unit of R1a. With R1a above R1b in the old rows, the ohm-weighted centroid of R1 sat near R1b's, far from R0.

The upper half is filled in three groups, each interleaved by count so that every label is spread along its rows:

| Rows (upper half, mirrored below) | Contents |
|---|---|
| 0 and 1 | R1b and R2b, strip by strip |
| 1 and 2 | R0, R3 and R4 |
| 2 and 3 | the six strings of R1a and R2a, R1 and R2 alternating |

R1 and R2 alternate strip by strip in every group, so the two tap dividers stay side by side. Each row has one dummy strip at each end, with both heads tied to VSS, and rows 3 and 4 end in one more dummy each to fill them. An odd count of any string leaves one unit over; two such units take a cell next to the centre and its mirror, and with a single one its mirror is a dummy. `make layout` prints every row's order in `build/layout/maycurv_core/magic.log` (a and b for the strings of R1a and R2a, 1 and 2 for R1b and R2b, 0, 3 and 4 for R0, R3 and R4, d for a dummy).

## Unit table

`make layout` also writes `build/layout/maycurv_core_units.txt`, one line a drawn unit: its string or device, its index (along the string from its first net, or the pnp unit's count), the string's two nets or the pnp's emitter net, and the centre of the unit in um, taken from the placement itself. The gradient testbench reads it. Centroids from the table, against the centre of all units:

| Units | Centroid offset |
|---|---|
| every resistor string | x 0.0 um, y +0.3 um |
| Q1, Q2 and Q3 | x 0.0 um, y -0.6 um |

The rows are mirrored exactly about y = -299.31 um, and the centre of the array's units sits 0.92 um below that line, inside the gap that the script leaves between rows 3 and 4.

## Changing the counts

- In the script, set the variables in its first section. A new number of strings, an odd count or a new number of rows (`resistor_rows`, even) needs nothing else.
- In the schematic, set each instance's width to the units less one (`R1B[119:0]`) and its two bus labels to the units less two (`TA,r1b[118:0]` and `r1b[118:0],VSS`). For a new number of strings, copy or delete a string instance of R1a and of R2a together with its labels and VSS pin, and give it its own net name (`r1a_s4`).
- Run `make layout`, `make netlist` and the `signoff run` below, then `make counts`.

LVS does not catch a count that is off. It merges series resistors and does not compare their bodies, so a schematic with R1b one unit short still matched the layout. `tools/core_counts.py NETLIST` walks every series run out to the named nets and prints each run's ends, its units and how many such runs there are, and the pnp units on each emitter net. `make counts` compares the two tables.

## Results

All layout figures come from `signoff run signoff/maycurv_core.toml -j 1 --out build/signoff/core-layout3` on the GDS from `make layout`.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck (one thread) | no violation |
| DRC, Magic's full rules | no errors |
| LVS, Magic and netgen | match |
| Planted fault, one Q2 unit on Q1 | caught by LVS |
| Area | 185560 um² |

`make counts` gives the same runs on the extracted netlist and on the schematic's: three of 42 units from A to TA and three from B to TB, one of 120 from TA and one from TB to VSS, 18 from B to e2, and 28 from A to C and from B to C. Its pnp emitters are 12 on A, 288 on e2 and 12 on C. The extracted netlist holds 984 devices: the 878 units, 88 shorted pnp dummies and 18 shorted resistor dummies.

The analog configuration holds one row, VBE1 − VBE2 at the emitters of Q1 and Q2 (`benches/core_dvbe.sp`, 3.5 uA into A and B and 7 uA into C, 27 C). At equal emitter currents the figure is VT ln 24, 82.2 mV. The bench forces equal branch currents, not equal emitter currents, and the resistor share of each branch moves with the corner, so the ratio r of the emitter currents moves the figure by VT ln r. The limits of 74.9 to 89.4 mV keep the width of the N = 8 window (49 to 58.5 mV) relative to VT ln N.

| Corner | dvbe_mv, extracted | Emitter current ratio |
|---|---|---|
| tt | 82.30 | 1.005 |
| slow | 84.47 | 1.094 |
| fast | 79.16 | 0.890 |

The planted fault `tests/faults/core_q2_unit_on_q1.patch` moves the emitter via of the Q2 unit in row 2, column 0 onto Q1's track. Row 0, column 0 of the larger array is a spare corner dummy, which has no emitter via.

## The first layout (N = 8)

The first layout interleaved R1 and R2 as one sequence over six rows of 83 units and put R0, R3 and R4 together in a seventh row, below them, with the pnp array of 120 units (12 by 10, 48 dummies) at the top left. It was 312.6 um by 359.0 um. R0's centroid sat about 130 um from that of R1, which a sheet gradient of 0.1% per 100 um turns into a tilt of about 1.6 ppm/C. The planted fault `tests/faults/core_r0_one_row.patch` puts R0 back into one row, and the gradient testbench catches it (see the note on the gradient testbench).

Its figures, from `signoff run signoff/maycurv_core.toml -j 2 --out build/signoff/layout2-core`: DRC clean, LVS 682 devices and 6 ports matched, dvbe 53.95, 55.55 and 51.61 mV at tt, slow and fast. With Q2 at 72 and at 120 units (ratios 6 and 10) a copy of the schematic missed the row at two corners each.

## Failures met

The present counts passed DRC, LVS and the row at the first run. The failures below were met on the first layout.

- **Vector widths in xschem.** A `tcleval()` in an instance name or a bus label is not expanded when netlisting, and the device came out as the default `R1`. The counts are therefore written in the instance names.
- **No resistor dummies from the gencell.** The res_high_po gencell ignores its `dummy` parameter and draws only `nx` strips. Each row is drawn with two strips more than its units, and the end strips are wired as shorted dummies.
- **Guard ring drawn through the array.** The selection box of an arrayed instance is its first element only, so the first ring enclosed one unit and cut across the array. LVS found 21 pnp groups against 3, with 18 emitters floating. The array's extent is now computed from the pitch.
- **Stale cells.** A second run in the same folder loaded the saved `.mag` of the first and stopped with a Tcl error. The script no longer saves `.mag` files, and `make layout` clears the folder first.
