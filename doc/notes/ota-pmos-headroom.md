# OTA: PMOS threshold and headroom

The first cut used pfet_01v8 for the input pair and a low-voltage cascode mirror as the PMOS load of the folded stage. At tt the long-channel pfet_01v8 needs about 1.1 V of VSG at 1 uA, so the tail node sat at 1.55 V with the inputs at 0.45 V, and the tail had 60 mV over VDSAT. At 1.62 V, 0 C and ss the stage could not bias at all. The diode node of the PMOS mirror sat near 0.37 V, which left the diode-side NMOS cascode in triode.

We made three changes:
- The input pair is pfet_01v8_lvt (VSG about 0.55 V at tt). Its Pelgrom coefficient is about twice that of pfet_01v8, so the pair is 64/15 um (960 um2) to hold the offset.
- The PMOS load is two fixed sources on VBP under VCP cascodes, and the current mirror that turns the stage single-ended moved to the NMOS fold devices (gates on the diode-side cascode drain, cascodes on VCN). VBN then biases only the second-stage load.
- The second-stage PMOS is wide and short (24/0.5), so the first-stage output sits near VDD - 0.95 V, between the NMOS and PMOS cascodes.

Every device then kept at least 140 mV over VDSAT in the open-loop testbench at tt, slow and fast, from 0 C to 100 C. The source degeneration added later for offset brings the fold sinks down to 75 mV at slow and 100 C, and every other device keeps at least 115 mV.

## Taps at 0.9 of VBE

The taps moved from 0.654 to 0.897 of VBE (see the note on TC of mismatch samples). The open-loop testbenches now hold the inputs at the tap voltage of the core at each corner, taken from the ideal-OTA testbenches of the core: 0.57 V at tt and 27 C, 0.62 V at slow, 1.62 V, 0 C, and 0.43 V at fast, 1.98 V, 100 C. At slow the tail keeps less room as the inputs rise:

| Device at slow, 1.62 V | Inputs at 0.45 V, 0 C | Inputs at 0.62 V, 0 C | Inputs at 0.62 V, 100 C |
|---|---|---|---|
| Tail (M1) | 349 mV | 179 mV | 316 mV |
| Input pair (M2, M3) | 641 mV | 810 mV | 580 mV |
| Fold sinks (M4, M5) | 71 mV | 71 mV | 20 mV |

The tail and the pair keep more than 100 mV over VDSAT. The fold sinks do not move with the inputs. They sit at 71 mV at 0 C and 20 mV at 100 C at slow, below the 100 mV target of the plan but in saturation, as they did before the taps moved.
