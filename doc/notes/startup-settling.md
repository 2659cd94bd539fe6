# Start-up settling time

The specification asks every seed to settle within 1% inside 30 us of the start of a 10 us supply ramp to 1.62 V, at the slow corner and 0 C. The design target is 26 us over the 40 seeds. The row is now met with 22.7 to 25.1 us over the 40 seeds (schematic).

## Design

The OTA's PMOS gates (the tail and the six stacked fold sources, about 35 pF) no longer hang on VBP inside the beta multiplier's loop. They sit on VBPO, a rail of their own in maycurv_bias: two unit nfets from VBN feed a two-finger pfet diode, so VBPO sits at VBP. The beta loop then carries only its own devices and the injection limiter, and settles well inside 1 us once kicked.

The start-up cell has three current-sensed paths. The thresholds below are set by device ratios. Only the threshold of the core detector was read from a simulation (43% at tt and slow, 47% at fast, at the end of the start-up run).

| Path | Sense | Fires | Releases | Action |
|---|---|---|---|---|
| Bias loop | unit nfet copy of the bias current against an 80 nA pull-up and a 0.5 pF MIM capacitor from VDD | when VDD passes about 1.1 V during the ramp, or when power-down is released | above about 8% of the bias current | pulls VBP down |
| OTA rail | pfet copy of the VBPO rail against a VBN reference, with hysteresis | when the bias is up and the rail is below about 30% | above about 110% of the rail | pulls VBPO down with 10 units |
| Core | 1/8 copy of a bank branch against a VBN reference | below about 45% of the working current | above about 45%, and the injection stops near 75% | injects up to 2 VBP units into A, adds one unit to VBPO, feeds about 2 uA into the OTA's PX node and pulls GP down with 4 VBN units |

The capacitor charges BIASOK from the ramp itself, so the kick no longer waits for the weak pull-up, which conducts only near the end of a 10 us ramp at slow. A second 0.5 pF capacitor from PDB does the same when power-down is released. The core detector's output (COREOK) is a port of the start-up cell and of the OTA.

The PX current is the part that sets the time. In the folded-cascode first stage the fold sources cancel, so GP can only fall as fast as the current into X (the PX source, 0.8 uA) charges the 11.3 pF Miller capacitor, about 0.07 V/us. An extra 2 uA into PX while the core detector is active lets GP fall at about 0.3 V/us. A boost of the tail alone helps only GP's rise, and was dropped (attempt 19).

## Where the time goes now

Read from the waveforms at slow, 0 C (nominal devices, schematic), before attempts 24 to 26, which took the nominal time at slow from 27.0 to 23.7 us.

| Time | What happens |
|---|---|
| 0 to 7 us | supply ramp below about 1.1 V, nothing conducts |
| 7 to 8 us | the capacitor kick fires, the bias loop is up at 8 us |
| 8 to 9 us | the rail detector pulls VBPO down, the core detector injects into A |
| 9 to 11 us | GP falls with the PX boost, the injection stops near 10.9 us at 75% of the working current |
| 11 to 21 us | the branch current settles near 14 us, VREF follows the 10 pF output pole |

The output pole (about 2.6 us, 12 us to 1%) is now most of what is left, so halving the output RC is not needed.

## Attempts

