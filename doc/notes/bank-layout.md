# Mirror bank layout

The mirror bank is its own leaf, `maycurv_bank`, drawn by hand in `xschem/maycurv_bank.sch` and laid out by `layout/maycurv_bank.tcl`, which `make layout` runs in Magic next to the core's script. The script places the kit's gencells only (each main finger as one `sky130::sky130_fd_pr__pfet_01v8` of 7.8/12.2, the cascodes and clamps as the same gencell at their own sizes, all strips as one `sky130::sky130_fd_pr__res_high_po_2p85` row) and draws the wires, the well ring, the well taps and the labels. The GDS goes to `build/layout/maycurv_bank.gds` and the Magic log to `build/layout/maycurv_bank/magic.log`.

| Device | Schematic | Drawn as |
|---|---|---|
| MA, MB, MC1, MC2, MOUT | pfet_01v8 156/12.2, nf = 20, gate GP, drain `mid_x`, source `src_x` | 20 fingers of 7.8/12.2 each, in the finger array |
| RA, RB, RC1, RC2, ROUT | `RA[9:0]` and so on, res_high_po_2p85 L = 18.2, VDD to `src_x` | 10 strips each, in the strip row |
| MCA, MCB, MCC1, MCC2, MCOUT | pfet_01v8 16/1, nf = 2, gate VCP, `mid_x` to A, B, C, C, VREF | one gencell of two 8/1 fingers each |
| MCLAMP_GP, MCLAMP_VCP | pfet_01v8 4/0.15, gate PDB, VDD to GP and VCP | one gencell each |
| MSENSE | pfet_01v8 31.2/12.2, nf = 4, gate GP, drain SENSE, source `src_sense` | 4 fingers of 7.8/12.2, in the finger array |
| RSENSE | `RSENSE[49:0]`, res_high_po_2p85 L = 18.2, VDD to `src_sense` | 50 strips, in the strip row |

Every PMOS body is the well, tied to VDD. The strip bodies are the substrate, tied to VSS through the strip row's guard ring. The leaf has no wire-load capacitors, because the extraction gives the real ones.

![maycurv_bank layout](../img/maycurv_bank_layout.png)

`make layout-png` draws the picture above from the GDS.

## Ports

| Port | Function |
|---|---|
| VDD | supply, well, top of every strip string, clamp sources |
| VSS | substrate and the strip row's guard ring |
| GP | mirror gate rail, every main finger |
| VCP | cascode gate rail |
| PDB | clamp gates, low in power-down |
| A, B | drains of the A and B cascodes |
| C | drains of both C cascodes (Q3 at twice the branch current) |
| VREF | drain of the OUT cascode |
| SENSE | drain of the start-up's sense copy, joined to the detector node DET of maycurv_startup at the top level |

Every port but SENSE is labelled on its metal3 lane at the top edge, in the order above. SENSE is labelled on its short metal3 riser over the centre of the finger array, where the level above reaches it on metal4 (see the note on the sense copy in the bank). The eleven inner nets `src_a` to `src_out`, `mid_a` to `mid_out` and `src_sense` are labelled on their lanes too, so that a bench can probe them in the extracted netlist.

## Floorplan

