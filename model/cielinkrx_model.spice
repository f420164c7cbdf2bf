* ----------------------------------------------------------------------
* cielinkrx_model.spice
* Receiver macro as the Verilog-A model
* ----------------------------------------------------------------------

* Load build/model/cielinkrx.osdi with pre_osdi before this file is read.
* The values are the fit at tt printed by make model. The model bench
* writes each deck with this text and its own corner's fit.

.model cielinkrx_va cielinkrx
+ transconductance      = 0.001814
+ tail_current          = 0.0001984
+ noise_factor          = 1.565
+ feedback_resistance   = 1.398e+04
+ bridge_capacitance    = 3.748e-15
+ input_capacitance     = 3.936e-14
+ input_conductance     = 9.376e-08
+ input_level           = 1.122
+ drain_capacitance     = 4.303e-14
+ drain_conductance     = 0.0002602
+ drain_drop            = 0.678
+ dac_step              = 6.122e-07
+ dac_noise             = 6.421e-24
+ offset_current        = 7.449e-10
+ code_width            = 0.02
+ first_gain            = 3.332
+ first_limit           = 0.4965
+ first_pole            = 4.748e+09
+ first_resistance      = 1955
+ second_gain           = 1.624
+ second_limit          = 0.4346
+ second_pole           = 6.308e+09
+ second_resistance     = 1145
+ comparator_offset     = 0
+ comparator_width      = 0.001
+ comparator_resistance = 1000
+ reference_resistance  = 3.679e+04
+ clamp_resistance      = 1500
+ switch_resistance     = 700

.subckt cielinkrx VDD VSS INP INN IREF CLK PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CMP OUTP OUTN
*.PININFO VDD:B VSS:B INP:I INN:I IREF:I CLK:I PD:I CODE0:I CODE1:I CODE2:I CODE3:I CODE4:I CODE5:I CODE6:I CMP:O OUTP:O OUTN:O
nmodel VDD VSS INP INN IREF CLK PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CMP OUTP OUTN
+ cielinkrx_va
.ends cielinkrx
