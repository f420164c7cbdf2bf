# cielinkrx

cielinkrx is a self-calibrating optical receiver front end on SKY130 for the
plastic-fibre and optically isolated serial ports of a microcontroller family.
It takes two on-chip photodiodes to a limited differential output at 250 Mb/s,
from a 1.71 V to 1.89 V supply over -40 C to 105 C. Every analog block and
the top cell that joins them are drawn, each macro comes with a LEF abstract
for placement, every bench simulates the macro extracted from its layout, and
a power-down input lets the host put the macro to sleep with its calibration
held.

Two products come from the same blocks and the same logic. cielinkrx is one
receiver channel with its calibration logic. cielinkrx_dual serves a
microcontroller with two optical ports: two channels, each exactly the
single-channel macro with its own reference and power-down pins, share the
supply, the clock and one calibration engine, which searches each channel only
on that channel's own enable.

## 1 Design

Each photodiode feeds its own input of a fully differential shunt-feedback TIA,
so photodiode imbalance and amplifier offset appear as a differential current.
This differential connection and the split compensation current follow
"Coherent ePIC Receiver for 64 GBaud QPSK in 0.25 um Photonic BiCMOS
Technology" (Gudyriev et al., Journal of Lightwave Technology, 2019), sections
II.A, II.C and II.E. Where that receiver trims the split with a continuous loop,
cielinkrx sets it once by a successive-approximation search at start-up and
then holds it, so the receiver has no low-frequency cut-off.

```
        VDD          VDD
         |            |
       DIODE_P      DIODE_N         photodiodes, 0.25 pF, 20 uA mean
         |            |
        INP          INN
   +-----+------------+-----+
   | core                   |  TIAP/TIAN   +-----------+  OUTP/OUTN
   |  tia  <------ dac      |------------->|  limiter  |-----+------> next slicer, 30 fF a side
   +--------------^---------+              +-----------+     |
                  | CODE[6:0]                          +-----v------+
            +-----+------+             CMP             | comparator |
            |  cal_sar   |<----------------------------| preamp,    |
            |  (logic)   |                             | StrongARM, |
            +-----^------+                             | SR latch   |
                  | CLK 20 MHz, CAL_EN, RST_N, PD      +-----^------+
                                                             | CLK, PD
   IREF 20 uA --> bias (mirror tree) --> currents into tia, dac, limiter, comparator
                   ^  |
                   PD +--> RELEASE to the input clamps in the core
```

The two-channel macro stacks two such channels beside one engine, as below.

```
             INP_A, INN_A, IREF_A, PD_A
                         |
                 +-------v-------+
  CODE_A[6:0] -->|   channel A   |--> OUTP_A, OUTN_A
                 |   cielinkrx   |--> CMP_A --+
                 +-------^-------+            |    +----------------+
  VDD, VSS, CLK ---------+ shared             +--->|    cal_sar     |--> CODE_A[6:0], CODE_B[6:0]
                 +-------v-------+            +--->|  CHANNELS = 2  |--> CAL_DONE_A, CAL_DONE_B
  CODE_B[6:0] -->|   channel B   |--> CMP_B --+    +-------^--------+--> CAL_RANGE_A, CAL_RANGE_B
                 |   cielinkrx   |--> OUTP_B, OUTN_B       |
                 +-------^-------+           CLK, RST_N, CAL_EN_A, CAL_EN_B, PD_A, PD_B
                         |
             INP_B, INN_B, IREF_B, PD_B
```

The blocks are hand-written SPICE subcircuits in `spice/`, sized by
`spice/sizes.spice`, which `make size` writes from gm/ID tables. Each analog
block is drawn by its own script in `layout/`, and so are the top cells that
join them, of one and of two channels. Every bench of either macro simulates
its top cell extracted flat, the wires between blocks included.

