#------------------------------------------------------------------------------
# cycles.py  cycle-by-cycle loop simulation and its comparison
#------------------------------------------------------------------------------
"""Event-driven simulation of the charge-pump loop, one reference cycle at a time.

Between events the pump current is constant and the filter and regulator
are linear, so their state is propagated exactly,

    C1·dV1/dt = (VCTRL − V1)/R,   C2·dVCTRL/dt = i − (VCTRL − V1)/R,
    dV_reg/dt = ω_p·(VCTRL − V_reg),

where V_reg is VREG over its dc gain (VCTRL-referred). clk_out phase in
cycles is the integral of the band's tuning curve f(V_reg), which keeps the
curve's nonlinearity; it is integrated by Gauss-Legendre quadrature over
pieces short against the regulator pole, and each feedback edge is the time
at which the phase reaches the next multiple of N.

The tri-state detector sets UP on a reference edge and DOWN on a feedback
edge, and clears both when both are set; the pump follows it after the loop
delay with the up current or minus the down current. A reset time, when
given, keeps both sources on for that long, so mismatched currents leave a
static phase error. The phase error of reference cycle k is the time of
feedback edge k less that of reference edge k, positive when the feedback
lags.
"""
import heapq
import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg

from model.loop import ModelError, Setting, Tuning, finite, fit_regulator, impulse_response

NODES, WEIGHTS = np.polynomial.legendre.leggauss(8)
PIECES_PER_PERIOD = 8
SETTLE_THRESHOLD_S = 100e-12


@dataclass(frozen=True)
class Trajectory:
    """Reference edge times and the phase error, VCTRL and clk_out frequency at each."""

    time_s: np.ndarray
    phase_error_s: np.ndarray
    vctrl_v: np.ndarray
    frequency_hz: np.ndarray


#------------------------------------------------------------------------------
# Exact propagation of filter and regulator
#------------------------------------------------------------------------------
class _Network:
    """x = (V1, VCTRL, V_reg) under a constant pump current, by the modes of A."""

    def __init__(self, loop):
        r, c1, c2 = loop.filter.resistance_ohm, loop.filter.c1_f, loop.filter.c2_f
        if not c2 > 0:
            raise ModelError("the cycle simulation needs a shunt C2")
        pole = 2 * np.pi * loop.regulator_pole_hz
        self.follows = not math.isfinite(pole)
        if self.follows:
            a = np.array([[-1 / (r * c1), 1 / (r * c1)], [1 / (r * c2), -1 / (r * c2)]])
            b = np.array([0.0, 1 / c2])
        else:
            a = np.array([[-1 / (r * c1), 1 / (r * c1), 0.0],
                          [1 / (r * c2), -1 / (r * c2), 0.0],
                          [0.0, pole, -pole]])
            b = np.array([0.0, 1 / c2, 0.0])
        self.a, self.b = a, b
        eigenvalues, vectors = np.linalg.eig(a)
        self.modal = np.linalg.cond(vectors) < 1e8 and np.all(np.abs(eigenvalues.imag) < 1e-9 * np.abs(a).max())
        if self.modal:
            self.eigenvalues = eigenvalues.real
            self.vectors = vectors.real
            self.inverse = np.linalg.inv(self.vectors)
            self.driven = self.inverse @ b

    def states(self, start, current, steps):
        """States after each of the steps (s) from start."""
        steps = np.atleast_1d(np.asarray(steps, dtype=float))
        if self.modal:
            exponent = np.outer(steps, self.eigenvalues)
            growth = np.exp(exponent)
            # (e^z − 1)/z, 1 at z = 0
            ramp = np.where(exponent == 0, 1.0, np.expm1(exponent) / np.where(exponent == 0, 1.0, exponent))
            modes = growth * (self.inverse @ start) + steps[:, None] * ramp * self.driven * current
            return modes @ self.vectors.T
        augmented = np.zeros((len(start) + 1, len(start) + 1))
        augmented[:-1, :-1] = self.a
        augmented[:-1, -1] = self.b
        extended = np.append(start, current)
        return np.array([linalg.expm(augmented * step) @ extended for step in steps])[:, :-1]

    def regulated(self, states):
        return states[..., 1] if self.follows else states[..., 2]


