"""Clock and bypass logic region"""

import os
import re
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import box, label, new_layout  # noqa: E402

# device rules, um
GATE_TO_CONTACT = 0.10
CONTACT = 0.17
CONTACT_PITCH = 0.34
DIFF_END = GATE_TO_CONTACT + CONTACT + 0.06
PAD_LICON = (-0.42, -0.25)
PAD_POLY = -0.50
POLY_OVERHANG = 0.15
IMPLANT = 0.125
HVNTM = 0.185
DEVICE_GAP = 0.40
BLOCK_GAP = 1.50

# rows, rails and routing channels, bottom to top
TAP_HEIGHT = 0.45
RAIL = 1.0
TRACK = 0.34
TRACK_PITCH = 0.50
TRACK_END = 0.20
VIA_PAD = 0.32
LOCAL_TRACKS = 6
GLOBAL_TRACKS = 8
P_ROW_HEIGHT = 4.0
NWELL_ENCLOSURE = 0.33

Y_VSS = 1.0
Y_NROW = 3.85
LOCAL_TOP = round(Y_NROW + 0.6 + LOCAL_TRACKS * TRACK_PITCH, 3)
Y_PROW = round(LOCAL_TOP + 0.5, 3)
Y_VDD = round(Y_PROW + P_ROW_HEIGHT + 0.40 + TAP_HEIGHT / 2, 3)
NWELL_TOP = round(Y_VDD + TAP_HEIGHT / 2 + NWELL_ENCLOSURE, 3)
GLOBAL_BOTTOM = round(Y_VDD + RAIL / 2 + 0.275, 3)

# outline and pins
PIN = 1.0
PIN_SPACING = 4.0
HEIGHT = round(max(GLOBAL_BOTTOM + GLOBAL_TRACKS * TRACK_PITCH + 0.5 + PIN, NWELL_TOP + 4.6), 2)
MARGIN = 5.0

PIN_ORDER = ["ck", "hold", "pd", "phi1", "phi2", "phi1s", "gate", "vdd", "vss"]


def grid(value):
    return round(value / 0.005) * 0.005


def contact(cell, name, x, y, half=CONTACT / 2):
    box(cell, name, x - half, y - half, x + half, y + half)


# devices

def mos(cell, kind, w, l, x, y, facing=1, flip=False):
    """Draw a g5v0d10v5 transistor; return its terminals.

    x is the gate centre and y the diffusion edge next to the gate contact.
    With facing=1 the diffusion grows upwards from y and the gate contact sits
    below it; with facing=-1 the drawing is mirrored about y.
    """
    half = l / 2 + DIFF_END
    side = -1 if flip else 1

    def rect(name, u1, v1, u2, v2):
        box(cell, name, x + side * u1, y + facing * v1, x + side * u2, y + facing * v2)

    # diffusion, implants and gate
    rect("diff", -half, 0, half, w)
    rect("nsdm" if kind == "n" else "psdm", -half - IMPLANT, -IMPLANT, half + IMPLANT, w + IMPLANT)
    if kind == "n":
        rect("hvntm", -half - HVNTM, -HVNTM, half + HVNTM, w + HVNTM)
    rect("poly", -l / 2, PAD_POLY, l / 2, w + POLY_OVERHANG)

    # gate contact
    rect("licon", -CONTACT / 2, PAD_LICON[0], CONTACT / 2, PAD_LICON[1])
    rect("npc", -CONTACT / 2 - 0.1, PAD_LICON[0] - 0.1, CONTACT / 2 + 0.1, PAD_LICON[1] + 0.1)
    rect("li", -CONTACT / 2, PAD_POLY, CONTACT / 2, PAD_LICON[1] + 0.08)

    # source and drain contacts
    count = max(1, int((w - 0.29) / CONTACT_PITCH + 1e-6) + 1)
    first = grid((w - (2 * count - 1) * CONTACT) / 2)
    last = first + (count - 1) * CONTACT_PITCH
    column = l / 2 + GATE_TO_CONTACT + CONTACT / 2
    terminals = {}
    for name, u in (("s", -column), ("d", column)):
        for index in range(count):
            v = first + index * CONTACT_PITCH
            rect("licon", u - CONTACT / 2, v, u + CONTACT / 2, v + CONTACT)
        rect("li", u - CONTACT / 2, first - 0.08, u + CONTACT / 2, last + CONTACT + 0.08)
        terminals[name] = (x + side * u, y + facing * (first - 0.08), y + facing * (last + CONTACT + 0.08))
    terminals["g"] = (x, y + facing * PAD_POLY, y + facing * PAD_POLY)
    return terminals


