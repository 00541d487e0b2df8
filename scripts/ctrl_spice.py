#!/usr/bin/env python3
"""A gate-level Verilog netlist of sky130_fd_sc_hd cells as one SPICE subcircuit of kit transistors.

    ctrl_spice.py --verilog build/ctrl/ctrl.v --cells $PDK_ROOT/.../sky130_fd_sc_hd.spice \
        --top ctrl --port clk=CLK --port pd=PD ... --out build/ctrl/ctrl.spice

The subcircuit's pins are VDD and VSS, then the --port pins in the order given; every port of the
Verilog module must be named. Each cell becomes an X instance with its pins in the order of the
cell's .subckt in the kit's file; VPWR and VPB go to VDD, VGND and VNB to VSS. Only the cells that
are used are copied, together with the cells that they use in turn.

Constants must have been tied by cells in synthesis (conb_1 for ctrl): a constant in the netlist is
an error. A cell pin left open is an error unless it is named with --open CELL:PIN (conb_1's unused
HI or LO output), and then gets a net of its own.

Junction areas: the kit's hd cells give their MOS only w and l, in the form w=420000u, which is
0.42 in the models' scale of 1 um (the sky130 model files set .option scale=1.0u). Without ad, as,
pd and ps ngspice takes zero junction area, so each MOS that has none of them gets
ad = as = w * 0.29 and pd = ps = 2 * (w + 0.29), in um2 and um (0.29 um of diffusion beside the
gate, as in the project's analog cells). A MOS with only some of the four is an error.

--wire-cap NET=VALUE:COMMENT adds a capacitor from a pin or a net of the netlist to VSS inside the
subcircuit, for an estimated wire load, with its basis as a comment.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

POWER_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
MOS_MODEL = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_")
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
DIFFUSION_UM = 0.29
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------------------------------------
# SPICE cells of the kit

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"'{text}' is no SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def logical_lines(text):
    """SPICE lines with '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line starts the SPICE file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cells(path):
    """{cell: {'pins': [...], 'body': [lines]}} of the .subckt blocks in the kit's file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"the cells' SPICE file {path} is missing")
    cells = {}
    current = None
    for line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} inside .subckt {current}")
            if len(words) < 2:
                raise NetlistError(f"{path}: a .subckt without a name")
            current = words[1]
            if current in cells:
                raise NetlistError(f"{path}: .subckt {current} is defined twice")
            pins = [word for word in words[2:] if "=" not in word]
            cells[current] = {"pins": pins, "body": []}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            current = None
        elif current is not None:
            cells[current]["body"].append(line)
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current} has no .ends")
    return cells


def with_junctions(line, cell):
    """An X line of a kit cell, with junction areas added to a MOS that has none."""
    words = line.split()
    if not words[0].lower().startswith("x"):
        return line
    params = OrderedDict()
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
        else:
            positional.append(word)
    model = positional[-1] if positional else ""
    if not MOS_MODEL.match(model):
        return line
    present = [key for key in JUNCTION_KEYS if key in params]
    if len(present) == len(JUNCTION_KEYS):
        return line
    if present:
        raise NetlistError(f"{cell}: '{line}' has {', '.join(present)} but not all of ad, as, pd, ps")
    if "w" not in params:
        raise NetlistError(f"{cell}: '{line}' has no w")
    if any(key in params for key in ("nf", "m", "mult")):
        raise NetlistError(f"{cell}: '{line}' has fingers or copies; its junction areas need their own rule")
    # w=420000u reads as 0.42, which the models' scale of 1 um makes 0.42 um: the number is in um
    width = spice_number(params["w"])
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return (f"{line} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")


def used_cells(cells, names):
    """The named cells and the kit cells that they instantiate, in a stable order."""
    order = []
    seen = set()

    def visit(name, user):
        if name in seen:
            return
        if name not in cells:
            raise NetlistError(f"cell {name} (used by {user}) is not in the cells' SPICE file")
        seen.add(name)
        for line in cells[name]["body"]:
            words = [word for word in line.split() if "=" not in word]
            if words[0].lower().startswith("x") and words[-1] in cells:
                visit(words[-1], name)
        order.append(name)

    for name in sorted(names):
        visit(name, "the netlist")
    return order


# ---------------------------------------------------------------------------------------------
# gate-level Verilog, as Yosys writes it

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<const>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<ident>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{}.,;:=])
  | (?P<bad>.)
""", re.VERBOSE)