| Block | File | Circuit |
|---|---|---|
| TIA | spice/tia.spice | nfet_01v8_lvt pair at 100 uA a side, 7 kOhm res_high_po loads, 14 kOhm res_high_po feedback from each drain to its own gate, each resistor two series strips as drawn, a pfet_01v8 clamp from each input to VDD for power-down |
| DAC | spice/dac.spice | 7-bit binary array of 0.3125 uA nfet_01v8 units (L = 16 um), switch pairs with local inverters, replica-biased output cascodes |
| Core | spice/core.spice | TIA and DAC, the drawn cell |
| Limiter | spice/limiter.spice | two resistively loaded nfet_01v8_lvt stages, 200 uA into 2.5 kOhm and 330 uA into 1.3 kOhm |
| Comparator | spice/comparator.spice | preamp, StrongARM latch, buffers, NAND SR latch, clock gate (NOR of CLK and PD) |
| Bias | spice/bias.spice | 20 uA reference diode and pfet_01v8 mirrors into a diode inside each block, power-down switches, the clamp release and the keeper that holds WAITING until RELEASE rises |
| Top | spice/cielinkrx.spice | the four blocks and the nets between them, the drawn receiver macro |
| Two-channel top | spice/cielinkrx_dual.spice | two cielinkrx instances joined at VDD, VSS and CLK, the drawn two-channel macro |
| Logic | rtl/cal_sar.sv | one or two channels (parameter CHANNELS): reset synchroniser, enable and power-down synchronisers for each channel, one bit counter, search from code 64, MSB first, held edges |
| Model | model/cielinkrx.va | Verilog-A model of the macro with the same ports, fitted at each corner from block runs |

The DAC sinks 130 units (40.6 uA). One keep-alive unit on each summing node
keeps its cascode biased at codes 0 and 127 and adds no differential current,
so code k sinks k + 1 units from INP and 129 minus k from INN.

In power-down the bias block takes IREF to VSS in place of its diode, turns
every mirror off and holds the bias lines at VSS. The clamps tie both TIA
inputs to VDD, so light on the photodiodes circulates through the clamps and
no current flows in RF and RD. When PD falls, the bias block raises RELEASE,
which opens the clamps, only once the TIA's bias diode takes more than half of
its mirror's current. Opened at once, the clamps would let the inputs charge
above VDD while the tail current is still off. The planted fault
release_taken_from_pd, which opens them at once, puts the inputs 358 mV to
464 mV above VDD over the four corners in the sign-off run of commit 1962c89.

## 2 Results

<!-- results: written by make datasheet -->

