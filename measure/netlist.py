# SPICE netlist reader and flattener

import re
from dataclasses import dataclass, field
from pathlib import Path

from measure import MeasureError

KIT_TERMINALS = (
    ("sky130_fd_pr__nfet_", ("d", "g", "s", "b")),
    ("sky130_fd_pr__pfet_", ("d", "g", "s", "b")),
    ("sky130_fd_pr__special_nfet_", ("d", "g", "s", "b")),
    ("sky130_fd_pr__cap_mim_", ("c0", "c1")),
    ("sky130_fd_pr__diode_", ("a", "c")),
    ("sky130_fd_pr__model__parasitic__diode_", ("a", "c")),
)

# The discharge island's p-well junction is the kit's pw2dn without its series resistance, as a
# .model of the simulation-only include, and is rated as the kit's pw2dn.
JUNCTION_MODELS = {"pw2dn_island": ("a", "c")}
# The tie cells of the standard cell library hold a short poly resistor, which has no voltage rating
# of its own and is listed with the ideal elements.
UNRATED_MODELS = ("sky130_fd_pr__res_generic_po",)
GROUND = ("0", "gnd")
TOKEN = re.compile(r"""(?:[^\s{'"]+|\{[^}]*\}|'[^']*'|"[^"]*")+""")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*")
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}


class NetlistError(MeasureError):
    pass


@dataclass
class Element:
    name: str
    tokens: list
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    where: str
    elements: list = field(default_factory=list)


@dataclass
class Netlist:
    subcircuits: dict
    top: list
    global_nodes: set


@dataclass
class KitDevice:
    name: str
    model: str
    terminals: dict


@dataclass
class IdealElement:
    name: str
    nodes: tuple
    value: str


def kit_terminals(model):
    if model in JUNCTION_MODELS:
        return JUNCTION_MODELS[model]
    for prefix, terminals in KIT_TERMINALS:
        if model.startswith(prefix):
            return terminals
    return None


def statements(path, has_title):
    path = Path(path)
    try:
        text = path.read_text(encoding="latin-1")
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error.strerror})") from None

    # join continuations and drop comments
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if has_title and number == 1:
            continue
        line = re.sub(r"(;|(^|\s)\$).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path.name}:{number}: continuation line with nothing to continue")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([f"{path.name}:{number}", line])

    # split into lowercase tokens, skipping control blocks
    in_control = False
    for where, line in joined:
        tokens = TOKEN.findall(re.sub(r"\s*=\s*", "=", line.lower()))
        keyword = tokens[0]
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif keyword == ".end":
            return
        elif not in_control:
            yield where, tokens


def read_netlist(paths):
    paths = [Path(path) for path in paths]
    read = {path.resolve() for path in paths}
    subcircuits = {}
    top = []
    global_nodes = set()
    for index, path in enumerate(paths):
        open_definitions = []
        for where, tokens in statements(path, has_title=index == 0):
            keyword = tokens[0]
            body = open_definitions[-1].elements if open_definitions else top

            # definitions
            if keyword == ".subckt":
                if len(tokens) < 2:
                    raise NetlistError(f"{where}: .subckt without a name")
                ports = [token for token in tokens[2:] if "=" not in token]
                if "params:" in ports:
                    ports = ports[:ports.index("params:")]
                definition = Subcircuit(tokens[1], ports, where)
                if definition.name in subcircuits:
                    raise NetlistError(f"{where}: subcircuit {definition.name} is defined twice")
                subcircuits[definition.name] = definition
                open_definitions.append(definition)
            elif keyword == ".ends":
                if not open_definitions:
                    raise NetlistError(f"{where}: .ends without .subckt")
                open_definitions.pop()

            # Kit files are skipped. A relative include must be one of the files read,
            # because its devices would otherwise be missed without notice.
            elif keyword in (".include", ".inc") or (keyword == ".lib" and len(tokens) > 2):
                target = tokens[1].strip("'\"") if len(tokens) > 1 else ""
                if target and not Path(target).is_absolute():
                    if (path.parent / target).resolve() not in read:
                        raise NetlistError(f"{where}: includes {target}, which is not among the files read")
            elif keyword == ".global":
                global_nodes.update(tokens[1:])
            elif not keyword.startswith("."):
                body.append(Element(keyword, tokens, where))
        if open_definitions:
            raise NetlistError(f"{open_definitions[-1].where}: subcircuit {open_definitions[-1].name} has no .ends")
    return Netlist(subcircuits, top, global_nodes)