def tap(cell, kind, x1, x2, y, rail=True):
    """Draw a tap strip centred on y with licons, li, mcons and a met1 rail"""
    box(cell, "tap", x1, y - TAP_HEIGHT / 2, x2, y + TAP_HEIGHT / 2)
    box(cell, "nsdm" if kind == "n" else "psdm",
        x1 - IMPLANT, y - TAP_HEIGHT / 2 - IMPLANT, x2 + IMPLANT, y + TAP_HEIGHT / 2 + IMPLANT)
    count = int((x2 - x1 - 0.30 - CONTACT) / CONTACT_PITCH) + 1
    start = grid((x1 + x2 - (count - 1) * CONTACT_PITCH) / 2)
    for index in range(count):
        contact(cell, "licon", start + index * CONTACT_PITCH, y)
    box(cell, "li", x1 - 0.1, y - 0.165, x2 + 0.1, y + 0.165)
    if rail:
        count = int((x2 - x1 - 0.40 - CONTACT) / 0.36) + 1
        start = grid((x1 + x2 - (count - 1) * 0.36) / 2)
        for index in range(count):
            contact(cell, "mcon", start + index * 0.36, y)
        box(cell, "met1", x1, y - RAIL / 2, x2, y + RAIL / 2)


def via_stack(cell, x, y):
    """Draw via1 with met1 and met2 pads"""
    contact(cell, "via", x, y, 0.075)
    contact(cell, "met1", x, y, VIA_PAD / 2)
    contact(cell, "met2", x, y, VIA_PAD / 2)


# channel routing

class Channel:
    """Horizontal met1 tracks fed by vertical stubs from both sides"""

    def __init__(self, top, tracks, stub, clearance, downwards=True, first=()):
        self.top = top
        self.first = list(first)
        self.capacity = tracks
        self.stub = stub
        self.clearance = clearance
        self.downwards = downwards
        self.terminals = []
        self.blocked = []
        self.extra = {}

    def add(self, net, x, side, y):
        self.terminals.append((net, grid(x), side, y))

    def block(self, x):
        self.blocked.append(grid(x))

    def track_y(self, index):
        step = -TRACK_PITCH if self.downwards else TRACK_PITCH
        return self.top + step * (index + 0.5)

    def assign(self):
        nets = {}
        for net, x, side, y in self.terminals:
            nets.setdefault(net, []).append(x)
        for net, x in self.extra.items():
            nets.setdefault(net, []).append(x)
        above = {net: set() for net in nets}
        for index, (net1, x1, side1, _) in enumerate(self.terminals):
            for x in self.blocked:
                if abs(x - x1) < self.clearance:
                    raise ValueError(f"{net1} at {x1:.3f} runs into a blocked column")
            for net2, x2, side2, _ in self.terminals[index + 1:]:
                if net1 == net2 or abs(x1 - x2) >= self.clearance:
                    continue
                if side1 == side2:
                    raise ValueError(f"{net1} and {net2} share the column at {x1:.3f}")
                # the stub reaching in from the side where track 0 lies takes the earlier track
                leading = "hi" if self.downwards else "lo"
                early, late = (net1, net2) if side1 == leading else (net2, net1)
                above[late].add(early)
        span = {net: (min(xs), max(xs)) for net, xs in nets.items()}
        order, placed = {}, set()
        while len(placed) < len(nets):
            ready = sorted((net for net in nets if net not in placed and above[net] <= placed),
                           key=lambda net: (self.first.index(net) if net in self.first else len(self.first),
                                            span[net][0]))
            if not ready:
                raise ValueError("cyclic column constraints: " + ", ".join(sorted(set(nets) - placed)))
            right = -1e9
            index = len(set(order.values()))
            for net in ready:
                if span[net][0] - right >= 2 * TRACK_END + 0.2:
                    order[net] = index
                    right = span[net][1]
            placed |= {net for net in ready if net in order}
        if len(set(order.values())) > self.capacity:
            raise ValueError(f"channel needs {len(set(order.values()))} tracks, has {self.capacity}")
        self.order = order
        self.span = span
        return order

    def point(self, net):
        """Return the middle of a net's track, after draw"""
        left, right = self.span[net]
        return (left + right) / 2, self.track_y(self.order[net])

    def draw(self, cell):
        order = self.assign()
        for net, index in order.items():
            left, right = self.span[net]
            y = self.track_y(index)
            box(cell, "met1", left - TRACK_END, y - TRACK / 2, right + TRACK_END, y + TRACK / 2)
        for net, x, side, y_start in self.terminals:
            y = self.track_y(order[net])
            if self.stub == "li":
                end = y - CONTACT / 2 if side == "hi" else y + CONTACT / 2
                box(cell, "li", x - CONTACT / 2, y_start, x + CONTACT / 2, end)
                contact(cell, "mcon", x, y)
            else:
                end = y - VIA_PAD / 2 if side == "hi" else y + VIA_PAD / 2
                box(cell, "met2", x - VIA_PAD / 2, y_start, x + VIA_PAD / 2, end)
                via_stack(cell, x, y)


