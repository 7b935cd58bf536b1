#------------------------------------------------------------------------------
# regulator.py  parasitic-aware small-signal equations of the regulator
#------------------------------------------------------------------------------
"""Supply and control transfer of the replica-compensated regulator.

The plain regulator follows Heo and Jeong, "An Analysis of a VCO Voltage
Regulator for Reducing the Effect of Power Supply Noise", Eq. (1) and (2),
which keep the pass device's C_GS5 and C_GD5 and the amplifier output
capacitance C_X (plain_supply_gain). The replica loop of their Eq. (3) to (5)
adds the replica node with its 1/M pass device, load and C_rep, and the
amplifier sums a main and a replica input pair into one mirror, which sets
the weight k.

The regulator is solved by nodal analysis, one KCL row per node and
frequency, with every transistor of the amplifier kept: the low-frequency
rejection is a small difference of large terms, which a lumped
A_a = gm1/G1 misses by several dB. In the terms of Eq. (1), C_GS5 is the
pass gates' capacitance to their sources and wells, C_GD5 their capacitance
to the drains, C_X what the amplifier output sees to ground, and C_L the
decoupling MOS capacitor with the ring's own capacitance.
"""
from dataclasses import dataclass, field

import numpy as np

# Driven nodes: the supply, the control source behind its resistance, the bias
# cell's output (the tails' gate), ground and the loop-cut test source
KNOWN = ("vdd", "control", "bias", "ground", "test")

# Transistors of the regulator: drain, gate, source, body (schematic names in brackets)
TOPOLOGY = {
    "m1": ("mirror", "vreg", "tail_main", "ground"),            # main pair, VREG side
    "m2": ("gate", "vctrl", "tail_main", "ground"),             # main pair, VCTRL side
    "m3": ("mirror", "replica", "tail_replica", "ground"),      # replica pair, replica side
    "m4": ("gate", "vctrl", "tail_replica", "ground"),          # replica pair, VCTRL side
    "m5": ("mirror", "mirror", "vdd", "vdd"),                   # mirror diode
    "m6": ("gate", "mirror", "vdd", "vdd"),                     # mirror output onto X
    "m7": ("vreg", "gate", "vdd", "vdd"),                       # pass device
    "m8": ("replica", "gate", "vdd", "vdd"),                    # 1/M replica pass device
    "m9": ("replica", "replica", "ground", "ground"),           # replica load
    "m10": ("ground", "vreg", "ground", "ground"),              # C_decap
    "m12": ("tail_main", "bias", "ground", "ground"),           # main tail
    "m13": ("tail_replica", "bias", "ground", "ground"),        # replica tail
    "m14": ("gate", "ground", "vdd", "vdd"),                    # standby pull-up, gate on enable
}


@dataclass(frozen=True)
class Device:
    """Small-signal transistor: transconductances and reciprocal capacitances between its terminals."""

    drain: str
    gate: str
    source: str
    body: str
    gm: float = 0.0
    gds: float = 0.0
    gmbs: float = 0.0
    cgs: float = 0.0
    cgd: float = 0.0
    cgb: float = 0.0
    cdb: float = 0.0
    csb: float = 0.0


@dataclass(frozen=True)
class Regulator:
    """Transistors plus two-terminal elements (node, node, value)."""

    devices: dict
    conductances: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    transconductances: list = field(default_factory=list)   # (into, plus, minus, gm)

    @property
    def replica_weight(self):
        """k, the replica pair's share of the amplifier transconductance."""
        return self.devices["m4"].gm / (self.devices["m2"].gm + self.devices["m4"].gm)

    def nodes(self):
        """Unknown nodes, in order of first appearance."""
        found = []
        terminals = [(d.drain, d.gate, d.source, d.body) for d in self.devices.values()]
        terminals += [element[:2] for element in self.conductances + self.capacitors]
        terminals += [element[:3] for element in self.transconductances]
        for group in terminals:
            for node in group:
                if node not in KNOWN and node not in found:
                    found.append(node)
        return found


