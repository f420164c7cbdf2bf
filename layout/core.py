# ----------------------------------------------------------------------
# layout/core.py
# Drawn core: TIA over the offset DAC
# ----------------------------------------------------------------------

import sys

import gdstk

from layout import dac_array, dac_switches, kit, tia

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

TRACK_PITCH   = 1.0     # met3 tracks of the channel over the array
CHANNEL_EDGE  = 1.0     # array top and switch bottom to the nearest track
CODE_REACH    = 1.2     # CODE pins past the switch column's edge
INPUT_JOG     = 1.0     # switch column top to the INP and INN jogs
BIAS_TRACK    = 2.0     # switch column top to the IBTIA track
TIA_GAP       = 3.0     # switch column top to the TIA
SUPPLY_WIDTH  = 1.0     # VDD and VSS straps around the TIA
VDD_STRAP_X   = 6.0     # VDD strap right of the TIA
VSS_STRAP_X   = 15.0    # VSS strap from the left, clear of the array pins
WIRE          = 0.3
PORT          = 0.6     # square of metal under a port label

# channel tracks, bottom first
# VSS must stay the lowest track, because its array pin sits between the
# switch column's bit pins and its riser must end below their tracks.
CHANNEL = ["VSS", "IBIAS", "sum_p", "bit1", "bit2", "bit3", "bit4", "bit5",
           "bit6", "bit0", "cascode_gate", "spare", "sum_n"]


def centre_x(box):
    return (box[0] + box[2]) / 2


