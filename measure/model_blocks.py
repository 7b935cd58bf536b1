#------------------------------------------------------------------------------
# model_blocks.py  block figures that the loop model reads
#------------------------------------------------------------------------------
import pathlib

import numpy as np
from scipy import interpolate, optimize

from measure import regulator as regulator_figures
from measure import sideband
from measure.waves import MeasureError, crossings
from model.parameters import Band, Filter, PumpTracking, Response

RATIOS = range(10, 19)
BANDS = range(8)
SETTINGS = range(4)
LEVELS = 3
TUNING_CYCLES = 8
TUNING_SETTLED = 0.005

# r_select setting of each N, as the filter table of the architecture gives it
SETTING = {10: 0, 11: 0, 12: 1, 13: 1, 14: 2, 15: 2, 16: 3, 17: 3, 18: 3}

# The loop's band, above the 3.5 MHz that the rows allow a crossover. Above
# it the vco's input adds a negative conductance rising as f^2 (-7 uS at
# 10 MHz at ss, 1.71 V, -40 C), which no series RC can follow.
FILTER_BAND = (10e3, 5e6)
FILTER_FIT_ERROR = 0.05

WINDOW_TAPS = (5, 12)
PUMP_BALANCE = 0.25
TRACKING_LEVELS = 5
TRACKING_RATIOS = (10, 18)
TRACKING_SPREAD = 0.02
# latest up-current onset after the reference edge that the PFD's 1 ns late
# skew can time, its ref gate included, before its plateau is averaged
ONSET_LIMIT = 0.9e-9
ACCEPT_TAP = 9


def columns(data, names):
    for name in names:
        if name not in data:
            raise MeasureError(f"no column {name}")


# Time average between two instants, trapezoidal
def mean_between(time, value, start, stop):
    if not stop > start:
        raise MeasureError("empty averaging window")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points) / (stop - start))


#------------------------------------------------------------------------------
# Tuning curves
#------------------------------------------------------------------------------
def level_frequency(data, start, stop, cycles=TUNING_CYCLES, tolerance=TUNING_SETTLED):
    """clk_out frequency, VCTRL and VREG over the last whole cycles of one level."""
    columns(data, ("time", "v(clk_out)", "v(vctrl)", "v(vreg)", "v(vdd)"))
    time = data["time"]
    threshold = 0.5 * float(np.mean(data["v(vdd)"]))
    edges = crossings(time, data["v(clk_out)"], threshold, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges)} rising edges between {start:.3g} and {stop:.3g} s, "
                           f"fewer than {cycles + 1}")
    half = cycles // 2
    last = half / (edges[-1] - edges[-1 - half])
    before = half / (edges[-1 - half] - edges[-1 - cycles])
    drift = abs(last / before - 1)
    if drift > tolerance:
        raise MeasureError(f"frequency still moving by {100 * drift:.2f}% between {start:.3g} and {stop:.3g} s")
    first = edges[-1 - cycles]
    return (mean_between(time, data["v(vctrl)"], first, edges[-1]),
            cycles / (edges[-1] - first),
            mean_between(time, data["v(vreg)"], first, edges[-1]))


def band_curve(number, data, dwells, levels=LEVELS):
    """Band of one tuning run, whose levels last the given dwell times in turn."""
    if len(dwells) != levels or min(dwells) <= 0:
        raise MeasureError(f"band {number}: dwell times {dwells} are not {levels} positive values")
    bounds = np.concatenate([[0.0], np.cumsum(dwells)])
    try:
        points = [level_frequency(data, bounds[level], bounds[level + 1]) for level in range(levels)]
    except MeasureError as error:
        raise MeasureError(f"band {number}: {error}") from None
    vctrl, frequency, vreg = (np.array(values) for values in zip(*points))
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError(f"band {number}: control voltage does not rise over the levels")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"band {number}: frequency does not rise with the control voltage")
    return Band(number=number, vctrl_v=vctrl, frequency_hz=frequency), vreg


def control_for(band, frequency):
    """VCTRL where a band reaches a frequency, linear in log-log; None outside its points."""
    low, high = band.frequency_hz[0], band.frequency_hz[-1]
    if not low <= frequency <= high:
        return None
    return float(np.exp(np.interp(np.log(frequency), np.log(band.frequency_hz), np.log(band.vctrl_v))))


