* powerup: settling of every block output after a 1 us supply ramp
* ----------------------------------------------------------------------
* powerup.spice
* Start-up from a supply ramp with IREF present
* ----------------------------------------------------------------------

.include ../spice/cielinkrx.spice

.param imbalance_ua = 0
.include fixture.spice
.include code.spice

* The dc value sets the operating point that the ramp must reach.
vdd      VDD  0 dc {vdd} pwl(0 0 1u {vdd})
vpowerdown POWERDOWN 0 0

xdut VDD 0 INP INN IREF CLK PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CMP OUTP OUTN
+ cielinkrx

* ----------------------------------------------------------------------
* Clock held high
* ----------------------------------------------------------------------

rclock   VDD CLK 50

.control
set num_threads=1
set filetype=binary
save INP INN OUTP OUTN xdut.tiap xdut.tian xdut.ibtia xdut.ibdac xdut.iblim xdut.ibcmp
op
write powerup_op.raw INP INN OUTP OUTN xdut.tiap xdut.tian xdut.ibtia xdut.ibdac xdut.iblim xdut.ibcmp
tran 1n 2.5u 0 2n
write powerup.raw INP INN OUTP OUTN xdut.tiap xdut.tian xdut.ibtia xdut.ibdac xdut.iblim xdut.ibcmp
.endc
.end
