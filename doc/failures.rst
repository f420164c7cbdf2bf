.. ----------------------------------------------------------------------
.. failures.rst
.. Design failures met and their fixes
.. ----------------------------------------------------------------------

==================================
cielinkrx design failures
==================================

Each note gives what failed, its cause and the fix. Notes 1 to 5 have figures
from schematic simulations, and notes 6 to 8 say for each figure whether it
comes from the schematic or the extracted core. Notes 9 to 11 concern the model
and logic benches. A figure before a fix in notes 1 to 5 comes from the block
test deck that showed the failure during design, which is not kept in the
project. A figure after a fix names the project bench that gives it.

1 DAC cascode starved at the end codes
======================================

At code 0 the INP-side cascode of the DAC carried no current, so its VDS
less VDS,sat read -56 mV at ss_hot and the cascode could not hold the summing
node. The bits leave one summing node empty at code 0 and the other at code
127. One always-on unit was added to each summing node. The pair adds no
differential current, and the least margin over codes 0, 32, 64, 96 and 127 is
now 68 mV at ss_cold and 105 mV at ss_hot (tia_ac, vds_margin_mv).

2 DAC cascode gate out of the bias block's range
================================================

The replica-biased cascode gate must sit between 1.15 V and 1.40 V, above the
1.0 V that the bias block's pfet mirrors can source into. The DAC now takes its
20 uA into a plain nfet diode, and a local pfet mirror sources five units of
current into the diode-connected replica unit that sets the cascode gate. The
summing node follows the unit's VDS,sat and sits near 0.42 V at tt rather than
the planned 0.55 V, which the headroom figures above cover.

3 Comparator stuck at its held value
====================================

With the StrongARM outputs wired straight into the NAND SR latch, CMP never
changed for inputs of either sign. The NAND inputs loaded the two latch sides
unequally, set by the held state, and that imbalance outweighed the input.
Two inverters on each side now buffer the StrongARM outputs into the SR latch.
The block test deck then decided a 1 mV input of either sign in under 0.7 ns
at tt and ss_hot, and every residual of the cal bench, mismatch run included,
stays under 0.62 uA.

4 Feedback loop unreachable by the loop bench
=============================================

The feedback resistors ended on the gates inside the TIA, so no bench could
open the loop at the gate side of RF. The resistors now end on their own pins
of the core (FBP and FBN), which the top cell ties to INP and INN. The
tia_loop bench places the blocks itself and puts the probe between the pins.

5 Residual offset with no value after a failed search
=====================================================

When a search ended far from the balance point, the output never crossed zero
during the added-current ramp, and the cal bench gave no figure. A run with no
figure is not a failure of the row, so the planted logic fault was not caught.
The measurement now reports the ramp's reach (5 uA) as the residual and prints
residual_beyond_ramp = 1 when the crossing lies outside the ramp.

6 Contact cuts off the manufacturing grid
=========================================

The first drawing of the DAC array failed Magic's and KLayout's rules
licon.2, ct.1_b and mcon.2 on its tap strips. The shared cut helper in
layout/kit.py centred each row of cuts on its box, and where the box centre
was off the 5 nm grid the cuts rounded to 0.175 um or to too small a spacing.
The helper now puts the first cut on the grid, and the drawn core passes both
rule decks (signoff run signoff/core.toml --only drc).

7 Feedback and load resistors 4 % above their schematic values
==============================================================

The layout draws each RD and RF as two series strips, so that the two sides
can be interleaved with dummies, but the schematic and the sizing had one
strip of the whole length. Each resistor then had four contact heads in the
extracted netlist against two in the schematic, which put RD about 0.28 kOhm
(4.0 %) and RF about 0.53 kOhm (3.8 %) high. The extracted transimpedance read
81.75 dBOhm at tt against 81.39 dBOhm on the schematic, and the bandwidth
262.5 MHz. Sizing now sets one strip of half the value
(tia_load_strip_length, tia_feedback_strip_length), the schematic has the same
two strips, and the extracted core reads 81.39 dBOhm and 266.4 MHz at tt
(signoff sim signoff/core.toml tia_ac, extracted).

8 Saturation margin lost on the extracted core
==============================================

tia_ac read vds_margin_mv from device parameters by instance name, which the
flat, renumbered extraction does not keep. The first replacement, a copy of
each checked device driven from the schematic's hierarchical net names, made
the operating point fail on the extracted core (a singular matrix at
xdut.xcore.xdac.sum_n), because signoff does not rename net names in a deck
and the extracted nets are named xdac_sum_p and so on. The probe copies in
bench/headroom.spice now follow the extracted names. The copies read the same
margin as the devices themselves on the schematic (68.0 mV at ss_cold,
104.9 mV at ss_hot), and tests/test_headroom.py checks a copy against its
device in ngspice.

9 Logic lost in the model's own decks
=====================================

The model bench runs the search with the logic through d_cosim in decks that
it writes itself, outside signoff. ngspice reads a deck in lower case, so the
$ROOT in bench/logic.spice became $root, and d_cosim either could not open
build/rtl/cal_sar.vvp or hung. The model bench now copies the calibration
bench files into its run folder with the project's root written in, and
treats d_cosim's "Unable to open" as a failed run.

10 Model noise lost at an internal node
=======================================

A .noise output taken at the model's internal TIA drain nodes read zero with
no warning, although OSDI white_noise sources reach .noise (a test resistor
gave exactly 4kT/R). The model bench now takes the noise at OUTP minus OUTN
and refers it to the input by the model's own gain at 10 MHz.

11 Unknown outputs missed in the logic bench
============================================

Icarus misread $isunknown of a concatenation passed to a task, so a check of
CODE, CAL_DONE and CAL_RANGE together did not see an X. The logic bench now
uses the reduction XOR of the outputs, which is unknown for any X or Z bit.
The reset test catches a reset assignment removed from a copy of the RTL
(unknown_outputs = 45).
