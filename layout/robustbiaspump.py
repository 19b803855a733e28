"""robustbiaspump macro layout"""

import os
import sys

import klayout.db as kdb

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "flow"))
from common import LAYERS, box, label, write_cell  # noqa: E402
from def_pins import PinError, check, read_def, read_plan  # noqa: E402

BUILD = "build"
BLOCK_GDS = {
    "pump_core": f"{BUILD}/gds/pump_core.gds",
    "ls_up": f"{BUILD}/gds/ls_up.gds",
    "presence": f"{BUILD}/gds/presence.gds",
    "discharge": f"{BUILD}/gds/discharge.gds",
    "counter": f"{BUILD}/flow/counter.gds",
}
COUNTER_DEF = f"{BUILD}/flow/counter.def"
COUNTER_PLAN = "flow/pins.txt"

LOGIC_PINS = ["clk", "rst_n", "en"] + [f"len{bit}" for bit in range(9, -1, -1)]

# cuts: size, pitch, and the enclosure of the metal below and above (all round, one pair of sides)
CUTS = {
    "via": (0.15, 0.32, (0.055, 0.085), (0.055, 0.085)),
    "via2": (0.20, 0.40, (0.040, 0.085), (0.065, 0.065)),
    "via3": (0.20, 0.40, (0.060, 0.090), (0.065, 0.065)),
}
METALS = ["met1", "met2", "met3", "met4"]
CUT_BELOW = {"via": "met1", "via2": "met2", "via3": "met3"}

# wires
STUB = 0.30
LINE = 0.40
STRAP = 1.60
OUT_WIDTH = 1.0

# floorplan, um
COUNTER_X, COUNTER_Y = 5.0, 12.5
CORE_X = 1.0
CORE_GAP = 10.0
ROW_Y = 9.5
CELL_GAP = 1.5
DISCHARGE_GAP = 2.0
EDGE = 1.0

# supply straps on met3 across the macro: (bottom, top)
STRAPS = {"vlogic": (1.0, 3.5), "vdd": (4.5, 7.0), "vss": (8.0, 11.4)}

# channel above the shifters: absent and pd lines, and where the shifted signals turn up to met3
ABSENT_ABOVE = 1.5
PD_ABOVE = 3.1
TURN_ABOVE_LINES = 2.3
JOG = {"ck": 70.0, "pd": 75.0}

# pump_core's out leaves on met4 at this height of the core, below its MIM field
OUT_Y = 40.0

# Columns drawn at a fixed x in a block's own coordinates, where its port is wider than one
# column; the other ports take theirs at the label. The vss stacks land on the block's rail.
SHIFTER_COLUMNS = {"vlogic": 1.0, "in": 2.9, "vdd": 6.3}
SHIFTER_VSS = (3.5, 8.0)
PRESENCE_COLUMNS = {"vdd": 10.5}
PRESENCE_VSS = (4.5, 12.0)
DISCHARGE_COLUMNS = {"vdd": 11.7, "out": 19.9}
DISCHARGE_VSS = (5.0, 14.0)


class MacroError(Exception):
    pass


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


# blocks

