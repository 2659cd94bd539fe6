# Bank well taps

The first bank layout tied its n-well only through the n-tap ring around it. The finger rows are 299 um long, so most of every finger lay far from the ring. `signoff run signoff/maycurv_bank.toml --only drc -j 1 --out build/signoff/bank-drc1` failed Magic's latch-up rule LU.3 (p-diffusion distance to an n-tap must be under 15 um) at 174 places.

We added an n-tap strip across the well above every device row: one over the row of cascodes and clamps and one between each pair of finger rows (five in all). Each strip is 0.6 um of n-tap with its contacts and local interconnect, and it joins the ring's local interconnect at both ends, so it needs no metal of its own. The farthest p-diffusion now lies under 10 um from a tap. The strips sit between a row's gate track and the channel of the row above, which cost 1.2 um of height above the bottom row and nothing between the finger rows.

The same run then gave no DRC error, and LVS matched.
