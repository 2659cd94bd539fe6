# OTA layout

The drawn OTA is written by `layout/maycurv_ota.tcl`, which `make layout` runs in Magic next to the core's script. The script places the kit's gencells only (pfet_01v8_lvt, pfet_01v8, nfet_01v8, res_high_po_5p73, res_high_po_0p35 and cap_mim_m3_1) and draws the wires, taps, guard rings and port labels between them. The GDS goes to `build/layout/maycurv_ota.gds`, the unit table to `build/layout/maycurv_ota_units.txt` and the log to `build/layout/maycurv_ota/magic.log`.

![maycurv_ota layout](../img/maycurv_ota_layout.png)

`make layout-png` draws the picture above from the GDS.

## Floorplan

The block is 266.2 um wide and 447.2 um tall (119030 um²). From the bottom up:

| Group | Contents | Ring |
|---|---|---|
| resistor row | the degeneration strips RP1 to RP4 and RM1 to RM4 (5.73 x 200 um), the sink-gate filter RF1 to RF10, the nulling resistor R1, then the Miller capacitor C1 | the gencells' own p-tap rings |
| fold mirror | M4 and M5 | p-tap ring on VSS |
| other NMOS | M6, M7, M13, MF1, M16, MF2, MF4, MF5 | p-tap ring on VSS |
| input pair | M2 and M3 with their dummies, six rows | n-tap ring on TAIL, in an n-well of its own |
| other PMOS | M8a to M8c, M9a to M9c, M1, M18, M10, M11, M12, M14, M15, M17, MF3 | n-tap ring on VDD |

Every transistor gencell has its gate contacts at the top only. Gate stubs on metal1 rise to a channel of metal2 tracks above the row, and source and drain stubs drop to a channel below it, one track a net. Resistor heads use the same channels. A net that leaves its channel, and every port, has a metal3 lane at the left edge of the block (22 lanes), and each track ends on its lane with a via. The twelve ports are labelled on their lanes at the top edge, in the order of the schematic. The channels lie inside the rings, and the tracks leave a ring over its left side on metal2. That side alone carries metal1, where the ring is tied to its lane. The stubs of the resistor row cross the gencells' own rings, which are local interconnect only. In the n-wells, n-tap strips run between neighbouring gencells, because the Magic rule LU.3 holds every p-diffusion within 15 um of an n-tap.

## Input pair

M2 and M3 are 60 fingers of 10/8 each, drawn as 60 units of two fingers (one gencell with nf = 2, a shared drain between two sources). The units form a cross-quad of 6 rows by 10 columns: M2 takes the lower left and upper right quadrants (3 by 5 units each) and M3 the other two, so the two devices are point-symmetric about the centre of the array. A dummy unit with gate, drain and source on TAIL ends every row (12 dummy units, 24 fingers). `make layout` prints the pattern in the log (2 and 3 for the devices, d for a dummy):

    pair row 5: d3333322222d
    pair row 4: d3333322222d
    pair row 3: d3333322222d
    pair row 2: d2222233333d
    pair row 1: d2222233333d
    pair row 0: d2222233333d

## Fold mirror and degeneration

M4 and M5 are split into two fingers of 5/20 each. The four units run M4 M5 M5 M4 between two shorted dummies, inside a p-tap ring. The eight degeneration strips run in one gencell as d RP1 RM1 RM2 RP2 RP3 RM3 RM4 RP4 d, which gives each string the pattern P M M P P M M P and one centroid for both. The dummy strips have both heads on VSS. Series heads of neighbouring strips (DP2, DM1, DM3) are joined by metal1 bridges at the heads, and the others (DP1, DM2) by a track of their own.

## Filter, nulling resistor and Miller capacitor

The sink-gate filter is drawn as 40 strips of 0.35 x 175 um in series, four for each of RF1 to RF10, between two dummy strips. LVS merges series strips, so the ten 700 um resistors of the schematic match the forty strips. The 700 um strips would have made the block about 700 um tall. Every series node of the filter is a metal1 bridge. R1 is one strip of 0.35 x 100 um between two dummies.

The kit draws a MIM part at most 30 um wide, so C1 is a 3 x 3 gencell of 26.67 x 26.67 um parts. The gencell joins the parts of a column, top plates and bottom plates, but not the columns, so metal3 fills the gaps between the bottom plates (OUT) and a metal4 bar above the array joins the top plates (Z).

## Changes to the schematic

| Device | Before | Now | Reason |
|---|---|---|---|
| M4, M5 | 10/20, nf = 1 | 10/20, nf = 2 | two fingers of 5/20 each, so the mirror can be interdigitated |
| C1 | 80 x 80 um, MF = 1 | 26.67 x 26.67 um, MF = 9 | the kit's limit of 30 um a part; the area stays 6400 um² and the longer edge adds about 1% of capacitance |
| C2 (50 fF on OUT), C3 (10 fF on X) | estimated wire loads | removed | the extracted layout holds the real wiring capacitance |

The total size of every device is unchanged.

## Unit table

`make layout` writes `build/layout/maycurv_ota_units.txt`, one line a drawn unit: the device or strip, its index, its nets (gate, drain and source of a finger; upper and lower net of a strip, then a dash) and its centre in um, taken from the placement. It lists the 120 fingers of the input pair, the 4 fingers of the fold mirror and the 8 degeneration strips, dummies left out. Centroids from the table:

| Units | Centroid (x, y) |
|---|---|
| M2, 60 fingers | 152.33, 327.99 um |
| M3, 60 fingers | 152.33, 327.99 um |
| M4, 2 fingers | 106.19, 230.21 um |
| M5, 2 fingers | 106.19, 230.21 um |
| RP1 to RP4 | 72.34, 107.51 um |
| RM1 to RM4 | 72.34, 107.51 um |

