"""ls_up layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import box, label, write_cell  # noqa: E402

# device rules, um
GATE_TO_CONTACT = 0.10
CONTACT = 0.17
CONTACT_PITCH = 0.34
CONTACT_END = 0.06
PAD_LICON = (-0.42, -0.25)
PAD_POLY = -0.50
POLY_OVERHANG = 0.15
IMPLANT = 0.125
HVNTM = 0.185
NWELL_ENCLOSURE = 0.33
WELL_GAP = 2.0
MARGIN = 0.35

# taps, rails and channel tracks
TAP_HEIGHT = 0.45
RAIL = 0.6
TRACK = 0.34
TRACK_PITCH = 0.5
TRACK_END = 0.2
PAD = 0.34

# rows, bottom to top
Y_VSS = 0.6
Y_NROW = 3.25
Y_TRACK = [round(Y_NROW + 0.4 + index * TRACK_PITCH, 3) for index in range(4)]
Y_PROW = round(Y_TRACK[-1] + 0.4, 3)
Y_VDD = 6.5
NWELL_BOTTOM = round(Y_PROW - NWELL_ENCLOSURE, 3)
NWELL_TOP = round(Y_VDD + TAP_HEIGHT / 2 + NWELL_ENCLOSURE, 3)
HEIGHT = round(NWELL_TOP + MARGIN, 3)

# track of each channel net, lowest first
# q and qb swing apart, so they take the outer tracks, each beside a net that moves its way.
TRACKS = {"qb": 0, "inb": 1, "in": 2, "q": 3}

PORTS = "in set out outb vlogic vdd vss"

# shifter devices: W, L
INPUT_INVERTER = (0.42, 0.5)
PULL_DOWN = (2.0, 0.5)
SET = (0.42, 0.5)
PULL_UP = (0.42, 1.5)
OUTPUT_INVERTER = (0.42, 0.5)

# gate contact of each pull-up, moved from the gate centre towards its drain
PULL_UP_PAD = 0.515


def grid(value):
    return round(round(value / 0.005) * 0.005, 3)


def contact(cell, name, x, y, half=CONTACT / 2):
    box(cell, name, x - half, y - half, x + half, y + half)


# devices

def mos(cell, kind, w, l, x, y, facing, gates=1, pads=(0.0, 0.0)):
    """Draw one g5v0d10v5 transistor, or two that share their middle diffusion

    x is the middle of the diffusion and y its edge on the gate contact side.
    With facing=1 the diffusion grows upwards from y and the gate contacts sit
    below it; facing=-1 mirrors the drawing about y. pads moves each gate
    contact along its gate. Returns the contact columns, left to right, as
    (x, near end, far end) with the near end on the gate contact side, and the
    gate pads as (x, outer end).
    """
    step = l / 2 + GATE_TO_CONTACT + CONTACT / 2
    columns_x = [grid(x + (2 * index - gates) * step) for index in range(gates + 1)]
    gates_x = [grid(column + step) for column in columns_x[:-1]]
    left = columns_x[0] - CONTACT / 2 - CONTACT_END
    right = columns_x[-1] + CONTACT / 2 + CONTACT_END

    def rect(name, x1, v1, x2, v2):
        box(cell, name, x1, y + facing * v1, x2, y + facing * v2)

    # diffusion and implants
    rect("diff", left, 0, right, w)
    rect("nsdm" if kind == "n" else "psdm", left - IMPLANT, -IMPLANT, right + IMPLANT, w + IMPLANT)
    if kind == "n":
        rect("hvntm", left - HVNTM, -HVNTM, right + HVNTM, w + HVNTM)

    # gates and their contacts
    pads_out = []
    for gate, pad in zip(gates_x, pads):
        rect("poly", gate - l / 2, PAD_POLY, gate + l / 2, w + POLY_OVERHANG)
        u = grid(gate + pad)
        rect("licon", u - CONTACT / 2, PAD_LICON[0], u + CONTACT / 2, PAD_LICON[1])
        rect("npc", u - CONTACT / 2 - 0.1, PAD_LICON[0] - 0.1, u + CONTACT / 2 + 0.1, PAD_LICON[1] + 0.1)
        rect("li", u - CONTACT / 2, PAD_POLY, u + CONTACT / 2, PAD_LICON[1] + 0.08)
        pads_out.append((u, round(y + facing * PAD_POLY, 3)))

    # source and drain contacts
    count = max(1, int((w - 0.29) / CONTACT_PITCH + 1e-6) + 1)
    first = grid((w - (2 * count - 1) * CONTACT) / 2)
    last = first + (count - 1) * CONTACT_PITCH
    columns = []
    for u in columns_x:
        for index in range(count):
            v = first + index * CONTACT_PITCH
            rect("licon", u - CONTACT / 2, v, u + CONTACT / 2, v + CONTACT)
        rect("li", u - CONTACT / 2, first - 0.08, u + CONTACT / 2, last + CONTACT + 0.08)
        columns.append((u, round(y + facing * (first - 0.08), 3), round(y + facing * (last + CONTACT + 0.08), 3)))
    return {"columns": columns, "pads": pads_out, "extent": (left, right)}


def tap(cell, kind, x1, x2, y, rail=(None, None)):
    """Draw a tap strip centred on y with licons, li, mcons and a met1 rail"""
    box(cell, "tap", x1, y - TAP_HEIGHT / 2, x2, y + TAP_HEIGHT / 2)
    box(cell, "nsdm" if kind == "n" else "psdm",
        x1 - IMPLANT, y - TAP_HEIGHT / 2 - IMPLANT, x2 + IMPLANT, y + TAP_HEIGHT / 2 + IMPLANT)
    count = int((x2 - x1 - 0.30 - CONTACT) / CONTACT_PITCH) + 1
    start = grid((x1 + x2 - (count - 1) * CONTACT_PITCH) / 2)
    for index in range(count):
        contact(cell, "licon", start + index * CONTACT_PITCH, y)
    box(cell, "li", x1 - 0.1, y - 0.165, x2 + 0.1, y + 0.165)
    count = int((x2 - x1 - 0.40 - CONTACT) / 0.36) + 1
    start = grid((x1 + x2 - (count - 1) * 0.36) / 2)
    for index in range(count):
        contact(cell, "mcon", start + index * 0.36, y)
    left = x1 - 0.1 if rail[0] is None else rail[0]
    right = x2 + 0.1 if rail[1] is None else rail[1]
    box(cell, "met1", left, y - RAIL / 2, right, y + RAIL / 2)


# wiring

def strap(cell, x, y1, y2):
    """Run li straight up or down at x"""
    box(cell, "li", x - CONTACT / 2, min(y1, y2), x + CONTACT / 2, max(y1, y2))


def to_rail(cell, column, rail_y):
    x, near, far = column
    edge = rail_y + 0.165 if rail_y < far else rail_y - 0.165
    strap(cell, x, far, edge)


class Channel:
    """Four met1 tracks between the rows, each reached by li stubs and mcons"""

    def __init__(self):
        self.reach = {net: [] for net in TRACKS}

    def connect(self, cell, net, x, y=None):
        """Stub from y (or a pad or strap already at x) to the net's track"""
        track_y = Y_TRACK[TRACKS[net]]
        if y is not None:
            end = track_y + CONTACT / 2 if y < track_y else track_y - CONTACT / 2
            strap(cell, x, y, end)
        contact(cell, "mcon", x, track_y)
        self.reach[net].append(x)

    def draw(self, cell):
        for net, xs in self.reach.items():
            y = Y_TRACK[TRACKS[net]]
            box(cell, "met1", min(xs) - TRACK_END, y - TRACK / 2, max(xs) + TRACK_END, y + TRACK / 2)

    def point(self, net):
        xs = self.reach[net]
        return (min(xs) + max(xs)) / 2, Y_TRACK[TRACKS[net]]


