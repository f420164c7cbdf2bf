# ----------------------------------------------------------------------
# layout/bias.py
# Reference mirror tree with power-down and clamp release
# ----------------------------------------------------------------------

import math
import sys

import gdstk

from layout import kit

CELL = "bias"
BARE = dict(guard=0, full_metal=0, viasrc=0, viadrn=0, viagate=0)

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# rails and taps
RAIL            = 1.2
RAIL_TAP        = (0.35, 0.85)     # tap strip inside each rail
TAP_WIDTH       = 0.5
TAP_MARGIN      = 0.5              # tap strip ends from the cell edge
TAP_SPACE       = 0.45             # tap column to diffusion
IMPLANT         = 0.125
WELL_INSET      = 0.3
LICON           = (0.17, 0.17, 0.12)   # size, spacing, end enclosure

# rows
ROW_GAP         = 0.6              # rail to diffusion
EDGE            = 1.0              # cell edge to the end tap columns
MIRROR_PITCH    = 3.0
REFERENCE_PITCH = 5.0
BAR_EXTRA       = 0.45             # gate bar below or above the gate pads
LOGIC_GAP       = 3.0              # mirror row end to the logic
LOGIC_SPACE     = 0.6              # between logic devices
LOGIC_STEP      = 0.1
IMPLANT_SPACE   = 0.38             # nsdm and psdm spacing

# channel
TRACK_PITCH     = 1.0
CHANNEL_EDGE    = 1.2
WIRE            = 0.3
PORT            = 0.6
RISER_CLEAR     = 0.6              # risers of two nets
LANDING         = 0.5              # via2 pads wide and low, clear of the next track
LANDING_CLEAR   = 0.85             # two landings on one track, met3 spacing between
RISER_MARGIN    = 0.4              # height over which risers count as side by side
GATE_REACH      = 0.6              # gate contact from the outer stripe
LINK            = 0.17             # li between stripes of two devices
LINK_SHIFT      = 0.2              # NOR link above, drain contact below the middle
STITCH          = 0.01
VIA_HALF        = 0.16

# channel tracks, top first
# Nets of the logic pfets sit above those that only nfets reach, so that
# risers from the two logic rows rarely share a height. PD and PDB swing
# against each other at every PD edge, so PGATE, the stiffest net, runs
# between them, and WAITING and RELEASE, which must not be lifted past
# VDD, lie clear of PDB and of PD respectively.
TRACKS = ["WAITING", "PD", "PGATE", "PDB", "RELEASE",
          "IBTIA", "IBDAC", "IBLIM", "IBCMP", "IREF"]
LEFT_PORTS  = ["IBTIA", "IBDAC", "IBLIM", "IBCMP"]
RIGHT_PORTS = ["IREF", "PD", "RELEASE"]

# ----------------------------------------------------------------------
# Matching rows
# ----------------------------------------------------------------------

# pfet diode D and mirrors T, A (DAC), L, C, dummies at the ends; every
# mirror has its centroid on the diode's
MIRROR_ROW = ".TALCTALCDDDDCLATCLAT."
MIRROR_NETS = {"T": "IBTIA", "A": "IBDAC", "L": "IBLIM", "C": "IBCMP"}

# reference diode R and sink S, dummies at the ends
REFERENCE_ROW = ".RSSR."

# logic devices: size, gate and drain (None on the rail), sources on the
# rails
# Each row is ordered so that no PDB riser runs beside one of PD, which
# swings against it, except the inverter's own gate.
LOGIC_NFETS = {
    "irefoff":       ("switch", "PD",      "IREF"),
    "tiaoff":        ("logic",  "PD",      "IBTIA"),
    "releasena":     ("logic",  "PD",      "RELEASE"),
    "releasenb":     ("logic",  "WAITING", "RELEASE"),
    "dacoff":        ("logic",  "WAITING", "IBDAC"),
    "limiteroff":    ("logic",  "WAITING", "IBLIM"),
    "comparatoroff": ("logic",  "WAITING", "IBCMP"),
    "pdinvn":        ("logic",  "PD",      "PDB"),
    "pdbload":       ("load",   "PDB",     None),
    "readyn":        ("ready",  "IBTIA",   "WAITING"),
}
LOGIC_PFETS = {
    "pdinvp":        ("inverter", "PD",      "PDB"),
    "gateoff":       ("gateoff",  "PDB",     "PGATE"),
    "readyp":        ("ready",    "PGATE",   "WAITING"),
}


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