def read_params(path):
    params = {}
    depth = 0
    for where, tokens in statements(path, has_title=True):
        if tokens[0] == ".subckt":
            depth += 1
        elif tokens[0] == ".ends":
            depth -= 1
        elif tokens[0] == ".param" and depth == 0:
            for token in tokens[1:]:
                name, equals, value = token.partition("=")
                if not equals:
                    raise NetlistError(f"{where}: garbled .param token {token}")
                params[name] = value
    return params


def param_value(params, name):
    seen = []
    while name in params and name not in seen:
        seen.append(name)
        text = params[name].strip("{}'\"").strip()
        match = NUMBER.fullmatch(text)
        if match:
            return float(match.group(1)) * SCALE[match.group(2)]
        name = text
    if not seen:
        raise NetlistError(f"no .param {name} in the deck")
    raise NetlistError(f"cannot evaluate .param {seen[0]} ({params[seen[0]]}), a plain number is needed")


def kit_devices(netlist, within):
    """Flatten the netlist and return the kit devices and ideal C and R elements under every instance of `within`."""
    if within not in netlist.subcircuits:
        raise NetlistError(f"no subcircuit {within} in the netlist")
    devices = []
    ideals = []
    instances = []

    def node_name(node, prefix, mapping):
        if node in GROUND:
            return "0"
        if node in mapping:
            return mapping[node]
        if node in netlist.global_nodes:
            return node
        return prefix + node

    def walk(elements, prefix, mapping, inside, stack):
        for element in elements:
            full = prefix + element.name
            letter = element.name[0]
            positional = [token for token in element.tokens[1:] if "=" not in token and token != "params:"]

            # subcircuit instances and kit subcircuits
            if letter == "x":
                if len(positional) < 2:
                    raise NetlistError(f"{element.where}: instance {element.name} has no model")
                model = positional[-1]
                nodes = [node_name(node, prefix, mapping) for node in positional[:-1]]
                if model in netlist.subcircuits:
                    definition = netlist.subcircuits[model]
                    if model in stack:
                        raise NetlistError(f"{element.where}: subcircuit {model} instantiates itself")
                    if len(nodes) != len(definition.ports):
                        raise NetlistError(f"{element.where}: {element.name} has {len(nodes)} nodes, {model} has {len(definition.ports)} ports")
                    if model == within:
                        instances.append(full)
                    walk(definition.elements, full + ".", dict(zip(definition.ports, nodes)),
                         inside or model == within, stack + [model])
                elif kit_terminals(model):
                    add_device(element, full, model, nodes, inside)
                elif model in UNRATED_MODELS:
                    if len(nodes) != 2:
                        raise NetlistError(f"{element.where}: {element.name} has {len(nodes)} nodes, {model} has 2")
                    if inside:
                        ideals.append(IdealElement(full, tuple(nodes), model))
                else:
                    raise NetlistError(f"{element.where}: {element.name} uses {model}, neither a subcircuit in the netlist nor a known kit device")

            # diodes and transistors must use kit models inside the circuit under check
            elif letter in "dm" and inside:
                count = 2 if letter == "d" else 4
                if len(positional) <= count or not kit_terminals(positional[count]):
                    raise NetlistError(f"{element.where}: {element.name} is not a kit device, so it has no rating")
                nodes = [node_name(node, prefix, mapping) for node in positional[:count]]
                add_device(element, full, positional[count], nodes, inside)

            # ideal loads
            elif letter in "cr" and inside:
                if len(element.tokens) < 3:
                    raise NetlistError(f"{element.where}: {element.name} needs two nodes")
                nodes = tuple(node_name(node, prefix, mapping) for node in element.tokens[1:3])
                ideals.append(IdealElement(full, nodes, " ".join(element.tokens[3:])))

    def add_device(element, full, model, nodes, inside):
        terminals = kit_terminals(model)
        if len(nodes) != len(terminals):
            raise NetlistError(f"{element.where}: {element.name} has {len(nodes)} nodes, {model} has {len(terminals)} terminals")
        if inside:
            devices.append(KitDevice(full, model, dict(zip(terminals, nodes))))

    walk(netlist.top, "", {}, False, [])
    if not instances:
        raise NetlistError(f"no instance of {within} at or below the top level")
    return devices, ideals


def run_devices(folder, within):
    """Read a run folder's deck and cells, and return the deck's path, the kit devices under
    `within` and their models, reporting what was found."""
    deck = Path(folder) / "run.sp"
    print(f"reading {deck.name} and cells.spice in {folder}")
    devices, ideals = kit_devices(read_netlist([deck, Path(folder) / "cells.spice"]), within)
    models = sorted({device.model for device in devices})
    print(f"found {len(devices)} kit devices of {len(models)} models under {within}, "
          f"and {len(ideals)} ideal C and R elements without a rating")
    return deck, devices, models
