* ----------------------------------------------------------------------
* draft_core.spice
* Draft sizes of the TIA and offset DAC
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Shared
* ----------------------------------------------------------------------

.param core_diffusion_length   = 0.29    ; source and drain extension of the kit rules

* ----------------------------------------------------------------------
* TIA
* ----------------------------------------------------------------------

.param tia_pair_width          = 18      ; gm/ID 19 at 100 uA, tt
.param tia_pair_length         = 0.15    ; least gate capacitance
.param tia_pair_fingers        = 4       ; 4.5 um fingers, drains shared
.param tia_load_width          = 1.41    ; 70 uA per um at 100 uA
.param tia_load_length         = 29.1    ; RD 7 kOhm
.param tia_feedback_width      = 0.69    ; least end capacitance, no DC current at code 64
.param tia_feedback_length     = 28.6    ; RF 14 kOhm
.param tia_tail_width          = 12      ; VDS,sat 0.14 V at 20 uA a unit, ss_hot
.param tia_tail_length         = 1       ; tail output resistance
.param tia_tail_fingers        = 2       ; 6 um fingers
.param tia_tail_ratio          = 10      ; 200 uA tail from 20 uA IBIAS

* ----------------------------------------------------------------------
* DAC
* ----------------------------------------------------------------------

.param dac_unit_width          = 0.5     ; gm/ID 6 at 0.3125 uA, tt, 4.9 at ss_hot
.param dac_unit_length         = 16      ; unit sigma 1.1 %
.param dac_reference_units     = 64      ; 20 uA IBIAS over the unit current
.param dac_switch_width        = 0.42    ; least summing node capacitance
.param dac_switch_length       = 0.15    ; least drop
.param dac_units_per_switch    = 8       ; switch drop 9 mV at tt, 21 mV at ss_hot
.param dac_cascode_width       = 4       ; 3.2 fF at the TIA input, tt
.param dac_cascode_length      = 0.5     ; output resistance of the cascode
.param dac_cascode_fingers     = 2       ; one shared drain
.param dac_cascode_bias_units  = 5       ; even VDS margin of units and cascodes
.param dac_pullup_width        = 2       ; saturated with 0.31 V at ss_hot
.param dac_pullup_length       = 2       ; pfet mirror matching
.param dac_inverter_nfet_width = 0.42    ; logic minimum
.param dac_inverter_pfet_width = 0.84    ; twice the nfet for a centred threshold
.param dac_inverter_length     = 0.15    ; logic minimum
