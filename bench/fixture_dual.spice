* ----------------------------------------------------------------------
* fixture_dual.spice
* Photodiodes, references, clock and loads of both channels
* ----------------------------------------------------------------------

* The photodiodes, the references, the next slicers and the host logic
* that drives CLK and PD are on the die, so they sit on the die's VDD and
* VSS after the package, not on the bench source or node 0.

.param photocurrent = 20u
.param clock_edge   = 200p

* ----------------------------------------------------------------------
* Photodiodes
* ----------------------------------------------------------------------

* cathodes at VDD, mean photocurrent and each channel's imbalance
cphotop_a  VDD  INP_A  0.25p
cphoton_a  VDD  INN_A  0.25p
iphotop_a  VDD  INP_A  dc {photocurrent + imbalance_a_ua * 0.5u}
iphoton_a  VDD  INN_A  dc {photocurrent - imbalance_a_ua * 0.5u}
cphotop_b  VDD  INP_B  0.25p
cphoton_b  VDD  INN_B  0.25p
iphotop_b  VDD  INP_B  dc {photocurrent + imbalance_b_ua * 0.5u}
iphoton_b  VDD  INN_B  dc {photocurrent - imbalance_b_ua * 0.5u}

* ----------------------------------------------------------------------
* References
* ----------------------------------------------------------------------

iref_a       VDD     IREF_A  dc 20u
creference_a IREF_A  VSS     1p
iref_b       VDD     IREF_B  dc 20u
creference_b IREF_B  VSS     1p

* ----------------------------------------------------------------------
* Clock and power-down
* ----------------------------------------------------------------------

vclock       CLKSOURCE  VSS  pulse(0 {vdd} 25n {clock_edge} {clock_edge} {25n - clock_edge} 50n)
rclock       CLKSOURCE  CLK  50
vpowerdown_a POWERDOWN_A VSS 0
rpowerdown_a POWERDOWN_A PD_A 1k
vpowerdown_b POWERDOWN_B VSS 0
rpowerdown_b POWERDOWN_B PD_B 1k

* ----------------------------------------------------------------------
* Next slicers
* ----------------------------------------------------------------------

cloadp_a   OUTP_A  VSS  30f
cloadn_a   OUTN_A  VSS  30f
cloadp_b   OUTP_B  VSS  30f
cloadn_b   OUTN_B  VSS  30f
