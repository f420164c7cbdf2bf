* ----------------------------------------------------------------------
* bias.spice
* Reference current distribution to the receiver blocks
* ----------------------------------------------------------------------

.include sizes.spice

.subckt bias IREF IBTIA IBDAC IBLIM IBCMP VDD VSS
*.PININFO IREF:I IBTIA:O IBDAC:O IBLIM:O IBCMP:O VDD:B VSS:B

* ----------------------------------------------------------------------
* Reference diode and sink
* ----------------------------------------------------------------------

* gm/ID 10 with L 4 so the sink copies 20 uA at a lower VDS
xreference IREF IREF VSS VSS sky130_fd_pr__nfet_01v8
+ w={bias_reference_width} l={bias_reference_length} nf={bias_reference_fingers}
+ ad={bias_reference_width*0.145}
+ as={bias_reference_width*0.145+bias_reference_width/bias_reference_fingers*0.29}
+ pd={bias_reference_width+bias_reference_fingers*0.29}
+ ps={(bias_reference_fingers+2)*(bias_reference_width/bias_reference_fingers+0.29)}

* Same device as the reference for a 1:1 copy
xsink PGATE IREF VSS VSS sky130_fd_pr__nfet_01v8
+ w={bias_reference_width} l={bias_reference_length} nf={bias_reference_fingers}
+ ad={bias_reference_width*0.145}
+ as={bias_reference_width*0.145+bias_reference_width/bias_reference_fingers*0.29}
+ pd={bias_reference_width+bias_reference_fingers*0.29}
+ ps={(bias_reference_fingers+2)*(bias_reference_width/bias_reference_fingers+0.29)}

* ----------------------------------------------------------------------
* Pfet diode and mirrors
* ----------------------------------------------------------------------

* Wide for a low VSG, leaving the sink in saturation at 1.71 V
xdiode PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8
+ w={bias_source_width} l={bias_source_length} nf={bias_source_fingers}
+ ad={bias_source_width*0.145}
+ as={bias_source_width*0.145+bias_source_width/bias_source_fingers*0.29}
+ pd={bias_source_width+bias_source_fingers*0.29}
+ ps={(bias_source_fingers+2)*(bias_source_width/bias_source_fingers+0.29)}

* Mirrors match the diode for 1:1 outputs
xtia IBTIA PGATE VDD VDD sky130_fd_pr__pfet_01v8
+ w={bias_source_width} l={bias_source_length} nf={bias_source_fingers}
+ ad={bias_source_width*0.145}
+ as={bias_source_width*0.145+bias_source_width/bias_source_fingers*0.29}
+ pd={bias_source_width+bias_source_fingers*0.29}
+ ps={(bias_source_fingers+2)*(bias_source_width/bias_source_fingers+0.29)}

xdac IBDAC PGATE VDD VDD sky130_fd_pr__pfet_01v8
+ w={bias_source_width} l={bias_source_length} nf={bias_source_fingers}
+ ad={bias_source_width*0.145}
+ as={bias_source_width*0.145+bias_source_width/bias_source_fingers*0.29}
+ pd={bias_source_width+bias_source_fingers*0.29}
+ ps={(bias_source_fingers+2)*(bias_source_width/bias_source_fingers+0.29)}

xlimiter IBLIM PGATE VDD VDD sky130_fd_pr__pfet_01v8
+ w={bias_source_width} l={bias_source_length} nf={bias_source_fingers}
+ ad={bias_source_width*0.145}
+ as={bias_source_width*0.145+bias_source_width/bias_source_fingers*0.29}
+ pd={bias_source_width+bias_source_fingers*0.29}
+ ps={(bias_source_fingers+2)*(bias_source_width/bias_source_fingers+0.29)}

xcomparator IBCMP PGATE VDD VDD sky130_fd_pr__pfet_01v8
+ w={bias_source_width} l={bias_source_length} nf={bias_source_fingers}
+ ad={bias_source_width*0.145}
+ as={bias_source_width*0.145+bias_source_width/bias_source_fingers*0.29}
+ pd={bias_source_width+bias_source_fingers*0.29}
+ ps={(bias_source_fingers+2)*(bias_source_width/bias_source_fingers+0.29)}

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

cwpgate PGATE VSS 10f
cwibtia IBTIA VSS 20f
cwibdac IBDAC VSS 20f
cwiblim IBLIM VSS 20f
cwibcmp IBCMP VSS 20f

.ends bias
