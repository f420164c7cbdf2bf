* tia_ac: transimpedance, bandwidth and peaking at code 64
* ----------------------------------------------------------------------
* tia_ac.spice
* TIA small-signal response with the DAC at mid code
* ----------------------------------------------------------------------

.include ../spice/cielinkrx.spice
.include fixture.spice
.include code.spice

vdd      VDD  0 {vdd}
rclock   VDD  CLK  50

xdut VDD 0 INP INN IREF CLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CMP OUTP OUTN
+ cielinkrx

* ----------------------------------------------------------------------
* Differential test current
* ----------------------------------------------------------------------

* one ampere of I(INP) minus I(INN), split in antiphase
itestp   VDD  INP  dc 0 ac 0.5
itestn   VDD  INN  dc 0 ac 0.5 180

.control
set num_threads=1
set filetype=binary
save xdut.tiap xdut.tian OUTP OUTN
op
ac dec 40 100k 10g
write tia_ac.raw v(xdut.tiap) v(xdut.tian) v(outp) v(outn)
.endc
.end
