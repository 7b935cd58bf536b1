#------------------------------------------------------------------------------
# sizing.py  pump unit current against the loop's rows
#------------------------------------------------------------------------------
"""Planning sweep of the pump's unit current, and a planned corner.

This is a design aid on planned figures, not a corner's measurement: the
filter settings of the architecture (R·C1 ≈ 0.46 µs, C2 = C1/20), a ring
gain K at 900 MHz scaled in proportion to f at the other N, a pump current
of N·Iu, the regulator's VCTRL→VREG pole with an excess delay, and the loop
delay. Each combination is one straight-line band through the lock point, so
the exact sampled loop of model.loop gives its bandwidth and phase margin.

planning_corner builds a whole Corner from planned figures in the same way,
with bands that follow f ∝ VCTRL^S, for estimates before the block benches
have run and as a known input to the model's tests.
"""
import itertools
from dataclasses import dataclass

import numpy as np

from model.loop import RATIOS, ModelError, Setting, margins
from model.parameters import Band, Corner, Filter, Response

REFERENCE_HZ = 50e6
FILTERS = {
    0: Filter(24e3, 19.0e-12, 0.95e-12),
    1: Filter(20e3, 22.8e-12, 1.14e-12),
    2: Filter(17e3, 26.8e-12, 1.34e-12),
    3: Filter(15e3, 30.4e-12, 1.52e-12),
}
SETTING = {10: 0, 11: 0, 12: 1, 13: 1, 14: 2, 15: 2, 16: 3, 17: 3, 18: 3}
LOCK_V = 1.15


def line_band(target_hz, gain_hz_per_v, lock_v=LOCK_V, number=0):
    """A band whose tuning is a straight line of slope gain through (lock_v, target)."""
    vctrl = np.array([lock_v - 0.3, lock_v + 0.3])
    return Band(number, vctrl, target_hz + gain_hz_per_v * (vctrl - lock_v))


@dataclass(frozen=True)
class Plan:
    """Planned figures of one sweep point."""

    unit_current_a: float
    gain_900_hz_per_v: float
    resistance_scale: float = 1.0
    capacitance_scale: float = 1.0
    regulator_pole_hz: float = 53.7e6
    delay_s: float = 1e-9
    tracking: bool = False          # unit current as V/R of the filter's own poly
    c2_ratio: float = 1 / 20
    filters: tuple = tuple(sorted(FILTERS.items()))

    def loop(self, ratio):
        resistance, c1, _ = self.filter_of(ratio)
        current = ratio * self.unit_current_a / (self.resistance_scale if self.tracking else 1.0)
        target = ratio * REFERENCE_HZ
        gain = self.gain_900_hz_per_v * target / 900e6
        filter_ = Filter(resistance * self.resistance_scale, c1 * self.capacitance_scale,
                         c1 * self.c2_ratio * self.capacitance_scale)
        return Setting(ratio, REFERENCE_HZ, current, current, filter_, line_band(target, gain),
                       self.regulator_pole_hz, self.delay_s)

    def filter_of(self, ratio):
        filters = dict(self.filters)
        if ratio not in SETTING or SETTING[ratio] not in filters:
            raise ModelError(f"N = {ratio} has no filter setting")
        chosen = filters[SETTING[ratio]]
        return chosen.resistance_ohm, chosen.c1_f, chosen.c2_f


def extremes(plans, ratios=RATIOS):
    """Least and largest bandwidth and least phase margin over the plans and N;
    a loop that stays above unity gain to half the reference counts as inf
    bandwidth and −inf margin."""
    least, largest, margin = np.inf, 0.0, np.inf
    for plan, ratio in itertools.product(plans, ratios):
        try:
            bandwidth, phase = margins(plan.loop(ratio))
        except ModelError:
            bandwidth, phase = np.inf, -np.inf
        least, largest, margin = min(least, bandwidth), max(largest, bandwidth), min(margin, phase)
    return least, largest, margin


def corners(unit_current_a, gains=(1.2e9, 2.5e9), scales=(0.8, 1.2), **figures):
    """Plans at every combination of gain, R scale and C scale."""
    return [Plan(unit_current_a, gain, r, c, **figures)
            for gain, r, c in itertools.product(gains, scales, scales)]


def scan(unit_currents_a, gains=(1.2e9, 2.5e9), scales=(0.8, 1.2), ratios=RATIOS, **figures):
    """Rows (Iu, least bandwidth, largest bandwidth, least phase margin) over the unit currents."""
    return [(current, *extremes(corners(current, gains, scales, **figures), ratios)) for current in unit_currents_a]


def planning_corner(unit_current_a=0.43e-6, exponent=2.0, band_step=1.2, centre_band=5, pole_hz=70e6,
                    supply_rejection=10 ** (-44 / 20), vdd_v=1.8, temp_c=27.0, name="plan"):
    """A Corner of planned figures: 8 bands of f = 900 MHz·band_step^(b − centre_band)·(VCTRL/1.15 V)^exponent,
    pump N·Iu both ways, the filter table, a VCTRL→VREG pole and a flat VDD→VREG rejection."""
    vctrl = np.linspace(0.85, 1.45, 13)
    bands = tuple(Band(b, vctrl, 900e6 * band_step ** (b - centre_band) * (vctrl / LOCK_V) ** exponent)
                  for b in range(8))
    frequency = np.logspace(3, 9, 121)
    control = Response(frequency, 1 / (1 + 1j * frequency / pole_hz))
    supply = Response(frequency, np.full(frequency.shape, supply_rejection, dtype=complex))
    return Corner(
        name=name, vdd_v=vdd_v, temp_c=temp_c, reference_hz=REFERENCE_HZ, bands=bands,
        window_v=(0.57 * vdd_v, 0.71 * vdd_v), accept_v=0.65 * vdd_v, dac_step_v=0.02 * vdd_v,
        pump_up_a={n: n * unit_current_a for n in RATIOS}, pump_down_a={n: n * unit_current_a for n in RATIOS},
        filters=dict(FILTERS), setting=dict(SETTING), control_to_vreg=control, supply_to_vreg=supply,
        loop_delay_s=1e-9, regulator_wake_s=0.3e-6, precharge_s=0.25e-6, buffer_s_per_v=43e-12)
