#!/usr/bin/env python3
"""Structural Verilog to a SPICE subcircuit of kit cells"""

import argparse
import os
import pathlib
import re
import sys

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+)
  | (?P<symbol>[()\[\]{},;:.=\#])
""", re.VERBOSE | re.DOTALL)

DIRECTIONS = ("input", "output", "inout")


class NetlistError(ValueError):
    pass


def read_kit_pins(path):
    """Pin order of every .subckt in a SPICE library."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's SPICE: {error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    pins = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"no .subckt in {path}")
    return pins


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"unexpected {text[position]!r} on line {line}")
        kind = match.lastgroup
        if kind == "escaped":
            tokens.append(("name", match.group()[1:]))
        elif kind not in ("space", "comment", "attribute"):
            tokens.append((kind, match.group()))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position][1]
        return None

    def take(self, kind=None, value=None):
        if self.position >= len(self.tokens):
            raise NetlistError("the netlist ends early")
        token_kind, token = self.tokens[self.position]
        if (kind and token_kind != kind) or (value and token != value):
            raise NetlistError(f"expected {value or kind}, found {token!r}")
        self.position += 1
        return token

    def accept(self, value):
        if self.peek() == value:
            self.position += 1
            return True
        return False

    def number(self):
        return int(self.take("number"))

    def range(self):
        if not self.accept("["):
            return None
        msb = self.number()
        self.take(value=":")
        lsb = self.number()
        self.take(value="]")
        return msb, lsb


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.widths = {}
        self.assigns = []
        self.instances = []

    def bits(self, name):
        if name not in self.widths:
            raise NetlistError(f"net {name} is not declared in {self.name}")
        width = self.widths[name]
        if width is None:
            return [(name, None)]
        msb, lsb = width
        step = -1 if msb >= lsb else 1
        return [(name, index) for index in range(msb, lsb + step, step)]


def constant_bits(text):
    size, value = text.replace(" ", "").split("'")
    base = value.lstrip("sS")[0].lower()
    digits = value.lstrip("sS")[1:].replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise NetlistError(f"constant {text} is not 0 or 1")
    number = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    width = int(size) if size else max(number.bit_length(), 1)
    return [("'", (number >> bit) & 1) for bit in range(width - 1, -1, -1)]


def expression(parser, module):
    """Bits of a connection or assign side, most significant first."""
    if parser.accept("{"):
        bits = []
        while True:
            bits += expression(parser, module)
            if parser.accept("}"):
                return bits
            parser.take(value=",")
    kind = parser.tokens[parser.position][0] if parser.peek() is not None else None
    if kind == "constant":
        return constant_bits(parser.take())
    if kind == "number":
        return constant_bits("'d" + parser.take())
    name = parser.take("name")
    whole = module.bits(name)
    if not parser.accept("["):
        return whole
    first = parser.number()
    last = first
    if parser.accept(":"):
        last = parser.number()
    parser.take(value="]")
    step = -1 if first >= last else 1
    picked = [(name, index) for index in range(first, last + step, step)]
    for bit in picked:
        if bit not in whole:
            raise NetlistError(f"{name}[{bit[1]}] is outside its declaration")
    return picked


def declaration(parser, module, keyword):
    parser.accept("wire")
    parser.accept("signed")
    width = parser.range()
    while True:
        name = parser.take("name")
        if keyword in DIRECTIONS:
            if name not in module.ports:
                raise NetlistError(f"{name} is declared {keyword} but is no port of {module.name}")
            module.directions[name] = keyword
        if keyword in DIRECTIONS or name not in module.widths:
            module.widths[name] = width
        elif module.widths[name] != width:
            raise NetlistError(f"{name} is declared twice with different widths")
        if parser.accept(";"):
            return
        parser.take(value=",")


def instance(parser, module, cell):
    if parser.peek() == "#":
        raise NetlistError(f"cell {cell} has parameters")
    name = parser.take("name")
    parser.take(value="(")
    pins = {}
    if not parser.accept(")"):
        while True:
            parser.take(value=".")
            pin = parser.take("name")
            parser.take(value="(")
            bits = [] if parser.peek() == ")" else expression(parser, module)
            parser.take(value=")")
            if len(bits) > 1:
                raise NetlistError(f"pin {pin} of {name} takes {len(bits)} bits")
            if pin in pins:
                raise NetlistError(f"pin {pin} of {name} is connected twice")
            pins[pin] = bits[0] if bits else None
            if parser.accept(")"):
                break
            parser.take(value=",")
    parser.take(value=";")
    module.instances.append((cell, name, pins))