1. Smaller Miller capacitor (65 x 65 um). A single nominal run settled in 34.8 us, but the phase margin at fast fell to 48 degrees, below the 50 degrees of the specification, so the change was dropped. A longer nulling resistor (L = 200 and 260 um) made the settling worse.
2. Three times the start-up injection into node A (limiter W = 12 um). No gain. The OTA could not follow, because its tail node was still charging.
3. A pull-down on GP while the detector is active (an inverter on the detector output and 4 uA from VBN). No gain with the first-cut OTA, for the same reason. With the current OTA it was tried again at about 10 uA. GP then reaches 0.48 V by 14 us at slow, but the detector, which compares a pfet copy of GP with an nfet reference, releases at slow while GP is still 80 mV above its working point, and the loop's slow last approach then sets the time. The result was 37.5 us against 37.2 us without it, so it was dropped.
4. Three times the current in the bias cascode branches. No gain.
5. PMOS sources of the folded stage at 36/20 (three times the current) with shorter degeneration. Settling 45.9 us, offset 0.305 mV sigma, PSRR at 1 kHz down by 3 dB. Dropped on its own.
6. Pair body tied to VDD, so that the tail node no longer charges the 35 pF of well under the 240/20 pair. Settling 37.4 us, but PSRR at 1 kHz fell to 43 dB through the gate-to-well capacitance. Dropped.
7. Kept: a 4 uA tail (M1 9.6/4), PMOS sources of 0.8 uA (36/20 stacks) and degeneration cut to 4 x 1.41/50 (47 kOhm). The well charges twice as fast and the first stage slews three times faster. At slow the nominal settling time goes from 45.6 to 37.2 us and at tt from 33.6 to about 30 us. The shorter degeneration also raised PSRR at 1 kHz at fast from 54.6 to 56.5 dB, because the fold sinks and the input pair regain headroom. The OTA input offset in `ota_offset.sp` (tt, seeds 1 to 40) rises from 0.265 to 0.296 mV sigma, just over its 0.28 mV share, and the 40-seed spread at slow in the full run is 3.11% against 2.97% before (limit 3.85%). The phase margin at fast is 63 degrees.
8. Kept: the Miller capacitor down from 85 x 85 to 75 x 75 um (about 11.3 pF) and the second-stage sink M13 up from 5 to 8 uA. GP now falls at about 0.25 V/us instead of 0.15 V/us, and the larger sink moves the GP pole out, which pays for the smaller capacitor (phase margin at fast 58 degrees). A 65 x 65 um capacitor with 10 uA gave 30.7 us at slow but only 47.6 degrees at fast, and 70 x 70 um with 10 uA gave 31.6 us and 54.3 degrees. A longer nulling resistor (L = 170 um) bought under 1 degree and slowed the settling. The nominal settling time is now 33.5 us at slow and 27.0 us at tt, and the supply current at tt rises from 31.6 to 34.8 uA.
9. OTA gates on their own diode rail (VBPO, two units from VBN) with the old start-up. The bias loop settled at once after the kick, but the kick still came after the ramp (11.5 us) and VBPO then slewed down at 2 uA, about 0.2 V/us, for 5 us. Kept as the base of what follows. The first cut of the rail ran the tail 45% high (note on the OTA rail finger width).
10. A 0.5 pF MIM capacitor from VDD to BIASOK. The kick fires at 7 us, during the ramp. Kept.
11. One, two, three and eight extra units on VBPO while the core detector is active, without a rail detector: 28.5 us (1.5 units), 27.5 us (2 units), and no settling in 60 us for 3 and 8 units (limit cycle, note on start-up detectors). Dropped in this form.
12. A rail detector (pfet sense 0.42/8, reference of three 0.42/4 nfets, 10-unit pull-down) without the core boost: 27.2 us at slow. With sense L = 12: 28.1 us. With sense L = 16: limit cycle. Kept with hysteresis (attempt 14).
13. Rail detector with 1, 2 and 3 units of core boost: 27.0, 26.3 and 26.5 us at slow, but a limit cycle at fast (59.3 us).
14. Hysteresis on both detectors: 26.7 to 27.2 us at slow, 22.6 to 23.9 us at tt, 18.9 to 19.7 us at fast. Kept, and removed again from the core detector in attempt 22.
15. Injection limiter of 2 and 8 units instead of 4: 27.0 and 26.6 us at slow. No gain, dropped.
16. Four units of core boost on VBPO: 35.8 us at slow. Dropped.
17. About 2 uA into PX while the core detector is active (pfet 4/4 on VBPO behind a switch on COREOK), with 2, 4 and 8 um: 23.7, 20.2 and 25.5 us at slow. Kept at 4 um (20.2 us at slow, 23.4 us at tt, 20.8 us at fast).
18. Doubled core detector (copy W = 16, references W = 2): 19.9 to 20.6 us, release point unchanged. Dropped.
19. Tail boost of 4 um on VBPO behind a switch on COREOK, beside the PX boost: 21.7 us at slow against 20.2 us without. The 0.42 um version cost about 1 us at slow as well. Dropped.
20. Core boost on VBPO cut from two units to one: 18.2 us at slow, 19.3 us at tt, 16.6 us at fast. Kept.
21. The rail reference as two devices in series, which brings the start-up cell from 0.54 to 0.40 uA at tt after release. The rail detector then released at about 85% and slow took 22.3 us. A hysteresis device of 1.5 um brings the active threshold back to about 110%: 18.7 us at slow. Kept.
22. The core detector without its hysteresis. The injection then stops near 75% of the working current instead of near 100%, at the cost of about 2.5 us at slow: 21.4 us at slow (40 seeds 19.4 to 22.9 us), 19.9 us at tt, 16.7 us at fast, 14.5 us at the crossing. Kept, because it releases where the plan puts it and keeps 4 us under the 27 us aim.
23. Half the hysteresis (two 0.42/16 devices in series): release near 90%, 19.4 us at slow and 20.0 us at tt (copy of the start-up deck run by hand, release read at half the injection peak). Dropped.
24. The compensation of the note on the OTA loop at the crossings (80 x 80 um, nulling resistor L = 100 um) alone: 33.8 us at ff_cold with the release at 46.1% (34.8 us and 46.1% before). Kept for the loop, not enough for start-up.
25. A GP pull-down of four VBN units behind a switch on the inverted core detector output, with the new compensation: 25.8 us at ff_cold (release 50.3%) and 24.3 us at slow. With eight units: 28.5 us at ff_cold (release 51.7%) and 26.4 us at slow, because GP then overshoots further. Kept at four units.
26. A 0.5 pF MIM capacitor from PDB to BIASOK, so that the release of power-down kicks the bias loop as the supply ramp does. Wake at slow went from 29.6 to 17.8 us and at ff_cold from 29.0 to 18.8 us, and start-up at slow from 24.2 to 23.7 us. Kept.

