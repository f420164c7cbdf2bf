* ----------------------------------------------------------------------
* draft_bias.spice
* Draft device sizes of the bias block
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Reference and sink nfets
* ----------------------------------------------------------------------

.param bias_reference_width   = 16    $ gm/ID 10 at 20 uA, tt
.param bias_reference_length  = 4     $ long channel for output resistance, VDS differs by up to 0.4 V
.param bias_reference_fingers = 2     $ 8 um fingers, even for the ad and as formulas

* ----------------------------------------------------------------------
* Source pfets
* ----------------------------------------------------------------------

.param bias_source_width      = 32    $ gm/ID 10 at 20 uA, tt, keeps VSG below 1.35 V at ss_cold
.param bias_source_length     = 2     $ output error under 5 % for VSD 0.7 to 1.5 V
.param bias_source_fingers    = 4     $ 8 um fingers, even for the ad and as formulas