# blocks

class Block:
    """Transistor pairs over one local channel, with ports on met2"""

    def __init__(self, pairs, ports):
        self.pairs = pairs
        self.ports = ports

    def draw(self, cell, x0):
        """Draw from x0 (left diffusion edge); return port columns"""
        channel = Channel(LOCAL_TOP, LOCAL_TRACKS, "li", 0.36)
        cursor = x0
        rows = {"p": [], "n": []}
        ties = []

        def place(kind, device, x):
            name, w, l, drain, gate, source, *flip = device
            facing = 1 if kind == "p" else -1
            y = Y_PROW if kind == "p" else Y_NROW
            terminals = mos(cell, kind, w, l, x, y, facing, bool(flip and flip[0]))
            rows[kind].append((x - l / 2 - DIFF_END, x + l / 2 + DIFF_END, w))
            rail = "vdd" if kind == "p" else "vss"
            rail_edge = Y_VDD - 0.165 if kind == "p" else Y_VSS + 0.165
            side = "hi" if kind == "p" else "lo"
            for terminal, net in (("s", source), ("d", drain), ("g", gate)):
                tx, near, far = terminals[terminal]
                if net == rail:
                    box(cell, "li", tx - CONTACT / 2, far, tx + CONTACT / 2, rail_edge)
                elif kind == "p" and terminal == "g" and net == "vss":
                    tie(tx, near)
                else:
                    channel.add(net, tx, side, near)

        def tie(x, y):
            # run the resistor gate straight down to the p-tap strip
            ties.append(x)
            box(cell, "li", x - CONTACT / 2, y, x + CONTACT / 2, Y_VSS + 0.165)

        for pair in self.pairs:
            half = max(device[2] / 2 + DIFF_END for device in pair if device)
            x = grid(cursor + half)
            cursor = x + half + DEVICE_GAP
            for kind, device in zip("pn", pair):
                if device:
                    place(kind, device, x)
        for x in ties:
            channel.block(x)

        # port columns on met2, one per port net
        columns = {}
        taken = []
        for net in self.ports:
            centres = sorted({x for n, x, side, y in channel.terminals if n == net})
            candidates = [grid(x + shift) for shift in (0, -0.3, 0.3, -0.6, 0.6) for x in centres]
            for x in candidates:
                if all(abs(x - other) >= 0.6 for other in taken):
                    columns[net] = x
                    channel.extra[net] = x
                    taken.append(x)
                    break
            else:
                raise ValueError(f"no free port column for {net}")
        channel.draw(cell)
        self.channel = channel
        for net, x in columns.items():
            y = channel.track_y(channel.order[net])
            via_stack(cell, x, y)
            box(cell, "met2", x - VIA_PAD / 2, y, x + VIA_PAD / 2, GLOBAL_BOTTOM + 0.2)

        # row implants
        for kind, devices in rows.items():
            if not devices:
                continue
            left = min(extent[0] for extent in devices)
            right = max(extent[1] for extent in devices)
            tall = max(extent[2] for extent in devices)
            if kind == "p":
                box(cell, "psdm", left - IMPLANT, Y_PROW - IMPLANT, right + IMPLANT, Y_PROW + tall + IMPLANT)
            else:
                box(cell, "nsdm", left - IMPLANT, Y_NROW + IMPLANT, right + IMPLANT, Y_NROW - tall - IMPLANT)
                box(cell, "hvntm", left - HVNTM, Y_NROW + HVNTM, right + HVNTM, Y_NROW - tall - HVNTM)
        return columns, (x0, cursor - DEVICE_GAP)