def operating_band(bands, frequency, window, centre):
    """Band whose VCTRL at a frequency lies in the window and nearest its centre."""
    best = None
    for band in bands:
        control = control_for(band, frequency)
        if control is None or not window[0] <= control <= window[1]:
            continue
        if best is None or abs(control - centre) < abs(best[1] - centre):
            best = (band.number, control)
    if best is None:
        raise MeasureError(f"no band reaches {frequency / 1e6:.1f} MHz inside the window")
    return best


def gain_at(band, control):
    """Frequency gain df/dVCTRL of a band at a control voltage, from its log-log slope."""
    logs = np.log(band.vctrl_v)
    slopes = np.diff(np.log(band.frequency_hz)) / np.diff(logs)
    middles = 0.5 * (logs[1:] + logs[:-1])
    slope = float(np.interp(np.log(control), middles, slopes))
    frequency = float(np.exp(np.interp(np.log(control), logs, np.log(band.frequency_hz))))
    return slope * frequency / control


#------------------------------------------------------------------------------
# Pump current and ladder
#------------------------------------------------------------------------------
def pump_currents(figures, balance=PUMP_BALANCE):
    """Up and down currents per N from pump_up_nN and pump_down_nN.

    Both sides mirror one unit reference, so up and down of one N lie within
    balance of each other; a wider gap is a deck that solved a wrong
    operating point, not a pump.
    """
    up, down = {}, {}
    for ratio in RATIOS:
        for name, table in ((f"pump_up_n{ratio}", up), (f"pump_down_n{ratio}", down)):
            if name not in figures:
                raise MeasureError(f"no value for {name}")
            value = figures[name]
            if not np.isfinite(value) or value <= 0:
                raise MeasureError(f"{name} = {value:g} A, not a positive current")
            table[ratio] = float(value)
        if abs(up[ratio] / down[ratio] - 1) > balance:
            raise MeasureError(f"N = {ratio}: up {up[ratio] * 1e6:.4g} uA and down {down[ratio] * 1e6:.4g} uA "
                               f"differ by more than {100 * balance:g}%")
    return up, down


def tracking_levels(window, levels=TRACKING_LEVELS):
    """VCTRL levels of the pump's tracking run, evenly from tap 5 to tap 12; the middle one is mid-window."""
    return np.linspace(window[0], window[1], levels)


def pump_tracking(figures, window, levels=TRACKING_LEVELS, spread=TRACKING_SPREAD):
    """Pump current against VCTRL relative to mid-window, from pump_track_SIDE_nN_levelK.

    The tracking acts on the unit reference that every N and both sides
    mirror, so the relative curves of N = 10 and 18, up and down, must agree
    within spread; their mean is returned.
    """
    vctrl = tracking_levels(window, levels)
    middle = levels // 2
    curves = []
    for ratio in TRACKING_RATIOS:
        for side in ("up", "down"):
            names = [f"pump_track_{side}_n{ratio}_level{level}" for level in range(levels)]
            missing = [name for name in names if name not in figures]
            if missing:
                raise MeasureError(f"no value for {', '.join(missing)}")
            current = np.array([figures[name] for name in names], dtype=float)
            if not np.all(np.isfinite(current)) or np.any(current <= 0):
                raise MeasureError(f"pump tracking at N = {ratio}, {side}: not positive currents")
            curves.append(current / current[middle])
    curves = np.array(curves)
    mean = curves.mean(axis=0)
    gap = float(np.max(np.abs(curves / mean - 1)))
    if gap > spread:
        raise MeasureError(f"pump tracking differs by {100 * gap:.1f}% between N and sides, over {100 * spread:g}%")
    return PumpTracking(vctrl_v=vctrl, relative=mean, reference_v=float(vctrl[middle])), gap


def ladder_taps(figures):
    """Tap voltages 0 to 15, rising, from ladder_tapK."""
    taps = []
    for code in range(16):
        name = f"ladder_tap{code}"
        if name not in figures:
            raise MeasureError(f"no value for {name}")
        taps.append(figures[name])
    taps = np.array(taps)
    if not np.all(np.isfinite(taps)) or np.any(np.diff(taps) <= 0):
        raise MeasureError("ladder taps do not rise with the code")
    return taps


