"""presence layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import box, label, write_cell  # noqa: E402
from ls_up import (CONTACT, CONTACT_END, GATE_TO_CONTACT, HEIGHT, MARGIN, NWELL_BOTTOM,  # noqa: E402
                   NWELL_ENCLOSURE, NWELL_TOP, Y_NROW, Y_PROW, Y_VDD, Y_VSS,
                   Channel, grid, mos, strap, tap, to_rail)

PORTS = "vlogic absent vdd vss"

# devices: W, L
XMP1 = (0.42, 10.0)
XMP2 = (0.42, 1.5)
XMN1 = XMN3 = (2.0, 0.5)
XMN2 = (0.42, 4.0)

# ls_up's channel track taken by each net
TRACK = {"seen": "qb", "vlogic": "in", "absent": "q"}


class Tracks(Channel):
    """ls_up's channel under this cell's net names

    ls_up's draw expects every track to be reached, so the spare one is dropped first.
    """

    def connect(self, cell, net, x, y=None):
        super().connect(cell, TRACK[net], x, y)

    def draw(self, cell):
        self.reach = {net: xs for net, xs in self.reach.items() if xs}
        super().draw(cell)

    def point(self, net):
        return super().point(TRACK[net])


def step(length):
    """Distance from a gate's centre to the contact column beside it"""
    return length / 2 + GATE_TO_CONTACT + CONTACT / 2


def draw_presence(layout):
    cell = layout.create_cell("presence")
    channel = Tracks()

    # columns: seen on the left, absent on the right, each drain straight above its pull-down
    seen_x = grid(MARGIN + NWELL_ENCLOSURE + CONTACT_END + CONTACT / 2)
    source_x = grid(seen_x + 2 * step(XMP1[1]))
    absent_x = grid(source_x + 2 * step(XMP2[1]))
    well = (MARGIN, NWELL_BOTTOM, grid(absent_x + CONTACT / 2 + CONTACT_END + NWELL_ENCLOSURE), NWELL_TOP)
    width = grid(well[2] + MARGIN)

    # pull-ups XMP1 and XMP2 on one diffusion, sharing their vdd source
    xmp1 = mos(cell, "p", *XMP1, grid(seen_x + step(XMP1[1])), Y_PROW, 1)
    xmp2 = mos(cell, "p", *XMP2, grid(source_x + step(XMP2[1])), Y_PROW, 1)

    # XMN1 and XMN3 mirrored about their vss source, XMN2 alone under the absent drain
    pair = mos(cell, "n", *XMN1, grid(seen_x + 2 * step(XMN1[1])), Y_NROW, -1, gates=2)
    xmn2 = mos(cell, "n", *XMN2, grid(absent_x - step(XMN2[1])), Y_NROW, -1)

    # well, taps and rails
    box(cell, "nwell", *well)
    inset = NWELL_ENCLOSURE
    tap(cell, "n", well[0] + inset, well[2] - inset, Y_VDD, rail=(well[0], well[2]))
    tap(cell, "p", MARGIN + 0.1, width - MARGIN - 0.1, Y_VSS, rail=(MARGIN, width - MARGIN))

    # sources to their rails
    to_rail(cell, xmp1["columns"][1], Y_VDD)
    to_rail(cell, pair["columns"][1], Y_VSS)
    to_rail(cell, xmn2["columns"][0], Y_VSS)

    # drains straight across the channel: seen on the left, absent on the right
    for net, n_column, p_column in (("seen", pair["columns"][0], xmp1["columns"][0]),
                                    ("absent", xmn2["columns"][1], xmp2["columns"][1])):
        strap(cell, n_column[0], n_column[1], p_column[1])
        channel.connect(cell, net, n_column[0])

    # XMN3's drain onto absent
    channel.connect(cell, "absent", *pair["columns"][2][:2])

    # gates: XMN1 and XMP1 on absent, XMN2 and XMP2 on seen, XMN3 on vlogic
    channel.connect(cell, "absent", *pair["pads"][0])
    channel.connect(cell, "absent", *xmp1["pads"][0])
    channel.connect(cell, "seen", *xmn2["pads"][0])
    channel.connect(cell, "seen", *xmp2["pads"][0])
    channel.connect(cell, "vlogic", *pair["pads"][1])
    channel.draw(cell)

    # ports and the inner net, labelled on met1
    ports = {"vlogic": channel.point("vlogic"), "absent": channel.point("absent"),
             "vdd": ((well[0] + well[2]) / 2, Y_VDD), "vss": (width / 2, Y_VSS)}
    for net in PORTS.split():
        label(cell, "met1.label", net, *ports[net])
    label(cell, "met1.label", "seen", *channel.point("seen"))

    # thick oxide over the whole cell
    box(cell, "hvi", 0, 0, width, HEIGHT)
    box(cell, "boundary", 0, 0, width, HEIGHT)
    return cell


if __name__ == "__main__":
    write_cell("presence", draw_presence)
