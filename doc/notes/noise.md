# Output noise

The output noise is held to 200 uV rms from 10 Hz to 1 MHz at every corner (row `noise_rms`), so that 6.6 sigma stays inside half a trim step (1.35 mV) and a single reading at test lands on the right code. The 0.1 to 10 Hz part stays in any average, so the bench prints it as well.

## Bench

`benches/noise.sp` runs `.noise` of the whole circuit at code 16, with the trim pins and PD fed from DC levels through 1 kOhm and 10 pF on VREF. It prints:

| Figure | Meaning |
|---|---|
| `density_10_nv`, `density_1k_nv`, `density_100k_nv` | output density at 10 Hz, 1 kHz and 100 kHz, nV/sqrt(Hz) |
| `noise_rms_uv` | rms from 10 Hz to 1 MHz (the row) |
| `noise_pp_low_uv` | 6.6 times the rms from 0.1 to 10 Hz |
| `noise_BLOCK_uv` | the share of each block in the 10 Hz to 1 MHz rms, from `tools/noise_post.py` |
| `core_body_share_pct` | share of the core's resistor bodies in the output noise power |

This ngspice is built with KLU as its default solver, and stops a noise analysis under it with "Noise simulation is not (yet) supported with 'option KLU'". The deck selects Sparse 1.3 with `.options sparse`.

The first noise analysis writes its integrated plot, which holds every device's share, to `noise_parts.txt`. The post script files each device under a block by its instance path, adds the shares as squares and checks that they add up to the total within 2%. It fails the bench, like a wrong operating point does, when the bodies of the core's res_high_po strips carry less than 5% of the output noise power. We checked this on a copy of the tt run with `noisy=0` altered on every core strip: the body share fell from 16.6% to 0, the heads alone still gave 45 uV (1.1%), and the bench failed. A check on the whole resistor would have passed.

## Contributions by block

Schematic of every block except the core, which is its extracted layout (capacitance only). `signoff sim signoff/maycurv.toml noise --corner tt --samples 0 --out build/signoff/ota-noise`, rms from 10 Hz to 1 MHz:

| Block | Before | After |
|---|---|---|
BLOCK_TABLE

The OTA input pair, fold mirror, fold sources and the resistors of the OTA give white noise, and their share is set by the loop's noise bandwidth (crossover near 200 kHz) and the gain of about 20 from the OTA input to VREF. The core's pnp flicker noise sets the density below about 1 kHz and most of the 0.1 to 10 Hz figure.

## Corners

FIGURES_TABLE

## Bias noise through the second-stage sink

The beta multiplier's noise reached VREF mostly through the second-stage sink M13 of the OTA, whose gate sat on VBN. On copies of the tt run we isolated nodes from the bias noise with an ideal 1 TOhm and 1 F (experiments only):

| Change | Bias share | Total |
|---|---|---|
| none | 250 uV | 473 uV |
| M13 gate isolated | 55 uV | 406 uV |
| OTA PMOS gates (VBPO) isolated | 195 uV | 447 uV |
| 10 pF from VBN to VSS | 132 uV | 423 uV |
| 10 pF from VBP to VDD | 156 uV | 431 uV |
| 1 MOhm and 5 pF on the M13 gate | 85 uV | 412 uV |

Caps on VBN or VBP sit inside the beta loop and slow its start. The gate of M13 now takes VBN through ten 0.35 x 200 um strips (about 2 MOhm) with an nfet MOS capacitor of 80/20 to VSS, a corner near 10 kHz. The strips themselves give 12 uV. While the core detector is active, an nfet across the strips shorts the filter, so the 16 us time constant stays out of start-up, and in power-down the filter node is pulled to VSS.
