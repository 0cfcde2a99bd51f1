#!/usr/bin/env python3
"""Write a flat gate-level Verilog netlist of kit cells as one SPICE subcircuit."""

import argparse
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLY_PORTS = ("VDD", "VSS")


class NetlistError(Exception):
    pass


# Kit subcircuits

def read_subckt_ports(spice_path):
    """Map each subcircuit name in a SPICE library to its port list."""
    try:
        text = Path(spice_path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {spice_path}: {error}") from error

    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError(f"no .subckt found in {spice_path}")
    return ports


# Verilog tokens

TOKEN_RE = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBhHdD][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{};:,.=#])
    """,
    re.VERBOSE | re.DOTALL,
)


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN_RE.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: unexpected text {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind in ("name", "escaped"):
            value = match.group()
            tokens.append(("name", value[1:] if kind == "escaped" else value))
        elif kind in ("number", "symbol"):
            tokens.append((kind, match.group()))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self, offset=0):
        index = self.index + offset
        return self.tokens[index] if index < len(self.tokens) else ("end", "")

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError("unexpected end of netlist")
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind
            raise NetlistError(f"expected {wanted!r}, found {token[1]!r} (token {self.index})")
        self.index += 1
        return token[1]

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "symbol":
            self.index += 1
            return True
        return False

    def integer(self):
        return int(self.take("number"))

    def range_(self):
        if not self.accept("["):
            return None
        msb = self.integer()
        self.take("symbol", ":")
        lsb = self.integer()
        self.take("symbol", "]")
        return msb, lsb


def constant_bits(literal):
    """Bits of a sized Verilog constant, most significant first."""
    match = re.fullmatch(r"(\d*)'[sS]?([bBhHdD])([0-9a-fA-FxXzZ_]+)", literal)
    if not match:
        raise NetlistError(f"unsized constant {literal!r}")
    width = int(match.group(1) or 32)
    base = match.group(2).lower()
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ]", digits):
        raise NetlistError(f"undefined constant {literal!r}")
    value = int(digits, {"b": 2, "h": 16, "d": 10}[base])
    return ["1" if (value >> bit) & 1 else "0" for bit in reversed(range(width))]


# Netlist model

class Module:
    def __init__(self, name):
        self.name = name
        self.header = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []

    def bits(self, net):
        """Bit names of a declared net, most significant first."""
        if net not in self.ranges:
            raise NetlistError(f"net {net!r} is not declared")
        span = self.ranges[net]
        if span is None:
            return [net]
        msb, lsb = span
        step = -1 if msb >= lsb else 1
        return [f"{net}[{i}]" for i in range(msb, lsb + step, step)]


def parse_expression(parser, module):
    """Bits of an expression, most significant first. Constants are 'const:0' or 'const:1'."""
    token = parser.peek()
    if token[1] == "{" and token[0] == "symbol":
        parser.take()
        bits = []
        while True:
            bits += parse_expression(parser, module)
            if parser.accept("}"):
                return bits
            parser.take("symbol", ",")
    if token[0] == "number":
        return [f"const:{bit}" for bit in constant_bits(parser.take())]
    net = parser.take("name")
    if parser.accept("["):
        first = parser.integer()
        if parser.accept(":"):
            second = parser.integer()
            parser.take("symbol", "]")
            step = -1 if first >= second else 1
            selected = [f"{net}[{i}]" for i in range(first, second + step, step)]
        else:
            parser.take("symbol", "]")
            selected = [f"{net}[{first}]"]
        declared = set(module.bits(net))
        for bit in selected:
            if bit not in declared:
                raise NetlistError(f"bit {bit} is outside the declared range of {net}")
        return selected
    return module.bits(net)


def parse_netlist(text):
    parser = Parser(tokenize(text))
    modules = {}
    while parser.peek()[0] != "end":
        parser.take("name", "module")
        module = Module(parser.take("name"))
        if parser.accept("("):
            if not parser.accept(")"):
                while True:
                    module.header.append(parser.take("name"))
                    if parser.accept(")"):
                        break
                    parser.take("symbol", ",")
        parser.take("symbol", ";")

        while True:
            keyword = parser.peek()
            if keyword == ("name", "endmodule"):
                parser.take()
                break
            if keyword[0] != "name":
                raise NetlistError(f"module {module.name}: unparsed statement at {keyword[1]!r}")

            if keyword[1] in ("input", "output", "inout", "wire"):
                parser.take()
                span = parser.range_()
                while True:
                    net = parser.take("name")
                    if keyword[1] != "wire":
                        module.directions[net] = keyword[1]
                    if net in module.ranges and module.ranges[net] != span:
                        raise NetlistError(f"net {net} declared with two ranges")
                    module.ranges[net] = span
                    if not parser.accept(","):
                        break
                parser.take("symbol", ";")

            elif keyword[1] == "assign":
                parser.take()
                left = parse_expression(parser, module)
                parser.take("symbol", "=")
                right = parse_expression(parser, module)
                parser.take("symbol", ";")
                if len(left) != len(right):
                    raise NetlistError(f"assign of {len(right)} bits to {len(left)} bits")
                module.assigns += list(zip(left, right))

            else:
                cell = parser.take("name")
                if parser.peek()[1] == "#":
                    raise NetlistError(f"parameterised instance of {cell} is not supported")
                name = parser.take("name")
                parser.take("symbol", "(")
                pins = {}
                if not parser.accept(")"):
                    while True:
                        parser.take("symbol", ".")
                        pin = parser.take("name")
                        parser.take("symbol", "(")
                        bits = [] if parser.peek()[1] == ")" else parse_expression(parser, module)
                        parser.take("symbol", ")")
                        if pin in pins:
                            raise NetlistError(f"instance {name}: pin {pin} connected twice")
                        pins[pin] = bits
                        if parser.accept(")"):
                            break
                        parser.take("symbol", ",")
                parser.take("symbol", ";")
                module.instances.append((cell, name, pins))

        for port in module.header:
            if port not in module.directions:
                raise NetlistError(f"module {module.name}: port {port} has no direction")
        modules[module.name] = module
    if not modules:
        raise NetlistError("no module in netlist")
    return modules


# Node names

def spice_port_names(module, order):
    """SPICE name of every port bit, in subcircuit order. Bus bit i of a_q becomes AQ<i>."""
    names = {}
    ordered = []
    for port in order:
        span = module.ranges[port]
        if span is None:
            names[port] = port.upper()
            ordered.append(port)
        else:
            stem = port.replace("_", "").upper()
            low, high = min(span), max(span)
            for i in range(low, high + 1):
                bit = f"{port}[{i}]"
                names[bit] = f"{stem}{i}"
                ordered.append(bit)
    return names, [names[bit] for bit in ordered]


def clean_name(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", ""))
    return re.sub(r"_+", "_", name)


def legal_node(bit):
    node = clean_name(bit)
    return node if node[0].isalpha() else "n" + node


class NodeMap:
    """Merges nets joined by assign statements and names each group once."""

    def __init__(self, port_names):
        self.parent = {}
        self.port_names = port_names

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        root_first, root_second = self.find(first), self.find(second)
        if root_first == root_second:
            return
        ports = [root for root in (root_first, root_second) if self.is_fixed(root)]
        if len(ports) == 2:
            raise NetlistError(f"{first} and {second} are both ports or constants and cannot share a node")
        if ports and ports[0] == root_second:
            root_first, root_second = root_second, root_first
        self.parent[root_second] = root_first

    def is_fixed(self, bit):
        return bit in self.port_names or bit.startswith("const:")

    def build_names(self, bits):
        used = {name.upper() for name in self.port_names.values()} | set(SUPPLY_PORTS)
        self.names = {}
        for bit in sorted(bits, key=lambda item: (not self.is_fixed(self.find(item)), item)):
            root = self.find(bit)
            if root in self.names:
                continue
            if root in self.port_names:
                self.names[root] = self.port_names[root]
            elif root.startswith("const:"):
                self.names[root] = "VDD" if root == "const:1" else "VSS"
            else:
                # ngspice node names are case-insensitive, so clashes are checked in upper case.
                base = legal_node(root)
                node, suffix = base, 1
                while node.upper() in used:
                    node = f"{base}_{suffix}"
                    suffix += 1
                used.add(node.upper())
                self.names[root] = node

    def node(self, bit):
        return self.names[self.find(bit)]


# Routed wire capacitance

SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6, "F": 1.0}


def read_spef_caps(text):
    """Total capacitance of each net in a SPEF file, in farads, by the net's Verilog name."""
    unit = None
    names = {}
    caps = {}
    in_map = False
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith("//"):
            continue
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in SPEF_UNITS:
                raise NetlistError(f"SPEF line {number}: capacitance unit {raw.strip()!r} not understood")
            unit = float(words[1]) * SPEF_UNITS[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            in_map = True
        elif in_map and len(words) == 2 and re.fullmatch(r"\*\d+", words[0]):
            names[words[0]] = words[1].replace("\\", "")
        elif words[0] == "*D_NET":
            in_map = False
            if len(words) != 3:
                raise NetlistError(f"SPEF line {number}: unparsed net header {raw.strip()!r}")
            if unit is None:
                raise NetlistError(f"SPEF line {number}: net before *C_UNIT")
            net = names.get(words[1], words[1].replace("\\", ""))
            if net.startswith("*"):
                raise NetlistError(f"SPEF line {number}: {words[1]} is not in the name map")
            try:
                value = float(words[2]) * unit
            except ValueError:
                raise NetlistError(f"SPEF line {number}: capacitance {words[2]!r} is not a number") from None
            if value < 0:
                raise NetlistError(f"SPEF line {number}: net {net} has negative capacitance")
            if net in caps:
                raise NetlistError(f"SPEF line {number}: net {net} appears twice")
            caps[net] = value
        elif words[0].startswith("*") and words[0] not in ("*CONN", "*CAP", "*RES", "*END", "*P", "*I"):
            in_map = False
    if not caps:
        raise NetlistError("SPEF holds no *D_NET")
    return caps


# Conversion

def convert(verilog_text, cell_ports, top=None, port_order=None, source="netlist", script="verilog_to_spice.py",
            open_pins=(), wire_caps=None, caps_source="SPEF"):
    modules = parse_netlist(verilog_text)
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"netlist holds {len(modules)} modules, name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"module {top} not found")
    module = modules[top]

    order = list(port_order) if port_order else list(module.header)
    if sorted(order) != sorted(module.header):
        missing = sorted(set(module.header) - set(order))
        extra = sorted(set(order) - set(module.header))
        raise NetlistError(f"port order does not match module {top}: missing {missing}, unknown {extra}")
    port_names, spice_ports = spice_port_names(module, order)
    clashes = {name for name in spice_ports if spice_ports.count(name) > 1} | (set(spice_ports) & set(SUPPLY_PORTS))
    if clashes:
        raise NetlistError(f"port names clash in SPICE: {sorted(clashes)}")

    nodes = NodeMap(port_names)
    all_bits = set(port_names)
    for left, right in module.assigns:
        if left.startswith("const:"):
            raise NetlistError("constant on the left of an assign")
        nodes.join(left, right)
        all_bits.update((left, right))

    cards = []
    for cell, name, pins in module.instances:
        if cell in modules:
            raise NetlistError(f"instance {name} of {cell} is hierarchical, flatten the netlist first")
        if cell not in cell_ports:
            raise NetlistError(f"cell {cell} (instance {name}) is not in the cell library")
        for pin in pins:
            if pin not in cell_ports[cell]:
                raise NetlistError(f"instance {name}: {cell} has no pin {pin}")
        connections = []
        for pin in cell_ports[cell]:
            if (cell, pin) in open_pins and not pins.get(pin):
                open_bit = f"open:{name}:{pin}"
                all_bits.add(open_bit)
                connections.append(("bit", open_bit))
            elif pin in pins:
                bits = pins[pin]
                if len(bits) != 1:
                    raise NetlistError(f"instance {name}: pin {pin} has {len(bits)} bits connected")
                all_bits.add(bits[0])
                connections.append(("bit", bits[0]))
            elif pin in POWER_PINS:
                connections.append(("supply", POWER_PINS[pin]))
            else:
                raise NetlistError(f"instance {name}: pin {pin} of {cell} is not connected")
        cards.append((cell, name, connections))

    nodes.build_names(all_bits)

    instance_names = set()
    lines = [
        f"* Generated by scripts/{script} from {source}, do not edit",
        "",
        f".subckt {top} " + " ".join(spice_ports + list(SUPPLY_PORTS)),
    ]
    for cell, name, connections in cards:
        instance = "x" + clean_name(name)
        if instance.upper() in instance_names:
            raise NetlistError(f"instance name {instance} is not unique")
        instance_names.add(instance.upper())
        terminals = [value if kind == "supply" else nodes.node(value) for kind, value in connections]
        lines.append(f"{instance} " + " ".join(terminals) + f" {cell}")
    if wire_caps is not None:
        lines += wire_cap_lines(wire_caps, nodes, all_bits, caps_source)
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", len(cards)


def wire_cap_lines(wire_caps, nodes, all_bits, source):
    """One capacitor to VSS for each node, holding the routed capacitance of its nets."""
    unknown = sorted(net for net in wire_caps if net not in all_bits)
    if unknown:
        raise NetlistError(f"{source}: nets {unknown} are not in the netlist")
    per_node = {}
    for net, value in wire_caps.items():
        node = nodes.node(net)
        if node in SUPPLY_PORTS:
            raise NetlistError(f"{source}: net {net} is the supply {node}")
        per_node[node] = per_node.get(node, 0.0) + value
    signal_nodes = {nodes.node(bit) for bit in all_bits if not bit.startswith("open:")} - set(SUPPLY_PORTS)
    missing = sorted(signal_nodes - set(per_node))
    if missing:
        raise NetlistError(f"{source}: no capacitance for nodes {missing}")
    lines = ["* routed wire capacitance, each net's total to VSS"]
    for node in sorted(per_node):
        lines.append(f"cwire_{node} {node} VSS {per_node[node]:.4e}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path)
    parser.add_argument("cells", type=Path, help="SPICE library of the kit cells")
    parser.add_argument("output", type=Path)
    parser.add_argument("--top")
    parser.add_argument("--ports", help="Verilog port names in subcircuit order, separated by spaces")
    parser.add_argument("--spef", type=Path, help="routed parasitics: each net's total capacitance goes to VSS")
    parser.add_argument("--open", action="append", default=[], metavar="CELL:PIN",
                        help="an output pin that may stay unconnected, such as the unused side of a tie cell")
    args = parser.parse_args(argv)

    try:
        text = args.verilog.read_text()
        cell_ports = read_subckt_ports(args.cells)
        order = args.ports.split() if args.ports else None
        open_pins = set()
        for item in args.open:
            cell, _, pin = item.partition(":")
            if not cell or not pin:
                raise NetlistError(f"--open {item!r} is not CELL:PIN")
            open_pins.add((cell, pin))
        wire_caps = read_spef_caps(args.spef.read_text()) if args.spef else None
        source = str(args.verilog) + (f" with wire capacitance from {args.spef}" if args.spef else "")
        spice, count = convert(text, cell_ports, args.top, order, source=source, open_pins=open_pins,
                               wire_caps=wire_caps, caps_source=str(args.spef))
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(spice)
    print(f"verilog_to_spice: {count} cells written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
