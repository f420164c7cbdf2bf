# ----------------------------------------------------------------------
# layout/dac_switches.py
# DAC switch pairs, drivers, cascodes and cascode pull-up
# ----------------------------------------------------------------------

import math

import gdstk

from layout import kit

SIZES = kit.sizes()
BITS  = 7
BARE  = dict(guard=0, full_metal=0, viasrc=0, viadrn=0, viagate=0)

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# rows, bottom to top: spare, bit0 ... bit6
FIRST_ROW     = 1.6
ROW_PITCH     = 2.0
SINK_RISE     = 2.2     # top row to the pull-up sink
PULLUP_RISE   = 2.4     # pull-up sink to the pull-up pair
CASCODE_RISE  = 2.7     # pull-up pair to the cascodes

# across, from the centre line outwards
INNER_CONTACT = 0.35    # bit contact of the widest switch
BUS_SPACE     = 0.75    # outer switch contact to the sum bus
TAP_SPACE     = 0.55    # sum bus to the VSS tap column
DRIVER_SPACE  = 0.3     # VSS tap column to the driver nfet
WELL_SPACE    = 0.34    # driver nfet to the nwell
WELL_OVERLAP  = 0.18    # nwell around pfet diffusion and N taps
NTAP_SPACE    = 0.3     # driver pfet to the VDD tap column
EDGE_SPACE    = 0.5     # nwell to the cell edge, room for CODE pins
PULLUP_OFFSET = 1.8     # each pull-up from the centre line
TRACK_PITCH   = 0.6

# wires
WIRE          = 0.3     # met2 buses, tracks and pins
PIN_LENGTH    = 0.6
SUPPLY_PIN    = 1.0
RAIL          = 0.6
RAIL_SPACE    = 0.3     # cascode diffusion to the VDD rail
TAP           = 0.41
TAP_INSET     = 0.13    # bottom tap above the cell edge, its implant inside
PATCH         = 0.23    # half height of a contact patch on the VSS column
COLUMN        = 0.23    # met1 over a contact column
STRAP_LOW     = 0.38    # met1 straps, from the row centre
STRAP_HIGH    = 0.64
VIA_PAD       = 0.16    # half of the kit's via landing
LI            = 0.17
LICON         = 0.17
MCON          = 0.17
MCON_SPACE    = 0.19
MCON_END      = 0.145   # met1 past the centre of an mcon
TAP_ENCLOSURE = 0.12    # tap and li around a licon
METAL_SPACE   = 0.14
IMPLANT       = 0.125

# bottom tracks, left to right, between the sum buses
TRACKS = ["IBIAS", *[f"bit{k}" for k in range(BITS)], "spare", "cascode_gate"]


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

def fingers(bit):
    return max(1, int(2 ** bit / SIZES["dac_units_per_switch"]))


def switch(count):
    return kit.device("nfet_01v8", f"dac_switches_switch_{count}",
                      w=SIZES["dac_switch_width"], l=SIZES["dac_switch_length"],
                      nf=count, **BARE)


def driver_nfet():
    return kit.device("nfet_01v8", "dac_switches_driver_nfet",
                      w=SIZES["dac_inverter_nfet_width"], l=SIZES["dac_inverter_length"],
                      topc=1, botc=0, **BARE)


def driver_pfet():
    return kit.device("pfet_01v8", "dac_switches_driver_pfet",
                      w=SIZES["dac_inverter_pfet_width"], l=SIZES["dac_inverter_length"],
                      topc=1, botc=0, **BARE)


def cascode():
    count = int(SIZES["dac_cascode_fingers"])
    return kit.device("nfet_01v8", "dac_switches_cascode",
                      w=SIZES["dac_cascode_width"] / count, l=SIZES["dac_cascode_length"],
                      nf=count, topc=0, botc=1, **BARE)


def pullup():
    return kit.device("pfet_01v8", "dac_switches_pullup",
                      w=SIZES["dac_pullup_width"], l=SIZES["dac_pullup_length"],
                      topc=1, botc=0, **BARE)


def pullup_sink():
    return kit.device("nfet_01v8", "dac_switches_pullup_sink",
                      w=SIZES["dac_pullup_sink_width"], l=SIZES["dac_pullup_sink_length"],
                      topc=1, botc=0, **BARE)


def boxes(child, layer):
    return [(a[0], a[1], b[0], b[1]) for a, b in kit.shapes_of(child, layer)]


def diffusion(child):
    return boxes(child, "diff")[0]


def columns(child):
    """Source and drain contact columns on li, left to right."""
    _, bottom, _, top = diffusion(child)
    return sorted(b for b in boxes(child, "li") if b[1] < top and b[3] > bottom)


