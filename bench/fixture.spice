* ----------------------------------------------------------------------
* fixture.spice
* Photodiodes, reference, clock and loads of every bench
* ----------------------------------------------------------------------

.param photocurrent = 20u

* ----------------------------------------------------------------------
* Photodiodes
* ----------------------------------------------------------------------

* cathodes at VDD, mean photocurrent into each anode
cphotop  VDD  INP   0.25p
cphoton  VDD  INN   0.25p
iphotop  VDD  INP   dc {photocurrent + imbalance_ua * 0.5u}
iphoton  VDD  INN   dc {photocurrent - imbalance_ua * 0.5u}

* ----------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------

iref     VDD  IREF  dc 20u
creference IREF 0   1p

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------

* Each bench sets its own POWERDOWN source, low when awake.
rpowerdown POWERDOWN PD 1k

* ----------------------------------------------------------------------
* Next slicer
* ----------------------------------------------------------------------

cloadp   OUTP 0     30f
cloadn   OUTN 0     30f