def moved(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def pins_at(pins, dx, dy):
    return {net: [(layer, moved(box, dx, dy)) for layer, box in shapes]
            for net, shapes in pins.items()}


def riser(cell, x, y0, y1):
    kit.rect(cell, "met2", x - WIRE / 2, y0, x + WIRE / 2, y1)


def track(cell, x0, x1, y):
    kit.rect(cell, "met3", min(x0, x1) - WIRE / 2, y - WIRE / 2,
             max(x0, x1) + WIRE / 2, y + WIRE / 2)


def unlabelled(block):
    """A block's cell and pins without its own labels.

    Blocks label their pins for LVS on their own. In the core two of those
    names (IBIAS of the TIA and of the array) are different nets, so only
    the core's ports keep labels.
    """
    cell, pins = block.draw()
    cell.remove(*cell.labels)
    return cell, pins


# ----------------------------------------------------------------------
# DAC
# ----------------------------------------------------------------------

def outer_pin(shapes, span):
    """The array pin of a net farthest from the switch column's span.

    Array pins outside the span keep their risers clear of the switch
    column's, whatever the order of the tracks.
    """
    boxes = [box for layer, box in shapes if layer == "met2"]
    return max(boxes, key=lambda box: min(abs(centre_x(box) - span[0]),
                                          abs(centre_x(box) - span[1]))
               if not span[0] <= centre_x(box) <= span[1] else -1)


def draw_dac(cell):
    """Array, switch column above it and the channel between them.

    Returns the switch column's pins and the IBIAS track, in core
    coordinates.
    """
    array, array_pins = unlabelled(dac_array)
    switches, switch_pins = unlabelled(dac_switches)
    (_, _), (array_width, array_top) = array.bounding_box()
    (_, _), (switch_width, switch_height) = switches.bounding_box()

    channel_bottom = array_top + CHANNEL_EDGE
    switch_x = (array_width - switch_width) / 2
    switch_y = channel_bottom + (len(CHANNEL) - 1) * TRACK_PITCH + CHANNEL_EDGE
    kit.place(cell, array, 0, 0)
    kit.place(cell, switches, switch_x, switch_y)
    upper = pins_at(switch_pins, switch_x, switch_y)
    span = (switch_x - WIRE, switch_x + switch_width + WIRE)

    tracks = {}
    for index, net in enumerate(CHANNEL):
        y = channel_bottom + index * TRACK_PITCH
        tracks[net] = y
        if net == "VSS":
            lower = [box for layer, box in array_pins["VSS"]
                     if layer == "met2" and span[0] <= centre_x(box) <= span[1]][0]
        else:
            lower = outer_pin(array_pins[net], span)
        x_lower = centre_x(lower)
        riser(cell, x_lower, lower[1], y)
        kit.via_stack(cell, x_lower, y, "met2", "met3")
        target = min((box for layer, box in upper[net] if layer == "met2"),
                     key=lambda box: box[1])
        x_upper = centre_x(target)
        track(cell, x_lower, x_upper, y)
        kit.via_stack(cell, x_upper, y, "met2", "met3")
        riser(cell, x_upper, y, target[3])

    # array gates out to the left edge
    x_ibias = centre_x(outer_pin(array_pins["IBIAS"], span))
    track(cell, WIRE / 2, x_ibias, tracks["IBIAS"])

    # CODE pins out to the right edge
    for bit in range(7):
        x0, y0, x1, y1 = upper[f"CODE{bit}"][0][1]
        kit.rect(cell, "met2", x0, y0, x1 + CODE_REACH, y1)
        kit.via_stack(cell, x1 + CODE_REACH - 0.2, (y0 + y1) / 2, "met2", "met3")
        track(cell, x1 + CODE_REACH - 0.2, array_width - WIRE / 2, (y0 + y1) / 2)
    return upper, array_width, switch_y + switch_height, tracks


# ----------------------------------------------------------------------
# TIA
# ----------------------------------------------------------------------

def draw_tia(cell, upper, width, switch_top, tracks):
    """TIA centred over the switch column, with its inputs, bias and supplies.

    Returns the TIA's pins in core coordinates.
    """
    amplifier, amplifier_pins = unlabelled(tia)
    (_, _), (tia_width, tia_height) = amplifier.bounding_box()
    x_tia = (width - tia_width) / 2
    y_tia = switch_top + TIA_GAP
    kit.place(cell, amplifier, x_tia, y_tia)
    pins = pins_at(amplifier_pins, x_tia, y_tia)

    # inputs, switch column to TIA on met2
    jog = switch_top + INPUT_JOG
    for net in ("INP", "INN"):
        below = upper[net][0][1]
        above = pins[net][0][1]
        x_below, x_above = centre_x(below), centre_x(above)
        riser(cell, x_below, below[1], jog + WIRE / 2)
        kit.rect(cell, "met2", min(x_below, x_above) - WIRE / 2, jog - WIRE / 2,
                 max(x_below, x_above) + WIRE / 2, jog + WIRE / 2)
        riser(cell, x_above, jog - WIRE / 2, above[3])

    # feedback ends out to the sides on the jog's level
    for net, edge in (("FBP", WIRE / 2), ("FBN", width - WIRE / 2)):
        end = pins[net][0][1]
        riser(cell, centre_x(end), jog, end[3])
        kit.via_stack(cell, centre_x(end), jog, "met2", "met3")
        track(cell, centre_x(end), edge, jog)

    # tail bias out to the left edge
    bias = pins["IBIAS"][0][1]
    level = switch_top + BIAS_TRACK
    riser(cell, centre_x(bias), level, bias[3])
    kit.via_stack(cell, centre_x(bias), level, "met2", "met3")
    track(cell, centre_x(bias), WIRE / 2, level)

    # VDD, switch column top rail up the right side to the TIA's top rail
    rail = upper["VDD"][0][1]
    top_rail = pins["VDD"][0][1]
    x_vdd = x_tia + tia_width + VDD_STRAP_X
    kit.rect(cell, "met1", rail[2], rail[1], x_vdd + SUPPLY_WIDTH / 2, rail[3])
    kit.rect(cell, "met1", top_rail[2], top_rail[1], x_vdd + SUPPLY_WIDTH / 2, top_rail[3])
    for y in ((rail[1] + rail[3]) / 2, (top_rail[1] + top_rail[3]) / 2):
        kit.via_stack(cell, x_vdd, y, "met1", "met2", width=SUPPLY_WIDTH)
    kit.rect(cell, "met2", x_vdd - SUPPLY_WIDTH / 2, (rail[1] + rail[3]) / 2,
             x_vdd + SUPPLY_WIDTH / 2, (top_rail[1] + top_rail[3]) / 2)

    # VSS, TIA's bottom rail down the left side to the channel's VSS track
    low_rail = pins["VSS"][0][1]
    x_vss = VSS_STRAP_X
    kit.rect(cell, "met1", x_vss - SUPPLY_WIDTH / 2, low_rail[1], low_rail[0], low_rail[3])
    kit.via_stack(cell, x_vss, (low_rail[1] + low_rail[3]) / 2, "met1", "met2",
                  width=SUPPLY_WIDTH)
    kit.rect(cell, "met2", x_vss - SUPPLY_WIDTH / 2, tracks["VSS"],
             x_vss + SUPPLY_WIDTH / 2, (low_rail[1] + low_rail[3]) / 2)
    kit.via_stack(cell, x_vss, tracks["VSS"], "met2", "met3", width=SUPPLY_WIDTH)
    track(cell, x_vss, width / 2, tracks["VSS"])
    return pins, jog, level


# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

def port(cell, name, layer, x, y):
    kit.pin(cell, name, layer, x - PORT / 2, y - PORT / 2, x + PORT / 2, y + PORT / 2)


def edge_port(cell, name, x, y):
    """A port label on the end of a met3 track at the cell's edge."""
    kit.pin(cell, name, "met3", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)


def draw():
    cell = gdstk.Cell("core")
    upper, width, switch_top, tracks = draw_dac(cell)
    pins, jog, level = draw_tia(cell, upper, width, switch_top, tracks)

    # inputs on their jogs, outputs on the TIA's top edge
    for net in ("INP", "INN"):
        x = centre_x(pins[net][0][1])
        kit.pin(cell, net, "met2", x - WIRE / 2, jog + WIRE / 2, x + WIRE / 2, jog + 1.0)
    for net in ("TIAP", "TIAN"):
        kit.pin(cell, net, "met2", *pins[net][0][1])

    # bias, feedback and code ports on the side edges
    edge_port(cell, "IBTIA", WIRE / 2, level)
    edge_port(cell, "IBDAC", WIRE / 2, tracks["IBIAS"])
    edge_port(cell, "FBP", WIRE / 2, jog)
    edge_port(cell, "FBN", width - WIRE / 2, jog)
    release = pins["RELEASE"][0][1]
    track(cell, WIRE / 2, release[0], (release[1] + release[3]) / 2)
    edge_port(cell, "RELEASE", WIRE / 2, (release[1] + release[3]) / 2)
    for bit in range(7):
        x0, y0, x1, y1 = upper[f"CODE{bit}"][0][1]
        edge_port(cell, f"CODE{bit}", width - WIRE / 2, (y0 + y1) / 2)

    # supplies on the TIA's top rail and the array's bottom rail
    kit.pin(cell, "VDD", "met1", *pins["VDD"][0][1])
    kit.pin(cell, "VSS", "met2", 0, 0, width, 0.8)
    return cell


if __name__ == "__main__":
    sys.exit(kit.draw_command(draw, "draw the core", "build/gds/core.gds"))
