.. ==============================================================================
.. design_review.rst    Review findings and the runs that cover them
.. ==============================================================================

==========================
vetra-mdac design review
==========================

1. Findings
===========

The plan was read against the specification by reviewers who had no part in
it, and each fault they could show with a failing case was fixed in the plan.
Later cases found while building the circuits are listed with them. The table
gives each failing case, its severity, the fix, and the test or run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Trim window. A span of at least 4 % with steps of at most 0.13 % leaves
       4.000 to 4.030 %. Half-unit pairs and whole-unit centring miss it for
       one seed in five.
     - blocks s1_trim_span, s1_trim_step
     - One MIM unit for every stage-1 capacitor, bank bits of 1 to 16 series
       pairs joined at their top plates, Cf centred by a quarter unit.
     - mdac1_range, 5 seeds at 4 corners
   * - R2
     - Settling sized with one pole. At ss_hot and 60 degrees the two-pole
       error after 16 ns is 0.55 %.
     - blocks s1_settling
     - Two-pole sizing, 70 degrees as the design target, and the loop sized
       for its transient time constant (R14).
     - mdac1_settle and mdac1_loop at every corner
   * - R3
     - AC benches with capacitor-only nodes find a singular operating point.
     - risks ota1_dc_gain and every loop row
     - Those nodes are held through 1 Tohm at the voltages of a short clocked
       transient, and the distance is printed.
     - ota1_ac, mdac1_loop and mdac_loop print op_error_mv
   * - R4
     - DVALID rose before the analog start-up was over.
     - risks adc_codes_corners
     - DVALID stays low for 16 cycles after RST_N, every register is reset.
     - logic_sim reset bench, adc_run after a VDD ramp
   * - R5
     - A two-pair stage-1 comparator scales its threshold by a gm ratio when
       the input common mode is 50 mV off.
     - blocks sndr and adc_codes_corners
     - Every sub-ADC holds Vin minus the threshold on capacitors referenced
       to VCM.
     - adc_run alternates the input common mode between VCM - 50 mV and
       VCM + 50 mV; subadc_threshold reads both thresholds at both common
       modes (row subadc_threshold)
   * - R6
     - The forced-code reading nulls the jump J, not the gain.
     - risks s1_gain_trimmed
     - The search is for the word with the smallest reading, and the gain
       budget carries what nulling J leaves.
     - mdac1_trim runs the trim search on its analog readings at every
       corner; the trim tests plant errors of both signs; model_sndr trims
       on the model's codes
   * - R7
     - CPU time of the rows.
     - risks CI time
     - Per-bench budgets, looser tolerances where a comparison showed the same
       figures, four codes in mdac1_range. Replaced by the budget of V5 and
       R12.
     - .ci/run prints every bench's minutes and the CPU minutes of the run
   * - R8
     - A late decision lets the DAC act on the previous one.
     - minor
     - Phases of at least 0.45 T - 2 ns, DAC switches close on p2 AND ready.
     - clockgen_phases at 45 and 55 % duty; model_sndr at 20 MS/s with the
       clock generator's own phases
   * - R9
     - The power row misses the logic.
     - minor
     - adc_ramp adds the flow's estimate of the logic's power at the typical
       corner and says so.
     - adc_ramp.power_mw; logic_flow prints the estimate
   * - B1
     - The plan's unit of 1.14 um square has 1.2996 um2, under the least MIM
       area of 1.3 um2.
     - blocks the layout's DRC
     - The unit is 1.15 um square (2.17 fF).
     - The layout's DRC, when drawn
   * - B2
     - A transmission gate at 1.08 V and ss_cold, sized 2 um by 4 um, passes
       48 kohm at 0.55 V, so every switch that carries the signal mid-rail is
       far too slow.
     - blocks s1_settling and every code row
     - Sampling and feedback switches are NMOS on bootstrapped gates. The DAC
       splits Cs in two halves and reaches D = 0 by sending one half to VREFP
       and the other to VREFN, so no switch connects to VCM.
     - mdac1_settle, adc_run
   * - C1
     - The 64 trim levels may sit exactly 1 LSB apart, so six trim words read
       alike.
     - risks s1_gain_trimmed in production
     - The trim procedure reads 64 levels spaced 63/64 LSB about VREF/4, and
       its tests find the known best word within one step for planted gain
       errors of both signs from Cs and from A0.
     - tests/python/test_trim.py; model_sndr runs the procedure on the
       model's codes at every corner and seed
   * - C2
     - The stage-1 MDAC drawn as two leaves leaves its critical wires and their
       coupling unextracted.
     - risks s1_trim_span after extraction
     - The whole stage-1 MDAC is drawn as one cell, mdac1_core (R10, R11).
     - signoff/mdac1.toml; the stage-1 rows on the extraction
   * - C3
     - The after-trim gain row leaves out the error of reading the gain from
       codes.
     - risks s1_gain_trimmed
     - mdac1_trim also chooses the words for J shifted by the budgeted
       reading error (0.07 %) in each direction and reports the worst gain.
       The shift is the budget's figure until the back-end runs give it.
     - mdac1_trim
   * - B3
     - The sub-ADC's track switch leaves its channel charge on a held plate
       whose top plate floats, so the held difference grew by about half the
       input and the thresholds read +-77 to +-109 mV against +-125 mV.
     - risks adc_codes_corners
     - Half-size dummy switches on the held plates. The rest stays inside
       the redundancy, and a project row holds it to half of it (60 mV).
     - subadc_threshold at every corner and at the crossings

