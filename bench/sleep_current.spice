* sleep_current: current into the VDD pin in power-down, light off
* ----------------------------------------------------------------------
* sleep_current.spice
* Supply current in power-down with CLK and IREF running
* ----------------------------------------------------------------------

.include ../spice/cielinkrx.spice

.param imbalance_ua = 0
.include fixture.spice
.include clock.spice
.include code.spice

* With light on the photodiodes the clamps return the photocurrent into
* the VDD pin, which would hide the leakage, so this value replaces the
* fixture's 20 uA.
.param photocurrent = 0

vdd        VDD        0 {vdd}
vpowerdown POWERDOWN  0 {vdd}

* The macro's own VDD pin, apart from the photodiodes and IREF
vpin       VDD        VDDPIN 0

xdut VDDPIN 0 INP INN IREF CLK PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CMP OUTP OUTN
+ cielinkrx

.control
set num_threads=1
set filetype=binary
save vpin#branch CLK PD INP INN
tran 0.1n 300n 0 0.5n
write sleep_current.raw vpin#branch CLK PD INP INN
.endc
.end
