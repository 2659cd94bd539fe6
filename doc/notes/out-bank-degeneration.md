# Output: degenerated mirror bank

Each stack of the mirror bank (A, B, the two C stacks and OUT) is one pfet_01v8 of 156/12.2 (20 fingers of 7.8 um) with ten res_high_po_2p85 strips of the core's unit (L = 18.2) in its source, under the 16/1 cascode on VCP. The strips are single instances in series, so each draws its own mismatch. At 3.5 uA they drop about 78 mV. The loop sets the branch current to VREF over R_OUT, so the drop is VREF Rs/R_OUT, and it is flat in temperature because Rs and R_OUT are made of the same unit.

A threshold draw dVth of a stack gives a ratio error of (gm/I) dVth / (1 + gm Rs). The bank trimmed at 27 C keeps whatever part of that error moves with temperature. Without degeneration the error follows gm/I, which falls by about 17% from 0 C to 100 C. With gm Rs near 0.9 the relative move is about half as large (9.5%), and the error itself is about 60% of the former one.

The gate area on GP is that of the former stacks (two 78/12.2 in series), so the GP load stays near 53 pF. The single device has four times the W/L of the former stack, so its VSG is lower by about the drop on the strips. At tt and 27 C the stack needs 1.196 V from VDD to GP, strips included, against 1.212 V before.

| Stack | Devices | Source strips | Drop at 3.5 uA |
|---|---|---|---|
| A, B, C1, C2, OUT | pfet_01v8 156/12.2, nf = 20 | 10 x res_high_po_2p85, L = 18.2 | 78 mV |
| cascodes | pfet_01v8 16/1, nf = 2, gate on VCP | none | |

## Ratio drift of one stack

`benches/blocks/bank_ratio_drift.sp` feeds a diode-connected stack with the branch current (0.9 V over 124 core units, 3.5 uA at 27 C) and moves the gate of an equal copy by 1 mV, with its drain held at the diode's voltage. It prints the ratio error per mV at 0, 27 and 100 C and the VSG. The run is `ngspice -b bank_ratio_drift.sp` from `benches/blocks` with sign-off's ngspice start-up file, tt header of `tools/corner_header.py` (schematic devices).

| Stack | 0 C (%/mV) | 27 C (%/mV) | 100 C (%/mV) | Drift, 0 to 100 C (%/mV) | VSG at 27 C |
|---|---|---|---|---|---|
| two 78/12.2 in series (former bank) | 1.032 | 0.977 | 0.864 | 0.168 | 1.212 V |
| one 150/12.2 over 12 units | 0.560 | 0.546 | 0.513 | 0.047 | 1.221 V |
| one 156/12.2 over 10 units (drawn) | 0.629 | 0.612 | 0.571 | 0.058 | 1.196 V |
| one 156/12.2 over 12 units | 0.561 | 0.547 | 0.515 | 0.047 | 1.215 V |
| one 156/12.2 over 14 units | 0.507 | 0.495 | 0.468 | 0.039 | 1.234 V |
| two 78/12.2 in series over 12 units | 0.469 | 0.458 | 0.431 | 0.039 | 1.329 V |
| two 78/12.2 in series over 8 units | 0.573 | 0.555 | 0.517 | 0.056 | 1.290 V |
| one 200/9.5 over 12 units | 0.576 | 0.561 | 0.527 | 0.049 | 1.188 V |

The 150/12.2 device over 12 units drifts 0.047 %/mV against 0.168 %/mV for the former stack, which confirms the 0.044 and 0.164 %/mV of finding E1 within the accuracy of the deck. Two devices in series over the strips drift as little, but their VSG is 0.1 V higher, and that headroom is not there at slow. The drawn bank takes ten units rather than twelve because of start-up (see below), for a drift of 0.058 %/mV, a third of the former one.

## Headroom and VCP

The strips take the drop out of the stack's source, but the single device needs less VSG, so GP moves only a little. The OUT cascode has the least room, at code 31 where VREF is highest. VCP now comes from a 0.42/16 diode (L = 11 before), about 50 mV lower at slow, which moves room from the cascodes, which had plenty, to the stacks.

`benches/blocks/bank_headroom.sp` solves the whole circuit at slow (ss, 1.62 V, 0 C) and code 31 and prints VDS over VDSAT of every bank device, of the OTA's cascodes and sources, and of the second-stage sink, whose VDS is GP. It is run with `ngspice -b bank_headroom.sp` from `benches/blocks` (schematic leaves, extracted core not included). The last row was run with sign-off's ngspice start-up file (`set ngbehavior=hsa` and the rest), the first three without it, which moves VCP by a few mV.