def tokenize(text, path):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    if "/*" in text:
        raise NetlistError(f"{path}: an unclosed comment")
    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        value = match.group()
        if kind == "space":
            continue
        if kind == "bad":
            raise NetlistError(f"{path}: can't read '{value}' near '{text[max(0, match.start() - 30):match.end() + 30].strip()}'")
        if kind == "escaped":
            kind, value = "ident", value[1:]
        tokens.append((kind, value))
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.index = 0
        self.path = path

    def peek(self, offset=0):
        position = self.index + offset
        return self.tokens[position] if position < len(self.tokens) else ("end", "")

    def take(self, value=None, kind=None):
        token = self.peek()
        if (value is not None and token[1] != value) or (kind is not None and token[0] != kind) or token[0] == "end":
            wanted = value if value is not None else kind
            raise NetlistError(f"{self.path}: expected '{wanted}', found '{token[1] or 'the end'}'")
        self.index += 1
        return token[1]

    def at(self, value):
        return self.peek()[1] == value and self.peek()[0] != "end"


def parse_range(parser):
    parser.take("[")
    high = int(parser.take(kind="number"))
    parser.take(":")
    low = int(parser.take(kind="number"))
    parser.take("]")
    return high, low


def bits_of(name, width_range):
    if width_range is None:
        return [name]
    high, low = width_range
    step = -1 if high >= low else 1
    return [f"{name}[{index}]" for index in range(high, low + step, step)]


def parse_expression(parser, wires):
    """The bits (MSB first) of an identifier, a bit or part select, a concatenation or a constant."""
    kind, value = parser.peek()
    if kind == "const":
        parser.take()
        raise NetlistError(f"{parser.path}: the constant {value} is not tied by a cell; map constants "
                           "to tie cells (hilomap) in synthesis")
    if value == "{":
        parser.take("{")
        bits = parse_expression(parser, wires)
        while parser.at(","):
            parser.take(",")
            bits += parse_expression(parser, wires)
        parser.take("}")
        return bits
    name = parser.take(kind="ident")
    if name not in wires:
        raise NetlistError(f"{parser.path}: net {name} is not declared")
    if parser.at("["):
        parser.take("[")
        high = int(parser.take(kind="number"))
        low = high
        if parser.at(":"):
            parser.take(":")
            low = int(parser.take(kind="number"))
        parser.take("]")
        declared = wires[name]
        if declared is None:
            raise NetlistError(f"{parser.path}: {name} is a single bit, not a bus")
        top, bottom = max(declared), min(declared)
        for index in (high, low):
            if not bottom <= index <= top:
                raise NetlistError(f"{parser.path}: {name}[{index}] is outside {name}[{declared[0]}:{declared[1]}]")
        return bits_of(name, (high, low))
    return bits_of(name, wires[name])