def box(found):
    return (found[0][0], found[0][1], found[1][0], found[1][1])


def centre(b):
    return (b[0] + b[2]) / 2


def middle(b):
    return (b[1] + b[3]) / 2


class Device:
    """One kit transistor size, with its contact stripes and gate pad."""

    def __init__(self, kind, name, width, length):
        self.pfet = kind.startswith("pfet")
        self.cell = kit.device(kind, f"bias_{name}", w=width, l=length, nf=1,
                               topc=int(not self.pfet), botc=int(self.pfet), **BARE)
        self.diffusion = box(kit.shapes_of(self.cell, "diff")[0])
        low, high = self.diffusion[1], self.diffusion[3]
        found = [box(b) for b in kit.shapes_of(self.cell, "li")]
        self.stripes = sorted(b for b in found if b[1] < high and b[3] > low)
        self.pad = [b for b in found if not (b[1] < high and b[3] > low)][0]


class Placed:
    """A device placed in the cell, its source the stripe drawn on the left."""

    def __init__(self, cell, device, x, y, mirror=False):
        kit.place(cell, device.cell, x, y,
                  rotation=math.pi if mirror else 0, x_reflection=mirror)

        def moved(b):
            if mirror:
                return (x - b[2], y + b[1], x - b[0], y + b[3])
            return (x + b[0], y + b[1], x + b[2], y + b[3])

        self.source, self.drain = (moved(b) for b in device.stripes)
        self.pad = moved(device.pad)
        self.diffusion = moved(device.diffusion)


def devices(sizes):
    source_width = sizes["bias_source_width"] / sizes["bias_source_fingers"]
    reference_width = sizes["bias_reference_width"] / sizes["bias_reference_fingers"]
    return {
        "mirror":    Device("pfet_01v8", "mirror", source_width, sizes["bias_source_length"]),
        "reference": Device("nfet_01v8", "reference", reference_width,
                            sizes["bias_reference_length"]),
        "n_logic":   Device("nfet_01v8", "logic_nfet", sizes["bias_logic_nmos_width"],
                            sizes["bias_logic_length"]),
        "p_logic":   Device("pfet_01v8", "logic_pfet", sizes["bias_logic_pmos_width"],
                            sizes["bias_logic_length"]),
        "p_inverter": Device("pfet_01v8", "inverter_pfet", sizes["bias_inverter_width"],
                             sizes["bias_inverter_length"]),
        "p_keeper":  Device("pfet_01v8", "keeper_pfet", sizes["bias_keeper_width"],
                            sizes["bias_keeper_length"]),
        "n_switch":  Device("nfet_01v8", "switch_nfet", sizes["bias_switch_width"],
                            sizes["bias_switch_length"]),
        "p_gateoff": Device("pfet_01v8", "gateoff_pfet", sizes["bias_switch_width"],
                            sizes["bias_gateoff_length"]),
        "n_load":    Device("nfet_01v8", "load_nfet", sizes["bias_load_width"],
                            sizes["bias_load_length"]),
        "n_ready":   Device("nfet_01v8", "ready_nfet", sizes["bias_ready_nfet_width"],
                            sizes["tia_tail_length"]),
        "p_ready":   Device("pfet_01v8", "ready_pfet", sizes["bias_ready_pfet_width"],
                            sizes["bias_source_length"]),
    }


# ----------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------

def li(cell, x0, y0, x1, y1):
    kit.rect(cell, "li", x0, y0, x1, y1)


def bridge(cell, stripe, pad):
    """li from a stripe's end round to its gate pad."""
    if pad[1] > stripe[3]:
        li(cell, stripe[0], stripe[3] - STITCH, stripe[2], pad[3])
    else:
        li(cell, stripe[0], pad[1], stripe[2], stripe[1] + STITCH)
    li(cell, min(stripe[0], pad[0]), pad[1], max(stripe[2], pad[2]), pad[3])


def to_rail(cell, stripe, y):
    li(cell, stripe[0], min(stripe[1], y), stripe[2], max(stripe[3], y))


