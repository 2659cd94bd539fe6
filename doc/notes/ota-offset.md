# OTA input offset

A 40-seed mismatch run of the whole circuit at tt put the input offset of the OTA at 1.07 mV sigma. The spread budget allows about 0.28 mV. We rebuilt the first stage around the mismatch sources rather than the current split.

## Cause

The offset was taken in the servo testbench `ota_offset.sp` (tt, mismatch models, `.option seed=1` to `40`, one run each). The threshold shifts of each device pair were regressed against the offset, which splits it by source:

| Source | Old design | New design |
|---|---|---|
| Input pair (lvt) | 0.48 mV | 0.24 mV |
| Fold sinks (nfet) | 0.65 mV | 0.085 mV |
| PMOS sources | 0.45 mV | 0.042 mV |
| Rest (mostly degeneration resistors) | 0.03 mV | 0.056 mV |
| Total, 40 seeds | 0.96 mV | 0.265 mV |

The fold sinks carried 2.5 uA each at a gm/I of 8, against a pair gm/I of 13 at 1 uA, so their threshold mismatch reached the input multiplied by 1.5. The PMOS sources carried 1.5 uA each and came in at about one to one. The pair itself gave 0.5 mV, because the lvt device has a matching constant of 10.9 mV um, about twice that of pfet_01v8.

## Fix

- The PMOS sources now carry 0.27 uA each. Each is a stack of three 12/20 devices (the models stop at L = 20 um), which also keeps their gm low.
- The fold sinks are 10/20 and each has 148 kOhm of res_high_po (four 1.41/160 segments) in its source. The drop is 0.19 V and the degeneration factor is about 3.4. The segments are wide so that their own mismatch stays near 0.07% per side.
- The cascodes on VCN (now 32/8, see the note on supply rejection) keep FP high enough for the degeneration drop.
- The input pair is 240/20 (nf = 24). A pfet_01v8 pair would match better but cannot bias at 1.62 V, 0 C and ss with the inputs at 0.45 V.
- The second stage takes the current saved in the fold (about 5 uA), which keeps its pole clear of the crossover with 30 pF on GP.
- The larger pair gate loads the taps, which cost 25 degrees of margin at tt. A larger Miller capacitor (85 x 85 um, about 14.5 pF) and nulling resistor (0.35 x 130 um, about 135 kOhm) restore it.

The OTA draws 7.6 uA at tt (tail 2 uA, fold 0.54 uA, second stage 5.1 uA). The mean offset in the servo testbench is -43 uV, from the difference between X and Y, and can be trimmed out with VREF.

## Checks

In the open-loop testbench every device keeps at least 75 mV over VDSAT at tt, slow and fast from 0 C to 100 C. The least margin is on the fold sinks at slow and 100 C. In power-down OUT sits at VDD and the node Y at VSS at slow and fast, 0 C and 100 C.

The stand-in loop now carries 15 pF more on GP (30 pF in all), the load expected from the enlarged mirror bank:

| Corner | Temperature | pm_deg | ugf_khz | PSRR at 1 kHz | PSRR at 100 kHz |
|---|---|---|---|---|---|
| tt | 0 C | 71.1 | 150 | 65.6 dB | 47.4 dB |
| tt | 100 C | 73.3 | 99 | 60.3 dB | 48.0 dB |
| slow | 0 C | 73.0 | 168 | 59.6 dB | 43.9 dB |
| slow | 100 C | 78.0 | 107 | 60.1 dB | 44.6 dB |
| fast | 0 C | 65.8 | 136 | 67.4 dB | 50.5 dB |
| fast | 100 C | 66.2 | 90 | 51.5 dB | 54.2 dB |

With the old 15 pF the fast corner gives 73 degrees. PSRR here is VREF-referred on the stand-in with ideal bias, so it reads higher than the whole circuit. The old OTA gave 52.5 dB at fast and 100 C on the same testbench, so the low figure there does not come from this change.

The offset has not yet been rerun on the whole circuit with mismatch.

The OTA was later retuned for start-up speed (tail 4 uA, PMOS sources 0.8 uA, degeneration 4 x 1.41/50, second stage 8 uA, Miller capacitor 75 x 75 um), as told in the note on start-up settling. The same testbench then gives 0.296 mV sigma with a mean of -59 uV, a little over the 0.28 mV share, and the 40-seed spread of the whole circuit at slow is 3.11% against 3.85%. The fold sinks now have a degeneration factor of about 2.1 (2.6 uA, 24 uS, 47 kOhm) and the PMOS sources enter at 0.17 times their threshold mismatch.
