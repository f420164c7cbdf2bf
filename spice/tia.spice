* ----------------------------------------------------------------------
* tia.spice
* Fully differential shunt-feedback TIA
* ----------------------------------------------------------------------

.include sizes.spice

* junction areas of a finger row, drains inside
.func tia_drain_area(width, fingers)      {floor((fingers + 1) / 2) * width / fingers * core_diffusion_length}
.func tia_source_area(width, fingers)     {floor((fingers + 2) / 2) * width / fingers * core_diffusion_length}
.func tia_drain_perimeter(width, fingers) {2 * floor((fingers + 1) / 2) * (width / fingers + core_diffusion_length)}
.func tia_source_perimeter(width, fingers) {2 * floor((fingers + 2) / 2) * (width / fingers + core_diffusion_length)}

.subckt tia INP INN FBP FBN TIAP TIAN IBIAS RELEASE VDD VSS
*.PININFO INP:I INN:I FBP:B FBN:B TIAP:O TIAN:O IBIAS:I RELEASE:I VDD:B VSS:B

* ----------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------

* gm/ID near 14 at 100 uA, short L for the least gate capacitance
xpair_inp TIAN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt
+ w={tia_pair_width} l={tia_pair_length} nf={tia_pair_fingers}
+ ad={tia_drain_area(tia_pair_width, tia_pair_fingers)}
+ as={tia_source_area(tia_pair_width, tia_pair_fingers)}
+ pd={tia_drain_perimeter(tia_pair_width, tia_pair_fingers)}
+ ps={tia_source_perimeter(tia_pair_width, tia_pair_fingers)}
xpair_inn TIAP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt
+ w={tia_pair_width} l={tia_pair_length} nf={tia_pair_fingers}
+ ad={tia_drain_area(tia_pair_width, tia_pair_fingers)}
+ as={tia_source_area(tia_pair_width, tia_pair_fingers)}
+ pd={tia_drain_perimeter(tia_pair_width, tia_pair_fingers)}
+ ps={tia_source_perimeter(tia_pair_width, tia_pair_fingers)}

* ----------------------------------------------------------------------
* Loads and feedback
* ----------------------------------------------------------------------

* Each resistor is two series strips, as drawn, so that the schematic
* carries the same four contact heads as the layout.

* RD near 7 kOhm, sets gm RD near 10
xload_tian_a  VDD       load_n   VSS sky130_fd_pr__res_high_po w={tia_load_width} l={tia_load_strip_length}
xload_tian_b  load_n    TIAN     VSS sky130_fd_pr__res_high_po w={tia_load_width} l={tia_load_strip_length}
xload_tiap_a  VDD       load_p   VSS sky130_fd_pr__res_high_po w={tia_load_width} l={tia_load_strip_length}
xload_tiap_b  load_p    TIAP     VSS sky130_fd_pr__res_high_po w={tia_load_width} l={tia_load_strip_length}

* RF near 14 kOhm, sets transimpedance and the input pole
xfeedback_inp_a  FBP         feedback_p  VSS sky130_fd_pr__res_high_po w={tia_feedback_width} l={tia_feedback_strip_length}
xfeedback_inp_b  feedback_p  TIAN        VSS sky130_fd_pr__res_high_po w={tia_feedback_width} l={tia_feedback_strip_length}
xfeedback_inn_a  FBN         feedback_n  VSS sky130_fd_pr__res_high_po w={tia_feedback_width} l={tia_feedback_strip_length}
xfeedback_inn_b  feedback_n  TIAP        VSS sky130_fd_pr__res_high_po w={tia_feedback_width} l={tia_feedback_strip_length}

* ----------------------------------------------------------------------
* Tail mirror
* ----------------------------------------------------------------------

* one unit takes IBIAS, the tail is tia_tail_ratio units at VDS,sat under 0.2 V
xbias_diode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8
+ w={tia_tail_width} l={tia_tail_length} nf={tia_tail_fingers}
+ ad={tia_drain_area(tia_tail_width, tia_tail_fingers)}
+ as={tia_source_area(tia_tail_width, tia_tail_fingers)}
+ pd={tia_drain_perimeter(tia_tail_width, tia_tail_fingers)}
+ ps={tia_source_perimeter(tia_tail_width, tia_tail_fingers)}
xtail TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8
+ w={tia_tail_width} l={tia_tail_length} nf={tia_tail_fingers}
+ m={tia_tail_ratio} mult={tia_tail_ratio}
+ ad={tia_drain_area(tia_tail_width, tia_tail_fingers)}
+ as={tia_source_area(tia_tail_width, tia_tail_fingers)}
+ pd={tia_drain_perimeter(tia_tail_width, tia_tail_fingers)}
+ ps={tia_source_perimeter(tia_tail_width, tia_tail_fingers)}

* ----------------------------------------------------------------------
* Input clamps
* ----------------------------------------------------------------------

* Low RELEASE ties each input to VDD, so RF and RD have VDD at both ends
* and light on the photodiodes circulates through the clamp.
xclamp_inp INP RELEASE VDD VDD sky130_fd_pr__pfet_01v8
+ w={tia_clamp_width} l={tia_clamp_length}
+ ad={tia_drain_area(tia_clamp_width, 1)} as={tia_source_area(tia_clamp_width, 1)}
+ pd={tia_drain_perimeter(tia_clamp_width, 1)} ps={tia_source_perimeter(tia_clamp_width, 1)}
xclamp_inn INN RELEASE VDD VDD sky130_fd_pr__pfet_01v8
+ w={tia_clamp_width} l={tia_clamp_length}
+ ad={tia_drain_area(tia_clamp_width, 1)} as={tia_source_area(tia_clamp_width, 1)}
+ pd={tia_drain_perimeter(tia_clamp_width, 1)} ps={tia_source_perimeter(tia_clamp_width, 1)}

.ends tia
