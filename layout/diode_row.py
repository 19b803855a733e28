"""Diode row of pump_core"""

import math
import os
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import box, label, new_layout  # noqa: E402

GRID = 0.005

# island
WELL = 6.0
WELL_OUT = 0.4
WELL_IN = 1.03
BAR_Y = 2.7

# device
SD = 0.29
WIDTH = 1.0
CUT = 0.17
CUT_PITCH = 0.5

# guard rings
NWELL_RING = 0.84
PTAP_RING = 0.41
RING_TO_WELL = 4.5
PTAP_TO_NWELL = 1.0

# row
GAP = 6.3
MARGIN = 1.0
PAD = 1.0
TRACK_ABOVE = 2.16

ROW = [
    ("D0", 1.0, "vss", "n1"), ("D1", 1.0, "n1", "n2"), ("D2", 1.0, "n2", "n3"),
    ("B3A", 0.5, "phi1", "c3mid"), ("B3B", 0.5, "c3mid", "n3"), ("D3", 1.0, "n3", "n4"),
    ("B4A", 0.5, "phi2", "c4low"), ("B4B", 0.5, "c4low", "c4high"), ("B4C", 0.5, "c4high", "n4"),
    ("D4", 1.0, "n4", "out"),
]
GUARDED = 3
PORTS = "n1 n2 n3 n4 out phi1 phi2 c3mid c4low c4high gate vdd vss"

# deep n-well area (um2) and perimeter (um) by island, filled by draw_diode_row
WELLS = {}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def frame(cell, name, x1, y1, x2, y2, width):
    """Draw a rectangular ring of the given width inside the box"""
    box(cell, name, x1, y1, x2, y1 + width)
    box(cell, name, x1, y2 - width, x2, y2)
    box(cell, name, x1, y1, x1 + width, y2)
    box(cell, name, x2 - width, y1, x2, y2)


def cuts(cell, name, x1, y1, x2, y2, size=CUT, pitch=CUT_PITCH):
    """Fill a box with square cuts, centred both ways"""
    nx = max(1, int(math.floor((x2 - x1 - size) / pitch + 1e-6)) + 1)
    ny = max(1, int(math.floor((y2 - y1 - size) / pitch + 1e-6)) + 1)
    left = snap(x1 + (x2 - x1 - size - (nx - 1) * pitch) / 2)
    bottom = snap(y1 + (y2 - y1 - size - (ny - 1) * pitch) / 2)
    for i in range(nx):
        for j in range(ny):
            x = left + i * pitch
            y = bottom + j * pitch
            box(cell, name, x, y, x + size, y + size)


def frame_cuts(cell, name, x1, y1, x2, y2, offset):
    """Place cuts on a ring's centre line, offset in from its outer edge"""
    half = CUT / 2
    a, b = x1 + offset, x2 - offset
    c, d = y1 + offset, y2 - offset
    cuts(cell, name, a - half, c - half, b + half, c + half)
    cuts(cell, name, a - half, d - half, b + half, d + half)
    cuts(cell, name, a - half, c + half + 0.33, a + half, d - half - 0.33)
    cuts(cell, name, b - half, c + half + 0.33, b + half, d - half - 0.33)


