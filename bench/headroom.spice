* ----------------------------------------------------------------------
* headroom.spice
* Probe copies of the devices whose saturation is checked
* ----------------------------------------------------------------------

* The extracted core is flat and renumbered, so its devices cannot be read
* by instance name. Each checked device has a copy here of the same size
* whose terminals follow the device's nets, and the bench reads vds and
* vdsat of the copy. The copies draw no current from the receiver.
* Core nets carry their extracted names (xdac/sum_p becomes xdac_sum_p), so
* this file serves the drawn core only.

.include probe.spice

* ----------------------------------------------------------------------
* DAC units
* ----------------------------------------------------------------------

xprobe_bit0     xdut.xcore.xdac_xbit0_drain  xdut.ibdac  0  headroom_probe size_w={dac_unit_width} size_l={dac_unit_length}
xprobe_bit1     xdut.xcore.xdac_xbit1_drain  xdut.ibdac  0  headroom_probe size_w={dac_unit_width} size_l={dac_unit_length}
xprobe_bit2     xdut.xcore.xdac_xbit2_drain  xdut.ibdac  0  headroom_probe size_w={dac_unit_width} size_l={dac_unit_length}
xprobe_bit3     xdut.xcore.xdac_xbit3_drain  xdut.ibdac  0  headroom_probe size_w={dac_unit_width} size_l={dac_unit_length}
xprobe_bit4     xdut.xcore.xdac_xbit4_drain  xdut.ibdac  0  headroom_probe size_w={dac_unit_width} size_l={dac_unit_length}
xprobe_bit5     xdut.xcore.xdac_xbit5_drain  xdut.ibdac  0  headroom_probe size_w={dac_unit_width} size_l={dac_unit_length}
xprobe_bit6     xdut.xcore.xdac_xbit6_drain  xdut.ibdac  0  headroom_probe size_w={dac_unit_width} size_l={dac_unit_length}
xprobe_spare    xdut.xcore.xdac_spare_drain  xdut.ibdac  0  headroom_probe size_w={dac_unit_width} size_l={dac_unit_length}
xprobe_keep_p   xdut.xcore.xdac_sum_p        xdut.ibdac  0  headroom_probe size_w={dac_unit_width} size_l={dac_unit_length}
xprobe_keep_n   xdut.xcore.xdac_sum_n        xdut.ibdac  0  headroom_probe size_w={dac_unit_width} size_l={dac_unit_length}

* ----------------------------------------------------------------------
* Cascodes and tails
* ----------------------------------------------------------------------

xprobe_cascode_p  INP  xdut.xcore.xdac_cascode_gate  xdut.xcore.xdac_sum_p  headroom_probe
+ size_w={dac_cascode_width} size_l={dac_cascode_length} size_nf={dac_cascode_fingers}
xprobe_cascode_n  INN  xdut.xcore.xdac_cascode_gate  xdut.xcore.xdac_sum_n  headroom_probe
+ size_w={dac_cascode_width} size_l={dac_cascode_length} size_nf={dac_cascode_fingers}
xprobe_tia_tail   xdut.xcore.xtia_tail  xdut.ibtia  0  headroom_probe
+ size_w={tia_tail_width} size_l={tia_tail_length} size_nf={tia_tail_fingers}
xprobe_first_tail   xdut.xlimiter.tail1  xdut.iblim  0  headroom_probe
+ size_w={limiter_unit_width} size_l={limiter_unit_length}
xprobe_second_tail  xdut.xlimiter.tail2  xdut.iblim  0  headroom_probe
+ size_w={limiter_unit_width} size_l={limiter_unit_length}