| Design | VREF | GP | VCP | Stacks | OUT cascode | Other cascodes | OTA M10, M11 | OTA M8c, M9c | GP sink M13 |
|---|---|---|---|---|---|---|---|---|---|
| former bank, VCP from L = 11 | 0.9425 V | 0.366 V | 0.146 V | 136 mV | 297 mV | 523 mV | 663, 350 mV | 169, 168 mV | 199 mV |
| 12 units, VCP from L = 11 | 0.9425 V | 0.349 V | 0.146 V | 111 mV | 297 mV | 523 mV | 663, 350 mV | 169, 168 mV | 181 mV |
| 12 units, VCP from L = 16 | 0.9425 V | 0.349 V | 0.095 V | 153 mV | 255 mV | 481 mV | 620, 308 mV | 211, 210 mV | 181 mV |
| 10 units, VCP from L = 16 (drawn) | 0.9425 V | 0.369 V | 0.102 V | 164 mV | 261 mV | 487 mV | 621, 329 mV | 214, 213 mV | 206 mV |

Every device keeps more than 100 mV over VDSAT at slow and code 31, the stacks 164 mV against 136 mV before. The second stage still pulls GP to its working point there, and its sink keeps 206 mV over VDSAT. At tt and at fast (1.98 V, 100 C), also at code 31, every bank device and the OTA's cascodes keep more than 240 mV (12-unit bank, same deck with the tt and fast headers). At slow VCP sits close to VSS, so the 0.4-unit sink that feeds the VCP diode runs near the edge of saturation. VCP only needs to be low enough, so that is harmless.

## Start-up sense copy

The core detector senses the branch through a copy on GP (M12 of maycurv_startup). With the bank degenerated, the copy must be degenerated in proportion, or it would follow GP along another curve. M12 is now 24.4/12.2 (three fingers) over four res_high_po_0p35 strips of L = 34.7 (142 kOhm), which is 1/6.4 of a bank stack with 6.4 times its source resistance. In a DC sweep of GP at slow the copy stays within 2% of its ratio to a bank stack from 0.25 V to 0.6 V. Narrow strips are used because the copy's TC is not in VREF, and its ratio only has to hold well enough to land the release inside the window.

A copy of 1/8, as before, released later than the former one. The degenerated bank has a lower transconductance from GP, so the loop's last approach after release is slower, and the branch current is further along when the injection stops. The copy was raised to 1/6.4 to bring the release at ss, 1.98 V, 100 C back under 95%.

With the final OTA (note on OTA drift and noise) the loop approaches faster after release, and `make crossings` found the release at ss, 1.98 V, 100 C, resistors low at 98.1% with the 1/6.4 copy, outside the 50 to 95% window (at ff, 1.62 V, 0 C, resistors high it was 61.4%). The copy is now 1/5.4 of a bank stack (28.9/12.2 over four 0.35 x 29.28 strips, about 120 kOhm), which centres the two ends on the window. On copies of the whole run's start-up decks with the new copy (sign-off's ngspice start-up file): 86.5% at ss_hot, 55.3% at ff_cold, 65.7% at ss_res_low, 79.8% at ff_res_high, and 71.7%, 62.2% and 76.8% at tt, slow and fast, with start-up times 18.0 to 23.5 us; wake 24.3 us at slow and 23.7 us at ff_cold. The planted fault on the detector's reference (startup_reference_width) then releases at 45.2% at slow and is still caught there.

The copy has since moved into the bank as four bank fingers over 50 core units (note on the sense copy in the bank).

## Attempts

| Attempt | Design | Run | Figure |
|---|---|---|---|
| 1 | 12 units, sense copy 1/8 (19.5/12.2 over 213 kOhm) | `signoff sim signoff/maycurv.toml startup --corner slow --samples 0`, `startup_ff_cold --corner tt`, `startup_cross --corner tt` | slow 26.7 us, release 80.1%. ff_cold 30.2 us (missed), release 66.1%. ss_hot 18.4 us, release 104.7% (outside 50 to 95%) |
| 2 | 12 units, sense copy 1/6.4 (24.4/12.2 over 170 kOhm) | `startup_ff_cold`, `startup_cross` as above | ff_cold 30.1 us (missed), release 56.1%. ss_hot 18.5 us, release 89.6% |
| 3 | 12 units, the former VCP (L = 11) | copy of the ff_cold start-up deck of attempt 2 with the bias netlist edited, run by hand with sign-off's start-up file | ff_cold 29.9 us. VCP is not the cause |
| 4 | 8 and 10 units, copy 1/6.4 with its resistor scaled | the same deck with the generated bank and start-up netlists | ff_cold 25.4 us (8 units), 27.5 us (10 units) |
| 5 | 10 units, copy 1/6.4 (drawn) | the runs of the table below | every start-up row met |