def via1(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(cell, "met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def mcon(cell, x, y):
    box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, "met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def bar(cell, x1, x2, y):
    box(cell, "met1", x1, y - 0.145, x2, y + 0.145)


def hv_nfet(cell, x, y, width, length, gate_below=False, source_li=False):
    """Draw a g5v0d10v5 nfet, diffusion lower-left at (x, y), source on the left.

    Returns the source and drain contact columns' x, the gate contact's x and its
    lower y.
    """
    x2 = x + 2 * SD + length
    g1 = x + SD
    g2 = g1 + length
    gate_x = snap((g1 + g2) / 2)
    box(cell, "diff", x, y, x2, y + width)
    box(cell, "nsdm", x - 0.125, y - 0.125, x2 + 0.125, y + width + 0.125)
    box(cell, "hvntm", x - 0.185, y - 0.185, x2 + 0.185, y + width + 0.185)

    # gate and its contact head, 0.19 off the diffusion
    if gate_below:
        head = y - 0.19 - CUT
        box(cell, "poly", g1, head - 0.08, g2, y + width + 0.13)
    else:
        head = y + width + 0.19
        box(cell, "poly", g1, y - 0.13, g2, head + CUT + 0.08)
    box(cell, "licon", gate_x - 0.085, head, gate_x + 0.085, head + CUT)
    box(cell, "npc", gate_x - 0.185, head - 0.1, gate_x + 0.185, head + CUT + 0.1)

    # contact source and drain, each under an li column where source_li is set, else the drain only
    source_x = x + 0.06
    drain_x = x2 - 0.06 - CUT
    for column in (source_x, drain_x):
        cuts(cell, "licon", column, y + 0.06, column + CUT, y + width - 0.06, pitch=0.34)
    for column in (source_x, drain_x) if source_li else (drain_x,):
        box(cell, "li", column, y - 0.005, column + CUT, y + width + 0.005)
    return source_x, drain_x, gate_x, head


def island_wells(cell, x0, y0):
    """Draw a deep n-well island, its lower-left at (x0, y0), without its device.

    The deep n-well, the n-well ring with its n+ tap in li, and the p-well tap's
    diffusion and contacts near the bottom, whose li strap the caller draws.
    """
    s = WELL
    box(cell, "dnwell", x0, y0, x0 + s, y0 + s)

    # n-well ring and its n+ tap
    frame(cell, "nwell", x0 - WELL_OUT, y0 - WELL_OUT, x0 + s + WELL_OUT, y0 + s + WELL_OUT,
          WELL_OUT + WELL_IN)
    frame(cell, "tap", x0 - 0.07, y0 - 0.07, x0 + s + 0.07, y0 + s + 0.07, 0.41)
    frame(cell, "nsdm", x0 - 0.195, y0 - 0.195, x0 + s + 0.195, y0 + s + 0.195, 0.66)
    frame(cell, "li", x0 - 0.03, y0 - 0.03, x0 + s + 0.03, y0 + s + 0.03, 0.33)
    frame_cuts(cell, "licon", x0 - 0.07, y0 - 0.07, x0 + s + 0.07, y0 + s + 0.07, 0.205)

    # p-well tap
    box(cell, "tap", x0 + 1.2, y0 + 1.2, x0 + s - 1.2, y0 + 1.61)
    box(cell, "psdm", x0 + 1.075, y0 + 1.075, x0 + s - 1.075, y0 + 1.735)
    cuts(cell, "licon", x0 + 1.32, y0 + 1.32, x0 + s - 1.32, y0 + 1.49)


def island(cell, x0, y0, length):
    """Draw an nfet diode in its own deep n-well, the well's lower-left at (x0, y0).

    Gate, source, p-well tap and n-well ring are the anode, all in li. Returns the
    met1 landing of the anode on the left side of the ring and that of the cathode
    (the drain), from which a met1 bar can leave to the right.
    """
    s = WELL
    island_wells(cell, x0, y0)

    # p-well tap, strapped in li to both sides of the ring
    box(cell, "li", x0 - 0.03, y0 + 1.245, x0 + s + 0.03, y0 + 1.575)

    # place the device in the middle
    x = snap(x0 + s / 2 - (2 * SD + length) / 2)
    source_x, drain_x, gate_x, head = hv_nfet(cell, x, y0 + 2.2, WIDTH, length)

    # tie source to tap and gate
    box(cell, "li", source_x, y0 + 1.245, source_x + CUT, head + CUT)
    box(cell, "li", source_x, head, gate_x + 0.085 + 0.08, head + CUT)

    # land anode and cathode in met1
    anode = (x0 + 0.135, y0 + BAR_Y)
    mcon(cell, *anode)
    drain = (drain_x + CUT / 2, y0 + BAR_Y)
    mcon(cell, *drain)
    return anode, drain


def tap_ring(cell, kind, x1, y1, x2, y2):
    """Draw a guard ring inside the given outer edge, "p" for p+ taps or "n" for an n-well.

    Returns the offset of the ring's li and met1 centre line from the outer edge.
    """
    if kind == "n":
        frame(cell, "nwell", x1, y1, x2, y2, NWELL_RING)
        tap, implant, centre = 0.18, "nsdm", NWELL_RING / 2
    else:
        tap, implant, centre = PTAP_RING, "psdm", PTAP_RING / 2
    edge = centre - tap / 2
    frame(cell, "tap", x1 + edge, y1 + edge, x2 - edge, y2 - edge, tap)
    frame(cell, implant, x1 + edge - 0.125, y1 + edge - 0.125, x2 - edge + 0.125,
          y2 - edge + 0.125, max(tap + 0.25, 0.38))
    for name in ("li", "met1"):
        frame(cell, name, x1 + centre - 0.165, y1 + centre - 0.165,
              x2 - centre + 0.165, y2 - centre + 0.165, 0.33)
    frame_cuts(cell, "licon", x1, y1, x2, y2, centre)
    frame_cuts(cell, "mcon", x1, y1, x2, y2, centre)
    return centre


def switch(cell, x, y):
    """Draw the bypass switch XMSW in the substrate, diffusion lower-left at (x, y).

    Returns the drain column's x, the gate's via1 point and the x of the p+ tap
    column, whose li the caller runs down to the p+ ring.
    """
    width, length = 4.0, 0.5
    source_x, drain_x, gate_x, head = hv_nfet(cell, x, y, width, length, gate_below=True)

    # p+ tap column, tied to the source over the top
    tap_x = x - 0.37 - 0.41
    box(cell, "tap", tap_x, y, tap_x + 0.41, y + width)
    box(cell, "psdm", tap_x - 0.125, y - 0.125, tap_x + 0.535, y + width + 0.125)
    cuts(cell, "licon", tap_x + 0.12, y + 0.12, tap_x + 0.29, y + width - 0.12, pitch=0.34)
    box(cell, "li", tap_x + 0.12, y - 0.005, tap_x + 0.29, y + width + 0.3)
    box(cell, "li", source_x, y - 0.005, source_x + CUT, y + width + 0.3)
    box(cell, "li", tap_x + 0.12, y + width + 0.13, source_x + CUT, y + width + 0.3)

    # bring the gate down to met2
    box(cell, "li", gate_x - 0.165, head - 0.55, gate_x + 0.165, head + CUT)
    mcon(cell, gate_x, head - 0.4)
    box(cell, "met1", gate_x - 0.16, head - 1.3, gate_x + 0.16, head - 0.255)
    via1(cell, gate_x, head - 1.1)
    return drain_x + CUT / 2, (gate_x, head - 1.1), tap_x + 0.205


def draw_diode_row(layout):
    """Draw the diode row and return the cell and its met2 landing pads by net"""
    cell = layout.create_cell("diode_row")
    pins = {}
    tracks = {}
    ring_span = NWELL_RING + RING_TO_WELL
    y0 = MARGIN + ring_span
    height = snap(y0 + WELL + ring_span + MARGIN)
    bar_y = y0 + BAR_Y
    track_y = y0 + WELL + TRACK_ABOVE

    # place islands, leaving room for the guard ring after D2
    x = MARGIN + ring_span
    places = []
    for index in range(len(ROW)):
        if index == GUARDED:
            x += ring_span + RING_TO_WELL - GAP
        places.append(snap(x))
        x += WELL + GAP
    width = snap(places[-1] + WELL + RING_TO_WELL)

    def pad(net, x, y, top=True):
        """Run met2 from y to a landing pad on the top or bottom edge"""
        edge = (height - PAD, height) if top else (0, PAD)
        box(cell, "met2", x - 0.2, min(y, edge[0]), x + 0.2, max(y, edge[1]))
        pad_box = kdb.DBox(snap(x - PAD / 2), edge[0], snap(x + PAD / 2), edge[1])
        box(cell, "met2", pad_box.left, pad_box.bottom, pad_box.right, pad_box.top)
        pins.setdefault(net, []).append(("met2", pad_box))

    def track(net, x):
        """Join a riser to the net's met1 track above the islands"""
        via1(cell, x, track_y)
        if net in tracks:
            box(cell, "met1", tracks[net], track_y - 0.16, x, track_y + 0.16)
        tracks[net] = x

    # draw islands
    ends = []
    for (name, length, anode_net, cathode_net), x0 in zip(ROW, places):
        ends.append(island(cell, x0, y0, length))
        WELLS[name] = (round(WELL * WELL, 3), round(4 * WELL, 3))

    # draw guard rings around D0 to D2 and the switch
    n_box = (MARGIN, MARGIN, snap(places[GUARDED - 1] + WELL + ring_span), height - MARGIN)
    inset = NWELL_RING + PTAP_TO_NWELL
    p_box = (n_box[0] + inset, n_box[1] + inset, n_box[2] - inset, n_box[3] - inset)
    n_centre = n_box[1] + tap_ring(cell, "n", *n_box)
    p_centre = p_box[1] + tap_ring(cell, "p", *p_box)

    # place the switch in the D0 to D1 gap, its tap strapped down to the p+ ring
    gap_left = places[0] + WELL
    xs = snap(gap_left + GAP / 2 - 0.15)
    ys = snap(y0 + WELL / 2 - 2.0)
    drain_x, gate_via, tap_x = switch(cell, xs, ys)
    box(cell, "li", tap_x - 0.085, p_centre - 0.165, tap_x + 0.085, ys)
    mcon(cell, drain_x, bar_y)
    pad("gate", gate_via[0], gate_via[1], top=False)

    # connect supplies
    bar(cell, p_box[0] + PTAP_RING / 2 - 0.165, ends[0][0][0] + 0.145, bar_y)
    vdd_x = n_box[0] + 4.0
    via1(cell, vdd_x, n_centre)
    pad("vdd", vdd_x, n_centre, top=False)
    vss_x = snap(places[0] + WELL / 2)
    via1(cell, vss_x, p_centre)
    pad("vss", vss_x, p_centre, top=False)

    # wire the gaps between islands
    for index in range(len(ROW) - 1):
        drain = ends[index][1]
        anode = ends[index + 1][0]
        left_net, right_net = ROW[index][3], ROW[index + 1][2]
        left, right = places[index] + WELL, places[index + 1]
        if index + 1 == GUARDED:
            # cross both rings in met2
            cross = snap(p_box[2] - PTAP_RING - 1.0)
            riser = snap(n_box[2] + 0.7)
            bar(cell, drain[0] - 0.145, cross + 0.16, bar_y)
            via1(cell, cross, bar_y)
            box(cell, "met2", cross - 0.16, bar_y - 0.16, riser + 0.2, bar_y + 0.16)
            box(cell, "met2", riser - 0.2, bar_y - 0.16, riser + 0.2, track_y)
            track(left_net, riser)
        elif left_net == right_net:
            # the switch takes the middle of the first gap
            riser = snap(right - 1.2) if index == 0 else snap((left + right) / 2)
            bar(cell, drain[0] - 0.145, anode[0] + 0.145, bar_y)
            via1(cell, riser, bar_y)
            if left_net in tracks:
                track(left_net, riser)
            pad(left_net, riser, bar_y)
            continue
        else:
            # the cathode only goes up to its track
            riser = snap(left + 1.6)
            bar(cell, drain[0] - 0.145, riser + 0.16, bar_y)
            via1(cell, riser, bar_y)
            box(cell, "met2", riser - 0.2, bar_y, riser + 0.2, track_y)
            track(left_net, riser)
        landing = snap(right - (1.8 if index + 1 == GUARDED else 1.6))
        bar(cell, landing - 0.16, anode[0] + 0.145, bar_y)
        via1(cell, landing, bar_y)
        pad(right_net, landing, bar_y)

    # take the output off the far end
    drain = ends[-1][1]
    riser = snap(places[-1] + WELL + 1.6)
    bar(cell, drain[0] - 0.145, riser + 0.16, bar_y)
    via1(cell, riser, bar_y)
    pad(ROW[-1][3], riser, bar_y)

    box(cell, "hvi", 0, 0, width, height)
    box(cell, "boundary", 0, 0, width, height)
    return cell, pins


def test_island(layout, length=1.0, name="xfer_diode"):
    """Draw one island alone with its anode and cathode labelled"""
    cell = layout.create_cell(name)
    anode, drain = island(cell, 0, 0, length)
    box(cell, "hvi", -1.5, -1.5, WELL + 1.5, WELL + 1.5)
    bar(cell, anode[0] - 1.2, anode[0] + 0.145, anode[1])
    bar(cell, drain[0] - 0.145, WELL + 1.2, drain[1])
    label(cell, "met1.label", "a", anode[0] - 1.0, anode[1])
    label(cell, "met1.label", "k", WELL + 1.0, drain[1])
    return cell


def write_schematic(path):
    """Write the row's LVS netlist, copying the diode and balance subcircuits"""
    lines = ["* Diode row of pump_core", ""]
    for name in ("xfer_diode", "balance"):
        inside = False
        with open(f"cells/{name}.sp") as source:
            for line in source:
                inside = inside or line.startswith(".subckt")
                if inside and not line.startswith("*"):
                    lines.append(line.rstrip())
                inside = inside and not line.startswith(".ends")
        lines.append("")
    lines.append(f".subckt diode_row {PORTS}")
    for name, length, anode_net, cathode_net in ROW:
        if name.startswith("D"):
            lines.append(f"x{name.lower()} {anode_net} {cathode_net} xfer_diode")
        else:
            lines.append(f"x{name.lower()} {cathode_net} {anode_net} balance")
    lines.append("XMSW n1 gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 "
                 "ad=1.16 as=1.16 pd=8.58 ps=8.58")
    lines += [".ends diode_row", ""]
    with open(path, "w") as out:
        out.write("\n".join(lines))


if __name__ == "__main__":
    out = "build/diodes"
    os.makedirs(out, exist_ok=True)
    layout = new_layout()

    # one island alone
    if sys.argv[1:] == ["island"]:
        test_island(layout)
        layout.write(f"{out}/xfer_diode.gds")
        print(f"wrote {out}/xfer_diode.gds")
        sys.exit(0)

    # label the pads and write the row
    cell, pins = draw_diode_row(layout)
    for net, pads in pins.items():
        for layer_name, pad_box in pads:
            label(cell, f"{layer_name}.label", net, pad_box.center().x, pad_box.center().y)
    layout.write(f"{out}/diode_row.gds")
    write_schematic(f"{out}/diode_row.sp")
    size = cell.dbbox()
    print(f"wrote {out}/diode_row.gds, {size.width():.2f} um by {size.height():.2f} um")
    for net, pads in pins.items():
        for layer_name, pad_box in pads:
            print(f"  {net:7s} {layer_name} {pad_box}")
    for name, (area, perimeter) in WELLS.items():
        print(f"  {name:4s} deep n-well {area} um2, {perimeter} um")
