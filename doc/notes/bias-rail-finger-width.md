# OTA rail 45% above the old bias

The first cut of the OTA rail branch in maycurv_bias used one nfet of W = 2, L = 4 from VBN and one pfet diode of W = 4, L = 4, meant as two units each. The OTA tail then ran at 3.93 uA at slow instead of 2.69 uA, because VBPO sat 39 mV below VBP. The unit devices of the beta multiplier are single fingers of W = 1 (nfet) and W = 2 (pfet), and the narrow-width effect makes a single wide finger stronger than two unit fingers.

Both devices of the rail branch are now two fingers of the unit width (nf = 2), so VBPO sits at VBP and the tail is back at 2.7 uA at slow.