# device lists: name, W, L, drain, gate, source[, flip]

def phase_block():
    return Block([
        (("MC7", 3.1, 3.1, "vdd", "na", "vdd"), None),
        (("MR7", 0.42, 20, "na", "vss", "p", True), None),
        (("MP7", 0.42, 0.5, "p", "a", "vdd", True), ("MN7", 0.42, 1, "na", "phi", "vss")),
        (("MP4", 4, 0.5, "phi", "b", "vdd"), ("MN4", 2, 0.5, "phi", "b", "vss")),
        (("MP3", 1, 0.5, "b", "a", "vdd"), ("MN3", 0.5, 0.5, "b", "a", "vss")),
        (("MP1B", 1, 1, "a", "clk", "x", True), ("MN1A", 0.42, 1, "a", "clk", "vss", True)),
        (("MP1A", 1, 1, "x", "fb_in", "w", True), ("MN1B", 0.42, 1, "a", "fb_in", "vss")),
        (("MP1C", 1, 0.5, "w", "pd", "vdd", True), ("MN1C", 0.42, 0.5, "a", "pd", "vss")),
        (("MP8", 0.42, 1, "fb_out", "na", "vdd"), ("MN8", 0.42, 1, "fb_out", "na", "vss")),
    ], ["clk", "fb_in", "phi", "fb_out", "pd"])


def inverter_block():
    return Block([
        (("MP0", 1, 0.5, "ckb", "ck", "vdd"), ("MN0", 0.5, 0.5, "ckb", "ck", "vss")),
    ], ["ck", "ckb"])


def bypass_block():
    return Block([
        (("MP0", 1, 0.5, "phi1b", "phi1", "vdd"), ("MN0", 0.5, 0.5, "phi1b", "phi1", "vss")),
        (("MP1A", 1, 0.5, "y1", "phi1", "vdd"), ("MN3A", 0.42, 1, "y4", "phi1", "vss", True)),
        (("MP1B", 1, 0.5, "holdb", "hold", "y1"), ("MN1B", 0.5, 0.5, "holdb", "hold", "y2")),
        (("MP3A", 0.42, 1, "y3", "phi1b", "vdd"), ("MN1A", 0.5, 0.5, "y2", "phi1b", "vss", True)),
        (("MP3B", 0.42, 1, "holdb", "held", "y3"), ("MN3B", 0.42, 1, "holdb", "held", "y4")),
        (("MP2", 1, 0.5, "held", "holdb", "vdd"), ("MN2", 0.5, 0.5, "held", "holdb", "vss")),
        (("MP4", 1, 0.5, "gate", "holdb", "vdd"), ("MN4", 0.5, 0.5, "gate", "holdb", "vss")),
        (("MP5A", 1, 0.5, "phi1sb", "phi1", "vdd"), ("MN5A", 1, 0.5, "phi1sb", "phi1", "x5")),
        (("MP5B", 1, 0.5, "phi1sb", "holdb", "vdd", True), ("MN5B", 1, 0.5, "x5", "holdb", "vss")),
        (("MP6", 4, 0.5, "phi1s", "phi1sb", "vdd"), ("MN6", 2, 0.5, "phi1s", "phi1sb", "vss")),
    ], ["phi1", "hold", "gate", "phi1s"])


# region

