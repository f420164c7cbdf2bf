* ----------------------------------------------------------------------
* tian_loop.spice
* Shunt-feedback stage with a known loop gain
* ----------------------------------------------------------------------
* gm 1.4 mS into RD 7k and CD 50f, RF 14k back to CIN 300f, and the
* probe between the resistor end (FB) and the gate (G).
g1      D   0   G  0  1.4m
rd      D   0   7k
cd      D   0   50f
rf      D   FB  14k
cin     G   0   300f
vprobe  G   FB  dc 0 ac 1
iprobe  0   G   dc 0 ac 0
.control
set num_threads=1
set filetype=binary
op
ac dec 20 1meg 10g
write tian_voltage.raw v(g) v(fb)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1meg 10g
write tian_current.raw i(vprobe)
.endc
.end
