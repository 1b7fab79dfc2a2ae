# Loop opening in the core netlist

import os
import re
from pathlib import Path

GROUND = "0"
MOS_POLARITY = {
    "sg13_lv_nmos": "n",
    "sg13_lv_pmos": "p",
    "sg13_hv_nmos": "n",
    "sg13_hv_pmos": "p",
}
TWO_NODE_KINDS = "rcldvi"


class NetlistError(Exception):
    pass


# Bench nets of the core's ports, shared by the command benches
CORE_PORT_NETS = {
    "in": "in",
    "out": "out",
    "iref": "iref",
    "rst_n": "rst_n",
    "nbias": "nbias",
    "vdd": "vdd",
    "vss": "0",
}


def core_instance(ports, cell, extra=()):
    nodes = []
    for port in ports:
        node = CORE_PORT_NETS.get(port.lower())
        if node is None:
            raise NetlistError(f"port {port} of {cell} has no bench net")
        nodes.append(node)
    return " ".join(["Xcore"] + nodes + [node.lower() for node in extra] + [cell])


class Element:
    def __init__(self, name, nodes, tail, line):
        self.name = name
        self.nodes = list(nodes)
        self.tail = list(tail)
        self.line = line

    @property
    def kind(self):
        return self.name[0].lower()

    @property
    def model(self):
        if self.kind in "mx":
            return self.tail[0]
        return None

    def text(self):
        return " ".join([self.name] + self.nodes + self.tail)


class Subcircuit:
    def __init__(self, name, ports, params, line):
        self.name = name
        self.ports = ports
        self.params = params
        self.line = line
        self.elements = []


class Netlist:
    def __init__(self):
        self.cards = []
        self.subcircuits = {}
        self.globals = set()


class Circuit:
    """One flat subcircuit: ports, elements and the global cards around it."""

    def __init__(self, name, ports, elements, cards):
        self.name = name
        self.ports = list(ports)
        self.elements = list(elements)
        self.cards = list(cards)
        self.rewritten = []

    def nets(self):
        found = {port.lower() for port in self.ports}
        for element in self.elements:
            found.update(node.lower() for node in element.nodes)
        return found

    def text(self):
        lines = list(self.cards)
        lines.append(".subckt " + " ".join([self.name] + self.ports))
        lines.extend(element.text() for element in self.elements)
        lines.append(".ends " + self.name)
        return "\n".join(lines) + "\n"


def kit_subcircuits(model_dir=None):
    """Port counts of the kit's subcircuits, read from its ngspice model files."""
    if model_dir is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise NetlistError("PDK_ROOT is not set, so the kit's devices can't be read")
        model_dir = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    model_dir = Path(model_dir)
    files = sorted(model_dir.glob("*.lib"))
    if not files:
        raise NetlistError(f"no model files in {model_dir}")
    counts = {}
    for path in files:
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                counts[words[1].lower()] = len(ports)
    return counts


# Tokens and logical lines

def _strip_comment(line):
    match = re.search(r"(^|\s)[$;]", line)
    return line[: match.start()] if match else line


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = _strip_comment(raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1][1] += " " + line[1:].strip()
            continue
        lines.append([number, line])
    return lines


def _tokens(line, number):
    # Join 'name = value' and keep each brace or parenthesis group whole
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = []
    current = ""
    depth = 0
    for char in line:
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"line {number}: unbalanced '{char}'")
        if char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if depth != 0:
        raise NetlistError(f"line {number}: unbalanced braces or parentheses")
    if current:
        tokens.append(current)
    return tokens


def _is_parameter(token):
    return "=" in token


def _element(tokens, number, kit):
    name = tokens[0]
    kind = name[0].lower()
    rest = tokens[1:]

    if kind == "x":
        plain = []
        for token in rest:
            if _is_parameter(token):
                break
            plain.append(token)
        if any(not _is_parameter(token) for token in rest[len(plain):]):
            raise NetlistError(f"line {number}: {name} has a node or model after its parameters")
        if len(plain) < 2:
            raise NetlistError(f"line {number}: {name} needs nodes and a subcircuit name")
        nodes, tail = plain[:-1], rest[len(plain) - 1:]
    elif kind == "m":
        if len(rest) < 5 or any(_is_parameter(token) for token in rest[:5]):
            raise NetlistError(f"line {number}: {name} needs four nodes and a model")
        nodes, tail = rest[:4], rest[4:]
    elif kind in TWO_NODE_KINDS:
        minimum = 2 if kind in "vi" else 3
        if len(rest) < minimum or any(_is_parameter(token) for token in rest[:minimum]):
            raise NetlistError(f"line {number}: {name} needs two nodes and a value")
        nodes, tail = rest[:2], rest[2:]
    else:
        raise NetlistError(f"line {number}: element {name} is of a kind that the loop bench can't edit")

    element = Element(name, nodes, tail, number)
    if kind == "x" and element.model.lower() in kit and len(nodes) != kit[element.model.lower()]:
        raise NetlistError(
            f"line {number}: {name} has {len(nodes)} nodes, but {element.model} takes "
            f"{kit[element.model.lower()]}")
    if kind == "m" and len(nodes) != 4:
        raise NetlistError(f"line {number}: {name} needs four nodes")
    return element


