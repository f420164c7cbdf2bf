* ----------------------------------------------------------------------
* model_two_port.spice
* Differential TIA halves of known elements, nets held
* ----------------------------------------------------------------------

.param transconductance = 1.8m
.param feedback         = 14k
.param bridge           = 3.7f
.param input_g          = 0.1u
.param input_c          = 39f
.param drain_g          = 260u
.param drain_c          = 43f

* ----------------------------------------------------------------------
* Halves
* ----------------------------------------------------------------------

.subckt half GATE DRAIN
rgate    GATE  0      {1 / input_g}
cgate    GATE  0      {input_c}
rdrain   DRAIN 0      {1 / drain_g}
cdrain   DRAIN 0      {drain_c}
rfeed    GATE  DRAIN  {feedback}
cbridge  GATE  DRAIN  {bridge}
gpair    DRAIN 0      GATE 0 {transconductance}
.ends half

xpositive INP TIAN half
xnegative INN TIAP half

* ----------------------------------------------------------------------
* Held nets
* ----------------------------------------------------------------------

vgatep   GATEP  0  dc 0
vgaten   GATEN  0  dc 0
vdrainp  DRAINP 0  dc 0
vdrainn  DRAINN 0  dc 0
vgate    GATE   0  dc 0 ac 1
vdrain   DRAIN  0  dc 0 ac 0
egatep   INP  GATEP  GATE  0  0.5
egaten   INN  GATEN  GATE  0 -0.5
edrainp  TIAN DRAINP DRAIN 0  0.5
edrainn  TIAP DRAINN DRAIN 0 -0.5

.control
set filetype=binary
ac lin 1 20meg 20meg
write model_two_port_gate.raw i(vgatep) i(vgaten) i(vdrainp) i(vdrainn)
alter @vgate[acmag] = 0
alter @vdrain[acmag] = 1
ac lin 1 20meg 20meg
write model_two_port_drain.raw i(vgatep) i(vgaten) i(vdrainp) i(vdrainn)
.endc
.end