The block is 368.7 um wide and 179.7 um tall (66258 um² in sign-off's LVS figure), against 334.8 um by 169.7 um (56836 um²) before the sense copy moved in.

- Twenty metal3 lanes run up the left side, nine for the ports and eleven for the inner nets.
- One n-well holds the PMOS devices inside an n-tap ring: the finger array of five rows and, below it at the left, one row with the two clamps and the five cascodes.
- The strip row sits above the well, centred on the finger array, inside its own p-tap guard ring.

Each finger row has a channel of metal2 tracks below it, one for each `src_x` and `mid_x`, and rows 1 and 3 take two more for `src_sense` and the sense drains (twelve tracks, which sets the row pitch). The source and drain columns of every finger drop on metal1 to their tracks, and the tracks run to the lanes. The gate strips along the top of a row take one via each onto a GP track. The bottom row's channel holds twelve tracks (GP, VDD, VCP, the five `mid_x` and the four outputs), and VCP and PDB run on tracks over the cascode and clamp gates. The clamp's two columns are too close for vias side by side, so its VDD column jogs to the right before it drops.

An n-tap strip runs across the well above every device row and joins the ring on local interconnect (see the note on the bank's well taps).

## Finger array

The 100 main fingers sit in five rows of 20 at a 13.6 um pitch, and rows 1 and 3 hold two fingers of the sense copy as well. Every row is 24 cells long (326 um), rows 22.5 um apart: rows 1 and 3 have one dummy at each end, the other rows two. Each row holds four fingers of every stack. Its first half takes the stacks in turn, and its second half is the first half mirrored, so every stack keeps its centroid at the row's centre. Each row starts the turn at the next stack, so no stack always sits next to the same neighbours. The sense fingers end the first half of rows 1 and 3, so each pair sits at its row's centre, and the centroid of the four lies at the centre of the array. The dummies have gate, source and drain tied to the well ring or to the neighbouring dummy on metal1, and LVS drops them as shorted devices.

`make layout` prints the order of every row in the log (a, b, c, k, o and s for A, B, C1, C2, OUT and the sense copy, d for a dummy), top row first:

| Row | Order |
|---|---|
| 4 | `ddoabckoabckkcbaokcbaodd` |
| 3 | `dkoabckoabcsscbaokcbaokd` |
| 2 | `ddckoabckoabbaokcbaokcdd` |
| 1 | `dbckoabckoassaokcbaokcbd` |
| 0 | `ddabckoabckookcbaokcbadd` |

The two sense drains of a row are joined on a short track of their own in the row's channel, and a metal3 riser at the array's centre joins the tracks of rows 1 and 3. The drain route stays short because the copy's surplus current charges the detector node, so every femtofarad on it delays the release of the start-up.

## Strip row

The 100 strips are interleaved in the same way as a finger row, five of every stack's string and 25 of the sense string in each half, the second half mirrored, with a dummy at each end (102 strips at 3.33 um, s for the sense string):

    dsasbcsksossasbcsksossasbcsksossasbcsksossasbcsksossoskscbsassoskscbsassoskscbsassoskscbsassoskscbsasd

The row is about 10 um wider than the well ring, and its left end lies under the innermost lanes.

Each string runs from VDD at its rightmost strip to `src_x` at its leftmost, and enters each strip at the head where the last one left, so its nodes alternate between the upper and lower heads. Every head has a metal1 stub to a metal2 track over or under the row. VDD and the five source nodes run to their lanes, and a jump track joins the two heads of each inner node. Jumps share a track where they do not overlap, which leaves seven tracks over the row and six under it. The dummy strips are shorted onto the metal1 bars that the gencell draws on its guard ring (`viagl`, `viagr`), and the left bar ties the ring to VSS.

## Unit table

`make layout` also writes `build/layout/maycurv_bank_units.txt`, one line a drawn unit with its label, index, nets and centre in um, taken from the placement itself. Fingers carry their gate, drain and source nets and count from 0 in each device. Strips carry their two nets and the index of their schematic instance (`RA 9` is `RA[9]`, the strip at VDD). The cascode and clamp fingers are listed as well, and dummies are left out. The gradient testbench reads it.

Centroids from the table, against the centre of the 100 main fingers (198.97 um, 85.74 um):

| Units | Centroid offset |
|---|---|
| MA, MB, MC1, MC2, MOUT, 20 fingers each | x 0.000 um, y 0.000 um |
| MSENSE, 4 fingers | x 0.000 um, y 0.000 um |
| RA, RB, RC1, RC2, ROUT, 10 strips each, and RSENSE, 50 strips | x 0.000 um, y +71.645 um (all six at the same point) |
| cascodes and clamps | single devices in the bottom row, 116 to 162 um left of the centre |

## Schematic check

A deck (`benches/blocks/bank_leaf_match.sp` of commit f02d7c7, removed when maycurv_out was split into the bank and the ladder) held GP, VCP and the drains at the whole circuit's operating point at tt, 27 C and code 16 (GP 0.5905 V, VCP 0.1995 V, A and B 0.6339 V, C 0.6637 V, VREF 0.900 V, from an operating point of the whole circuit with schematic leaves) and compared every device current of the new leaf with the same device in the maycurv_out of that commit, before the bank was taken out of it. It was run with `ngspice -b bank_leaf_match.sp` from `benches/blocks` (tt header of `tools/corner_header.py`, schematics). Every current agrees within 1e-8 %: 3.747 uA in each stack and its cascode, 7.495 uA into C.

## Sign-off

`signoff/maycurv_bank.toml` (kind analog) has the core's three corners and one row, `ratio_error`, run by `benches/bank_ratio.sp` on the extracted bank alone. The deck holds the drains and VCP at the circuit's values above and servoes GP so that stack A carries 3.75 uA, and prints OUT/A, B/A and C/2A. The row takes the worst of the three. Its limit of 0.5% is a third of the mirror's 1.5% (3 sigma) line of the untrimmed spread, which leaves 1.41% for mismatch when the two are added as squares.

All figures below come from `signoff run signoff/maycurv_bank.toml -j 1 --out build/signoff/sense-bank-final` on the GDS from `make layout`, with the sense copy drawn.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no errors |
| LVS, Magic and netgen | match, 29 devices after merging and 10 ports |
| ratio_error, extracted, 27 C | 0.0018% at tt, 0.0050% at slow, 0.0018% at fast (limit 0.5%) |
| Planted fault, one OUT finger wired as a B finger | caught by LVS (MB 163.8 um wide in the layout, MOUT 148.2 um) |
| Area | 66258 um² |

At tt the deck gives GP at 0.590 V, OUT/A 0.999982, B/A 1.000000 and C/2A 0.999998. The small OUT/A error is the drain voltage of VREF against that of A, seen through the cascode. The deck also holds SENSE at the drain voltage of A and prints the sense copy's current against a fifth of A's (`sense_a`, no row): 1.0138 at tt, 1.0150 at slow and 1.0152 at fast. The copy has no cascode, so it sees the whole drain voltage.

The row is run without mismatch. Before the sense copy moved in, over 20 mismatch seeds at tt on the extracted bank (`signoff sim signoff/maycurv_bank.toml bank_ratio --corner tt --samples 20 -j 1 --out build/signoff/bank-samples`), the sigma of OUT/A is 0.152%, of B/A 0.135% and of C/2A 0.125%, and the worst ratio error of a seed lies between 0.077% and 0.32%. Three sigma of OUT/A is 0.46%, inside the mirror's 1.5% line.

The extraction (`signoff extract signoff/maycurv_bank.toml`, capacitance only) gives 0.73 pF of wiring on GP, against about 53 pF of gate, 31 to 38 fF on A, B, C and VREF, 50 fF on VCP, 25 fF on SENSE, 75 fF on `src_sense` and about 0.28 to 0.30 pF on each `src_x` and `mid_x` net, which come from the long channel tracks. The schematic's former estimates were 30 fF on GP, 20 fF on VREF and 15 fF on A and B.

LVS merges series strips and does not compare their bodies, so a string one strip short would still match. `make counts` therefore also walks the series runs of the bank from VDD to each `src_x`, in the extracted netlist and in the schematic's, and compares them: ten strips in each of the five stack strings and 50 in the sense string (VDD to `src_sense`), on both sides. The extracted netlist holds the 100 main fingers (20 of 7.8 um on each stack), the four sense fingers, 16 shorted dummy fingers, the two strips shorted to VSS and the ten cascode fingers and two clamps.

The planted fault `tests/faults/bank_out_finger_as_b.patch` puts the source and drain of the OUT finger in row 2, position 4 onto the tracks of B.

## Changing the layout

- The finger count, strip count, number of rows, pitches and the sense copy's rows, fingers and strips are the variables at the top of the script. The fingers of a stack must divide evenly over the rows, in an even number a row, and the strips of a string must be even. Sense fingers go in rows placed symmetrically about the middle row, in an even number a row, and each such row needs twelve channel tracks.
- The unit counts sit in the schematic too, in `RA[9:0]` and `RSENSE[49:0]` and their bus labels and in W and nf of the devices, and `benches/bank_ratio.sp` scales the sense current by the copy's ratio.
- Run `make netlist layout`, the `signoff run` above and `make counts`.

## Failures met

- **Latch-up spacing.** The first layout had n-taps only in the ring around the well, and Magic's LU.3 rule found 174 places of p-diffusion more than 15 um from an n-tap. The note on the bank's well taps gives the fix.
- **Gencell names.** `magic::gencell` wants the full name with its library (`sky130::sky130_fd_pr__pfet_01v8`). The first run passed `pfet_01v8` and stopped with "No import routine for sky130 library cell".
- **Layout logs.** `make layout` now draws every cell in a folder of its own under `build/layout` (log `build/layout/CELL/magic.log`), so that the runs neither overwrite each other's logs nor load each other's saved cells.
- **Sense drain route.** The first layout with the sense copy ran its drain riser on to the top edge beside the lanes, which put 37 fF of wiring on SENSE, and the start-up then released at 97.3% at ss, 1.98 V, 100 C, resistors low, over the 95% bound. The riser now stops at row 3 (25 fF), and the release there is 89.4% (note on the sense copy in the bank).
- **Planted fault patch.** The extra dummies moved the OUT finger of the planted fault from position 3 to position 4 of row 2, and the patch no longer applied, so signoff failed its faults check. The patch was written again against the new script.
