# cielinkrx datasheet

{{note}}

## 1 Description

cielinkrx is a self-calibrating optical receiver front end on SKY130 for the
plastic-fibre and optically isolated serial ports of a microcontroller family.
It takes two on-chip photodiodes to a limited differential output at
{{bit_rate_mbps}} Mb/s, from a {{vdd_low}} V to {{vdd_high}} V supply over
{{temp_low}} C to {{temp_high}} C.

Each photodiode feeds its own input of a fully differential shunt-feedback
TIA, so photodiode imbalance and amplifier offset appear as one differential
current. A current DAC on the TIA inputs cancels that current. At start-up the
calibration logic sets the DAC's {{code_bits}}-bit code by a
successive-approximation search, in which a clocked comparator on the outputs
decides each bit, and then holds the code, so the receiver has no
low-frequency cut-off. A resistively loaded limiter drives the outputs, and a
bias block mirrors the reference current IREF into every block.

Every analog block is drawn: the core (the TIA with the DAC), the limiter,
the comparator and the bias block. Each is simulated in every bench as
extracted from its layout, and the top cell that joins them is a schematic
with estimated wire loads between the blocks. The calibration logic is
SystemVerilog. A power-down input, PD, turns every current off while the code
is held.

## 2 Block diagram

The diagram below shows the analog macro, the calibration logic and the two
photodiodes.

{{diagram}}

## 3 Pins

The ports of the analog macro and of the logic are listed below.

{{pins}}

Positive differential input current is I(INP) minus I(INN), photocurrent
flowing into the node. OUTP minus OUTN has its sign, and CMP is 1 when OUTP is
above OUTN.

## 4 Operating conditions

The receiver works from a {{vdd_low}} V to {{vdd_high}} V supply over
{{temp_low}} C to {{temp_high}} C. It is signed off at the four corners listed
below, where R and C name the corners of the kit's resistors and capacitors.

{{corners}}

Every bench surrounds the receiver with the photodiodes, reference, clock and
loads listed below.

{{conditions}}

## 5 Start-up and calibration

The search must run with both photodiodes at their mean photocurrent, with no
data and no idle level, from the rising edge of CAL_EN until CAL_DONE rises.
Any light difference present during the search is cancelled as if it were
offset. CAL_EN must rise no earlier than {{enable_delay_us}} us after VDD is in
range with IREF present, so that every block has settled before the first
decision.

RST_N resets the logic at once and releases it through two flops, and the code
returns to {{code_middle}}. A rising edge of CAL_EN, synchronised in two flops,
starts a search from that code. The search decides one bit on each rising edge
of CLK, most significant bit first. {{calibration_time}} CAL_DONE is high from
the end of a search to the next start.

CAL_RANGE rises with CAL_DONE when the search ends at code 0 or
{{code_high}}. The offset may then lie beyond the reach of the DAC, and the
residual offset may exceed its limit. The imbalance sweep in section 8 shows
where this happens.

## 6 Power-down

PD high puts the macro to sleep, for example while the host sleeps with its
serial port off. The bias block then stops every mirror. IREF is taken to VSS
in place of the reference diode, the mirror gates go to VDD and the bias lines
go to VSS, so the host's reference may stay on. A pfet clamp ties each TIA
input to VDD, so RF and RD have VDD at both ends and light on the photodiodes
circulates through each photodiode and its clamp. The comparator's clock is
gated, so its latch rests in reset while CLK runs on for the logic. OUTP and
OUTN both go high, and CMP holds its last value.

The logic samples PD through two flops. It holds CODE through power-down and
ignores a CAL_EN edge while PD is high. PD rising during a search ends the
search with CAL_DONE low and the code as it stands, so the host can tell that
the code is not valid. A CAL_DONE that was high before PD rose stays high.

When PD falls, the clamps stay shut until the TIA's bias diode takes more than
half of its mirror's current, and the blocks then settle as after power-up.
CAL_EN must rise, and data be trusted, no earlier than 1 us after PD falls.

{{power_down}}

## 7 Results

### 7.1 Receiver

{{netlists}}

The rows of the receiver's specification are listed below with their value at
each corner, the worst value, where signoff found it, and signoff's status.
{{results_notes}}

{{results}}

### 7.2 Drawn blocks

Each drawn block has a sign-off run of its own, in which that block alone is
extracted, with its locked row.

{{blocks}}

## 8 Plots

{{plots}}

## 9 Supply current

{{supply}}

## 10 Model and logic

The Verilog-A model, model/cielinkrx.va, has the ports of the macro and can
stand in for it in any bench. Each half of the TIA is a transconductor, an
input node and a drain node with their capacitance and conductance, RF, and the
pair's gate-drain capacitance bridging RF. The DAC is a current split set by
CODE, with the input offset. PD scales every current to zero and ties the
inputs to VDD, with the clamp and switch resistances taken from the
schematic's device sizes rather than fitted. The limiter is two tanh stages, each with its
gain, limit and pole, and the comparator is a continuous tanh that the logic
samples at its clock edge. White noise sources stand for RF, the pair, the
loads and the DAC. The model bench fits every parameter at the corner that
signoff sets, from block runs of the core with the bias block, the limiter and
the comparator as its neighbours, and of the limiter with the bias block and
the comparator, every block extracted, and never from the closed-loop
bandwidth. It
then compares the model's bandwidth with that of the whole receiver on
transistors, in a run of its own. `make model` prints the parameters at one
corner.

The calibration logic has a self-checking bench in Icarus around a model of the
loop, a reset test that counts unknown outputs, and a routed layout from the
kit's stock OpenROAD flow on sky130hd, timed at its slow and fast corners, each
with a derate.

{{model}}
