# OTA supply rejection at the fast corner

At ff, 100 C and 1.62 V the whole circuit gave 45.7 dB of PSRR at 1 kHz against a limit of 50 dB. The ripple on VREF came from the OTA input difference (TB - TA) that the loop needs to hold GP on VDD.

## Cause

The output node X must follow VDD, because it drives the PMOS second stage, while the diode node Y of the fold mirror stays referred to VSS. The NMOS fold cascode on the X side (M6) therefore sees the whole ripple on its drain. Its output resistance is gm6 ro6 times the resistance at FP, and at ff and 100 C that resistance was set by the input pair, which had only 50 mV over VDSAT (gm/gds about 20). Two trends meet there: the tail node falls with temperature (the taps sit at 0.37 V and the lvt VSG drops), and FP rises, because VCN climbs from VBN + 0.21 V at 0 C to VBN + 0.29 V at 100 C.

We ruled out the other candidates by replacing each bias line at the OTA with a copy that holds its DC value and follows VDD (or VSS) exactly. With VBP, VBN, VCP and VCN all ideal the input difference moved by less than 0.5 dB, so the poor tracking of VCP (the diode sink in maycurv_bias sits near triode at 1.62 V) is not what limits the rejection. The loop gain at 1 kHz (37 dB) reduces the bank's own supply term to well below the OTA term. Tying the pair body to VDD gave the pair its headroom back but coupled the ripple into the taps through the gate-to-well capacitance, and VREF got worse.

## Fix

M6 and M7 go from 16/1 to 32/8 (nf = 4). The longer channel raises gm ro of the cascode, and the higher VGS lowers FP by about 25 mV, which moves headroom from the fold sinks to the input pair. At ff and 100 C the pair now has 69 mV over VDSAT and the sinks 73 mV.

## Results

Whole circuit, schematic, `signoff sim signoff/maycurv.toml psrr|loop --corner X --samples 0`, AC on VDD at 1.62 V:

| Corner | psrr_1k_db before | psrr_1k_db after | psrr_100k_db after | pm_deg after |
|---|---|---|---|---|
| tt | 57.8 | 59.3 | 32.2 | 80.1 |
| slow | 56.5 | 58.0 | 32.5 | 85.2 |
| fast | 45.7 | 54.6 | 33.1 | 73.7 |

The tt and slow figures before the change were taken on the earlier core and mirror bank, and the fast one on the current ones. The input offset in `ota_offset.sp` (tt, seeds 1 to 40) is 0.262 mV sigma with a mean of -44 uV.

The fast corner is still 0.4 dB short of 55 dB, and 100 kHz misses its 35 dB goal at every corner. The remaining margin at ff and 100 C is set by the temperature drift of VCN. A VCN generator that tracks the fold cascode's own VGS would let FP fall with temperature instead of rising. A first try with two stacked wide diodes overshot (VCN fell 1.8 mV/K and the sinks left saturation at 100 C), so the bias cell is unchanged for now.

After the first stage and the compensation were retuned for start-up speed (see the note on start-up settling), the whole circuit gives the following in the full run `signoff run signoff/maycurv.toml` (schematic):

| Corner | psrr_1k_db | psrr_100k_db | pm_deg |
|---|---|---|---|
| tt | 61.1 | 40.7 | 63.9 |
| slow | 61.7 | 40.3 | 66.7 |
| fast | 56.3 | 42.1 | 58.1 |

The fast corner now clears 55 dB and every corner meets the 35 dB goal at 100 kHz.
