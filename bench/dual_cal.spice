* dual_cal: two searches, the second held behind the first, then both residual offsets
* ----------------------------------------------------------------------
* dual_cal.spice
* Calibration of both channels behind the package
* ----------------------------------------------------------------------

.include ../spice/cielinkrx_dual.spice

* CAL_EN_B rises one clock cycle after CAL_EN_A, so B's edge is held and
* its search runs after A's: A's ends near 575 ns and B's near 975 ns.
* A's ramp runs during B's search, B's ramp after its own.
.param imbalance_a_ua = {imbalance_ua}
.param imbalance_b_ua = {-imbalance_ua}
.param reset_release  = 20n
.param enable_rise_a  = 100n
.param enable_rise_b  = 150n
.param ramp_start_a   = 620n
.param ramp_start_b   = 1010n

.include package.spice
.include fixture_dual.spice
.include logic_dual.spice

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
venable_b  ENABLESOURCE_B VSS pwl(0 0 {enable_rise_b} 0 {enable_rise_b + logic_edge} {vdd})
renable_b  ENABLESOURCE_B CAL_EN_B 1k

* ----------------------------------------------------------------------
* Added current ramps
* ----------------------------------------------------------------------

* Each channel's ramp as in calibration.spice, from its own start
vaddp_a  VDD  ADDP_A  0
vaddn_a  VDD  ADDN_A  0
iaddp_a  ADDP_A INP_A pwl(0 0 {ramp_start_a - 10n} 0 {ramp_start_a} -1.25u {ramp_start_a + 125n}  1.25u {ramp_start_a + 250n} -1.25u)
iaddn_a  ADDN_A INN_A pwl(0 0 {ramp_start_a - 10n} 0 {ramp_start_a}  1.25u {ramp_start_a + 125n} -1.25u {ramp_start_a + 250n}  1.25u)
vaddp_b  VDD  ADDP_B  0
vaddn_b  VDD  ADDN_B  0
iaddp_b  ADDP_B INP_B pwl(0 0 {ramp_start_b - 10n} 0 {ramp_start_b} -1.25u {ramp_start_b + 125n}  1.25u {ramp_start_b + 250n} -1.25u)
iaddn_b  ADDN_B INN_B pwl(0 0 {ramp_start_b - 10n} 0 {ramp_start_b}  1.25u {ramp_start_b + 125n} -1.25u {ramp_start_b + 250n}  1.25u)

* KLU solves the two channels' matrix 1.6 to 1.9 times faster than Sparse,
* and the residuals, eye and current agree with Sparse's within 0.3 % at
* tt. No bench of the two channels runs .noise, which KLU breaks.
.option klu

.control
set num_threads=1
set filetype=binary
save OUTP_A OUTN_A OUTP_B OUTN_B CAL_EN_A CAL_EN_B CAL_DONE_A CAL_DONE_B CAL_RANGE_A CAL_RANGE_B CODE_A0 CODE_A1 CODE_A2 CODE_A3 CODE_A4 CODE_A5 CODE_A6 CODE_B0 CODE_B1 CODE_B2 CODE_B3 CODE_B4 CODE_B5 CODE_B6 vaddp_a#branch vaddn_a#branch vaddp_b#branch vaddn_b#branch
tran 0.1n 1.27u 0 2n
write dual_cal.raw OUTP_A OUTN_A OUTP_B OUTN_B CAL_EN_A CAL_EN_B CAL_DONE_A CAL_DONE_B CAL_RANGE_A CAL_RANGE_B CODE_A0 CODE_A1 CODE_A2 CODE_A3 CODE_A4 CODE_A5 CODE_A6 CODE_B0 CODE_B1 CODE_B2 CODE_B3 CODE_B4 CODE_B5 CODE_B6 vaddp_a#branch vaddn_a#branch vaddp_b#branch vaddn_b#branch
.endc
.end
