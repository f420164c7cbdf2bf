* ----------------------------------------------------------------------
* dac.spice
* 7-bit current-steering offset DAC
* ----------------------------------------------------------------------

.include sizes.spice

* junction areas of a finger row, drains inside
.func dac_drain_area(width, fingers)       {floor((fingers + 1) / 2) * width / fingers * core_diffusion_length}
.func dac_source_area(width, fingers)      {floor((fingers + 2) / 2) * width / fingers * core_diffusion_length}
.func dac_drain_perimeter(width, fingers)  {2 * floor((fingers + 1) / 2) * (width / fingers + core_diffusion_length)}
.func dac_source_perimeter(width, fingers) {2 * floor((fingers + 2) / 2) * (width / fingers + core_diffusion_length)}

* ----------------------------------------------------------------------
* Bit cell
* ----------------------------------------------------------------------

.subckt dac_bit CODE SUMP SUMN GATE VDD VSS units=1
*.PININFO CODE:I SUMP:O SUMN:O GATE:I VDD:B VSS:B

* local inverters
xinverter_n_pfet on_n CODE VDD VDD sky130_fd_pr__pfet_01v8
+ w={dac_inverter_pfet_width} l={dac_inverter_length}
+ ad={dac_drain_area(dac_inverter_pfet_width, 1)} as={dac_source_area(dac_inverter_pfet_width, 1)}
+ pd={dac_drain_perimeter(dac_inverter_pfet_width, 1)} ps={dac_source_perimeter(dac_inverter_pfet_width, 1)}
xinverter_n_nfet on_n CODE VSS VSS sky130_fd_pr__nfet_01v8
+ w={dac_inverter_nfet_width} l={dac_inverter_length}
+ ad={dac_drain_area(dac_inverter_nfet_width, 1)} as={dac_source_area(dac_inverter_nfet_width, 1)}
+ pd={dac_drain_perimeter(dac_inverter_nfet_width, 1)} ps={dac_source_perimeter(dac_inverter_nfet_width, 1)}
xinverter_p_pfet on_p on_n VDD VDD sky130_fd_pr__pfet_01v8
+ w={dac_inverter_pfet_width} l={dac_inverter_length}
+ ad={dac_drain_area(dac_inverter_pfet_width, 1)} as={dac_source_area(dac_inverter_pfet_width, 1)}
+ pd={dac_drain_perimeter(dac_inverter_pfet_width, 1)} ps={dac_source_perimeter(dac_inverter_pfet_width, 1)}
xinverter_p_nfet on_p on_n VSS VSS sky130_fd_pr__nfet_01v8
+ w={dac_inverter_nfet_width} l={dac_inverter_length}
+ ad={dac_drain_area(dac_inverter_nfet_width, 1)} as={dac_source_area(dac_inverter_nfet_width, 1)}
+ pd={dac_drain_perimeter(dac_inverter_nfet_width, 1)} ps={dac_source_perimeter(dac_inverter_nfet_width, 1)}

* switch pair, one switch per dac_units_per_switch units
xswitch_p SUMP on_p drain VSS sky130_fd_pr__nfet_01v8
+ w={dac_switch_width} l={dac_switch_length} m={max(1, units / dac_units_per_switch)}
+ ad={dac_drain_area(dac_switch_width, 1)} as={dac_source_area(dac_switch_width, 1)}
+ pd={dac_drain_perimeter(dac_switch_width, 1)} ps={dac_source_perimeter(dac_switch_width, 1)}
xswitch_n SUMN on_n drain VSS sky130_fd_pr__nfet_01v8
+ w={dac_switch_width} l={dac_switch_length} m={max(1, units / dac_units_per_switch)}
+ ad={dac_drain_area(dac_switch_width, 1)} as={dac_source_area(dac_switch_width, 1)}
+ pd={dac_drain_perimeter(dac_switch_width, 1)} ps={dac_source_perimeter(dac_switch_width, 1)}

* units, gm/ID near 5 and long L for 1 % matching
xunits drain GATE VSS VSS sky130_fd_pr__nfet_01v8
+ w={dac_unit_width} l={dac_unit_length} m={units} mult={units}
+ ad={dac_drain_area(dac_unit_width, 1)} as={dac_source_area(dac_unit_width, 1)}
+ pd={dac_drain_perimeter(dac_unit_width, 1)} ps={dac_source_perimeter(dac_unit_width, 1)}

.ends dac_bit

* ----------------------------------------------------------------------
* DAC
* ----------------------------------------------------------------------

.subckt dac INP INN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 IBIAS VDD VSS
*.PININFO INP:O INN:O CODE0:I CODE1:I CODE2:I CODE3:I CODE4:I CODE5:I CODE6:I IBIAS:I VDD:B VSS:B

* unit mirror
xbias_diode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8
+ w={dac_unit_width} l={dac_unit_length} m={dac_reference_units} mult={dac_reference_units}
+ ad={dac_drain_area(dac_unit_width, 1)} as={dac_source_area(dac_unit_width, 1)}
+ pd={dac_drain_perimeter(dac_unit_width, 1)} ps={dac_source_perimeter(dac_unit_width, 1)}

