* tia_noise: output noise over mid-band transimpedance, a .noise estimate
* ----------------------------------------------------------------------
* tia_noise.spice
* TIA noise referred to the input
* ----------------------------------------------------------------------

.include ../spice/cielinkrx.spice

.param imbalance_ua = 0
.include fixture.spice
.include code.spice

vdd      VDD  0 {vdd}
vpowerdown POWERDOWN 0 0
rclock   VDD  CLK  50

xdut VDD 0 INP INN IREF CLK PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CMP OUTP OUTN
+ cielinkrx

* ----------------------------------------------------------------------
* Differential test current
* ----------------------------------------------------------------------

* one ampere of I(INP) minus I(INN), split in antiphase
* The .noise input source only names a referral, which the measurement
* replaces by the transimpedance of the .ac run.
itestp   VDD  INP  dc 0 ac 0.5
itestn   VDD  INN  dc 0 ac 0.5 180

.control
set num_threads=1
set filetype=binary
save xdut.tiap xdut.tian
op
ac dec 40 100k 1g
write tia_noise_ac.raw v(xdut.tiap) v(xdut.tian)
save all
noise v(xdut.tiap, xdut.tian) itestp dec 40 1k 1g
setplot noise1
write tia_noise.raw onoise_spectrum
.endc
.end