def window_from_taps(taps):
    low, high = WINDOW_TAPS
    return (float(taps[low]), float(taps[high])), float(taps[ACCEPT_TAP]), float((taps[high] - taps[low]) / (high - low))


#------------------------------------------------------------------------------
# Loop filter
#------------------------------------------------------------------------------
def filter_admittance(frequency, resistance, c1, c2):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return s * c2 + s * c1 / (1 + s * resistance * c1)


def fit_filter(frequency, admittance, band=FILTER_BAND, tolerance=FILTER_FIT_ERROR):
    """R, C1 and C2 of Y = sC2 + sC1/(1 + sRC1), fitted in a band; the largest relative error."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 6:
        raise MeasureError(f"fewer than six admittance points between {band[0]:g} and {band[1]:g} Hz")
    frequency, admittance = frequency[inside], admittance[inside]
    omega = 2 * np.pi * frequency
    total = admittance.imag[0] / omega[0]
    c2 = admittance.imag[-1] / omega[-1]
    resistance = 1 / admittance.real[-1] if admittance.real[-1] > 0 else -1
    if total <= 0 or c2 <= 0 or resistance <= 0 or total <= c2:
        raise MeasureError("admittance is not that of a series RC with a shunt capacitor")

    def residual(logs):
        model = filter_admittance(frequency, *np.exp(logs))
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    start = np.log([resistance, total - c2, c2])
    result = optimize.least_squares(residual, start, x_scale=1.0)
    resistance, c1, c2 = np.exp(result.x)
    error = float(np.max(np.abs(filter_admittance(frequency, resistance, c1, c2) - admittance)
                        / np.abs(admittance)))
    if error > tolerance:
        raise MeasureError(f"filter fit misses the admittance by {100 * error:.1f}%")
    return Filter(resistance_ohm=float(resistance), c1_f=float(c1), c2_f=float(c2)), error


def series_noise(frequency, current_density, filter_):
    """Noise voltage PSD in series with R, from the current density into a held node."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    branch = filter_.resistance_ohm + 1 / (1j * omega * filter_.c1_f)
    return np.asarray(current_density, dtype=float) ** 2 * np.abs(branch) ** 2


#------------------------------------------------------------------------------
# Regulator
#------------------------------------------------------------------------------
def response(data, real, imag):
    columns(data, ("frequency", real, imag))
    return Response(frequency_hz=np.asarray(data["frequency"], dtype=float),
                    gain=np.asarray(data[real]) + 1j * np.asarray(data[imag]))


REGULATOR_ANALYSES = ("op", "supply", "control", "noise")
REGULATOR_POINT_NAMES = (["regulator_point_vctrl", "regulator_point_vreg"]
                         + [f"regulator_pass_{analysis}" for analysis in REGULATOR_ANALYSES])


def regulator_point(figures, spread=0.01, offset=0.05):
    """VCTRL, VREG and pass current of the regulator deck's operating point.

    Every analysis solves its own operating point, and a solver that fails
    over to another method can land elsewhere, so each analysis's pass
    current must lie within spread of the plain op's; VREG must follow VCTRL
    within offset, or the regulator was not regulating.
    """
    values = {name: figures.get(name) for name in REGULATOR_POINT_NAMES}
    missing = [name for name, value in values.items() if value is None or not np.isfinite(value)]
    if missing:
        raise MeasureError(f"regulator operating point lacks {', '.join(missing)}")
    current = values["regulator_pass_op"]
    if current <= 0:
        raise MeasureError("regulator pass device carries no current")
    for analysis in REGULATOR_ANALYSES[1:]:
        other = values[f"regulator_pass_{analysis}"]
        if abs(other / current - 1) > spread:
            raise MeasureError(f"the {analysis} analysis solved another operating point: pass current "
                               f"{other * 1e3:.4g} mA against {current * 1e3:.4g} mA")
    vctrl, vreg = values["regulator_point_vctrl"], values["regulator_point_vreg"]
    if abs(vreg - vctrl) > offset:
        raise MeasureError(f"VREG {vreg:.4f} V does not follow VCTRL {vctrl:.4f} V")
    return {"regulator_point_vctrl_v": vctrl, "regulator_point_vreg_v": vreg, "regulator_pass_ma": current * 1e3}