class Block:
    """A block's GDS placed in the macro, with its port labels, metal and MIM layer in macro coordinates"""

    def __init__(self, layout, name, x, y):
        path = BLOCK_GDS[name]
        if not os.path.exists(path):
            raise MacroError(f"{path} is missing: build the blocks first (make gds flow)")
        source = kdb.Layout()
        source.read(path)
        top = source.top_cell()
        if top.name != name:
            raise MacroError(f"{path}: top cell {top.name}, expected {name}")
        self.name = name
        self.box = top.dbbox()
        self.cell = layout.cell(name) or layout.create_cell(name)
        if self.cell.is_empty():
            self.cell.copy_tree(top)
        self.x, self.y = x, y
        self.ports = {}
        self.metal = {}
        for metal in METALS + ["met5", "capm"]:
            number = {"met5": (72, 20)}.get(metal, LAYERS.get(metal))
            index = source.find_layer(*number)
            region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
            self.metal[metal] = region.merged().moved(kdb.Vector(round(x * 1000), round(y * 1000)))
            marks = LAYERS.get(metal + ".label")
            index = source.find_layer(*marks) if marks else None
            if index is None:
                continue
            shapes = top.begin_shapes_rec(index)
            while not shapes.at_end():
                if shapes.shape().is_text():
                    text = shapes.shape().text.transformed(shapes.trans())
                    self.ports[text.string] = (metal, snap(x + text.x * source.dbu), snap(y + text.y * source.dbu))
                shapes.next()

    def place(self, top):
        top.insert(kdb.DCellInstArray(self.cell.cell_index(), kdb.DTrans(kdb.DVector(self.x, self.y))))

    def mim_field(self):
        """The block's MIM capacitor layer, in macro coordinates"""
        if self.metal["capm"].is_empty():
            raise MacroError(f"{self.name}: no MIM capacitor layer to keep wires off")
        return self.metal["capm"]

    def port(self, name):
        if name not in self.ports:
            raise MacroError(f"{self.name}: no port {name} labelled in {BLOCK_GDS[self.name]}")
        return self.ports[name]

    def at(self, x, y):
        return snap(self.x + x), snap(self.y + y)

    def pin_box(self, pin):
        """A DEF pin's box, in macro coordinates"""
        x1, y1, x2, y2 = pin.box
        return self.at(x1, y1) + self.at(x2, y2)

    @property
    def right(self):
        return snap(self.x + self.box.right)

    @property
    def top(self):
        return snap(self.y + self.box.top)

    def encloses(self, metal, rect, what):
        """Stop unless the block's own metal covers a landing"""
        want = kdb.Region(kdb.DBox(*rect).to_itype(0.001))
        if not (want - self.metal[metal]).is_empty():
            raise MacroError(f"{self.name}: {what} at ({(rect[0] + rect[2]) / 2:.3f}, {(rect[1] + rect[3]) / 2:.3f}) "
                             f"lands off the block's {metal}; has its port moved?")


# drawing

def cut(cell, name, x, y, long_axis="x"):
    """One cut, with the landing that the metal above needs drawn and the one below returned"""
    size, _, below, above = CUTS[name]
    half = size / 2
    box(cell, name, x - half, y - half, x + half, y + half)
    wide, narrow = above[1], above[0]
    ax, ay = (wide, narrow) if long_axis == "x" else (narrow, wide)
    wide, narrow = below[1], below[0]
    bx, by = (wide, narrow) if long_axis == "x" else (narrow, wide)
    return (x - half - bx, y - half - by, x + half + bx, y + half + by), (x - half - ax, y - half - ay,
                                                                         x + half + ax, y + half + ay)


def via_on_block(cell, block, name, x, y, what, long_axis="x"):
    """A cut onto a block's metal, with both landings drawn

    The block's metal must enclose the cut on every side. The lower landing is drawn as well,
    because a port narrower than the cut's wider enclosure needs it on two sides.
    """
    lower, upper = cut(cell, name, x, y, long_axis)
    size, _, below, _ = CUTS[name]
    reach = size / 2 + below[0]
    block.encloses(CUT_BELOW[name], (x - reach, y - reach, x + reach, y + reach), what)
    box(cell, CUT_BELOW[name], *lower)
    upper_metal = METALS[METALS.index(CUT_BELOW[name]) + 1]
    box(cell, upper_metal, *upper)


def via_array(cell, name, x1, y1, x2, y2):
    """Cuts filling a box that both metals cover with room to spare"""
    size, pitch, below, above = CUTS[name]
    margin = max(below[1], above[1])
    columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch) + 1)
    rows = max(1, int((y2 - y1 - 2 * margin - size) / pitch) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            x, y = snap(x0 + column * pitch), snap(y0 + row * pitch)
            box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def vertical(cell, metal, x, y1, y2, width):
    box(cell, metal, snap(x - width / 2), min(y1, y2), snap(x + width / 2), max(y1, y2))


def horizontal(cell, metal, y, x1, x2, width):
    box(cell, metal, min(x1, x2), snap(y - width / 2), max(x1, x2), snap(y + width / 2))


def landing(cell, metal, x, y, size=0.5):
    box(cell, metal, snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2))


