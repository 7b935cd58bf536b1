#------------------------------------------------------------------------------
# model_noise.py  impulse sensitivity and device noise of the ring
#------------------------------------------------------------------------------
import numpy as np

from measure.waves import MeasureError, crossings

RING_NODES = ("a", "b", "c")
BIAS_POINTS = 12
DRIFT_DEGREE = 14
RECOVERY = 1.5           # periods after a kick left out of the fit
ISF_NOISE = 0.05         # fit residual against the largest kick response
SETTLE_BEFORE_KICKS = 4e-9

# Reference path phase noise: an estimate, not a simulation. Each edge
# through the divider's retiming stage and the PFD's input flip-flop is taken
# to carry 100 fs rms of white jitter, about what kT/C on 5 fF nodes gives at
# the 30 V/ns edges of the kit cells, sampled at the reference rate.
REFERENCE_EDGE_JITTER = 100e-15


#------------------------------------------------------------------------------
# Impulse sensitivity function
#------------------------------------------------------------------------------
def kick_times(start, spacing, count, rise=10e-12, top=1e-12):
    """Centres of the kicks of a pulse source of the given start and spacing."""
    return start + rise + top / 2 + spacing * np.arange(int(count))


def isf(edges, kicks, charge, charge_max, start=None, degree=DRIFT_DEGREE):
    """Phase of each kick in the cycle, and the ISF there.

    The rising edges of the kicked node are fitted with a slow polynomial
    drift plus one step per kick; the step is the edge advance that the kick
    leaves, and Gamma = 2 pi advance / T * q_max / q. Edges within RECOVERY
    periods after a kick are left out while the amplitude recovers.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if charge == 0 or charge_max <= 0:
        raise MeasureError("kick charge or q_max is not usable")
    if start is None:
        start = kicks[0] - SETTLE_BEFORE_KICKS
    edges = edges[edges >= start]
    if len(edges) < 4 or edges[-1] < kicks[-1]:
        raise MeasureError("edges do not cover the kicks")
    period = float(np.median(np.diff(edges)))
    keep = np.ones(len(edges), dtype=bool)
    for kick in kicks:
        keep &= ~((edges > kick) & (edges < kick + RECOVERY * period))
    bounds = np.concatenate([kicks, [np.inf]])
    for left, right in zip(bounds[:-1], bounds[1:]):
        if np.count_nonzero(keep & (edges > left) & (edges < right)) < 2:
            raise MeasureError(f"fewer than two clean edges after the kick at {left:.4g} s")
    if np.count_nonzero(keep & (edges < kicks[0])) < 2:
        raise MeasureError("fewer than two edges before the first kick")

    # fitted in periods, about a nominal edge train, for a well scaled solve
    count = np.arange(len(edges))
    offsets = (edges - edges[0] - count * period) / period
    scaled = 2 * count / (len(edges) - 1) - 1
    drift = np.polynomial.legendre.legvander(scaled, degree)
    steps = np.array([(edges > kick).astype(float) for kick in kicks]).T
    basis = np.column_stack([drift, -steps])
    solution, *_ = np.linalg.lstsq(basis[keep], offsets[keep], rcond=None)
    residual = (offsets[keep] - basis[keep] @ solution) * period
    advance = solution[degree + 1:] * period
    rms = float(np.std(residual))
    if rms > ISF_NOISE * np.max(np.abs(advance)):
        raise MeasureError(f"edge fit residual {rms * 1e15:.1f} fs is too large against the kick responses")

    phase = np.array([((kick - edges[edges < kick][-1]) / period) % 1.0 for kick in kicks])
    gamma = 2 * np.pi * advance / period * charge_max / charge
    order = np.argsort(phase)
    phase, gamma = phase[order], gamma[order]
    gaps = np.diff(np.concatenate([phase, [phase[0] + 1]]))
    if np.max(gaps) > 3.0 / len(kicks):
        raise MeasureError("kicks leave a gap in the cycle")
    return phase, gamma, period, rms


def isf_summary(gamma):
    return {"isf_rms": float(np.sqrt(np.mean(gamma ** 2))), "isf_dc": float(np.mean(gamma)),
            "isf_max": float(np.max(np.abs(gamma)))}


#------------------------------------------------------------------------------
# Bias points of the cycle
#------------------------------------------------------------------------------
def bias_points(data, before, count=BIAS_POINTS, node="b"):
    """Ring node voltages at count points of the last whole cycle before a time."""
    names = {letter: f"v(xvco.xring.ring_{letter})" for letter in RING_NODES}
    for name in ("time", "v(vreg)", *names.values()):
        if name not in data:
            raise MeasureError(f"no column {name}")
    time = data["time"]
    late = (time > before - 4e-9) & (time < before)
    if not late.any():
        raise MeasureError("no samples before the kicks")
    vreg = float(np.mean(data["v(vreg)"][late]))
    edges = crossings(time, data[names[node]], vreg / 2, "rise")
    edges = edges[edges < before]
    if len(edges) < 2:
        raise MeasureError("fewer than two cycles before the kicks")
    start, stop = edges[-2], edges[-1]
    instants = start + (stop - start) * np.arange(count) / count
    points = {letter: np.interp(instants, time, data[names[letter]]) for letter in RING_NODES}
    cycle = (time >= start) & (time <= stop)
    swing = float(np.ptp(data[names[node]][cycle]))
    return points, vreg, swing


def points_text(points):
    """The .param lines that ring_noise.sp reads."""
    lines = []
    for letter in RING_NODES:
        lines += [f".param {letter}{index} = {value:.6f}" for index, value in enumerate(points[letter])]
    return "\n".join(lines) + "\n"


def output_ramp(data, before, node="v(osc)"):
    """Ramp time of a linear edge with the same 10-90% time as the ring output, both edges averaged."""
    for name in ("time", node):
        if name not in data:
            raise MeasureError(f"no column {name}")
    time = data["time"]
    late = (time > before - 5e-9) & (time < before)
    if not late.any():
        raise MeasureError("no samples before the kicks")
    low, high = np.min(data[node][late]), np.max(data[node][late])
    if high - low <= 0:
        raise MeasureError("ring output does not swing")
    times = []
    for edge, first, second in (("rise", 0.1, 0.9), ("fall", 0.9, 0.1)):
        starts = crossings(time, data[node], low + first * (high - low), edge)
        stops = crossings(time, data[node], low + second * (high - low), edge)
        starts = starts[(starts > before - 5e-9) & (starts < before)]
        for start in starts:
            following = stops[stops > start]
            if len(following):
                times.append(following[0] - start)
    if len(times) < 4:
        raise MeasureError(f"{len(times)} ring output edges before the kicks, fewer than 4")
    return float(np.mean(times)) / 0.8


#------------------------------------------------------------------------------
# Node noise and capacitance
#------------------------------------------------------------------------------
def node_capacitance(frequency, admittance_imag, band=(1e6, 10e6)):
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not inside.any():
        raise MeasureError("no admittance points between 1 and 10 MHz")
    capacitance = float(np.median(np.asarray(admittance_imag)[inside] / (2 * np.pi * frequency[inside])))
    if capacitance <= 0:
        raise MeasureError("node capacitance is not positive")
    return capacitance


def cyclic_interpolate(phase, values):
    """Rows of values at n equally spaced points of a cycle, taken at fractional phases."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    grid = np.arange(count + 1) / count
    closed = np.concatenate([values, values[:1]], axis=0)
    return np.array([[np.interp(p % 1.0, grid, closed[:, column]) for column in range(closed.shape[1])]
                     for p in phase])