2. Review of the first landing
==============================

The first landing was reviewed by running CI on a clean clone and reading the
stage-1 waveforms of mdac1_settle at tt and ss_cold. The cases below were
measured, and the table gives the fix and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - V1
     - The residue is not reset while stage 1 samples, and in the non-overlap
       the open-loop amplifier turns the tens of millivolts left on the
       summing nodes into a residue of about -0.48 V before p2.
     - blocks s1_settling
     - The amplifier is held reset whenever p2 is low, by switches on a gate
       boosted one supply above VCMI (R13), and the loop is sized for its
       transient time constant (R14).
     - mdac1_settle prints the residue when the DAC connects and the largest
       summing-node differential, at every corner
   * - V2
     - Trim readings carry a memory of the previous residue and trim word,
       and the span's spread over seeds is 2.4 times the capacitors' own.
     - blocks s1_trim_span
     - The amplifier reset and gear integration removed it. mdac1_memory on
       the extraction reads 0.0004 % or less of the previous residue and
       0.0005 % or less after a word change at every corner, and the span's
       sigma over 50 seeds is 0.0037 %.
     - make memory (mdac1_memory at every corner); mdac1_range; make
       range-carries (50 seeds at every carry, recorded in the datasheet)
   * - V3
     - The stage-1 operating point fails for seeds 4 and 5 at ss_cold.
     - blocks three range rows
     - The stage-1 benches start from a supply ramp with every node at 0 V,
       and the gains agree with an operating-point start where both converge.
     - mdac1_range and mdac1_settle at every corner and seed
   * - V4
     - ota1's DC gain is 67.2 dB at ff_hot against 66 dB.
     - risks ota1_dc_gain
     - Weak-inversion NMOS cascode and a wide PMOS cascode, 70 dB or more at
       every corner and crossing on the schematic. On the extraction ss_hot
       reads 69.8 dB, 0.2 dB under that target and 3.8 dB over the row.
     - ota1_ac on the extraction; make crossings
   * - V5
     - adc_run runs 17 to 19 minutes a corner and CI takes about 210
       core-minutes.
     - risks every landing on a 2-core CI
     - Converter decks with gear, xtrtol and KLU; adc_run judges four codes,
       adc_ramp runs two longer decks; shorter clock and AC benches.
     - .ci/run prints bench minutes and CPU minutes

3. Review of the changed plan
=============================

The changed sections of the plan (amplifier reset, settling, CPU budget and
the drawn cell) were read by one reviewer with no part in them. The table
gives each finding, its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R10
     - A bank pair drawn side by side puts two Metal5 plates 1 um apart,
       about 0.12 fF from the bit node straight to the summing node, which
       does not follow the MIM corner.
     - blocks s1_trim_span and s1_trim_step after extraction
     - A pair is one domino of two units under one top plate. Bit plates and
       summing-node plates alternate a b b a along every bank row, so no plate
       faces its partner or a summing-node plate, and column lines run under
       plates of their own kind. The extraction couples each bit node to the
       summing node by 0.0092 fF a pair or less. Cf of 187 units and a
       three-quarter unit centre the span on the extraction.
     - make couplings (tools/bank_coupling.py and tools/sum_coupling.py in
       make test); mdac1_range on the extraction at every corner and seed
   * - R11
     - On a drawn cell an AC bench cannot reach the boosted feedback gates or
       the summing nodes.
     - blocks s1_loop_pm
     - mdac1_core brings out the summing nodes, the feedback gates, the
       outputs apart from the feedback side and the CMFB sense node apart from
       its control node. The benches hold them at the transient's voltages and
       print the error in op_error_mv. bootstrap stays a listed leaf.
     - mdac1_loop and ota1_ac on the extraction
   * - R12
     - The CPU plan sums to more than 200 core-minutes, and adc_run passes
       15 minutes.
     - blocks landing on a 2-core CI
     - The budget of the plan's section 7, met by simulation speed first.
       With the model's block runs and the converter decks at a largest
       step of 1 ns, two clean-clone CI runs took 134.7 and 161.5 CPU
       minutes (design failures, section 1.25).
     - .ci/run prints CPU minutes
   * - R13
     - A plain NMOS reset is about 10 kohm at ss_cold near VCM, so the
       second stage stays steered.
     - risks s1_settling at ss_cold
     - Two 10 um NMOS switches on a boosted gate. The amplifier's gain from a
       50 mV input while reset is 0.05 at ss_cold.
     - mdac1_settle prints the residue at the rise of p2
   * - R14
     - A 60 MHz loop with 90 degrees has a 2.65 ns time constant, and 16 ns
       of linear time leave 0.24 %.
     - risks s1_settling at ss_hot
     - The compensation returns to the cascode sources and the second stage
       carries 1.5 times its current, for tails of 1.44 to 2.05 ns. The
       integrator crossing's estimate is printed beside the two-pole one.
     - mdac1_settle and mdac1_loop at every corner

