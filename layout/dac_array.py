# ----------------------------------------------------------------------
# layout/dac_array.py
# DAC unit array with reference, replica and dummy ring
# ----------------------------------------------------------------------


import gdstk

from layout import kit

CELL        = "dac_array"
UNIT        = "dac_array_unit"

# pitches and clearances
ROW_PITCH   = 1.8
TAP_WIDTH   = 0.5
TAP_SPACE   = 0.27
TRACK_PITCH = 1.6
TRACK_WIDTH = 0.32
BUS_PITCH   = 0.7
RAIL_HEIGHT = 0.8
ROW_CLEAR   = 0.8
TOP_CLEAR   = 0.6
PIN_LENGTH  = 1.0
STRAP_DROP  = 0.32
GATE_LAP    = 0.2

# tap contacts, size, spacing and end enclosure
LICON       = (0.17, 0.17, 0.12)

# ----------------------------------------------------------------------
# Assignment
# ----------------------------------------------------------------------

# One letter a unit. Each letter of QUARTER stands for four units mirrored
# about both centre lines, outer column then inner column, from the array
# edge toward the middle. CENTRE holds the two middle rows, lower row first.
QUARTER = [
    "6R", "R6", "54",
    "6R", "R6", "45",
    "6R", "R6", "53",
    "6R", "R6", "35",
    "6R", "R6", "54",
    "6R", "R6", "45",
    "6R", "R6", "5.",
    "6R", "R6", "25",
]
CENTRE = ["10CN", "P.S1"]
DUMMY  = "."

# drain and gate net of each letter
GROUPS = {
    "0": ("bit0",         "IBIAS"),
    "1": ("bit1",         "IBIAS"),
    "2": ("bit2",         "IBIAS"),
    "3": ("bit3",         "IBIAS"),
    "4": ("bit4",         "IBIAS"),
    "5": ("bit5",         "IBIAS"),
    "6": ("bit6",         "IBIAS"),
    "S": ("spare",        "IBIAS"),
    "P": ("sum_p",        "IBIAS"),
    "N": ("sum_n",        "IBIAS"),
    "R": ("IBIAS",        "IBIAS"),
    "C": ("cascode_gate", "cascode_gate"),
}

# met2 track of each net within a column, counted from the source end
SLOTS = {
    "IBIAS":        0,
    "bit6":         1,
    "bit5":         2,
    "bit4":         3,
    "bit3":         4,
    "bit2":         5,
    "cascode_gate": 5,
    "bit1":         6,
    "bit0":         6,
    "spare":        6,
    "sum_p":        7,
    "sum_n":        7,
}
SLOT_COUNT = 8


def assignment():
    """Letter of each unit, bottom row first, dummy ring included."""
    half = [pair[0] + pair[1] + pair[1] + pair[0] for pair in QUARTER]
    active = half + CENTRE + half[::-1]
    width = len(active[0]) + 2
    ring = DUMMY * width
    return [ring] + [DUMMY + row + DUMMY for row in active] + [ring]


def check_counts(grid, sizes):
    wanted = {str(k): 2 ** k for k in range(7)}
    wanted.update({"S": 1, "P": 1, "N": 1, "C": 1,
                   "R": round(sizes["dac_reference_units"])})
    drawn = {letter: "".join(grid).count(letter) for letter in wanted}
    if drawn != wanted:
        raise RuntimeError(f"unit map holds {drawn}, sizes ask for {wanted}")


def character_map(grid):
    return "\n".join(" ".join(row) for row in reversed(grid))


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def bounds(boxes):
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def kit_cut(cut):
    _, _, size, space, below, above = kit.CUTS[cut]
    return size, space, max(below, above)


