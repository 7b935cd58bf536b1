#------------------------------------------------------------------------------
# verilog_spice.py  gate-level Verilog of kit cells to a SPICE subcircuit
#------------------------------------------------------------------------------
"""usage: python3 tools/verilog_spice.py NETLIST.v CELLS.spice DIRECTIONS.v OUT.spice
                                         [--wires WIRES.spef] [--top NAME]

Writes the one flat module of NETLIST.v as a subcircuit of the kit's cells,
whose pins are taken in the order of their subcircuits in CELLS.spice. Every
cell's VPWR and VPB go to the subcircuit's vpwr, VGND and VNB to its vgnd.
Ports are sorted by name, bit k of a bus named as the bus followed by k, then
vpwr and vgnd. Constants go to the rails. An output left open gets a node of
its own, and an input left open is an error; directions come from the kit's
blackbox Verilog (DIRECTIONS.v). With --wires each net's total capacitance in
the SPEF goes to vgnd as one capacitor.
"""
import argparse
import pathlib
import re
import sys

POWER = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
RAILS = {"1'b0": "vgnd", "1'b1": "vpwr", "1'h0": "vgnd", "1'h1": "vpwr"}

TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<comment>//[^\n]*|/\*.*?\*/)
    | (?P<escaped>\\\S+)
    | (?P<constant>\d*'[bBhHdD][0-9a-fA-FxXzZ_]+)
    | (?P<number>\d+)
    | (?P<name>[A-Za-z_][\w$]*)
    | (?P<symbol>[()\[\]{},;.:=\#])
    """, re.X | re.S)


class NetlistError(Exception):
    """The netlist or a kit file can't be converted."""


def tokens(text, where):
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"{where}: unreadable text at line {line}: '{text[position:position + 30]}'")
        position = match.end()
        kind = match.lastgroup
        if kind in ("space", "comment"):
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        found.append((kind, value))
    return found


class Parser:
    def __init__(self, text, where):
        self.items = tokens(text, where)
        self.position = 0
        self.where = where

    def peek(self, offset=0):
        index = self.position + offset
        return self.items[index] if index < len(self.items) else ("end", "")

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError(f"{self.where}: text ends inside a statement")
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind
            raise NetlistError(f"{self.where}: '{wanted}' expected, found '{token[1]}'")
        self.position += 1
        return token[1]

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "symbol":
            self.position += 1
            return True
        return False

    def range(self):
        """[high:low] as the list of bits from low to high, or None."""
        if not self.accept("["):
            return None
        first = int(self.take("number"))
        self.take("symbol", ":")
        second = int(self.take("number"))
        self.take("symbol", "]")
        return list(range(min(first, second), max(first, second) + 1))

    def names(self):
        found = [self.take("name")]
        while self.accept(","):
            found.append(self.take("name"))
        self.take("symbol", ";")
        return found

    def reference(self):
        """A net: a name, a bit of a bus, or a constant; None for ()."""
        kind, value = self.peek()
        if kind == "constant":
            self.position += 1
            return ("constant", value.lower())
        if kind == "symbol" and value == "{":
            raise NetlistError(f"{self.where}: concatenations are not supported")
        if kind == "symbol" and value == ")":
            return None
        name = self.take("name")
        if self.accept("["):
            bit = int(self.take("number"))
            self.take("symbol", "]")
            return ("bit", name, bit)
        return ("net", name)


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []          # (name, direction, bits or None) in order
        self.buses = {}          # name: bits
        self.scalars = set()
        self.assigns = []        # (left, right)
        self.instances = []      # (cell, name, {pin: reference or None})


def parse_module(text, where, top=None):
    parser = Parser(text, where)
    modules = []
    while parser.peek()[0] != "end":
        parser.take("name", "module")
        module = Module(parser.take("name"))
        header = []
        if parser.accept("("):
            if not parser.accept(")"):
                header.append(parser.take("name"))
                while parser.accept(","):
                    header.append(parser.take("name"))
                parser.take("symbol", ")")
        parser.take("symbol", ";")
        read_items(parser, module)
        declared = {name for name, _, _ in module.ports}
        if sorted(declared) != sorted(header):
            raise NetlistError(f"{where}: ports of {module.name} differ from its declarations")
        modules.append(module)
    if top is not None:
        modules = [module for module in modules if module.name == top]
    if len(modules) != 1:
        raise NetlistError(f"{where}: {len(modules)} modules{f' named {top}' if top else ''}, one expected")
    return modules[0]


def read_items(parser, module):
    while True:
        kind, value = parser.peek()
        if kind == "end":
            raise NetlistError(f"{parser.where}: no endmodule")
        if kind != "name":
            raise NetlistError(f"{parser.where}: unexpected '{value}'")
        parser.position += 1
        if value == "endmodule":
            return
        if value in ("input", "output", "inout", "wire"):
            bits = parser.range()
            for name in parser.names():
                if name in module.buses or name in module.scalars:
                    if value == "wire":
                        continue
                    raise NetlistError(f"{parser.where}: {name} declared twice")
                if bits is None:
                    module.scalars.add(name)
                else:
                    module.buses[name] = bits
                if value != "wire":
                    module.ports.append((name, value, bits))
        elif value == "assign":
            left = parser.reference()
            parser.take("symbol", "=")
            right = parser.reference()
            parser.take("symbol", ";")
            if left is None or right is None:
                raise NetlistError(f"{parser.where}: assign without both sides")
            module.assigns.append((left, right))
        else:
            if parser.peek()[1] == "#":
                raise NetlistError(f"{parser.where}: parameters on {value} are not supported")
            name = parser.take("name")
            parser.take("symbol", "(")
            pins = {}
            if not parser.accept(")"):
                while True:
                    parser.take("symbol", ".")
                    pin = parser.take("name")
                    parser.take("symbol", "(")
                    if pin in pins:
                        raise NetlistError(f"{parser.where}: pin {pin} of {name} given twice")
                    pins[pin] = parser.reference()
                    parser.take("symbol", ")")
                    if parser.accept(")"):
                        break
                    parser.take("symbol", ",")
            parser.take("symbol", ";")
            module.instances.append((value, name, pins))


# Kit files
def read_subcircuits(path):
    """Pin order of every subcircuit of the kit's SPICE library."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"missing cell library {path}")
    lines = path.read_text(errors="replace").splitlines()
    cells = {}
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()
        following = index + 1
        while following < len(lines) and lines[following].startswith("+"):
            words += lines[following][1:].split()
            following += 1
        if len(words) < 2:
            raise NetlistError(f"{path}: unnamed subcircuit at line {index + 1}")
        cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"{path}: no subcircuit")
    return cells


def read_directions(path):
    """Signal pin directions of every module of the kit's blackbox Verilog."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"missing blackbox Verilog {path}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(errors="replace"), flags=re.S)
    cells = {}
    for name, body in re.findall(r"\bmodule\s+(\w+)\s*\(.*?\)\s*;(.*?)\bendmodule\b", text, re.S):
        pins = {}
        for direction, names in re.findall(r"\b(input|output|inout)\b([^;]*);", body):
            for pin in names.replace("\\", "").split(","):
                if pin.strip():
                    pins[pin.strip()] = direction
        cells[name] = pins
    if not cells:
        raise NetlistError(f"{path}: no module")
    return cells


def read_wires(path):
    """Total capacitance of each net in a SPEF file, in farads."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"missing wire file {path}")
    text = path.read_text(errors="replace")
    unit = re.search(r"^\*C_UNIT\s+([0-9.eE+-]+)\s+(FF|PF|NF|UF|F)\s*$", text, re.M)
    if not unit:
        raise NetlistError(f"{path}: no *C_UNIT")
    scale = float(unit.group(1)) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6, "F": 1.0}[unit.group(2)]
    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b", text, re.M | re.S)
    if section:
        for line in section.group(1).splitlines():
            if line.strip():
                fields = line.split()
                if len(fields) != 2 or not fields[0].startswith("*"):
                    raise NetlistError(f"{path}: unread name map line '{line.strip()}'")
                names[fields[0]] = fields[1]
    wires = {}
    for line in re.findall(r"^\*D_NET\b.*$", text, re.M):
        fields = line.split()
        if len(fields) != 3:
            raise NetlistError(f"{path}: unread line '{line}'")
        name = names.get(fields[1], fields[1])
        try:
            capacitance = float(fields[2]) * scale
        except ValueError:
            raise NetlistError(f"{path}: unread capacitance in '{line}'") from None
        if capacitance < 0:
            raise NetlistError(f"{path}: negative capacitance in '{line}'")
        wires[re.sub(r"\\(.)", r"\1", name)] = capacitance
    if not wires:
        raise NetlistError(f"{path}: no *D_NET")
    return wires


# Nets of the module
class Nets:
    """SPICE node names for the module's nets, unique without regard to case."""

    def __init__(self, module):
        self.module = module
        self.nodes = {}
        self.used = {"vpwr", "vgnd", "0"}
        self.parent = {}
        for name, _, bits in module.ports:
            for key in self.bits(name, bits):
                self.name(key, name if key[0] == "net" else f"{name}{key[2]}")

    @staticmethod
    def bits(name, bits):
        return [("net", name)] if bits is None else [("bit", name, bit) for bit in bits]

    def check(self, key):
        if key[0] == "constant":
            if key[1] not in RAILS:
                raise NetlistError(f"constant {key[1]} is not one bit")
            return key
        name = key[1]
        if key[0] == "net":
            if name in self.module.buses:
                raise NetlistError(f"bus {name} on a one-bit pin")
            if name not in self.module.scalars:
                raise NetlistError(f"undeclared net {name}")
        elif name not in self.module.buses or key[2] not in self.module.buses[name]:
            raise NetlistError(f"undeclared bit {name}[{key[2]}]")
        return key

    def name(self, key, wanted):
        base = re.sub(r"[^A-Za-z0-9_]", "_", wanted) or "net"
        if not base[0].isalpha():
            base = "n" + base
        candidate, count = base, 1
        while candidate.lower() in self.used:
            count += 1
            candidate = f"{base}_{count}"
        self.used.add(candidate.lower())
        self.nodes[key] = candidate
        return candidate

    def root(self, key):
        while key in self.parent:
            key = self.parent[key]
        return key

    def join(self, left, right):
        left, right = self.root(self.check(left)), self.root(self.check(right))
        if left == right:
            return
        if left[0] == "constant" and right[0] == "constant":
            raise NetlistError(f"assign joins {left[1]} and {right[1]}")
        # a constant or a port names the joined net
        if right[0] == "constant" or (right in self.nodes and left not in self.nodes):
            left, right = right, left
        if left in self.nodes and right in self.nodes:
            raise NetlistError("assign joins two ports")
        self.parent[right] = left

    def node(self, key):
        key = self.root(self.check(key))
        if key[0] == "constant":
            return RAILS[key[1]]
        if key not in self.nodes:
            self.name(key, key[1] if key[0] == "net" else f"{key[1]}_{key[2]}")
        return self.nodes[key]

    def lookup(self, text):
        """A SPEF net name as a node, or None when the module has no such net."""
        candidates = [("net", text)]
        bit = re.fullmatch(r"(.+)\[(\d+)\]", text)
        if bit:
            candidates.insert(0, ("bit", bit.group(1), int(bit.group(2))))
        for key in candidates:
            try:
                return self.node(key)
            except NetlistError:
                continue
        return None


def convert(module, subcircuits, directions, wires=None):
    """SPICE text of the module."""
    nets = Nets(module)
    for left, right in module.assigns:
        nets.join(left, right)
    instances = []
    used = set()
    for cell, name, pins in module.instances:
        if cell not in subcircuits:
            raise NetlistError(f"instance {name}: no subcircuit {cell} in the cell library")
        order = subcircuits[cell]
        known = directions.get(cell)
        if known is None:
            raise NetlistError(f"instance {name}: no directions for {cell}")
        extra = sorted(set(pins) - set(order))
        if extra:
            raise NetlistError(f"instance {name}: {cell} has no pin {', '.join(extra)}")
        label = re.sub(r"[^A-Za-z0-9_]", "_", name)
        instance, count = f"x{label}", 1
        while instance.lower() in used:
            count += 1
            instance = f"x{label}_{count}"
        used.add(instance.lower())
        nodes = []
        for pin in order:
            if pin in POWER:
                if pins.get(pin) is not None:
                    raise NetlistError(f"instance {name}: power pin {pin} connected in the netlist")
                nodes.append(POWER[pin])
            elif pins.get(pin) is not None:
                try:
                    nodes.append(nets.node(pins[pin]))
                except NetlistError as error:
                    raise NetlistError(f"instance {name}, pin {pin}: {error}") from None
            elif known.get(pin) == "output":
                nodes.append(nets.name(("open", name, pin), f"open_{label}_{pin}"))
            else:
                raise NetlistError(f"instance {name}: input {pin} of {cell} left open")
        instances.append((instance, nodes, cell))

    ports = []
    for name, _, bits in module.ports:
        ports += [nets.node(key) for key in Nets.bits(name, bits)]
    ports.sort(key=lambda node: [(0, part) if not part.isdigit() else (1, int(part))
                                 for part in re.findall(r"\d+|\D+", node.lower())])
    lines = [f".subckt {module.name}"]
    lines += wrap(ports + ["vpwr", "vgnd"])
    lines += [f"{instance} {' '.join(nodes)} {cell}" for instance, nodes, cell in instances]
    loads = 0
    if wires is not None:
        for name, capacitance in sorted(wires.items()):
            node = nets.lookup(name)
            if node is None:
                raise NetlistError(f"wire of net {name}, which the netlist does not hold")
            if capacitance > 0 and node not in ("vpwr", "vgnd"):
                loads += 1
                lines.append(f"cwire{loads} {node} vgnd {capacitance:.4e}")
    lines.append(".ends")
    summary = {"cells": len(instances), "ports": len(ports), "wire_loads": loads,
               "wire_ff": sum(wires.values()) * 1e15 if wires else 0.0}
    return "\n".join(lines) + "\n", ports, summary


def wrap(words, width=8):
    return ["+ " + " ".join(words[index:index + width]) for index in range(0, len(words), width)]


def main(argv):
    arguments = argparse.ArgumentParser(description="gate-level Verilog of kit cells to SPICE")
    arguments.add_argument("netlist")
    arguments.add_argument("cells")
    arguments.add_argument("directions")
    arguments.add_argument("output")
    arguments.add_argument("--wires")
    arguments.add_argument("--top")
    options = arguments.parse_args(argv[1:])
    try:
        path = pathlib.Path(options.netlist)
        if not path.is_file():
            raise NetlistError(f"missing netlist {path}")
        module = parse_module(path.read_text(errors="replace"), path.name, options.top)
        wires = read_wires(options.wires) if options.wires else None
        text, ports, summary = convert(module, read_subcircuits(options.cells),
                                       read_directions(options.directions), wires)
    except (NetlistError, ValueError) as error:
        print(f"verilog_spice: {error}", file=sys.stderr)
        return 1
    banner = ["*" + "-" * 78,
              f"* {pathlib.Path(options.output).name}  {module.name} as kit cells, generated",
              "*" + "-" * 78,
              f"* Written by tools/verilog_spice.py from {path.name}"
              + (f" and {pathlib.Path(options.wires).name}" if options.wires else "") + ".",
              f"* {summary['cells']} cells, {summary['wire_loads']} wire loads of "
              f"{summary['wire_ff']:.1f} fF in all."]
    pathlib.Path(options.output).write_text("\n".join(banner) + "\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
