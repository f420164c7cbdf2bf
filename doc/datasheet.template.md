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
the comparator and the bias block, and so is the top cell that joins them.
Every bench simulates the whole macro extracted flat from its top cell, the
wires between blocks included, except the loop-gain bench, which opens the
loop between the blocks and simulates each block's own extraction. The calibration logic is
SystemVerilog. A power-down input, PD, turns every current off while the code
is held.

A two-channel macro, cielinkrx_dual, holds two such receivers, which share the
supply, the clock and one calibration engine (section 7).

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

The powerup and sleep benches hold CLK high through 50 Ohm instead, so that
the operating points that they start from and settle to are steady ones. The
small-signal benches of the receiver, tia_ac, tia_noise and tia_loop, also
hold CLK high, and the two-channel bandwidth bench, dual_ac, holds it at the
clock source's low level.

## 5 Start-up and calibration

The search must run with both photodiodes at their mean photocurrent, with no
data and no idle level, from the rising edge of CAL_EN until CAL_DONE rises.
Any light difference present during the search is cancelled as if it were
offset. CAL_EN must rise no earlier than {{enable_delay_us}} us after VDD is in
range with IREF present, so that every block has settled before the first
decision. The settling row of section 8.1 counts from the end of the powerup
bench's supply ramp, and its text names that ramp and the held clock. A faster
ramp settles later.

RST_N resets the logic at once and releases it through two flops, and the code
returns to {{code_middle}}. A rising edge of CAL_EN, synchronised in two flops,
starts a search from that code. The search decides one bit on each rising edge
of CLK, most significant bit first. {{calibration_time}} CAL_DONE is high from
the end of a search to the next start.

CAL_RANGE rises with CAL_DONE when the search ends at code 0 or
{{code_high}}. The offset may then lie beyond the reach of the DAC, and the
residual offset may exceed its limit. The imbalance sweep in section 9 shows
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

The comparator's clock gate takes PD at once, two clock cycles before the
logic sees it. If PD rises within the last two decisions of a search, the
comparator stops before the logic sees PD, the last one or two bits repeat the decision
before them, and CAL_DONE still rises with a code up to three steps from the
search's result. A host that raises PD during a search must therefore repeat
the search after wake-up.

When PD falls, the clamps stay shut until the TIA's bias diode takes more than
half of its mirror's current, and the blocks then settle as after power-up.
CAL_EN must rise, and data be trusted, no earlier than 1 us after PD falls.

In power-down the supply current is leakage. It is largest at fast process,
1.89 V and 105 C. An operating point of the sleeping receiver there, taken
during design with CLK low, put about two thirds of it in the comparator, in
the off pfets of its output buffers and SR latch and in the PD pfet of its
clock gate, and about one third in the off pfet of each DAC bit's inverter
pair. These are minimum-length pfets, whose leakage falls by more than an
order of magnitude at 0.18 um. They are still at minimum length, since the
redraw of the core and the comparator for the macro changed their wiring and
not their devices. The bias block's own share was
cut to a few nanoamperes by a longer pfet in its PD inverter. The power-down
table below gives the current at 105 C at every process corner.

When the macro is powered up with PD high and light on the photodiodes, the
bench's photodiodes and reference, which are current sources without a
junction, lift the inputs and IREF above VDD while VDD is still near zero. A
real photodiode holds its anode at its open-circuit voltage, so this belongs
to the bench and not to the macro.

While the macro is awake and CLK runs, in operation with data too, the
comparator's preamplifier outputs pass VDD after each rising edge of CLK by
more than the row's 100 mV, so the rail-excursion row below, taken with CLK
held high, fails whenever the clock runs.

{{power_down}}

## 7 Second channel

cielinkrx_dual holds two receivers, channel A and channel B, each exactly the
single-channel macro, and joins their VDD, VSS and CLK. Each channel keeps its
own IREF and PD pins and its own bias block, so one channel can sleep while
the other carries data. One calibration engine serves both channels: the
logic of section 11 with its parameter CHANNELS set to 2, which gives CAL_EN,
PD, CMP, CAL_DONE and CAL_RANGE one bit for each channel and CODE seven bits
for each channel (channel A in bits 6 to 0). The diagram below shows the
two-channel macro and its logic.

{{dual_diagram}}

The ports of the two-channel macro and its logic are listed below.

{{dual_pins}}

