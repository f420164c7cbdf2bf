* ----------------------------------------------------------------------
* calibration.spice
* Receiver, logic and added-current ramp of the search benches
* ----------------------------------------------------------------------

.param reset_release = {begin + 100n}
.param enable_rise   = {begin + 200n}

.include fixture.spice
.include clock.spice
.include logic.spice

xdut VDD 0 INP INN IREF CLK PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CMP OUTP OUTN
+ cielinkrx

* ----------------------------------------------------------------------
* Added current ramp
* ----------------------------------------------------------------------

* Half the differential current on each side, from -5 uA up to +5 uA and
* back down from ramp_start, which each bench sets after its search. The
* residual is the mean of the two crossings, which cancels the delay of the
* TIA and limiter.
vaddp    VDD  ADDP 0
vaddn    VDD  ADDN 0
iaddp    ADDP INP  pwl(0 0 {ramp_start - 10n} 0 {ramp_start} -2.5u {ramp_start + 250n}  2.5u {ramp_start + 500n} -2.5u)
iaddn    ADDN INN  pwl(0 0 {ramp_start - 10n} 0 {ramp_start}  2.5u {ramp_start + 250n} -2.5u {ramp_start + 500n}  2.5u)
