* ----------------------------------------------------------------------
* draft_limiter.spice
* Draft sizes of the limiter
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------
.param limiter_unit_width         = 20     $ 10 uA unit, nfet_01v8 near gm/ID 17 at ss_hot
.param limiter_unit_length        = 1      $ mirror ratio over corners, 1 um
.param limiter_diode_units        = 2      $ IBIAS 20 uA over the 10 uA unit
.param limiter_first_tail_units   = 20     $ 200 uA first stage tail
.param limiter_second_tail_units  = 33     $ 330 uA second stage tail

* ----------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------
.param limiter_first_pair_width   = 12     $ VGS at most 0.66 V at ss_hot, 100 uA a side
.param limiter_first_pair_length  = 0.15   $ minimum length, input capacitance
.param limiter_first_load_length  = 9.64   $ 2.5 kOhm in 1.41 um res_high_po, head included

* ----------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------
.param limiter_second_pair_width  = 4      $ gm/ID near 6 at 165 uA, stage gain 1.3
.param limiter_second_pair_length = 0.15   $ minimum length, load on the first stage
.param limiter_second_load_length = 4.43   $ 1.3 kOhm in 1.41 um res_high_po, head included
