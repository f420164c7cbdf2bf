.. ----------------------------------------------------------------------
.. failures.rst
.. Design failures met and their fixes
.. ----------------------------------------------------------------------

==================================
cielinkrx design failures
==================================

Each note gives what failed, its cause and the fix. All figures are from
schematic simulations. A figure before a fix comes from the block test deck
that showed the failure during design, which is not kept in the project. A
figure after a fix names the project bench that gives it.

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