The engine keeps one reset synchroniser and one bit counter, and a
synchroniser and edge detector for each CAL_EN and each PD. A search includes
the channels whose synchronised CAL_EN edge is seen at its start, and edges
seen in the same clock cycle start one joint search, in which each channel
decides from its own comparator at the same clock edge. An edge seen while a
search runs is held and starts a search of that channel when the running
search ends. A channel not in a search keeps its code, CAL_DONE and
CAL_RANGE, so a channel that carries data is never disturbed by its
neighbour's search. A second edge of a channel that is already in the running
search restarts that search from code 64, with every channel in it and any
held edge.

A channel's CAL_DONE falls in the clock cycle in which its synchronised edge
is seen, whether the edge starts a search or is held, and rises when that
channel has made all seven decisions. The rising clock edges from the first
that samples CAL_EN high to the one that raises CAL_DONE are listed below, as
the two-channel logic bench checks them.

| Search | Rising edges |
|---|---|
| alone, or joint with the other channel | 10 |
| held, edge one cycle after the other channel's | 17 |
| held, edge d cycles after the other channel's (d from 1 to 8) | 18 - d |
| edge nine or more cycles after the other channel's, a search of its own | 10 |

PD rising during a channel's search drops that channel from the search with
its code held and CAL_DONE low, and the other channel finishes. A held edge of
a channel that goes to sleep is dropped with CAL_DONE low. A CAL_EN edge of a
sleeping channel starts nothing and leaves its CAL_DONE as it was. The host
must hold both photodiodes of a channel at their mean light from that
channel's CAL_EN until its CAL_DONE rises, including the time that a held edge
waits.

The benches of the two-channel macro feed its supply through a package model,
VDD and VSS each through 1 nH and 0.5 Ohm from the bench source, with 100 pF
between VDD and VSS on the host side. In the dual_cal bench both channels
carry 8 uA of imbalance of opposite signs, CAL_EN_B rises one clock cycle after
CAL_EN_A, so that B's search is held behind A's, and A's residual ramp runs
during B's search. In the dual bench channel B carries 254 bits of PRBS7 at
20 uA peak to peak at code 64 from reset, while channel A, with 8 uA of
imbalance, is searched beside that data, rests with its code held for four
decisions and then runs its residual ramp. The coupling figure is A's
differential output at its decision instants while it rests, as the largest
deviation from their mean, referred to A's input by the slope of its own ramp.
The rows of the two-channel macro are listed below with their value at each
corner.

{{dual}}

Without mismatch the two halves of each channel are alike, so what the shared
supply and clock bring to the resting channel is common mode, and the
coupling figure sits at the numerical floor of the simulation. The dual rows
are not run with mismatch samples. With no decoupling on the die, the package
rings at each clock edge and the die's supply moves in common mode, which the
rows of both channels hold through.

{{crosstalk}}

## 8 Results

### 8.1 Receiver

{{netlists}}

The rows of the receiver's specification are listed below with their value at
each corner, the worst value, where signoff found it, and signoff's status.
{{results_notes}}

{{results}}

### 8.2 Drawn blocks

Each drawn block has a sign-off run of its own, in which that block alone is
extracted, with its locked row.

{{blocks}}

### 8.3 Drawn macros

Each top cell places the four drawn blocks from their GDS, joins them by
wires that its script names one by one, and rings them with VDD on met5 over
VSS on met4, with substrate taps under VSS. The photodiode inputs enter on the
west edge and the outputs leave on the east edge. The control inputs enter
on the north edge, and CLK on the south edge near the east corner. The
two-channel macro stacks two single macros, channel B the mirror image of
channel A about the horizontal centre line, so that B's control pins are
on the south edge, and joins their rings and CLK, which enters on the
east edge at the centre line. Magic writes each macro's LEF abstract from its
GDS, with the pins on their metal and everything else as obstruction. Each
macro has a sign-off run of its own with DRC, LVS, extraction, the LEF check
and its locked row, the TIA bandwidth on the whole macro extracted.

{{macros}}

## 9 Plots

{{plots}}

## 10 Supply current

{{supply}}

## 11 Model and logic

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
transistors, the top cell extracted flat with the wires between blocks, in a
run of its own. The model leaves those wires out. `make model` prints the parameters at one
corner.

The calibration logic has a self-checking bench in Icarus around a model of the
loop for each width, one channel and two, a reset test of both widths that
counts unknown outputs, and a routed layout of both widths from the kit's
stock OpenROAD flow on sky130hd, timed at its slow and fast corners, each with
a derate. The figures below are the sums of failures and unknown outputs over
both widths, and the worse slack and larger violation count of the two routed
layouts.

{{model}}