* cascode gate pull-up
* The cascode gate sits near 1.4 V, above what the bias block can source into,
* so a local pfet mirror sources the cascode bias current from VDD.
* The sink is one device beside the pfets rather than units of the array.
* As IBIAS rises at wake-up, the channel charge of five long units and the
* coupling of their drain wires would lift pullup_gate up to 290 mV above VDD.
xpullup_sink pullup_gate IBIAS VSS VSS sky130_fd_pr__nfet_01v8
+ w={dac_pullup_sink_width} l={dac_pullup_sink_length}
+ ad={dac_drain_area(dac_pullup_sink_width, 1)} as={dac_source_area(dac_pullup_sink_width, 1)}
+ pd={dac_drain_perimeter(dac_pullup_sink_width, 1)} ps={dac_source_perimeter(dac_pullup_sink_width, 1)}
xpullup_diode pullup_gate pullup_gate VDD VDD sky130_fd_pr__pfet_01v8
+ w={dac_pullup_width} l={dac_pullup_length}
+ ad={dac_drain_area(dac_pullup_width, 1)} as={dac_source_area(dac_pullup_width, 1)}
+ pd={dac_drain_perimeter(dac_pullup_width, 1)} ps={dac_source_perimeter(dac_pullup_width, 1)}
xpullup_source cascode_gate pullup_gate VDD VDD sky130_fd_pr__pfet_01v8
+ w={dac_pullup_width} l={dac_pullup_length}
+ ad={dac_drain_area(dac_pullup_width, 1)} as={dac_source_area(dac_pullup_width, 1)}
+ pd={dac_drain_perimeter(dac_pullup_width, 1)} ps={dac_source_perimeter(dac_pullup_width, 1)}

* cascode gate replica
* One unit carrying dac_cascode_bias_units times the unit current has an
* overdrive that many square roots above a unit, so the summing node, this VGS
* less the cascode VGS, follows the unit VDS,sat over corners.
xcascode_bias cascode_gate cascode_gate VSS VSS sky130_fd_pr__nfet_01v8
+ w={dac_unit_width} l={dac_unit_length}
+ ad={dac_drain_area(dac_unit_width, 1)} as={dac_source_area(dac_unit_width, 1)}
+ pd={dac_drain_perimeter(dac_unit_width, 1)} ps={dac_source_perimeter(dac_unit_width, 1)}

* output cascodes, narrow for at most 5 fF at each TIA input
xcascode_p INP cascode_gate sum_p VSS sky130_fd_pr__nfet_01v8
+ w={dac_cascode_width} l={dac_cascode_length} nf={dac_cascode_fingers}
+ ad={dac_drain_area(dac_cascode_width, dac_cascode_fingers)} as={dac_source_area(dac_cascode_width, dac_cascode_fingers)}
+ pd={dac_drain_perimeter(dac_cascode_width, dac_cascode_fingers)} ps={dac_source_perimeter(dac_cascode_width, dac_cascode_fingers)}
xcascode_n INN cascode_gate sum_n VSS sky130_fd_pr__nfet_01v8
+ w={dac_cascode_width} l={dac_cascode_length} nf={dac_cascode_fingers}
+ ad={dac_drain_area(dac_cascode_width, dac_cascode_fingers)} as={dac_source_area(dac_cascode_width, dac_cascode_fingers)}
+ pd={dac_drain_perimeter(dac_cascode_width, dac_cascode_fingers)} ps={dac_source_perimeter(dac_cascode_width, dac_cascode_fingers)}

* spare unit, always on to INN through its own switch
xspare_switch sum_n VDD spare_drain VSS sky130_fd_pr__nfet_01v8
+ w={dac_switch_width} l={dac_switch_length}
+ ad={dac_drain_area(dac_switch_width, 1)} as={dac_source_area(dac_switch_width, 1)}
+ pd={dac_drain_perimeter(dac_switch_width, 1)} ps={dac_source_perimeter(dac_switch_width, 1)}
xspare_unit spare_drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8
+ w={dac_unit_width} l={dac_unit_length}
+ ad={dac_drain_area(dac_unit_width, 1)} as={dac_source_area(dac_unit_width, 1)}
+ pd={dac_drain_perimeter(dac_unit_width, 1)} ps={dac_source_perimeter(dac_unit_width, 1)}

* keep-alive units
* One unit on each summing node keeps its cascode biased at code 0 and code
* 127, where the bits leave one side empty. The pair adds no differential current.
xkeep_alive_p sum_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8
+ w={dac_unit_width} l={dac_unit_length}
+ ad={dac_drain_area(dac_unit_width, 1)} as={dac_source_area(dac_unit_width, 1)}
+ pd={dac_drain_perimeter(dac_unit_width, 1)} ps={dac_source_perimeter(dac_unit_width, 1)}
xkeep_alive_n sum_n IBIAS VSS VSS sky130_fd_pr__nfet_01v8
+ w={dac_unit_width} l={dac_unit_length}
+ ad={dac_drain_area(dac_unit_width, 1)} as={dac_source_area(dac_unit_width, 1)}
+ pd={dac_drain_perimeter(dac_unit_width, 1)} ps={dac_source_perimeter(dac_unit_width, 1)}

* binary bits
xbit0 CODE0 sum_p sum_n IBIAS VDD VSS dac_bit units=1
xbit1 CODE1 sum_p sum_n IBIAS VDD VSS dac_bit units=2
xbit2 CODE2 sum_p sum_n IBIAS VDD VSS dac_bit units=4
xbit3 CODE3 sum_p sum_n IBIAS VDD VSS dac_bit units=8
xbit4 CODE4 sum_p sum_n IBIAS VDD VSS dac_bit units=16
xbit5 CODE5 sum_p sum_n IBIAS VDD VSS dac_bit units=32
xbit6 CODE6 sum_p sum_n IBIAS VDD VSS dac_bit units=64

.ends dac
