* ----------------------------------------------------------------------
* core.spice
* TIA and offset DAC as one drawn cell
* ----------------------------------------------------------------------

.include sizes.spice
.include tia.spice
.include dac.spice

.subckt core INP INN FBP FBN TIAP TIAN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 IBTIA IBDAC RELEASE VDD VSS
*.PININFO INP:I INN:I FBP:B FBN:B TIAP:O TIAN:O CODE0:I CODE1:I CODE2:I CODE3:I CODE4:I CODE5:I CODE6:I IBTIA:I IBDAC:I RELEASE:I VDD:B VSS:B

* The feedback resistors end on their own pins, which the top cell ties to
* INP and INN, so that a loop-gain bench can open the loop at the gates.
xtia INP INN FBP FBN TIAP TIAN IBTIA RELEASE VDD VSS tia
xdac INP INN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 IBDAC VDD VSS dac

.ends core