def draw_clock_region(layout, probes=None):
    """Draw the region; return the cell and its pin pads

    If probes is a dict, it receives one point on met1 for each of the inner
    nets na1, na2, fb1 and fb2. No labels are drawn for them.
    """
    cell = layout.create_cell("clock_region")
    phase_cell = layout.create_cell("clock_phase")

    # blocks from left to right: phase 1, inverter, phase 2 mirrored about the inverter, bypass
    inverter, phase, bypass = inverter_block(), phase_block(), bypass_block()
    phase_ports, phase_span = phase.draw(phase_cell, 0.0)
    phase_width = phase_span[1]
    phase1_x = MARGIN
    inverter_ports, inverter_span = inverter.draw(cell, phase1_x + phase_width + BLOCK_GAP)
    phase2_x = grid(inverter_span[1] + BLOCK_GAP)
    cell.insert(kdb.DCellInstArray(phase_cell.cell_index(), kdb.DTrans(kdb.DVector(phase1_x, 0))))
    cell.insert(kdb.DCellInstArray(phase_cell.cell_index(),
                                   kdb.DTrans(kdb.DTrans.M90, kdb.DVector(phase2_x + phase_width, 0))))
    bypass_ports, bypass_span = bypass.draw(cell, phase2_x + phase_width + BLOCK_GAP)
    device_right = bypass_span[1]

    # global channel: block ports below, pins above
    # The feedback nets take adjacent tracks between two vdd shields, so that each sees one shield
    # and the other feedback net, and their stubs differ by one pitch only.
    shields = ("vdd_shield_low", "vdd_shield_high")
    channel = Channel(GLOBAL_BOTTOM, GLOBAL_TRACKS, "met2", 0.5, downwards=False,
                      first=(shields[0], "fb2", "fb1", shields[1]))
    for net, column in inverter_ports.items():
        channel.add(net, column, "lo", GLOBAL_BOTTOM)
    names1 = {"clk": "ckb", "fb_in": "fb2", "phi": "phi1", "fb_out": "fb1", "pd": "pd"}
    names2 = {"clk": "ck", "fb_in": "fb1", "phi": "phi2", "fb_out": "fb2", "pd": "pd"}
    for port, column in phase_ports.items():
        channel.add(names1[port], phase1_x + column, "lo", GLOBAL_BOTTOM)
        channel.add(names2[port], phase2_x + phase_width - column, "lo", GLOBAL_BOTTOM)
    for net, column in bypass_ports.items():
        channel.add(net, column, "lo", GLOBAL_BOTTOM)
    feedback = [x for net, x, side, y in channel.terminals if net in ("fb1", "fb2")]
    for offset, net in zip((0.6, 1.2), shields):
        for x in (min(feedback) - offset, max(feedback) + offset):
            channel.add(net, x, "lo", GLOBAL_BOTTOM)

    # pins in order, each over its source where the order allows, clear of the port columns
    ports = [x for n, x, side, y in channel.terminals]
    wanted = {"ck": inverter_ports["ck"], "phi2": phase2_x + phase_width - phase_ports["phi"],
              "phi1s": bypass_ports["phi1s"], "gate": bypass_ports["gate"]}
    signals = PIN_ORDER[:7]
    pins = {}
    pin_x = MARGIN
    for net in signals:
        target = max(pin_x, wanted.get(net, pin_x))
        while any(abs(target - other) < 0.9 for other in ports):
            target = grid(target + 0.1)
        pins[net] = grid(target)
        pin_x = target + PIN_SPACING
    width = grid(device_right + MARGIN + 1.0)
    pins["vdd"] = grid(max(pin_x, width - 1.0 - PIN - PIN_SPACING))
    pins["vss"] = grid(pins["vdd"] + PIN_SPACING)
    width = grid(max(width, pins["vss"] + PIN / 2 + 1.0))
    for net in signals:
        channel.add(net, pins[net], "hi", HEIGHT - PIN)
    channel.draw(cell)
    for net, x, side, y in channel.terminals:
        if net in shields:
            box(cell, "met2", x - VIA_PAD / 2, Y_VDD - VIA_PAD / 2, x + VIA_PAD / 2, GLOBAL_BOTTOM + 0.1)
            contact(cell, "via", x, Y_VDD, 0.075)

    landing = {}
    for net, x in pins.items():
        pad = kdb.DBox(x - PIN / 2, HEIGHT - PIN, x + PIN / 2, HEIGHT)
        box(cell, "met2", pad.left, pad.bottom, pad.right, pad.top)
        landing[net] = [("met2", pad)]

    # rails, taps and supply straps
    left = MARGIN - 0.6
    right = pins["vss"] + PIN / 2
    tap(cell, "p", left, device_right + 0.6, Y_VSS)
    box(cell, "met1", left, Y_VSS - RAIL / 2, right, Y_VSS + RAIL / 2)
    nwell = (MARGIN - 0.4, Y_PROW - NWELL_ENCLOSURE, device_right + 0.4, NWELL_TOP)
    box(cell, "nwell", *nwell)
    tap(cell, "n", nwell[0] + NWELL_ENCLOSURE + 0.1, nwell[2] - NWELL_ENCLOSURE - 0.1, Y_VDD)
    box(cell, "met1", left, Y_VDD - RAIL / 2, pins["vdd"] + PIN / 2, Y_VDD + RAIL / 2)
    for net, y in (("vdd", Y_VDD), ("vss", Y_VSS)):
        x = pins[net]
        box(cell, "met2", x - PIN / 2, y - RAIL / 2, x + PIN / 2, HEIGHT)
        for dx in (-0.25, 0.25):
            for dy in (-0.25, 0.25):
                contact(cell, "via", x + dx, y + dy, 0.075)
    box(cell, "hvi", MARGIN - 1.2, Y_VSS - 0.6, device_right + 1.2, nwell[3] + 0.5)
    box(cell, "boundary", 0, 0, width, HEIGHT)

    # probe points on the inner tracks
    if probes is not None:
        x, y = phase.channel.point("na")
        probes["na1"] = ("met1", kdb.DPoint(phase1_x + x, y))
        probes["na2"] = ("met1", kdb.DPoint(phase2_x + phase_width - x, y))
        for net in ("fb1", "fb2"):
            probes[net] = ("met1", kdb.DPoint(*channel.point(net)))
    return cell, landing


