#!/usr/bin/env python3
"""Structural Verilog to SPICE subcircuit of kit cells"""

import argparse
import fnmatch
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
LINE_LIMIT = 100
# The kit's output pin names, the only pins that a load cell may leave open
OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}
CAPACITANCE_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
SPEF_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]:;,.={}])
    """,
    re.VERBOSE,
)


class NetlistError(Exception):
    pass


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", lambda m: re.sub(r"[^\n]", " ", m.group(0)), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            fragment = text[position:].split("\n", 1)[0]
            raise NetlistError(f"line {line}: cannot parse '{fragment.strip()}'")
        kind = match.lastgroup
        value = match.group(0)
        if kind == "escaped":
            tokens.append(Token("name", value[1:], line))
        elif kind != "space":
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Module:
    def __init__(self, name):
        self.name = name
        self.header = []
        self.directions = {}
        self.widths = {}
        self.instances = []
        self.assigns = []


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return None
        return self.tokens[self.index]

    def take(self, text=None, kind=None):
        token = self.peek()
        if token is None:
            raise NetlistError("unexpected end of netlist")
        if (text is not None and token.text != text) or (kind is not None and token.kind != kind):
            wanted = text if text is not None else kind
            raise NetlistError(f"line {token.line}: expected '{wanted}', found '{token.text}'")
        self.index += 1
        return token

    def at(self, text):
        token = self.peek()
        return token is not None and token.text == text

    def modules(self):
        result = {}
        while self.peek() is not None:
            module = self.module()
            if module.name in result:
                raise NetlistError(f"module {module.name} is defined twice")
            result[module.name] = module
        return result

    def module(self):
        self.take("module")
        module = Module(self.take(kind="name").text)
        if self.at("("):
            self.take("(")
            while not self.at(")"):
                module.header.append(self.take(kind="name").text)
                if not self.at(")"):
                    self.take(",")
            self.take(")")
        self.take(";")
        while not self.at("endmodule"):
            token = self.peek()
            if token is None:
                raise NetlistError(f"module {module.name} has no endmodule")
            if token.text in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif token.text == "assign":
                self.assign(module)
            elif token.kind == "name":
                self.instance(module)
            else:
                raise NetlistError(f"line {token.line}: cannot parse '{token.text}'")
        self.take("endmodule")
        return module

    def declaration(self, module):
        keyword = self.take().text
        width = None
        if self.at("["):
            self.take("[")
            high = int(self.take(kind="number").text)
            self.take(":")
            low = int(self.take(kind="number").text)
            self.take("]")
            width = (high, low)
        while True:
            token = self.take(kind="name")
            if token.text in module.widths and module.widths[token.text] != width:
                raise NetlistError(f"line {token.line}: {token.text} is declared with two widths")
            module.widths[token.text] = width
            if keyword != "wire":
                module.directions[token.text] = keyword
            if self.at(";"):
                break
            self.take(",")
        self.take(";")

    def reference(self):
        token = self.peek()
        if token is None:
            raise NetlistError("unexpected end of netlist")
        if token.kind == "constant" or token.kind == "number":
            raise NetlistError(
                f"line {token.line}: constant {token.text} must come from a tie cell")
        if token.text == "{":
            self.take("{")
            parts = [self.reference()]
            while self.at(","):
                self.take(",")
                parts.append(self.reference())
            self.take("}")
            return ("concat", parts, token.line)
        name = self.take(kind="name").text
        if self.at("["):
            self.take("[")
            high = int(self.take(kind="number").text)
            low = high
            if self.at(":"):
                self.take(":")
                low = int(self.take(kind="number").text)
            self.take("]")
            return ("select", (name, high, low), token.line)
        return ("whole", name, token.line)

    def assign(self, module):
        line = self.take("assign").line
        target = self.reference()
        self.take("=")
        source = self.reference()
        self.take(";")
        module.assigns.append((target, source, line))

    def instance(self, module):
        cell = self.take(kind="name")
        name = self.take(kind="name").text
        self.take("(")
        connections = {}
        while not self.at(")"):
            token = self.peek()
            if token is None or token.text != ".":
                where = token.line if token else "end"
                raise NetlistError(f"line {where}: instance {name} needs named connections")
            self.take(".")
            pin = self.take(kind="name").text
            if pin in connections:
                raise NetlistError(f"line {token.line}: pin {pin} of {name} is connected twice")
            self.take("(")
            connections[pin] = None if self.at(")") else self.reference()
            self.take(")")
            if not self.at(")"):
                self.take(",")
        self.take(")")
        self.take(";")
        module.instances.append((cell.text, name, connections, cell.line))


def bits(module, reference):
    kind, value, line = reference
    if kind == "concat":
        result = []
        for part in value:
            result.extend(bits(module, part))
        return result
    if kind == "whole":
        if value not in module.widths:
            raise NetlistError(f"line {line}: {value} is not declared")
        width = module.widths[value]
        if width is None:
            return [(value, None)]
        high, low = width
        step = -1 if high >= low else 1
        return [(value, index) for index in range(high, low + step, step)]
    name, high, low = value
    if name not in module.widths or module.widths[name] is None:
        raise NetlistError(f"line {line}: {name} is not declared as a bus")
    declared_high, declared_low = module.widths[name]
    span = range(min(declared_high, declared_low), max(declared_high, declared_low) + 1)
    if high not in span or low not in span:
        raise NetlistError(f"line {line}: {name}[{high}:{low}] is outside its declaration")
    step = -1 if high >= low else 1
    return [(name, index) for index in range(high, low + step, step)]


def read_subcircuits(path):
    pins = {}
    current = None
    for line in Path(path).read_text().splitlines():
        stripped = line.strip()
        if current is not None and stripped.startswith("+"):
            current.extend(stripped[1:].split())
            continue
        current = None
        words = stripped.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt line without a name")
            name = words[1]
            if name in pins:
                raise NetlistError(f"{path}: subcircuit {name} is defined twice")
            current = [word for word in words[2:] if "=" not in word]
            pins[name] = current
    if not pins:
        raise NetlistError(f"{path}: no subcircuits found")
    return pins


def spef_key(name):
    """Netlist bit of a SPEF net name: a bus bit, or a scalar that may hold escaped brackets."""
    match = re.fullmatch(r"(.*[^\\])\[(\d+)\]", name)
    if match:
        return (match.group(1).replace("\\", ""), int(match.group(2)))
    return (name.replace("\\", ""), None)


def read_spef(text):
    """Total capacitance in farads of every net in a SPEF file.

    The total of each *D_NET holds its ground and coupling capacitance, and
    must equal the sum of its *CAP section, so a cut or garbled file fails.
    """
    lines = [line.split("//", 1)[0].strip() for line in text.splitlines()]
    if not lines or not lines[0].startswith("*SPEF"):
        raise NetlistError("SPEF: no *SPEF header")
    unit = None
    names = {}
    totals = {}
    index = 0
    section = None
    while index < len(lines):
        words = lines[index].split()
        index += 1
        if not words:
            continue
        keyword = words[0]
        if keyword == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in CAPACITANCE_UNITS or not SPEF_NUMBER.match(words[1]):
                raise NetlistError(f"SPEF: cannot read '{' '.join(words)}'")
            unit = float(words[1]) * CAPACITANCE_UNITS[words[2].upper()]
        elif keyword == "*NAME_MAP":
            section = "names"
        elif keyword in ("*PORTS", "*POWER_NETS", "*GROUND_NETS"):
            section = None
        elif section == "names" and keyword.startswith("*") and keyword[1:].isdigit():
            if len(words) != 2:
                raise NetlistError(f"SPEF: cannot read name map line '{' '.join(words)}'")
            names[keyword] = words[1]
        elif keyword == "*D_NET":
            section = None
            if unit is None:
                raise NetlistError("SPEF: *D_NET before *C_UNIT")
            if len(words) != 3 or not SPEF_NUMBER.match(words[2]):
                raise NetlistError(f"SPEF: cannot read '{' '.join(words)}'")
            name = names.get(words[1], words[1]) if words[1].startswith("*") else words[1]
            if words[1].startswith("*") and words[1] not in names:
                raise NetlistError(f"SPEF: {words[1]} is not in the name map")
            total = float(words[2])
            part = None
            summed = 0.0
            while True:
                if index >= len(lines):
                    raise NetlistError(f"SPEF: net {name} has no *END")
                inner = lines[index].split()
                index += 1
                if not inner:
                    continue
                if inner[0] == "*END":
                    break
                if inner[0] in ("*CONN", "*CAP", "*RES", "*INDUC"):
                    part = inner[0]
                    continue
                if part is None or inner[0] == "*D_NET":
                    raise NetlistError(f"SPEF: cannot read '{' '.join(inner)}' in net {name}")
                if part == "*CAP":
                    if len(inner) not in (3, 4) or not SPEF_NUMBER.match(inner[-1]):
                        raise NetlistError(f"SPEF: cannot read capacitance '{' '.join(inner)}' of net {name}")
                    summed += float(inner[-1])
            if abs(summed - total) > 1e-3 * abs(total) + 1e-9:
                raise NetlistError(f"SPEF: net {name} totals {total:g} but its capacitances sum to {summed:g}")
            key = spef_key(name)
            if key in totals:
                raise NetlistError(f"SPEF: net {name} is listed twice")
            totals[key] = total * unit
        elif keyword == "*END":
            raise NetlistError("SPEF: *END outside a net")
    if not totals:
        raise NetlistError("SPEF: no *D_NET found")
    return totals


def spice_name(text):
    cleaned = re.sub(r"[^A-Za-z0-9_]+", "_", text)
    cleaned = re.sub(r"_+", "_", cleaned).strip("_")
    return cleaned or "unnamed"


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        root_first = self.find(first)
        root_second = self.find(second)
        if root_first != root_second:
            self.parent[root_second] = root_first


def port_bits(module, name):
    width = module.widths[name]
    if width is None:
        return [((name, None), name.upper())]
    high, low = width
    return [((name, index), f"{name.upper()}{index}")
            for index in range(min(high, low), max(high, low) + 1)]


def top_module(modules, top=None):
    """The named module, or the only one when no name is given."""
    if not modules:
        raise NetlistError("no module found")
    if top is None:
        if len(modules) != 1:
            raise NetlistError("several modules found; name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"module {top} not found")
    return modules[top]


def convert(netlist_text, cells, ports, top=None, supplies=(), load_cells=(), wire_load=None):
    module = top_module(Parser(tokenize(netlist_text)).modules(), top)

    # Check the port list against the header
    if sorted(ports) != sorted(module.header) or len(set(ports)) != len(ports):
        raise NetlistError(
            f"port list {' '.join(ports)} does not match module ports {' '.join(module.header)}")
    for name in ports:
        if name not in module.directions:
            raise NetlistError(f"port {name} has no direction")

    # Join nets across assigns
    nets = Nets()
    for target, source, line in module.assigns:
        target_bits = bits(module, target)
        source_bits = bits(module, source)
        if len(target_bits) != len(source_bits):
            raise NetlistError(f"line {line}: assign joins {len(target_bits)} bits to {len(source_bits)}")
        for first, second in zip(target_bits, source_bits):
            nets.join(first, second)

    # Check the extra supplies
    extra_ports = []
    for port, pattern in supplies:
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", port) or port.upper() in SUPPLIES:
            raise NetlistError(f"supply port {port} is not a valid name")
        if port not in extra_ports:
            extra_ports.append(port)

    # Name the nets
    node_of_root = {}
    taken = {supply.lower() for supply in SUPPLIES + tuple(extra_ports)}
    subckt_ports = []
    for name in ports:
        for bit, node in port_bits(module, name):
            if node.lower() in taken:
                raise NetlistError(f"port node {node} clashes with another port or a supply")
            root = nets.find(bit)
            if root in node_of_root:
                raise NetlistError(
                    f"ports {node_of_root[root]} and {node} are the same net; drive one through a buffer")
            node_of_root[root] = node
            taken.add(node.lower())
            subckt_ports.append(node)

    def node(bit):
        root = nets.find(bit)
        if root not in node_of_root:
            base, index = root
            label = "n_" + spice_name(base if index is None else f"{base}_{index}")
            candidate = label
            suffix = 1
            while candidate.lower() in taken:
                suffix += 1
                candidate = f"{label}_{suffix}"
            node_of_root[root] = candidate
            taken.add(candidate.lower())
        return node_of_root[root]

    # Map the instances
    lines = []
    used = set()
    instance_names = set()
    matched = set()
    for cell, name, connections, line in module.instances:
        if cell not in cells:
            raise NetlistError(f"line {line}: cell {cell} of instance {name} is not in the kit's SPICE file")
        instance = "X" + spice_name(name)
        if instance.lower() in instance_names:
            raise NetlistError(f"line {line}: instance name {instance} is used twice")
        instance_names.add(instance.lower())
        supply = "VDD"
        for port, pattern in supplies:
            if fnmatch.fnmatchcase(spice_name(name), pattern):
                if supply != "VDD" and supply != port:
                    raise NetlistError(f"line {line}: instance {name} matches supplies {supply} and {port}")
                supply = port
                matched.add((port, pattern))
        unknown = set(connections) - set(cells[cell])
        if unknown:
            raise NetlistError(f"line {line}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in cells[cell]:
            if pin in connections:
                reference = connections[pin]
                if reference is None:
                    nodes.append(f"nc_{spice_name(name)}_{pin}")
                    continue
                pin_bits = bits(module, reference)
                if len(pin_bits) != 1:
                    raise NetlistError(f"line {line}: pin {pin} of {name} is connected to {len(pin_bits)} bits")
                nodes.append(node(pin_bits[0]))
                used.add(nets.find(pin_bits[0]))
            elif pin.upper() == "VDD":
                nodes.append(supply)
            elif pin.upper() in SUPPLIES:
                nodes.append(pin.upper())
            elif pin in OUTPUT_PINS and any(fnmatch.fnmatchcase(name, pattern) for pattern in load_cells):
                nodes.append(f"nc_{spice_name(name)}_{pin}")
            else:
                raise NetlistError(f"line {line}: pin {pin} of {name} ({cell}) is not connected")
        lines.append(" ".join([instance] + nodes + [cell]))

    if not lines:
        raise NetlistError(f"module {top} has no instances")
    for port, pattern in supplies:
        if (port, pattern) not in matched:
            raise NetlistError(f"supply {port}={pattern} matches no instance")

    # Load each net with its wire capacitance
    # The extraction's total of a net (to ground and to its neighbours) goes
    # to VSS as one capacitor, and wire resistance is left out. A net of the
    # netlist that the extraction does not list fails, and so does the
    # reverse, because both files must come from one run.
    if wire_load is not None:
        members = {}
        for bit in list(nets.parent):
            members.setdefault(nets.find(bit), []).append(bit)
        for name in ports:
            for bit, _ in port_bits(module, name):
                used.add(nets.find(bit))
        loaded = set()
        for root in sorted(used, key=lambda root: node_of_root[root]):
            listed = [bit for bit in members.get(root, [root]) if bit in wire_load]
            if not listed:
                raise NetlistError(f"net {node_of_root[root]} is not in the SPEF")
            if len(listed) > 1:
                raise NetlistError(f"net {node_of_root[root]} is listed in the SPEF under several names")
            loaded.add(listed[0])
            farads = wire_load[listed[0]]
            lines.append(f"Cwire_{node_of_root[root]} {node_of_root[root]} VSS {farads * 1e15:.5g}f")
        extra = sorted(set(wire_load) - loaded, key=str)
        if extra:
            base, index = extra[0]
            label = base if index is None else f"{base}[{index}]"
            raise NetlistError(f"SPEF net {label} is not in the netlist ({len(extra)} such nets)")

    header = wrap([".subckt", top] + subckt_ports + ["VDD"] + extra_ports + ["VSS"])
    return "\n".join(header + lines + [f".ends {top}", ""])


def wrap(words):
    lines = []
    current = words[0]
    for word in words[1:]:
        if len(current) + 1 + len(word) > LINE_LIMIT:
            lines.append(current)
            current = "+ " + word
        else:
            current += " " + word
    lines.append(current)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="structural Verilog from synthesis")
    parser.add_argument("--cells", required=True, help="the kit's standard-cell SPICE file")
    parser.add_argument("--ports", required=True, nargs="+", help="module ports in subcircuit order")
    parser.add_argument("--top", help="module to write (default: the only one)")
    parser.add_argument("--supply", nargs="+", default=[], metavar="PORT=PATTERN",
                        help="give the instances that match PATTERN their own supply port")
    parser.add_argument("--load-cells", nargs="+", default=[], metavar="PATTERN",
                        help="instances that may leave their outputs open, such as the clock tree's load cells")
    parser.add_argument("--spef", help="wire capacitance of every net, from the layout's extraction")
    parser.add_argument("--output", "-o", required=True)
    arguments = parser.parse_args(argv)

    supplies = []
    for item in arguments.supply:
        port, separator, pattern = item.partition("=")
        if not separator or not port or not pattern:
            print(f"netlist_to_spice: supply '{item}' is not PORT=PATTERN", file=sys.stderr)
            return 1
        supplies.append((port, pattern))

    try:
        print(f"reading {arguments.cells}")
        cells = read_subcircuits(arguments.cells)
        wire_load = None
        if arguments.spef is not None:
            print(f"reading {arguments.spef}")
            wire_load = read_spef(Path(arguments.spef).read_text())
        print(f"reading {arguments.netlist}")
        text = convert(Path(arguments.netlist).read_text(), cells, arguments.ports, arguments.top,
                       supplies, arguments.load_cells, wire_load)
    except (NetlistError, OSError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1

    title = f"* {arguments.top or 'subcircuit'} from {Path(arguments.netlist).name}\n"
    if arguments.spef is not None:
        title += (f"* Wire load from {Path(arguments.spef).name}: each net's total capacitance, to ground and"
                  " to its neighbours, as one capacitor to VSS, without wire resistance\n")
    Path(arguments.output).write_text(title + text)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