class Drift:
    """Extra clk_out frequency against time, linear between its points and
    held beyond them; time is from reference edge 0."""

    def __init__(self, time_s, delta_hz):
        time = finite("drift time", time_s)
        delta = finite("drift frequency", delta_hz)
        if time.shape != delta.shape or time.size < 2 or np.any(np.diff(time) <= 0):
            raise ModelError("a drift needs at least two points at rising times, one frequency for each")
        self.time, self.delta = time, delta
        self.slope = np.diff(delta) / np.diff(time)
        self.cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (delta[1:] + delta[:-1]) * np.diff(time))])

    def frequency(self, time):
        return np.interp(time, self.time, self.delta)

    def integral(self, time):
        """∫ Δf dt from the first point to time, in cycles."""
        time = np.asarray(time, dtype=float)
        index = np.clip(np.searchsorted(self.time, time) - 1, 0, len(self.slope) - 1)
        offset = time - self.time[index]
        inside = self.cumulative[index] + self.delta[index] * offset + 0.5 * self.slope[index] * offset ** 2
        before = self.delta[0] * (time - self.time[0])
        after = self.cumulative[-1] + self.delta[-1] * (time - self.time[-1])
        return np.where(time < self.time[0], before, np.where(time > self.time[-1], after, inside))


class _Oscillator:
    """Phase of clk_out in cycles over a piece of constant pump current."""

    def __init__(self, loop, drift=None):
        self.network = _Network(loop)
        self.tuning = loop.tuning
        self.piece = loop.period_s / PIECES_PER_PERIOD
        self.drift = drift

    def frequency(self, states, time=None):
        frequency = self.tuning.frequency(self.network.regulated(states))
        if self.drift is not None and time is not None:
            frequency = frequency + self.drift.frequency(time)
        if np.any(frequency <= 0):
            raise ModelError("VCTRL left the tuning curve: clk_out frequency reached zero")
        return frequency

    def advance(self, start, current, step, time=0.0):
        """Cycles of clk_out phase gained over step seconds from time."""
        if step <= 0:
            return 0.0
        count = max(1, math.ceil(step / self.piece))
        edges = np.linspace(0.0, step, count + 1)
        half = step / count / 2
        times = (edges[:-1, None] + half * (NODES[None, :] + 1)).ravel()
        weights = np.tile(WEIGHTS * half, count)
        gained = float(weights @ self.frequency(self.network.states(start, current, times)))
        if self.drift is not None:
            gained += float(self.drift.integral(time + step) - self.drift.integral(time))
        return gained

    def crossing(self, start, current, phase, target, span, time=0.0):
        """Time within span at which the phase reaches target, by Newton steps on the exact integral."""
        step = (target - phase) / float(self.frequency(start[None, :], time)[0])
        step = min(max(step, 0.0), span)
        for _ in range(50):
            gained = self.advance(start, current, step, time)
            rate = float(self.frequency(self.network.states(start, current, [step]), time + step)[0])
            correction = (target - phase - gained) / rate
            step = min(max(step + correction, 0.0), span)
            if abs(correction) < 1e-18:
                return step
        raise ModelError("feedback edge time did not converge")


#------------------------------------------------------------------------------
# Simulation
#------------------------------------------------------------------------------
def initial_vctrl(loop, frequency_error_hz=None, vctrl_v=None):
    if vctrl_v is not None and frequency_error_hz is not None:
        raise ModelError("give the initial frequency error or the initial VCTRL, not both")
    if vctrl_v is not None:
        return float(np.asarray(vctrl_v, dtype=float))
    if frequency_error_hz is not None:
        return loop.tuning.vctrl(loop.target_hz + float(frequency_error_hz))
    return loop.lock_v


def edge_error(phase_error_s, period_s):
    """Error to the nearest reference edge, in (−T/2, T/2]: the pulse width
    that the tri-state detector shows once it has slipped whole cycles, while
    the trajectory keeps counting edges from the start."""
    error = np.asarray(phase_error_s, dtype=float)
    return error - period_s * np.ceil(error / period_s - 0.5)