27. The mirror bank degenerated by source strips (note on the degenerated mirror bank). The core detector's copy M12 became 24.4/12.2 over 142 kOhm of res_high_po_0p35, 1/6.4 of a bank stack with its source resistance scaled. With twelve strips and a 1/8 copy, ff_cold took 30.2 us with the release at 66.1%, and the release at the ss_hot crossing was 104.7%. With a 1/6.4 copy the release came back to 56.1% and 89.6%, but ff_cold still took 30.1 us, because the degenerated bank moves less with GP and the branch current creeps to its final value after release. Ten strips gave 27.5 us at ff_cold. Kept.

Attempts 24 and 25 were run on copies of the start-up decks of `signoff sim benches/crossings.toml startup --corner ff_cold --samples 0` and `signoff sim signoff/maycurv.toml startup --corner slow --samples 0` with the cell netlists edited, and attempt 26 on copies of the func decks at slow and ff_cold.

## Fast transistors with resistors high

At ff, 1.62 V, 0 C with resistors and capacitors high (ff_cold) start-up took 34.8 us and wake 37.9 us.

- The bias current there is 0.64 uA against 0.80 uA at slow, because the beta multiplier's current falls with the mobility and the resistor squared. Every slew current is a copy of it.
- The PX boost holds X high, so GP can only fall as fast as the second-stage sink (about 5 uA there) discharges the 53 pF of mirror gates, about 0.1 V/us. GP has to fall from 1.25 V to 0.39 V, and the branch current appears only below about 0.55 V, at 12 us.
- The PX boost then overshoots GP to 0.27 V, the branch current peaks at 8 uA and VREF at 1.38 V, and VREF returns through the 10 pF output pole. The detector trips near 44% of its copy while the branch current rises slowly, so the release point fell to 46%.
- Wake has no supply ramp to charge the 0.5 pF kick capacitor, so the bias loop waited for the 80 nA pull-up, 11 us at slow.