def implant(cell, device, layer, units, y):
    """One implant over a row, since those of neighbours stand too close."""
    x0, y0, x1, y1 = box(kit.shapes_of(device.cell, layer)[0])
    kit.rect(cell, layer, units[0].diffusion[0] - (device.diffusion[0] - x0), y + y0,
             units[-1].diffusion[2] + (x1 - device.diffusion[2]), y + y1)


def tap(cell, kind, x0, y0, x1, y1):
    """Tap strip under li and met1, p in the substrate or n in the well."""
    size, space, end = LICON
    kit.rect(cell, "tap", x0, y0, x1, y1)
    kit.rect(cell, "psdm" if kind == "p" else "nsdm",
             x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    li(cell, x0, y0, x1, y1)
    kit.rect(cell, "met1", x0, y0, x1, y1)
    along = x1 - x0 > y1 - y0
    length = (x1 - x0) if along else (y1 - y0)
    count = int((length - 2 * end + space) // (size + space))
    first = kit.snap((x0 if along else y0) + (length - count * size - (count - 1) * space) / 2)
    for i in range(count):
        start = kit.snap(first + i * (size + space))
        across = kit.snap(((y0 + y1) if along else (x0 + x1)) / 2)
        if along:
            kit.rect(cell, "licon", start, across - size / 2, start + size, across + size / 2)
        else:
            kit.rect(cell, "licon", across - size / 2, start, across + size / 2, start + size)
    kit.cuts(cell, "mcon", x0, y0, x1, y1)


class Channel:
    """met3 tracks between the rows, reached by met2 risers from li."""

    def __init__(self, cell, bottom):
        self.cell = cell
        self.y = {net: kit.snap(bottom + (len(TRACKS) - 1 - n) * TRACK_PITCH)
                  for n, net in enumerate(TRACKS)}
        self.risers = []

    def span(self, net, x, y):
        low, high = sorted((y, self.y[net]))
        return (net, kit.snap(x), low, high)

    def clashes(self, risers, others=None):
        """Pairs of risers too close, except those of one net on one line."""
        pairs = ([(a, b) for a in risers for b in self.risers] if others is None
                 else others)
        return [(a, b) for a, b in pairs
                if a[2] < b[3] + RISER_MARGIN and b[2] < a[3] + RISER_MARGIN
                and (abs(a[1] - b[1]) < RISER_CLEAR - kit.GRID / 2 if a[0] != b[0]
                     else 0 < abs(a[1] - b[1]) < LANDING_CLEAR)]

    def terminal(self, x, y, net):
        kit.via_stack(self.cell, x, y, "li", "met2")
        self.risers.append(self.span(net, x, y))

    def draw(self, width):
        clashes = self.clashes(None, [(a, b) for i, a in enumerate(self.risers)
                                      for b in self.risers[i + 1:]])
        if clashes:
            raise ValueError(f"risers too close: {clashes}")
        for net, x, low, high in self.risers:
            kit.rect(self.cell, "met2", x - WIRE / 2, low, x + WIRE / 2, high)
            kit.via_stack(self.cell, x, self.y[net], "met2", "met3", width=LANDING)
        for net, y in self.y.items():
            xs = [x for found, x, _, _ in self.risers if found == net]
            if net in LEFT_PORTS:
                xs.append(0)
            if net in RIGHT_PORTS:
                xs.append(width)
            kit.rect(self.cell, "met3", max(0, min(xs) - WIRE / 2), y - WIRE / 2,
                     min(width, max(xs) + WIRE / 2), y + WIRE / 2)


def gate(channel, cell, unit, net, side=-1):
    """Gate pad out past the source, or the drain, to a riser."""
    if side < 0:
        x = centre(unit.source) - GATE_REACH
    else:
        x = centre(unit.drain) + GATE_REACH
    pad = unit.pad
    li(cell, min(x, pad[0]), pad[1], max(x, pad[2]), pad[3])
    channel.terminal(x, middle(pad), net)


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

def draw():
    sizes = kit.sizes()
    if sizes["bias_source_fingers"] != 4 or sizes["bias_reference_fingers"] != 2:
        raise ValueError("the bias layout draws 4 mirror fingers and 2 reference fingers")
    kinds = devices(sizes)
    mirror, reference = kinds["mirror"], kinds["reference"]
    cell = gdstk.Cell(CELL)

    # ------------------------------------------------------------------
    # Heights
    # ------------------------------------------------------------------

    n_base = RAIL + ROW_GAP
    reference_y = n_base - reference.diffusion[1]
    reference_top = reference_y + reference.pad[3] + BAR_EXTRA
    channel_bottom = reference_top + CHANNEL_EDGE
    channel = Channel(cell, channel_bottom)
    channel_top = channel_bottom + (len(TRACKS) - 1) * TRACK_PITCH
    mirror_y = channel_top + CHANNEL_EDGE - (mirror.pad[1] - BAR_EXTRA)
    p_top = mirror_y + mirror.diffusion[3]
    rail_low = p_top + ROW_GAP
    height = kit.snap(rail_low + RAIL)

    # ------------------------------------------------------------------
    # Mirror row, diode in the middle
    # ------------------------------------------------------------------

    half_row = mirror.diffusion[2]
    mirror_x = EDGE + TAP_WIDTH + TAP_SPACE + half_row + (len(MIRROR_ROW) - 1) / 2 * MIRROR_PITCH
    units = []
    for i, letter in enumerate(MIRROR_ROW):
        x = mirror_x + (i - (len(MIRROR_ROW) - 1) / 2) * MIRROR_PITCH
        unit = Placed(cell, mirror, x, mirror_y)
        units.append((letter, unit))
        to_rail(cell, unit.source, rail_low + RAIL_TAP[0])
        if letter == ".":
            to_rail(cell, unit.drain, rail_low + RAIL_TAP[0])
            bridge(cell, unit.source, unit.pad)
            bridge(cell, unit.drain, unit.pad)
        elif letter == "D":
            bridge(cell, unit.drain, unit.pad)
        else:
            channel.terminal(centre(unit.drain), middle(unit.drain), MIRROR_NETS[letter])
    active = [unit for letter, unit in units if letter != "."]
    bar_low = mirror_y + mirror.pad[1] - BAR_EXTRA
    li(cell, active[0].pad[0], bar_low, active[-1].pad[2], mirror_y + mirror.pad[3])
    channel.terminal(mirror_x, bar_low + VIA_HALF, "PGATE")
    mirror_left = units[0][1].diffusion[0]
    implant(cell, mirror, "psdm", [unit for _, unit in units], mirror_y)
    mirror_right = units[-1][1].diffusion[2]

    # ------------------------------------------------------------------
    # Reference row, sinks in the middle facing each other
    # ------------------------------------------------------------------

    count = len(REFERENCE_ROW)
    placed = []
    for i, letter in enumerate(REFERENCE_ROW):
        offset = (i - (count - 1) / 2) * REFERENCE_PITCH
        unit = Placed(cell, reference, mirror_x + offset, reference_y, mirror=offset > 0)
        placed.append((letter, unit))
        to_rail(cell, unit.source, RAIL_TAP[1])
        if letter == ".":
            to_rail(cell, unit.drain, RAIL_TAP[1])
            bridge(cell, unit.source, unit.pad)
            bridge(cell, unit.drain, unit.pad)
        elif letter == "R":
            bridge(cell, unit.drain, unit.pad)
    active = [unit for letter, unit in placed if letter != "."]
    bar_high = reference_y + reference.pad[3] + BAR_EXTRA
    li(cell, active[0].pad[0], reference_y + reference.pad[1], active[-1].pad[2], bar_high)
    first_diode = [unit for letter, unit in placed if letter == "R"][0]
    channel.terminal(centre(first_diode.pad), bar_high - VIA_HALF, "IREF")
    sinks = [unit for letter, unit in placed if letter == "S"]
    join = middle(sinks[0].drain)
    li(cell, sinks[0].drain[0], join - LINK, sinks[1].drain[2], join + LINK)
    channel.terminal(mirror_x, join, "PGATE")
    reference_left = placed[0][1].diffusion[0]
    reference_right = placed[-1][1].diffusion[2]
    implant(cell, reference, "nsdm", [unit for _, unit in placed], reference_y)

    # ------------------------------------------------------------------
    # Power-down and release logic, nfets first
    # ------------------------------------------------------------------

    rows = {False: {"logic": kinds["n_logic"], "switch": kinds["n_switch"],
                    "ready": kinds["n_ready"], "load": kinds["n_load"]},
            True:  {"logic": kinds["p_logic"], "gateoff": kinds["p_gateoff"],
                    "ready": kinds["p_ready"], "inverter": kinds["p_inverter"]}}

    def level(device):
        if device.pfet:
            return p_top - device.diffusion[3], rail_low + RAIL_TAP[0]
        return n_base - device.diffusion[1], RAIL_TAP[1]

    def gate_x(device, x):
        return x + centre(device.stripes[0]) - GATE_REACH

    # Neighbours of unequal width have implants of unequal height, which
    # are joined over their common height where they stand too close.
    implants = {False: None, True: None}

    def join_implant(device, x, y):
        layer = "psdm" if device.pfet else "nsdm"
        x0, y0, x1, y1 = box(kit.shapes_of(device.cell, layer)[0])
        here = (x + x0, y + y0, x + x1, y + y1)
        last = implants[device.pfet]
        if last and here[0] - last[2] < IMPLANT_SPACE:
            kit.rect(cell, layer, last[2] - IMPLANT, max(last[1], here[1]),
                     here[0] + IMPLANT, min(last[3], here[3]))
        implants[device.pfet] = here

    def logic(device, x, gate_net, drain_net):
        """The device at the first x where its risers clear those drawn
        already, its drain on the rail when drain_net is None. Returns
        the x where the next one may start."""
        y, rail = level(device)
        x += device.diffusion[0] - (gate_x(device, 0) - VIA_HALF)

        def risers(x):
            spans = [channel.span(gate_net, gate_x(device, x), y + middle(device.pad))]
            if drain_net:
                spans.append(channel.span(drain_net, x + centre(device.stripes[1]),
                                          y + middle(device.stripes[1])))
            return spans

        while channel.clashes(risers(x)):
            x += LOGIC_STEP
        unit = Placed(cell, device, x, y)
        join_implant(device, x, y)
        to_rail(cell, unit.source, rail)
        gate(channel, cell, unit, gate_net)
        if drain_net:
            channel.terminal(centre(unit.drain), middle(unit.drain), drain_net)
        else:
            to_rail(cell, unit.drain, rail)
        return x + device.diffusion[2] + LOGIC_SPACE

    logic_left = mirror_right + TAP_SPACE + TAP_WIDTH + LOGIC_GAP
    n_next = logic_left
    for size, gate_net, drain_net in LOGIC_NFETS.values():
        n_next = logic(rows[False][size], n_next, gate_net, drain_net)
    p_next = logic_left
    for size, gate_net, drain_net in LOGIC_PFETS.values():
        p_next = logic(rows[True][size], p_next, gate_net, drain_net)

    # NOR pull-up pair, pa drain to pb source in li
    device = kinds["p_logic"]
    pitch = device.diffusion[2] - device.diffusion[0] + LOGIC_SPACE
    y, rail = level(device)
    x = p_next + device.diffusion[0] - (gate_x(device, 0) - VIA_HALF)
    drain_x = pitch + centre(device.stripes[1])
    while channel.clashes([
            channel.span("PD", gate_x(device, x), y + middle(device.pad)),
            channel.span("WAITING", x + drain_x + GATE_REACH, y + middle(device.pad)),
            channel.span("RELEASE", x + drain_x, y + middle(device.stripes[1]) - LINK_SHIFT)]):
        x += LOGIC_STEP
    first = Placed(cell, device, x, y)
    second = Placed(cell, device, x + pitch, y)
    implant(cell, device, "psdm", [first, second], y)
    to_rail(cell, first.source, rail)
    gate(channel, cell, first, "PD")
    gate(channel, cell, second, "WAITING", side=1)
    link = middle(first.drain) + LINK_SHIFT
    li(cell, first.drain[0], link - LINK / 2, second.source[2], link + LINK / 2)
    channel.terminal(centre(second.drain), middle(second.drain) - LINK_SHIFT, "RELEASE")
    p_next = x + drain_x + GATE_REACH + VIA_HALF

    # WAITING keeper, limiter drain to switch source in li, limiter gate
    # straight down to the VSS rail in met2
    limiter, device = kinds["p_keeper"], kinds["p_logic"]
    limiter_y, rail = level(limiter)
    y, _ = level(device)
    x = p_next + LOGIC_SPACE - limiter.stripes[0][0]
    pitch = limiter.diffusion[2] - device.diffusion[0] + LOGIC_SPACE
    drain_x = pitch + centre(device.stripes[1])
    ground_x = centre(limiter.pad)
    while channel.clashes([
            ("VSS", kit.snap(x + ground_x), RAIL / 2, limiter_y + middle(limiter.pad)),
            channel.span("RELEASE", x + drain_x + GATE_REACH, y + middle(device.pad)),
            channel.span("WAITING", x + drain_x, y + middle(device.stripes[1]) - LINK_SHIFT)]):
        x += LOGIC_STEP
    first = Placed(cell, limiter, x, limiter_y)
    second = Placed(cell, device, x + pitch, y)
    implant(cell, device, "psdm", [first, second], y)
    to_rail(cell, first.source, rail)
    ground_y = middle(first.pad)
    kit.via_stack(cell, x + ground_x, ground_y, "li", "met2")
    kit.rect(cell, "met2", x + ground_x - WIRE / 2, RAIL / 2, x + ground_x + WIRE / 2, ground_y)
    kit.via_stack(cell, x + ground_x, RAIL / 2, "met1", "met2")
    gate(channel, cell, second, "RELEASE", side=1)
    link = middle(first.drain)
    li(cell, first.drain[0], link - LINK / 2, second.source[2], link + LINK / 2)
    channel.terminal(centre(second.drain), middle(second.drain) - LINK_SHIFT, "WAITING")
    p_next = x + drain_x + GATE_REACH + VIA_HALF

    width = kit.snap(max(n_next, p_next) + LOGIC_GAP)

    # ------------------------------------------------------------------
    # Rails, taps and well
    # ------------------------------------------------------------------

    kit.rect(cell, "met1", 0, 0, width, RAIL)
    kit.rect(cell, "met1", 0, rail_low, width, height)
    tap(cell, "p", TAP_MARGIN, RAIL_TAP[0], width - TAP_MARGIN, RAIL_TAP[1])
    tap(cell, "n", TAP_MARGIN, rail_low + RAIL_TAP[0], width - TAP_MARGIN,
        rail_low + RAIL_TAP[1])

    # tap columns at both ends of each matching row
    n_low = mirror_y + mirror.diffusion[1]
    for x0 in (mirror_left - TAP_SPACE - TAP_WIDTH, mirror_right + TAP_SPACE):
        tap(cell, "n", x0, n_low, x0 + TAP_WIDTH, rail_low + RAIL_TAP[0])
    r_high = reference_y + reference.diffusion[3]
    for x0 in (reference_left - TAP_SPACE - TAP_WIDTH, reference_right + TAP_SPACE):
        tap(cell, "p", x0, RAIL_TAP[1], x0 + TAP_WIDTH, r_high)

    pfets = {device.cell.name for device in kinds.values() if device.pfet}
    well_low = min(r.bounding_box()[0][1] for r in cell.references if r.cell.name in pfets)
    kit.rect(cell, "nwell", WELL_INSET, well_low, width - WELL_INSET, height)

    # ------------------------------------------------------------------
    # Channel and ports
    # ------------------------------------------------------------------

    channel.draw(width)
    for net in LEFT_PORTS:
        y = channel.y[net]
        kit.pin(cell, net, "met3", 0, y - WIRE / 2, PORT, y + WIRE / 2)
    for net in RIGHT_PORTS:
        y = channel.y[net]
        kit.pin(cell, net, "met3", width - PORT, y - WIRE / 2, width, y + WIRE / 2)
    kit.pin(cell, "VSS", "met1", 0, 0, width, RAIL)
    kit.pin(cell, "VDD", "met1", 0, rail_low, width, height)

    # mirror gate named for the power-down benches, without a pin
    number, text, _ = kit.LABELS["met3"]
    cell.add(gdstk.Label("PGATE", (kit.snap(mirror_x), channel.y["PGATE"]),
                         layer=number, texttype=text))
    return cell


if __name__ == "__main__":
    sys.exit(kit.draw_command(draw, "draw the bias block", "build/gds/bias.gds"))
