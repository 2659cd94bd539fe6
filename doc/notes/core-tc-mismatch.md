# TC of mismatch samples

The row tc_samples (TC after trim on 10 mismatch seeds at slow and fast) misses its 25 ppm/C. In the full run `signoff run signoff/maycurv.toml` (schematic) 3 of the 20 seeds are over the limit, the worst at 31.3 ppm/C, while the corners without mismatch stay under 4 ppm/C. The trim scales VREF by a ratio, so it leaves the tilt that a seed's mismatch puts on VREF.

## Cause

The block testbench `benches/blocks/core_out_tc_mismatch.sp` runs 20 seeds at tt and code 16 with the ideal OTA and ideal bias, and takes the end-point slope of VREF between 0 C and 100 C. It repeats the seeds with only the pnp IS draw on and with every draw but that one. Seeds that fall into the zero-current state of this testbench at one of the temperatures are counted and left out (3 of 20 in the runs with the resistor and MOSFET draws on).

| Mismatch on | Seeds used | Mean slope | Sigma of the slope |
|---|---|---|---|
| all | 17 | -0.7 ppm/C | 17.9 ppm/C |
| pnp IS only | 20 | +0.2 ppm/C | 12.1 ppm/C |
| all but the pnp IS | 17 | -1.1 ppm/C | 11.5 ppm/C |

The two halves add in quadrature to the whole, so the OTA is not needed to explain the miss. With a sigma near 18 ppm/C and the corner tilt on top, about one seed in six is expected over 25 ppm/C, as seen.

The kit's IS draw for pnp_05v5 is 0.22% per unit, which would move VBE by a PTAT 56 uV and tilt VREF by under 2 ppm/C. In a scratch run of a single unit at a fixed 1.8 uA (not kept as a testbench), the difference between two seeds was instead +99 uV at 0 C and -141 uV at 100 C, crossing zero near 45 C. The draw therefore changes the slope of VBE, not just its level, and the core carries that slope difference between Q1 (one unit) and Q2 (24 units) into VREF with the PTAT gain R_OUT/R0 of about 5.6. Q3 (one unit) adds a smaller share through R3 and R4.

## Fix, not yet made

- Q1 and Q3 of four units each and Q2 of 96 would cut the pnp share by two, to about 6 ppm/C. The lower current density moves VBE by about 36 mV, so R0, R1 and R3 must be taken again from the curvature sweep.
- The resistor and mirror share needs its own split before the areas are chosen. The resistor units and the bank are already large (see the note on core matching), so the remaining term must be found first.

The row stays in signoff/pending until one of these lands.
