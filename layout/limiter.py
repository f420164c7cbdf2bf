# ----------------------------------------------------------------------
# layout/limiter.py
# Two-stage limiting amplifier with its tail mirror
# ----------------------------------------------------------------------

import sys

import gdstk

from layout import kit

CELL          = "limiter"

# outline, rails and wires
HALF_WIDTH    = 28.5
RAIL          = 1.2
RAIL_TAP      = (0.35, 0.85)
TAP_MARGIN    = 0.5
SIDE_STRAP    = 1.0
WIRE          = 0.3
STITCH        = 0.01
OVERLAP       = 0.1
RESISTOR_MARK = (86, 20)
VIA_HALF      = 0.16
CONTACT_HALF  = 0.145

# mirror rows, y from each row's unit origin
UNIT_GAP      = 0.6
GATE_BAR      = 0.45
FIRST_BUS     = 6.0
SECOND_BUS    = 6.7
BUS           = 0.4
NEXT_ROW      = 7.05
ROW_UNITS     = 21
BIAS_EDGE     = -3.5    # IBIAS riser, in unit pitches from the centre line
FIRST_EDGE    = 2.5     # first-tail risers, in unit pitches
TAIL_CAP_X    = 9.5     # TAIL1 capacitor, right of the first pair

# Units from the centre unit outwards, the same on both sides: 1 and 2 are
# the first and second tails, d the diode, and x fills the row with dummies.
# The second tail has an odd count, so it takes the centre of every row.
OUTER_ROW     = "212212212x"
MIDDLE_ROW    = "d1212121xx"

# pairs, x from the centre line
FINGER_X      = 0.7     # active fingers, and the gate risers over them
INPUT_X       = 2.0     # input risers over the mirror, clear of the TAIL2 riser
DUMMY_X       = 1.7
TAP_X         = (2.4, 2.9)
DRAIN_X       = 2.6     # drain trunks
CHANNEL       = 0.65    # channel centre to each row's diffusion
CROSS         = 0.25    # lower drains into the channel
STRAP_GAP     = 0.5     # VSS strap to the tail via
TAIL_DROP     = 0.8     # tail via to the lower gate crossing
CROSS_STEP    = 0.7
PAD_DROP      = 0.6     # upper gate crossing to the lower diffusion
GATE_RISE     = 0.6     # upper diffusion to its gate via stacks
TAIL_HALF     = 0.2

# loads
STRIP_WIDTH   = 1.41    # the schematic's res_high_po_1p41
STRIP_SPACE   = 0.48
STRIP_GAP     = 1.0     # gate via stacks to the strips
DUMMY_TIE     = (3.95, 4.25)
VDD_X         = (5.0, 6.0)
STRAP_SPACE   = 0.5     # VDD strap of the first stage to the second VSS strap


def pads(child, top):
    return [b for b in kit.shapes_of(child, "li") if b[0][1] > top]


def mirrored(cell, layer, x0, y0, x1, y1):
    kit.rect(cell, layer, x0, y0, x1, y1)
    kit.rect(cell, layer, -x0, y0, -x1, y1)


def via(cell, x, y, lower="met1", upper="met2"):
    kit.via_stack(cell, x, y, lower, upper)


def riser(cell, layer, x, y0, y1):
    kit.rect(cell, layer, x - WIRE / 2, y0, x + WIRE / 2, y1)


def run(cell, layer, x0, x1, y):
    kit.rect(cell, layer, x0, y - WIRE / 2, x1, y + WIRE / 2)


def name(cell, net, layer, x, y):
    """A label without a pin shape, so that the extracted net keeps the
    schematic's name."""
    number, text, _ = kit.LABELS[layer]
    cell.add(gdstk.Label(net, (kit.snap(x), kit.snap(y)), layer=number, texttype=text))


def strap(cell, y):
    """VSS strap across the cell, with a tap strip under it."""
    kit.rect(cell, "met1", -HALF_WIDTH, y, HALF_WIDTH, y + RAIL)
    kit.tap(cell, -HALF_WIDTH + TAP_MARGIN, y + RAIL_TAP[0], HALF_WIDTH - TAP_MARGIN, y + RAIL_TAP[1])


# ----------------------------------------------------------------------
# Tail mirror
# ----------------------------------------------------------------------

def row_pattern(side):
    """Unit kinds left to right for one row."""
    return list(reversed(side)) + ["2"] + list(side)


