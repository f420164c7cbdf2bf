* ----------------------------------------------------------------------
* draft_comparator.spice
* Draft sizes of the comparator
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------
.param comparator_unit_width          = 5      $ 10 uA unit, nfet_01v8 near gm/ID 15
.param comparator_unit_length         = 1      $ mirror ratio over corners, 1 um
.param comparator_diode_units         = 2      $ IBIAS 20 uA over the 10 uA unit
.param comparator_tail_units          = 5      $ 50 uA preamp tail

* ----------------------------------------------------------------------
* Preamp
* ----------------------------------------------------------------------
.param comparator_pair_width          = 5      $ W L 3.5 um2, pair sigma 4.1 mV
.param comparator_pair_length         = 0.7    $ long and narrow, overlap Miller within 25 fF
.param comparator_load_length         = 24.33  $ 12 kOhm in 0.69 um res_high_po, 0.3 V drop at 25 uA

* ----------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------
.param comparator_latch_input_width   = 6      $ W L 1.8 um2, latch offset over preamp gain near 1 mV
.param comparator_latch_tail_width    = 6      $ tail as wide as one input device
.param comparator_latch_nmos_width    = 3      $ regeneration, half the input width
.param comparator_latch_pmos_width    = 3      $ regeneration, pull-up of the losing side
.param comparator_reset_width         = 1      $ reset within the high half of CLK
.param comparator_latch_length        = 0.3    $ offset, speed still far inside 5 ns

* ----------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------
.param comparator_logic_nmos_width    = 1      $ SR latch and output inverter
.param comparator_logic_pmos_width    = 2      $ twice the nmos, equal edges
.param comparator_clock_nmos_width    = 2      $ clock inverter, about 8 um of gate load
.param comparator_clock_pmos_width    = 4      $ twice the nmos, equal edges
.param comparator_logic_length        = 0.15   $ minimum length