def regulator_summary(control, supply, supply_to_control):
    """Pole and lag of VCTRL to VREG, worst supply gain, supply onto VCTRL at 20 MHz."""
    frequency = control.frequency_hz
    control_db = 20 * np.log10(np.abs(control.gain))
    control_deg = np.degrees(np.angle(control.gain))
    supply_db = 20 * np.log10(np.abs(supply.gain))
    control_path_db = 20 * np.log10(np.abs(supply_to_control.gain))
    worst, at = regulator_figures.worst_db(supply.frequency_hz, supply_db)
    return {
        "vctrl_pole_mhz": regulator_figures.pole_frequency(frequency, control_db) / 1e6,
        "vctrl_phase_deg_2p5mhz": regulator_figures.phase_lag_deg(frequency, control_deg, 2.5e6),
        "supply_vreg_worst_db": worst,
        "supply_vreg_worst_mhz": at / 1e6,
        "supply_vctrl_20mhz_db": regulator_figures.value_at(supply_to_control.frequency_hz, control_path_db, 20e6),
    }


def read_noise_summary(path):
    """A .noise summary written by wrdata, every device's part as a column.

    Unlike read_wrdata, a part may be NaN: the kit gives a fully-on switch with
    no drain current a negative thermal noise at -40 C, whose square root
    ngspice prints as NaN. The columns that are used are checked where they are
    used.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"missing data file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: columns do not match the {len(names)} names")
    return {name: data[:, column] for column, name in enumerate(names)}


def device_totals(data):
    """Names of per-device noise totals in a .noise summary (not their parts)."""
    names = [name for name in data if name.startswith("onoise.")]
    return [name for name in names if name.rsplit(".", 1)[0] not in data]


def device_noise(data, parts):
    """Output noise PSD of the devices whose names hold any of the parts."""
    columns(data, ("frequency",))
    chosen = [name for name in device_totals(data) if any(part in name for part in parts)]
    if not chosen:
        raise MeasureError(f"no noise source named like {', '.join(parts)}")
    psd = np.sum([np.asarray(data[name]) ** 2 for name in chosen], axis=0)
    if not np.all(np.isfinite(psd)) or not np.all(np.isfinite(data["frequency"])):
        raise MeasureError(f"noise of {', '.join(parts)} is not a finite number")
    return psd, len(chosen)


#------------------------------------------------------------------------------
# Loop delay, pump pulses and clock path
#------------------------------------------------------------------------------
def pulse_width(time, value, threshold, after, before):
    rises = crossings(time, value, threshold, "rise")
    falls = crossings(time, value, threshold, "fall")
    rises = rises[(rises > after) & (rises < before)]
    if not len(rises):
        raise MeasureError(f"no pulse between {after:.3g} and {before:.3g} s")
    falls = falls[falls > rises[0]]
    if not len(falls) or falls[0] > before:
        raise MeasureError(f"pulse after {rises[0]:.3g} s does not end before {before:.3g} s")
    return rises[0], falls[0]


def pump_pulses(data, period=20e-9):
    """PFD and pump timing from three cycles: on time, skew late, skew early."""
    columns(data, ("time", "v(ref)", "v(feedback)", "v(up)", "v(down)", "i(vmeter)", "v(vdd)"))
    time = data["time"]
    threshold = 0.5 * float(np.mean(data["v(vdd)"]))
    references = crossings(time, data["v(ref)"], threshold, "rise")
    feedbacks = crossings(time, data["v(feedback)"], threshold, "rise")
    if len(references) != 3 or len(feedbacks) != 3:
        raise MeasureError(f"{len(references)} reference and {len(feedbacks)} feedback edges, not 3 each")
    skews = feedbacks - references
    if abs(skews[0]) > 20e-12 or skews[1] <= 0 or skews[2] >= 0:
        raise MeasureError("feedback edges are not on time, late and early in turn")

    # zero skew: both pulses, ended by the reset
    window = (references[0] - 1e-9, references[0] + period / 2)
    up_on, up_off = pulse_width(time, data["v(up)"], threshold, *window)
    down_on, down_off = pulse_width(time, data["v(down)"], threshold, *window)
    later = max(references[0], feedbacks[0])

    # charge of each cycle
    current = data["i(vmeter)"]
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (current[1:] + current[:-1]))])

    def cycle_charge(edge):
        return float(np.interp(edge + period / 2, time, charge) - np.interp(edge - 2e-9, time, charge))

    charges = [cycle_charge(edge) for edge in references]
    up_current = (charges[1] - charges[0]) / skews[1]
    down_current = (charges[0] - charges[2]) / -skews[2]
    if up_current <= 0 or down_current <= 0:
        raise MeasureError("pulse charge does not follow the skew")

    # onset of the up current after the late cycle's reference edge
    plateau = mean_between(time, current, references[1] + ONSET_LIMIT, references[1] + ONSET_LIMIT + 0.3e-9)
    if plateau <= 0:
        raise MeasureError("no up current after the reference edge")
    onsets = crossings(time, current, 0.5 * plateau, "rise")
    onsets = onsets[(onsets > references[1]) & (onsets < references[1] + ONSET_LIMIT)]
    if not len(onsets):
        raise MeasureError("up current does not reach half its plateau within 0.9 ns")
    return {
        "pfd_onset_ns": (onsets[0] - references[1]) * 1e9,
        "pfd_reset_ns": (0.5 * (up_off + down_off) - later) * 1e9,
        "pump_on_ns": 0.5 * ((up_off - up_on) + (down_off - down_on)) * 1e9,
        "pump_on_share": 0.5 * ((up_off - up_on) + (down_off - down_on)) / period,
        "pump_pulse_up_ua": up_current * 1e6,
        "pump_pulse_down_ua": down_current * 1e6,
        "pump_zero_skew_charge_fc": charges[0] * 1e15,
    }


def gated_noise(frequency, psd, on_share, period, offsets, terms=50):
    """Cycle-average PSD at the offsets of a noise current that reaches the
    filter only during a pulse of on_share of each period.

    The gate's Fourier coefficients are c_k = d·sinc(k·d), so the average PSD
    is the sum over k of c_k²·S(|f − k/T|): d²·S(f) for noise slower than a
    cycle, and d·S for noise white far beyond 1/(d·T). S is log-log between
    its points and held at its last value above them; k runs to terms/d.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if frequency.shape != psd.shape or frequency.size < 2 or not (np.all(np.isfinite(frequency))
                                                                  and np.all(np.isfinite(psd))):
        raise MeasureError("noise spectrum is garbled")
    if np.any(psd <= 0) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("noise spectrum must be positive over rising frequencies")
    if not 0 < on_share < 1 or not period > 0:
        raise MeasureError(f"pulse share {on_share:g} of a {period:g} s period is not usable")
    if np.any(offsets < frequency[0]) or np.any(offsets > 0.5 / period):
        raise MeasureError("offsets must lie between the spectrum's first point and half the gate rate")
    count = int(np.ceil(terms / on_share))
    harmonics = np.arange(-count, count + 1)
    weight = (on_share * np.sinc(harmonics * on_share)) ** 2
    shifted = np.abs(offsets[:, None] - harmonics[None, :] / period)
    log_psd = np.interp(np.log(np.maximum(shifted, frequency[0])), np.log(frequency), np.log(psd))
    return np.exp(log_psd) @ weight


