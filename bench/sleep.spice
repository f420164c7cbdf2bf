* sleep: wake-up, power-down entry and power-down with the light on
* ----------------------------------------------------------------------
* sleep.spice
* Rail excursions through power-down and the wake-up time
* ----------------------------------------------------------------------

.include ../spice/cielinkrx.spice

.param imbalance_ua = 0
.include fixture.spice
.include code.spice

* The operating point of the awake receiver comes from the dc value of
* PD, and the run starts from the one taken asleep, so that every slow
* internal bias starts discharged. The run wakes, settles for longer than
* the wake-up limit, and sleeps for the last 300 ns. CLK is held high, as
* in the powerup bench, so that both operating points are steady ones.
.param wake_at     = 20n
.param sleep_at    = 1220n
.param pd_edge     = 200p

vdd        VDD        0 {vdd}
vpowerdown POWERDOWN  0 dc 0 pwl(0 {vdd} {wake_at} {vdd} {wake_at + pd_edge} 0
+                                {sleep_at} 0 {sleep_at + pd_edge} {vdd})
rclock     VDD        CLK  50

xdut VDD 0 INP INN IREF CLK PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CMP OUTP OUTN
+ cielinkrx

* Every node is saved, so that the rail excursion covers each net inside
* the blocks.
.control
set num_threads=1
set filetype=binary
save INP INN OUTP OUTN xdut.tiap xdut.tian xdut.ibtia xdut.ibdac xdut.iblim xdut.ibcmp
op
write sleep_op.raw INP INN OUTP OUTN xdut.tiap xdut.tian xdut.ibtia xdut.ibdac xdut.iblim xdut.ibcmp
save all
tran 0.2n 1.52u 0 2n
write sleep.raw all
.endc
.end
