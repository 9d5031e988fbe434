#!/usr/bin/env python3
"""Type a Yosys gate netlist of sky130_fd_sc_hd cells out as a SPICE subcircuit."""

import argparse
import os
import re
import sys

KIT_DIR = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd")
KIT_SPICE = os.path.join(KIT_DIR, "spice", "sky130_fd_sc_hd.spice")
KIT_BLACKBOX = os.path.join(KIT_DIR, "verilog", "sky130_fd_sc_hd__blackbox.v")
RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<const>\d*'[bBhHdDoO][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<ident>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{},;.:=])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


# KIT VIEWS

def read_kit_pins(path):
    """Pin order of every .subckt line of the kit's SPICE library."""
    if not os.path.isfile(path):
        raise NetlistError(f"kit SPICE library not found: {path}")
    pins = {}
    lines = open(path).read().splitlines()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()
        # continuation lines carry more pins
        following = index + 1
        while following < len(lines) and lines[following].startswith("+"):
            words += lines[following][1:].split()
            following += 1
        pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"no .subckt line in {path}")
    return pins


def read_kit_directions(path):
    """Input and output pins of every cell of the kit's Verilog blackboxes."""
    if not os.path.isfile(path):
        raise NetlistError(f"kit Verilog blackboxes not found: {path}")
    directions = {}
    text = open(path).read()
    for match in re.finditer(r"^module\s+(\S+)\s*\((.*?)^endmodule", text, re.M | re.S):
        body = match.group(2)
        cell = {}
        for direction, names in re.findall(r"^\s*(input|output|inout)\s+([^;]+);", body, re.M):
            for name in names.split(","):
                cell[name.strip()] = direction
        directions[match.group(1)] = cell
    if not directions:
        raise NetlistError(f"no module in {path}")
    return directions


# VERILOG

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", lambda m: re.sub(r"[^\n]", " ", m.group(0)), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot parse {text[position:position + 30]!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind != "space":
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


def split_statements(tokens):
    """Group tokens into statements ending in ';', plus the bare endmodule."""
    statements = []
    current = []
    for token in tokens:
        if token[1] == "endmodule" and not current:
            statements.append([token])
            continue
        current.append(token)
        if token[1] == ";":
            statements.append(current)
            current = []
    if current:
        raise NetlistError(f"line {current[0][2]}: statement without ';'")
    return statements


class Module:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.directions = {}
        self.widths = {}
        self.instances = []


def parse_range(words, line):
    if len(words) >= 5 and words[0] == "[" and words[2] == ":" and words[4] == "]":
        return abs(int(words[1]) - int(words[3])) + 1, words[5:]
    raise NetlistError(f"line {line}: bad range")


def parse_net(tokens, line):
    """One pin connection: a name, a bit of a vector or a constant."""
    words = [value for _, value, _ in tokens]
    kinds = [kind for kind, _, _ in tokens]
    if not words:
        return None
    if len(words) == 1 and kinds[0] == "const":
        bits = words[0].split("'")[1][1:].replace("_", "")
        if kinds[0] == "const" and bits in ("0", "1") and words[0].split("'")[0] in ("", "1"):
            return ("const", bits)
        raise NetlistError(f"line {line}: constant {words[0]} is not a single known bit")
    if len(words) == 1 and kinds[0] in ("ident", "escaped"):
        return ("net", words[0], None)
    if len(words) == 4 and kinds[0] in ("ident", "escaped") and words[1] == "[" and kinds[2] == "number" \
            and words[3] == "]":
        return ("net", words[0], int(words[2]))
    raise NetlistError(f"line {line}: unsupported connection {' '.join(words)}")


def parse_instance(statement):
    line = statement[0][2]
    words = [value for _, value, _ in statement]
    if len(words) < 5 or words[2] != "(" or words[-2] != ")" or words[-1] != ";":
        raise NetlistError(f"line {line}: cannot parse statement {' '.join(words[:8])}")
    cell, name = words[0], words[1]
    body = statement[3:-2]
    connections = {}
    position = 0
    while position < len(body):
        if body[position][1] != "." or position + 2 >= len(body) or body[position + 2][1] != "(":
            raise NetlistError(f"line {body[position][2]}: only named pin connections are supported")
        pin = body[position + 1][1]
        depth = 0
        end = position + 2
        while True:
            if end >= len(body):
                raise NetlistError(f"line {line}: unbalanced parentheses in {name}")
            if body[end][1] == "(":
                depth += 1
            elif body[end][1] == ")":
                depth -= 1
                if depth == 0:
                    break
            end += 1
        if pin in connections:
            raise NetlistError(f"line {line}: pin {pin} of {name} connected twice")
        connections[pin] = parse_net(body[position + 3:end], body[position][2])
        position = end + 1
        if position < len(body):
            if body[position][1] != ",":
                raise NetlistError(f"line {body[position][2]}: expected ',' in {name}")
            position += 1
    return cell, name, connections, line