def simulate(loop, cycles, phase_error_s=0.0, frequency_error_hz=None, vctrl_v=None, reset_s=0.0, stop_inside=None,
             overlap_charge_c=None, drift=None):
    """Phase error per reference cycle from rest at the initial VCTRL (given, or
    from the frequency error, or the lock voltage), with feedback edge 0 where
    the free-running preset would put it, phase_error_s after reference edge 0.
    With stop_inside = (window, count) the run ends early after count
    consecutive cycles whose error, taken to the nearest reference edge
    (see edge_error), is below window. overlap_charge_c, when given, is the
    net charge of the reset overlap (the pump's charge at zero skew), spread
    over reset_s in place of (I_up − I_down)·reset_s. drift, a Drift, adds
    to the ring's frequency a term that depends on time alone."""
    for name, value in (("initial phase error", phase_error_s), ("reset time", reset_s)):
        if not np.isfinite(value):
            raise ModelError(f"{name} is not finite")
    if reset_s < 0:
        raise ModelError("reset time must not be negative")
    overlap_a = loop.up_a - loop.down_a
    if overlap_charge_c is not None:
        if not np.isfinite(overlap_charge_c):
            raise ModelError("overlap charge is not finite")
        if not reset_s > 0:
            raise ModelError("an overlap charge needs a reset time to spread it over")
        overlap_a = overlap_charge_c / reset_s
    start_v = initial_vctrl(loop, frequency_error_hz, vctrl_v)
    if not np.isfinite(start_v):
        raise ModelError("initial VCTRL is not finite")
    if cycles < 1:
        raise ModelError("at least one cycle must be simulated")
    oscillator = _Oscillator(loop, drift)
    network = oscillator.network
    period, ratio = loop.period_s, loop.ratio

    # at rest, with the phase of the free-running preset
    state = np.full(len(network.b), start_v)
    time = min(0.0, phase_error_s) - period / 4
    phase = -oscillator.advance(state, 0.0, phase_error_s - time, time)
    current = 0.0
    up = down = False
    pending = []           # (time, order, current) of the pump after the delay
    order = 0
    reference_edges, feedback_edges, vctrl, frequency = [], [], [], []
    window, count = stop_inside if stop_inside else (0.0, math.inf)
    run = 0

    def schedule(at, value):
        nonlocal order
        heapq.heappush(pending, (at, order, value))
        order += 1

    def detector(now):
        nonlocal up, down
        if up and down:
            up = down = False
            if reset_s > 0:
                schedule(now + loop.delay_s, overlap_a)
                schedule(now + loop.delay_s + reset_s, 0.0)
            else:
                schedule(now + loop.delay_s, 0.0)
        else:
            schedule(now + loop.delay_s, loop.up_a if up else -loop.down_a)

    for _ in range(40 * cycles + 100):
        if len(reference_edges) >= cycles and len(feedback_edges) >= cycles:
            break
        if run >= count:
            cycles = min(len(reference_edges), len(feedback_edges))
            break
        next_reference = len(reference_edges) * period
        next_event = min(next_reference, pending[0][0] if pending else math.inf)
        span = next_event - time
        target = len(feedback_edges) * ratio
        gained = oscillator.advance(state, current, span, time)
        if phase + gained >= target:
            step = oscillator.crossing(state, current, phase, target, span, time)
            state = network.states(state, current, [step])[0]
            time, phase = time + step, target
            feedback_edges.append(time)
            if len(feedback_edges) <= len(reference_edges):
                k = len(feedback_edges) - 1
                run = run + 1 if abs(edge_error(time - reference_edges[k], period)) < window else 0
            down = True
            detector(time)
            continue
        state = network.states(state, current, [span])[0]
        time, phase = next_event, phase + gained
        while pending and pending[0][0] <= time:
            current = heapq.heappop(pending)[2]
        if next_reference <= time:
            reference_edges.append(time)
            if len(reference_edges) <= len(feedback_edges):
                k = len(reference_edges) - 1
                run = run + 1 if abs(edge_error(feedback_edges[k] - time, period)) < window else 0
            vctrl.append(state[1])
            frequency.append(float(oscillator.frequency(state[None, :], time)[0]))
            up = True
            detector(time)
    else:
        raise ModelError("simulation ran out of events before the cycles were done")

    reference_edges = np.array(reference_edges[:cycles])
    return Trajectory(reference_edges, np.array(feedback_edges[:cycles]) - reference_edges,
                      np.array(vctrl[:cycles]), np.array(frequency[:cycles]))


def step_setting(blocks):
    """Setting of the loop bench's N and band from its block figures, and the regulator fit."""
    fit = fit_regulator(blocks.control_to_vreg)
    Tuning(blocks.band)
    finite("offset charge", blocks.offset_charge_c)
    finite("overlap time", blocks.overlap_s, positive=True)
    loop = Setting(blocks.ratio, blocks.reference_hz, blocks.up_a, blocks.down_a, blocks.filter, blocks.band,
                   fit.pole_hz, blocks.loop_delay_s + fit.delay_s)
    return loop, fit