The GP pull-down (attempt 25) takes GP past the mirror threshold by 11 us and without the overshoot, so the branch current settles by 18 us and only the output pole is left. The wake capacitor (attempt 26) fires the bias kick within a few nanoseconds of the release of power-down. PDB rises one inverter delay before PDI falls, so the power-down clear of BIASOK takes a small part of the kick.

## Release point of the core detector

The start-up bench prints release_pct, the branch current at the moment the injection last falls through 0.5 uA, against the final branch current. The detector trips at 43 to 47% of its copy, and COREOK then needs 0.2 to 0.4 us to reach the threshold of the injection switch while the PX boost drives the branch current up at about 5 uA/us, so the injection stops later than the trip.

| Case | release_pct |
|---|---|
| tt | 76.3% |
| slow | 75.1% |
| fast | 79.4% |
| 40 seeds at slow | 65.0 to 92.4% |
| 1 us ramp, tt, slow, fast | 76.6%, 76.2%, 83.1% |
| ss, 1.98 V, 100 C, res and cap low | 110.2% |
| 1 ms ramp | no injection above 0.5 uA (prints -1) |

At the crossing the release is still late. The bias current there is 1.5 uA against 0.8 uA at slow, so the reference sits at a larger share of the branch current. The start-up there settles in 14.5 us.

## Status

After attempts 24 to 26. Corners and crossings come from `signoff sim benches/crossings.toml BENCH --corner tt,slow,fast,ss_hot,ff_cold,ss_res_low,ff_res_high --samples 0 -j 4`, the 40 seeds from `signoff sim signoff/maycurv.toml startup --corner slow -j 4`.

| Row | tt | slow | fast | ss_hot | ff_cold | ss_res_low | ff_res_high |
|---|---|---|---|---|---|---|---|
| startup (us) | 20.8 | 23.7 | 18.2 | 18.5 | 24.3 | 18.4 | 24.2 |
| startup_release (%) | 64.6 | 62.2 | 71.7 | 87.6 | 50.4 | 70.1 | 66.7 |
| wake (us) | 14.2 | 17.8 | 11.4 | 10.6 | 18.8 | 11.6 | 17.8 |
| startup_ramp_1us, after the ramp (us) | 12.0 | 14.3 | 10.7 | 7.0 | 10.3 | 10.1 | 12.2 |
| startup_ramp_1ms, after the ramp (us) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| psrr_1k_db at 1.62 V | 61.6 | 61.7 | 58.9 | 54.2 | 59.9 | 55.7 | 59.1 |
| psrr_100k_db at 1.62 V | 33.1 | 34.3 | 33.3 | 42.5 | 32.7 | 40.3 | 34.7 |

| Row | Figure | Run |
|---|---|---|
| startup, 40 seeds, slow, 0 C | 22.7 to 25.1 us, release 53.0 to 74.4% | `signoff sim signoff/maycurv.toml startup --corner slow -j 4` |
| startup_crossing | 18.5 us | `signoff sim signoff/maycurv.toml startup_cross --corner tt --samples 0` |
| iq, tt | 35.8 uA | `signoff sim benches/crossings.toml func --corner tt --samples 0` |

Every figure is from the schematic. The release point at ff_cold is only 0.4% inside its range, and the ss_hot one 7.4%. The detector's reference is a copy of the bias current, whose share of the branch current moves from 0.20 at ff_cold to 0.29 at ss_hot, so a shift of the threshold alone cannot widen both margins. The GP pull-down draws nothing after release, so the supply current is unchanged. The 100 kHz rejection, a stretch goal of 35 dB, is still missed at five of the seven corners.