# Parsing

def parse(text, kit):
    """Read a SPICE netlist into its global cards and its subcircuits."""
    netlist = Netlist()
    current = None
    for number, line in _logical_lines(text):
        tokens = _tokens(line, number)
        first = tokens[0].lower()

        if first == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            ports, params = [], []
            for token in tokens[2:]:
                if token.lower() == "params:" or _is_parameter(token) or params:
                    params.append(token)
                else:
                    ports.append(token)
            current = Subcircuit(tokens[1], ports, params, number)
            key = current.name.lower()
            if key in netlist.subcircuits:
                raise NetlistError(f"line {number}: subcircuit {current.name} is defined twice")
            netlist.subcircuits[key] = current
        elif first == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif first == ".end":
            break
        elif first.startswith("."):
            if current is not None:
                raise NetlistError(
                    f"line {number}: {tokens[0]} inside {current.name} can't be flattened")
            if first == ".global":
                netlist.globals.update(token.lower() for token in tokens[1:])
            netlist.cards.append(line)
        elif tokens[0][0].isalpha():
            element = _element(tokens, number, kit)
            if current is None:
                raise NetlistError(f"line {number}: {element.name} is outside every subcircuit")
            current.elements.append(element)
        else:
            raise NetlistError(f"line {number}: can't read '{line}'")

    if current is not None:
        raise NetlistError(f"subcircuit {current.name} (line {current.line}) has no .ends")
    return netlist


# Flattening

def flatten(netlist, top, kit):
    """Expand every subcircuit of the file under top, naming inner nets as the extraction does (x1/n is x1_n)."""
    # Find the top cell
    cell = netlist.subcircuits.get(top.lower())
    if cell is None:
        raise NetlistError(f"subcircuit {top} is not in the netlist")
    fixed = {GROUND} | netlist.globals
    elements = []
    rewritten = []

    def expand(subcircuit, net_map, prefix, path):
        if len(path) > 20:
            raise NetlistError(f"subcircuit {subcircuit.name} instantiates itself")
        for element in subcircuit.elements:

            # Rename inner nets, keep ports and global nets
            nodes = []
            for node in element.nodes:
                key = node.lower()
                if key in fixed:
                    nodes.append(node)
                elif key in net_map:
                    nodes.append(net_map[key])
                else:
                    nodes.append(prefix + node)
            model = element.model.lower() if element.model else None

            # Expand a subcircuit of the file
            if element.kind == "x" and model in netlist.subcircuits:
                child = netlist.subcircuits[model]
                if child.params or element.tail[1:]:
                    raise NetlistError(
                        f"line {element.line}: {element.name} passes parameters to {child.name}, "
                        "which the loop bench can't flatten")
                if len(nodes) != len(child.ports):
                    raise NetlistError(
                        f"line {element.line}: {element.name} has {len(nodes)} nodes, but "
                        f"{child.name} has {len(child.ports)} ports")
                child_map = {port.lower(): node for port, node in zip(child.ports, nodes)}
                expand(child, child_map, prefix + element.name + "_", path + [element.name])
                continue

            if element.kind == "x" and model not in kit:
                raise NetlistError(
                    f"line {element.line}: {element.name} uses {element.model}, which is neither "
                    "in the netlist nor in the kit")
            name = "_".join([element.name] + path) if path else element.name

            # Write an M line of a kit subcircuit as an X line, because ngspice
            # finds no model for an M line that names a subcircuit.
            if element.kind == "m" and model in kit:
                name = "X" + name
                rewritten.append(name)
            elements.append(Element(name, nodes, element.tail, element.line))

    expand(cell, {port.lower(): port for port in cell.ports}, "", [])

    # Refuse repeated device names
    names = [element.name.lower() for element in elements]
    if len(set(names)) != len(names):
        raise NetlistError(f"flattening {top} gives two devices of the same name")
    circuit = Circuit(cell.name, cell.ports, elements, netlist.cards)
    circuit.rewritten = rewritten
    return circuit