def column_to_strap(cell, block, port, x, net):
    """A met2 column from a block's met1 port down to its met3 strap"""
    _, _, y = block.port(port)
    via_on_block(cell, block, "via", x, y, f"{port} column", long_axis="y")
    bottom, top = STRAPS[net]
    strap_y = snap((bottom + top) / 2)
    vertical(cell, "met2", x, y + 0.16, strap_y - 0.185, STUB)
    cut(cell, "via2", x, strap_y, long_axis="y")


def vss_stack(cell, block, x, y):
    """A via1 and via2 stack from a block's vss rail onto the vss strap under it"""
    via_on_block(cell, block, "via", x, y, "vss rail")
    landing(cell, "met2", x, y, 0.37)
    cut(cell, "via2", x, y)
    if not STRAPS["vss"][0] + 0.165 <= y <= STRAPS["vss"][1] - 0.165:
        raise MacroError(f"{block.name}: vss rail at y {y:.3f} is off the vss strap")


def stub_up(cell, block, port, y_top, column=None):
    """A met2 stub from a block's met1 port up to a met3 line, with the via2 onto it"""
    _, port_x, port_y = block.port(port)
    x = port_x if column is None else column
    via_on_block(cell, block, "via", x, port_y, f"{port} stub", long_axis="y")
    vertical(cell, "met2", x, port_y - 0.16, y_top + 0.185, STUB)
    cut(cell, "via2", x, y_top, long_axis="y")
    landing(cell, "met3", x, y_top, LINE)
    return x


# the macro

def counter_pins(def_path=COUNTER_DEF, plan_path=COUNTER_PLAN):
    """The routed counter's pin boxes from its DEF, after the same check that the flow makes"""
    try:
        with open(def_path) as handle:
            die, pins = read_def(handle.read())
        with open(plan_path) as handle:
            plan = read_plan(handle.read())
    except (OSError, PinError) as error:
        raise MacroError(f"counter pins: {error}") from error
    problems = check(die, pins, plan)
    if problems:
        raise MacroError("counter pins moved: " + "; ".join(problems))
    for edge, names in plan:
        for name in names:
            pin = pins[name]
            if pin.layer != "met3":
                raise MacroError(f"counter pin {name} is on {pin.layer}; the macro's wires reach met3 pins")
    return die, pins