def read_verilog(path, top):
    """{'ports': [...], 'directions': {...}, 'instances': [(cell, name, {pin: bit or None})],
    'aliases': [(bit, bit)]} of the module named top."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"the gate netlist {path} is missing")
    parser = Parser(tokenize(path.read_text(errors="replace"), path), path)
    found = None
    while parser.peek()[0] != "end":
        parser.take("module")
        name = parser.take(kind="ident")
        module = parse_module(parser, name)
        if name == top:
            if found is not None:
                raise NetlistError(f"{path}: module {top} is defined twice")
            found = module
    if found is None:
        raise NetlistError(f"{path}: no module {top}")
    return found


def parse_module(parser, name):
    ports = []
    if parser.at("("):
        parser.take("(")
        while not parser.at(")"):
            ports.append(parser.take(kind="ident"))
            if not parser.at(")"):
                parser.take(",")
        parser.take(")")
    parser.take(";")
    wires = {}
    directions = {}
    instances = []
    aliases = []
    while not parser.at("endmodule"):
        kind, word = parser.peek()
        if word in ("input", "output", "inout", "wire"):
            parser.take()
            width = parse_range(parser) if parser.at("[") else None
            names = [parser.take(kind="ident")]
            while parser.at(","):
                parser.take(",")
                names.append(parser.take(kind="ident"))
            parser.take(";")
            for net in names:
                if net in wires and wires[net] != width:
                    raise NetlistError(f"{parser.path}: {net} is declared with two widths")
                wires[net] = width
                if word != "wire":
                    directions[net] = word
        elif word == "assign":
            parser.take()
            left = parse_expression(parser, wires)
            parser.take("=")
            right = parse_expression(parser, wires)
            parser.take(";")
            if len(left) != len(right):
                raise NetlistError(f"{parser.path}: an assign of {len(right)} bits onto {len(left)}")
            aliases += list(zip(left, right))
        elif kind == "ident":
            cell = parser.take()
            instance = parser.take(kind="ident")
            parser.take("(")
            pins = {}
            while not parser.at(")"):
                parser.take(".")
                pin = parser.take(kind="ident")
                parser.take("(")
                bits = None
                if not parser.at(")"):
                    bits = parse_expression(parser, wires)
                    if len(bits) != 1:
                        raise NetlistError(f"{parser.path}: {instance}.{pin} is given {len(bits)} bits")
                    bits = bits[0]
                parser.take(")")
                if pin in pins:
                    raise NetlistError(f"{parser.path}: {instance}.{pin} is connected twice")
                pins[pin] = bits
                if not parser.at(")"):
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            instances.append((cell, instance, pins))
        else:
            raise NetlistError(f"{parser.path}: can't read '{word or 'the end'}' in module {name}")
    parser.take("endmodule")
    for port in ports:
        if port not in directions:
            raise NetlistError(f"{parser.path}: port {port} of {name} has no direction")
        if wires[port] is not None:
            raise NetlistError(f"{parser.path}: port {port} of {name} is a bus; map its bits one by one")
    return {"ports": ports, "directions": directions, "instances": instances, "aliases": aliases}


# ---------------------------------------------------------------------------------------------
# the subcircuit

class Nets:
    """Verilog bits joined by assigns, each group named once in SPICE."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, one, other):
        self.parent[self.find(one)] = self.find(other)


def spice_name(bit):
    name = re.sub(r"[^A-Za-z0-9_]", "_", bit)
    return name if not name[0].isdigit() else "n" + name


