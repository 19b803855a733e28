"""discharge layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import box, label, write_cell  # noqa: E402
from diode_row import CUT, SD, WELL, WELL_OUT, cuts, hv_nfet, island_wells, mcon, snap  # noqa: E402

# devices: W, L
UPPER = (1.0, 1.0)
LOWER = (0.42, 12.0)

# placement
MARGIN = 1.0
LOWER_TO_WELL = 3.0
TAP_BELOW = 1.6
ISLAND_X = 11.8
PORTS = "out mid pd vdd vss"


def wire(cell, x1, y1, x2, y2, width=0.29):
    """Run met1 between two points, horizontal or vertical"""
    half = width / 2
    box(cell, "met1", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def island(cell, x0, y0):
    """Draw the upper device in its deep n-well, the well's lower-left at (x0, y0)

    The n-well ring and the gate are on vdd, the p-well tap and the source on
    mid. Returns the ring's li centre x on the left side, the mid landing on the
    p-well tap and the drain's landing.
    """
    s = WELL
    island_wells(cell, x0, y0)

    # p-well tap's li on mid, clear of the ring, which is on vdd
    box(cell, "li", x0 + 1.2, y0 + 1.245, x0 + s - 1.2, y0 + 1.575)

    # upper device in the middle, gate contact above
    x = snap(x0 + s / 2 - (2 * SD + UPPER[1]) / 2)
    source_x, drain_x, gate_x, head = hv_nfet(cell, x, y0 + 2.2, *UPPER, source_li=True)

    # source down to the p-well tap
    box(cell, "li", source_x, y0 + 1.245, source_x + CUT, y0 + 2.2)

    # gate up to the ring's top side
    box(cell, "li", gate_x - 0.085, head - 0.08, gate_x + 0.085, y0 + s)

    # land mid, the drain and vdd in met1
    mid = (snap(x0 + s - 1.6), y0 + 1.41)
    mcon(cell, *mid)
    drain = (drain_x + CUT / 2, y0 + 2.7)
    mcon(cell, *drain)
    ring = (x0 + 0.135, y0 + s / 2)
    mcon(cell, *ring)
    return ring, mid, drain


def draw_discharge(layout):
    cell = layout.create_cell("discharge")

    # rows, bottom to top: vss tap, pd contact, lower device, island
    tap_y = MARGIN + 0.5
    lower_y = snap(tap_y + TAP_BELOW)
    y0 = snap(lower_y + LOWER[0] + LOWER_TO_WELL + WELL_OUT)
    x0 = ISLAND_X
    width = snap(x0 + WELL + WELL_OUT + 3.0)
    height = snap(y0 + WELL + WELL_OUT + MARGIN)

    # upper device in its island
    ring, mid, drain = island(cell, x0, y0)

    # lower device, drain end under the island's mid landing
    lower_x = snap(mid[0] + 0.2 - (2 * SD + LOWER[1]))
    source_x, drain_x, gate_x, head = hv_nfet(cell, lower_x, lower_y, *LOWER, gate_below=True, source_li=True)

    # vss tap strip in the substrate, source strapped down to it
    tap_left, tap_right = MARGIN, snap(lower_x + 2 * SD + LOWER[1] + 0.5)
    box(cell, "tap", tap_left, tap_y - 0.2, tap_right, tap_y + 0.2)
    box(cell, "psdm", tap_left - 0.125, tap_y - 0.325, tap_right + 0.125, tap_y + 0.325)
    cuts(cell, "licon", tap_left + 0.12, tap_y - 0.085, tap_right - 0.12, tap_y + 0.085, pitch=0.34)
    box(cell, "li", tap_left, tap_y - 0.165, tap_right, tap_y + 0.165)
    box(cell, "li", source_x, tap_y, source_x + CUT, lower_y + 0.1)
    cuts(cell, "mcon", tap_left + 0.2, tap_y - 0.085, tap_right - 0.2, tap_y + 0.085, pitch=0.36)
    box(cell, "met1", tap_left, tap_y - 0.3, tap_right, tap_y + 0.3)

    # pd gate contact out to a met1 pad on the left
    pd = (snap(gate_x), snap(head + CUT / 2))
    box(cell, "li", gate_x - 0.085, head - 0.08, gate_x + 0.085, head + CUT + 0.08)
    mcon(cell, *pd)

    # mid: lower drain up to the p-well tap
    lower_drain = (drain_x + CUT / 2, snap(lower_y + LOWER[0] / 2))
    mcon(cell, *lower_drain)
    wire(cell, lower_drain[0], lower_drain[1], mid[0], lower_drain[1])
    wire(cell, mid[0], lower_drain[1], mid[0], mid[1])

    # out: drain to the right edge
    out = (snap(x0 + WELL + WELL_OUT + 2.0), drain[1])
    wire(cell, drain[0], drain[1], out[0], out[1])

    # vdd: ring to the left
    vdd = (snap(x0 - WELL_OUT - 2.0), ring[1])
    wire(cell, vdd[0], vdd[1], ring[0], ring[1])

    # ports, labelled on met1
    ports = {"out": out, "mid": (mid[0], snap((lower_drain[1] + mid[1]) / 2)), "pd": pd,
             "vdd": vdd, "vss": ((tap_left + tap_right) / 2, tap_y)}
    for net in PORTS.split():
        label(cell, "met1.label", net, *ports[net])

    # thick oxide over the whole cell
    box(cell, "hvi", 0, 0, width, height)
    box(cell, "boundary", 0, 0, width, height)
    return cell


if __name__ == "__main__":
    write_cell("discharge", draw_discharge)
