# Core and output: zero-current state in the block testbench

The first run of `core_out_ideal.sp` found the right operating point at 27 C, but its temperature sweep settled at VREF near 0 V with a branch current of about 0.2 nA.

Cause:
- The ideal OTA was centred at VDD - 0.65 V. The mirror devices (pfet_01v8, 64/8) need about 1.13 V of VSG at 3.5 uA at tt, so with GP at its centre the bank is off, TA equals TB, and the off state is a valid solution.
- The same offset left 48 uV between the taps when the loop was on, which moved VREF by about 0.14%.
- With the default tolerances the solver stopped with up to 0.5 mV of noise on VREF between neighbouring temperatures.

Fix: the ideal OTA is centred at VDD - 1.13 V, so it turns the bank on from any start. Every temperature is solved as its own operating point from the node set, and the deck sets reltol to 1e-6.

The bank later moved to L=20 for matching, with a VSG of 1.22 V at tt. A centre of 1.13 V then left 10 of 40 mismatch seeds in the off state, so every testbench now centres the OTA at VDD - 1.22 V. The real OTA must reach GP near 0.58 V at tt and about 0.37 V at ss, 1.62 V, 0 C.

## Low-current state with the taps at 0.9 of VBE

With the larger pnp units, `core_out_tc_mismatch.sp` lost 3 to 6 of 20 seeds per group to a second state, in which the branch carries about 0.5 uA, VREF sits near 0.12 V and the taps meet at 0.19 V. The ideal OTA holds GP at its centre there with only 10 uV between the taps, so the state is a true solution of the testbench, not of the circuit with its start-up.

Fix: `core_out_circuit.sp` has a start-up source into node A, 2 uA times ln(1 + exp(80 (0.6 V - VREF))). It pushes the loop out of the low state and gives a few fA at the working point (VREF moves by under 1 uV). A version with a hard switch on the branch current broke the operating point at 0 C with NaN, so the source is smooth.

In `core_ideal_tc.sp` the ideal amplifier had a gain of 1e6. With the taps at 0.9 of VBE the chosen set then gave a ragged sweep (box TC of 464 ppm/C) because the solver did not settle. A gain of 1e5 leaves about 2 uV between the taps and converges at every temperature.
