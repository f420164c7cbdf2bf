* ----------------------------------------------------------------------
* comparator.spice
* Preamp, StrongARM latch and SR latch
* ----------------------------------------------------------------------
.include sizes.spice

.subckt comparator INP INN CLK CMP IBIAS VDD VSS
*.PININFO INP:I INN:I CLK:I CMP:O IBIAS:I VDD:B VSS:B

* ----------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------
xdiode      IBIAS   IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8
+ w={comparator_unit_width} l={comparator_unit_length} nf=2
+ m={comparator_diode_units} mult={comparator_diode_units}
+ ad={0.145*comparator_unit_width} as={0.29*comparator_unit_width}
+ pd={comparator_unit_width+0.58} ps={2*comparator_unit_width+1.16}
xtail       TAIL    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8
+ w={comparator_unit_width} l={comparator_unit_length} nf=2
+ m={comparator_tail_units} mult={comparator_tail_units}
+ ad={0.145*comparator_unit_width} as={0.29*comparator_unit_width}
+ pd={comparator_unit_width+0.58} ps={2*comparator_unit_width+1.16}

* ----------------------------------------------------------------------
* Preamp
* ----------------------------------------------------------------------
xpairp      PREN    INP     TAIL    VSS  sky130_fd_pr__nfet_01v8_lvt
+ w={comparator_pair_width} l={comparator_pair_length} nf=2
+ ad={0.145*comparator_pair_width} as={0.29*comparator_pair_width}
+ pd={comparator_pair_width+0.58} ps={2*comparator_pair_width+1.16}
xpairn      PREP    INN     TAIL    VSS  sky130_fd_pr__nfet_01v8_lvt
+ w={comparator_pair_width} l={comparator_pair_length} nf=2
+ ad={0.145*comparator_pair_width} as={0.29*comparator_pair_width}
+ pd={comparator_pair_width+0.58} ps={2*comparator_pair_width+1.16}
xloadp      VDD     PREN    VSS          sky130_fd_pr__res_high_po_0p69
+ l={comparator_load_length}
xloadn      VDD     PREP    VSS          sky130_fd_pr__res_high_po_0p69
+ l={comparator_load_length}

* ----------------------------------------------------------------------
* Clock inverter
* ----------------------------------------------------------------------
xclockn     CLKL    CLK     VSS     VSS  sky130_fd_pr__nfet_01v8
+ w={comparator_clock_nmos_width} l={comparator_logic_length}
+ ad={0.29*comparator_clock_nmos_width} as={0.29*comparator_clock_nmos_width}
+ pd={2*comparator_clock_nmos_width+0.58} ps={2*comparator_clock_nmos_width+0.58}
xclockp     CLKL    CLK     VDD     VDD  sky130_fd_pr__pfet_01v8
+ w={comparator_clock_pmos_width} l={comparator_logic_length}
+ ad={0.29*comparator_clock_pmos_width} as={0.29*comparator_clock_pmos_width}
+ pd={2*comparator_clock_pmos_width+0.58} ps={2*comparator_clock_pmos_width+0.58}

* ----------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------
* PREP is high when INP is above INN, so LATN falls and sets CMP.
xlatchtail  LTAIL   CLKL    VSS     VSS  sky130_fd_pr__nfet_01v8
+ w={comparator_latch_tail_width} l={comparator_latch_length} nf=2
+ ad={0.145*comparator_latch_tail_width} as={0.29*comparator_latch_tail_width}
+ pd={comparator_latch_tail_width+0.58} ps={2*comparator_latch_tail_width+1.16}
xinputp     SIDEN   PREP    LTAIL   VSS  sky130_fd_pr__nfet_01v8
+ w={comparator_latch_input_width} l={comparator_latch_length} nf=2
+ ad={0.145*comparator_latch_input_width} as={0.29*comparator_latch_input_width}
+ pd={comparator_latch_input_width+0.58} ps={2*comparator_latch_input_width+1.16}
xinputn     SIDEP   PREN    LTAIL   VSS  sky130_fd_pr__nfet_01v8
+ w={comparator_latch_input_width} l={comparator_latch_length} nf=2
+ ad={0.145*comparator_latch_input_width} as={0.29*comparator_latch_input_width}
+ pd={comparator_latch_input_width+0.58} ps={2*comparator_latch_input_width+1.16}
xcrossnn    LATN    LATP    SIDEN   VSS  sky130_fd_pr__nfet_01v8
+ w={comparator_latch_nmos_width} l={comparator_latch_length}
+ ad={0.29*comparator_latch_nmos_width} as={0.29*comparator_latch_nmos_width}
+ pd={2*comparator_latch_nmos_width+0.58} ps={2*comparator_latch_nmos_width+0.58}
xcrossnp    LATP    LATN    SIDEP   VSS  sky130_fd_pr__nfet_01v8
+ w={comparator_latch_nmos_width} l={comparator_latch_length}
+ ad={0.29*comparator_latch_nmos_width} as={0.29*comparator_latch_nmos_width}
+ pd={2*comparator_latch_nmos_width+0.58} ps={2*comparator_latch_nmos_width+0.58}
xcrosspn    LATN    LATP    VDD     VDD  sky130_fd_pr__pfet_01v8
+ w={comparator_latch_pmos_width} l={comparator_latch_length}
+ ad={0.29*comparator_latch_pmos_width} as={0.29*comparator_latch_pmos_width}
+ pd={2*comparator_latch_pmos_width+0.58} ps={2*comparator_latch_pmos_width+0.58}
xcrosspp    LATP    LATN    VDD     VDD  sky130_fd_pr__pfet_01v8
+ w={comparator_latch_pmos_width} l={comparator_latch_length}
+ ad={0.29*comparator_latch_pmos_width} as={0.29*comparator_latch_pmos_width}
+ pd={2*comparator_latch_pmos_width+0.58} ps={2*comparator_latch_pmos_width+0.58}