The table below is written by `make datasheet` from the sign-off run of commit
a526ecc, which ran `signoff run signoff/cielinkrx.toml`, `signoff run
signoff/core.toml`, `signoff run signoff/limiter.toml`, `signoff run
signoff/comparator.toml`, `signoff run signoff/bias.toml`, `signoff run
signoff/macro.toml` and `signoff run signoff/macro_dual.toml`. In 77 of the 81
deck runs of this sign-off run the macro is its top cell extracted flat by
Magic, blocks and the wires between them included. The others (tia_loop 4 of 4)
place the blocks one by one, each the netlist extracted from its own layout.
Every listed cell (core, limiter, comparator, bias, cielinkrx and
cielinkrx_dual) has a layout, and the model bench's transistor runs use the
same extracted netlists. signoff's own values file gives the rows the netlist
label 'configured'. Each row is the worst case over the corners tt (1.8 V, 27
C), ss_hot (1.71 V, 105 C, high R and high C), ss_cold (1.71 V, -40 C, high R
and high C) and ff_cold (1.89 V, -40 C, low R and low C), and the datasheet
gives every corner's value.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Differential transimpedance at the TIA drains, 10 MHz | at least 78 dBOhm | 79.82 dBOhm | ff_cold | tia_ac |
| TIA -3 dB bandwidth | at least 175 MHz | 237.1 MHz | ss_hot | tia_ac |
| TIA peaking | at most 1 dB | 0 dB | every corner | tia_ac |
| Input-referred noise to 300 MHz, estimated from .noise | at most 250 nA | 66.41 nA | ss_hot | tia_noise |
| Phase margin of the TIA feedback loop | at least 45 deg | 80.14 deg | ss_cold | tia_loop |
| Operating point settled after the supply ramp (1 us ramp, CLK held high) | at most 1000 ns | 223 ns | ss_cold | powerup |
| Input-referred offset after calibration | at most 2 uA | 0.6179 uA | ss_hot imbalance_ua=8.0 | cal |
| Input-referred offset after calibration, mismatch run | at most 2 uA | 0.6766 uA | tt imbalance_ua=-8.0 sample 4 | cal |
| Input-referred offset before calibration, reported only | no limit (stretch) | 8.322 uA | ss_cold | cal |
| Calibration time from enable | at most 1000 ns | 475.3 ns | every corner | cal |
| Bit errors over 254 bits of PRBS7, typical corner | at most 0 | 0 | tt | prbs |
| Bit errors over 254 bits of PRBS7 | at most 0 | 0 | every corner | prbs |
| Differential eye at the limiter output, eye centre | at least 300 mV | 698 mV | ff_cold | prbs |
| Supply current | at most 5 mA | 0.9437 mA | tt | prbs |
| Model bandwidth against the transistors | at most 10 % | 0.7312 % | ss_hot | model |
| Failures of the self-checking logic bench | at most 0 | 0 | tt | logic |
| Unknown outputs after reset | at most 0 | 0 | tt | logic |
| Setup slack of the routed logic | at least 0 ns | 2.032 ns | tt | flow |
| Hold slack of the routed logic | at least 0 ns | 0.084 ns | tt | flow |
| Routing violations of the logic | at most 0 | 0 | tt | flow |
| Input-referred offset after calibration, larger of the two channels, second search held behind the first | at most 2 uA | 0.6188 uA | ss_hot imbalance_ua=8.0 | dual_cal |
| Calibration time from enable of the channel whose search is held behind the other's | at most 1000 ns | 825.3 ns | every corner | dual_cal |
| Input-referred offset after calibration of a channel searched beside the other channel's data | at most 2 uA | 0.618 uA | ss_hot | dual |
| Bit errors over 254 bits of PRBS7 on one channel while the other channel is searched | at most 0 | 0 | every corner | dual |
| Differential eye at the limiter output, eye centre, while the other channel is searched | at least 300 mV | 695.4 mV | ff_cold | dual |
| Supply current of the two-channel macro, both channels awake | at most 5 mA | 1.885 mA | tt | dual |
| TIA -3 dB bandwidth, typical | at least 250 MHz (stretch) | 268.4 MHz | tt | tia_ac |
| Sensitivity at an error rate of 1e-9, from the model's noise | no limit (stretch) | 2.003 uA | ss_hot | model |
| Input-referred offset after a search 1 us after power-up | at most 2 uA | 0.6179 uA | ss_hot | startup |
| Current into the VDD pin in power-down, with CLK running, IREF on and the light off | at most 1 uA | -0.0006067 uA | tt | sleep_current |
| Current into the VDD pin in power-down at 105 C at every process corner, for the leakage | no limit (stretch) | 1.321 uA | ff_cold | sleep_current |
| Largest excursion beyond either rail through power-down entry, power-down and wake-up, with the light on and CLK held high | at most 100 mV | 76.22 mV | ss_cold | sleep |
| Every block output settled after PD falls | at most 1000 ns | 700.2 ns | ss_hot | sleep |
| Input-referred offset 1 us after wake-up, with the code held through power-down | at most 2 uA | 0.6183 uA | ss_hot imbalance_ua=8.0 | wake_cal |
| Coupling into a resting channel at its decisions, referred to its input, beside the other channel's data | at most 0.5 uA | 0.003263 uA | ff_cold | dual |
| TIA -3 dB bandwidth with the drawn and extracted core | at least 175 MHz | 232.1 MHz | ss_hot | tia_ac |
| Differential eye at the limiter output, eye centre, with the drawn and extracted limiter | at least 300 mV | 698.2 mV | ff_cold | prbs |
| Input-referred offset after calibration, with the drawn and extracted comparator | at most 2 uA | 0.576 uA | tt imbalance_ua=-8.0 | cal |
| Operating point settled after the supply ramp, with the drawn and extracted bias (1 us ramp, CLK held high) | at most 1000 ns | 201 ns | ss_hot | powerup |
| TIA -3 dB bandwidth with the whole macro drawn and extracted | at least 175 MHz | 237.1 MHz | ss_hot | tia_ac |
| TIA -3 dB bandwidth, lower of the two channels, with the two-channel macro drawn and extracted | at least 175 MHz | 237 MHz | ss_hot | dual_ac |

