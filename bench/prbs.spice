* prbs: search, then 254 bits of PRBS7 at 250 Mb/s
* ----------------------------------------------------------------------
* prbs.spice
* Whole receiver on data after calibration
* ----------------------------------------------------------------------

.include ../spice/cielinkrx.spice

.param imbalance_ua = 0
.include fixture.spice
.include clock.spice

.param reset_release = 20n
.param enable_rise   = 100n
.include logic.spice
.include prbs7.spice

vdd      VDD  0 {vdd}
vpowerdown POWERDOWN 0 0

xdut VDD 0 INP INN IREF CLK PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CMP OUTP OUTN
+ cielinkrx

.control
set num_threads=1
set filetype=binary
save OUTP OUTN CAL_DONE vdd#branch
tran 0.1n 1.68u 0 0.4n
write prbs.raw OUTP OUTN CAL_DONE vdd#branch
.endc
.end
