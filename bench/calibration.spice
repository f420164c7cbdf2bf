* ----------------------------------------------------------------------
* calibration.spice
* Receiver, logic and added-current ramp of the search benches
* ----------------------------------------------------------------------

.param reset_release = {begin + 100n}
.param enable_rise   = {begin + 200n}

.include fixture.spice
.include clock.spice
.include logic.spice

xdut VDD 0 INP INN IREF CLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CMP OUTP OUTN
+ cielinkrx

* ----------------------------------------------------------------------
* Added current ramp
* ----------------------------------------------------------------------

* Half the differential current on each side, from -5 uA to +5 uA in all,
* once the search has ended.
vaddp    VDD  ADDP 0
vaddn    VDD  ADDN 0
iaddp    ADDP INP  pwl(0 0 {begin + 790n} 0 {begin + 800n} -2.5u {begin + 1800n}  2.5u)
iaddn    ADDN INN  pwl(0 0 {begin + 790n} 0 {begin + 800n}  2.5u {begin + 1800n} -2.5u)