def check_mirror(sizes):
    rows = [row_pattern(OUTER_ROW), row_pattern(MIDDLE_ROW), row_pattern(OUTER_ROW)]
    counts = {kind: sum(row.count(kind) for row in rows) for kind in "d12"}
    wanted = {"d": sizes["limiter_diode_units"], "1": sizes["limiter_first_tail_units"],
              "2": sizes["limiter_second_tail_units"]}
    if any(counts[kind] != wanted[kind] for kind in wanted) or any(len(r) != ROW_UNITS for r in rows):
        raise ValueError(f"mirror rows hold {counts}, the sizes ask for {wanted}")
    return rows


def draw_mirror(cell, unit, rows):
    """Three rows of units over VSS straps, each with its IBIAS gate bar
    and its two tail buses. Returns the top of the last row, the y of
    each row's buses and of the last gate bar, and the unit pitch."""
    box = kit.extent(unit, "diff")
    (left, middle, right), stripe_half = kit.stripes(unit, "met1", box[3])
    _, li_half = kit.stripes(unit, "li", box[3])
    li_top = max(b[1][1] for b in kit.shapes_of(unit, "li") if b[1][1] <= box[3] + 0.03)
    gate_pads = pads(unit, box[3])
    pad_bottom = min(b[0][1] for b in gate_pads)
    pad_top = max(b[1][1] for b in gate_pads)
    reach = max(b[1][0] for b in gate_pads)
    pitch = right - left

    base = 0.0
    buses = []
    for number, row in enumerate(rows):
        if number:
            strap(cell, base)
        origin = base + RAIL + UNIT_GAP - box[1]
        bottom = origin + box[1]
        xs = [(k - ROW_UNITS // 2) * pitch for k in range(ROW_UNITS)]
        for x in xs:
            kit.place(cell, unit, x, origin)
            for edge in (x - pitch / 2, x + pitch / 2):
                kit.rect(cell, "met1", edge - stripe_half, base + RAIL - OVERLAP,
                         edge + stripe_half, bottom)

        active = [x for x, kind in zip(xs, row) if kind != "x"]
        bar_bottom, bar_top = origin + pad_bottom, origin + pad_bottom + GATE_BAR
        kit.rect(cell, "li", active[0] - reach, bar_bottom, active[-1] + reach, bar_top)
        first, second = origin + FIRST_BUS, origin + SECOND_BUS
        for y in (first, second):
            kit.rect(cell, "met2", active[0] - VIA_HALF, y - BUS / 2,
                     active[-1] + VIA_HALF, y + BUS / 2)
        buses.append((first, second))

        for x, kind in zip(xs, row):
            if kind == "x":
                # dummy: drain and gates to VSS
                kit.rect(cell, "met1", x - stripe_half, base + RAIL - OVERLAP,
                         x + stripe_half, bottom)
                kit.rect(cell, "li", x - reach, origin + pad_bottom, x + reach, origin + pad_top)
                kit.rect(cell, "li", x - li_half, origin + li_top - STITCH,
                         x + li_half, origin + pad_bottom + STITCH)
            elif kind == "d":
                kit.rect(cell, "li", x - li_half, origin + li_top - STITCH,
                         x + li_half, bar_bottom + STITCH)
            else:
                y = first if kind == "1" else second
                kit.rect(cell, "met1", x - stripe_half, origin + box[3] - OVERLAP,
                         x + stripe_half, y + VIA_HALF)
                via(cell, x, y)

        # risers: IBIAS from the gate bar, the tails from their buses
        bar = (bar_bottom + bar_top) / 2
        kit.via_stack(cell, BIAS_EDGE * pitch, bar, "li", "met3")
        for x in (-FIRST_EDGE * pitch, FIRST_EDGE * pitch):
            via(cell, x, first, "met2", "met3")
        via(cell, 0, second, "met2", "met3")
        base = origin + NEXT_ROW
    return base, buses, bar, pitch


# ----------------------------------------------------------------------
# Pairs
# ----------------------------------------------------------------------

def draw_pair(cell, finger, strap_top):
    """A cross-quad of single fingers: upper row A B, lower row B A, with
    a dummy finger at each row end and a tap strip beside each dummy.

    A is the left-hand device of the schematic pair (gate on the left
    riser, drain on the left trunk). Returns the y of the tail via, the
    channel and the top of the upper gate via stacks.
    """
    box = kit.extent(finger, "diff")
    height = box[3] - box[1]
    (near, far), stripe_half = kit.stripes(finger, "met1", box[3])
    _, li_half = kit.stripes(finger, "li", box[3])
    pitch = far - near
    gate = pads(finger, box[3])[0]
    pad_low, pad_high = gate[0][1] - box[3], gate[1][1] - box[3]
    li_rise = max(b[1][1] for b in kit.shapes_of(finger, "li") if b[1][1] <= box[3] + 0.03) - box[3]
    implant = kit.extent(finger, "nsdm")

    tail_y = strap_top + STRAP_GAP
    low_cross = tail_y + TAIL_DROP
    high_cross = low_cross + CROSS_STEP
    bottom = high_cross + PAD_DROP
    channel = bottom + height + CHANNEL
    top = channel + CHANNEL + height
    upper_origin = channel + CHANNEL - box[1]
    lower_origin = channel - CHANNEL + box[1]
    c, drain, source = FINGER_X, FINGER_X + pitch / 2, FINGER_X - pitch / 2

    for x in (-DUMMY_X, -c, c, DUMMY_X):
        kit.place(cell, finger, x, upper_origin)
        kit.place(cell, finger, x, lower_origin, x_reflection=True)
    kit.rect(cell, "nsdm", -DUMMY_X + implant[0], bottom - kit.IMPLANT,
             DUMMY_X + implant[2], top + kit.IMPLANT)

    # TAIL plate over the inner sources, down to the tail via
    kit.rect(cell, "met1", -source - stripe_half, channel - CHANNEL - OVERLAP,
             source + stripe_half, channel + CHANNEL + OVERLAP)
    kit.rect(cell, "met1", -TAIL_HALF, tail_y - VIA_HALF, TAIL_HALF, channel)

    # drains: upper row straight out, lower row through the channel
    upper_middle = channel + CHANNEL + height / 2
    for sign in (-1, 1):
        via(cell, sign * drain, upper_middle)
        run(cell, "met2", sign * (DRAIN_X + WIRE / 2), sign * drain, upper_middle)
    for sign, y in ((1, channel + CROSS), (-1, channel - CROSS)):
        kit.rect(cell, "met1", sign * (drain - stripe_half), channel - CHANNEL - OVERLAP,
                 sign * (drain + stripe_half), y + VIA_HALF)
        via(cell, sign * drain, y)
        run(cell, "met2", sign * drain, -sign * (DRAIN_X + WIRE / 2), y)

    # lower gates cross below the pair, each to the riser on the far side
    lower_pad = bottom - pad_high
    for sign, y in ((-1, high_cross), (1, low_cross)):
        kit.rect(cell, "li", sign * c - CONTACT_HALF, y - VIA_HALF,
                 sign * c + CONTACT_HALF, lower_pad + STITCH)
        kit.via_stack(cell, sign * c, y, "li", "met2")
        run(cell, "met2", sign * c, -sign * c, y)
        via(cell, -sign * c, y, "met2", "met3")

    # upper gates straight up to their risers
    stack_y = top + GATE_RISE
    for sign in (-1, 1):
        kit.rect(cell, "li", sign * c - CONTACT_HALF, top + pad_high - STITCH,
                 sign * c + CONTACT_HALF, stack_y + VIA_HALF)
        kit.via_stack(cell, sign * c, stack_y, "li", "met3")

    # dummies: gate and both stripes in li, then to the taps
    for sign in (-1, 1):
        x = sign * DUMMY_X
        kit.rect(cell, "li", x - pitch / 2 - li_half, top + li_rise - STITCH,
                 x + pitch / 2 + li_half, top + pad_high)
        kit.rect(cell, "li", x - pitch / 2 - li_half, bottom - pad_high,
                 x + pitch / 2 + li_half, bottom - li_rise + STITCH)
        for y in (upper_middle, channel - CHANNEL - height / 2):
            kit.rect(cell, "met1", x + sign * (pitch / 2 - stripe_half), y - WIRE / 2,
                     sign * (TAP_X[0] + OVERLAP), y + WIRE / 2)
        x0, x1 = sorted((sign * TAP_X[0], sign * TAP_X[1]))
        kit.tap(cell, x0, bottom, x1, top)
        kit.rect(cell, "met1", x0, strap_top - OVERLAP, x1, bottom)
    return tail_y, channel, stack_y


def draw_loads(cell, strip, bottom):
    """Strips D A B D with A on the left. The heads' bottom ends go to the
    drain trunks, the top ends to the VDD strap drawn over them, and the
    dummies have both ends on VDD. Returns the top of the heads."""
    poly = kit.extent(strip, "poly")
    heads = sorted(kit.shapes_of(strip, "met1"), key=lambda b: b[0][1])
    low_head, high_head = heads[0], heads[-1]
    head_half = low_head[1][0]
    pitch = 2 * poly[2] + STRIP_SPACE
    y = bottom - poly[1]
    xs = [-1.5 * pitch, -0.5 * pitch, 0.5 * pitch, 1.5 * pitch]
    for x in xs:
        kit.place(cell, strip, x, y)
    implant = kit.extent(strip, "psdm")
    kit.rect(cell, "psdm", xs[0] + implant[0], y + implant[1], xs[-1] + implant[2], y + implant[3])
    mark = max(p.bounding_box()[1] for p in strip.polygons
               if (p.layer, p.datatype) == RESISTOR_MARK)
    cell.add(gdstk.rectangle((kit.snap(xs[0] - mark[0]), kit.snap(y - mark[1])),
                             (kit.snap(xs[-1] + mark[0]), kit.snap(y + mark[1])),
                             layer=RESISTOR_MARK[0], datatype=RESISTOR_MARK[1]))

    head_top = y + high_head[1][1]
    low_middle = y + (low_head[0][1] + low_head[1][1]) / 2
    for sign in (-1, 1):
        via(cell, sign * xs[2], low_middle)
        run(cell, "met2", sign * xs[2], sign * (DRAIN_X + WIRE / 2), low_middle)
        kit.rect(cell, "met1", sign * (xs[3] + head_half - OVERLAP), y + low_head[0][1],
                 sign * DUMMY_TIE[1], y + low_head[1][1])
        kit.rect(cell, "met1", sign * DUMMY_TIE[0], y + low_head[0][1],
                 sign * DUMMY_TIE[1], head_top)
    return head_top


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

def draw():
    sizes = kit.sizes()
    cell = gdstk.Cell(CELL)
    rows = check_mirror(sizes)

    # The schematic draws every device with two fingers.
    fingers = 2
    unit_width = sizes["limiter_unit_width"] / fingers
    unit_length = sizes["limiter_unit_length"]
    unit = kit.device("nfet_01v8", kit.size_name("limiter_mirror", unit_width, unit_length),
                      w=unit_width, l=unit_length, nf=fingers, guard=0,
                      topc=1, botc=0, viagate=0)

    def finger(stage):
        width = sizes[f"limiter_{stage}_pair_width"] / fingers
        length = sizes[f"limiter_{stage}_pair_length"]
        return kit.device("nfet_01v8_lvt", kit.size_name(f"limiter_{stage}_pair", width, length),
                          w=width, l=length, nf=1, guard=0, topc=1, botc=0, viagate=0)

    def tail_cap():
        width = sizes["limiter_tail_cap_width"]
        length = sizes["limiter_tail_cap_length"]
        return kit.device("nfet_01v8", kit.size_name("limiter_tail_cap", width, length),
                          w=width, l=length, nf=1, guard=0, topc=1, botc=0, viagate=0)

    def strip(stage):
        length = sizes[f"limiter_{stage}_load_length"]
        return kit.device("res_high_po_1p41",
                          kit.size_name(f"limiter_{stage}_load", STRIP_WIDTH, length),
                          w=STRIP_WIDTH, l=length, guard=0)

    # ------------------------------------------------------------------
    # Tail mirror and first stage
    # ------------------------------------------------------------------

    kit.pin(cell, "VSS", "met1", -HALF_WIDTH, 0, HALF_WIDTH, RAIL)
    kit.tap(cell, -HALF_WIDTH + TAP_MARGIN, RAIL_TAP[0], HALF_WIDTH - TAP_MARGIN, RAIL_TAP[1])
    first_strap, buses, bar, pitch = draw_mirror(cell, unit, rows)

    strap(cell, first_strap)
    first_tail, first_channel, first_gates = draw_pair(cell, finger("first"), first_strap + RAIL)
    first_edge = FIRST_EDGE * pitch
    kit.rect(cell, "met2", -first_edge - VIA_HALF, first_tail - WIRE / 2,
             first_edge + VIA_HALF, first_tail + WIRE / 2)
    via(cell, 0, first_tail)
    for x in (-first_edge, first_edge):
        riser(cell, "met3", x, buses[0][0], first_tail)
        via(cell, x, first_tail, "met2", "met3")
    riser(cell, "met3", BIAS_EDGE * pitch, 0, bar)

    # TAIL1 capacitor upside down, its gate pad on the TAIL1 run and its
    # plates down to the VSS strap
    cap = tail_cap()
    cap_diff = kit.extent(cap, "diff")
    cap_pad = pads(cap, cap_diff[3])[0]
    cap_y = first_tail + (cap_pad[0][1] + cap_pad[1][1]) / 2
    kit.place(cell, cap, TAIL_CAP_X, cap_y, x_reflection=True)
    (cap_left, cap_right), cap_half = kit.stripes(cap, "met1", cap_diff[3])
    for x in (cap_left, cap_right):
        kit.rect(cell, "met1", TAIL_CAP_X + x - cap_half, first_strap + RAIL - OVERLAP,
                 TAIL_CAP_X + x + cap_half, cap_y - cap_diff[1])
    kit.rect(cell, "met2", first_edge, first_tail - WIRE / 2, TAIL_CAP_X, first_tail + WIRE / 2)
    kit.via_stack(cell, TAIL_CAP_X, first_tail, "li", "met2")
    for sign in (-1, 1):
        riser(cell, "met3", sign * INPUT_X, 0, first_tail + WIRE / 2)
        run(cell, "met3", sign * (INPUT_X + WIRE / 2), sign * (FINGER_X - WIRE / 2), first_tail)
        riser(cell, "met3", sign * FINGER_X, first_tail - WIRE / 2, first_gates)

    first_loads = first_gates + VIA_HALF + STRIP_GAP
    first_vdd = draw_loads(cell, strip("first"), first_loads)
    kit.rect(cell, "met1", -VDD_X[1], first_vdd - OVERLAP, VDD_X[1], first_vdd + RAIL)

    # ------------------------------------------------------------------
    # Second stage
    # ------------------------------------------------------------------

    second_strap = first_vdd + RAIL + STRAP_SPACE
    strap(cell, second_strap)
    second_tail, second_channel, second_gates = draw_pair(cell, finger("second"),
                                                          second_strap + RAIL)
    kit.via_stack(cell, 0, second_tail, "met1", "met3")
    riser(cell, "met3", 0, buses[0][1], second_tail)
    for sign in (-1, 1):
        # middle nets from the first stage's trunks to the second gates
        x = sign * DRAIN_X
        via(cell, x, second_tail, "met2", "met3")
        run(cell, "met3", sign * (FINGER_X - WIRE / 2), x, second_tail)
        riser(cell, "met3", sign * FINGER_X, second_tail - WIRE / 2, second_gates)
        # Both trunks start at the lower crossing, so that MIDP and MIDN
        # carry the same metal.
        riser(cell, "met2", x, first_channel - CROSS - WIRE / 2, second_tail)

    name(cell, "TAIL1", "met2", first_edge, first_tail)
    name(cell, "TAIL2", "met3", 0, first_channel)
    name(cell, "MIDN", "met2", -DRAIN_X, second_strap)
    name(cell, "MIDP", "met2", DRAIN_X, second_strap)

    second_loads = second_gates + VIA_HALF + STRIP_GAP
    second_vdd = draw_loads(cell, strip("second"), second_loads)
    height = second_vdd + RAIL
    kit.pin(cell, "VDD", "met1", -HALF_WIDTH, second_vdd - OVERLAP, HALF_WIDTH, height)
    for sign, net in ((-1, "OUTP"), (1, "OUTN")):
        x = sign * DRAIN_X
        riser(cell, "met2", x, second_channel - CROSS - WIRE / 2, height)
        kit.pin(cell, net, "met2", x - WIRE / 2, height - RAIL, x + WIRE / 2, height)

    # ------------------------------------------------------------------
    # Supplies and ports
    # ------------------------------------------------------------------

    for sign in (-1, 1):
        x0, x1 = sorted((sign * (HALF_WIDTH - SIDE_STRAP), sign * HALF_WIDTH))
        kit.rect(cell, "met1", x0, 0, x1, second_strap + RAIL)
        x = sign * (VDD_X[0] + VDD_X[1]) / 2
        for y in (first_vdd + RAIL / 2, second_vdd + RAIL / 2):
            kit.via_stack(cell, x, y, "met1", "met2", width=SIDE_STRAP)
        kit.rect(cell, "met2", x - SIDE_STRAP / 2, first_vdd + RAIL / 2,
                 x + SIDE_STRAP / 2, second_vdd + RAIL / 2)

    for net, x in (("INP", -INPUT_X), ("INN", INPUT_X), ("IBIAS", BIAS_EDGE * pitch)):
        kit.pin(cell, net, "met3", x - WIRE / 2, 0, x + WIRE / 2, RAIL)

    # ------------------------------------------------------------------
    # Origin at the lower left
    # ------------------------------------------------------------------

    kit.shift(cell, HALF_WIDTH)
    return cell


if __name__ == "__main__":
    sys.exit(kit.draw_command(draw, "draw the limiter", "build/gds/limiter.gds"))