* Reset
xresetln    LATN    CLKL    VDD     VDD  sky130_fd_pr__pfet_01v8
+ w={comparator_reset_width} l={comparator_latch_length}
+ ad={0.29*comparator_reset_width} as={0.29*comparator_reset_width}
+ pd={2*comparator_reset_width+0.58} ps={2*comparator_reset_width+0.58}
xresetlp    LATP    CLKL    VDD     VDD  sky130_fd_pr__pfet_01v8
+ w={comparator_reset_width} l={comparator_latch_length}
+ ad={0.29*comparator_reset_width} as={0.29*comparator_reset_width}
+ pd={2*comparator_reset_width+0.58} ps={2*comparator_reset_width+0.58}
xresetsn    SIDEN   CLKL    VDD     VDD  sky130_fd_pr__pfet_01v8
+ w={comparator_reset_width} l={comparator_latch_length}
+ ad={0.29*comparator_reset_width} as={0.29*comparator_reset_width}
+ pd={2*comparator_reset_width+0.58} ps={2*comparator_reset_width+0.58}
xresetsp    SIDEP   CLKL    VDD     VDD  sky130_fd_pr__pfet_01v8
+ w={comparator_reset_width} l={comparator_latch_length}
+ ad={0.29*comparator_reset_width} as={0.29*comparator_reset_width}
+ pd={2*comparator_reset_width+0.58} ps={2*comparator_reset_width+0.58}

* ----------------------------------------------------------------------
* Latch buffers
* ----------------------------------------------------------------------
* Buffer both latch outputs before the SR latch. Driven straight into the NAND
* gates, their state-dependent gate load skews the latch towards the held CMP.
xbuffernsn  BUFN    LATN    VSS     VSS  sky130_fd_pr__nfet_01v8
+ w={comparator_logic_nmos_width} l={comparator_logic_length}
+ ad={0.29*comparator_logic_nmos_width} as={0.29*comparator_logic_nmos_width}
+ pd={2*comparator_logic_nmos_width+0.58} ps={2*comparator_logic_nmos_width+0.58}
xbuffernsp  BUFN    LATN    VDD     VDD  sky130_fd_pr__pfet_01v8
+ w={comparator_logic_pmos_width} l={comparator_logic_length}
+ ad={0.29*comparator_logic_pmos_width} as={0.29*comparator_logic_pmos_width}
+ pd={2*comparator_logic_pmos_width+0.58} ps={2*comparator_logic_pmos_width+0.58}
xbufferpsn  BUFP    LATP    VSS     VSS  sky130_fd_pr__nfet_01v8
+ w={comparator_logic_nmos_width} l={comparator_logic_length}
+ ad={0.29*comparator_logic_nmos_width} as={0.29*comparator_logic_nmos_width}
+ pd={2*comparator_logic_nmos_width+0.58} ps={2*comparator_logic_nmos_width+0.58}
xbufferpsp  BUFP    LATP    VDD     VDD  sky130_fd_pr__pfet_01v8
+ w={comparator_logic_pmos_width} l={comparator_logic_length}
+ ad={0.29*comparator_logic_pmos_width} as={0.29*comparator_logic_pmos_width}
+ pd={2*comparator_logic_pmos_width+0.58} ps={2*comparator_logic_pmos_width+0.58}
xsetdriven  SETB    BUFN    VSS     VSS  sky130_fd_pr__nfet_01v8
+ w={comparator_logic_nmos_width} l={comparator_logic_length}
+ ad={0.29*comparator_logic_nmos_width} as={0.29*comparator_logic_nmos_width}
+ pd={2*comparator_logic_nmos_width+0.58} ps={2*comparator_logic_nmos_width+0.58}
xsetdrivep  SETB    BUFN    VDD     VDD  sky130_fd_pr__pfet_01v8
+ w={comparator_logic_pmos_width} l={comparator_logic_length}
+ ad={0.29*comparator_logic_pmos_width} as={0.29*comparator_logic_pmos_width}
+ pd={2*comparator_logic_pmos_width+0.58} ps={2*comparator_logic_pmos_width+0.58}
xcleardriven CLEARB  BUFP    VSS     VSS  sky130_fd_pr__nfet_01v8
+ w={comparator_logic_nmos_width} l={comparator_logic_length}
+ ad={0.29*comparator_logic_nmos_width} as={0.29*comparator_logic_nmos_width}
+ pd={2*comparator_logic_nmos_width+0.58} ps={2*comparator_logic_nmos_width+0.58}
xcleardrivep CLEARB  BUFP    VDD     VDD  sky130_fd_pr__pfet_01v8
+ w={comparator_logic_pmos_width} l={comparator_logic_length}
+ ad={0.29*comparator_logic_pmos_width} as={0.29*comparator_logic_pmos_width}
+ pd={2*comparator_logic_pmos_width+0.58} ps={2*comparator_logic_pmos_width+0.58}

