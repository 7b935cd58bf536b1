#------------------------------------------------------------------------------
# clock_gating.py  flip-flops of a gate-level netlist by clock source
#------------------------------------------------------------------------------
"""usage: python3 -m measure.clock_gating NETLIST.v

Reads a flat gate-level netlist of kit cells (the stock flow's 6_final.v),
follows each flip-flop's clock pin back through buffers, inverters and delay
cells to a port or a clock gate, and prints clock_gates, flops_gated,
flops_always_on (from reference_clock) and flops_feedback.
"""
import pathlib
import re
import sys

GATED, ALWAYS_ON, FEEDBACK = "gate", "reference_clock", "feedback"
CLOCK_GATE = re.compile(r"__s?dlclkp_\d+$")
OUTPUTS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO"}
CLOCK_PINS = ("CLK", "CLK_N")


class NetlistError(Exception):
    pass


def name(text):
    return text.strip().lstrip("\\").strip()


# Ports and instances (master, instance, {pin: net}) of the one module
def read_netlist(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"can't read the netlist {path}: {error}") from error
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    body = re.search(r"\bmodule\s+\S+\s*\(.*?\);(.*)\bendmodule\b", text, re.S)
    if body is None:
        raise NetlistError(f"{path}: no module")
    ports, instances, aliases = set(), [], {}
    for statement in body.group(1).split(";"):
        statement = statement.strip()
        if not statement:
            continue
        declaration = re.match(r"(input|output|inout)\s+(?:\[\d+:\d+\]\s*)?(.+)$", statement, re.S)
        if declaration:
            if declaration.group(1) == "input":
                ports.update(name(item) for item in declaration.group(2).split(","))
            continue
        if re.match(r"wire\b", statement):
            continue
        alias = re.match(r"assign\s+(\S+)\s*=\s*(\S+)$", statement)
        if alias:
            aliases[name(alias.group(1))] = name(alias.group(2))
            continue
        cell = re.match(r"(sky130_\w+)\s+(\\\S+|\w+)\s*\((.*)\)$", statement, re.S)
        if cell is None:
            raise NetlistError(f"{path}: unread statement '{statement[:60]}'")
        pins = {pin: name(net) for pin, net in re.findall(r"\.(\w+)\(\s*([^()]*?)\s*\)", cell.group(3))}
        instances.append((cell.group(1), name(cell.group(2)), pins))
    return ports, instances, aliases


def is_buffer(pins):
    """One input A and one output X or Y: buffer, inverter or delay cell."""
    return set(pins) in ({"A", "X"}, {"A", "Y"})


# The port or clock gate that a net's clock comes from
def clock_source(net, ports, drivers, aliases):
    for _ in range(64):
        net = aliases.get(net, net)
        if net in ports:
            return net
        if net not in drivers:
            raise NetlistError(f"clock net {net} has no driver")
        master, instance, pins = drivers[net]
        if CLOCK_GATE.search(master):
            return GATED
        if not is_buffer(pins):
            raise NetlistError(f"clock net {net} comes through {instance} ({master})")
        net = pins["A"]
    raise NetlistError(f"clock net {net}: no source within 64 cells")


def counts(path):
    ports, instances, aliases = read_netlist(path)
    drivers = {}
    for master, instance, pins in instances:
        for pin, net in pins.items():
            if pin in OUTPUTS and net:
                drivers[net] = (master, instance, pins)
    found = {"clock_gates": 0, "flops_gated": 0, "flops_always_on": 0, "flops_feedback": 0}
    for master, instance, pins in instances:
        if CLOCK_GATE.search(master):
            found["clock_gates"] += 1
            continue
        clocks = [pins[pin] for pin in CLOCK_PINS if pin in pins]
        if not clocks:
            continue
        source = clock_source(clocks[0], ports, drivers, aliases)
        key = {GATED: "flops_gated", ALWAYS_ON: "flops_always_on", FEEDBACK: "flops_feedback"}.get(source)
        if key is None:
            raise NetlistError(f"{instance} ({master}) is clocked from {source}")
        found[key] += 1
    if found["flops_gated"] + found["flops_always_on"] + found["flops_feedback"] == 0:
        raise NetlistError(f"{path}: no flip-flops")
    return found


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        found = counts(argv[1])
    except NetlistError as error:
        print(f"clock_gating.py: {error}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