# LVS netlist

def schematic(root):
    with open(os.path.join(root, "cells", "nocdrv.sp")) as handle:
        nocdrv = handle.read()
    with open(os.path.join(root, "cells", "bypass.sp")) as handle:
        bypass = handle.read()

    # strip the switch and its node1 port, keeping gate as a port
    bypass = re.sub(r"(?m)^\* bypass switch.*\n(^\*.*\n)*^XMSW .*\n\n?", "", bypass)
    header = re.search(r"(?m)^\.subckt bypass (.*)$", bypass)
    ports = [port for port in header.group(1).split() if port != "node1"]
    if "XMSW" in bypass or "gate" not in ports:
        raise ValueError("unexpected bypass netlist")
    bypass = bypass.replace(header.group(0), ".subckt bypass_logic " + " ".join(ports))
    bypass = bypass.replace(".ends bypass", ".ends bypass_logic")
    return ("* clock_region, nocdrv and the bypass logic without its switch\n\n"
            + nocdrv + "\n" + bypass + "\n"
            + ".subckt clock_region " + " ".join(PIN_ORDER) + "\n"
            + "Xnocdrv ck pd phi1 phi2 vdd vss nocdrv\n"
            + "Xbypass " + " ".join(ports) + " bypass_logic\n"
            + ".ends clock_region\n")


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = os.path.join(root, "build", "clock")
    os.makedirs(out, exist_ok=True)

    print("drawing clock_region")
    layout = new_layout()
    probes = {}
    cell, pins = draw_clock_region(layout, probes)
    for net, pads in pins.items():
        for name, pad in pads:
            label(cell, name + ".label", net, pad.center().x, pad.center().y)
    bbox = cell.dbbox()
    print(f"size {bbox.width():.3f} x {bbox.height():.3f} um")
    for net in PIN_ORDER:
        pad = pins[net][0][1]
        print(f"pin {net:6s} met2 ({pad.left:.3f}, {pad.bottom:.3f}) ({pad.right:.3f}, {pad.top:.3f})")
    for net, (name, point) in probes.items():
        print(f"probe {net:6s} {name} ({point.x:.3f}, {point.y:.3f})")
    layout.write(os.path.join(out, "clock_region.gds"))
    with open(os.path.join(out, "clock_region.sp"), "w") as handle:
        handle.write(schematic(root))
    print("wrote build/clock/clock_region.gds and clock_region.sp")


if __name__ == "__main__":
    main()