def phase_step(blocks, cycles, phase_error_s, frequency_error_hz, reference_start_s):
    """The model's answer to the loop bench's start: phase error per reference
    cycle, with the pump's zero-skew charge delivered while both sides are on
    and the ring's drift after its start.

    reference_start_s, the first reference edge, counts from the ring's
    start, as the drift does. The initial frequency error was timed in the
    loop bench's preset window, where the drift was preset_drift_hz, so the
    initial VCTRL is where the tuning curve gives the preset frequency less
    that.
    """
    loop, _ = step_setting(blocks)
    finite("reference start", reference_start_s)
    finite("initial frequency error", frequency_error_hz)
    finite("preset drift", blocks.preset_drift_hz)
    drift = Drift(np.asarray(blocks.drift_time_s, dtype=float) - reference_start_s, blocks.drift_hz)
    preset_hz = loop.target_hz + frequency_error_hz - blocks.preset_drift_hz
    return simulate(loop, cycles, phase_error_s=phase_error_s, vctrl_v=loop.tuning.vctrl(preset_hz),
                    reset_s=blocks.overlap_s, overlap_charge_c=blocks.offset_charge_c, drift=drift)


def step_response(loop, cycles, phase_error_s, current_a=None):
    """Phase error of the exact linear sampled loop after a phase step: e_k = e_0 − Σ_(j<k) h[k−j]·e_j."""
    response = impulse_response(loop, cycles, current_a)
    error = np.zeros(cycles)
    for k in range(cycles):
        error[k] = phase_error_s - response[k:0:-1] @ error[:k]
    return error


#------------------------------------------------------------------------------
# Comparison of two phase-error trajectories
#------------------------------------------------------------------------------
def settling_time(time_s, phase_error_s, threshold_s=SETTLE_THRESHOLD_S):
    """Time from the first sample until |error| stays below the threshold, the
    last crossing interpolated in log|error|; inf when it never settles."""
    time = np.asarray(time_s, dtype=float)
    error = np.abs(np.asarray(phase_error_s, dtype=float))
    if time.shape != error.shape or time.size < 2:
        raise ModelError("a trajectory needs at least two samples, one error for each time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(error))):
        raise ModelError("trajectory holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ModelError("trajectory time must rise")
    inside = error < threshold_s
    if not inside[-1]:
        return math.inf
    outside = np.nonzero(~inside)[0]
    if not outside.size:
        return 0.0
    k = outside[-1]
    floor = threshold_s * 1e-6
    high, low = math.log(max(error[k], floor)), math.log(max(error[k + 1], floor))
    fraction = (high - math.log(threshold_s)) / (high - low)
    return float(time[k] + fraction * (time[k + 1] - time[k]) - time[0])


def agreement(model_time_s, model_error_s, reference_time_s, reference_error_s, threshold_s=SETTLE_THRESHOLD_S):
    """Gaps between a model trajectory and a reference one, in percent.

    Settling time is to threshold_s, the peak is the largest |error|, and the
    overshoot the largest excursion opposite in sign to the first sample.
    Each gap is relative to the reference's own figure, the overshoot's to
    the reference's overshoot or to threshold_s where that is larger, since
    an overshoot under the settling threshold is part of the settled error.
    A model that is 20% slower or overshoots 20% more thus shows a 20% gap.
    model_error_pct is the largest of the three.
    """
    settle_reference = settling_time(reference_time_s, reference_error_s, threshold_s)
    settle_model = settling_time(model_time_s, model_error_s, threshold_s)
    if not math.isfinite(settle_reference) or settle_reference <= 0:
        raise ModelError("the reference trajectory does not settle inside the run")
    figures = {}
    for name, error in (("model", np.asarray(model_error_s, dtype=float)),
                        ("reference", np.asarray(reference_error_s, dtype=float))):
        sign = np.sign(error[0]) or 1.0
        figures[name] = (float(np.max(np.abs(error))), float(max(0.0, np.max(-sign * error))))
    peak_model, overshoot_model = figures["model"]
    peak_reference, overshoot_reference = figures["reference"]
    if np.sign(model_error_s[0]) != np.sign(reference_error_s[0]):
        raise ModelError("the trajectories start on opposite sides")
    gaps = {
        "settling_gap_pct": abs(settle_model - settle_reference) / settle_reference * 100,
        "peak_gap_pct": abs(peak_model - peak_reference) / peak_reference * 100,
        "overshoot_gap_pct": abs(overshoot_model - overshoot_reference) / max(overshoot_reference, threshold_s) * 100,
    }
    return {
        "settling_model_s": settle_model,
        "settling_reference_s": settle_reference,
        "peak_model_s": peak_model,
        "peak_reference_s": peak_reference,
        "overshoot_model_s": overshoot_model,
        "overshoot_reference_s": overshoot_reference,
        **gaps,
        "model_error_pct": max(gaps.values()),
    }