def parse_verilog(text):
    modules = []
    module = None
    for statement in split_statements(tokenize(text)):
        words = [value for _, value, _ in statement]
        line = statement[0][2]
        if words[0] == "module":
            if module is not None:
                raise NetlistError(f"line {line}: nested module")
            if len(words) < 4 or words[2] != "(" or words[-2:] != [")", ";"]:
                raise NetlistError(f"line {line}: cannot parse module header")
            ports = [word for word in words[3:-2] if word != ","]
            module = Module(words[1], ports)
            continue
        if module is None:
            raise NetlistError(f"line {line}: statement outside a module")
        if words[0] == "endmodule":
            modules.append(module)
            module = None
        elif words[0] in ("input", "output", "wire"):
            rest = words[1:-1]
            width = 1
            if rest and rest[0] == "[":
                width, rest = parse_range(rest, line)
            names = rest[0::2]
            if not names or any(separator != "," for separator in rest[1::2]):
                raise NetlistError(f"line {line}: cannot parse declaration")
            for name in names:
                if words[0] != "wire":
                    module.directions[name] = words[0]
                module.widths[name] = width
        elif words[0] in ("inout", "assign", "reg", "always", "initial", "parameter", "localparam"):
            raise NetlistError(f"line {line}: '{words[0]}' is not allowed in a gate netlist")
        else:
            module.instances.append(parse_instance(statement))
    if module is not None:
        raise NetlistError(f"module {module.name} has no endmodule")
    return modules


# SPICE

def node_name(net, module, names):
    """SPICE node for a Verilog net, with a check that no two nets share one."""
    _, base, bit = net
    width = module.widths.get(base)
    if width is None:
        raise NetlistError(f"net {base} is not declared")
    if bit is None and width > 1:
        raise NetlistError(f"vector {base} connected whole to a single pin")
    if bit is not None and width == 1:
        raise NetlistError(f"bit select on scalar {base}")
    key = base if bit is None else f"{base}[{bit}]"
    plain = base.lstrip("\\") if bit is None else base.lstrip("\\") + f"_{bit}"
    node = re.sub(r"[^A-Za-z0-9_]", "_", plain)
    node = node.rstrip("_") or "n"
    if node.lower() in ("vdd", "vss", "0") and key not in module.directions:
        raise NetlistError(f"net {base} clashes with a supply rail")
    owner = names.setdefault(node, key)
    if owner != key:
        raise NetlistError(f"nets {owner} and {key} map to the same node {node}")
    return node


def to_spice(text, top, port_order, kit_pins, kit_directions, source_name):
    modules = {module.name: module for module in parse_verilog(text)}
    if top not in modules:
        raise NetlistError(f"module {top} not found")
    module = modules[top]

    ports = port_order or module.ports
    if sorted(ports) != sorted(module.ports):
        raise NetlistError(f"port list {' '.join(ports)} does not match the module's {' '.join(module.ports)}")
    for port in ports:
        if module.widths.get(port) != 1 or port not in module.directions:
            raise NetlistError(f"port {port} must be a declared single bit")

    names = {}
    drivers = {}
    loads = set()
    lines = [f"* Generated by scripts/gates_to_spice.py from {source_name}. Do not edit.",
             f".subckt {top} vdd vss {' '.join(ports)}"]
    for cell, name, connections, line in module.instances:
        if cell not in kit_pins or cell not in kit_directions:
            raise NetlistError(f"line {line}: unknown cell {cell} (instance {name})")
        directions = kit_directions[cell]
        for pin in connections:
            if pin not in directions:
                raise NetlistError(f"line {line}: cell {cell} has no pin {pin}")
        nodes = []
        for pin in kit_pins[cell]:
            if pin in RAILS:
                nodes.append(RAILS[pin])
                continue
            net = connections.get(pin)
            direction = directions.get(pin)
            if direction is None:
                raise NetlistError(f"cell {cell}: pin {pin} missing from the kit's Verilog view")
            if net is None:
                if direction == "input":
                    raise NetlistError(f"line {line}: input {pin} of {name} is not connected")
                nodes.append(f"nc_{re.sub(r'[^A-Za-z0-9_]', '_', name).strip('_')}_{pin}")
                continue
            if net[0] == "const":
                if direction != "input":
                    raise NetlistError(f"line {line}: output {pin} of {name} tied to a constant")
                nodes.append("vdd" if net[1] == "1" else "vss")
                continue
            node = node_name(net, module, names)
            if direction == "output":
                if node in drivers:
                    raise NetlistError(f"node {node} driven by {drivers[node]} and {name}")
                drivers[node] = name
            else:
                loads.add(node)
            nodes.append(node)
        instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    inputs = {port for port in ports if module.directions[port] == "input"}
    for node in sorted(loads - set(drivers) - inputs):
        raise NetlistError(f"node {node} has loads but no driver")
    for port in ports:
        if module.directions[port] == "output" and port not in drivers:
            raise NetlistError(f"output {port} has no driver")
        if module.directions[port] == "input" and port in drivers:
            raise NetlistError(f"input {port} is driven inside the module")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog from Yosys")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--top", default="gc_seq")
    parser.add_argument("--ports", help="subcircuit port order after vdd vss, space separated")
    parser.add_argument("--kit-spice", default=KIT_SPICE)
    parser.add_argument("--kit-verilog", default=KIT_BLACKBOX)
    arguments = parser.parse_args(argv)

    try:
        if not os.path.isfile(arguments.netlist):
            raise NetlistError(f"netlist not found: {arguments.netlist}")
        text = open(arguments.netlist).read()
        if not text.strip():
            raise NetlistError(f"netlist is empty: {arguments.netlist}")
        spice = to_spice(text, arguments.top, arguments.ports.split() if arguments.ports else None,
                         read_kit_pins(arguments.kit_spice), read_kit_directions(arguments.kit_verilog),
                         arguments.netlist)
    except (NetlistError, OSError) as error:
        print(f"gates_to_spice: error: {error}", file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(os.path.abspath(arguments.output)), exist_ok=True)
    with open(arguments.output, "w") as handle:
        handle.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
