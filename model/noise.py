#------------------------------------------------------------------------------
# noise.py  phase noise by source and integrated jitter
#------------------------------------------------------------------------------
"""Random jitter of clk_out, estimated from simulated sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the jitter here is an estimate: each source is a one-sided PSD
from .noise or from the impulse sensitivity function, carried to the clk_out
phase through the sampled loop.

A source injected after the phase detector has an open-loop clk_out phase
PSD S_x(f). The loop corrects only the sampled phase, so with
X(f) = L_c(f)/(1 + L(f)) (continuous and sampled loop gains, see model.loop)

    S_out(f) = |1 − X(f)|²·S_x(f) + |X(f)|²·Σ_(m≠0) S_x(|f − m·f_ref|),

which is S_x/|1 + L|² well inside the bandwidth. The open-loop PSDs are

    ring              S_x = S_vco
    regulator         S_x = (K_vreg/f)²·S_vreg,        K_vreg = K/(VREG/VCTRL at dc)
    filter resistor   S_x = |K·H·C1/(C1 + C2 + s·R·C1·C2)/f|²·4kTR
    pump              S_x = |K·H·Z/f|²·S_i

and the reference phase, already a sampled quantity, reaches clk_out as
N²·|X|²·S_ref. The rms jitter is √(∫ S_out df)/(2π·f0) over 10 kHz to 25 MHz,
and sources add in power.

The ring's own PSD follows Hajimiri and Lee's impulse sensitivity function:
for each node with white current noise S_w and flicker corner f_c,

    S_vco(f) = Σ_nodes (Γ_rms²·S_w + Γ_dc²·S_w·f_c/f) / (q_max²·(2π·f)²),

so L(f) = S_vco/2 falls at 20 dB a decade above the 1/f³ corner
f_c·Γ_dc²/Γ_rms², and at 30 dB a decade below it. A node whose noise changes
over the cycle (cyclostationary, S_w(x) and f_c(x) at the ISF's points x)
takes the effective ISF Γ·α of Hajimiri and Lee, with α² the noise over its
reference level, which gives

    Γ_rms²·S_w → mean(Γ²·S_w),   Γ_dc²·S_w·f_c → mean(Γ·√(S_w·f_c))².
"""
import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate as quadrature

from model.loop import (ModelError, bands_in_window, check_corner, continuous_gain, fit_regulator, impedance,
                        regulator_response, sampled_gain, setting)
from model.parameters import NOISE_KINDS, NoiseSource

BOLTZMANN = 1.380649e-23
LOWEST_HZ = 10e3
HIGHEST_HZ = 25e6
RATIO = 18
ALIASES = 200
POINTS = 801
LEAST_KICKS = 20
REQUIRED = ("vco_phase", "regulator_voltage", "pump_current", "reference_phase")


#------------------------------------------------------------------------------
# Spectra
#------------------------------------------------------------------------------
def resistor_noise(resistance_ohm, temp_c):
    """4kTR in V²/Hz."""
    if not (np.isfinite(resistance_ohm) and resistance_ohm > 0 and np.isfinite(temp_c)):
        raise ModelError("resistor noise needs a positive resistance and a temperature")
    return 4 * BOLTZMANN * (temp_c + 273.15) * resistance_ohm


class Spectrum:
    """A source's PSD, log-log between its points; above them on the slope of the last decade, never rising."""

    def __init__(self, source):
        frequency = np.asarray(source.frequency_hz, dtype=float)
        psd = np.asarray(source.psd, dtype=float)
        if frequency.shape != psd.shape or frequency.size < 2:
            raise ModelError(f"noise source {source.name} needs at least two points, one PSD for each frequency")
        if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
            raise ModelError(f"noise source {source.name} holds a value that is not finite")
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise ModelError(f"noise source {source.name} frequencies must be positive and rising")
        if np.any(psd <= 0):
            raise ModelError(f"noise source {source.name} PSD must be positive")
        self.name, self.kind = source.name, source.kind
        self.log_frequency = np.log(frequency)
        self.log_psd = np.log(psd)
        decade = max(0, np.searchsorted(self.log_frequency, self.log_frequency[-1] - math.log(10)) - 1)
        if decade == len(frequency) - 1:
            decade -= 1
        slope = (self.log_psd[-1] - self.log_psd[decade]) / (self.log_frequency[-1] - self.log_frequency[decade])
        self.slope = min(slope, 0.0)

    def covers(self, lowest, highest):
        return self.log_frequency[0] <= math.log(lowest) * (1 + 1e-12) and \
            self.log_frequency[-1] >= math.log(highest) * (1 - 1e-12)

    def __call__(self, frequency):
        log_frequency = np.log(np.asarray(frequency, dtype=float))
        inside = np.interp(log_frequency, self.log_frequency, self.log_psd)
        above = self.log_psd[-1] + self.slope * (log_frequency - self.log_frequency[-1])
        return np.exp(np.where(log_frequency > self.log_frequency[-1], above, inside))


