# OTA loop gain and its stand-in

The loop testbench opens the mirror gate rail between the OTA output (GPO) and the rest of GP (GPI). A zero-volt series source and a shunt current source sit at the break. Two AC runs give the voltage loop gain Tv = -v(GPO)/v(GPI) and the current loop gain Ti, and the exact loop gain is

    T = (Tv Ti - 1) / (Tv + Ti + 2)

so the 15 pF of mirror gates stays on the OTA output and the DC loop stays closed. The deck prints pm_deg = -999 when the branch current is under 1 uA, when no crossover is found, or when the loop phase at 1 mHz is beyond 90 degrees (positive feedback).

Until the whole circuit exists, the same deck runs on a stand-in of maycurv_inner in the block testbenches. It contains the real OTA, a transistor mirror bank of the contract geometry (five 64/8 devices under 16/1 cascodes), ideal bias sources and a core of ideal resistors at the first-cut values with real pnp units.

The first stand-in start-up fed node A until VA passed 0.4 V. At ff, 0 C and 27 C the loop then settled at 0.55 uA, with both pnp branches nearly off and VA equal to VB, because the ladder alone balances the two summing nodes there. This is the state that a level-sensed start-up cannot avoid over temperature. The stand-in start-up now senses the output branch and feeds node A until it passes 2.45 uA, which reaches the right operating point at every corner.

## Results on the stand-in

The stand-in carries 15 pF more on GP than the contract bank, which is the load expected once the bank is enlarged for matching (30 pF in all).

| Corner | Temperature | pm_deg | ugf_khz | dc_gain_db | Branch current |
|---|---|---|---|---|---|
| tt | 0 C | 71.1 | 150 | 129 | 3.22 uA |
| tt | 27 C | 72.2 | 131 | 128 | 3.24 uA |
| tt | 100 C | 73.3 | 99 | 121 | 3.30 uA |
| slow | 0 C | 73.0 | 168 | 123 | 3.23 uA |
| slow | 100 C | 78.0 | 107 | 120 | 3.31 uA |
| fast | 0 C | 65.8 | 136 | 130 | 3.20 uA |
| fast | 100 C | 66.2 | 90 | 112 | 3.28 uA |

The nulling resistor sets most of the margin at the fast corner. With the larger input pair, about 104 kOhm gave 55 degrees there and about 135 kOhm gives 66 degrees. We use about 135 kOhm with a Miller capacitor of about 14.5 pF.

## Whole circuit at 0 C and 100 C

The loop bench drives PD and TRIM at DC levels of code 16, so its operating point and AC runs are at mid-code. Its first version drove TRIM4 with a pulse that starts at 0 V, which put both at code 0. Run with `signoff sim signoff/maycurv.toml loop --corner CORNER --samples 0 --at temp=0,100` on the schematic, with the OTA rail on VBPO and the start-up boosts in place:

| Corner | Temperature | pm_deg | ugf_khz | Branch current |
|---|---|---|---|---|
| tt | 0 C | 64.7 | 171 | 3.89 uA |
| tt | 27 C | 64.2 | 163 | 3.84 uA |
| tt | 100 C | 62.3 | 147 | 3.69 uA |
| slow | 0 C | 66.9 | 171 | 3.44 uA |
| slow | 100 C | 65.2 | 146 | 3.26 uA |
| fast | 0 C | 61.3 | 175 | 4.53 uA |
| fast | 100 C | 58.4 | 152 | 4.30 uA |

The table above is from the 75 x 75 um Miller capacitor and the 130 um nulling resistor. The compensation was later changed to 80 x 80 um and 100 um for the crossings of the specification's ranges, and its figures are in the note on the OTA loop at the crossings.
