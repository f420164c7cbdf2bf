.. ----------------------------------------------------------------------
.. design_review.rst
.. Failing cases found in the plan and their coverage
.. ----------------------------------------------------------------------

==================================
cielinkrx design review
==================================

1 Method
========

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand at the worst
corner and reported only faults that they could show. Each case below was
fixed in the plan, and each names the bench or run that covers it. A case whose
bench is not built yet says so.

2 Cases
=======

The table lists each failing case, its severity, the fix and its coverage.
Cases S1 and S2 came from a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The input pair's gate-drain capacitance (about 5 fF) bridges RF and is
       multiplied by the loop gain. A model of a transconductor and two
       grounded RC nodes reads the bandwidth 12 to 14 % high.
     - high
     - The bridge is counted in the bandwidth budget and will be a parameter
       of the Verilog-A model, taken from the core's operating point.
     - tia_ac bw_mhz at every corner. The model half (model bench,
       bw_error_pct) is not built yet.
   * - R2
     - Settling counted from 90 % of a slow supply ramp reads a perfect
       circuit as settled late, and a wrong but steady state as settled.
     - medium
     - A 1 us ramp with CLK held, and settling counted from the end of the
       ramp to every block output within 5 mV of the operating point of the
       same corner.
     - powerup settle_ns at every corner.
   * - R3
     - The extracted core and the power-up runs were left out of the CI time
       budget, which then exceeded 30 minutes.
     - medium
     - Short power-up and calibration transients, and CI prints the CPU time
       of each bench.
     - .ci/run prints the time of each bench. The extracted core is not
       drawn yet.
   * - R4
     - At ss_hot the TIA drain falls to 0.835 V, which left the DAC units at
       the edge of triode with a summing node at 0.45 V.
     - medium
     - DAC summing node near 0.55 V from a replica-biased cascode, tail
       VDS,sat at most 0.2 V at 105 C.
     - tia_ac vds_margin_mv at codes 0, 32, 64, 96 and 127, at every corner.
   * - R5
     - A plain voltage break at the gate end of RF reads the loop wrongly,
       because the driving side is about 8 times the load side at crossover.
     - medium
     - Tian's two-run method at the gates, driven in antiphase.
     - tia_loop phase_margin_deg at every corner.
   * - R6
     - The limiter's gain, input capacitance and stage poles did not close,
       and I2 R2 fell under 0.3 V at ff_cold with the bias 5 % low.
     - low
     - Gain near 5, input at most 25 fF, stage poles at least 0.7 GHz, 330 uA
       into 1.3 kOhm.
     - tia_ac limiter_gain and prbs limited_swing_mv at every corner, prbs
       eye_mv at ff_cold.
   * - R7
     - The offset budget took a one-sigma comparator offset. At 3 sigma the
       comparator and the DAC's major carry refer to about 0.6 uA.
     - medium
     - Comparator offset at most 20 mV at 3 sigma, offset total about
       1.25 uA against 2 uA.
     - cal residual_ua over the 10-seed mismatch run, both signs. The
       comparator offset of each seed is not reported yet.
   * - S1
     - A search run while the link idles or carries data cancels the light
       difference as if it were offset. An idle level of +10 uA is nulled
       near code 80, after which every one is undecided.
     - medium
     - The datasheet requires both photodiodes at their mean photocurrent,
       with no data or idle level, from CAL_EN until CAL_DONE.
     - cal and prbs search with mean light only. The rule is stated in the
       datasheet's operation section.
   * - S2
     - Nothing tied CAL_EN to the supply, so a search started as the supply
       came up could make its decisions while the blocks were still settling
       and hold a wrong code.
     - medium
     - CAL_EN may rise no earlier than 1 us after VDD is in range with IREF
       present.
     - startup bench at every corner, with its own row
       startup_residual_offset (at most 2 uA).
