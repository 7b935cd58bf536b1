#------------------------------------------------------------------------------
# loop.py  sampled charge-pump loop, bandwidth and phase margin
#------------------------------------------------------------------------------
"""Linear phase-domain loop of didfabricpll, sampled at the reference.

The tri-state phase detector and pump deliver a charge I·e_k at each
reference edge k, where e_k is the feedback edge's lag in seconds. The pump
current follows VCTRL, I = I(N, V_mid)·relative(V_lock), which holds I·K
over the corners since K rises as the lock voltage nears the ring's
threshold. The charge
reaches VCTRL through the series R·C1 branch with C2 in shunt,

    Z(s) = (1 + s·R·C1) / (s·(C1 + C2)·(1 + s·R·C1·C2/(C1 + C2))),

the regulator passes VCTRL to VREG through its normalised response H(s),
fitted as e^(−s·τ_r)/(1 + s/ω_p), and the ring turns VREG into clk_out phase
with gain K = df/dVCTRL taken from the band's tuning curve at the lock
voltage. The divider moves the feedback edge by T/N seconds per clk_out cycle
of phase. With the loop delay τ (reference edge to pump current, divider
latency included, plus τ_r), the continuous loop gain is

    L_c(s) = I·K·Z(s)·H(s)·e^(−s·τ) / (N·s),

and the exact sampled loop gain is the modified z-transform of its impulse
response w(t) = L⁻¹{Z·H/s},

    L(z) = (I·K·T/N) · Σ_k w(k·T − τ)·z^(−k) = Σ_m L_c(jω + j·m·2π/T),

evaluated in closed form from a state-space model of Z·H/s. The bandwidth is
the unity-gain frequency of |L(e^(jωT))| and the phase margin 180° plus its
phase there.
"""
import math
from dataclasses import dataclass
from functools import cached_property

import numpy as np
from scipy import interpolate, linalg, optimize

from model.parameters import Band, Filter

RATIOS = tuple(range(10, 19))
GRID_PER_DECADE = 60


class ModelError(ValueError):
    """Block figures that the model can't use."""


# Input checks
def finite(name, value, positive=False):
    value = np.asarray(value, dtype=float)
    if value.size == 0 or not np.all(np.isfinite(value)):
        raise ModelError(f"{name} is missing or not finite")
    if positive and np.any(value <= 0):
        raise ModelError(f"{name} must be positive")
    return value


def check_filter(filter_):
    finite("filter resistance", filter_.resistance_ohm, positive=True)
    finite("filter C1", filter_.c1_f, positive=True)
    if not np.isfinite(filter_.c2_f) or filter_.c2_f < 0:
        raise ModelError("filter C2 must be finite and not negative")
    return filter_


def check_response(name, response):
    if response is None:
        raise ModelError(f"{name} response is missing")
    frequency = finite(f"{name} frequency", response.frequency_hz, positive=True)
    gain = np.asarray(response.gain, dtype=complex)
    if gain.shape != frequency.shape or frequency.size < 2:
        raise ModelError(f"{name} response needs at least two points, one gain for each frequency")
    if not np.all(np.isfinite(gain)):
        raise ModelError(f"{name} response gain is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{name} response frequencies must rise")
    return frequency, gain


def check_corner(corner, ratios=RATIOS):
    """Raise ModelError on any figure of the corner that the loop needs and that is missing or garbled."""
    finite("reference frequency", corner.reference_hz, positive=True)
    finite("supply", corner.vdd_v, positive=True)
    finite("temperature", corner.temp_c)
    low, high = finite("lock window", corner.window_v, positive=True)
    if not low < high:
        raise ModelError("lock window must run from tap 5 up to tap 12")
    finite("DAC step", corner.dac_step_v, positive=True)
    finite("loop delay", corner.loop_delay_s)
    if corner.loop_delay_s < 0:
        raise ModelError("loop delay must not be negative")
    for name, value in (("regulator wake", corner.regulator_wake_s), ("precharge time", corner.precharge_s)):
        if finite(name, value) < 0:
            raise ModelError(f"{name} must not be negative")
    finite("buffer delay sensitivity", corner.buffer_s_per_v)
    if not corner.bands:
        raise ModelError("corner has no bands")
    for band in corner.bands:
        Tuning(band)
    for ratio in ratios:
        for table, name in ((corner.pump_up_a, "up current"), (corner.pump_down_a, "down current"),
                            (corner.setting, "filter setting")):
            if ratio not in table:
                raise ModelError(f"N = {ratio} has no {name}")
        finite(f"up current at N = {ratio}", corner.pump_up_a[ratio], positive=True)
        finite(f"down current at N = {ratio}", corner.pump_down_a[ratio], positive=True)
        if corner.setting[ratio] not in corner.filters:
            raise ModelError(f"N = {ratio} uses filter setting {corner.setting[ratio]}, which is not given")
        check_filter(corner.filters[corner.setting[ratio]])
    check_response("VCTRL to VREG", corner.control_to_vreg)
    check_tracking(corner.pump_tracking)
    return corner