# kit.cuts leaves the first cut off the grid when the box centre is off it, and
# the snapped cuts then break size and spacing, so long strips use this instead.
def cut_column(cell, layer, x0, y0, x1, y1, size, space, end):
    """Cuts up the middle of a strip, the first one on the grid."""
    count = int((y1 - y0 - 2 * end + space) // (size + space))
    bottom = kit.snap((y0 + y1) / 2 - (count * size + (count - 1) * space) / 2)
    x = kit.snap((x0 + x1 - size) / 2)
    for i in range(count):
        y = bottom + i * (size + space)
        kit.rect(cell, layer, x, y, x + size, y + size)


def tap_strip(cell, x0, y0, x1, y1, implant):
    kit.rect(cell, "tap", x0, y0, x1, y1)
    kit.rect(cell, "psdm", x0 - implant, y0 - implant, x1 + implant, y1 + implant)
    kit.rect(cell, "li", x0, y0, x1, y1)
    cut_column(cell, "licon", x0, y0, x1, y1, *LICON)
    cut_column(cell, "mcon", x0, y0, x1, y1, *kit_cut("mcon"))


def draw():
    sizes = kit.sizes()
    unit = kit.device("nfet_01v8", UNIT,
                      w=f"{sizes['dac_unit_width']:g}",
                      l=f"{sizes['dac_unit_length']:g}",
                      nf=1, guard=0, topc=1, botc=0)
    grid = assignment()
    check_counts(grid, sizes)
    rows, columns = len(grid), len(grid[0])

    # unit geometry
    diff = bounds(kit.shapes_of(unit, "diff"))
    nsdm = bounds(kit.shapes_of(unit, "nsdm"))
    metal = kit.shapes_of(unit, "met1")
    gate = max(metal, key=lambda b: b[1][0] - b[0][0])
    pad = next(b for b in metal if b[0][0] > 0 and b is not gate)
    reach = diff[2]
    pad_in, pad_out = pad[0][0], pad[1][0]
    pad_y0, pad_y1 = pad[0][1], pad[1][1]
    gate_end, gate_y0, gate_y1 = gate[1][0], gate[0][1], gate[1][1]
    gate_mid = (gate_y0 + gate_y1) / 2
    strap_y1 = pad_y0
    strap_y0 = pad_y0 - STRAP_DROP
    strap_mid = (strap_y0 + strap_y1) / 2
    implant = TAP_SPACE - (nsdm[2] - diff[2])
    half_track = TRACK_WIDTH / 2

    # columns and rows
    pitch = 2 * reach + 2 * TAP_SPACE + TAP_WIDTH
    tap_left = [implant + j * pitch for j in range(columns + 1)]
    tap_mid = [x + TAP_WIDTH / 2 for x in tap_left]
    centre_x = [x + TAP_WIDTH + TAP_SPACE + reach for x in tap_left[:-1]]
    middle = tap_mid[columns // 2]
    width = tap_left[-1] + TAP_WIDTH + implant
    row_y = [RAIL_HEIGHT + ROW_CLEAR + i * ROW_PITCH for i in range(rows)]
    array_top = row_y[-1] + TOP_CLEAR

    cell = gdstk.Cell(CELL)
    pins = {}

    # units
    for y in row_y:
        for x in centre_x:
            kit.place(cell, unit, x, y)

    # taps and VSS rails
    for j in range(columns + 1):
        tap_strip(cell, tap_left[j], implant, tap_left[j] + TAP_WIDTH, array_top, implant)
        kit.rect(cell, "met1", tap_left[j], 0, tap_left[j] + TAP_WIDTH, array_top)
    kit.rect(cell, "met1", 0, 0, width, RAIL_HEIGHT)
    kit.rect(cell, "met2", 0, 0, width, RAIL_HEIGHT)
    kit.cuts(cell, "via", 0, 0, width, RAIL_HEIGHT)

    # tracks needed in each column
    track_foot = {}
    for i, row in enumerate(grid):
        for j, letter in enumerate(row):
            if letter == DUMMY:
                continue
            drain, gate_net = GROUPS[letter]
            for net, foot in ((drain, strap_y0), (gate_net, gate_mid - half_track)):
                foot += row_y[i]
                track_foot[(j, net)] = min(track_foot.get((j, net), foot), foot)
    slot_x, taken = {}, {}
    for (j, net) in track_foot:
        if taken.setdefault((j, SLOTS[net]), net) != net:
            raise RuntimeError(f"column {j} has two nets on slot {SLOTS[net]}")
        outward = 1 if centre_x[j] > middle else -1
        offset = (SLOTS[net] - (SLOT_COUNT - 1) / 2) * TRACK_PITCH
        slot_x[(j, net)] = centre_x[j] + outward * offset

    # unit wiring
    for i, row in enumerate(grid):
        y = row_y[i]
        for j, letter in enumerate(row):
            x = centre_x[j]
            outward = 1 if x > middle else -1
            source_rail = tap_mid[j] if outward > 0 else tap_mid[j + 1]
            drain_rail = tap_mid[j + 1] if outward > 0 else tap_mid[j]
            if letter == DUMMY:
                kit.rect(cell, "met1", x - outward * (gate_end - GATE_LAP), y + pad_y0,
                         source_rail, y + gate_y1)
                kit.rect(cell, "met1", x + outward * pad_in, y + pad_y0,
                         drain_rail, y + pad_y1)
                continue
            drain, gate_net = GROUPS[letter]
            kit.rect(cell, "met1", x - outward * pad_in, y + pad_y0,
                     source_rail, y + pad_y1)
            track = slot_x[(j, drain)]
            kit.rect(cell, "met1", x + outward * pad_in, y + strap_y0,
                     x + outward * pad_out, y + pad_y1)
            kit.rect(cell, "met1", track - outward * half_track, y + strap_y0,
                     x + outward * pad_out, y + strap_y1)
            kit.via_stack(cell, track, y + strap_mid, "met1", "met2")
            kit.via_stack(cell, slot_x[(j, gate_net)], y + gate_mid, "met1", "met2")

    # header buses
    nets = sorted({net for (_, net) in slot_x}, key=lambda n: (SLOTS[n], n))
    shared = [n for n in nets if sum(1 for (_, m) in slot_x if m == n) > 1]
    bus_y = {net: array_top + TOP_CLEAR + k * BUS_PITCH for k, net in enumerate(shared)}
    top = array_top + TOP_CLEAR + len(shared) * BUS_PITCH + PIN_LENGTH
    for net, y in bus_y.items():
        xs = [x for (_, n), x in slot_x.items() if n == net]
        kit.rect(cell, "met1", min(xs) - half_track, y - half_track,
                 max(xs) + half_track, y + half_track)
        for x in xs:
            kit.via_stack(cell, x, y, "met1", "met2")

    # tracks and top pins
    for (j, net), x in sorted(slot_x.items(), key=lambda item: item[1]):
        kit.rect(cell, "met2", x - half_track, track_foot[(j, net)], x + half_track, top)
        box = (x - half_track, top - PIN_LENGTH, x + half_track, top)
        kit.pin(cell, net, "met2", *box)
        pins.setdefault(net, []).append(("met2", box))

    # VSS spine
    half_rail = TAP_WIDTH / 2
    kit.rect(cell, "met2", middle - half_rail, 0, middle + half_rail, top)
    cut_column(cell, "via", middle - half_rail, RAIL_HEIGHT, middle + half_rail, array_top,
               *kit_cut("via"))
    box = (middle - half_rail, top - PIN_LENGTH, middle + half_rail, top)
    kit.pin(cell, "VSS", "met2", *box)
    pins["VSS"] = [("met2", box), ("met2", (0, 0, width, RAIL_HEIGHT))]

    return cell, pins


if __name__ == "__main__":
    print(character_map(assignment()))
    kit.write_block(*draw())
