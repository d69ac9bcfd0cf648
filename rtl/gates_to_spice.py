#!/usr/bin/env python3
# Gate netlist to SPICE subcircuit

import argparse
import os
import re
import sys

SUPPLIES = ("VDD", "VSS")

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{}.,;:=#])
    """,
    re.VERBOSE,
)


class ConversionError(Exception):
    pass


def fail(message):
    raise ConversionError(message)


def read_kit_subcircuits(path):
    """Return the port list of every subcircuit in a SPICE library."""
    try:
        with open(path) as handle:
            raw_lines = handle.read().splitlines()
    except OSError as error:
        fail(f"cannot read cell library {path}: {error.strerror}")

    # Join continuation lines
    lines = []
    for line in raw_lines:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subcircuits = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                fail(f"{path}: .subckt line without a name")
            ports = [field for field in fields[2:] if "=" not in field]
            subcircuits[fields[1]] = ports
    if not subcircuits:
        fail(f"{path}: no .subckt found")
    return subcircuits


def tokenize(text, path):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            fail(f"{path}:{line}: cannot parse near {text[position:position + 30]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.index = 0
        self.path = path

    def peek(self, offset=0):
        if self.index + offset < len(self.tokens):
            return self.tokens[self.index + offset][1]
        return None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            fail(f"{self.path}: unexpected end of file")
        kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            fail(f"{self.path}: expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value

    def take_name(self):
        kind, value = self.take()
        if kind != "name":
            fail(f"{self.path}: expected a name, found {value!r}")
        return value

    def take_integer(self):
        kind, value = self.take()
        if kind != "number" or not value.isdigit():
            fail(f"{self.path}: expected an integer, found {value!r}")
        return int(value)

    def skip_statement(self):
        while self.take()[1] != ";":
            pass

    def expression(self):
        """Return a list of terms: (name, index or None) or ('const', text)."""
        if self.peek() == "{":
            self.take("{")
            terms = self.expression()
            while self.peek() == ",":
                self.take(",")
                terms += self.expression()
            self.take("}")
            return terms
        kind, value = self.take()
        if kind == "number":
            return [("const", value)]
        if kind != "name":
            fail(f"{self.path}: unexpected {value!r} in an expression")
        if self.peek() != "[":
            return [(value, None)]
        self.take("[")
        high = self.take_integer()
        if self.peek() == ":":
            self.take(":")
            low = self.take_integer()
            self.take("]")
            step = -1 if high >= low else 1
            return [(value, bit) for bit in range(high, low + step, step)]
        self.take("]")
        return [(value, high)]


class Module:
    def __init__(self, name):
        self.name = name
        self.header = []
        self.ranges = {}
        self.directions = {}
        self.assigns = []
        self.instances = []


def parse_module(text, path, top):
    parser = Parser(tokenize(text, path), path)
    found = None

    while parser.peek() is not None:
        if parser.peek() != "module":
            fail(f"{path}: expected 'module', found {parser.peek()!r}")
        parser.take("module")
        module = Module(parser.take_name())

        # Read the header
        if parser.peek() == "(":
            parser.take("(")
            while parser.peek() != ")":
                module.header.append(parser.take_name())
                if parser.peek() == ",":
                    parser.take(",")
            parser.take(")")
        parser.take(";")

        # Read the body
        while parser.peek() != "endmodule":
            if parser.peek() is None:
                fail(f"{path}: module {module.name} has no endmodule")
            keyword = parser.peek()
            if keyword in ("input", "output", "inout", "wire"):
                parser.take()
                bits = None
                if parser.peek() == "[":
                    parser.take("[")
                    high = parser.take_integer()
                    parser.take(":")
                    low = parser.take_integer()
                    parser.take("]")
                    bits = (high, low)
                while True:
                    net = parser.take_name()
                    module.ranges[net] = bits
                    if keyword != "wire":
                        module.directions[net] = keyword
                    if parser.peek() != ",":
                        break
                    parser.take(",")
                parser.take(";")
            elif keyword == "assign":
                parser.take()
                left = parser.expression()
                parser.take("=")
                right = parser.expression()
                parser.take(";")
                module.assigns.append((left, right))
            elif keyword in ("reg", "supply0", "supply1", "always", "initial", "parameter", "localparam"):
                fail(f"{path}: module {module.name} holds '{keyword}', not a gate netlist")
            else:
                cell = parser.take_name()
                if parser.peek() == "#":
                    fail(f"{path}: instance of {cell} has parameters, which the kit cells do not take")
                instance = parser.take_name()
                pins = []
                parser.take("(")
                while parser.peek() != ")":
                    parser.take(".")
                    pin = parser.take_name()
                    parser.take("(")
                    terms = [] if parser.peek() == ")" else parser.expression()
                    parser.take(")")
                    pins.append((pin, terms))
                    if parser.peek() == ",":
                        parser.take(",")
                parser.take(")")
                parser.take(";")
                module.instances.append((cell, instance, pins))
        parser.take("endmodule")

        if module.name == top:
            found = module

    if found is None:
        fail(f"{path}: module {top} not found")
    return found


def bit_names(module, terms, where):
    """Expand expression terms to SPICE node names, one per bit."""
    names = []
    for net, bit in terms:
        if net == "const":
            fail(f"{where}: constant {bit}; map constants to tie cells before conversion")
        if net not in module.ranges:
            fail(f"{where}: net {net} is not declared")
        bits = module.ranges[net]
        if bit is None and bits is not None:
            high, low = bits
            step = -1 if high >= low else 1
            names += [f"{net}{index}" for index in range(high, low + step, step)]
        elif bit is None:
            names.append(net)
        else:
            if bits is None or not min(bits) <= bit <= max(bits):
                fail(f"{where}: bit {bit} of {net} is out of range")
            names.append(f"{net}{bit}")
    return names


def expand_ports(spec):
    """Expand 'A[3:0]' style names to A3 A2 A1 A0."""
    ports = []
    for item in spec.split():
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)(?:\[(\d+):(\d+)\])?", item)
        if not match:
            fail(f"cannot read port {item!r}")
        name, high, low = match.groups()
        if high is None:
            ports.append((name, None))
        else:
            high, low = int(high), int(low)
            step = -1 if high >= low else 1
            ports += [(name, bit) for bit in range(high, low + step, step)]
    return ports


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(module, subcircuits, port_spec):
    # Check the requested ports against the module
    requested = expand_ports(port_spec)
    requested_nets = {name for name, _ in requested}
    declared = set(module.directions)
    if requested_nets != declared:
        missing = sorted(declared - requested_nets)
        extra = sorted(requested_nets - declared)
        fail(f"port list does not match module {module.name}: missing {missing}, unknown {extra}")
    ports = bit_names(module, requested, f"module {module.name} ports")
    expected = bit_names(module, [(net, None) for net in module.directions], f"module {module.name}")
    if sorted(ports) != sorted(expected) or len(set(ports)) != len(ports):
        fail(f"port bits do not match module {module.name}: {sorted(set(expected) ^ set(ports))}")

    # Merge assigned nets, keeping port names
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    port_set = set(ports)
    for left, right in module.assigns:
        where = f"assign in {module.name}"
        left_bits = bit_names(module, left, where)
        right_bits = bit_names(module, right, where)
        if len(left_bits) != len(right_bits):
            fail(f"{where}: {len(left_bits)} bits assigned from {len(right_bits)}")
        for a, b in zip(left_bits, right_bits):
            root_a, root_b = find(a), find(b)
            if root_a == root_b:
                continue
            if root_a in port_set and root_b in port_set:
                fail(f"{where}: ports {root_a} and {root_b} are the same net, which a subcircuit cannot express")
            if root_b in port_set:
                root_a, root_b = root_b, root_a
            parent[root_b] = root_a

    # Map every instance
    lines = []
    touched = set()
    instance_names = {}
    node_names = {}
    for cell, instance, pins in module.instances:
        where = f"instance {instance} ({cell})"
        if cell not in subcircuits:
            fail(f"{where}: cell {cell} is not in the kit's SPICE library")
        order = subcircuits[cell]
        connections = {}
        for pin, terms in pins:
            if pin in connections:
                fail(f"{where}: pin {pin} is connected twice")
            if pin not in order or pin in SUPPLIES:
                fail(f"{where}: pin {pin} is not a signal port of the kit's {cell}")
            if not terms:
                fail(f"{where}: pin {pin} is unconnected")
            bits = bit_names(module, terms, f"{where} pin {pin}")
            if len(bits) != 1:
                fail(f"{where}: pin {pin} takes one bit, got {len(bits)}")
            connections[pin] = find(bits[0])

        nodes = []
        for port in order:
            if port in SUPPLIES:
                nodes.append(port)
            elif port in connections:
                node = spice_name(connections[port])
                previous = node_names.setdefault(node.lower(), connections[port])
                if previous != connections[port]:
                    fail(f"{where}: nets {previous} and {connections[port]} share the SPICE name {node}")
                touched.add(connections[port])
                nodes.append(node)
            else:
                fail(f"{where}: pin {port} is unconnected")

        name = "X" + spice_name(instance)
        if name.lower() in instance_names:
            fail(f"{where}: instance name {name} is used twice")
        instance_names[name.lower()] = instance
        lines.append(f"{name} {' '.join(nodes)} {cell}")

    # Check the ports and the supplies
    for port in ports:
        if find(port) not in touched:
            fail(f"port {port} is not connected to any cell")
    for supply in SUPPLIES:
        if supply.lower() in node_names:
            fail(f"net {node_names[supply.lower()]} collides with the supply {supply}")

    return ports, lines


def wrap(words, width=78):
    lines = []
    current = ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+"
        current = f"{current} {word}" if current else word
    lines.append(current)
    return lines


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys gate netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="gate-level Verilog from Yosys")
    parser.add_argument("--cells", required=True, help="the kit's standard-cell SPICE library")
    parser.add_argument("--top", required=True, help="module to convert")
    parser.add_argument("--ports", required=True, help="subcircuit port order, buses as NAME[high:low]")
    parser.add_argument("--output", "-o", required=True, help="SPICE file to write")
    args = parser.parse_args()

    try:
        print(f"gates_to_spice: reading {args.cells}", file=sys.stderr)
        subcircuits = read_kit_subcircuits(args.cells)
        print(f"gates_to_spice: reading {args.netlist}", file=sys.stderr)
        try:
            with open(args.netlist) as handle:
                text = handle.read()
        except OSError as error:
            fail(f"cannot read netlist {args.netlist}: {error.strerror}")
        module = parse_module(text, args.netlist, args.top)
        ports, lines = convert(module, subcircuits, args.ports)
    except ConversionError as error:
        print(f"gates_to_spice: error: {error}", file=sys.stderr)
        return 1

    # Write the subcircuit
    script = os.path.join(os.path.basename(os.path.dirname(os.path.abspath(__file__))), os.path.basename(__file__))
    source = os.path.relpath(args.netlist)
    text = [
        f"* {args.top}: generated by {script} from {source}, do not edit",
        f"* {len(lines)} kit cells, to be used with the kit's sg13g2_stdcell.spice",
        "",
        *wrap([".subckt", args.top, *ports, *SUPPLIES]),
        *lines,
        f".ends {args.top}",
    ]
    with open(args.output, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"gates_to_spice: wrote {len(lines)} cells to {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
