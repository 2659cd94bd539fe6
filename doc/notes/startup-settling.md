# Start-up settling time

The specification asks every seed to settle within 1% inside 30 us of the start of a 10 us supply ramp to 1.62 V, at the slow corner and 0 C. The first whole-circuit run gave 42 to 51 us over the 40 seeds at slow and 33.6 us at tt. The row is still missed, and this note keeps the analysis and the attempts.

## Where the time goes

A copy of the startup bench that also writes out the node voltages was run at the slow corner (nominal devices, the current design, schematic). Read every 2 us:

| Time | What happens |
|---|---|
| 0 to 10 us | supply ramp, GP follows VDD, every mirror is off |
| 12 to 13 us | the bias loop is up (VBN at 0.7 V), the start-up detector starts to inject into node A |
| 13 to 18 us | GP falls from 1.6 V to 0.49 V |
| 18 to 24 us | GP creeps to its working point of 0.364 V while the core current is still low |
| 24 to 34 us | VREF follows the bank current with a time constant of about 2.9 us |

Two parts are fixed by the specification. At slow and 0 C the mirrors need 1.25 V of VSG, so GP must travel 1.25 V after the bias is up. VREF sees the 10 pF load in parallel with the ladder and R_OUT below the selected tap, about 260 kOhm, so the output pole alone needs 4.6 time constants, 12 to 13 us, to come within 1%. With 10 us of ramp and about 2.5 us for the bias, this leaves about 5 us for GP to fall and for the loop to settle. The loop crosses over at 100 to 150 kHz, and near zero current the core gives the OTA almost no error signal, so its last approach to the working point is slow.

## Attempts

1. Smaller Miller capacitor (65 x 65 um). A single nominal run settled in 34.8 us, but the phase margin at fast fell to 48 degrees, below the 50 degrees of the specification, so the change was dropped. A longer nulling resistor (L = 200 and 260 um) made the settling worse.
2. Three times the start-up injection into node A (limiter W = 12 um). No gain. The OTA could not follow, because its tail node was still charging.
3. A pull-down on GP while the detector is active (an inverter on the detector output and 4 uA from VBN). No gain with the first-cut OTA, for the same reason. With the current OTA it was tried again at about 10 uA. GP then reaches 0.48 V by 14 us at slow, but the detector, which compares a pfet copy of GP with an nfet reference, releases at slow while GP is still 80 mV above its working point, and the loop's slow last approach then sets the time. The result was 37.5 us against 37.2 us without it, so it was dropped.
4. Three times the current in the bias cascode branches. No gain.
5. PMOS sources of the folded stage at 36/20 (three times the current) with shorter degeneration. Settling 45.9 us, offset 0.305 mV sigma, PSRR at 1 kHz down by 3 dB. Dropped on its own.
6. Pair body tied to VDD, so that the tail node no longer charges the 35 pF of well under the 240/20 pair. Settling 37.4 us, but PSRR at 1 kHz fell to 43 dB through the gate-to-well capacitance. Dropped.
7. Kept: a 4 uA tail (M1 9.6/4), PMOS sources of 0.8 uA (36/20 stacks) and degeneration cut to 4 x 1.41/50 (47 kOhm). The well charges twice as fast and the first stage slews three times faster. At slow the nominal settling time goes from 45.6 to 37.2 us and at tt from 33.6 to about 30 us. The shorter degeneration also raised PSRR at 1 kHz at fast from 54.6 to 56.5 dB, because the fold sinks and the input pair regain headroom. The OTA input offset in `ota_offset.sp` (tt, seeds 1 to 40) rises from 0.265 to 0.296 mV sigma, just over its 0.28 mV share, and the 40-seed spread at slow in the full run is 3.11% against 2.97% before (limit 3.85%). The phase margin at fast is 63 degrees.
8. Kept: the Miller capacitor down from 85 x 85 to 75 x 75 um (about 11.3 pF) and the second-stage sink M13 up from 5 to 8 uA. GP now falls at about 0.25 V/us instead of 0.15 V/us, and the larger sink moves the GP pole out, which pays for the smaller capacitor (phase margin at fast 58 degrees). A 65 x 65 um capacitor with 10 uA gave 30.7 us at slow but only 47.6 degrees at fast, and 70 x 70 um with 10 uA gave 31.6 us and 54.3 degrees. A longer nulling resistor (L = 170 um) bought under 1 degree and slowed the settling. The nominal settling time is now 33.5 us at slow and 27.0 us at tt, and the supply current at tt rises from 31.6 to 34.8 uA.

## Next steps

The output pole and the loop's last approach now set the time, so the remaining choices are structural:

- twice the bank current into half of R_OUT and the ladder halves the output time constant, for about 3.8 uA more supply current and 7 pF more on GP;
- a detector that releases near 90% of the working current, with both sides made of the same device type, would let a GP pull-down carry the loop close to the working point before the OTA takes over.

## Status

In the full run `signoff run signoff/maycurv.toml` (schematic) the 40 seeds at slow and 0 C settle in 32.3 to 35.4 us, and the corners give 27.0 us at tt, 33.5 us at slow and 29.8 us at fast. Start-up on release of power-down takes at most 24.5 us. The rows startup and startup_corners stay on the pending list with these figures.