def draw_macro(layout):
    top = layout.create_cell("robustbiaspump")
    die, pins = counter_pins()

    # counter at the logic pins' edge, the shifter row beside it under the core's control pads
    counter = Block(layout, "counter", COUNTER_X, COUNTER_Y)
    if abs(counter.box.width() - (die[2] - die[0])) > 1e-3 or abs(counter.box.height() - (die[3] - die[1])) > 1e-3:
        raise MacroError("counter GDS and DEF differ in size")
    shifter = Block(layout, "ls_up", 0, 0)
    core = Block(layout, "pump_core", CORE_X, snap(COUNTER_Y + counter.box.height() + CORE_GAP))

    # line the hold shifter's output up with the core's hold pad
    _, hold_pad_x, _ = core.port("hold")
    _, out_x, _ = shifter.port("out")
    pitch = snap(shifter.box.width() + CELL_GAP)
    first_x = snap(hold_pad_x - out_x - pitch)
    if first_x < counter.right + 5.0:
        raise MacroError("the shifter row runs into the counter")
    shifters = {net: Block(layout, "ls_up", snap(first_x + index * pitch), ROW_Y)
                for index, net in enumerate(("ck", "hold", "pd"))}
    presence = Block(layout, "presence", snap(first_x + 3 * pitch), ROW_Y)
    discharge = Block(layout, "discharge", snap(presence.right + DISCHARGE_GAP), ROW_Y)
    for block in [counter, core, presence, discharge] + list(shifters.values()):
        block.place(top)

    width = snap(core.right + EDGE)
    height = snap(core.top + EDGE)

    # supply straps across the macro
    for net, (bottom, upper) in STRAPS.items():
        box(top, "met3", 0, bottom, width, upper)
        label(top, "met3.label", net, 1.0, snap((bottom + upper) / 2))

    # counter supplies: its met4 stripes run down onto the straps
    for stripe_x, net, start in ((19.09, "vss", 5.2), (46.23, "vss", 5.2), (32.66, "vlogic", 7.92),
                                 (59.8, "vlogic", 7.92)):
        x = snap(COUNTER_X + stripe_x)
        stripe_bottom = snap(COUNTER_Y + start)
        counter.encloses("met4", (x - STRAP / 2, stripe_bottom, x + STRAP / 2, stripe_bottom + 0.5), "supply stripe")
        bottom, upper = STRAPS[net]
        vertical(top, "met4", x, bottom, stripe_bottom + 0.5, STRAP)
        via_array(top, "via3", x - STRAP / 2, bottom, x + STRAP / 2, upper)

    # logic pins from the west edge onto the counter's west pins, drawn over each pin's box
    for name in LOGIC_PINS:
        pin = pins[f"len[{name[3:]}]" if name.startswith("len") else name]
        x1, y1, x2, y2 = counter.pin_box(pin)
        box(top, "met3", 0, y1, x2, y2)
        label(top, "met3.label", name, 0.2, snap((y1 + y2) / 2))

    # shifters: supplies, vss rails and the inputs and outputs
    for net, block in shifters.items():
        column_to_strap(top, block, "vlogic", block.at(SHIFTER_COLUMNS["vlogic"], 0)[0], "vlogic")
        column_to_strap(top, block, "vdd", block.at(SHIFTER_COLUMNS["vdd"], 0)[0], "vdd")
        for x in SHIFTER_VSS:
            vss_stack(top, block, block.at(x, 0)[0], block.port("vss")[2])

    # presence: supplies and vss rail
    column_to_strap(top, presence, "vlogic", presence.port("vlogic")[1], "vlogic")
    column_to_strap(top, presence, "vdd", presence.at(PRESENCE_COLUMNS["vdd"], 0)[0], "vdd")
    for x in PRESENCE_VSS:
        vss_stack(top, presence, presence.at(x, 0)[0], presence.port("vss")[2])

    # discharge: supplies and vss rail
    column_to_strap(top, discharge, "vdd", discharge.at(DISCHARGE_COLUMNS["vdd"], 0)[0], "vdd")
    for x in DISCHARGE_VSS:
        vss_stack(top, discharge, discharge.at(x, 0)[0], discharge.port("vss")[2])

    # absent: presence's output onto every shifter's set input
    row_top = snap(ROW_Y + shifter.box.height())
    absent_y = snap(row_top + ABSENT_ABOVE)
    ends = [stub_up(top, presence, "absent", absent_y)]
    for block in shifters.values():
        ends.append(stub_up(top, block, "set", absent_y))
    horizontal(top, "met3", absent_y, min(ends) - LINE / 2, max(ends) + LINE / 2, LINE)

    # counter outputs across to the shifter inputs, drawn over each east pin's box
    lines = {"ck": "pump_clk", "hold": "hold", "pd": "discharge"}
    turn_y = 0.0
    for net, pin_name in lines.items():
        pin = pins[pin_name]
        x1, y1, x2, y2 = counter.pin_box(pin)
        box(top, "met3", x1, y1, x2, y2)
        y = snap((y1 + y2) / 2)
        if y < snap(row_top + PD_ABOVE + 1.0):
            raise MacroError(f"counter pin {pin_name} is below the shifter channel")
        block = shifters[net]
        x = stub_up(top, block, "in", y, column=block.at(SHIFTER_COLUMNS["in"], 0)[0])
        horizontal(top, "met3", y, x2, x + LINE / 2, LINE)
        turn_y = max(turn_y, y)
    turn_y = snap(turn_y + TURN_ABOVE_LINES)

    # shifted signals up to the core's control pads on met3, pd also across to the discharge switch
    for net, block in shifters.items():
        _, pad_x, pad_y = core.port(net)
        x = stub_up(top, block, "out", turn_y)
        jog_y = JOG.get(net, turn_y)
        vertical(top, "met3", x, turn_y, jog_y, LINE)
        horizontal(top, "met3", jog_y, min(x, pad_x) - LINE / 2, max(x, pad_x) + LINE / 2, LINE)
        vertical(top, "met3", pad_x, jog_y, pad_y, LINE)
        lower, upper = cut(top, "via2", pad_x, pad_y, long_axis="y")
        core.encloses("met2", lower, f"{net} pad")
        landing(top, "met3", pad_x, pad_y, LINE)
        if net == "pd":
            pd_y = snap(row_top + PD_ABOVE)
            cut(top, "via2", x, pd_y, long_axis="y")
            landing(top, "met3", x, pd_y, LINE)
            end = stub_up(top, discharge, "pd", pd_y)
            horizontal(top, "met3", pd_y, x - LINE / 2, end + LINE / 2, LINE)

    # core supplies: vss up on met3 from the top strap, vdd on met4 across the others
    for net in ("vss", "vdd"):
        _, pad_x, _ = core.port(net)
        pad_bottom, pad_top = snap(core.y + 14.0), snap(core.y + 19.3)
        metal = "met3" if net == "vss" else "met4"
        vertical(top, metal, pad_x, STRAPS[net][0], pad_top, STRAP)
        if net == "vdd":
            via_array(top, "via3", pad_x - STRAP / 2, STRAPS[net][0], pad_x + STRAP / 2, STRAPS[net][1])
            box(top, "met3", pad_x - STRAP / 2, pad_bottom, pad_x + STRAP / 2, pad_top)
            via_array(top, "via3", pad_x - STRAP / 2, pad_bottom, pad_x + STRAP / 2, pad_top)
        for step in range(int((pad_top - pad_bottom - 0.6) / 0.4) + 1):
            y = snap(pad_bottom + 0.4 + step * 0.4)
            lower, _ = cut(top, "via2", pad_x, y, long_axis="y")
            core.encloses("met2", lower, f"{net} pad")

    # out: from the core's out pad onto met4, across to the east edge, and down to the discharge switch
    _, out_x, _ = core.port("out")
    out_y = snap(core.y + OUT_Y)
    for offset in (-0.2, 0.2):
        lower, _ = cut(top, "via2", out_x, snap(out_y + offset), long_axis="y")
        core.encloses("met2", lower, "out pad")
        cut(top, "via3", out_x, snap(out_y + offset), long_axis="y")
    box(top, "met3", out_x - 0.25, snap(out_y - 0.5), out_x + 0.25, snap(out_y + 0.5))
    horizontal(top, "met4", out_y, snap(out_x - 0.5), width, OUT_WIDTH)
    label(top, "met4.label", "out", snap(width - 0.5), out_y)

    _, _, switch_y = discharge.port("out")
    switch_x = discharge.at(DISCHARGE_COLUMNS["out"], 0)[0]
    via_on_block(top, discharge, "via", switch_x, switch_y, "out")
    landing(top, "met2", switch_x, switch_y, 0.37)
    cut(top, "via2", switch_x, switch_y)
    landing(top, "met3", switch_x, switch_y)
    cut(top, "via3", switch_x, switch_y)
    vertical(top, "met4", switch_x, snap(switch_y - 0.5), snap(out_y + OUT_WIDTH / 2), OUT_WIDTH)

    # keep every top-level wire off the MIM field, whose stray ratios the model measures
    field = core.mim_field()
    for metal in METALS:
        index = layout.find_layer(*LAYERS[metal])
        if index is not None and not (kdb.Region(top.shapes(index)) & field).is_empty():
            raise MacroError(f"a top-level {metal} wire crosses pump_core's MIM field")

    box(top, "boundary", 0, 0, width, height)
    return top


if __name__ == "__main__":
    try:
        write_cell("robustbiaspump", draw_macro)
    except MacroError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