def from_operating_point(op, load_conductance, load_cap, control_conductance, control_cap, wires):
    """The regulator of TOPOLOGY from per-device operating-point figures.

    op maps "m7_gm" and the like to ngspice's BSIM4 values, whose intrinsic
    capacitances cgs, cgd and cgb are negative off-diagonal terms and exclude
    the overlaps cgso, cgdo and cgbo. The ring is load_conductance (1/r_vco)
    and load_cap, the control source is a conductance and capacitance to
    ground, and wires are (node, capacitance) loads to ground.
    """
    missing = [f"{name}_{key}" for name in TOPOLOGY for key in ("gm", "gds", "gmbs", "cgs", "cgd", "cgb", "cgso",
                                                               "cgdo", "cgbo", "capbd", "capbs")
               if f"{name}_{key}" not in op]
    if missing:
        raise ValueError(f"operating point lacks {', '.join(missing)}")
    devices = {}
    for name, (drain, gate, source, body) in TOPOLOGY.items():
        value = {key: float(op[f"{name}_{key}"]) for key in
                 ("gm", "gds", "gmbs", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo", "capbd", "capbs")}
        devices[name] = Device(drain, gate, source, body, gm=value["gm"], gds=value["gds"], gmbs=value["gmbs"],
                               cgs=value["cgso"] - value["cgs"], cgd=value["cgdo"] - value["cgd"],
                               cgb=value["cgbo"] - value["cgb"], cdb=value["capbd"], csb=value["capbs"])
    for device in devices.values():
        for key in ("gm", "gds", "cgs", "cgd", "cgb", "cdb", "csb"):
            if not np.isfinite(getattr(device, key)):
                raise ValueError(f"operating point gives a non-finite {key}")
    capacitors = [("vreg", "ground", load_cap), ("vctrl", "ground", control_cap)]
    capacitors += [(node, "ground", value) for node, value in wires]
    conductances = [("vreg", "ground", load_conductance), ("vctrl", "control", control_conductance)]
    return Regulator(devices, conductances, capacitors)


# Nodal analysis
class _Network:
    """Y v = i over the unknown nodes, one matrix per frequency."""

    def __init__(self, nodes, s, known):
        self.nodes = nodes
        self.s = s
        self.known = known
        self.matrix = np.zeros((s.size, len(nodes), len(nodes)), dtype=complex)
        self.source = np.zeros((s.size, len(nodes)), dtype=complex)

    def current(self, start, end, admittance, plus, minus):
        """An element carrying admittance * (v_plus - v_minus) from node start to node end."""
        for node, leaving in ((start, 1.0), (end, -1.0)):
            if node in KNOWN:
                continue
            row = self.nodes.index(node)
            for control, sign in ((plus, 1.0), (minus, -1.0)):
                if control in KNOWN:
                    self.source[:, row] -= leaving * sign * admittance * self.known[control]
                else:
                    self.matrix[:, row, self.nodes.index(control)] += leaving * sign * admittance

    def admittance(self, a, b, y):
        self.current(a, b, y, a, b)

    def transistor(self, device, gate):
        """Drain-to-source current gm v_gs + gds v_ds + gmbs v_bs, for either polarity, and its capacitances."""
        d, s, b = device.drain, device.source, device.body
        self.current(d, s, device.gm, gate, s)
        self.current(d, s, device.gds, d, s)
        self.current(d, s, device.gmbs, b, s)
        for a, z, c in ((gate, s, device.cgs), (gate, d, device.cgd), (gate, b, device.cgb),
                        (d, b, device.cdb), (s, b, device.csb)):
            self.admittance(a, z, self.s * c)

    def solve(self):
        return np.linalg.solve(self.matrix, self.source[..., None])[..., 0]


def _solve(regulator, frequency, supply, control, bias=0.0, cut=False):
    """Node voltages per frequency. With cut, the pass gates hang on a unit test source instead of X,
    and X keeps a copy of their load to ground."""
    s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    nodes = regulator.nodes()
    known = {"vdd": supply, "control": control, "bias": bias, "ground": 0.0, "test": 1.0 if cut else 0.0}
    net = _Network(nodes, s, known)
    for name, device in regulator.devices.items():
        gate = device.gate
        if cut and name in ("m7", "m8"):
            gate = "test"
            net.admittance("gate", "ground", s * (device.cgs + device.cgd + device.cgb))
        net.transistor(device, gate)
    for a, b, g in regulator.conductances:
        net.admittance(a, b, g)
    for a, b, c in regulator.capacitors:
        net.admittance(a, b, s * c)
    for into, plus, minus, gm in regulator.transconductances:
        net.current("ground", into, gm, plus, minus)
    return nodes, net.solve()


def supply_gain(regulator, frequency, bias=0.0):
    """VREG/VDD, complex, at each frequency in Hz; bias is the bias node's own ripple per volt of VDD."""
    nodes, voltages = _solve(regulator, frequency, supply=1.0, control=0.0, bias=bias)
    return voltages[:, nodes.index("vreg")]


def control_gain(regulator, frequency):
    """VREG/VCTRL at the control node, complex; its pole is near 1/(2 pi k r_vco C_L) with a fast replica loop."""
    nodes, voltages = _solve(regulator, frequency, supply=0.0, control=1.0)
    return voltages[:, nodes.index("vreg")] / voltages[:, nodes.index("vctrl")]


def loop_gain(regulator, frequency):
    """Return ratio of the loop cut at the pass gates, positive at low frequency."""
    nodes, voltages = _solve(regulator, frequency, supply=0.0, control=0.0, cut=True)
    return -voltages[:, nodes.index("gate")]


def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin in degrees of a loop gain sampled on a rising frequency grid."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not below.size:
        raise ValueError("loop gain does not cross unity in the frequency range")
    index = below[0]
    fraction = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    crossover = np.exp(np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index]))
    phase = np.unwrap(np.angle(gain))
    phase_at = phase[index] + fraction * (phase[index + 1] - phase[index])
    return crossover, 180.0 + np.degrees(phase_at)


# Closed form of the plain regulator, Heo and Jeong Eq. (1)
def plain_supply_gain(frequency, gm1, g1, c_x, c_gs5, c_gd5, gm5, g_o5, g_vco, c_l):
    """VREG/VDD of the regulator without replica, G1 referred to VDD and C_X to ground."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    g2 = g_o5 + g_vco
    supply_sensitivity = g_o5 / g2
    amplifier_gain = gm1 / g1
    output_gain = gm5 / g2
    a = c_gs5 * c_gd5 / (g_o5 * g1)
    b = (c_gd5 * (gm5 + g1 + g_o5) + c_x * (gm5 + g_o5) + g_o5 * c_gs5) / (g_o5 * g1)
    c = (c_l * c_gs5 + c_l * c_x + c_l * c_gd5 + c_gd5 * c_gs5 + c_gd5 * c_x) / (g1 * g2 + gm1 * gm5)
    d = (g1 * (c_l + c_gd5) + g2 * (c_gs5 + c_x + c_gd5) + c_gd5 * (gm5 - gm1)) / (g1 * g2 + gm1 * gm5)
    return supply_sensitivity * (a * s**2 + b * s + 1) / ((1 + amplifier_gain * output_gain) * (c * s**2 + d * s + 1))
