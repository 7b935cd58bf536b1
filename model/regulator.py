#------------------------------------------------------------------------------
# regulator.py  closed-form supply and control transfer of the regulator
#------------------------------------------------------------------------------
"""Supply and control transfer of the replica-compensated regulator in closed form.

The equations are those of Heo and Jeong, "An Analysis of a VCO Voltage
Regulator for Reducing the Effect of Power Supply Noise". Eq. (1) and (2) give
the plain regulator with the pass device's C_GS5, C_GD5 and the output
capacitance C_X. Eq. (3) to (5) add the replica loop, in which the amplifier
drives the gate X from (1 - k) VREG + k V_replica and a 1/M replica of the pass
device drives a small C_rep. Here each stage of Eq. (3) keeps the parasitics of
Eq. (1), and the replica stage keeps its own gm and g_o, because its drain sits
at another voltage than VREG.

Eq. (1) refers all of G1 to VDD, so that X follows the supply exactly. In the
circuit it does not: the amplifier output carries a supply current of its own
(g_feed, the mirror output's supply feedthrough) and a current from the bias
cell's ripple (g_bias_feed). The low-frequency rejection is the pass device's
g_o less gm times the gate's overshoot of VDD, a small difference of large
terms, so the equation adds both currents at X (see supply_gain).

The regulator enters only as lumped figures from its operating point
(Regulator). The blocks around it enter as the Norton currents and
admittances of their own analyses: the bias cell's feed into the bias node,
the filter and pump's feed into VCTRL with their admittance, and the ring's
feed into VREG.
"""
from dataclasses import dataclass, fields

import numpy as np


