* ----------------------------------------------------------------------
* clock.spice
* 20 MHz clock through 50 ohm with real edges
* ----------------------------------------------------------------------

.param clock_edge = 200p

vclock   CLKSOURCE 0 pulse(0 {vdd} 25n {clock_edge} {clock_edge} {25n - clock_edge} 50n)
rclock   CLKSOURCE CLK 50
