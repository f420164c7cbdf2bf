* crosstalk_data: both channels on independent data from code 64, the aggressor at 80 uA
* ----------------------------------------------------------------------
* crosstalk_data.spice
* Both channels on data behind the package
* ----------------------------------------------------------------------

.include ../spice/cielinkrx_dual.spice

* Both channels hold code 64 from reset and are never searched. A, the
* victim, carries PRBS7 at 20 uA peak to peak and B, the aggressor,
* PRBS9 at 80 uA, both from 40 ns to 1056 ns with their bit edges
* aligned. make crosstalk writes both includes.
.param imbalance_a_ua = 0
.param imbalance_b_ua = 0
.param reset_release  = 20n

.include package.spice
.include fixture_dual.spice
.include logic_dual.spice
.include ../build/crosstalk/victim_a.spice
.include ../build/crosstalk/aggressor_b.spice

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

.control
set num_threads=1
set filetype=binary
save OUTP_A OUTN_A OUTP_B OUTN_B
tran 0.1n 1.07u 0 0.4n
write crosstalk_data.raw OUTP_A OUTN_A OUTP_B OUTN_B
.endc
.end