Each pair of centroids coincides to the printed 0.01 um.

## Sign-off row

The configuration `signoff/maycurv_ota.toml` holds one row on the OTA alone, its open-loop gain in `benches/ota_gain.sp`. The bench feeds the bias lines from diode devices on ideal 1 uA currents, with the cascode gates 0.25 V inside their rails, puts both inputs at the core's tap voltage (0.57 V at 27 C, falling 1.92 mV/K) and holds OUT with a slow servo where GP sits in the whole circuit. The gain is read at 1 mHz against the input difference, so the servo drops out of the figure. A copy of the tt deck swept from 1 uHz gave 132.4 dB from 1 uHz to 10 mHz and 111.9 dB at 1 Hz, so 1 mHz lies on the flat part, below the dominant pole near 0.1 Hz.

GP moves by about 0.16 V from 0 to 100 C at every corner. Copies of the decks of `signoff sim signoff/maycurv.toml loop --corner tt,slow,fast --samples 0` (schematic, code 16), with `print v(gpo)` after the operating point, gave:

| Corner | GP at 0 C | GP at 27 C | GP at 100 C |
|---|---|---|---|
| tt, 1.8 V | 0.548 V | 0.591 V | 0.707 V |
| slow, 1.62 V | 0.365 V | | 0.526 V |
| fast, 1.98 V | 0.729 V | | 0.885 V |

The bench's servo target, VDD − 1.252 V + 1.58 mV/K · T, follows these figures. With a gain of at least 110 dB the GP drift leaves at most 0.5 uV at the OTA input, about 10 uV at VREF through the gain of about 20 from the input, or 0.1 ppm/C of slope. That is a tenth of the OTA offset drift line of the TC budget, so the row's limit is 110 dB.

## Results

All figures come from `signoff run signoff/maycurv_ota.toml -j 1` on the GDS from `make layout` (SIGNOFF PASS), and the schematic column from `signoff sim signoff/maycurv_ota.toml ota_gain --corner tt,slow,fast --schematic -j 1`.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no errors |
| LVS, Magic and netgen | match |
| Planted fault, two pair units on the wrong gates | caught by LVS |
| Area | 119030 um² |

| Corner | Gain, extracted | Gain, schematic | Unity-gain frequency, extracted | Unity-gain frequency, schematic | Offset, extracted |
|---|---|---|---|---|---|
| tt | 132.3 dB | 132.3 dB | 1544 kHz | 1687 kHz | 2.3 uV |
| slow | 125.2 dB | 125.2 dB | 1747 kHz | 1842 kHz | 11.5 uV |
| fast | 127.3 dB | 127.3 dB | 1276 kHz | 1374 kHz | −13.9 uV |

The unity-gain frequency is that of the bench's 15 pF load on OUT. The extracted netlist holds 144 lvt fingers (24 of them dummies), 21 nfet fingers, 55 resistor strips and the nine MIM parts. Its wiring capacitance (sum of the capacitors on each net in `build/extracted/maycurv_ota.spice`) is 0.80 pF on OUT, mostly the bottom plate of C1, 0.65 pF on Z, 0.12 pF on X, 0.11 pF on Y, 0.25 pF on FP and on FM, and 0.45 pF on INP and on INM. TAIL carries 3.7 pF, most of it the n-well of the input pair.

The whole circuit with the extracted OTA was run from a scratch copy of `signoff/maycurv.toml` that adds the OTA's `layout` key (not committed): `signoff sim build/ota_scratch.toml loop --corner tt,slow,fast --samples 0 -j 1` and `signoff sim build/ota_scratch.toml loop_ss_hot loop_ss_res_low --corner tt --samples 0 -j 1`. The phase margin at the corners' own temperatures and at 0 C and 100 C:

| Case | pm_deg, extracted OTA | ugf_khz |
|---|---|---|
| tt, 27 C | 75.7 | 172 |
| tt, 0 C and 100 C | 78.5, 69.4 | 166, 179 |
| slow, 0 C and 100 C | 81.8, 72.5 | 152, 167 |
| fast, 0 C and 100 C | 73.6, 64.7 | 190, 200 |
| ss, 1.98 V, 100 C, resistors and capacitors low | 53.9 | 295 |
| ss, 1.62 V, 0 C, resistors and capacitors low | 64.1 | 279 |

The same loop bench on the OTA's schematic gave 76.5 degrees at tt, and the README gives 65.0 degrees at fast and 100 C and 54.9 degrees at the first crossing, so the drawn OTA costs about one degree where the margin is least.

The planted fault `tests/faults/ota_pair_gates_swapped.patch` gives the M2 unit at the left end of the lowest pair row the gate INM and the M3 unit at its right end the gate INP.

## Failures met

- **Gencell width is a finger's.** The first layout gave the four devices with more than one finger (M6, M7, M12, MF1) nf times their width, which LVS reported (M6 at W = 128 against 32). The kit's gencell takes `w` as the width of one finger, and the script now passes W/nf.
- **P-diffusion too far from an n-tap.** Magic's rule LU.3 found 214 places more than 15 um from an n-tap, the first of them inside the input pair array, where only the ring tapped the well. N-tap strips now run between every two gencells in both n-wells.
- **Tap strips short of the ring.** The first strips ended on the ring's inner edge, 0.1 um from the ring's local interconnect (li.3 in both decks). They now run into the ring.
- **Servo inside the gain figure.** The first bench read the gain as v(OUT)/v(INP) at 1 mHz and gave 96.0 dB at every corner, because the servo still had a loop gain above one there. The gain is now taken against v(INP) − v(INM).
