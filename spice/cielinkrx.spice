* ----------------------------------------------------------------------
* cielinkrx.spice
* Receiver top cell with estimated wire loads
* ----------------------------------------------------------------------

.include core.spice
.include limiter.spice
.include comparator.spice
.include bias.spice

.subckt cielinkrx VDD VSS INP INN IREF CLK PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CMP OUTP OUTN
*.PININFO VDD:B VSS:B INP:I INN:I IREF:I CLK:I PD:I CODE0:I CODE1:I CODE2:I CODE3:I CODE4:I CODE5:I CODE6:I CMP:O OUTP:O OUTN:O

* ----------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------

xcore       INP INN INP INN TIAP TIAN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 IBTIA IBDAC RELEASE VDD VSS core
xlimiter    TIAP TIAN OUTP OUTN IBLIM VDD VSS limiter
xcomparator OUTP OUTN CLK PD CMP IBCMP VDD VSS comparator
xbias       IREF PD IBTIA IBDAC IBLIM IBCMP RELEASE VDD VSS bias

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

* photodiode anodes to the core edge, 40 um of met1 each
cwinp    INP  VSS  4f
cwinn    INN  VSS  4f
* core to limiter, 30 um of met2
cwtiap   TIAP VSS  3f
cwtian   TIAN VSS  3f
* limiter to comparator and pins, 40 um of met2
cwoutp   OUTP VSS  4f
cwoutn   OUTN VSS  4f
* clock and decision, 100 um of met2 each
cwclk    CLK  VSS  10f
cwcmp    CMP  VSS  10f
* power-down to the bias and comparator, clamp release to the core, 100 um of met2 each
cwpd     PD      VSS  10f
cwrelease RELEASE VSS 10f

.ends cielinkrx