def check_tracking(tracking):
    """A pump tracking table of rising VCTRL levels and positive relative currents, or None."""
    if tracking is None:
        return None
    vctrl = finite("pump tracking VCTRL", tracking.vctrl_v, positive=True)
    relative = finite("pump tracking current", tracking.relative, positive=True)
    if vctrl.shape != relative.shape or vctrl.size < 2:
        raise ModelError("pump tracking needs at least two levels, one current for each VCTRL")
    if np.any(np.diff(vctrl) <= 0):
        raise ModelError("pump tracking levels must rise")
    finite("pump tracking reference", tracking.reference_v, positive=True)
    return tracking


#------------------------------------------------------------------------------
# Tuning curve
#------------------------------------------------------------------------------
class Tuning:
    """clk_out frequency of one band against VCTRL: a monotone cubic through
    the measured points, continued by its end slopes beyond them."""

    def __init__(self, band):
        vctrl = finite(f"band {band.number} VCTRL", band.vctrl_v)
        frequency = finite(f"band {band.number} frequency", band.frequency_hz, positive=True)
        if vctrl.shape != frequency.shape or vctrl.size < 2:
            raise ModelError(f"band {band.number} needs at least two points, one frequency for each VCTRL")
        if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(frequency) <= 0):
            raise ModelError(f"band {band.number} tuning curve must rise with VCTRL")
        self.band = band
        self.vctrl_v = vctrl
        self.frequency_hz = frequency
        self._curve = interpolate.PchipInterpolator(vctrl, frequency, extrapolate=False)
        self._slope = self._curve.derivative()
        self._end_slopes = (float(self._slope(vctrl[0])), float(self._slope(vctrl[-1])))

    def frequency(self, vctrl):
        vctrl = np.asarray(vctrl, dtype=float)
        low, high = self.vctrl_v[0], self.vctrl_v[-1]
        inside = self._curve(np.clip(vctrl, low, high))
        below = self.frequency_hz[0] + self._end_slopes[0] * (vctrl - low)
        above = self.frequency_hz[-1] + self._end_slopes[1] * (vctrl - high)
        return np.where(vctrl < low, below, np.where(vctrl > high, above, inside))

    def gain(self, vctrl):
        """K = df/dVCTRL in Hz/V."""
        vctrl = np.asarray(vctrl, dtype=float)
        low, high = self.vctrl_v[0], self.vctrl_v[-1]
        inside = self._slope(np.clip(vctrl, low, high))
        return np.where(vctrl < low, self._end_slopes[0], np.where(vctrl > high, self._end_slopes[1], inside))

    def vctrl(self, frequency):
        """VCTRL that gives the frequency, beyond the measured points on the end slopes."""
        frequency = float(frequency)
        if frequency < self.frequency_hz[0]:
            return self.vctrl_v[0] - (self.frequency_hz[0] - frequency) / self._end_slopes[0]
        if frequency > self.frequency_hz[-1]:
            return self.vctrl_v[-1] + (frequency - self.frequency_hz[-1]) / self._end_slopes[1]
        return optimize.brentq(lambda v: float(self._curve(v)) - frequency, self.vctrl_v[0], self.vctrl_v[-1],
                               xtol=1e-12)

    def reaches(self, frequency, window_v):
        """True when the measured curve holds the frequency with VCTRL inside the window."""
        if not self.frequency_hz[0] <= frequency <= self.frequency_hz[-1]:
            return False
        return window_v[0] <= self.vctrl(frequency) <= window_v[1]


#------------------------------------------------------------------------------
# Regulator response
#------------------------------------------------------------------------------
@dataclass(frozen=True)
class RegulatorFit:
    """VREG/VCTRL as dc_gain·e^(−s·delay_s)/(1 + s/(2π·pole_hz))."""

    dc_gain: float
    pole_hz: float
    delay_s: float

    def normalised(self, frequency_hz):
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        return np.exp(-s * self.delay_s) / (1 + s / (2 * np.pi * self.pole_hz))