![Eye](doc/datasheet_eye.png)

*Eye at the limiter output at ff_cold, the corner of the smallest eye, whole
macro extracted, from the sign-off run of commit a526ecc.*

<!-- end of results -->

The datasheet, `doc/datasheet.md`, is written by the same command from the same
run. It gives each row's value at every corner, the power-down figures, the
Verilog-A model's agreement with the transistors, the logic's bench and routed
timing, each drawn block's checks and the main plots.

Items still open are listed in `signoff/pending`, each with its reason.

## 3 Layout

Each analog block is drawn by a short gdstk script in `layout/`. Every device
comes from Magic's own SKY130 generator, called once per size through
`layout/kit.py`, and the scripts place, mirror and wire the results. Each
block has one VSS, every port is labelled on metal in its top cell, and each
has a sign-off configuration of its own (`signoff/BLOCK.toml`) with DRC, LVS,
extraction and one locked row on that block. Two top cells place the drawn
blocks from their GDS: layout/cielinkrx.py draws the receiver macro, and
layout/cielinkrx_dual.py stacks two receiver macros into the two-channel
macro, each with a configuration of its own (`signoff/macro.toml` and
`signoff/macro_dual.toml`) that adds the LEF check. The sizes below come from
the drawn layouts, and the areas from the CELL.area_um2 figure of each cell's
own sign-off run of commit 851cf27.

| Cell | Script | Size | Area |
|---|---|---|---|
| Core (TIA and DAC) | layout/core.py | 106.5 um by 189.4 um | 20,176 um2 |
| Limiter | layout/limiter.py | 57.0 um by 97.0 um | 5,526 um2 |
| Comparator | layout/comparator.py | 31.2 um by 52.8 um | 1,646 um2 |
| Bias | layout/bias.py | 119.3 um by 32.7 um | 3,897 um2 |
| Receiver macro | layout/cielinkrx.py | 225.2 um by 193.4 um | 43,553 um2 |
| Two-channel macro | layout/cielinkrx_dual.py | 225.2 um by 386.9 um | 87,105 um2 |

In the core the DAC's unit array is at the bottom, the DAC's switch column
above it and the TIA at the top, and the whole cell is mirror-symmetric about
its vertical centre line except for single wires that cross it. The matching
used in each block is listed below.

| Block | File | Arrangement |
|---|---|---|
| Input pair | layout/tia.py | cross-quad of two-finger halves (upper row A B, lower row B A), with a dummy finger at each row end |
| RD and RF | layout/tia.py | each resistor as two series strips, the four strips of a pair in the order A B B A between dummy strips |
| Tail mirror | layout/tia.py | one row of 13 cells with the diode in the middle and a dummy at each end |
| Input and output tracks | layout/core.py | FBP, INP, INN and FBN to the west edge over the TIA's bottom rail, all ending at one east end, with VSS shields above FBP, between the pairs and below FBN; TIAP and TIAN side by side over the top rail to the east edge |
| Input clamps | layout/tia.py | one pfet with its own N ring on each side of the pair, mirrored about the centre line, drains joined to the input trunks in met3 |
| DAC units | layout/dac_array.py | the 200 units (bits, spare, keep-alive pair, reference diode and replica, and five dummies where the pull-up sink was) in a 6 by 52 array inside a ring of 112 dummies; every group of four units is mirrored about both centre lines, and the single units sit in the two middle rows in pairs reflected through the centre |
| Switches and cascodes | layout/dac_switches.py | each bit's switch pair in one row with the shared bit node in the middle and the two switches mirrored; the cascodes at the top edge, right under the TIA inputs, so that INP and INN are wired alike; the pull-up's pfet pair and its one short sink side by side, so that the pull-up gate stays off the array |
| Limiter tail mirror | layout/limiter.py | three rows of 21 two-finger units, every row symmetric about the centre line with the diode units in the middle row, so that both tails are common-centroid about the diode, and dummies at the row ends |
| Limiter pairs | layout/limiter.py | each pair a cross-quad of single fingers (upper row A B, lower row B A) with a dummy finger at each row end; the two stages in line, so that OUTP and OUTN run straight up to the top edge; a 4 um by 2 um nfet gate capacitor on TAIL1 beside the first pair |
| Limiter loads | layout/limiter.py | for each stage, four strips in the order dummy, A, B, dummy |
| Comparator bias mirror | layout/comparator.py | one row of nine two-finger units (dummy, T, T, D, T, D, T, T, dummy), symmetric about the centre line |
| Preamp pair | layout/comparator.py | cross-quad, each row one two-finger diffusion about a shared TAIL (upper row A B, lower row B A), with a dummy finger at each row end |
| Preamp loads | layout/comparator.py | single strips in the order dummy, A, B, dummy |
| StrongARM latch | layout/comparator.py | mirror-symmetric about the centre line, with the tail and CLKL on the axis and CLKL's track between those of LATN and LATP; the clock gate split into halves either side of it |
| Buffers and SR latch | layout/comparator.py | mirrored column for column about the centre line, the output inverter on the side away from the NAND that drives HOLDB, and the CLKMID pfet gate capacitor as two 2 um by 4 um halves at the ends of the pfet row |
| Pfet diode and mirrors | layout/bias.py | one row of 22 single-finger units with the four diode fingers in the middle, every mirror's centroid on the diode's, and a dummy at each end |
| Reference diode and sink | layout/bias.py | one row of six units in the order dummy, R, S, S, R, dummy |
| Power-down and release logic | layout/bias.py | to one side of the mirror row, nfets on the VSS rail and pfets under the VDD rail, with PGATE's track between those of PD and PDB |

