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
     - tia_ac bw_mhz at every corner, and the model bench's bw_error_pct at
       every corner (section 6).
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
     - .ci/run prints the time of each bench, with the extracted core in
       every bench.
   * - R4
     - At ss_hot the TIA drain falls to 0.835 V, which left the DAC units at
       the edge of triode with a summing node at 0.45 V.
     - medium
     - DAC summing node near 0.55 V from a replica-biased cascode, tail
       VDS,sat at most 0.2 V at 105 C.
     - tia_ac vds_margin_mv at codes 0, 32, 64, 96 and 127, at every corner,
       read through probe copies on the extracted core (case N2).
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
     - cal residual_ua over the 10-seed mismatch run, both signs, with each
       run's comparator offset (comparator_ua) beside it, and make mismatch
       (section 5).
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

3 Review of the first landing
=============================

The first landing was read block by block and its CI was run in a clean
clone. The three cases below were found and fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - In a fresh clone, make sim stopped at the eye plot and make test at
       pytest, because only .ci/run built the Python environment.
     - high
     - The Makefile builds build/venv from requirements.txt, and every Python
       target depends on it. .ci/run installs the Debian packages and calls
       make test.
     - make sim, then make test, in a fresh clone outside .ci/run.
   * - N2
     - tia_ac read vds_margin_mv from device parameters by instance name,
       which the flat, renumbered extraction does not keep.
     - medium
     - Each checked device has a probe copy of the same size in the bench,
       whose terminals follow the device's extracted nets, and the margin is
       read from the copy.
     - tia_ac on the extracted core at every corner, and
       tests/test_headroom.py (a copy against its device in ngspice).
   * - N4
     - The README's results table was typed from a run, so it would drift from
       the figures at the next change.
     - low
     - make datasheet writes the table between two markers in the README,
       from the same sign-off run and by the same code as the datasheet.
     - make datasheet on the sign-off run of commit 8a0f4be, and
       tests/test_datasheet.py (the rewrite between markers, and a missing
       marker, which must fail).

4 Crossed corners
=================

make crossed runs the shortest bench of each block (tia_ac, tia_noise,
tia_loop, powerup, cal at both signs of imbalance) and prbs, outside CI, at the
crossings that the specification's ranges allow. The corners are slow and cold
at the high supply, fast and hot at 1.71 V, slow transistors with low R and C,
fast transistors with high R and C, and sf and fs at both temperature ends.
The locked corners stay as they are. The table holds the worst figure of each
bench at each corner, and the last column names any binding row that
signoff found missed there, or a bench that failed to run. The calibration
time was 475.3 ns at every corner.

The first run was made on commit 5462712 with the schematic core, before
the core was drawn.

.. csv-table:: Crossed corners, schematic core, make crossed on commit 5462712
   :header: "Corner", "Zt (dBOhm)", "BW (MHz)", "Peaking (dB)", "Margin (mV)", "Noise (nA)", "PM (deg)", "Settle (ns)", "Residual (uA)", "Errors", "Eye (mV)", "Failed"
   :widths: 10, 7, 7, 7, 7, 7, 7, 7, 7, 7, 7, 7

   ss_cold_1v89, 82.42, 303.7, 0, 74.08, 53.34, 87.27, 163, 0.5225, 0, 949.6, none
   ff_hot_1v71, 80.14, 238.2, 0, 82.49, 63.71, 94.89, 7, 0.6059, 0, 568.9, none
   ss_hot_low_rc, 79.99, 267.2, 0, 108.1, 64.69, 92.2, 19, 0.5996, 0, 559.5, none
   ss_cold_low_rc, 79.65, 337.4, 0, 69.29, 56.11, 89.85, 223, 0.4137, 0, 649.1, none
   ff_hot_high_rc, 82.94, 207.1, 0, 79.47, 59.04, 92.66, 19, 0.605, 0, 973.6, none
   ff_cold_high_rc, 82.54, 256.2, 0, 49.88, 53.29, 91, 123, 0.5011, 0, 984.2, none
   sf_hot, 81.63, 236.6, 0, 88.59, 62.04, 92.17, 31, 0.5978, 0, 794.7, none
   sf_cold, 81.26, 297.4, 0, 54.75, 55.12, 90.15, 153, 0.5015, 0, 852.2, none
   fs_hot, 81.64, 237.9, 0, 98.62, 61.69, 91.75, 0, 0.6057, 0, 789.5, none
   fs_cold, 81.26, 298.6, 0, 68.94, 54.52, 89.78, 119, 0.5261, 0, 837.6, none