def fit_regulator(response, least_gain=0.5):
    """One pole and an excess delay fitted to the measured VCTRL→VREG response,
    normalised to its lowest-frequency value, over the points whose normalised
    gain is least_gain or more."""
    frequency, gain = check_response("VCTRL to VREG", response)
    dc = gain[0]
    if abs(dc) == 0 or abs(np.angle(dc, deg=True)) > 10:
        raise ModelError("VCTRL to VREG response must start flat and in phase at its lowest frequency")
    normalised = gain / dc
    used = np.abs(normalised) >= least_gain
    frequency, normalised = frequency[used], normalised[used]
    lag = -np.unwrap(np.angle(normalised))

    # start from the phase of a single pole
    rolling = (lag > np.radians(0.5)) & (lag < np.radians(80))
    start_pole = float(np.median(frequency[rolling] / np.tan(lag[rolling]))) if np.any(rolling) else 10 * frequency[-1]
    scale = 1 / (2 * np.pi * frequency[-1])

    def residual(x):
        model = RegulatorFit(1.0, math.exp(x[0]), x[1] * scale).normalised(frequency)
        return np.concatenate([(model - normalised).real, (model - normalised).imag])

    result = optimize.least_squares(residual, [math.log(start_pole), 0.0],
                                    bounds=([math.log(frequency[0]), 0.0], [math.log(1e4 * frequency[-1]), 10.0]))
    return RegulatorFit(float(dc.real), math.exp(result.x[0]), float(result.x[1] * scale))


#------------------------------------------------------------------------------
# One loop setting
#------------------------------------------------------------------------------
@dataclass(frozen=True)
class Setting:
    """The loop at one N and band: pump, filter, tuning curve, regulator pole and delay."""

    ratio: int
    reference_hz: float
    up_a: float
    down_a: float
    filter: Filter
    band: Band
    regulator_pole_hz: float = math.inf
    delay_s: float = 0.0            # loop delay plus the regulator's excess delay

    def __post_init__(self):
        finite("ratio", self.ratio, positive=True)
        finite("reference frequency", self.reference_hz, positive=True)
        finite("up current", self.up_a, positive=True)
        finite("down current", self.down_a, positive=True)
        check_filter(self.filter)
        if not self.regulator_pole_hz > 0:
            raise ModelError("regulator pole must be positive")
        finite("loop delay", self.delay_s)
        if self.delay_s < 0:
            raise ModelError("loop delay must not be negative")

    @property
    def period_s(self):
        return 1 / self.reference_hz

    @property
    def target_hz(self):
        return self.ratio * self.reference_hz

    @cached_property
    def tuning(self):
        return Tuning(self.band)

    @cached_property
    def lock_v(self):
        return self.tuning.vctrl(self.target_hz)

    @cached_property
    def gain_hz_per_v(self):
        return float(self.tuning.gain(self.lock_v))

    @property
    def mean_current_a(self):
        return (self.up_a + self.down_a) / 2

    @cached_property
    def discrete(self):
        """l, e^(AT), e^(Aδ)·B and C of the sampled path, computed once."""
        a, b, c = path(self)
        lag, fraction = delay_split(self)
        return lag, linalg.expm(a * self.period_s), linalg.expm(a * fraction) @ b, c


def setting(corner, ratio, band_number, fit=None):
    """Setting of the corner at N = ratio in the given band, which must reach N·f_ref inside the window."""
    for table, name in ((corner.pump_up_a, "up current"), (corner.pump_down_a, "down current"),
                        (corner.setting, "filter setting")):
        if ratio not in table:
            raise ModelError(f"N = {ratio} has no {name}")
    bands = {band.number: band for band in corner.bands}
    if band_number not in bands:
        raise ModelError(f"band {band_number} is not given")
    target = ratio * corner.reference_hz
    if not Tuning(bands[band_number]).reaches(target, corner.window_v):
        raise ModelError(f"band {band_number} does not reach {target / 1e6:g} MHz inside the lock window")
    if corner.setting[ratio] not in corner.filters:
        raise ModelError(f"N = {ratio} uses filter setting {corner.setting[ratio]}, which is not given")
    fit = fit or fit_regulator(corner.control_to_vreg)

    # pump current at the band's lock voltage, I(N, V) = I(N, V_mid)·relative(V)
    tracking = check_tracking(corner.pump_tracking)
    scale = 1.0 if tracking is None else float(tracking.at(Tuning(bands[band_number]).vctrl(target)))
    return Setting(ratio, corner.reference_hz, corner.pump_up_a[ratio] * scale, corner.pump_down_a[ratio] * scale,
                   corner.filters[corner.setting[ratio]], bands[band_number], fit.pole_hz,
                   corner.loop_delay_s + fit.delay_s)


