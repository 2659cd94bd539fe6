# Output ladder layout

`maycurv_ladder` holds R_OUT with its trim ladder, the 32 tap switches, the power-down inverters and the weak pin defaults. The mirror bank that feeds VREF is a leaf of its own. `tools/gen_out.py` writes the schematic, and `layout/maycurv_ladder.tcl` draws the layout, which `make layout` runs in Magic with the core's script. The script places the kit's gencells only (res_high_po_2p85, res_high_po_5p73, nfet_01v8 and pfet_01v8) and draws the wires, taps, rings and labels between them. It reads every strip length from the generated schematic, so the two cannot drift apart.

![maycurv_ladder layout](../img/maycurv_ladder_layout.png)

`make layout-png` draws the picture above from the GDS.

## Ports

| Pin | Function | Label |
|---|---|---|
| VDD, VSS | supplies; VSS also ties the substrate through the p-tap ring of the corner | metal3 track |
| VREF | top of R_OUT | metal1, above the first fixed row |
| PD | power-down input, pulled up | metal3 track |
| PDB, PDI | inverted and buffered power-down | metal3 track |
| TRIM4 to TRIM0 | trim pins with their defaults (TRIM4 pulled up, the others down) | metal3 track |
| SEL0 to SEL31 | gates of the tap switches, from the decoder | metal1, gate loop of each switch |

The port order is that of the schematic. The inner nets of the schematic that benches probe (`RFIX_k`, `TAPk`, `mpull_*`, `pull_bias`) carry labels as well. LVS merges the series units of a string, so without labels the inner nodes of the fixed part would keep only positional names in the extracted netlist.

## Floorplan

The block is 199.4 um wide and 321.4 um tall (64131 um² by sign-off's figure). From top to bottom:

- Six rows of the fixed part, each one res_high_po_2p85 gencell of 19 strips (L = 18.2 um) in its own guard ring, 17 units with a dummy at each end.
- The tail strip (L = 24.56 um) as a row of three strips, the middle one active.
- The ladder: row A, then row B, each step one res_high_po_5p73 strip in its own ring at an 8.03 um pitch, with a dummy of its neighbour's length at each row end.
- Four bands of tap switches (above row A, two between the rows, below row B), each on a metal2 VSS rail.
- A channel of eleven metal3 tracks (VSS, VDD, PD, PDB, PDI, TRIM4 to TRIM0, pull_bias).
- The corner with the PMOS in one n-well inside an n-tap ring, and the NMOS inside a p-tap ring.

The fixed string runs back and forth. Each unit is entered at one head and left at the other, and neighbours are joined by a metal1 bar across their heads. Rows of an odd count end in the column where the next row begins, so a row's last unit reaches the next row's first through the gap between the rings on metal1 alone. The fixed part needs no via.

| Row | Contents | Direction |
|---|---|---|
| fixed 0 to 5 | RFIX_1 to RFIX_102, 17 a row | even rows left to right, odd rows right to left |
| tail | RFIX_103 between two dummies | under the last unit of row 5 |
| ladder A | RSTEP1 to RSTEP15 | left to right, step 1 under the tail |
| ladder B | RSTEP16 to RSTEP31 | right to left, step 16 under step 15 |

Every tap is a metal1 bar between the heads of two adjacent steps, or, for TAP0 and TAP15, the metal1 link between rows. Each switch (nfet 24/0.15, four fingers of 6 um, in its own ring) sits in the band next to its tap. Its two drain strips go to the tap on metal2, its three source strips to the band's VSS rail, and its gate pads, which the gencell puts alternately at the top and the bottom, are joined by a metal1 loop that carries the SEL label. The rails end on a metal3 spine at the right, which runs down to the VSS track.

Each pull stack is a column of 0.42/16 devices joined end to end on metal1, alternately at the right and the left, with its last device reaching the ring. The three 15-device pull-up columns (PD, TRIM4, the bias branch) and the two inverter PMOS share the n-well, with an n-tap bar beside every column (see the note on the latch-up taps). The diode stack, the four pull-down stacks and the two inverter NMOS sit in the p-tap ring. Every terminal rises on metal2 to its net's track.

The dummies are shorted strips, each tied to the upper head of its neighbour (see the note on floating dummies). LVS drops them, and the extracted netlist has no floating net.

## Unit table

`make layout` writes `build/layout/maycurv_ladder_units.txt`, one line a drawn resistor unit: its label (RFIX or RSTEP), its index (along the fixed string, or the step number), its own two nets as in the schematic, and its centre in um, taken from the placement itself. The gradient testbench can read it as it reads the core's table.

| Units | Count | Centroid (um) |
|---|---|---|
| fixed part with the tail | 103 | x 34.4, y -79.4 |
| ladder steps | 31 | x 62.2, y -230.7 |

## Schematic

The schematic is today's output leaf without the mirror bank, its degeneration strips, the GP and VCP clamps and the estimated wire loads. Every device line that it keeps is the same as before, name and nets included. `benches/blocks/ladder_resistance.sp` holds VREF at 0.9 V with one select high and reads the resistance to VSS (tt, 27 C, schematic, `ngspice -b ladder_resistance.sp` from `benches/blocks`). The former output leaf, with the bank off, was run in a copy of the same deck.

| Code | maycurv_ladder | Former output leaf |
|---|---|---|
| 0 | 229.03190 kOhm | 229.03196 kOhm |
| 16 | 240.19958 kOhm | 240.19963 kOhm |
| 31 | 251.16307 kOhm | 251.16313 kOhm |

The 0.2 ppm between them is the leakage of the bank's output cascode on VREF.

## Results

The figures come from `signoff run signoff/maycurv_ladder.toml` on the GDS from `make layout`, with the extracted netlist.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS, Magic and netgen | match |
| Planted fault, step 16 shorted by metal1 (`tests/faults/ladder_step16_shorted.patch`) | caught by LVS |
| `make counts`, runs between VREF and the taps | 103 units from VREF to TAP0 and one step between each pair of taps, equal in layout and schematic |

The analog configuration holds the step on either side of mid-code (`benches/ladder_step.sp`). The bench forces 3.75 uA, the branch current at code 16, into VREF and reads VREF at codes 15, 16 and 17, each with its one select high. The window is that of the whole reference's smallest and largest step.

| Corner | Step 15 to 16 | Step 16 to 17 | VREF at code 16 |
|---|---|---|---|
| tt | 0.2980% | 0.2979% | 0.9007 V |
| slow (res high, 1.62 V) | 0.2986% | 0.2978% | 1.0210 V |
| fast (res low, 1.98 V) | 0.2976% | 0.2977% | 0.7717 V |

All three at 27 C. On the schematic (`signoff sim signoff/maycurv_ladder.toml ladder_step --corner tt --schematic`) the tt steps are 0.2979% and 0.2980%.

LVS compares neither resistor bodies nor a count inside a merged string, so `tools/ladder_counts.py` walks each series run between VREF and the taps and prints its units and drawn length. `make counts` compares the tables of the extracted and the schematic netlists, as it does for the core.