* ----------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------
* Set
xsetpa      HOLD    SETB    VDD     VDD  sky130_fd_pr__pfet_01v8
+ w={comparator_logic_pmos_width} l={comparator_logic_length}
+ ad={0.29*comparator_logic_pmos_width} as={0.29*comparator_logic_pmos_width}
+ pd={2*comparator_logic_pmos_width+0.58} ps={2*comparator_logic_pmos_width+0.58}
xsetpb      HOLD    HOLDB   VDD     VDD  sky130_fd_pr__pfet_01v8
+ w={comparator_logic_pmos_width} l={comparator_logic_length}
+ ad={0.29*comparator_logic_pmos_width} as={0.29*comparator_logic_pmos_width}
+ pd={2*comparator_logic_pmos_width+0.58} ps={2*comparator_logic_pmos_width+0.58}
xsetna      HOLD    SETB    SETMID  VSS  sky130_fd_pr__nfet_01v8
+ w={comparator_logic_nmos_width} l={comparator_logic_length}
+ ad={0.29*comparator_logic_nmos_width} as={0.29*comparator_logic_nmos_width}
+ pd={2*comparator_logic_nmos_width+0.58} ps={2*comparator_logic_nmos_width+0.58}
xsetnb      SETMID  HOLDB   VSS     VSS  sky130_fd_pr__nfet_01v8
+ w={comparator_logic_nmos_width} l={comparator_logic_length}
+ ad={0.29*comparator_logic_nmos_width} as={0.29*comparator_logic_nmos_width}
+ pd={2*comparator_logic_nmos_width+0.58} ps={2*comparator_logic_nmos_width+0.58}

* Reset side
xclearpa    HOLDB   CLEARB   VDD     VDD  sky130_fd_pr__pfet_01v8
+ w={comparator_logic_pmos_width} l={comparator_logic_length}
+ ad={0.29*comparator_logic_pmos_width} as={0.29*comparator_logic_pmos_width}
+ pd={2*comparator_logic_pmos_width+0.58} ps={2*comparator_logic_pmos_width+0.58}
xclearpb    HOLDB   HOLD    VDD     VDD  sky130_fd_pr__pfet_01v8
+ w={comparator_logic_pmos_width} l={comparator_logic_length}
+ ad={0.29*comparator_logic_pmos_width} as={0.29*comparator_logic_pmos_width}
+ pd={2*comparator_logic_pmos_width+0.58} ps={2*comparator_logic_pmos_width+0.58}
xclearna    HOLDB   CLEARB   CLEARMID VSS sky130_fd_pr__nfet_01v8
+ w={comparator_logic_nmos_width} l={comparator_logic_length}
+ ad={0.29*comparator_logic_nmos_width} as={0.29*comparator_logic_nmos_width}
+ pd={2*comparator_logic_nmos_width+0.58} ps={2*comparator_logic_nmos_width+0.58}
xclearnb    CLEARMID HOLD   VSS     VSS  sky130_fd_pr__nfet_01v8
+ w={comparator_logic_nmos_width} l={comparator_logic_length}
+ ad={0.29*comparator_logic_nmos_width} as={0.29*comparator_logic_nmos_width}
+ pd={2*comparator_logic_nmos_width+0.58} ps={2*comparator_logic_nmos_width+0.58}

* ----------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------
xoutn       CMP     HOLDB   VSS     VSS  sky130_fd_pr__nfet_01v8
+ w={comparator_logic_nmos_width} l={comparator_logic_length}
+ ad={0.29*comparator_logic_nmos_width} as={0.29*comparator_logic_nmos_width}
+ pd={2*comparator_logic_nmos_width+0.58} ps={2*comparator_logic_nmos_width+0.58}
xoutp       CMP     HOLDB   VDD     VDD  sky130_fd_pr__pfet_01v8
+ w={comparator_logic_pmos_width} l={comparator_logic_length}
+ ad={0.29*comparator_logic_pmos_width} as={0.29*comparator_logic_pmos_width}
+ pd={2*comparator_logic_pmos_width+0.58} ps={2*comparator_logic_pmos_width+0.58}

* ----------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------
cwprep      PREP    VSS     2f
cwpren      PREN    VSS     2f

.ends comparator
