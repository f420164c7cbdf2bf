* crosstalk_sleep: one channel on data while the other enters and leaves power-down twice
* ----------------------------------------------------------------------
* crosstalk_sleep.spice
* Data beside the other channel's power-down behind the package
* ----------------------------------------------------------------------

.include ../spice/cielinkrx_dual.spice

* Both channels hold code 64 from reset and are never searched. A
* carries PRBS7 at 20 uA peak to peak from 40 ns to 1056 ns, and B, lit
* at its 20 uA mean, sleeps from 200 ns to 400 ns and from 600 ns to
* 800 ns. make crosstalk writes the include.
.param imbalance_a_ua = 0
.param imbalance_b_ua = 0
.param reset_release  = 20n

.include package.spice
.include fixture_dual.spice
.include logic_dual.spice
.include ../build/crosstalk/victim_a.spice

xdut VDD VSS INP_A INN_A INP_B INN_B IREF_A IREF_B PD_A PD_B CLK
+    CODE_A0 CODE_A1 CODE_A2 CODE_A3 CODE_A4 CODE_A5 CODE_A6
+    CODE_B0 CODE_B1 CODE_B2 CODE_B3 CODE_B4 CODE_B5 CODE_B6
+    CMP_A CMP_B OUTP_A OUTN_A OUTP_B OUTN_B
+    cielinkrx_dual

* ----------------------------------------------------------------------
* Enables
* ----------------------------------------------------------------------

venable_a  ENABLESOURCE_A VSS 0
renable_a  ENABLESOURCE_A CAL_EN_A 1k
venable_b  ENABLESOURCE_B VSS 0
renable_b  ENABLESOURCE_B CAL_EN_B 1k

* The fixture holds PD_B low with a dc source, so the run gives that
* source its two pulses, 200 ps edges to the bench supply, before the
* transient starts.
.control
set num_threads=1
set filetype=binary
let high = @vdd[dc]
alter @vpowerdown_b[pwl] = [ 0 0 200n 0 200.2n $&high 400n $&high 400.2n 0 600n 0 600.2n $&high 800n $&high 800.2n 0 ]
save OUTP_A OUTN_A PD_B
tran 0.1n 1.07u 0 0.4n
write crosstalk_sleep.raw OUTP_A OUTN_A PD_B
.endc
.end