def integrate(frequency_hz, psd):
    """∫ psd df on a rising log grid, Simpson's rule in ln f."""
    frequency = np.asarray(frequency_hz, dtype=float)
    return float(quadrature.simpson(np.asarray(psd) * frequency, x=np.log(frequency)))


def integrated_jitter(frequency_hz, psd_rad2_per_hz, carrier_hz, lowest_hz=LOWEST_HZ, highest_hz=HIGHEST_HZ):
    """rms jitter in seconds of a one-sided phase PSD, integrated from lowest_hz to highest_hz."""
    frequency = np.asarray(frequency_hz, dtype=float)
    psd = np.asarray(psd_rad2_per_hz, dtype=float)
    if frequency.shape != psd.shape or not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise ModelError("phase PSD is garbled")
    if frequency[0] > lowest_hz * (1 + 1e-9) or frequency[-1] < highest_hz * (1 - 1e-9):
        raise ModelError("phase PSD does not cover the integration band")
    grid = np.logspace(math.log10(lowest_hz), math.log10(highest_hz), POINTS)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(psd, 1e-300))))
    return math.sqrt(integrate(grid, values)) / (2 * math.pi * carrier_hz)


#------------------------------------------------------------------------------
# Closed loop
#------------------------------------------------------------------------------
def open_loop(loop, fit, source_kind, frequency_hz, temp_c=None):
    """|open-loop clk_out phase| per unit of source, squared, at each frequency."""
    frequency = np.asarray(frequency_hz, dtype=float)
    gain = loop.gain_hz_per_v
    regulator = np.abs(regulator_response(loop, frequency)) ** 2
    if source_kind == "vco_phase":
        return np.ones_like(frequency)
    if source_kind == "regulator_voltage":
        return (gain / fit.dc_gain / frequency) ** 2
    if source_kind == "control_voltage":
        r, c1, c2 = loop.filter.resistance_ohm, loop.filter.c1_f, loop.filter.c2_f
        divider = c1 / (c1 + c2 + 2j * np.pi * frequency * r * c1 * c2)
        return np.abs(gain * divider / frequency) ** 2 * regulator
    if source_kind == "pump_current":
        return np.abs(gain * impedance(loop.filter, frequency) / frequency) ** 2 * regulator
    raise ModelError(f"no open-loop path for noise kind {source_kind}")


def closed_loop(loop, fit, kind, spectrum, frequency_hz):
    """S_out(f) of one source, aliases of the sampled loop included."""
    frequency = np.asarray(frequency_hz, dtype=float)
    correction = continuous_gain(loop, frequency) / (1 + sampled_gain(loop, frequency))
    if kind == "reference_phase":
        return loop.ratio ** 2 * np.abs(correction) ** 2 * spectrum(frequency)
    own = np.abs(1 - correction) ** 2 * open_loop(loop, fit, kind, frequency) * spectrum(frequency)
    folded = np.zeros_like(frequency)
    for m in range(1, ALIASES + 1):
        for alias in (np.abs(frequency - m * loop.reference_hz), frequency + m * loop.reference_hz):
            folded += open_loop(loop, fit, kind, alias) * spectrum(alias)
    return own + np.abs(correction) ** 2 * folded


@dataclass(frozen=True)
class Jitter:
    """Integrated rms jitter (s) of the worst band, and by source (s): an estimate from device noise."""

    band: int
    total_s: float
    by_source: dict
    frequency_hz: np.ndarray
    psd: dict                 # source name -> S_out, rad²/Hz

    @property
    def total_ps(self):
        return self.total_s * 1e12


def jitter(corner, ratio=RATIO, required=REQUIRED, lowest_hz=LOWEST_HZ, highest_hz=HIGHEST_HZ):
    """Estimated rms jitter of clk_out at N·f_ref from the corner's noise
    sources, worst over the bands that lock there; every kind in required
    must be among the sources. The filter resistor's 4kTR is added as its own
    source only when no control_voltage source is given, since a measured one
    already holds it."""
    check_corner(corner, (ratio,))
    sources = list(corner.noise)
    kinds = {source.kind for source in sources}
    missing = [kind for kind in required if kind not in kinds]
    if missing:
        raise ModelError(f"noise sources lack {', '.join(missing)}")
    names = [source.name for source in sources]
    if len(set(names)) != len(names) or "filter resistor" in names:
        raise ModelError("noise source names must be distinct and not 'filter resistor'")
    spectra = [Spectrum(source) for source in sources]
    for spectrum in spectra:
        if spectrum.kind not in NOISE_KINDS:
            raise ModelError(f"unknown noise kind {spectrum.kind}")
        if not spectrum.covers(lowest_hz, highest_hz):
            raise ModelError(f"noise source {spectrum.name} does not cover {lowest_hz:g} to {highest_hz:g} Hz")

    fit = fit_regulator(corner.control_to_vreg)
    frequency = np.logspace(math.log10(lowest_hz), math.log10(highest_hz), POINTS)
    numbers = bands_in_window(corner, ratio)
    if not numbers:
        raise ModelError(f"no band reaches {ratio * corner.reference_hz / 1e6:g} MHz inside the lock window")
    worst = None
    for number in numbers:
        loop = setting(corner, ratio, number, fit)
        resistor = loop.filter.resistance_ohm
        thermal = NoiseSource("filter resistor", "control_voltage", np.array([lowest_hz, highest_hz]),
                              np.full(2, resistor_noise(resistor, corner.temp_c)))
        own = [] if "control_voltage" in kinds else [Spectrum(thermal)]
        psd = {spectrum.name: closed_loop(loop, fit, spectrum.kind, spectrum, frequency)
               for spectrum in spectra + own}
        carrier = loop.target_hz
        by_source = {name: integrated_jitter(frequency, values, carrier, lowest_hz, highest_hz)
                     for name, values in psd.items()}
        total = math.sqrt(sum(value ** 2 for value in by_source.values()))
        if worst is None or total > worst.total_s:
            worst = Jitter(number, total, by_source, frequency, psd)
    return worst


