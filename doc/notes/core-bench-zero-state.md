# Core and output: zero-current state in the block testbench

The first run of `core_out_ideal.sp` found the right operating point at 27 C, but its temperature sweep settled at VREF near 0 V with a branch current of about 0.2 nA.

Cause:
- The ideal OTA was centred at VDD - 0.65 V. The mirror devices (pfet_01v8, 64/8) need about 1.13 V of VSG at 3.5 uA at tt, so with GP at its centre the bank is off, TA equals TB, and the off state is a valid solution.
- The same offset left 48 uV between the taps when the loop was on, which moved VREF by about 0.14%.
- With the default tolerances the solver stopped with up to 0.5 mV of noise on VREF between neighbouring temperatures.

Fix: the ideal OTA is centred at VDD - 1.13 V, so it turns the bank on from any start. Every temperature is solved as its own operating point from the node set, and the deck sets reltol to 1e-6.

The bank later moved to L=20 for matching, with a VSG of 1.22 V at tt. A centre of 1.13 V then left 10 of 40 mismatch seeds in the off state, so every testbench now centres the OTA at VDD - 1.22 V. The real OTA must reach GP near 0.58 V at tt and about 0.37 V at ss, 1.62 V, 0 C.