At ff_cold the branch current stops near 87% of its final value when the injection ends and then creeps up for about 10 us, because GP moves the degenerated bank less. Each unit of degeneration costs about 1.2 us there. Ten units keep 2.5 us of margin to the 30 us limit and a drift of a third of the former one.

## Results

Every figure below is from `signoff sim signoff/maycurv.toml BENCH --samples 0 --out build/signoff/bank-BENCH` at the corners named, with the extracted core and the other leaves as schematics, on the drawn bank (ten units). The former figures are those of the status table of the note on start-up settling and of the README.

| Row | Corner | Former | Now |
|---|---|---|---|
| tc, tc_typ | tt, slow, fast | 2.43, 3.24, 1.81 ppm/C | 2.53, 3.32, 1.80 ppm/C |
| startup_corners, startup_release | slow | 23.7 us, 62.2% | 25.2 us, 69.1% |
| startup, 10 seeds (`--samples 10`) | slow | 22.7 to 25.1 us over 40 seeds | 24.1 to 26.0 us, release 66.0 to 81.4% |
| startup_crossing (release) | ss, 1.98 V, 100 C, res low | 18.5 us (87.6%) | 18.2 us (92.5%) |
| startup_ff_cold, startup_release_ff_cold | ff, 1.62 V, 0 C, res high | 24.3 us, 50.4% | 27.5 us, 57.1% |
| pm, pm_temps | tt, slow, fast, 0 to 100 C | 59.7 deg least | 77.0 deg least (fast, 100 C), crossover 80 to 102 kHz |
| pm_ss_hot | ss, 1.98 V, 100 C, res low | 54.3 deg | 74.2 deg |
| pm_ss_res_low | ss, 1.62 V, 0 C, res low | 54.3 deg or more | 79.6 deg |
| psrr, psrr_100k | tt, 1.62 V | 61.6 dB, 33.1 dB | 60.8 dB, 33.2 dB (100 kHz is a missed stretch goal, as before) |
| iq | tt | 35.8 uA | 35.8 uA |
| ipd | fast | 0.25 uA | 0.25 uA |
| wake | tt, fast | 14.2 us, 11.4 us | 14.7 us, 12.0 us |
| vref_typ, trim | tt | -0.011%, 0.011% | -0.010%, 0.010% |
| model | tt | 0.0091 mV | 0.0091 mV |

The lower transconductance of the degenerated bank moves the loop's crossover from about 157 kHz to 80 to 102 kHz at the corners, and the phase margin rises by 17 to 20 degrees. The supply rejection at 1 kHz is almost unchanged, because ripple on GP reaches the branch current through the same degenerated transconductance as the loop's correction. Start-up is slower at slow and ff_cold by 1.5 and 3.2 us, and the 10 seeds at slow reach 26.0 us, at the 26 us design target and 4 us inside the limit.

## Mismatch split

The whole-circuit split of `tools/slope_split.py` gives the end-point slope of VREF from 0 C to 100 C at code 16 with every draw on and with one group's draws alone, over 20 seeds at tt. For this note the bank was one group: every device and strip of the A, B, C1, C2 and OUT stacks and their cascodes. Every other instance of the circuit was the second group. The runs were `signoff sim benches/split.toml split --corner tt --samples 20 -j 1` on the design before and after the change, each from a scratch copy of the tree in which the group table of the script held those two groups (extracted core, schematic of the other leaves).

| Design | All draws | Bank alone | All other draws |
|---|---|---|---|
| former bank (two 78/12.2 in series) | 12.4 ppm/C | 6.4 ppm/C | 8.8 ppm/C |
| degenerated bank (156/12.2 over 10 units) | 8.8 ppm/C | 3.1 ppm/C | 8.7 ppm/C |

The bank's share falls from 6.4 to 3.1 ppm/C sigma, close to its 3 ppm/C line. The former figure agrees with the 6.2 ppm/C of the earlier split by hand. The other draws keep the same values in both runs (their slopes agree seed by seed within 0.4 ppm/C), while the bank's draws differ, because the strips add instances. Seed 10, the worst seed of `tc_samples`, goes from +33.2 to +23.4 ppm/C in end-point slope.