The second run was made on commit fd81e31 with the extracted core in every
bench.

.. csv-table:: Crossed corners, extracted core, make crossed on commit fd81e31
   :header: "Corner", "Zt (dBOhm)", "BW (MHz)", "Peaking (dB)", "Margin (mV)", "Noise (nA)", "PM (deg)", "Settle (ns)", "Residual (uA)", "Errors", "Eye (mV)", "Failed"
   :widths: 10, 7, 7, 7, 7, 7, 7, 7, 7, 7, 7, 7

   ss_cold_1v89, 82.42, 302.1, 0, 73.81, 58.81, 84.37, 221, 0.5218, 0, 949.6, none
   ff_hot_1v71, 80.14, 233, 0, 82.84, 69.57, 92.96, 65, 0.6051, 0, 567.4, none
   ss_hot_low_rc, 79.99, 262.9, 0, 107.7, 69.94, 89.91, 83, 0.5989, 0, 558.6, none
   ss_cold_low_rc, 79.67, 333.6, 0, 69.02, 60.93, 87.18, 301, 0.413, 0, 649.4, none
   ff_hot_high_rc, 82.92, 203.5, 0, 79.87, 64.58, 90.67, 99, 0.01061, 0, 972.3, none
   ff_cold_high_rc, 82.55, 253.2, 0, 50.06, 57.77, 88.58, 171, 0.5011, 0, 984.3, none
   sf_hot, 81.62, 232.8, 0, 90.91, 68.2, 89.98, 115, 0.5989, 0, 793.4, none
   sf_cold, 81.27, 294.2, 0, 57.04, 60.09, 87.55, 203, 0.5049, 0, 852.3, none
   fs_hot, 81.62, 234.2, 0, 96.37, 66.71, 89.54, 37, 0.007384, 0, 788.3, none
   fs_cold, 81.27, 295.3, 0, 66.62, 59.53, 87.2, 171, 0.5227, 0, 837.7, none

No block stopped working and no binding row was missed at any crossed corner,
so no crossed corner was added to a configuration or to the pending list.
Three figures are worth noting, though none is a row. The least
DAC margin is 50.1 mV at ff_cold_high_rc, against the plan's 50 mV, which the
plan sets at ss_hot and ss_cold. The limiter's small-signal gain falls to 3.3
at ff_hot_1v71 and ss_hot_low_rc, where the eye is still 558 mV. The least
bandwidth is 203.5 MHz at ff_hot_high_rc, where high R and C meet fast
transistors at 105 C.

5 Mismatch run
==============

make mismatch runs the cal bench on the 10 fixed seeds at tt, with both signs
of imbalance. comparator_ua is the added input current at which the
comparator's preamp output crosses zero, read while the latch is in reset,
less the added current at which OUTP minus OUTN crosses zero. It is the
comparator's offset referred to the input current. It leaves out the
StrongARM latch's own offset, which the preamp's gain of about 3.3 divides.
The table below comes from make mismatch on commit fd81e31, with the
extracted core.

