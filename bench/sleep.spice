* sleep: power-down entry, power-down and wake-up with the light on
* ----------------------------------------------------------------------
* sleep.spice
* Rail excursions through power-down and the wake-up time
* ----------------------------------------------------------------------

.include ../spice/cielinkrx.spice

.param imbalance_ua = 0
.include fixture.spice
.include code.spice

* The operating point is taken awake, and the run sleeps from 100 ns to
* 500 ns. CLK is held high, as in the powerup bench, so that the operating
* point is a steady one.
.param sleep_begin = 100n
.param sleep_end   = 500n
.param pd_edge     = 200p

vdd        VDD        0 {vdd}
vpowerdown POWERDOWN  0 dc 0 pwl(0 0 {sleep_begin} 0 {sleep_begin + pd_edge} {vdd}
+                                {sleep_end} {vdd} {sleep_end + pd_edge} 0)
rclock     VDD        CLK  50

xdut VDD 0 INP INN IREF CLK PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CMP OUTP OUTN
+ cielinkrx

.control
set num_threads=1
set filetype=binary
save VDD PD INP INN IREF OUTP OUTN xdut.tiap xdut.tian xdut.ibtia xdut.ibdac xdut.iblim xdut.ibcmp xdut.xbias.pgate xdut.release
op
write sleep_op.raw INP INN OUTP OUTN xdut.tiap xdut.tian xdut.ibtia xdut.ibdac xdut.iblim xdut.ibcmp
tran 0.2n 1.6u 0 2n
write sleep.raw VDD PD INP INN IREF OUTP OUTN xdut.tiap xdut.tian xdut.ibtia xdut.ibdac xdut.iblim xdut.ibcmp xdut.xbias.pgate xdut.release
.endc
.end