def pad(cell, x, y):
    """Drop an mcon and a met1 pad onto li at (x, y)"""
    contact(cell, "mcon", x, y)
    contact(cell, "met1", x, y, PAD / 2)


# cell

def draw_ls_up(layout):
    cell = layout.create_cell("ls_up")
    channel = Channel()

    # columns: input inverter in its vlogic well, then the latch and the output inverters in the vdd well
    input_x = grid(MARGIN + NWELL_ENCLOSURE + INPUT_INVERTER[1] / 2 + GATE_TO_CONTACT + CONTACT + CONTACT_END)
    vlogic_well = (MARGIN, NWELL_BOTTOM, grid(2 * input_x - MARGIN), NWELL_TOP)
    latch_half = 2 * (PULL_UP[1] / 2 + GATE_TO_CONTACT + CONTACT / 2) + CONTACT / 2 + CONTACT_END
    latch_x = grid(vlogic_well[2] + WELL_GAP + NWELL_ENCLOSURE + latch_half)
    output_half = 2 * (OUTPUT_INVERTER[1] / 2 + GATE_TO_CONTACT + CONTACT / 2) + CONTACT / 2 + CONTACT_END
    output_x = grid(latch_x + latch_half + 0.4 + output_half)
    vdd_well = (vlogic_well[2] + WELL_GAP, NWELL_BOTTOM, grid(output_x + output_half + NWELL_ENCLOSURE), NWELL_TOP)
    width = grid(vdd_well[2] + MARGIN)

    # input inverter, on vlogic
    xmn0 = mos(cell, "n", *INPUT_INVERTER, input_x, Y_NROW, -1)
    xmp0 = mos(cell, "p", *INPUT_INVERTER, input_x, Y_PROW, 1)

    # pull-downs XMN1 and XMN2, mirror images about their shared source
    pulldown = mos(cell, "n", *PULL_DOWN, latch_x, Y_NROW, -1, gates=2)

    # pull-ups XMP1 and XMP2, likewise, each gate contacted beside its drain
    pullup = mos(cell, "p", *PULL_UP, latch_x, Y_PROW, 1, gates=2, pads=(-PULL_UP_PAD, PULL_UP_PAD))

    # set device XMN5 left of XMN1, its drain column right under XMP1's drain
    set_step = SET[1] / 2 + GATE_TO_CONTACT + CONTACT / 2
    xmn5 = mos(cell, "n", *SET, grid(pullup["columns"][0][0] - set_step), Y_NROW, -1)

    # XMN5 and the pull-downs under one hvntm
    # Their own hvntm boxes would stand 0.34 um apart, under the 0.7 um spacing rule.
    box(cell, "hvntm", xmn5["extent"][1], Y_NROW + HVNTM, pulldown["extent"][0], Y_NROW - SET[0] - HVNTM)

    # output inverters, XMN3/XMP3 on the left and XMN4/XMP4 on the right
    output_n = mos(cell, "n", *OUTPUT_INVERTER, output_x, Y_NROW, -1, gates=2)
    output_p = mos(cell, "p", *OUTPUT_INVERTER, output_x, Y_PROW, 1, gates=2)

    # one p implant over the vdd well's row
    box(cell, "psdm", pullup["extent"][0] - IMPLANT, Y_PROW - IMPLANT,
        output_p["extent"][1] + IMPLANT, Y_PROW + PULL_UP[0] + IMPLANT)

    # wells, taps and rails
    box(cell, "nwell", *vlogic_well)
    box(cell, "nwell", *vdd_well)
    inset = NWELL_ENCLOSURE
    tap(cell, "n", vlogic_well[0] + inset, vlogic_well[2] - inset, Y_VDD,
        rail=(vlogic_well[0], vlogic_well[2]))
    tap(cell, "n", vdd_well[0] + inset, vdd_well[2] - inset, Y_VDD, rail=(vdd_well[0], vdd_well[2]))
    tap(cell, "p", MARGIN + 0.1, width - MARGIN - 0.1, Y_VSS, rail=(MARGIN, width - MARGIN))

    # sources to their rails
    to_rail(cell, xmn0["columns"][0], Y_VSS)
    to_rail(cell, xmn5["columns"][0], Y_VSS)
    to_rail(cell, xmp0["columns"][0], Y_VDD)
    for device, rail_y in ((pulldown, Y_VSS), (pullup, Y_VDD), (output_n, Y_VSS), (output_p, Y_VDD)):
        to_rail(cell, device["columns"][1], rail_y)

    # input inverter: in on the gates, inb on the drains
    gate_n, gate_p = xmn0["pads"][0], xmp0["pads"][0]
    strap(cell, gate_n[0], gate_n[1] - 0.33, gate_p[1] + 0.33)
    channel.connect(cell, "in", gate_n[0])
    drain_n, drain_p = xmn0["columns"][1], xmp0["columns"][1]
    strap(cell, drain_n[0], drain_n[1], drain_p[1])
    channel.connect(cell, "inb", drain_n[0])

    # pull-down gates: XMN1 on in, XMN2 on inb
    channel.connect(cell, "in", *pulldown["pads"][0])
    channel.connect(cell, "inb", *pulldown["pads"][1])

    # latch drains: qb on the left, q on the right
    for net, n_column, p_column in (("qb", pulldown["columns"][0], pullup["columns"][0]),
                                    ("q", pulldown["columns"][2], pullup["columns"][2])):
        channel.connect(cell, net, n_column[0], n_column[1])
        channel.connect(cell, net, p_column[0], p_column[1])

    # cross-coupled pull-up gates: XMP1 on q, XMP2 on qb
    channel.connect(cell, "q", *pullup["pads"][0])
    channel.connect(cell, "qb", *pullup["pads"][1])

    # XMN5 drain up into XMP1's qb stub
    drain = xmn5["columns"][1]
    strap(cell, drain[0], drain[1], Y_TRACK[TRACKS["qb"]])

    # XMN5 gate up to a set pad on the q track's row, left of where q starts
    ports = {}
    gate = xmn5["pads"][0]
    set_y = Y_TRACK[TRACKS["q"]]
    strap(cell, gate[0], gate[1], set_y + CONTACT / 2)
    pad(cell, gate[0], set_y)
    ports["set"] = (gate[0], set_y)

    # output inverters: gates straight across the channel, drains likewise
    for index, net in enumerate(("qb", "q")):
        gate_n, gate_p = output_n["pads"][index], output_p["pads"][index]
        strap(cell, gate_n[0], gate_n[1] - 0.33, gate_p[1] + 0.33)
        channel.connect(cell, net, gate_n[0])
    for index, net in ((0, "out"), (2, "outb")):
        drain_n, drain_p = output_n["columns"][index], output_p["columns"][index]
        strap(cell, drain_n[0], drain_n[1], drain_p[1])
        pad(cell, drain_n[0], Y_TRACK[TRACKS["in"]])
        ports[net] = (drain_n[0], Y_TRACK[TRACKS["in"]])
    channel.draw(cell)

    # ports and inner nets, labelled on met1
    ports["in"] = (grid((input_x + pulldown["pads"][0][0]) / 2), Y_TRACK[TRACKS["in"]])
    ports["vlogic"] = ((vlogic_well[0] + vlogic_well[2]) / 2, Y_VDD)
    ports["vdd"] = ((vdd_well[0] + vdd_well[2]) / 2, Y_VDD)
    ports["vss"] = (width / 2, Y_VSS)
    for net in PORTS.split():
        label(cell, "met1.label", net, *ports[net])
    for net in ("inb", "q", "qb"):
        label(cell, "met1.label", net, *channel.point(net))

    # thick oxide over the whole cell
    box(cell, "hvi", 0, 0, width, HEIGHT)
    box(cell, "boundary", 0, 0, width, HEIGHT)
    return cell


if __name__ == "__main__":
    write_cell("ls_up", draw_ls_up)
