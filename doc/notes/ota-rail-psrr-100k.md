# Supply rejection at 100 kHz after the OTA rail moved

With the OTA's PMOS gates on VBPO instead of VBP, PSRR at 100 kHz (stretch row, 1.62 V) fell from about 40 dB to 32.5 dB at slow, 31.4 dB at tt and 31.3 dB at fast (schematic, `signoff sim signoff/maycurv.toml psrr --corner CORNER --samples 0`). PSRR at 1 kHz stays at 61.1, 61.0 and 57.3 dB.

A copy of the psrr deck run by hand at tt and 1.62 V gave 31.4 dB with the OTA on VBPO and 39.4 dB with the OTA moved back to VBP and nothing else changed. The following made no difference of more than 1.1 dB:

| Change | PSRR at 100 kHz |
|---|---|
| none | 31.4 dB |
| kick capacitor of the start-up tied to VSS | 31.4 dB (tt, 1.8 V: 36.3 against 36.4 dB) |
| PX boost device disconnected | 36.4 dB at 1.8 V, unchanged |
| rail and core pull-downs on VBPO disconnected | 36.1 dB at 1.8 V, unchanged |
| 5 pF from VBPO to VDD | 31.7 dB |
| 2 pF and 5 pF from VBN to VSS | 31.6 and 32.5 dB |

With the old connection the 35 pF of OTA gates sat inside the beta loop and set how VBP, and with it VBN and the cascode gates, followed the supply at 100 kHz.

## Supply split

To find the path, we gave each block its own supply source in a copy of the psrr deck (tt, 1.62 V, schematic, same operating point as the bench) and put the AC source on one block at a time. The five parts, added as phasors, give the whole run's 0.0208 at 100 kHz.

| Block whose supply carries the ripple | VREF/VDD at 1 kHz | VREF/VDD at 100 kHz |
|---|---|---|
| maycurv_out (PMOS bank and pin defaults) | 0.064 at +88 deg | 2.70 at -8 deg |
| maycurv_ota | 0.058 at -86 deg | 2.35 at +171 deg |
| maycurv_bias | 0.0091 | 0.32 at +171 deg |
| maycurv_startup | 0.00001 | 0.040 |
| trim decoder | 0.00007 | 0.00004 |
| all together | 0.00085 (61.4 dB) | 0.0208 (33.6 dB) |

The bank's sources and the OTA output that drives its gates both sit on VDD, so their two large terms cancel, and the bias term cancels most of what is left. Each term rises at 20 dB per decade from a few kHz, which is the loop gain falling, so the supply rejection at 100 kHz is set by the OTA loop gain there and not by one coupling path. Capacitors that make one node follow VDD upset the balance and made it worse or changed nothing:

| Change (tt, 1.62 V) | VREF/VDD at 100 kHz |
|---|---|
| none | 0.0208 |
| 5 pF and 20 pF from GP to VDD | 0.0210 and 0.0216 |
| 5 pF from VCP to VDD | 0.0200 |
| 5 pF from VBPO to VDD | 0.0202 |
| 1 pF and 3 pF from the first-stage output X to VDD | 0.0230 and 0.0278 |
| 2 pF from VBN to VSS | 0.0201 |

## Loop gain against phase margin

More loop gain at 100 kHz does raise the figure. With the Miller capacitor C1 at 72 x 72 um and 64 x 64 um instead of 80 x 80 um, VREF/VDD at 100 kHz fell to 0.0181 and 0.0144. With C1 at 66 x 66 um in a copy of the design, `signoff sim` gave PSRR at 100 kHz of 35.6 dB at tt, but a phase margin of 46.0 deg at tt (44.1 deg at 100 C) and 35.1 deg at the ss crossing of 1.98 V and 100 C, against the specification's 50 deg. Phase margin is a binding row and the 100 kHz figure a stretch row, so C1 stays at 80 x 80 um.

Meeting 35 dB at 100 kHz needs about 25% more loop gain there without a lower phase margin, which means a faster non-dominant pole (a second stage with more current, or less capacitance on GP than the 53 pF of the bank gates). Neither fits the supply current budget as it stands. The row gates nothing, so it is printed as missed with its best figure, 33.1 dB at tt.

## Met with the degenerated bank

With the bank degenerated (note on the degenerated bank) the ripple on GP reaches the branch through a lower transconductance, and the clean-clone CI run of commit 038acd7 gives 41.1 dB at tt, 41.2 dB at slow and 43.6 dB at fast, and `make crossings` on that design 37.7 to 46.9 dB at the four crossings. The clean-clone CI run of commit 1f1e0ca gives 40.0, 40.1 and 42.0 dB, and the crossings of that design 38.6 to 45.1 dB. The stretch row is met everywhere, and it has left `signoff/pending`.

With the core, the bank, the ladder and the OTA extracted into every row, the whole sign-off run of commit 8cdb86e gives 41.4, 43.1 and 39.7 dB at tt, slow and fast, so the stretch row is still met on the locked corners. `make crossings` on commit 800a73e gives 33.4 dB at ss, 1.98 V, 100 C and 31.6 dB at ss, 1.62 V, 0 C, resistors and capacitors low, under the stretch bar, and 36.8 and 37.7 dB at the two ff crossings. The crossings are outside sign-off and the row gates nothing, so this is recorded in the crossings note and not worked on.
