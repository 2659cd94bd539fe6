# Latch-up taps beside the pull-up stacks

The first full run of `signoff run signoff/maycurv_ladder.toml` failed DRC on one rule of Magic's full deck, four times: "P-diff distance to N-tap must be < 15.0um (LU.3)". The places were the middle devices of the pull-up columns. Each column of fifteen 0.42/16 PMOS is about 17 um wide and 30 um tall, and its only n-taps were the ring around the n-well, so the middle of a channel lay more than 15 um from any tap. The KLayout deck passed.

We added an n-tap bar, 1 um wide with metal1 on top, from the ring's lower side to its upper side beside every pull-up column, and moved the inverter PMOS 2 um to the right to make room for the third bar. Every p-diffusion now lies within about 10 um of a tap, and the next run passed DRC.
