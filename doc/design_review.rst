Design review
=============

The plan was reviewed before design work by readers who had no part in it and worked from the
specification, the plan, the locked limits and the kit's model cards. Their findings are kept
below with the fix taken and the test or run that covers each. A second reading of the plan
added cases S1 to S4. No limit was eased for any of them.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Trim steps of equal ohms are 0.3% of the sample's own value, so a seed 2.9% high lands
       more than half a step from 0.900 V.
     - serious
     - Geometric ladder, VREF(c) = 0.900 V x 1.00298^(c - 16), span +4.56% and -4.65%. The
       ratio sits just under 1.003 so that the nearest code keeps inside half a step with the
       step spread of a real sample.
     - Unit tests of the trim search on the ladder equation (sweep of +-4.5%, and a linear
       ladder that misses); rows ``trim`` and ``trim_samples``; the ``codes`` bench with rows
       ``trim_step_min``, ``trim_step_max``, ``trim_low_end`` and ``trim_high_end`` at every
       corner.
   * - R2
     - Small trim steps in the core's narrow unit resistor are mostly contact head, which has
       no TC, so the code moves the TC.
     - serious
     - Steps are 5.73 um res_high_po strips and the tap switch is at most 50 Ohm.
     - Rows ``tc_code0`` and ``tc_code31`` (bench ``tc_ends``) at slow and fast.
   * - R3
     - The taps multiply the OTA offset on its way to the summing nodes, and a tap-ratio
       mismatch acts as an offset of VBE times the mismatch.
     - serious
     - Q2 of 24 units, taps near 0.65 of VBE, input pair and taps sized from the solved
       sensitivity.
     - ``make offset`` (1 mV in series with the OTA input, tt) against the hand figure, both
       in the offset note; row ``spread``.
   * - R4
     - With an NMOS second stage the mirror gates follow VSS above the dominant pole, and
       50 dB at 1 kHz would need a crossover near 2.3 MHz.
     - serious
     - Folded-cascode first stage and a PMOS common-source second stage under the Miller
       capacitor, so the mirror gate rail follows VDD.
     - Rows ``psrr`` and ``pm`` at every corner. The loop bench at 0 C and 100 C at each
       corner is still to come.
   * - R5
     - A start-up released on the level of VA cannot sit between the separatrix and the
       working point at every corner.
     - serious
     - Release on current, when a copy of the branch current passes about 70% of a
       bias-derived current; the bias loop has its own current-sensed path.
     - Rows ``startup`` (40 seeds, slow) and ``startup_corners``; the bench fails unless the
       final state is the working one. Runs at the crossings and with 1 us and 1 ms ramps
       are still to come.
   * - R6
     - The pnp IS follows the res corner, which tilts VREF by about +-12 ppm/C after trim.
     - serious
     - Typical slope set near +1 ppm/C, every other TC term held to about 8 ppm/C.
     - Row ``tc`` at slow and fast. Crossed res and FET corners are still to come.
   * - R7
     - R1/R3 = XTI - 1 ignores Q3's real emitter current and the resistor TC.
     - moderate
     - Q3's ratio and R1/R3 taken from a recorded TC sweep at tt.
     - The curvature sweep note; rows ``tc_typ`` and ``model`` (the model is still to come).
   * - R8
     - An open PD or TRIM pin drifts to mid-rail and the input stages draw tens of uA.
     - moderate
     - Weak pull-up on PD and weak pulls of TRIM to code 16.
     - Row ``ipd``. The run with pins through 1 GOhm and the Icarus reset test with PD and
       TRIM at z are still to come.
   * - R9
     - A 15 us settling target cannot be met after a 10 us ramp.
     - moderate
     - Target 25 us, limit 30 us unchanged.
     - Rows ``startup``, ``startup_corners``, ``wake``, ``startup_ramp_1us``,
       ``startup_ramp_1ms`` and ``startup_crossing``; the note on start-up settling keeps the
       analysis and the attempts.
   * - R10
     - The decoder's leakage exceeds its power-down line, and a fault on a sampled row would
       rerun 40 seeds at three corners.
     - moderate
     - Budget split updated; faults are aimed at rows without samples.
     - Row ``ipd``; CI wall time printed by ``.ci/run``.
   * - S1
     - Tap, mirror, resistor and pnp mismatch tilt the trimmed TC, and no row runs TC on
       mismatch seeds.
     - serious
     - Row ``tc_samples``: TC after trim on 10 mismatch seeds at every corner, limit
       25 ppm/C. Q1 and Q3 of 12 units and Q2 of 96, taps at 0.897 of VBE with R1a and R2a
       in three parallel strings, and a mirror bank at 1.5 times the area of the 64/20 unit.
     - Row ``tc_samples``. The block testbench ``core_out_tc_mismatch.sp`` splits the slope
       spread by mismatch group (pnp, tap resistors, other resistors, MOSFETs), as kept in
       the note on TC of mismatch samples.
   * - S2
     - A seed stuck at zero current or with the injection still on settles early at a wrong
       level and passes the start-up row.
     - serious
     - The start-up bench runs to 80 us and reports 999 us unless the final VREF is within
       4.5% of 0.900 V, the branch and bias currents are in range and the injection is off.
     - ``benches/startup.sp``; rows ``startup`` and ``startup_corners``.
   * - S3
     - Off tap switches leak at 100 C and lower VREF at high codes, spoiling the TC of a
       sample trimmed there.
     - serious
     - Rows of TC at codes 0 and 31 at slow and fast. With the 24 um tap switches the TC at
       either end is at most 4.8 ppm/C in the full run, so the switches were not resized.
     - Rows ``tc_code0`` and ``tc_code31`` (bench ``tc_ends``).
   * - S4
     - No bench sweeps the trim codes, so a swapped tap or a wrong step length outside the
       codes that the search visits passes every row.
     - serious
     - Sweep of all 32 codes at 27 C at each corner, with rows for the smallest and largest
       step and for codes 0 and 31 against code 16.
     - Bench ``codes``; rows ``trim_step_min``, ``trim_step_max``, ``trim_low_end`` and
       ``trim_high_end``.