def clock_path(data, period=1 / 900e6):
    """Buffer delay osc to clk_div, and divider latency clk_div to feedback."""
    columns(data, ("time", "v(osc)", "v(clk_div)", "v(feedback)", "v(vdd)", "v(reset_b)"))
    time = data["time"]
    supply_half = 0.5 * float(np.mean(data["v(vdd)"]))
    osc_half = 0.5 * (float(np.max(data["v(osc)"])) + float(np.min(data["v(osc)"])))
    oscs = crossings(time, data["v(osc)"], osc_half, "rise")
    clocks = crossings(time, data["v(clk_div)"], supply_half, "rise")
    releases = crossings(time, data["v(reset_b)"], supply_half, "rise")
    feedbacks = crossings(time, data["v(feedback)"], supply_half, "rise")
    if not len(releases):
        raise MeasureError("reset is never released")
    feedbacks = feedbacks[feedbacks > releases[0]]
    if not len(feedbacks):
        raise MeasureError("no feedback edge after reset")
    delays = []
    for edge in oscs[oscs > 2 * period]:
        following = clocks[clocks > edge]
        if len(following):
            delays.append(following[0] - edge)
    if len(delays) < 4:
        raise MeasureError(f"{len(delays)} buffer edges, fewer than 4")
    delays = np.array(delays)
    if np.ptp(delays) > 0.1 * period:
        raise MeasureError("buffer delay varies by more than a tenth of a period")
    # A buffer delay over a period would be read one cycle short.
    if np.mean(delays) >= period:
        raise MeasureError("buffer delay is not below one period")
    latencies = []
    for edge in feedbacks:
        before = clocks[clocks < edge]
        if len(before):
            latencies.append(edge - before[-1])
    latency = float(np.mean(latencies))
    if latency > 0.8 * period:
        raise MeasureError(f"divider latency {latency * 1e12:.0f} ps is too close to a period to assign an edge")
    return {"buffer_delay_ns": float(np.mean(delays)) * 1e9, "divider_latency_ns": latency * 1e9}