def build(module, cells, top, port_map, open_pins, wire_caps, command):
    ports = module["ports"]
    unknown = [port for port in port_map if port not in ports]
    if unknown:
        raise NetlistError(f"--port names {', '.join(unknown)}, which {top} does not have")
    unmapped = [port for port in ports if port not in port_map]
    if unmapped:
        raise NetlistError(f"port {', '.join(unmapped)} of {top} is given no pin with --port")
    pins = ["VDD", "VSS"] + list(port_map.values())
    if len(set(pins)) != len(pins):
        raise NetlistError(f"the subcircuit's pins repeat: {' '.join(pins)}")

    nets = Nets()
    for one, other in module["aliases"]:
        nets.join(one, other)
    names = {}
    for port, pin in port_map.items():
        root = nets.find(port)
        if root in names:
            raise NetlistError(f"ports {names[root]} and {pin} are one net")
        names[root] = pin
    # ngspice folds node names to lower case, so names are told apart without case
    taken = {name.lower() for name in pins}

    def net_name(bit):
        root = nets.find(bit)
        if root not in names:
            name = spice_name(root)
            if name.lower() in taken:
                raise NetlistError(f"net {root} would be named {name}, which is taken")
            names[root] = name
            taken.add(name.lower())
        return names[root]

    lines = []
    used = set()
    driven = set()
    for cell, instance, connections in module["instances"]:
        if cell not in cells:
            raise NetlistError(f"instance {instance} is of cell {cell}, which is not in the cells' SPICE file")
        used.add(cell)
        cell_pins = cells[cell]["pins"]
        extra = [pin for pin in connections if pin not in cell_pins]
        if extra:
            raise NetlistError(f"instance {instance}: {cell} has no pin {', '.join(extra)}")
        nodes = []
        for pin in cell_pins:
            if pin in POWER_PINS:
                if connections.get(pin) is not None:
                    raise NetlistError(f"instance {instance}: supply pin {pin} is connected in the netlist")
                nodes.append(POWER_PINS[pin])
            elif connections.get(pin) is not None:
                nodes.append(net_name(connections[pin]))
                driven.add(nets.find(connections[pin]))
            elif f"{cell}:{pin}" in open_pins:
                name = spice_name(f"open_{instance}_{pin}")
                if name.lower() in taken:
                    raise NetlistError(f"net {name} is taken")
                taken.add(name.lower())
                nodes.append(name)
            else:
                raise NetlistError(f"instance {instance}: pin {pin} of {cell} is not connected")
        lines.append(f"x{spice_name(instance)} {' '.join(nodes)} {cell}")

    for port, pin in port_map.items():
        if nets.find(port) not in driven:
            raise NetlistError(f"port {port} ({pin}) reaches no cell")

    for net, value, comment in wire_caps:
        if net in pins:
            node = net
        elif net in nets.parent and nets.find(net) in driven:
            node = net_name(net)
        else:
            raise NetlistError(f"--wire-cap names {net}, which is neither a pin of the subcircuit nor a net of its cells")
        spice_number(value)
        lines.append(f"* {comment}")
        lines.append(f"cw_{spice_name(net).lower()} {node} VSS {value}")

    definitions = []
    for name in used_cells(cells, used):
        body = [with_junctions(line, name) for line in cells[name]["body"]]
        definitions.append(f".subckt {name} {' '.join(cells[name]['pins'])}")
        definitions += body
        definitions.append(".ends")
        definitions.append("")

    transistors = transistors_in(module, cells)
    instances_per_cell = {}
    for cell, _, _ in module["instances"]:
        instances_per_cell[cell] = instances_per_cell.get(cell, 0) + 1
    header = [
        f"* generated by {command}; do not edit",
        f"* {top}: {len(module['instances'])} cells, {transistors} MOS; "
        f"pins {' '.join(pins)} (ports {', '.join(f'{port}={pin}' for port, pin in port_map.items())})",
        "* cells: " + ", ".join(f"{count} {cell}" for cell, count in sorted(instances_per_cell.items())),
        "* MOS junction areas added from w (ad = as = 0.29 w, pd = ps = 2 (w + 0.29), um, the models' scale)",
        "",
        f".subckt {top} {' '.join(pins)}",
    ]
    return "\n".join(header + lines + [f".ends {top}", ""] + definitions) + "\n", transistors


def transistors_in(module, cells):
    """MOS in the flattened netlist: each instance counts its cell's devices, through nested cells."""
    memo = {}

    def count(name):
        if name not in memo:
            total = 0
            for line in cells[name]["body"]:
                words = [word for word in line.split() if "=" not in word]
                if not words[0].lower().startswith("x"):
                    continue
                if MOS_MODEL.match(words[-1]):
                    total += 1
                elif words[-1] in cells:
                    total += count(words[-1])
            memo[name] = total
        return memo[name]

    return sum(count(cell) for cell, _, _ in module["instances"])


def parse_pairs(values, what):
    pairs = OrderedDict()
    for value in values:
        key, sep, target = value.partition("=")
        if not sep or not key or not target:
            raise NetlistError(f"{what} '{value}' is not NAME=VALUE")
        if key in pairs:
            raise NetlistError(f"{what} {key} is given twice")
        pairs[key] = target
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--cells", required=True, help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("--top", required=True)
    parser.add_argument("--port", action="append", default=[], help="VERILOG_PORT=SPICE_PIN, in pin order")
    parser.add_argument("--open", action="append", default=[], help="CELL:PIN that may be left open")
    parser.add_argument("--wire-cap", action="append", default=[], help="PIN_OR_NET=VALUE:COMMENT")
    parser.add_argument("--command", default="scripts/ctrl_spice.py", help="what generated the file, for its first line")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        port_map = parse_pairs(args.port, "--port")
        caps = []
        for value in args.wire_cap:
            net, sep, rest = value.partition("=")
            amount, sep2, comment = rest.partition(":")
            if not sep or not sep2 or not net or not amount or not comment.strip():
                raise NetlistError(f"--wire-cap '{value}' is not PIN=VALUE:COMMENT")
            caps.append((net, amount, comment.strip()))
        module = read_verilog(args.verilog, args.top)
        cells = read_cells(args.cells)
        text, _ = build(module, cells, args.top, port_map, set(args.open), caps, args.command)
    except NetlistError as error:
        print(f"ctrl_spice: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
