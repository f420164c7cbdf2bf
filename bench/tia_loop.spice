* tia_loop: phase margin of the TIA feedback loop by Tian's method
* ----------------------------------------------------------------------
* tia_loop.spice
* TIA loop gain, broken at the gate end of RF
* ----------------------------------------------------------------------

.include ../spice/cielinkrx.spice

.param imbalance_ua = 0
.include fixture.spice
.include code.spice

vdd      VDD  0 {vdd}
vpowerdown POWERDOWN 0 0
rclock   VDD  CLK  50

* ----------------------------------------------------------------------
* Receiver with the loop opened
* ----------------------------------------------------------------------

* The blocks are placed one by one, as in the top cell, because the probe
* must sit between the feedback resistors and the gates, inside the top.
xcore       INP INN FBP FBN TIAP TIAN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+           IBTIA IBDAC RELEASE VDD 0 core
xlimiter    TIAP TIAN OUTP OUTN IBLIM VDD 0 limiter
xcomparator OUTP OUTN CLK PD CMP IBCMP VDD 0 comparator
xbias       IREF PD IBTIA IBDAC IBLIM IBCMP RELEASE VDD 0 bias
cwinp    INP  0  4f
cwinn    INN  0  4f
cwtiap   TIAP 0  3f
cwtian   TIAN 0  3f
cwoutp   OUTP 0  4f
cwoutn   OUTN 0  4f

* ----------------------------------------------------------------------
* Probes in antiphase
* ----------------------------------------------------------------------

* Each series source runs from the resistor end (driving side) to the
* gate (load side), and each current source feeds the gate.
vprobep  INP  FBP  dc 0 ac 1
vproben  INN  FBN  dc 0 ac 1 180
iprobep  0    INP  dc 0 ac 0
iproben  0    INN  dc 0 ac 0

.control
set num_threads=1
set filetype=binary
save INP INN FBP FBN vprobep#branch vproben#branch
op
ac dec 40 1meg 20g
write tia_loop_voltage.raw v(inp) v(inn) v(fbp) v(fbn)
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 40 1meg 20g
write tia_loop_current.raw vprobep#branch vproben#branch
.endc
.end