`make layout` draws every block and both macros, runs Magic DRC, netgen LVS
and extraction through `signoff run signoff/BLOCK.toml --only drc,lvs,pex`
for each block and with the LEF check for each macro, and writes a plot of
each cell from its GDS into `build/layout`, so the tree stays as committed.
It then prints the figures that the plan budgets: each macro's area, the wire
load of each net between blocks against the estimate that the schematic
carried before the top was drawn, the input pairs' wiring, the couplings onto
the latch, the junction areas of the schematics against the extractions, and
the distance from each channel's inputs to the other's outputs and to CLK.
Last it runs Magic's antenna check with the kit's rules on every block and
both macros, since signoff checks no antennas, and fails on any violation. A
budget that is missed fails the target unless signoff/pending lists it.
`make datasheet` writes the plots below from the GDS of the sign-off run that
it reads, with their captions.

<!-- layout plots: written by make datasheet -->

![cielinkrx layout](doc/cielinkrx_layout.png)

*Receiver macro, 225.2 um by 193.4 um, drawn layout, from the GDS of the
sign-off run of commit a526ecc.*

![cielinkrx_dual layout](doc/cielinkrx_dual_layout.png)

*Two-channel macro, 225.2 um by 386.9 um, drawn layout, from the GDS of the
sign-off run of commit a526ecc.*

![core layout](doc/core_layout.png)

*Core (TIA and DAC), 106.5 um by 189.4 um, drawn layout, from the GDS of the
sign-off run of commit a526ecc.*

![limiter layout](doc/limiter_layout.png)

*Limiter, 57.0 um by 97.0 um, drawn layout, from the GDS of the sign-off run of
commit a526ecc.*

![comparator layout](doc/comparator_layout.png)

*Comparator, 31.2 um by 52.8 um, drawn layout, from the GDS of the sign-off run
of commit a526ecc.*

![bias layout](doc/bias_layout.png)

*Bias block, 119.3 um by 32.7 um, drawn layout, from the GDS of the sign-off
run of commit a526ecc.*

<!-- end of layout plots -->

## 4 Operation

The search must run with both photodiodes at their mean photocurrent, with no
data and no idle level, from the rising edge of CAL_EN until CAL_DONE rises.
Any light difference present during the search is cancelled as if it were
offset. CAL_EN must rise no earlier than 1 us after VDD is in range with IREF
present, so that every block has settled before the first decision. The
startup bench runs exactly this sequence.

PD high puts the macro to sleep. The logic holds CODE, ignores a CAL_EN edge
while PD is high, and ends a search that PD interrupts with CAL_DONE low. The
same 1 us rule applies after PD falls, before the next CAL_EN or before data
is trusted. The wake_cal bench runs a search, a power-down and the residual
offset 1 us after PD falls, with the code held.

