* ----------------------------------------------------------------------
* tia_drains.spice
* Antiphase drain responses under the bench's net names
* ----------------------------------------------------------------------
.subckt drains in
gp   0    tiap in 0 0.5m
rp   tiap 0    1k
cp   tiap 0    1p
gn   tian 0    in 0 0.5m
rn   tian 0    1k
cn   tian 0    1p
.ends drains
iin  0 in dc 0 ac 1
rin  in 0 1k
xdut in drains
.control
set filetype=binary
ac dec 20 100k 10g
write tia_drains_binary.raw v(xdut.tiap) v(xdut.tian)
set filetype=ascii
write tia_drains_ascii.raw v(xdut.tiap) v(xdut.tian)
.endc
.end