def buffer_sensitivity(data):
    """Output buffer delay sensitivity to VDD, s/V, from the supply tone run."""
    return sideband.delay_sensitivity(data, node="v(clk_out)")


#------------------------------------------------------------------------------
# Ring's direct supply sensitivity
#------------------------------------------------------------------------------
SUPPLY_SKIP_S = 5e-9
SUPPLY_LEAST_STEP_V = 0.01
SUPPLY_LEAST_CYCLES = 8


def vreg_gain(band, vreg, control):
    """df/dVREG of a band at a control voltage, from the tuning deck's frequency and VREG at its levels."""
    vreg = np.asarray(vreg, dtype=float)
    if vreg.shape != band.vctrl_v.shape or np.any(np.diff(vreg) <= 0):
        raise MeasureError(f"band {band.number}: VREG does not rise over the tuning levels")
    curve = interpolate.PchipInterpolator(vreg, band.frequency_hz)
    at = float(np.interp(control, band.vctrl_v, vreg))
    return float(curve.derivative()(np.clip(at, vreg[0], vreg[-1])))


def supply_levels(time, supply):
    """Times where VDD crosses the middle of its two levels, and the level's middle and half step."""
    low, high = float(np.min(supply)), float(np.max(supply))
    if high - low < 2 * SUPPLY_LEAST_STEP_V:
        raise MeasureError(f"VDD steps by {1e3 * (high - low):.1f} mV, under {2e3 * SUPPLY_LEAST_STEP_V:g} mV")
    middle = 0.5 * (low + high)
    edges = np.sort(np.concatenate([crossings(time, supply, middle, "rise"), crossings(time, supply, middle, "fall")]))
    return edges, middle


def regression(basis, values):
    """Least-squares coefficients of the basis columns, each with its standard error."""
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    covariance = np.linalg.inv(basis.T @ basis) * np.sum(residual ** 2) / (len(values) - basis.shape[1])
    return [(float(value), float(np.sqrt(variance))) for value, variance in zip(coefficients, np.diag(covariance))]