The ports of the analog macro and of the logic are listed below.

| Port | Block | Direction | Description |
|---|---|---|---|
| VDD, VSS | macro | supply | 1.71 V to 1.89 V, ground |
| INP, INN | macro | input | TIA inputs, photodiode anodes (cathodes at VDD) |
| IREF | macro | input | 20 uA reference current sunk into the bias block |
| CLK | macro, logic | input | 20 MHz; the comparator decides while CLK is low |
| PD | macro, logic | input | power-down, active high, 1.8 V CMOS: every current off, the code held |
| CODE[6:0] | logic to macro | | DAC code |
| CMP | macro to logic | | comparator decision, held by the SR latch |
| OUTP, OUTN | macro | output | limiter outputs, each loaded by 30 fF |
| RST_N | logic | input | asynchronous reset, synchronous release; the code returns to 64 |
| CAL_EN | logic | input | a rising edge, synchronised in two flops, starts a search |
| CAL_DONE | logic | output | high from the end of a search to the next start |
| CAL_RANGE | logic | output | high when the search ended at code 0 or 127 |

Positive differential input current is I(INP) minus I(INN), photocurrent
flowing into the node. OUTP minus OUTN has its sign, and CMP is 1 when OUTP is
above OUTN. A search raises CAL_DONE on the tenth rising edge of CLK counted
from the first that samples CAL_EN high.

The two-channel macro has the ports of each channel with the suffix _A or _B,
and shares VDD, VSS and CLK. Its logic is rtl/cal_sar.sv with CHANNELS = 2,
whose per-channel ports are vectors (bit 0 for channel A, and CODE[6:0] for
A, CODE[13:7] for B). The ports are listed below.

| Port | Block | Direction | Description |
|---|---|---|---|
| VDD, VSS | macro | supply | shared by both channels |
| INP_A, INN_A, INP_B, INN_B | macro | input | TIA inputs of each channel, photodiode anodes |
| IREF_A, IREF_B | macro | input | 20 uA reference of each channel |
| PD_A, PD_B | macro, logic | input | power-down of each channel |
| CLK | macro, logic | input | 20 MHz, to both comparators and the logic |
| CODE_A[6:0], CODE_B[6:0] | logic to macro | | DAC code of each channel |
| CMP_A, CMP_B | macro to logic | | comparator decision of each channel |
| OUTP_A, OUTN_A, OUTP_B, OUTN_B | macro | output | limiter outputs, 30 fF a side each |
| RST_N | logic | input | one reset for both channels |
| CAL_EN_A, CAL_EN_B | logic | input | a rising edge starts a search of that channel, or is held while the other channel's search runs |
| CAL_DONE_A, CAL_DONE_B | logic | output | low from the cycle the channel's edge is seen until its seven decisions are made |
| CAL_RANGE_A, CAL_RANGE_B | logic | output | high when that channel's search ended at code 0 or 127 |

A search includes only the channels whose edge is seen at its start, so a
channel that carries data keeps its code while its neighbour is searched.
Edges seen in the same cycle start one joint search. An edge that waits behind
a running search raises its CAL_DONE on the seventeenth rising edge when it
came one cycle after the other channel's. Section 7 of the datasheet gives the
rules in full, with the benches of the two-channel macro.

## 5 Integration

Each macro is a hard block. The files that an integrator takes are listed
below, each with the command that makes it in a clone.