# Loop opening

def is_mos(element):
    return element.kind == "m" or (element.kind == "x" and element.model.lower() in MOS_POLARITY)


def polarity(element):
    model = element.model.lower()
    if model in MOS_POLARITY:
        return MOS_POLARITY[model]
    if "nmos" in model or "nfet" in model:
        return "n"
    if "pmos" in model or "pfet" in model:
        return "p"
    return None


def _require_nets(circuit, names):
    nets = circuit.nets()
    missing = [name for name in names if name.lower() not in nets]
    if missing:
        raise NetlistError(f"net {', '.join(missing)} is not in {circuit.name}")


def _describe(devices):
    return ", ".join(f"{device.name} (line {device.line})" for device in devices)


def _fingers(found, what):
    """Check that the devices found are fingers of one device: same model, channel and body."""
    shapes = {(element.model.lower(), frozenset(node.lower() for node in (element.nodes[0], element.nodes[2])),
               element.nodes[3].lower()) for element in found}
    if len(shapes) != 1:
        raise NetlistError(f"expected exactly one {what}, found {len(found)}: {_describe(found)}")
    return found


def find_follower(circuit, gate_net, supply_net, driven_net):
    """The MOS fingers with their gate on gate_net and their channel from supply_net to driven_net."""
    _require_nets(circuit, [gate_net, supply_net, driven_net])
    gate, supply, driven = gate_net.lower(), supply_net.lower(), driven_net.lower()
    found = []
    for element in circuit.elements:
        if not is_mos(element):
            continue
        drain, gate_node, source = (node.lower() for node in element.nodes[:3])
        if gate_node == gate and {drain, source} == {supply, driven}:
            found.append(element)
    what = f"follower from {supply_net} to {driven_net} with its gate on {gate_net}"
    if not found:
        raise NetlistError(f"expected exactly one {what}, found 0")
    _fingers(found, what)
    for follower in found:
        if polarity(follower) != "n":
            raise NetlistError(f"the follower {follower.name} is not an NMOS ({follower.model})")
    return found


def find_gate(circuit, net):
    """The MOS fingers whose gate is on net."""
    _require_nets(circuit, [net])
    found = [element for element in circuit.elements
             if is_mos(element) and element.nodes[1].lower() == net.lower()]
    if not found:
        raise NetlistError(f"expected exactly one MOS gate on {net}, found 0")
    return _fingers(found, f"MOS gate on {net}")


class Opening:
    """Where each loop was cut: the devices, the terminal index and the two nets of the probe."""

    def __init__(self, devices, terminal, driver, load):
        self.devices = devices
        self.device = devices[0]
        self.terminal = terminal
        self.driver = driver
        self.load = load


def open_loops(circuit, follower_gate, supply, driven, output_gate,
               driven_new="loop_g_drive", gate_new="loop_k_load", name=None):
    """Move the follower's terminal on driven to driven_new and the gate on output_gate to gate_new.

    The four probe nets become ports after the cell's own.
    """
    # Check that the probe nets are free
    nets = circuit.nets()
    for new in (driven_new, gate_new):
        if new.lower() in nets:
            raise NetlistError(f"net {new} is already in {circuit.name}")
    for net in (driven, output_gate):
        if net.lower() in {port.lower() for port in circuit.ports}:
            raise NetlistError(f"{net} is a port of {circuit.name}, so the loop can't be opened inside it")

    followers = find_follower(circuit, follower_gate, supply, driven)
    gates = find_gate(circuit, output_gate)

    # Move one terminal of every finger
    elements = []
    moved = {"input": [], "output": []}
    terminals = []
    for element in circuit.elements:
        copy = Element(element.name, element.nodes, element.tail, element.line)
        if any(element is follower for follower in followers):
            terminal = 0 if element.nodes[0].lower() == driven.lower() else 2
            copy.nodes[terminal] = driven_new
            moved["input"].append(copy)
            terminals.append(terminal)
        elif any(element is gate for gate in gates):
            copy.nodes[1] = gate_new
            moved["output"].append(copy)
        elements.append(copy)
    openings = {"input": Opening(moved["input"], terminals[0], driven_new, driven),
                "output": Opening(moved["output"], 1, output_gate, gate_new)}

    ports = circuit.ports + [driven, driven_new, output_gate, gate_new]
    opened = Circuit(name or circuit.name + "_open", ports, elements, circuit.cards)
    return opened, openings