def ring_supply_gain(data, vreg_hz_per_v, skip=SUPPLY_SKIP_S, least_cycles=SUPPLY_LEAST_CYCLES):
    """K_vdd, clk_out frequency per volt of VDD with the VREG path taken out, from a run whose VDD steps
    between two levels.

    Each clk_out cycle (rising edges at half the instantaneous VDD) gives a
    frequency, and its VDD and VREG averaged over the cycle. Cycles that start
    within skip of a VDD step, or that span one, are left out. The frequency
    less vreg_hz_per_v times VREG is fitted with a quadratic drift in time and
    a term in VDD, whose coefficient is K_vdd. As a check, the frequency is
    also fitted with terms in both VDD and VREG, which gives VREG's gain from
    the run itself where VREG's own settling sets it apart from VDD.
    """
    columns(data, ("time", "v(clk_out)", "v(vdd)", "v(vreg)"))
    if not np.isfinite(vreg_hz_per_v):
        raise MeasureError("VREG gain is not finite")
    time = data["time"]
    supply = data["v(vdd)"]
    steps, middle_v = supply_levels(time, supply)
    if len(steps) < 4:
        raise MeasureError(f"{len(steps)} VDD steps, fewer than 4")
    spacing = float(np.min(np.diff(steps)))
    edges = crossings(time, data["v(clk_out)"] - 0.5 * supply, 0.0, "rise")
    starts, stops = edges[:-1], edges[1:]
    last_step = np.searchsorted(steps, starts, side="right") - 1
    previous = np.where(last_step >= 0, steps[np.maximum(last_step, 0)], steps[0] - spacing)
    following = np.where(last_step + 1 < len(steps), steps[np.minimum(last_step + 1, len(steps) - 1)], np.inf)
    keep = (starts >= previous + skip) & (stops < following - skip / 2)
    levels = last_step[keep]
    counts = np.array([np.count_nonzero(levels == level) for level in range(-1, len(steps))])
    if np.any(counts < least_cycles):
        raise MeasureError(f"a VDD level keeps {int(np.min(counts))} whole cycles, fewer than {least_cycles}")
    starts, stops = starts[keep], stops[keep]
    frequency = 1 / (stops - starts)
    cycle_supply = np.array([mean_between(time, supply, a, b) for a, b in zip(starts, stops)])
    cycle_vreg = np.array([mean_between(time, data["v(vreg)"], a, b) for a, b in zip(starts, stops)])
    middle = 0.5 * (starts + stops)
    scaled = (middle - np.mean(middle)) / np.ptp(middle)
    drift = np.column_stack([np.ones_like(scaled), scaled, scaled ** 2])
    basis = np.column_stack([drift, cycle_supply - np.mean(cycle_supply)])
    fits = {name: regression(basis, values)[-1] for name, values in (
        ("direct", frequency - vreg_hz_per_v * cycle_vreg), ("frequency", frequency), ("vreg", cycle_vreg))}
    # a check only: VREG's gain fitted from the run itself, beside VDD's
    free = regression(np.column_stack([basis, cycle_vreg - np.mean(cycle_vreg)]), frequency)
    high = cycle_supply > middle_v
    step = float(np.mean(cycle_supply[high]) - np.mean(cycle_supply[~high]))
    return {"ring_supply_hz_per_v": fits["direct"][0],
            "ring_supply_free_hz_per_v": free[-2][0],
            "ring_supply_free_vreg_hz_per_v": free[-1][0],
            "ring_supply_error_hz_per_v": fits["direct"][1],
            "ring_supply_total_hz_per_v": fits["frequency"][0],
            "ring_supply_vreg_per_v": fits["vreg"][0],
            "ring_supply_step_v": step,
            "ring_supply_cycles": int(len(frequency))}


#------------------------------------------------------------------------------
# Wake and precharge
#------------------------------------------------------------------------------
def settling_time(time, value, start, tolerance, final=20e-9, smooth=4e-9):
    """Time from start until a smoothed waveform stays within tolerance of its final mean."""
    time = np.asarray(time, dtype=float)
    step = 0.1e-9
    uniform = np.arange(time[0], time[-1], step)
    if time[-1] - start < 2 * final:
        raise MeasureError("run too short to see the settled value")
    sampled = np.interp(uniform, time, np.asarray(value, dtype=float))
    width = max(1, int(round(smooth / step)))
    smoothed = np.convolve(sampled, np.ones(width) / width, mode="same")
    smoothed[: width // 2] = sampled[: width // 2]
    valid = uniform <= uniform[-1] - width * step / 2
    tail = valid & (uniform >= uniform[-1] - final - width * step / 2)
    settled = float(np.mean(smoothed[tail]))
    if np.ptp(smoothed[tail]) > tolerance / 2:
        raise MeasureError(f"still moving by {np.ptp(smoothed[tail]) * 1e3:.1f} mV at the end of the run")
    outside = np.nonzero(valid & (uniform >= start) & (np.abs(smoothed - settled) > tolerance))[0]
    if not len(outside):
        return 0.0, settled
    return float(uniform[outside[-1]] + step - start), settled
