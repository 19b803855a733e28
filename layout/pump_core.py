"""pump_core layout"""

import os
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import box, label, new_layout  # noqa: E402
from clock_region import draw_clock_region  # noqa: E402
from diode_row import WELLS, draw_diode_row  # noqa: E402
from mim_field import draw_mim_field  # noqa: E402

GRID = 0.005

# wires between the regions, um
TRACK_WIDTH = 0.5
TRACK_PITCH = 1.2
RISER_WIDTH = 0.4
METAL4_WIDTH = 0.6
CHANNEL_MARGIN = 1.5
VIA_SIZE = 0.2
VIA_PAD = 0.44

# regions, um
DIODE_X = 0.0
CLOCK_X = 95.0

# one track each between the diode row and the MIM field, lowest first
UPPER_TRACKS = ["n1", "n2", "phi2", "c4low", "c4high", "n4", "phi1", "c3mid", "n3", "phi1s"]
# one track each between the clock logic and the diode row, lowest first
LOWER_TRACKS = ["vss", "vdd", "gate"]

PORTS = "ck hold pd out n1 n2 n3 n4 c3mid c4low c4high vdd vss"

# inner nets that the benches probe, labelled with their schematic names
PROBED = {"phi1": "phi1", "phi2": "phi2", "phi1s": "phi1s", "gate": "switch_gate"}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def via(cell, name, x, y, lower, upper):
    """Draw one via with square landings on the metals below and above"""
    half = VIA_SIZE / 2
    box(cell, name, x - half, y - half, x + half, y + half)
    for metal in (lower, upper):
        box(cell, metal, x - VIA_PAD / 2, y - VIA_PAD / 2, x + VIA_PAD / 2, y + VIA_PAD / 2)


def riser(cell, metal, x, y1, y2, width):
    box(cell, metal, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def place(top, cell, x, y):
    top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(kdb.DVector(x, y))))


def shifted(pins, x, y):
    """Move a region's landing pads into the top cell's coordinates"""
    return {net: [(name, pad.moved(kdb.DVector(x, y))) for name, pad in pads]
            for net, pads in pins.items()}


class Channel:
    """Horizontal met3 tracks with met2 or met4 risers to the pads above and below"""

    def __init__(self, bottom, nets):
        self.bottom = bottom
        self.nets = nets
        self.ends = {net: [] for net in nets}
        self.top = snap(bottom + 2 * CHANNEL_MARGIN + (len(nets) - 1) * TRACK_PITCH)

    def track_y(self, net):
        return snap(self.bottom + CHANNEL_MARGIN + self.nets.index(net) * TRACK_PITCH)

    def connect(self, net, x, pad_y, metal, pad_via=False):
        """Riser from a pad at (x, pad_y) to the net's track, on met2 or met4"""
        self.ends[net].append((x, pad_y, metal, pad_via))

    def draw(self, cell):
        risers = []
        for net in self.nets:
            ends = self.ends[net]
            if not ends:
                continue
            y = self.track_y(net)
            xs = [end[0] for end in ends]
            box(cell, "met3", min(xs) - VIA_PAD / 2, y - TRACK_WIDTH / 2,
                max(xs) + VIA_PAD / 2, y + TRACK_WIDTH / 2)
            for x, pad_y, metal, pad_via in ends:
                width = METAL4_WIDTH if metal == "met4" else RISER_WIDTH
                riser(cell, metal, x, y, pad_y, width)
                if pad_via:
                    via(cell, "via2", x, pad_y, "met2", "met3")
                if metal == "met4":
                    via(cell, "via3", x, y, "met3", "met4")
                else:
                    via(cell, "via2", x, y, "met2", "met3")
                risers.append((metal, x, min(y, pad_y), max(y, pad_y), width, net))
        check_risers(risers)


def check_risers(risers):
    """Stop on two risers of different nets that overlap on one metal"""
    spacing = {"met2": 0.14, "met4": 0.3}
    for index, (metal, x, y1, y2, width, net) in enumerate(risers):
        for other in risers[index + 1:]:
            if other[0] != metal or other[5] == net:
                continue
            apart = abs(other[1] - x) - (width + other[4]) / 2
            overlap = min(y2, other[3]) - max(y1, other[2])
            if apart < spacing[metal] + 0.2 and overlap > -0.5:
                raise ValueError(f"{metal} risers of {net} and {other[5]} collide at x={x:.2f}")


