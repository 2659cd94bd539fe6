# Model records

Two records are too long for sign-off on transistors: VREF at every code and temperature, which shows the linearity of the trim, and VREF against supply. `make model-records` takes them from the Verilog-A model. It first runs the `model` bench at tt, slow and fast, which fits the model to the block benches of that corner and compares it with the whole circuit. `tools/model_records.py` then runs the compiled model with each corner's parameters over the 32 codes at 0 to 100 C in 10 C steps and at 27 C, and over 1.62 to 1.98 V in 20 mV steps at 0, 27 and 100 C. It writes every table, the full VREF table too, to `build/model/records/records.md`.

Every figure here comes from the model, fitted on the schematics of the leaves and the extracted layout of the core. The run was `make model-records` on commit a2ef836 (3.1 minutes on two cores). Its model bench gave err_mv = 0.0091 mV at tt, 0.0099 mV at slow and 0.0115 mV at fast.

## Trim linearity

Steps are taken between every pair of neighbouring codes at every temperature, and the ends against code 16 at 27 C. "Off the ratio" is the largest distance of any code and temperature from VREF16 x 1.00298^(c - 16), in steps. The TC is the box method over 0 to 100 C at each code without trim.

| Corner | Step (%) | Code 0 | Code 31 | Off the ratio (LSB) | TC over the codes (ppm/C) | Misses |
|---|---|---|---|---|---|---|
| tt | 0.2976 to 0.2981 | -4.649% | +4.564% | 0.021 | 1.50 to 2.89 (code 31) | none |
| slow | 0.2981 to 0.2986 | -4.656% | +4.571% | 0.030 | 2.33 to 3.71 (code 31) | none |
| fast | 0.2972 to 0.2978 | -4.644% | +4.559% | 0.039 | 1.14 to 2.03 (code 31) | none |

Every code holds the project's step rows (0.27% to 0.31%), both ends lie beyond 4.5%, and no code's TC comes near 25 ppm/C. On transistors at 27 C the `codes` bench gave steps of 0.2975% to 0.2985% over the three corners and ends of -4.649% and +4.565% at tt, and the `tc_ends` bench gave 3.99 ppm/C at code 31 at slow, where the model gives 3.71 ppm/C. The model's bank and switch figures are taken at the trimmed code's operating point, so codes far from it rest on those figures.

## Supply

VREF at the code that the model trims to at 27 C, from 1.62 to 1.98 V. The slope is the end-to-end change over 0.36 V, in dB.

| Corner | Code | Temperature | VREF at 1.62 V | VREF at 1.98 V | Largest change | Slope |
|---|---|---|---|---|---|---|
| tt | 16 | 0 C | 0.900030 V | 0.899826 V | 0.204 mV | -64.9 dB |
| tt | 16 | 27 C | 0.900002 V | 0.899787 V | 0.215 mV | -64.5 dB |
| tt | 16 | 100 C | 0.899859 V | 0.899587 V | 0.273 mV | -62.4 dB |
| slow | 16 | 0 C | 0.901283 V | 0.901084 V | 0.199 mV | -65.1 dB |
| slow | 16 | 27 C | 0.901213 V | 0.901014 V | 0.199 mV | -65.1 dB |
| slow | 16 | 100 C | 0.901003 V | 0.900778 V | 0.225 mV | -64.1 dB |
| fast | 17 | 0 C | 0.901545 V | 0.901295 V | 0.250 mV | -63.2 dB |
| fast | 17 | 27 C | 0.901578 V | 0.901307 V | 0.271 mV | -62.5 dB |
| fast | 17 | 100 C | 0.901542 V | 0.901166 V | 0.377 mV | -59.6 dB |

The model's supply dependence comes from the block benches of the model bench, which run every temperature at the corner's supply and 50 mV either side:

- The amplifier bench gives the offset's slope, 31 uV/V at tt and 27 C (32 at slow, 38 at fast). The taps and the core turn that into about 0.6 mV of VREF per volt, most of the change.
- The bank bench gives the output stack's ratio against the stack at VA, 28 ppm/V at tt (102 at slow, 20 at fast), which adds at most 0.035 mV over the range.

We checked the record once on transistors at tt (nine operating points of the whole circuit at code 16, run by hand from the deck of the model bench's tt run, extracted core):

| Temperature | Transistors, 1.62 V | 1.98 V | Change | Model change |
|---|---|---|---|---|
| 0 C | 0.900048 V | 0.899828 V | 0.220 mV | 0.204 mV |
| 27 C | 0.900018 V | 0.899786 V | 0.232 mV | 0.215 mV |
| 100 C | 0.899865 V | 0.899571 V | 0.294 mV | 0.273 mV |

The model lies within 0.02 mV of the transistors at every one of these points. Before the supply slopes were taken at every temperature, the model gave 0.209 mV at 100 C.

## Not run

The records were not taken at the crossings, and not with mismatch. The model has no small-signal supply gain, so PSRR is not among its records.

## Renewed with N = 24, the degenerated bank and the OTA rework

`make model-records` on the design of commit 038acd7 (3.7 minutes, while `make crossings` shared the machine), with the model's core counts for N = 24 and the bank ratios fitted by the model bench to the degenerated stacks. The tables above are those of commit a2ef836 and stay as the record of that design. Every code still holds the step rows and no code's TC comes near 25 ppm/C:

| Corner | Step min (%) | Step max (%) | Code 0 (%) | Code 31 (%) | Off the ratio (LSB) | TC min (ppm/C) | TC max (ppm/C) | Misses |
|---|---|---|---|---|---|---|---|---|
| tt | 0.2976 | 0.2981 | -4.649 | 4.564 | 0.0219 | 0.84 | 1.63 (code 31) | none |
| slow | 0.2980 | 0.2986 | -4.656 | 4.571 | 0.0303 | 1.53 | 3.02 (code 31) | none |
| fast | 0.2972 | 0.2978 | -4.644 | 4.559 | 0.0397 | 1.47 | 2.45 (code 0) | none |

VREF against supply at the trimmed code:

| Corner | Code | Temperature (C) | VREF at 1.62 V (V) | VREF at 1.98 V (V) | Largest change (mV) | Slope (dB) |
|---|---|---|---|---|---|---|
| tt | 16 | 0 | 0.900042 | 0.899900 | 0.1420 | -68.1 |
| tt | 16 | 27 | 0.900066 | 0.899923 | 0.1429 | -68.0 |
| tt | 16 | 100 | 0.899984 | 0.899806 | 0.1780 | -66.1 |
| slow | 15 | 0 | 0.898769 | 0.898624 | 0.1448 | -67.9 |
| slow | 15 | 27 | 0.898736 | 0.898597 | 0.1392 | -68.3 |
| slow | 15 | 100 | 0.898561 | 0.898411 | 0.1497 | -67.6 |
| fast | 17 | 0 | 0.901386 | 0.901224 | 0.1618 | -66.9 |
| fast | 17 | 27 | 0.901486 | 0.901315 | 0.1717 | -66.4 |
| fast | 17 | 100 | 0.901548 | 0.901283 | 0.2651 | -62.7 |

