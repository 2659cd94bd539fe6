Design review
=============

The plan was reviewed before design work by readers who had no part in it and worked from the
specification, the plan, the locked limits and the kit's model cards. Their findings are kept
below with the fix taken and the test or run that covers each. A second reading of the plan
added cases S1 to S4, a review of the first whole circuit added D1 to D8, and a review of the
drawn core added E1 to E4. No limit was eased
for any of them.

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
     - Rows ``psrr``, ``pm`` and ``pm_temps`` (0 C and 100 C) at every corner.
   * - R5
     - A start-up released on the level of VA cannot sit between the separatrix and the
       working point at every corner.
     - serious
     - Release on current, when a copy of the branch current passes about 70% of a
       bias-derived current; the bias loop has its own current-sensed path.
     - Rows ``startup`` (40 seeds, slow) and ``startup_corners``; the bench fails unless the
       final state is the working one; rows ``startup_release``, ``startup_ramp_1us``,
       ``startup_ramp_1ms`` and ``startup_crossing``; the crossings note.
   * - R6
     - The pnp IS follows the res corner, which tilts VREF by about +-12 ppm/C after trim.
     - serious
     - Typical slope set near +1 ppm/C, every other TC term held to about 8 ppm/C.
     - Row ``tc`` at slow and fast; the crossings note (ss with low resistors, ff with high).
   * - R7
     - R1/R3 = XTI - 1 ignores Q3's real emitter current and the resistor TC.
     - moderate
     - Q3's ratio and R1/R3 taken from a recorded TC sweep at tt.
     - The curvature sweep note; row ``tc_typ``; row ``model`` (bench ``model``), in which the
       Verilog-A model takes Q3's real emitter current and the resistors' body and head
       from block benches and must follow the whole circuit within 0.5 mV at every corner;
       the planted fault ``curvature_stack_open`` (one curvature stack off Q3) fails it.
   * - R8
     - An open PD or TRIM pin drifts to mid-rail and the input stages draw tens of uA.
     - moderate
     - Weak pull-up on PD and weak pulls of TRIM to code 16.
     - Rows ``ipd``, ``ipd_open``, ``vref_off_open`` and ``open_code`` (pins through 1 GOhm);
       row ``reset`` (bench ``reset``), the Icarus reset test behind a model of the pin
       defaults with PD and TRIM open, driven unknown, and PD asserted over an unknown
       TRIM, on the RTL and the gate netlist. It found the RTL optimistic for an unknown
       PD (note on the decoder with an unknown PD).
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
     - Row ``ipd`` with the decoder as the flow routes it (85 cells, 38 of them port
       buffers); the four planted faults name rows without samples (``model``,
       ``startup_release``, ``logic`` and the core's LVS); CI wall time printed by
       ``.ci/run``.
   * - S1
     - Tap, mirror, resistor and pnp mismatch tilt the trimmed TC, and no row runs TC on
       mismatch seeds.
     - serious
     - Row ``tc_samples``: TC after trim on 10 mismatch seeds at every corner, limit
       25 ppm/C. Q1 and Q3 of 12 units and Q2 of 96, taps at 0.897 of VBE with R1a and R2a
       in three parallel strings, and a mirror bank at 1.5 times the area of the 64/20 unit.
     - Row ``tc_samples`` at tt, slow and fast, still missed on the extracted core after three
       recorded attempts (best 32.8 ppm/C at tt, seed 10) and listed in ``signoff/pending``.
       The block testbench ``core_out_tc_mismatch.sp`` splits the slope spread by mismatch
       group with an ideal OTA; a split of the whole circuit puts 12.7 ppm/C of slope sigma on
       the OTA (7.1), the bank (6.2) and the core (6.3), as kept in the note on TC of mismatch
       samples, with what a design that meets the row needs.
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
   * - D1
     - ``.ci/run`` ran set-up and tests joined by ``&&`` under ``set -e``, so a failed
       ``pip install`` or a missing ngspice still ended the script with status 0.
     - serious
     - Every step on its own line; pytest goes into a virtual environment under ``build/``,
       which works with an externally managed Python; the tests run with that interpreter.
     - ``.ci/run`` on a clean clone with an empty HOME; the same script with ngspice taken off
       the PATH exits 1 at set-up.
   * - D2
     - ``make`` stopped at the first bench with a missed row and ran the 40-seed rows, so most
       typical figures were never printed.
     - serious
     - ``scripts/typical.sh`` runs every bench at tt with ``--samples 0``, reports a bench with a
       missed row and goes on; only a bench that could not run fails the job.
     - ``make`` on a clean clone.
   * - D3
     - The OTA's source gates sat inside the beta loop, so the bias settled slowly after the
       ramp and the core detector let go near 45% (33% at ss, 1.98 V, 100 C, res low).
       Start-up at slow took 33.5 us.
     - serious
     - The OTA's PMOS gates hang on their own rail (VBPO) fed from VBN; the bias kick fires
       during the ramp through a small capacitor; a rail detector and a boost of the OTA's
       first stage and a GP pull-down act while the core detector is active. The detector
       lets go at 62 to 72% of the working current on the corners and at 50 to 88% at the
       crossings, where the margin is thin.
     - Rows ``startup`` (40 seeds at slow), ``startup_corners``, ``startup_release``,
       ``startup_ramp_1us``, ``startup_ramp_1ms``, ``startup_crossing``, ``startup_ff_cold``,
       ``startup_release_ff_cold`` and ``wake_ff_cold``; the crossings note.
   * - D4
     - The kit ties XTI to the pnp IS draw, so single-unit Q1 and Q3 put 12 ppm/C sigma of
       slope into the trimmed VREF.
     - serious
     - Q1 and Q3 of 12 units each and Q2 of 96 (N = 8) in one common-centroid array with a
       ring of dummies. The pnp share is 4.5 ppm/C sigma.
     - ``benches/blocks/core_out_tc_mismatch.sp`` (split by group, in the note on TC of
       mismatch samples); row ``tc_samples`` at every corner, met on the schematic core but
       missed on the extracted core (35.4 ppm/C at tt, seed 10) and listed in
       ``signoff/pending``.
   * - D5
     - A tap-ratio mismatch puts a CTAT tilt into VREF that the trim keeps (8.5 ppm/C sigma
       with taps at 0.654).
     - serious
     - Taps at 0.897 of VBE; R1a and R2a, whose mismatch sets the ratio, are three parallel
       strings of 42 units each. The tap share is 2.6 ppm/C sigma, and the OTA tail keeps
       about 180 mV over VDSAT at slow.
     - The split testbench; row ``tc_samples``; the open-loop OTA testbench at slow.
   * - D6
     - The pin defaults took their gates from GP, so in power-down and before start-up an open
       TRIM pin floated.
     - serious
     - Pulls biased from the rails alone: PD and TRIM4 pulled up through long pfet stacks with
       their gates at VSS, TRIM3 to TRIM0 pulled down by nfet stacks mirrored from a
       rail-fed reference, 25 to 68 nA each.
     - Bench ``pins`` with rows ``ipd_open``, ``vref_off_open`` and ``open_code`` (every pin
       through 1 GOhm to mid-rail).
   * - D7
     - The bank's ratio error scales with gm/Id, which drifts with temperature, so the part
       trimmed out at 27 C returns as slope.
     - moderate
     - Confirmed by the split (4.7 ppm/C from A and B at 1.5 times the old area). Each branch
       is two 78/12.2 pfets in series, 1.5 times the area of the 64/20 unit at its W/L; twice
       the area cost the loop 8 degrees at fast. The share is 4.6 ppm/C against its 4 ppm/C
       line, and the sum stays inside the row.
     - The split testbench; row ``tc_samples``.
   * - D8
     - ``loop.sp`` ran its operating point at code 0; ``func`` passed a negative supply
       current; no bench had 1 us or 1 ms ramps.
     - moderate
     - The loop bench drives its pins at DC code-16 levels; ``func`` and ``pins`` report a
       supply current that flows back into VDD as a failing value; ramp benches added.
     - Rows ``pm``, ``pm_temps``, ``ipd``, ``startup_ramp_1us`` and ``startup_ramp_1ms``.
   * - E1
     - Trimmed seeds still tilted past 25 ppm/C: seed 10 at 32.9, 32.8 and 32.7 ppm/C at fast,
       tt and slow; the whole-circuit slope sigma was 12.7 ppm/C (OTA 7.1, bank 6.2, core 6.3)
       against 7.5.
     - serious
     - Each bank stack is one 156/12.2 pfet over ten core-unit strips, so its ratio error
       follows a drop that is flat in temperature; the start-up's sense copy is degenerated in
       proportion and VCP comes from a longer diode. N = 24 (Q2 of 288 units, R0 18, R1b 120,
       R3 and R4 28 units). The OTA pair is 600/8 (W/L 75 at the former area) and its fold
       degeneration 5.73 x 200 strips. The OTA's larger Miller capacitor and smaller fold
       sources were tried and dropped, because with the degenerated bank they slowed start-up
       and wake past 30 us. Notes on the degenerated bank, the curvature sweep, TC of mismatch
       samples and OTA drift and noise.
     - Row ``tc_samples`` (10 seeds at tt, slow and fast, 1.1 to 14.7 ppm/C in the whole run);
       ``make split-slopes`` (20 seeds, each share against its budget line, in the note on TC of
       mismatch samples).
   * - E2
     - R0 sat in row 6, about 130 um from the centroid of R1 and R2, so a sheet gradient of
       0.1% per 100 um tilted every die by about 1.6 ppm/C.
     - serious
     - The core is redrawn point-symmetric about the centre of the pnp array; every string, R0,
       R3 and R4 included, has its centroid there (within 0.3 um in the layout script's unit
       table).
     - Rows ``tc_gradient_x`` and ``tc_gradient_y`` (0.0005 and 0.0008 ppm/C); fault
       ``core_r0_one_row``, caught by ``tc_gradient_y`` at 4.97 ppm/C.
   * - E3
     - The output noise (464 uV rms from 10 Hz to 1 MHz at tt) exceeded a trim step, and no
       bench or datasheet figure gave it.
     - serious
     - Noise bench with the split by block; N = 24, the degenerated bank and a 7 MOhm, 3.4 pF
       filter on the gate of the OTA's second-stage sink bring it to 247 to 289 uV. The row's
       200 uV is missed: the noise bandwidth is the pole of R_OUT with the 10 pF load (66 kHz),
       which also sets the end of every start-up, and the densities are those of branches of a
       few uA. Three attempts and the estimate are in the note on output noise.
     - Row ``noise_rms`` (missed, in ``signoff/pending``); the datasheet's noise table and plot.
   * - E4
     - The extracted rows could not see placement: the extraction is capacitance only and the
       kit draws mismatch per instance; sign-off's table calls every row "on the schematic".
     - moderate
     - A gradient bench tilts each drawn unit's sheet resistance and pnp IS by its position in
       the layout script's unit table, in x and in y. The README says what the extraction covers
       and why the table says schematic. Drawing the bank and the OTA stays open.
     - Rows ``tc_gradient_x`` and ``tc_gradient_y``; fault ``core_r0_one_row``; the
       ``maycurv_core`` configuration (DRC, LVS, ``core_dvbe``) and ``make counts``.
   * - F1
     - Shipped model defaults kept the ladder from before N = 24, 21.6 mV high at tt.
     - serious
     - Defaults written by ``tools/model_defaults.py`` from the tt fit and the ladder's generator.
     - Row ``model_shipped``; the ``rebuilt`` check of the model file.
