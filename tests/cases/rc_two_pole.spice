* ----------------------------------------------------------------------
* rc_two_pole.spice
* Two isolated RC poles for the raw reader test
* ----------------------------------------------------------------------
vin in 0 dc 0 ac 1
r1  in a   1k
c1  a  0   159.155p
e1  b  0   a 0 1
r2  b  out 1k
c2  out 0  15.9155p
.control
set filetype=binary
ac dec 50 1k 1g
write rc_two_pole_binary.raw v(out) v(a)
set filetype=ascii
write rc_two_pole_ascii.raw v(out) v(a)
tran 1n 20n
set filetype=binary
write rc_tran.raw v(out)
.endc
.end
