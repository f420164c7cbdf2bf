* dual: channel B on PRBS7 data while channel A is searched, rests and runs its ramp
* ----------------------------------------------------------------------
* dual.spice
* One channel's data beside the other's search behind the package
* ----------------------------------------------------------------------

.include ../spice/cielinkrx_dual.spice

* B holds code 64 from reset and carries data from 40 ns to 1056 ns, and
* its CAL_EN stays low. A's search runs from 100 ns to about 575 ns, A
* rests with its code held over the decisions at 600 ns to 750 ns, and
* its ramp moves from 770 ns to 1030 ns.
.param imbalance_a_ua = 8
.param imbalance_b_ua = 0
.param reset_release  = 20n
.param enable_rise_a  = 100n
.param ramp_start_a   = 780n

.include package.spice
.include fixture_dual.spice
.include logic_dual.spice
.include prbs7_dual.spice

xdut VDD VSS INP_A INN_A INP_B INN_B IREF_A IREF_B PD_A PD_B CLK
+    CODE_A0 CODE_A1 CODE_A2 CODE_A3 CODE_A4 CODE_A5 CODE_A6
+    CODE_B0 CODE_B1 CODE_B2 CODE_B3 CODE_B4 CODE_B5 CODE_B6
+    CMP_A CMP_B OUTP_A OUTN_A OUTP_B OUTN_B
+    cielinkrx_dual

* ----------------------------------------------------------------------
* Enables
* ----------------------------------------------------------------------

venable_a  ENABLESOURCE_A VSS pwl(0 0 {enable_rise_a} 0 {enable_rise_a + logic_edge} {vdd})
renable_a  ENABLESOURCE_A CAL_EN_A 1k
venable_b  ENABLESOURCE_B VSS 0
renable_b  ENABLESOURCE_B CAL_EN_B 1k

* ----------------------------------------------------------------------
* Added current ramp
* ----------------------------------------------------------------------

* A's ramp as in calibration.spice
vaddp_a  VDD  ADDP_A  0
vaddn_a  VDD  ADDN_A  0
iaddp_a  ADDP_A INP_A pwl(0 0 {ramp_start_a - 10n} 0 {ramp_start_a} -1.25u {ramp_start_a + 125n}  1.25u {ramp_start_a + 250n} -1.25u)
iaddn_a  ADDN_A INN_A pwl(0 0 {ramp_start_a - 10n} 0 {ramp_start_a}  1.25u {ramp_start_a + 125n} -1.25u {ramp_start_a + 250n}  1.25u)

* KLU solves the two channels' matrix 1.6 to 1.9 times faster than Sparse,
* and the residuals, eye and current agree with Sparse's within 0.3 % at
* tt. No bench of the two channels runs .noise, which KLU breaks.
.option klu

.control
set num_threads=1
set filetype=binary
save OUTP_A OUTN_A OUTP_B OUTN_B CLK CAL_EN_A CAL_DONE_A CODE_A0 CODE_A1 CODE_A2 CODE_A3 CODE_A4 CODE_A5 CODE_A6 vaddp_a#branch vaddn_a#branch vdd#branch
tran 0.1n 1.07u 0 0.4n
write dual.raw OUTP_A OUTN_A OUTP_B OUTN_B CLK CAL_EN_A CAL_DONE_A CODE_A0 CODE_A1 CODE_A2 CODE_A3 CODE_A4 CODE_A5 CODE_A6 vaddp_a#branch vaddn_a#branch vdd#branch
.endc
.end