def bands_in_window(corner, ratio):
    """Numbers of the bands that reach N·f_ref with VCTRL inside the lock window."""
    target = ratio * corner.reference_hz
    return [band.number for band in corner.bands if Tuning(band).reaches(target, corner.window_v)]


#------------------------------------------------------------------------------
# Loop gain
#------------------------------------------------------------------------------
def impedance(filter_, frequency_hz):
    """Z(s) of the filter seen by the pump, in ohms."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    r, c1, c2 = filter_.resistance_ohm, filter_.c1_f, filter_.c2_f
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def regulator_response(loop, frequency_hz):
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    return 1 / (1 + s / (2 * np.pi * loop.regulator_pole_hz))


def continuous_gain(loop, frequency_hz, current_a=None):
    """L_c(j·2πf), the loop gain with the pump taken as a continuous average."""
    current = loop.mean_current_a if current_a is None else current_a
    frequency = np.asarray(frequency_hz, dtype=float)
    s = 2j * np.pi * frequency
    return (current * loop.gain_hz_per_v * impedance(loop.filter, frequency) * regulator_response(loop, frequency)
            * np.exp(-s * loop.delay_s) / (loop.ratio * s))


def path(loop):
    """State-space (A, B, C) of w(t) = L⁻¹{Z·H/s}: pump charge in, time integral of VREG over its dc gain out."""
    r, c1, c2 = loop.filter.resistance_ohm, loop.filter.c1_f, loop.filter.c2_f
    pole = 2 * np.pi * loop.regulator_pole_hz

    # filter: states V_C1, VCTRL when C2 is there; V_C1 alone otherwise
    if c2 > 0:
        a_filter = np.array([[-1 / (r * c1), 1 / (r * c1)], [1 / (r * c2), -1 / (r * c2)]])
        b_filter = np.array([0.0, 1 / c2])
        c_filter, d_filter = np.array([0.0, 1.0]), 0.0
    else:
        a_filter, b_filter = np.zeros((1, 1)), np.array([1 / c1])
        c_filter, d_filter = np.array([1.0]), r

    # regulator pole, then the ring's phase integral
    size = len(b_filter)
    if math.isfinite(pole):
        a = np.zeros((size + 2, size + 2))
        a[:size, :size] = a_filter
        a[size, :size] = pole * c_filter
        a[size, size] = -pole
        a[size + 1, size] = 1.0
        b = np.concatenate([b_filter, [pole * d_filter, 0.0]])
    else:
        a = np.zeros((size + 1, size + 1))
        a[:size, :size] = a_filter
        a[size, :size] = c_filter
        b = np.concatenate([b_filter, [d_filter]])
    c = np.zeros(len(b))
    c[-1] = 1.0
    return a, b, c


def delay_split(loop):
    """l and δ with τ = l·T − δ, 0 < δ ≤ T: a charge at k·T first shows at sample k + l."""
    period = loop.period_s
    lag = math.floor(loop.delay_s / period) + 1
    return lag, lag * period - loop.delay_s


def sampled_gain(loop, frequency_hz, current_a=None):
    """L(e^(j·2πf·T)), the exact sampled loop gain (modified z-transform)."""
    current = loop.mean_current_a if current_a is None else current_a
    lag, transition, kicked, c = loop.discrete
    period = loop.period_s
    z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(frequency_hz, dtype=float)) * period)
    system = z[:, None, None] * np.eye(len(c)) - transition
    response = np.linalg.solve(system, np.broadcast_to(kicked, (len(z), len(c)))[..., None])[..., 0] @ c
    gain = current * loop.gain_hz_per_v * period / loop.ratio * response * z ** (1 - lag)
    return gain.reshape(np.shape(frequency_hz))


def impulse_response(loop, cycles, current_a=None):
    """h[k] = I·K·(T/N)·w(k·T − τ), k = 0 … cycles − 1: feedback edge advance per second of phase error."""
    current = loop.mean_current_a if current_a is None else current_a
    lag, transition, state, c = loop.discrete
    response = np.zeros(cycles)
    for k in range(lag, cycles):
        response[k] = c @ state
        state = transition @ state
    return current * loop.gain_hz_per_v * loop.period_s / loop.ratio * response


#------------------------------------------------------------------------------
# Bandwidth and phase margin
#------------------------------------------------------------------------------
def crossover(frequency, gain_function):
    """First unity-gain frequency of a loop gain above unity at frequency[0], and 180° plus its phase there."""
    gain = gain_function(frequency)
    magnitude = np.abs(gain)
    if not magnitude[0] > 1:
        raise ModelError(f"loop gain is below unity already at {frequency[0]:.3g} Hz")
    below = np.nonzero(magnitude < 1)[0]
    if not below.size:
        raise ModelError(f"loop gain stays above unity up to {frequency[-1]:.3g} Hz")
    index = below[0]
    unity = optimize.brentq(lambda f: math.log(abs(gain_function(np.array([f]))[0])),
                            frequency[index - 1], frequency[index], xtol=1e-9 * frequency[index], rtol=1e-12)

    # phase of −L from near 0 at low frequency, unwrapped up to the crossover
    phase = np.unwrap(np.angle(-gain[:index]))
    at = np.angle(-gain_function(np.array([unity]))[0])
    at += 2 * np.pi * round((phase[-1] - at) / (2 * np.pi))
    return unity, math.degrees(at)


def margins(loop, current_a=None, sampled=True):
    """Bandwidth (Hz) and phase margin (degrees) of the loop."""
    nyquist = loop.reference_hz / 2
    frequency = np.logspace(math.log10(nyquist * 1e-5), math.log10(nyquist * (1 - 1e-9)),
                            5 * GRID_PER_DECADE + 1)
    gain = sampled_gain if sampled else continuous_gain
    return crossover(frequency, lambda f: gain(loop, f, current_a))


@dataclass(frozen=True)
class Row:
    """Margins of one N, band and pump side."""

    ratio: int
    band: int
    vctrl_v: float
    gain_hz_per_v: float
    pump: str
    current_a: float
    bandwidth_hz: float
    phase_margin_deg: float


@dataclass(frozen=True)
class Sweep:
    """Margins over N: every row, the extremes, and the rows that set them."""

    rows: tuple
    least_bandwidth: Row
    largest_bandwidth: Row
    least_phase_margin: Row

    @property
    def least_bandwidth_hz(self):
        return self.least_bandwidth.bandwidth_hz

    @property
    def largest_bandwidth_hz(self):
        return self.largest_bandwidth.bandwidth_hz

    @property
    def least_phase_margin_deg(self):
        return self.least_phase_margin.phase_margin_deg

    def by_ratio(self):
        """N → (least bandwidth, largest bandwidth, least phase margin)."""
        table = {}
        for ratio in sorted({row.ratio for row in self.rows}):
            rows = [row for row in self.rows if row.ratio == ratio]
            table[ratio] = (min(row.bandwidth_hz for row in rows), max(row.bandwidth_hz for row in rows),
                            min(row.phase_margin_deg for row in rows))
        return table


def extremes(rows):
    """Rows with the least and largest bandwidth and the least phase margin."""
    if not rows:
        raise ModelError("no loop rows to pick from")
    least = min(rows, key=lambda row: row.bandwidth_hz)
    largest = max(rows, key=lambda row: row.bandwidth_hz)
    margin = min(rows, key=lambda row: row.phase_margin_deg)
    return least, largest, margin


def sweep(corner, ratios=RATIOS):
    """Bandwidth and phase margin over N, every band that locks in the window,
    with the up and the down current each taken as the pump gain (the active
    side sets the small-signal gain when the pump is mismatched)."""
    check_corner(corner, ratios)
    fit = fit_regulator(corner.control_to_vreg)
    rows = []
    for ratio in ratios:
        numbers = bands_in_window(corner, ratio)
        if not numbers:
            raise ModelError(f"no band reaches {ratio * corner.reference_hz / 1e6:g} MHz inside the lock window")
        for number in numbers:
            loop = setting(corner, ratio, number, fit)
            for pump, current in (("up", loop.up_a), ("down", loop.down_a)):
                bandwidth, margin = margins(loop, current)
                rows.append(Row(ratio, number, loop.lock_v, loop.gain_hz_per_v, pump, current, bandwidth, margin))
    return Sweep(tuple(rows), *extremes(rows))