| View | File | Made by |
|---|---|---|
| Layout | `build/gds/cielinkrx.gds`, `build/gds/cielinkrx_dual.gds` | `make gds` (layout/cielinkrx.py and layout/cielinkrx_dual.py place the blocks from their own GDS) |
| Abstract | `build/lef/cielinkrx.lef`, `build/lef/cielinkrx_dual.lef` | `make gds` (Magic's `lef write -hide` through layout/lef.py) |
| Extracted netlist | `build/extracted/cielinkrx.spice`, `build/extracted/cielinkrx_dual.spice` | `signoff extract signoff/macro.toml cielinkrx` and `signoff extract signoff/macro_dual.toml cielinkrx_dual` |
| Schematic | `spice/cielinkrx.spice`, `spice/cielinkrx_dual.spice` | committed |
| Behavioural model | `model/cielinkrx.va`, `model/cielinkrx_model.spice` | `make build/model/cielinkrx.osdi` (OpenVAF) |
| Logic | `rtl/cal_sar.sv` with CHANNELS = 1 or 2 | committed |
| Routed logic | `build/flow/flow/channels_N/results/sky130hd/cal_sar/base/6_final.gds`, `.def`, `.v` and `.spef` | `make flow` (the stock OpenROAD flow on sky130hd) |

The LEF abstract is of class BLOCK, with every pin on its own metal at the
boundary and everything else from li to met5 as obstruction, so no route
crosses the macro. VDD and VSS form a ring on met5 over met4 around each
macro, with substrate taps under it, and their pins sit on the ring at the
north edge. The photodiode inputs enter on the west edge on met3, and OUTP,
OUTN and CMP leave on the east edge. IREF, PD and CODE enter on the north
edge on met2, and CLK on the south edge near the east corner on met3. In the
two-channel macro channel B is channel A mirrored about the horizontal centre
line, so B's IREF, PD and CODE pins are on the south edge, and the one CLK pin
is on the east edge at the centre line. The datasheet lists every pin with its
layer and position.

The photodiodes belong beside the west edge, with short wires of equal length
to INP and INN, since each fF on an input lowers the TIA's bandwidth and a
difference between them is offset that the search must take up. The
extracted netlist holds the macro's own wiring, and the benches add 0.25 pF
of photodiode capacitance on each input. CODE, PD and CLK drive minimum-size
gates inside the macro, so a long route to them from the logic needs the
antenna diodes that the integrator's own antenna check asks for. The macros
themselves pass Magic's antenna check as drawn.

## 6 Use

On a fresh machine, two commands cover the design:

```
make sim            # one corner of the whole receiver: search, PRBS7, figures and an eye plot
make test           # everything CI does: build, unit tests, sign-off, pending list
```

`make sim CORNER=ss TEMP=105` picks another corner (tt at 27 C, ss at 105 C or
-40 C, ff at -40 C), and writes `build/sim/CORNER/eye_CORNER.png`. The other
targets are listed below.

| Target | What it does |
|---|---|
| `make tables` | gm/ID tables of nfet_01v8, nfet_01v8_lvt and pfet_01v8 into `build/tables` |
| `make size` | rewrites `spice/sizes.spice` |
| `make gds` | draws every block and both macros into `build/gds` and writes the macros' LEF into `build/lef` |
| `make layout` | draws every block and both macros, runs DRC, LVS, extraction and the macros' LEF check through signoff, plots each layout into `build/layout`, prints the layout budgets and runs the antenna check |
| `make antenna` | Magic's antenna check on every drawn block and both macros |
| `make cal SEED=3` | calibration on transistors with the logic through d_cosim, mismatch samples 1 to SEED at tt |
| `make mismatch` | the 10-seed mismatch run at tt, with each seed's residual and comparator offset |
| `make crossed` | the block benches at the crossed corners, outside CI |
| `make crosstalk` | the long two-channel records at tt and ss_cold, outside CI: both channels on data with an 80 uA PRBS9 aggressor, and one channel on data while the other sleeps twice, into `measure/records/crosstalk.csv` |
| `make model` | builds the Verilog-A model with OpenVAF into `build/model` and prints its parameters fitted at one corner (`CORNER` and `TEMP` as for `make sim`) |
| `make imbalance` | the residual offset over imbalances from -45 uA to +45 uA, with the model and the logic, into `model/records/imbalance_tt.csv` |
| `make logic` | the self-checking logic benches of one and two channels and the reset test of both widths in Icarus |
| `make flow` | the logic of one and of two channels through the stock OpenROAD flow on sky130hd, timed at its slow and fast corners |
| `make datasheet` | writes `doc/datasheet.md`, its plots and this README's results and plots from the last sign-off run, running `make signoff` first when there is none |
| `make unit` | the measurement tests |

The project needs ngspice 45 with d_cosim, Icarus Verilog, Magic, netgen,
OpenVAF, Yosys, OpenROAD with the stock OpenROAD flow under `FLOW_HOME`, the
SKY130 kit under `PDK_ROOT`, Python 3 with its venv module, and `signoff`, the
sign-off command installed on the machine. The Makefile builds the Python
environment in `build/venv` from `requirements.txt` (NumPy, Matplotlib, pytest
and gdstk) before any Python target runs. The last line of `signoff run` says
whether the design is signed off, and only `SIGNOFF PASS` is a sign-off.
`.ci/run` installs the Debian packages that the project uses, then runs
`make test`, which draws every block and both macros, runs the unit tests and
the antenna check, runs the seven sign-off configurations and prints, after
each run, the time of each bench, how many of its runs simulated a top cell
extracted flat, the time of each command bench, and the check, on one run of
each bench, that every node the run saved or probed lies on a device of the
netlist that ran. It ends with
the one-thread time of every step of every configuration, planted faults
included.

The one-thread time below was measured on one 8-core machine, for commit
8dae6c1 before the second channel and the drawn macros, and for commit 851cf27
with both, one run after the other with no other simulation running. Commit
8dae6c1 ran `make signoff` in a clean clone that had run its own `make test`,
commit 851cf27 ran `.ci/run` in a clean clone, and both totals are the ones
that `python -m measure.runtime --total` printed at the end of make signoff.
An earlier pair on the same machine, commit 8dae6c1 against commit 1962c89
with the second channel, gave 4146 s and 7135 s, so a run's total moves by a
third from one time to another, and only totals measured side by side are
compared.

| Run | Configurations | One-thread time, faults included |
|---|---|---|
| commit 8dae6c1 | cielinkrx, core, limiter, comparator, bias | 2712 s |
| commit 851cf27 | cielinkrx, core, limiter, comparator, bias, macro, macro_dual | 7044 s |

The ratio is 2.60, and the second run took 27 minutes of wall time. In it the
81 deck runs of the receiver took 5502 s (dual_cal 1922 s, dual 1087 s, cal
866 s, wake_cal 517 s, startup 451 s, prbs 387 s, the rest 272 s), its
command benches 365 s (flow 191 s for both widths, model 172 s, logic 1 s),
its six planted faults 232 s of wall time, the four block configurations
291 s together, and the two macro configurations 235 s. make test also runs
the antenna check on six cells, about 3.5 minutes of one thread, which the
total does not count.

Most of the time is the two-channel benches, whose run of the two-channel
macro costs more than twice a single run: the package rings at every clock
edge, which forces short steps, and the matrix is twice as large. Against the
single-channel benches of commit 8dae6c1, the same benches on the flat top
cell took 1.2 to 2.0 times as long (startup the most). The flat top adds the
wires between blocks to each matrix, and how much of the rise comes from them
and how much from the spread between runs was not separated. Cuts that would serve no figure were
tried on single runs at tt, each beside the unchanged bench: a wrapper with
only the two preamp nodes in the search benches (1 % less) and the KLU solver
in startup (7 % less, figures unchanged to four digits). Earlier trials gave
the KLU solver in the other search benches and in prbs 0 % to 15 %, Gear
integration in dual_cal 10 % more, and a 5 ns step limit in dual_cal 8 % less.
None was kept, since together they would take less than a tenth off the
total, and the rest of the time serves locked rows.

## 7 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | block subcircuits, the single and two-channel top cells and the generated sizes |
| layout/ | layout scripts of every block, the kit's device calls and the layout plot |
| rtl/ | calibration logic |
| model/ | Verilog-A model, its SPICE wrapper, its fit and bench command, the imbalance sweep and the committed records |
| flow/ | stock OpenROAD flow settings, constraints, corner timing of the logic and the reader of its reports |
| bench/ | ngspice benches of one and two channels, the package model, the d_cosim wrappers, the logic benches and the generated PRBS7 stimuli |
| measure/ | raw-file reader, bench figures, the logic command, the crosstalk records and their committed record file, the run-time table and the datasheet generator |
| sizing/ | gm/ID tables and sizing |
| signoff/ | sign-off configurations of the receiver and of each drawn block, the locked limits and the pending list |
| tests/ | measurement tests, their cases and the planted faults |
| doc/ | datasheet and its template, design review, design failures and plots |