@dataclass(frozen=True)
class Regulator:
    """Lumped small-signal figures of the regulator at one operating point (SI units)."""

    gm_amplifier: float       # gm1, input transconductance into X, both pairs
    replica_weight: float     # k, the replica pair's share of gm1
    g_amplifier: float        # G1, output conductance at X
    g_feed: float             # supply current into X per volt, X held on VDD
    g_bias_feed: float        # current into X per volt of bias-node ripple
    c_x: float                # C_X, X to ground
    c_x_control: float        # X to VCTRL, the input pairs' C_GD
    c_gs: float               # C_GS5, X to VDD: pass gates, mirror output, pull-up
    gm_pass: float            # gm5
    g_pass: float             # g_o5
    c_gd: float               # C_GD5, X to VREG
    c_db: float               # pass device drain to its well on VDD
    gm_replica_pass: float    # gm of the 1/M replica pass device
    g_replica_pass: float     # its g_o
    c_replica_gd: float       # its C_GD
    c_replica_db: float       # its drain to well
    g_replica_load: float     # replica load conductance
    c_replica: float          # C_rep, replica node to ground
    g_vco: float              # 1/r_vco of the running ring
    c_load: float             # C_L: C_decap, ring and input gate on VREG
    g_bias: float             # bias node conductance (diode)
    c_bias: float             # bias node capacitance
    c_control: float          # VCTRL to ground through the input gates

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if not np.isfinite(value):
                raise ValueError(f"{item.name} is not finite")
        for name in ("gm_amplifier", "g_amplifier", "gm_pass", "g_pass", "g_vco", "c_load", "g_bias",
                     "g_replica_load", "gm_replica_pass"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        if not 0 <= self.replica_weight < 1:
            raise ValueError("replica_weight must lie in [0, 1)")

    @classmethod
    def from_figures(cls, figures, suffix="", **extra):
        """Build from printed figures named NAME + suffix, with the rest given as keywords."""
        values = {}
        missing = []
        for item in fields(cls):
            if item.name in extra:
                values[item.name] = float(extra[item.name])
            elif item.name + suffix in figures:
                values[item.name] = float(figures[item.name + suffix])
            else:
                missing.append(item.name + suffix)
        if missing:
            raise ValueError(f"figures lack {', '.join(missing)}")
        return cls(**values)


def _stages(p, s):
    """Main and replica output stages and the amplifier weights, each as in Eq. (3) with Eq. (1)'s parasitics.

    With X' the gate voltage less VDD:
      VREG      = S(s) VDD - A_o(s) X'          S = (g_o5 + s(C_GD + C_DB)) / Y_L
      V_replica = S_rep(s) VDD - A_o,rep(s) X'
      X'        = w(s) VREG + w_rep(s) V_replica + (terms driven from outside)
    where w = (gm1 (1 - k) + s C_GD) / Y_X is A_a(s)(1 - k) with the feedforward through C_GD.
    """
    load = p.g_pass + p.g_vco + s * (p.c_load + p.c_gd + p.c_db)
    supply = (p.g_pass + s * (p.c_gd + p.c_db)) / load
    output = (p.gm_pass - s * p.c_gd) / load

    replica_load = p.g_replica_pass + p.g_replica_load + s * (p.c_replica + p.c_replica_gd + p.c_replica_db)
    replica_supply = (p.g_replica_pass + s * (p.c_replica_gd + p.c_replica_db)) / replica_load
    replica_output = (p.gm_replica_pass - s * p.c_replica_gd) / replica_load

    gate = p.g_amplifier + s * (p.c_x + p.c_x_control + p.c_gs + p.c_gd + p.c_replica_gd)
    weight = (p.gm_amplifier * (1 - p.replica_weight) + s * p.c_gd) / gate
    replica_weight = (p.gm_amplifier * p.replica_weight + s * p.c_replica_gd) / gate
    return supply, output, replica_supply, replica_output, gate, weight, replica_weight


def supply_gain(p, frequency, bias_feed=0.0, control_feed=0.0, control_admittance=np.inf, ring_feed=0.0):
    """VREG/VDD at each frequency in Hz, complex.

    bias_feed, control_feed and ring_feed are the Norton currents per volt of
    VDD that the bias cell, the filter with the pump, and the ring drive into
    the bias node, VCTRL and VREG; control_admittance is the filter and pump's
    admittance at VCTRL (infinite for a VCTRL held by an ideal source).
    """
    s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    supply, output, replica_supply, replica_output, gate, weight, replica_weight = _stages(p, s)
    load = p.g_pass + p.g_vco + s * (p.c_load + p.c_gd + p.c_db)
    supply = supply + ring_feed / load

    # bias ripple on the tails' gates
    bias = bias_feed / (p.g_bias + s * p.c_bias)

    # VCTRL ripple, with X taken to follow VDD in its coupling through C_GD of the inputs
    control_admittance = np.broadcast_to(np.asarray(control_admittance, dtype=complex), s.shape)
    held = np.isinf(control_admittance)
    control = np.zeros_like(s)
    control[~held] = ((control_feed + s * p.c_x_control) /
                      (control_admittance + s * (p.c_control + p.c_x_control)))[~held]

    # Gate drive from outside the loop. The mirror output's supply current and
    # the bias ripple's current are the terms that Eq. (1) lacks: G1 to VDD
    # alone would hold X on the supply exactly at low frequency.
    outside = (p.g_feed + p.g_bias_feed * bias
               - s * (p.c_x + p.c_x_control + p.c_gd + p.c_replica_gd)
               - (p.gm_amplifier - s * p.c_x_control) * control) / gate

    # Eq. (3), with the gate's own drive added to the numerator
    numerator = (supply * (1 + replica_weight * replica_output) - replica_weight * output * replica_supply
                 - output * outside)
    return numerator / (1 + weight * output + replica_weight * replica_output)


def control_gain(p, frequency):
    """VREG/VCTRL, complex; with a fast replica loop its pole is near 1/(2 pi k r_vco C_L), Eq. (5)."""
    s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    _, output, _, replica_output, gate, weight, replica_weight = _stages(p, s)
    drive = (p.gm_amplifier - s * p.c_x_control) / gate
    return output * drive / (1 + weight * output + replica_weight * replica_output)


def loop_gain(p, frequency):
    """Return ratio of the loop cut at the pass gates, positive at low frequency."""
    s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    _, output, _, replica_output, _, weight, replica_weight = _stages(p, s)
    return weight * output + replica_weight * replica_output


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


# Eq. (1) as printed, for the plain regulator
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
