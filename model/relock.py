#------------------------------------------------------------------------------
# relock.py  standby exit to lock detect
#------------------------------------------------------------------------------
"""Relock time from standby exit, with band and DAC code kept from the last lock.

The standby exit passes a two-cycle synchroniser. The regulator wakes and
the DAC precharges VCTRL (R bypassed) at the same time, and the divider
starts on the first reference edge after both have settled. Its first
feedback edge comes N clk_out cycles later and is compared with the next
reference edge. The loop then settles from the precharge error, and lock is
detected on the reference edge after 16 consecutive cycles whose up and down
pulses stay inside the phase detector's window flag (about 1 ns):

    t_relock = 2·T + ⌈max(t_wake, t_precharge)/T⌉·T + T + (k + 16)·T,

where k is the first cycle of the 16. The settling comes from the cycle
simulation, starting at rest at V_lock + ΔV with the first feedback edge
where the free-running ring puts it, e_0 = T·(N·f_ref/f(V_lock + ΔV) − 1).
The worst precharge error is a whole DAC step either way. A supply that
moved between capture and wake adds the ratiometric error
ΔV = V_lock·(VDD_wake/VDD_capture − 1), which is reported as its own case.
"""
import math
from dataclasses import dataclass

import numpy as np

from model.cycles import edge_error, simulate
from model.loop import RATIOS, ModelError, bands_in_window, check_corner, fit_regulator, setting

SYNCHRONISER_CYCLES = 2
LOCK_CYCLES = 16
WINDOW_S = 1e-9
MAXIMUM_CYCLES = 1000


@dataclass(frozen=True)
class Case:
    """One relock: N, band, precharge error, settling and the whole time, both from standby exit."""

    ratio: int
    band: int
    error_v: float
    settle_s: float
    relock_s: float


@dataclass(frozen=True)
class Relock:
    """Every case and the worst; relock_us is inf when a case does not lock within the simulated cycles."""

    cases: tuple
    worst: Case
    wake_s: float

    @property
    def relock_us(self):
        return self.worst.relock_s * 1e6


def lock_cycle(phase_error_s, window_s=WINDOW_S, count=LOCK_CYCLES, period_s=None):
    """First cycle of the first run of count cycles with |error| inside the
    window, None if there is none. With a period, the error is taken to the
    nearest reference edge, as the detector sees it after a cycle slip."""
    error = np.asarray(phase_error_s, dtype=float)
    if period_s is not None:
        error = edge_error(error, period_s)
    inside = np.abs(error) < window_s
    run = 0
    for k, flag in enumerate(inside):
        run = run + 1 if flag else 0
        if run == count:
            return k - count + 1
    return None


def wake_time(corner):
    """Synchroniser, then wake and precharge, then the reference edge that starts the divider."""
    period = 1 / corner.reference_hz
    settled = max(corner.regulator_wake_s, corner.precharge_s)
    return SYNCHRONISER_CYCLES * period + math.ceil(settled / period - 1e-9) * period


def settle(loop, error_v, window_s=WINDOW_S, cycles=MAXIMUM_CYCLES):
    """Divider start to lock detect (s), inf when lock is not detected within the cycles."""
    start_v = loop.lock_v + error_v
    start_hz = float(loop.tuning.frequency(start_v))
    if not start_hz > 0:
        raise ModelError("precharge error puts the ring below zero frequency")
    first_error = loop.period_s * (loop.target_hz / start_hz - 1)
    trajectory = simulate(loop, cycles, phase_error_s=first_error, vctrl_v=start_v,
                          stop_inside=(window_s, LOCK_CYCLES))
    first = lock_cycle(trajectory.phase_error_s, window_s, period_s=loop.period_s)
    if first is None:
        return math.inf
    return (1 + first + LOCK_CYCLES) * loop.period_s


def relock(corner, ratios=RATIOS, errors_v=None, window_s=WINDOW_S, cycles=MAXIMUM_CYCLES):
    """Worst relock over N, every band in the window and each precharge error (a DAC step either way)."""
    check_corner(corner, ratios)
    if errors_v is None:
        errors_v = (corner.dac_step_v, -corner.dac_step_v)
    return _cases(corner, ratios, lambda loop: errors_v, window_s, cycles)


def supply_step_relock(corner, capture_v=1.89, wake_v=1.71, ratios=RATIOS, window_s=WINDOW_S,
                       cycles=MAXIMUM_CYCLES):
    """Relock when the code captured at capture_v is reloaded at wake_v: the
    precharge lands at the ratiometric V_lock·wake_v/capture_v."""
    check_corner(corner, ratios)
    for name, value in (("capture supply", capture_v), ("wake supply", wake_v)):
        if not (np.isfinite(value) and value > 0):
            raise ModelError(f"{name} must be positive")
    return _cases(corner, ratios, lambda loop: (loop.lock_v * (wake_v / capture_v - 1),), window_s, cycles)


def _cases(corner, ratios, errors, window_s, cycles):
    fit = fit_regulator(corner.control_to_vreg)
    fixed = wake_time(corner)
    cases = []
    for ratio in ratios:
        numbers = bands_in_window(corner, ratio)
        if not numbers:
            raise ModelError(f"no band reaches {ratio * corner.reference_hz / 1e6:g} MHz inside the lock window")
        for number in numbers:
            loop = setting(corner, ratio, number, fit)
            for error in errors(loop):
                time = settle(loop, error, window_s, cycles)
                cases.append(Case(ratio, number, error, time, fixed + time))
    return Relock(tuple(cases), max(cases, key=lambda case: case.relock_s), fixed)
