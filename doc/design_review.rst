Design review
=============

The plan was reviewed before any design work, by reading and hand calculation,
and a second reading of the plan and the specification added cases R1 to R5.
Each finding is listed here with its failing case, the fix, and the test or run
that covers it.  A test that is not built yet is named and marked as such, and
its row or part stands in ``signoff/pending``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - S1
     - The bands miss 0.95 to 1.3 GHz at the slow hot and fast cold corners,
       because the ring goes as 1/(R C) and the first band plan was set at
       typical without wire loads.
     - Band targets set on the loaded schematic at the corners, 50 fF of wire
       on each ring output, band 7 at twice the node capacitance of band 0,
       at least 25 % tuning a band.
     - Rows band_low, band_high and band_overlap (ring bench, -40 and 125 C at
       every corner).
   * - S2
     - The band search can leave the lock point outside the control window.
     - Logic: every step's count kept, nearer bracket chosen, end bands counted
       once more, 25 % tuning a band.
     - Logic bench cases at one count either side of each band (not built yet).
   * - S3
     - The lock detector accepts a slipping loop.
     - Windows close on the falling reference edge, exactly 64 counts, lockchk
       raises late after about 1 ns, timeout and calibration failure in the
       logic.
     - lockchk in the detector bench and row late_in_lock in the loop bench;
       the logic cases are not built yet.
   * - S4
     - Losing the reference freezes lock high.
     - Watchdog in the feedback clock domain.
     - Logic bench case with the reference stopped (not built yet).
   * - S5
     - The ring's share of jitter does not follow from its own target.
     - Ring at -95 dBc/Hz at 1 MHz at ss and 125 C; budget re-split.
     - Row random_jitter with each source printed (model, not built yet).
   * - S6
     - vsw and the tail reference reach the ring 12 to 21 times more steeply
       than vctrl, unfiltered; vpark shares a string with them.
     - Both filtered to 200 kHz inside ring_bias; vpark on its own follower.
     - ring_bias schematic; bias bench (vpark output resistance); noise budget
       line for the bias (model, not built yet).
   * - S7
     - Tuning passes through the vbp loop, whose pole can eat the phase
       margin.
     - The vbp amplifier is budgeted and its bandwidth measured; it enters the
       model.
     - vbp step in the ring_bias bench; row phase_margin (model, not built
       yet).
   * - S8
     - The spacing budget ignores the kit's per-instance npn13G2 mismatch.
     - Every phase-setting npn13G2 is four or more separate instances.
     - Row spacing_mismatch (10 samples, mean + 3 sigma).
   * - S9
     - An npn13G2 with its collector on vdda and its emitter low exceeds the
       1.6 V rating.
     - Every npn13G2 held to 1.6 V at every corner and in start-up.
     - Row hbt_vce (loop bench, every npn13G2); bias start-up bench.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - M1
     - A fixed detector overlap at every corner cannot be built from kit
       cells.
     - A minimum overlap at ff and -40 C; about 2.5 times that at ss in the
       budgets.
     - Detector bench (overlap at each corner); row static_pe.
   * - M2
     - One level-shifter crossing cannot serve both steering pairs.
     - Make-before-break levels for each pair.
     - Pump bench at both ends of the window.
   * - M3
     - The ring can oscillate in a harmonic mode.
     - The ring bench starts from a third-harmonic pattern.
     - Row harmonic_start (ring bench).
   * - M4
     - No bench ramps the supplies.
     - Start-up bench of bias, ring_bias and ring.
     - Bias bench supply ramp; the joint start-up bench is not built yet.
   * - M5
     - Kvco given in MHz/V puts the bandwidth outside its window in one mode.
     - Kvco stated as a share of frequency per volt.
     - Rows ugb_low and ugb_high (model, not built yet).
   * - M6
     - A whole CI run has no time margin.
     - The loop bench settles within 15 minutes a corner.
     - CI wall time in the README.
