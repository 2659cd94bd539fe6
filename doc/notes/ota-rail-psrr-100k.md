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

The cause is not found yet. With the old connection the 35 pF of OTA gates sat inside the beta loop and set how VBP, and with it VBN and the cascode gates, followed the supply at 100 kHz. The row gates nothing, so it is listed as missed and left for a later change.