#------------------------------------------------------------------------------
# Ring phase noise from the impulse sensitivity function
#------------------------------------------------------------------------------
@dataclass(frozen=True)
class Node:
    """One ring node: its ISF over one period, q_max, and its current noise,
    either one level for the whole cycle or one at each point of the ISF."""

    name: str
    isf: np.ndarray                  # Γ at evenly spaced points of one period
    q_max_c: float
    white_a2_per_hz: object          # one-sided; a number, or an array like isf
    flicker_corner_hz: object = 0.0  # a number, or an array like isf


def isf_from_kicks(phase_step_rad, kick_charge_c, q_max_c):
    """Γ = q_max·Δφ/Δq of charge kicks evenly spaced over one period."""
    step = np.asarray(phase_step_rad, dtype=float)
    charge = np.broadcast_to(np.asarray(kick_charge_c, dtype=float), step.shape)
    if step.ndim != 1 or step.size < LEAST_KICKS:
        raise ModelError(f"the ISF needs at least {LEAST_KICKS} kicks over the period")
    if not (np.all(np.isfinite(step)) and np.all(np.isfinite(charge)) and np.isfinite(q_max_c)):
        raise ModelError("ISF kicks hold a value that is not finite")
    if np.any(charge == 0) or not q_max_c > 0:
        raise ModelError("kick charges must be non-zero and q_max positive")
    return q_max_c * step / charge


def isf_moments(isf):
    """Γ_rms and Γ_dc of evenly spaced samples over one period."""
    isf = np.asarray(isf, dtype=float)
    if isf.ndim != 1 or isf.size < LEAST_KICKS or not np.all(np.isfinite(isf)):
        raise ModelError(f"the ISF needs at least {LEAST_KICKS} finite samples over the period")
    return math.sqrt(float(np.mean(isf ** 2))), float(np.mean(isf))


def node_levels(node):
    """Γ, S_w and S_w·f_c of a node at each ISF point, checked."""
    isf = np.asarray(node.isf, dtype=float)
    isf_moments(isf)
    if not (np.isfinite(node.q_max_c) and node.q_max_c > 0):
        raise ModelError(f"node {node.name} q_max must be positive")
    levels = []
    for label, value in (("white noise", node.white_a2_per_hz), ("flicker corner", node.flicker_corner_hz)):
        value = np.asarray(value, dtype=float)
        if value.ndim > 1 or (value.ndim == 1 and value.shape != isf.shape):
            raise ModelError(f"node {node.name} {label} must be one number or one for each ISF point")
        if not np.all(np.isfinite(value)):
            raise ModelError(f"node {node.name} {label} is not finite")
        levels.append(np.broadcast_to(value, isf.shape))
    white, corner = levels
    if np.any(white <= 0):
        raise ModelError(f"node {node.name} white noise must be positive")
    if np.any(corner < 0):
        raise ModelError(f"node {node.name} flicker corner must not be negative")
    return isf, white, white * corner


def ring_phase_noise(nodes, frequency_hz, name="ring"):
    """One-sided clk_out phase PSD (rad²/Hz) of the free-running ring, as a vco_phase source."""
    frequency = finite_frequency(frequency_hz)
    if not nodes:
        raise ModelError("the ring needs at least one node")
    psd = np.zeros_like(frequency)
    for node in nodes:
        isf, white, flicker = node_levels(node)
        upconverted = float(np.mean(isf ** 2 * white))
        folded = float(np.mean(isf * np.sqrt(flicker))) ** 2
        psd += (upconverted + folded / frequency) / (node.q_max_c ** 2 * (2 * np.pi * frequency) ** 2)
    return NoiseSource(name, "vco_phase", frequency, psd)


def finite_frequency(frequency_hz):
    frequency = np.asarray(frequency_hz, dtype=float)
    if frequency.ndim != 1 or frequency.size < 1 or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ModelError("offset frequencies must be positive and finite")
    return frequency


def phase_noise_dbc(psd_rad2_per_hz):
    """L(f) in dBc/Hz of a one-sided phase PSD."""
    return 10 * np.log10(np.asarray(psd_rad2_per_hz, dtype=float) / 2)