def pads(child, top):
    _, bottom, _, upper = diffusion(child)
    return sorted(b for b in boxes(child, "li") if (b[1] >= upper if top else b[3] <= bottom))


def shifted(found, u, y):
    return [(u + b[0], y + b[1], u + b[2], y + b[3]) for b in found]


def centre(box):
    return kit.snap((box[0] + box[2]) / 2)


# ----------------------------------------------------------------------
# Half drawing
# ----------------------------------------------------------------------

class Half:
    """Draws in u, the distance from the centre line towards one side, so
    that the sum_p half (sign -1) is the mirror image of the sum_n half."""

    def __init__(self, cell, middle, sign):
        self.cell, self.middle, self.sign = cell, middle, sign

    def x(self, u):
        return self.middle + self.sign * u

    def rect(self, layer, u0, y0, u1, y1):
        kit.rect(self.cell, layer, self.x(u0), y0, self.x(u1), y1)

    def cuts(self, cut, u0, y0, u1, y1):
        kit.cuts(self.cell, cut, min(self.x(u0), self.x(u1)), y0, max(self.x(u0), self.x(u1)), y1)

    def stack(self, u, y, lower, upper):
        kit.via_stack(self.cell, self.x(u), y, lower, upper)

    def place(self, child, u, y):
        kit.place(self.cell, child, self.x(u), y,
                  rotation=math.pi if self.sign < 0 else 0, x_reflection=self.sign < 0)

    def contact(self, column, low, high):
        """met1 from low to high over a contact column, with mcons where they meet."""
        c = centre(column)
        self.rect("met1", c - COLUMN / 2, low, c + COLUMN / 2, high)
        margin, pitch = MCON_END - MCON / 2, MCON + MCON_SPACE
        bottom, top = max(low, column[1]) + margin, min(high, column[3]) - margin
        count = max(1, int((top - bottom + MCON_SPACE) // pitch))
        first = kit.snap((bottom + top) / 2 - (count * pitch - MCON_SPACE) / 2)
        for n in range(count):
            y = first + n * pitch
            self.rect("mcon", c - MCON / 2, y, c + MCON / 2, y + MCON)

    def tap_contacts(self, u0, y0, u1, y1):
        """li over a tap, with licons inside its edges."""
        self.rect("li", u0, y0, u1, y1)
        pitch = 2 * LICON
        across = max(1, int((abs(u1 - u0) - 2 * TAP_ENCLOSURE + LICON) // pitch))
        along = max(1, int((y1 - y0 - 2 * TAP_ENCLOSURE + LICON) // pitch))
        left = kit.snap((u0 + u1) / 2 - (across * pitch - LICON) / 2)
        bottom = kit.snap((y0 + y1) / 2 - (along * pitch - LICON) / 2)
        for i in range(across):
            for j in range(along):
                u, y = left + i * pitch, bottom + j * pitch
                self.rect("licon", u, y, u + LICON, y + LICON)


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

def draw():
    cell = gdstk.Cell("dac_switches")
    pins = {}

    def label(net, layer, x0, y0, x1, y1):
        kit.pin(cell, net, layer, x0, y0, x1, y1)
        pins.setdefault(net, []).append((layer, (kit.snap(x0), kit.snap(y0), kit.snap(x1), kit.snap(y1))))

    # across
    widest = columns(switch(fingers(BITS - 1)))
    outer = INNER_CONTACT + centre(widest[-1]) - centre(widest[0])
    edge = outer + (widest[-1][2] - widest[-1][0]) / 2
    joiner = (edge + LI, edge + 2 * LI)
    bus = outer + BUS_SPACE
    tap = (bus + TAP_SPACE, bus + TAP_SPACE + TAP)
    nfet, pfet = driver_nfet(), driver_pfet()
    nfet_diffusion, pfet_diffusion = diffusion(nfet), diffusion(pfet)
    nfet_u = tap[1] + DRIVER_SPACE - nfet_diffusion[0]
    well_u = nfet_u + nfet_diffusion[2] + WELL_SPACE
    pfet_u = well_u + WELL_OVERLAP - pfet_diffusion[0]
    ntap = (pfet_u + pfet_diffusion[2] + NTAP_SPACE, pfet_u + pfet_diffusion[2] + NTAP_SPACE + TAP)
    half_width = kit.snap(ntap[1] + WELL_OVERLAP + EDGE_SPACE)
    track_x = {net: kit.snap(half_width + (n - (len(TRACKS) - 1) / 2) * TRACK_PITCH)
               for n, net in enumerate(TRACKS)}

    # up
    rows = [FIRST_ROW + r * ROW_PITCH for r in range(BITS + 1)]
    sink_y = rows[-1] + SINK_RISE
    pullup_y = sink_y + PULLUP_RISE
    cascode_y = pullup_y + CASCODE_RISE
    sink = pullup_sink()
    sink_pad = pads(sink, True)[0]
    sink_gate_y = kit.snap(sink_y + (sink_pad[1] + sink_pad[3]) / 2)
    cascode_cell = cascode()
    cascode_pad = pads(cascode_cell, False)
    cascode_strap = cascode_y + (cascode_pad[0][1] + cascode_pad[0][3]) / 2
    rail_low = kit.snap(cascode_y + diffusion(cascode_cell)[3] + RAIL_SPACE)
    height = kit.snap(rail_low + RAIL)

    # the gate straps run in line with the switch gate pads
    gate_pad = pads(switch(1), top=True)[0]
    gate_low, gate_high = gate_pad[1], gate_pad[3]
    gate_middle = (gate_low + gate_high) / 2
    strap = (STRAP_LOW + STRAP_HIGH) / 2

    halves = {sign: Half(cell, half_width, sign) for sign in (-1, 1)}
    full = halves[1]

    # ------------------------------------------------------------------
    # Rails and tap columns
    # ------------------------------------------------------------------

    full.rect("met1", -half_width, 0, half_width, RAIL)
    full.rect("met1", -half_width, rail_low, half_width, height)
    full.rect("tap", -tap[1], TAP_INSET, tap[1], TAP_INSET + TAP)
    full.rect("psdm", -tap[1] - IMPLANT, 0, tap[1] + IMPLANT, TAP_INSET + TAP + IMPLANT)
    full.tap_contacts(-tap[1], TAP_INSET, tap[1], TAP_INSET + TAP)
    full.cuts("mcon", -tap[1], TAP_INSET, tap[1], TAP_INSET + TAP)
    for net, y0, y1 in (("VSS", 0, RAIL), ("VDD", rail_low, height)):
        pins[net] = [("met1", (0, y0, 2 * half_width, y1))]
        for x0, x1 in ((0, SUPPLY_PIN), (2 * half_width - SUPPLY_PIN, 2 * half_width)):
            label(net, "met2", x0, y0, x1, y1)
            kit.cuts(cell, "via", x0, y0, x1, y1)

    tap_top = rail_low - RAIL_SPACE
    patches = [y + offset for y in rows for offset in (0, ROW_PITCH / 2)]
    patches += [rows[-1] + ROW_PITCH * (n + 1) for n in range(int((tap_top - rows[-1]) // ROW_PITCH))]
    for half in halves.values():
        # VSS
        half.rect("tap", tap[0], TAP_INSET, tap[1], tap_top)
        half.rect("psdm", tap[0] - IMPLANT, 0, tap[1] + IMPLANT, tap_top + IMPLANT)
        half.rect("met1", tap[0], 0, tap[1], rail_low - METAL_SPACE)
        for y in patches:
            low, high = y - PATCH, min(y + PATCH, tap_top)
            half.tap_contacts(tap[0], low, tap[1], high)
            half.cuts("mcon", tap[0], low, tap[1], high)

        # VDD, in the driver nwell
        low, high = RAIL + METAL_SPACE, rows[-1] + ROW_PITCH / 2
        half.rect("nwell", well_u, low - WELL_OVERLAP, ntap[1] + WELL_OVERLAP, high + WELL_OVERLAP)
        half.rect("tap", ntap[0], low, ntap[1], high)
        half.rect("nsdm", ntap[0] - IMPLANT, low - IMPLANT, ntap[1] + IMPLANT, high + IMPLANT)
        half.tap_contacts(ntap[0], low, ntap[1], high)
        half.cuts("mcon", ntap[0], low, ntap[1], high)
        half.rect("met1", ntap[0], RAIL + METAL_SPACE, ntap[1], height)

    # ------------------------------------------------------------------
    # Switch rows with their local inverters
    # ------------------------------------------------------------------

    for row, y in enumerate(rows):
        bit = row - 1
        child = switch(fingers(bit) if bit >= 0 else 1)
        u = outer - centre(columns(child)[-1])
        found = shifted(columns(child), u, y)
        top = shifted(pads(child, True), u, y)
        bottom = shifted(pads(child, False), u, y)
        nfet_y = y + gate_low - pads(nfet, True)[0][1]
        pfet_y = y + gate_low - pads(pfet, True)[0][1]
        source, drain = shifted(columns(nfet), nfet_u, nfet_y)
        p_drain, p_source = shifted(columns(pfet), pfet_u, pfet_y)
        n_pad = shifted(pads(nfet, True), nfet_u, nfet_y)[0]
        p_pad = shifted(pads(pfet, True), pfet_u, pfet_y)[0]
        middle = kit.snap((drain[2] + p_drain[0]) / 2)
        gate_y = y + gate_middle

        for sign, half in halves.items():
            if bit < 0 and sign < 0:
                continue
            half.place(child, u, y)

            # bit net on the even columns from the inside, sum net on the odd
            for n, column in enumerate(found):
                if n % 2:
                    half.contact(column, y - MCON_END, y + STRAP_HIGH)
                else:
                    half.contact(column, y - STRAP_HIGH, y + MCON_END)
            sums, bits = found[1::2], found[0::2]
            half.rect("met1", centre(sums[0]) - COLUMN / 2, y + STRAP_LOW, bus + VIA_PAD, y + STRAP_HIGH)
            half.stack(bus, y + strap, "met1", "met2")
            inner = 0 if bit >= 0 else track_x["spare"] - half_width - VIA_PAD
            half.rect("met1", inner, y - STRAP_HIGH, centre(bits[-1]) + COLUMN / 2, y - STRAP_LOW)

            # gate pads, top and bottom joined at the outer end
            half.rect("li", joiner[0], y - gate_high, joiner[1], y + gate_high)
            half.rect("li", top[0][0], y + gate_low, joiner[1], y + gate_high)
            reach = ntap[1] if bit < 0 else p_drain[2]
            half.rect("li", bottom[0][0], y - gate_high, reach, y - gate_low)
            if bit < 0:
                continue

            # local inverter, nfet source to the VSS column, pfet source to VDD
            half.place(nfet, nfet_u, nfet_y)
            half.place(pfet, pfet_u, pfet_y)
            half.rect("li", tap[0], source[1], source[2], source[3])
            half.rect("li", drain[0], y - gate_high, drain[2], drain[3])
            half.rect("li", p_source[0], p_source[1], ntap[1], p_source[3])
            half.rect("li", n_pad[0], y + gate_low, p_pad[2], y + gate_high)
            if sign > 0:
                # CODE in on met2, on_n out to the far driver on met3
                half.stack(middle, gate_y, "li", "met2")
                x0, x1 = half.x(middle - VIA_PAD), half.x(half_width)
                kit.rect(cell, "met2", x0, gate_y - WIRE / 2, x1, gate_y + WIRE / 2)
                label(f"CODE{bit}", "met2", x1 - PIN_LENGTH, gate_y - WIRE / 2, x1, gate_y + WIRE / 2)
                half.stack(middle, y - gate_middle, "li", "met3")
            else:
                half.stack(middle, gate_y, "li", "met3")

        if bit >= 0:
            left, right = halves[-1].x(middle), halves[1].x(middle)
            low = y - gate_middle
            kit.rect(cell, "met3", left - WIRE / 2, low - WIRE / 2, right, low + WIRE / 2)
            kit.rect(cell, "met3", left - WIRE / 2, low, left + WIRE / 2, gate_y)
            implant = shifted(boxes(child, "nsdm"), u, y)[0]
            full.rect("nsdm", -implant[2], implant[1], implant[2], implant[3])

    # ------------------------------------------------------------------
    # Tracks and sum buses to the bottom edge
    # ------------------------------------------------------------------

    ends = {f"bit{k}": rows[k + 1] - strap for k in range(BITS)}
    ends["spare"] = rows[0] - strap
    ends["IBIAS"] = sink_gate_y
    ends["cascode_gate"] = cascode_strap
    for net, x in track_x.items():
        if net.startswith("bit") or net == "spare":
            kit.via_stack(cell, x, ends[net], "met1", "met2")
        kit.rect(cell, "met2", x - WIRE / 2, 0, x + WIRE / 2, ends[net] + VIA_PAD)
        label(net, "met2", x - WIRE / 2, 0, x + WIRE / 2, PIN_LENGTH)
    for net, sign in (("sum_p", -1), ("sum_n", 1)):
        x = halves[sign].x(bus)
        kit.rect(cell, "met2", x - WIRE / 2, 0, x + WIRE / 2, cascode_strap + VIA_PAD)
        kit.via_stack(cell, x, cascode_strap, "met1", "met2")
        label(net, "met2", x - WIRE / 2, 0, x + WIRE / 2, PIN_LENGTH)

    # ------------------------------------------------------------------
    # Pull-up sink, pullup_gate left and source right to the VSS column
    # ------------------------------------------------------------------

    full.place(sink, 0, sink_y)
    sink_left, sink_right = shifted(columns(sink), 0, sink_y)
    full.contact(sink_left, sink_left[1], pullup_y + VIA_PAD)
    full.contact(sink_right, sink_right[1], sink_right[3])
    strap_y = (sink_right[1] + sink_right[3]) / 2
    full.rect("met1", centre(sink_right) - COLUMN / 2, strap_y - VIA_PAD, tap[1], strap_y + VIA_PAD)
    kit.via_stack(cell, track_x["IBIAS"], sink_gate_y, "li", "met2")

    # ------------------------------------------------------------------
    # Pull-up pair, diode left and source right, sources on the centre line
    # ------------------------------------------------------------------

    pair = pullup()
    pair_diffusion = diffusion(pair)
    source, drain = shifted(columns(pair), PULLUP_OFFSET, pullup_y)
    pad = shifted(pads(pair, True), PULLUP_OFFSET, pullup_y)[0]
    for sign, half in halves.items():
        half.place(pair, PULLUP_OFFSET, pullup_y)
        half.rect("li", 0, source[1], source[2], source[3])
        high = pad[3] + MCON_END - MCON / 2 if sign < 0 else pullup_y + VIA_PAD
        half.contact(drain, pullup_y - VIA_PAD, high)
        if sign < 0:
            half.rect("met1", centre(drain) - COLUMN / 2, pullup_y - VIA_PAD,
                      -centre(sink_left) + COLUMN / 2, pullup_y + VIA_PAD)
        else:
            track = abs(track_x["cascode_gate"] - half_width)
            half.rect("met1", track - VIA_PAD, pullup_y - VIA_PAD, centre(drain) + COLUMN / 2, pullup_y + VIA_PAD)
            half.stack(track, pullup_y, "met1", "met2")
    diode = halves[-1]
    diode.rect("li", -pad[2], pad[1], drain[2], pad[3])
    c = centre(drain)
    diode.rect("mcon", c - MCON / 2, pad[1], c + MCON / 2, pad[3])

    # N tap between the sources, VDD down from the top rail
    low, high = pullup_y + pair_diffusion[1], pullup_y + pair_diffusion[3]
    full.rect("tap", -TAP / 2, low, TAP / 2, high)
    full.rect("nsdm", -TAP / 2 - IMPLANT, low - IMPLANT, TAP / 2 + IMPLANT, high + IMPLANT)
    full.tap_contacts(-TAP / 2, low, TAP / 2, high)
    full.cuts("mcon", -TAP / 2, low, TAP / 2, high)
    full.rect("met1", -TAP / 2, low, TAP / 2, rail_low)
    well = shifted(boxes(pair, "nwell"), PULLUP_OFFSET, pullup_y)[0]
    full.rect("nwell", -well[2], min(well[1], low - WELL_OVERLAP), well[2], max(well[3], high + WELL_OVERLAP))

    # ------------------------------------------------------------------
    # Cascodes, drains up to INP and INN
    # ------------------------------------------------------------------

    cascode_columns = columns(cascode_cell)
    cascode_u = bus - (centre(cascode_columns[-1]) - centre(cascode_columns[1]))
    found = shifted(cascode_columns, cascode_u, cascode_y)
    sources, drain = found[0::2], found[1]
    via_y = kit.snap(drain[3] - VIA_PAD - MCON_END)
    for net, sign in (("INP", -1), ("INN", 1)):
        half = halves[sign]
        half.place(cascode_cell, cascode_u, cascode_y)
        low, high = cascode_strap - (STRAP_HIGH - STRAP_LOW) / 2, cascode_strap + (STRAP_HIGH - STRAP_LOW) / 2
        for column in sources:
            half.contact(column, low, column[3])
        half.rect("met1", centre(sources[0]) - COLUMN / 2, low, bus + VIA_PAD, high)
        half.contact(drain, high + METAL_SPACE, via_y + VIA_PAD)
        half.stack(centre(drain), via_y, "met1", "met2")
        x = half.x(centre(drain))
        kit.rect(cell, "met2", x - WIRE / 2, via_y, x + WIRE / 2, height)
        label(net, "met2", x - WIRE / 2, height - PIN_LENGTH, x + WIRE / 2, height)
    full.rect("li", -cascode_u - cascode_pad[-1][2], cascode_y + cascode_pad[0][1],
              cascode_u + cascode_pad[-1][2], cascode_y + cascode_pad[0][3])
    kit.via_stack(cell, track_x["cascode_gate"], cascode_strap, "li", "met2")

    return cell, pins


# ----------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------

if __name__ == "__main__":
    kit.write_block(*draw())
