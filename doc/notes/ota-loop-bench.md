# OTA loop gain and its stand-in

The loop testbench opens the mirror gate rail between the OTA output (GPO) and the rest of GP (GPI). A zero-volt series source and a shunt current source sit at the break. Two AC runs give the voltage loop gain Tv = -v(GPO)/v(GPI) and the current loop gain Ti, and the exact loop gain is

    T = (Tv Ti - 1) / (Tv + Ti + 2)

so the 15 pF of mirror gates stays on the OTA output and the DC loop stays closed. The deck prints pm_deg = -999 when the branch current is under 1 uA, when no crossover is found, or when the loop phase at 1 mHz is beyond 90 degrees (positive feedback).

Until the whole circuit exists, the same deck runs on a stand-in of maycurv_inner in the block testbenches. It contains the real OTA, a transistor mirror bank of the contract geometry (five 64/8 devices under 16/1 cascodes), ideal bias sources and a core of ideal resistors at the first-cut values with real pnp units.

The first stand-in start-up fed node A until VA passed 0.4 V. At ff, 0 C and 27 C the loop then settled at 0.55 uA, with both pnp branches nearly off and VA equal to VB, because the ladder alone balances the two summing nodes there. This is the state that a level-sensed start-up cannot avoid over temperature. The stand-in start-up now senses the output branch and feeds node A until it passes 2.45 uA, which reaches the right operating point at every corner.

## Results on the stand-in

| Corner | Temperature | pm_deg | ugf_khz | dc_gain_db | Branch current |
|---|---|---|---|---|---|
| tt | 0 C | 72.1 | 179 | 119 | 3.22 uA |
| tt | 27 C | 71.9 | 160 | 118 | 3.24 uA |
| tt | 100 C | 72.3 | 127 | 113 | 3.30 uA |
| slow | 0 C | 79.2 | 174 | 117 | 3.23 uA |
| slow | 100 C | 78.1 | 121 | 112 | 3.31 uA |
| fast | 0 C | 64.3 | 186 | 119 | 3.20 uA |
| fast | 100 C | 65.9 | 134 | 112 | 3.28 uA |

The nulling resistor sets most of the margin at the fast corner. With about 26 kOhm the fast corner fell to 52 degrees, and about 83 kOhm raised it to 71 degrees. We use about 62 kOhm.
