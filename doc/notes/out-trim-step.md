# Output: trimmed error just over half a step

The first ladder followed VREF(c) = 0.900 V x 1.003^(c - 16) exactly. On that ladder the worst landing of the nearest code is 0.1498%, only 0.0002% inside the 0.15% limit. In the 40-seed run of the `trim` bench at slow (`signoff sim signoff/maycurv.toml trim --corner slow`, schematic) sample 34 trimmed to 0.1502%, because the local step was a little above 0.300% once the tap switch and the mismatch of that sample were added.

Fix: the ladder ratio is 1.00298, so a step is 0.298% and the worst landing is about 0.149% with room for the step spread seen in the code sweep (0.2998% to 0.3001% at tt). Code 0 then sits at -4.65% and code 31 at +4.56% of code 16, which still covers the untrimmed spread of 3.85% with margin. The unit test of the trim search runs on the same ratio.