def pad_x(pads, avoid=()):
    """A riser position inside a landing pad, clear of the given x positions"""
    pad = pads[0][1]
    x = pad.center().x
    for step in range(40):
        if all(abs(x - other) > 1.0 for other in avoid):
            return snap(x)
        x = pad.left + 0.4 + (step * 0.3) % max(pad.width() - 0.8, 0.3)
    return snap(pad.center().x)


def draw_pump_core(layout):
    top = layout.create_cell("pump_core")
    clock, clock_pins = draw_clock_region(layout)
    diodes, diode_pins = draw_diode_row(layout)
    field, field_pins = draw_mim_field(layout)

    # stack the regions: clock logic, lower channel, diode row, upper channel, MIM field
    clock_top = clock.dbbox().height()
    lower = Channel(clock_top, LOWER_TRACKS)
    diode_y = lower.top
    upper = Channel(snap(diode_y + diodes.dbbox().height()), UPPER_TRACKS)
    field_y = upper.top
    place(top, clock, CLOCK_X, 0)
    place(top, diodes, DIODE_X, diode_y)
    place(top, field, 0, field_y)
    clock_pins = shifted(clock_pins, CLOCK_X, 0)
    diode_pins = shifted(diode_pins, DIODE_X, diode_y)
    field_pins = shifted(field_pins, 0, field_y)

    # supplies and the switch gate, clock logic up to the diode row's lower pads
    for net in LOWER_TRACKS:
        clock_pad = clock_pins[net][0][1]
        lower.connect(net, snap(clock_pad.center().x), clock_pad.center().y, "met2")
        diode_pad = diode_pins[net][0][1]
        lower.connect(net, snap(diode_pad.center().x), diode_pad.center().y, "met2")
    lower.draw(top)

    # diode row up to the MIM field
    diode_x = {net: snap(pads[0][1].center().x) for net, pads in diode_pins.items()}
    for net in UPPER_TRACKS:
        if net in diode_pins and net not in LOWER_TRACKS:
            pad = diode_pins[net][0][1]
            upper.connect(net, diode_x[net], pad.center().y, "met2")
        if net in field_pins:
            metal, pad = field_pins[net][0]
            if metal == "met4":
                upper.connect(net, snap(pad.center().x), pad.center().y, "met4")
            else:
                x = pad_x(field_pins[net], avoid=list(diode_x.values()))
                upper.connect(net, x, pad.center().y, "met2", pad_via=True)

    # clocks from the clock logic, past the diode row's far end
    for net in ("phi1", "phi2", "phi1s"):
        pad = clock_pins[net][0][1]
        x = snap(pad.center().x)
        if x < diodes.dbbox().right + 2.0:
            raise ValueError(f"{net} riser at x={x} would cross the diode row")
        upper.connect(net, x, pad.center().y, "met2")
    upper.draw(top)

    # label the ports and the probed inner nets in the top cell
    for net in PORTS.split():
        pads = clock_pins.get(net) if net in ("ck", "hold", "pd", "vdd", "vss") else diode_pins.get(net)
        metal, pad = pads[0]
        label(top, f"{metal}.label", net, pad.center().x, pad.center().y)
    for net, text in PROBED.items():
        metal, pad = clock_pins[net][0]
        label(top, f"{metal}.label", text, pad.center().x, pad.center().y)

    outline = top.dbbox()
    box(top, "boundary", outline.left, outline.bottom, outline.right, outline.top)
    return top


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pump_core.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    print("drawing pump_core")
    layout = new_layout()
    top = draw_pump_core(layout)
    size = top.dbbox()
    print(f"pump_core {size.width():.2f} x {size.height():.2f} um, {size.area():.0f} um2")
    for name, (area, perimeter) in WELLS.items():
        print(f"  island {name:4s} deep n-well {area} um2, {perimeter} um")
    layout.write(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
