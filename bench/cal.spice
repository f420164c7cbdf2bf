* cal: start-up search with an imbalance, then the residual offset
* ----------------------------------------------------------------------
* cal.spice
* Calibration on transistors with the logic in d_cosim
* ----------------------------------------------------------------------

.include ../spice/cielinkrx.spice
.include fixture.spice
.include clock.spice

.param reset_release = 100n
.param enable_rise   = 200n
.include logic.spice

vdd      VDD  0 {vdd}

xdut VDD 0 INP INN IREF CLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CMP OUTP OUTN
+ cielinkrx

* ----------------------------------------------------------------------
* Added current ramp
* ----------------------------------------------------------------------

* Half the differential current on each side, from -5 uA to +5 uA in all,
* once the search has ended.
vaddp    VDD  ADDP 0
vaddn    VDD  ADDN 0
iaddp    ADDP INP  pwl(0 0 790n 0 800n -2.5u 1800n  2.5u)
iaddn    ADDN INN  pwl(0 0 790n 0 800n  2.5u 1800n -2.5u)

.control
set num_threads=1
set filetype=binary
save OUTP OUTN CAL_EN CAL_DONE CAL_RANGE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 vaddp#branch vaddn#branch
tran 0.1n 1.82u 0 0.5n
write cal.raw OUTP OUTN CAL_EN CAL_DONE CAL_RANGE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 vaddp#branch vaddn#branch
.endc
.end