.. csv-table:: Mismatch run, extracted core, make mismatch on commit fd81e31
   :header: "Seed", "Imbalance (uA)", "Code", "Residual (uA)", "Comparator offset (uA)"
   :widths: 8, 12, 8, 12, 16

   1, -8.0, 50, -0.473, 0.002
   1, 8.0, 77, -0.053, 0.002
   2, -8.0, 52, 0.002, -0.171
   2, 8.0, 78, -0.103, -0.171
   3, -8.0, 51, -0.342, 0.034
   3, 8.0, 77, -0.284, 0.034
   4, -8.0, 49, -0.183, -0.013
   4, 8.0, 75, -0.308, -0.013
   5, -8.0, 51, -0.296, -0.038
   5, 8.0, 78, -0.031, -0.038
   6, -8.0, 52, -0.112, -0.026
   6, 8.0, 78, -0.226, -0.026
   7, -8.0, 51, -0.152, 0.006
   7, 8.0, 77, -0.302, 0.006
   8, -8.0, 52, -0.230, -0.100
   8, 8.0, 78, -0.176, -0.100
   9, -8.0, 49, -0.344, -0.017
   9, 8.0, 75, -0.394, -0.016
   10, -8.0, 51, -0.195, 0.019
   10, 8.0, 77, -0.436, 0.019

The search cancels the offset of the TIA, the DAC and the limiter, which lie
ahead of the comparator, and what remains at OUTP minus OUTN is the
quantization of the search and the comparator's own offset. Every residual
lies within one DAC step (0.625 uA) of zero, the largest being 0.473 uA, and
the largest comparator offset is 0.171 uA (seed 2), against the plan's
0.35 uA at 3 sigma.

6 Model agreement
=================

The model bench fits the Verilog-A model at each corner from block runs of the
extracted core with its neighbours and of the limiter, then compares the
model's bandwidth at the TIA drains with the whole receiver's on transistors.
The table below comes from the sign-off run of commit 8a0f4be, with the
extracted core in the transistor runs.

.. csv-table:: Model against transistors, sign-off run of commit 8a0f4be
   :header: "Corner", "Bridge (fF)", "Model (MHz)", "Transistors (MHz)", "bw_error_pct"
   :widths: 12, 12, 14, 16, 14

   tt, 3.75, 266.4, 266.4, 0.006
   ss_hot, 3.64, 234.7, 235.9, 0.51
   ss_cold, 3.62, 299.1, 298.7, 0.14
   ff_cold, 3.83, 291.2, 291.4, 0.08

