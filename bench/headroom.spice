* ----------------------------------------------------------------------
* headroom.spice
* Probe copies of the devices whose saturation is checked
* ----------------------------------------------------------------------

* The extracted core is flat and renumbered, so its devices cannot be read
* by instance name. Each checked device has a copy here of the same size
* whose terminals follow the device's nets, and the bench reads vds and
* vdsat of the copy. The copies draw no current from the receiver.

.include probe.spice

* ----------------------------------------------------------------------
* DAC units
* ----------------------------------------------------------------------

xprobe_bit0     xdut.xcore.xdac.xbit0.drain  xdut.ibdac  0  headroom_probe size_w={dac_unit_width} size_l={dac_unit_length}
xprobe_bit1     xdut.xcore.xdac.xbit1.drain  xdut.ibdac  0  headroom_probe size_w={dac_unit_width} size_l={dac_unit_length}
xprobe_bit2     xdut.xcore.xdac.xbit2.drain  xdut.ibdac  0  headroom_probe size_w={dac_unit_width} size_l={dac_unit_length}
xprobe_bit3     xdut.xcore.xdac.xbit3.drain  xdut.ibdac  0  headroom_probe size_w={dac_unit_width} size_l={dac_unit_length}
xprobe_bit4     xdut.xcore.xdac.xbit4.drain  xdut.ibdac  0  headroom_probe size_w={dac_unit_width} size_l={dac_unit_length}
xprobe_bit5     xdut.xcore.xdac.xbit5.drain  xdut.ibdac  0  headroom_probe size_w={dac_unit_width} size_l={dac_unit_length}
xprobe_bit6     xdut.xcore.xdac.xbit6.drain  xdut.ibdac  0  headroom_probe size_w={dac_unit_width} size_l={dac_unit_length}
xprobe_spare    xdut.xcore.xdac.spare_drain  xdut.ibdac  0  headroom_probe size_w={dac_unit_width} size_l={dac_unit_length}
xprobe_keep_p   xdut.xcore.xdac.sum_p        xdut.ibdac  0  headroom_probe size_w={dac_unit_width} size_l={dac_unit_length}
xprobe_keep_n   xdut.xcore.xdac.sum_n        xdut.ibdac  0  headroom_probe size_w={dac_unit_width} size_l={dac_unit_length}

* ----------------------------------------------------------------------
* Cascodes and tails
* ----------------------------------------------------------------------

xprobe_cascode_p  INP  xdut.xcore.xdac.cascode_gate  xdut.xcore.xdac.sum_p  headroom_probe
+ size_w={dac_cascode_width} size_l={dac_cascode_length} size_nf={dac_cascode_fingers}
xprobe_cascode_n  INN  xdut.xcore.xdac.cascode_gate  xdut.xcore.xdac.sum_n  headroom_probe
+ size_w={dac_cascode_width} size_l={dac_cascode_length} size_nf={dac_cascode_fingers}
xprobe_tia_tail   xdut.xcore.xtia.tail  xdut.ibtia  0  headroom_probe
+ size_w={tia_tail_width} size_l={tia_tail_length} size_nf={tia_tail_fingers}
xprobe_first_tail   xdut.xlimiter.tail1  xdut.iblim  0  headroom_probe
+ size_w={limiter_unit_width} size_l={limiter_unit_length}
xprobe_second_tail  xdut.xlimiter.tail2  xdut.iblim  0  headroom_probe
+ size_w={limiter_unit_width} size_l={limiter_unit_length}