def noise_levels(frequency, psd, carrier_hz, flicker_band=(10e3, 25e6)):
    """White level and flicker corner of a node's noise current PSD.

    The white level is the mean PSD from half to three times the carrier,
    where the ring's first harmonics pick it up. The flicker coefficient is
    the median of (PSD - white)·f over the jitter band, and the corner is it
    over the white level.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise MeasureError("noise spectrum is garbled")
    near = (frequency >= carrier_hz / 2) & (frequency <= 3 * carrier_hz)
    low = (frequency >= flicker_band[0]) & (frequency <= flicker_band[1])
    if near.sum() < 4 or low.sum() < 4:
        raise MeasureError("noise spectrum does not cover the carrier and the jitter band")
    white = float(np.mean(psd[near]))
    if white <= 0:
        raise MeasureError("no white noise near the carrier")
    flicker = float(np.median(np.maximum(psd[low] - white, 0.0) * frequency[low]))
    return white, flicker / white


#------------------------------------------------------------------------------
# Reference path
#------------------------------------------------------------------------------
def reference_phase_noise(frequency, reference_hz, edge_jitter=REFERENCE_EDGE_JITTER):
    """One-sided phase PSD at the PFD input, rad^2/Hz, of white edge jitter sampled at the reference."""
    level = 2 * (2 * np.pi * reference_hz * edge_jitter) ** 2 / reference_hz
    return np.full(len(np.asarray(frequency)), level)