def parse(text):
    """Modules of a structural netlist, by name."""
    parser = Parser(tokenize(text))
    modules = {}
    while parser.peek() is not None:
        parser.take(value="module")
        module = Module(parser.take("name"))
        ansi = []
        if parser.accept("("):
            if not parser.accept(")"):
                while True:
                    if parser.peek() in DIRECTIONS:
                        ansi.append(parser.take())
                        parser.accept("wire")
                        width = parser.range()
                    elif ansi:
                        width = module.widths[module.ports[-1]]
                    name = parser.take("name")
                    module.ports.append(name)
                    if ansi:
                        module.directions[name] = ansi[-1]
                        module.widths[name] = width
                    if parser.accept(")"):
                        break
                    parser.take(value=",")
        parser.take(value=";")

        # Read the body
        while not parser.accept("endmodule"):
            word = parser.take("name")
            if word in DIRECTIONS or word == "wire":
                declaration(parser, module, word)
            elif word == "assign":
                while True:
                    left = expression(parser, module)
                    parser.take(value="=")
                    right = expression(parser, module)
                    if len(left) != len(right):
                        raise NetlistError(f"assign of {len(right)} bits to {len(left)}")
                    module.assigns += zip(left, right)
                    if parser.accept(";"):
                        break
                    parser.take(value=",")
            else:
                instance(parser, module, word)

        missing = [port for port in module.ports if port not in module.directions]
        if missing:
            raise NetlistError(f"ports without a direction in {module.name}: {', '.join(missing)}")
        modules[module.name] = module
    if not modules:
        raise NetlistError("no module in the netlist")
    return modules


class Nets:
    """Bits joined by assigns, as union-find."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def node_name(bit):
    name, index = bit
    text = name if index is None else f"{name}_{index}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def to_spice(module, kit_pins, source):
    """Lines of one .subckt for a module of kit cells."""
    nets = Nets()
    for left, right in module.assigns:
        nets.join(left, right)

    # Name the nodes, ports first, so that a port keeps its own name
    port_bits = [bit for port in module.ports for bit in module.bits(port)]
    taken = set(SUPPLIES.values())
    names = {}

    def unique(text):
        name = text
        count = 1
        while name.lower() in taken or name == "0":
            name = f"{text}_{count}"
            count += 1
        taken.add(name.lower())
        return name

    for bit in port_bits:
        names[bit] = unique(node_name(bit))

    # Give each group of joined bits one node, a supply where a constant joins it
    rails = {("'", 0): "vss", ("'", 1): "vdd"}
    members = {}
    for bit in port_bits + list(rails):
        members.setdefault(nets.find(bit), []).append(bit)
    group_node = {}
    shorts = []
    for root, bits in members.items():
        tied = [rails[bit] for bit in bits if bit in rails]
        if len(tied) > 1:
            raise NetlistError("an assign ties the two supplies together")
        group_node[root] = tied[0] if tied else names[bits[0]]
        shorts += [(names[bit], group_node[root]) for bit in bits
                   if bit in names and names[bit] != group_node[root]]

    def node(bit):
        root = nets.find(bit)
        if root not in group_node:
            group_node[root] = unique(node_name(root))
        return group_node[root]

    lines = [
        f"* {module.name}: kit cells as transistors",
        f"* Generated by flow/netlist_spice.py from {source}; do not edit.",
        "",
        f".subckt {module.name} {' '.join(names[bit] for bit in port_bits)} vdd vss",
    ]
    for number, (first, second) in enumerate(shorts, 1):
        lines.append(f"vshort{number} {first} {second} 0")

    instance_names = set()
    for cell, name, pins in module.instances:
        if cell not in kit_pins:
            raise NetlistError(f"{cell} ({name}) is no cell of the kit's SPICE")
        unknown = sorted(set(pins) - set(kit_pins[cell]))
        if unknown:
            raise NetlistError(f"{cell} has no pin {', '.join(unknown)} ({name})")
        label = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        while label.lower() in instance_names:
            label += "_"
        instance_names.add(label.lower())
        nodes = []
        for pin in kit_pins[cell]:
            if pins.get(pin) is not None:
                nodes.append(node(pins[pin]))
            elif pin in SUPPLIES and pin not in pins:
                nodes.append(SUPPLIES[pin])
            else:
                nodes.append(unique(f"{label}_{pin}_open"))
        lines.append(f"{label} {' '.join(nodes)} {cell}")
    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="structural Verilog of kit cells, as Yosys writes it")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", help="module to convert (default: the only one)")
    parser.add_argument("--kit", help="the kit's standard-cell SPICE (default: under PDK_ROOT)")
    args = parser.parse_args(argv)

    kit = args.kit or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_SPICE)
    try:
        kit_pins = read_kit_pins(kit)
        try:
            text = pathlib.Path(args.verilog).read_text()
        except OSError as error:
            raise NetlistError(f"cannot read the netlist: {error}") from None
        modules = parse(text)
        if args.top:
            if args.top not in modules:
                raise NetlistError(f"no module {args.top} in {args.verilog}")
            module = modules[args.top]
        elif len(modules) == 1:
            module = next(iter(modules.values()))
        else:
            raise NetlistError(f"{len(modules)} modules in {args.verilog}: name one with --top")
        spice = to_spice(module, kit_pins, args.verilog)
    except NetlistError as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1

    pathlib.Path(args.output).write_text(spice)
    print(f"netlist_spice: {module.name}, {len(module.instances)} cells, to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