The bridge is the capacitance across RF that the two-port fit finds, the pair's
gate-drain capacitance with the wiring. It is 3.6 to 3.8 fF, below the plan's
estimate of about 5 fF. The model's deck at tt from that run, run again with
the bridge set to zero, reads 290.0 MHz, 8.9 % above the transistors, where the
plan had estimated 12 to 14 %. The bridge is therefore needed to hold the row,
whose limit is 10 %. The planted fault drain_wire_load_in_picofarads, a wire
load on the TIA drains typed as 3 pF instead of 3 fF in the top cell, is not
seen by the block runs, and model_agreement fails under it at every corner
(bw_error_pct from 187 to 242 in the fault's runs).

7 Power-down
============

The power-down mode was reviewed before it was built, from the sizes and the
measured figures of the receiver, by working each case by hand. The five cases
below were fixed in the plan, and each names the bench or run that covers it.
The rows of the power-down benches are the project's own, in
signoff/cielinkrx.toml, and are not locked.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A clamp from each input to VSS leaves RF and RD in series from VDD to
       the clamped input, 86 uA a side at tt, against a power-down budget of
       1 uA.
     - high
     - A pfet_01v8 clamp from each input to VDD, on in power-down, so RF and
       RD have VDD at both ends and light on the photodiodes circulates
       through the photodiode and its clamp.
     - sleep_current idd_ua at every corner with CLK running, IREF on and the
       light off (row powerdown_current at tt); sleep excursion_mv with the
       light on (row powerdown_rails).
   * - P2
     - One CAL_EN for two channels would search a channel that carries data.
     - high
     - A CAL_EN for each channel. A search includes only the channels whose
       edge is seen at its start, and a channel not in a search keeps its
       code (section 9).
     - The two-channel logic bench (A's start while B holds its code) and
       the dual bench (A searched while B carries PRBS7 with no error).
   * - P3
     - In power-down the running clock discharges the comparator's latch every
       cycle, and an IREF left on draws 20 uA through the reference diode and
       its sink.
     - medium
     - CLK is gated by PD inside the comparator (a NOR in place of the clock
       inverter), and a switch takes IREF to VSS in place of the diode while
       the mirror gates go to VDD.
     - sleep_current idd_ua at every corner, with CLK running and IREF on.
   * - P4
     - PD rising during a search leaves partly decided bits behind a valid
       CAL_DONE.
     - medium
     - The logic samples PD in two flops, ends a search that PD interrupts
       with CAL_DONE low, holds the code and ignores CAL_EN while PD is high.
     - logic bench cases: PD at the start, in the middle and before the last
       decision of a search, a CAL_EN edge while asleep, CAL_EN rising as PD
       falls, PD high at reset release, and the code held through
       power-down; the reset test with PD low and high.
   * - P5
     - Clamps that open as PD falls let each input charge through RD and RF
       towards VDD plus 0.42 V while the bias takes 100 to 150 ns to return.
     - medium
     - The bias block raises RELEASE, which opens the clamps, only once the
       TIA's bias diode takes more than half of its mirror's current (a
       current comparison against a copy of the mirror), and holds it low
       through power-down.
     - sleep excursion_mv at every corner; the planted fault
       release_taken_from_pd (the release NOR fed by PD on both inputs)
       reads 358.2 to 463.8 mV over the four corners against 100 mV in the
       sign-off run of commit 3b037a5.

The power-down figures of the sign-off run of commit 3b037a5 are listed below,
all with every block extracted.

.. csv-table:: Power-down rows, every block extracted, sign-off run of commit 3b037a5
   :header: "Row", "tt", "ss_hot", "ss_cold", "ff_cold", "Limit"
   :widths: 30, 12, 12, 12, 12, 12

   "sleep_current idd_ua (uA)", -0.0003, 0.0374, -0.0048, -0.0039, "1 at tt"
   "sleep excursion_mv (mV)", 39.60, 38.10, 40.27, 41.06, 100
   "sleep wakeup_ns (ns)", 597.6, 577.1, 629.1, 593.8, 1000
   "wake_cal residual_ua, worst sign (uA)", 0.0374, 0.0096, 0.4183, 0.0953, 2

The power-down current at tt and at the cold corners is below what the clock's
charge through the VDD pin leaves in a mean over four clock periods, so it
prints as a few nanoamperes of either sign. At ss_hot the leakage is 37 nA.
The largest excursion is on the inputs held by the clamps, with both
photodiodes lit. The wake-up takes longer than the power-up (335 ns at
ss_cold) because the bias starts from zero with the mirror gates at VDD,
rather than following the supply ramp.

8 Review of the drawn core, the model and the logic
===================================================

The landed receiver with its drawn core, model and logic was read and run in a
clean clone. The four cases below were found and fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N5
     - The pending row signoff_netlist_label called signoff's "on the
       schematic" label a fault of signoff, but the limiter, comparator and
       bias were schematics, so the label was right.
     - low
     - Every block is drawn and listed with its layout. signoff's labels then
       changed by themselves, to "configured" in its values file, and the
       pending row was removed.
     - signoff sim of tia_ac at tt once every block was drawn, and the
       sign-off runs of commits 93e7292 and 3b037a5.
   * - N6
     - The fault search_keeps_wrong_bit reran eight calibration transients,
       though the logic bench catches the same slip in under a second, and
       CI time would grow with the new configurations.
     - medium
     - The fault is aimed at logic_bench. The residual ramp reaches 2.5 uA
       either way, beyond the 2 uA limit, rises in 125 ns and falls back in
       125 ns, and the mean of the two crossings cancels the delay of the TIA
       and limiter, which a single slow rise had to make small. The search
       starts 100 ns earlier, the search benches take steps of up to 2 ns and
       the PRBS bench 0.4 ns, with the same figures at tt to four digits, and
       the cal transient is 0.88 us instead of 1.82 us. make signoff prints
       the one-thread time of every step of every configuration, faults
       included.
     - make signoff of commit 40d48e9 and of commit 3b037a5 on one 8-core
       machine, one after the other with nothing else running. The
       one-thread time of every step, faults included, was 6175 s and
       7119 s, a ratio of 1.15 against the 1.25 allowed. Before the
       benches were shortened (commit 93e7292) it was 10719 s, a ratio of
       1.74.
   * - N7
     - measure/ held the model's fit and bench, the imbalance sweep and the
       flow's report reader beside the bench figures.
     - low
     - The model's fit, bench command and imbalance sweep moved to model/,
       and the flow's report reader to flow/. The tests import them there.
       The datasheet generator stays in measure/.
     - The tests of the model and the flow, run from their new places.
   * - N8
     - The README's eye plot came from make sim on an older commit than the
       results beside it.
     - low
     - make datasheet writes the README's eye plot and the layout plots of
       every block from the sign-off run that gives its table, with captions
       that name that run.
     - make datasheet on the sign-off run of commit 3b037a5.

9 Second channel
================

The second channel and the drawn macro were reviewed before they were built,
from the plan and the measured figures of the single-channel receiver, by
working each case by hand, cycle by cycle for the logic. The five cases below
were fixed in the plan. D3 and D5 were built with the drawn macro, and their
tests are listed with them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Both channels calibrated, then CAL_EN_A at 100 ns and CAL_EN_B at
       150 ns. B's edge is held behind A's search, and B's old CAL_DONE would
       stay high until B's search starts, so a host reading it ends its
       mean-light hold and B's search decides on data. A held edge dropped by
       PD_B would also leave the old CAL_DONE high.
     - high
     - A channel's CAL_DONE falls in the cycle in which its synchronised edge
       is seen, whether the edge starts a search or is held. A held edge
       dropped by PD leaves it low. The single-channel logic follows the same
       rule.
     - Two-channel logic bench: this exact sequence, B's edge one cycle
       after A's, and PD of a channel during a held wait; the single-channel
       bench checks CAL_DONE low on the start edge.
   * - D2
     - Coupling budgeted at 200 mV of the victim's data eye hides what
       matters. During a search the victim's output is near zero and its
       whole gain applies (49 to 69 mV per uA), so 200 mV is 2.9 to 4.1 uA
       at a decision, beyond the 2 uA residual limit.
     - medium
     - Coupling is held at the victim's decision instants, referred to its
       input, to at most 0.5 uA (own row dual_coupling). A channel searched
       beside live data is a bench of its own with its residual held to
       2 uA. The aggressor of the longer records is 80 uA peak to peak.
     - dual bench at every corner (residual_ua and coupling_ua of A beside
       B's data); make crosstalk with the 80 uA PRBS9 aggressor.
   * - D3
     - A top cell extracted flat renames the nets inside its blocks, so the
       benches that probe inner nets would not run on the drawn macro.
     - medium
     - Every node that a bench reads inside the receiver is named once for
       each netlist, in bench/names_top.spice (the top extracted flat),
       names_core.spice (the core's own configuration), names_schematic.spice
       (the comparator's configuration) and names_dual.spice, each a wrapper
       that senses the inner nodes. Each deck includes the file of the
       netlist that its configuration runs.
     - make signoff runs measure.probes after every configuration, on the
       first corner's run of each bench: every node that the run saves, writes
       or probes is followed through the netlist that ran, run.sp and
       cells.spice, to a transistor, resistor, diode or logic bridge, and the
       check fails otherwise (tests/test_probes.py holds a
       missing node and a node with a capacitor alone).
   * - D4
     - The plan undercounted CI time for the two-channel benches.
     - medium
     - dual_cal runs A's ramp during B's held search, the dual bench runs
       one channel's data beside the other's search in about 1.1 us, and the
       two-data and power-down records run outside CI in make crosstalk.
     - make signoff's one-thread total of commits 8dae6c1 and 1962c89, one
       run after the other on one 8-core machine: 4146 s and 7135 s, a ratio
       of 1.72 against the 1.4 expected. A dual_cal run costs 4.1 times a cal
       run per simulated microsecond, because the package rings at every
       clock edge. The README gives the cuts that were tried.
   * - D5
     - Two channels mirrored about the vertical line put all four outputs
       in the middle of the macro, out of a router's reach.
     - medium
     - The channels are stacked, B mirrored about the horizontal line, so
       all inputs are on the west edge, all outputs on the east edge, and
       every pin on the boundary.
     - signoff's lef check of macro_dual; the pin table of the datasheet,
       read from the LEF; make layout of commit bfa3c2c prints the least
       distance from each channel's inputs to the other's outputs (332.9 um)
       and to CLK (265.7 um).

With the macro drawn, every bench of the receiver and of the two-channel
macro simulates its top cell extracted flat, except tia_loop. Tian's probes
must sit between the feedback resistors and the gates, which the top cell
joins inside itself, so tia_loop places the blocks one by one, each as its
own extraction, without the top cell's wires. The wires at the inputs add
0.51 fF a side in the drawn top, against the 4 fF that tia_loop still
carries as its estimate.

One more case was found while the two-channel logic bench was written. PD is
synchronised in two flops, and the comparator's clock gate takes PD at once.
PD rising within the last two decisions of a search therefore stops the
comparator before the logic sees it, the last one or two bits repeat the
decision before them, and CAL_DONE still rises. The code can then be up to
three steps (1.9 uA) from the search's result. It is not fixed, since a fix
would lengthen every search by two cycles, and the held search would then end
near the 1 us limit. The datasheet states it as a rule for the host: a search
during which PD rose is repeated after wake-up. The logic benches raise PD no
later than one decision before the end.

10 Review of power-down and the drawn blocks
============================================

The landed receiver with power-down and every block drawn was run in a clean
clone, its netlists, layouts and waveforms were read, and held-out cases were
run on the extracted blocks. L1 to L5 are repaired with the second channel.
L6 to L9 were repaired with the drawn macro. L10 is recorded and needs no
change, and L11 changes the documents alone.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - make model stopped at once in a fresh clone, because model/bench.py
       imported the corner names from its own package after the model's code
       moved.
     - high
     - The corner names are imported from measure.run at module level.
     - tests/test_entry_points.py starts every Python entry point of the
       Makefile and of the sign-off benches with --help.
   * - L2
     - The sleep bench woke after 400 ns of sleep from an awake operating
       point, so the DAC's slow internal bias had not discharged, and
       wake-up read 62 to 122 ns short.
     - medium
     - The sleep bench starts from the operating point taken asleep, wakes
       at 20 ns, settles, and sleeps again at 1.22 us.
     - sleep wakeup_ns at every corner: 531.6 to 696.9 ns (ss_hot) in the
       sign-off run of commit 9126755. The start asleep adds 62 to 122 ns,
       and the DAC's new sink of failure note 16 takes about 100 ns off.
   * - L3
     - WAITING in the bias block rose 126 to 148 mV above VDD at every PD
       fall, and the rail figure read only twelve named nets.
     - medium
     - A keeper switched by RELEASE holds WAITING high until RELEASE rises,
       and PD and PDB run apart in the drawn bias block. The excursion
       figure now covers every net of the extracted macro with CLK held
       high, and names the worst.
     - sleep excursion_mv and excursion_net at every corner: 45.8 to
       70.9 mV, the largest on the TIA's tail node at tt, in the sign-off
       run of commit 9126755. Counting every net also found three nets of
       other blocks above the limit, fixed as failure note 16 records.
   * - L4
     - The power-down current was printed only at the locked corners, which
       hold 105 C with slow process alone, so the hot leakage at fast process
       was not shown.
     - medium
     - The stretch row powerdown_current_corners runs at 105 C at every
       process corner. The leakage path is named in the datasheet, and the
       bias block's PD inverter has a longer pfet.
     - sleep_current idd_ua at 105 C: 0.031 uA at ss, 0.208 uA at tt and
       1.321 uA at ff, in the sign-off run of commit 9126755. The ff figure
       is mostly the comparator's and the DAC's minimum-length pfets, which
       are left for the redraw of the core and comparator.
   * - L5
     - make layout rewrote the committed layout plots, make sim printed
       nothing for two minutes, and the PRBS scoring assumed PRBS7.
     - low
     - make layout writes its plots under build/layout, make sim prints a
       line as each bench starts and ends, and every data bench reads its
       bits from the stimulus include that the run used.
     - make layout then git status in a fresh clone; tests/test_prbs.py (a
       PRBS9 stimulus read back, and a missing, garbled or changed one);
       make crosstalk scores PRBS9.
   * - L6
     - The core's INP and INN pins sit 45 um inside its edge, and its TIAP
       and TIAN order is the reverse of the limiter's inputs.
     - medium
     - FBP, INP, INN and FBN leave on the core's west edge in that order, and
       TIAN above TIAP on its east edge at the heights of the limiter's
       inputs, which the top turns a quarter turn and mirrors so that INN
       lies above INP. TIAP and TIAN cross the channel as straight 13 um
       wires.
     - LVS of the drawn top cell (macro), and make layout's wire loads
       from the extracted top of commit bfa3c2c: INP and INN 0.51 fF each,
       TIAP 1.41 fF and TIAN 1.29 fF, against the schematic's estimates of
       4 fF and 3 fF.
   * - L7
     - The core's input side is not wired alike: FBP couples 3.2 fF to IBTIA
       and FBN 0.3 fF.
     - low
     - The four input tracks run to one east end over the TIA's bottom rail,
       with VSS shield tracks above FBP, between the pairs and below FBN.
       FBP and FBN now couple 0.338 fF and 0.331 fF to IBTIA.
     - measure.wiring in make layout of commit bfa3c2c: INP with FBP
       31.381 fF against INN with FBN 31.319 fF in the core's own
       extraction, and the largest one-sided coupling 0.363 fF (TIAN), from
       the A B B A feedback strips.
   * - L8
     - In the StrongARM latch CLKL couples 0.94 fF to LATP against 0.65 fF
       to LATN.
     - low
     - CLKL runs between LATN and LATP, and the output inverter sits away
       from the NAND that drives HOLDB.
     - measure.kick in make layout of commit bfa3c2c: CLKL 0.820 fF to LATP
       and 0.848 fF to LATN, HOLDB 0.006 fF and 0.009 fF, from the
       comparator's own extraction. Failure note 19 records the
       search decision that the old kick changed.
   * - L9
     - The limiter, comparator and bias schematics give junction areas for
       shared drains, where the drawn pairs have a drain for each finger.
     - low
     - ad, as, pd and ps in the three schematics follow the drawn
       diffusions. The comparator's preamp tail still differs (5.1 um2 in
       the schematic against 18.9 um2 extracted), because the schematic has
       no tied dummy fingers.
     - measure.junctions in make layout for the three blocks. signoff sim
       at tt of the schematics with --schematic, and of the extracted top
       cell of commit 8b1c3c5: prbs eye 832.2 mV against 832.7 mV, and
       tia_ac 271.4 MHz against 268.5 MHz, the top's wires now included.
   * - L10
     - Powered up with PD high and light on, the inputs sit up to 0.49 V
       above VDD while VDD is near zero, because the bench's photodiode and
       reference are ideal current sources with no junction.
     - low
     - No change. The datasheet records it.
     - None.
   * - L11
     - The rail-excursion and settling rows named no clock or ramp, though a
       running clock fails the first, and the held-search table ran to nine
       cycles.
     - medium
     - Both rows name their conditions, and the table ends at eight.
     - None.
