* wake_cal: search, power-down, wake-up, then the residual offset
* ----------------------------------------------------------------------
* wake_cal.spice
* Residual offset with the code held through power-down
* ----------------------------------------------------------------------

.include ../spice/cielinkrx.spice

* The search ends near 675 ns. PD is high from 720 ns to 870 ns, and the
* ramp starts 1 us after PD falls.
.param sleep_begin = 720n
.param sleep_end   = 870n
.param pd_edge     = 200p
.param begin       = 0
.param ramp_start  = {sleep_end + 1u}
.include calibration.spice

vdd        VDD        0 {vdd}
vpowerdown POWERDOWN  0 pwl(0 0 {sleep_begin} 0 {sleep_begin + pd_edge} {vdd}
+                           {sleep_end} {vdd} {sleep_end + pd_edge} 0)

.control
set num_threads=1
set filetype=binary
save OUTP OUTN CLK PD xdut.xcomparator.prep xdut.xcomparator.pren CAL_EN CAL_DONE CAL_RANGE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 vaddp#branch vaddn#branch
tran 0.1n 2.38u 0 0.5n
write cal.raw OUTP OUTN CLK PD xdut.xcomparator.prep xdut.xcomparator.pren CAL_EN CAL_DONE CAL_RANGE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 vaddp#branch vaddn#branch
.endc
.end
