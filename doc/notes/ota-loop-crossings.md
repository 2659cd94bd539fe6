# OTA loop at the crossings

With the 11.3 pF Miller capacitor and the 135 kOhm nulling resistor, the loop met 50 degrees of phase margin on the locked corners but not at the crossings with slow transistors and resistors and capacitors low. The loop bench gave 43.2 degrees at ss_hot and 0 C (crossover 330 kHz), 45.2 degrees at ss_hot and 100 C, and 45.3 degrees at ss_res_low (310 kHz), against 137 kHz and 62 to 68 degrees at the ff crossings.

## Cause

The beta multiplier's current goes as the inverse square of the resistor and of the mobility, so at ss with resistors low it is 1.26 to 1.52 uA against 0.80 uA at slow and 0.64 uA at ff_cold. Both the input pair and the second-stage sink are copies of it. Above the zero of the nulling resistor the Miller capacitor no longer integrates, and the loop gain follows gm1 Rz gm12 / (s C_GP), which grows with the product of the two transconductances. At ss with resistors low the crossover therefore lands well above the zero and close to the GP pole.

A longer resistor moves the zero down and the crossover up, which is the wrong way here. A shorter one helps only a little, because it also lowers the phase lead of the zero. A larger Miller capacitor lowers gm1/Cc and the flat part of the gain together.

## Attempts

All figures are from the schematic. The first four were run on copies of the loop deck of `signoff sim benches/crossings.toml loop --corner ss_hot,ss_res_low --samples 0 --at temp=0,100` with the OTA netlist edited, at 0 C, the worse end.

| Change | ss_hot, 0 C | ss_res_low, 0 C | fast, 0 C | Kept |
|---|---|---|---|---|
| none (L = 130 um, 75 x 75 um) | 43.2 deg, 330 kHz | 45.3 deg, 310 kHz | 54.7 deg, 220 kHz | |
| resistor L = 170 um | 29.2 deg, 424 kHz | 30.4 deg, 404 kHz | | no |
| resistor L = 100 um | 48.7 deg, 267 kHz | 50.4 deg, 250 kHz | | no |
| resistor L = 80 um | 48.0 deg, 235 kHz | 49.2 deg, 222 kHz | | no |
| L = 100 um, sink M13 at 10 uA (W = 8.4) | 50.9 deg, 276 kHz | 52.7 deg, 259 kHz | 58.1 deg | no |
| L = 100 um, 85 x 85 um | 60.2 deg, 242 kHz | 62.3 deg, 225 kHz | 68.3 deg | no |
| L = 90 um, 80 x 80 um | 55.2 deg, 235 kHz | 56.7 deg, 220 kHz | 61.0 deg | no |
| L = 100 um, 80 x 80 um | 54.8 deg, 254 kHz | 56.6 deg, 237 kHz | 62.1 deg | yes |

The larger sink costs 2 uA of supply current at tt for under 8 degrees, and the 85 x 85 um capacitor is 28% larger than the old one, which slows the first stage by as much, so we kept the 80 x 80 um capacitor (about 12.9 pF) with the 100 um resistor (about 104 kOhm). The start-up time it costs is paid for by the GP pull-down in the start-up cell (note on start-up settling).

## Results

`signoff sim benches/crossings.toml loop --corner tt,slow,fast,ss_hot,ff_cold,ss_res_low,ff_res_high --samples 0 -j 4` (schematic, with every change of the note on start-up settling in place, the pm row at each corner's own temperature and the pm_temps row at 0 C and 100 C):

| Corner | pm_deg, 0 C | ugf_khz, 0 C | pm_deg, 100 C | ugf_khz, 100 C | Bias current, 0 C |
|---|---|---|---|---|---|
| tt | 65.9 | 163 | 63.6 | 143 | 0.87 uA |
| slow | 68.3 | 163 | 66.5 | 141 | 0.80 uA |
| fast | 62.1 | 170 | 59.5 | 150 | 0.99 uA |
| ss_hot | 54.8 | 254 | 54.3 | 209 | 1.26 uA |
| ff_cold | 75.1 | 101 | 71.6 | 97 | 0.64 uA |
| ss_res_low | 56.6 | 237 | 55.4 | 200 | 1.23 uA |
| ff_res_high | 74.1 | 108 | 70.9 | 101 | 0.65 uA |

At 27 C the tt corner gives 65.4 degrees. The lowest margin is 54.3 degrees at ss_hot and 100 C. The spread left comes from the bias current, so a bias whose current follows the core's branch current would close most of the 20 degrees between the ss and ff crossings.
