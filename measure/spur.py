#------------------------------------------------------------------------------
# spur.py  reference spur from VCTRL ripple and ring gain
#------------------------------------------------------------------------------
import pathlib
import sys

import numpy as np

from measure import waves

REFERENCE = 50e6
RATIOS = range(10, 19)
BANDS = range(8)
BAND_TIME = 40e-9
BAND_SETTLE = 6e-9
BAND_MARGIN = 1e-9
LEAST_CYCLES = 10
WINDOW = (0.57, 0.71)
RECORD = (10e-9, 30e-9)
SAMPLES = 4000
END_SPAN = 1e-9

# balance of the recorded cycle, as the deck holds it
SHARE = 0.05
LEAST_CHARGE = 0.05e-15


# Narrowband FM: each sideband is half the peak phase deviation
def sideband_dbc(gain, ripple, reference=REFERENCE):
    if gain <= 0 or ripple <= 0:
        raise waves.MeasureError(f"gain {gain:g} Hz/V and ripple {ripple:g} V must be positive")
    return 20 * np.log10(gain * ripple / (2 * reference))


# Worst figure and its key
def worst(values):
    if not values:
        raise waves.MeasureError("no values to judge")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def columns(data, names):
    for name in ("time", *names):
        if name not in data:
            raise waves.MeasureError(f"no column {name}")


def whole_cycles(start, stop, reference=REFERENCE):
    cycles = (stop - start) * reference
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise waves.MeasureError(f"{cycles:g} reference cycles in the record, not a whole number")
    return int(round(cycles))


# Uniform resampling over whole reference cycles
def resample(time, value, start, stop):
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise waves.MeasureError(f"data spans {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    grid = np.linspace(start, stop, SAMPLES, endpoint=False)
    return grid, np.interp(grid, time, value)


# Complex amplitude of the reference fundamental over whole cycles, less the
# straight line between the record's ends. A line fitted by least squares
# takes part of the pump pulse's harmonics with it and reads several dB low;
# the line through the ends leaves any periodic ripple whole. Each end level
# is the mean over the nanosecond before it, about one ring period, so that
# the ring's kick on VCTRL does not tilt the line.
def fundamental(time, value, start, stop, reference=REFERENCE):
    whole_cycles(start, stop, reference)
    grid, sampled = resample(time, value, start, stop)
    if time[0] > start - END_SPAN:
        raise waves.MeasureError(f"data start at {time[0]:g} s, after {start - END_SPAN:g} s")
    first, last = (np.mean(np.interp(np.linspace(end - END_SPAN, end, 101), time, value)) for end in (start, stop))
    line = first + (last - first) * (grid - start) / (stop - start)
    return 2 * np.mean((sampled - line) * np.exp(-2j * np.pi * reference * grid))


# Net charge and the largest within-cycle excursion of the running charge
def charge(time, current, start, stop, reference=REFERENCE):
    cycles = whole_cycles(start, stop, reference)
    running = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    grid, sampled = resample(time, running, start, stop)
    excursions = []
    for part in np.array_split(np.arange(len(grid)), cycles):
        piece = sampled[part]
        piece = piece - np.linspace(piece[0], piece[-1], len(piece))
        excursions.append(piece.max() - piece.min())
    net = np.interp(stop, time, running) - np.interp(start, time, running)
    return net / cycles, max(excursions)


# Largest net charge a balanced cycle may keep
def balance_bound(uncompensated):
    return max(SHARE * abs(uncompensated), LEAST_CHARGE)


# Ripple phasor and charges of one pump run, with its balance checked. The
# uncompensated charge is the run's own less what the skew added through the
# pump current.
def pump_run(data, skew, current, record=RECORD):
    columns(data, ("v(vctrl)", "i(vmeter)"))
    if not current >= 0:
        raise waves.MeasureError(f"pump current {current:g} A is negative or not a number")
    phasor = fundamental(data["time"], data["v(vctrl)"], *record)
    net, excursion = charge(data["time"], data["i(vmeter)"], *record)
    uncompensated = net - current * skew
    bound = balance_bound(uncompensated)
    if abs(net) > bound:
        raise waves.MeasureError(f"net charge {net * 1e15:.4f} fC a cycle, beyond the {bound * 1e15:.4f} fC "
                                 f"of a balanced cycle ({uncompensated * 1e15:.4f} fC uncompensated)")
    return phasor, net, excursion, uncompensated


# Ring frequency against VCTRL, one quadratic a band
def band_curves(data):
    columns(data, ("v(osc)", "v(vctrl)", "v(vdd)"))
    supply = float(np.mean(data["v(vdd)"]))
    edges = waves.crossings(data["time"], data["v(osc)"], supply / 2, "rise")
    if len(edges) < 3:
        raise waves.MeasureError(f"{len(edges)} ring edges")
    middle = 0.5 * (edges[1:] + edges[:-1])
    frequency = 1 / np.diff(edges)
    control = np.interp(middle, data["time"], data["v(vctrl)"])
    curves = {}
    for band in BANDS:
        inside = (middle > band * BAND_TIME + BAND_SETTLE) & (middle < (band + 1) * BAND_TIME - BAND_MARGIN)
        # a band too slow to give a curve can't hold any f0 of the specification
        if inside.sum() >= LEAST_CYCLES:
            curves[band] = np.polyfit(control[inside], frequency[inside], 2)
    if not curves:
        raise waves.MeasureError("no band gave a frequency curve")
    return curves, supply


# Gain at f0 in the band that holds f0 nearest the middle of the window
def gain_at(curves, supply, target, window=WINDOW):
    low, high = (fraction * supply for fraction in window)
    choice = None
    for band, curve in curves.items():
        f_low, f_high = np.polyval(curve, low), np.polyval(curve, high)
        if not f_low < target < f_high:
            continue
        distance = abs(np.log(target / np.sqrt(f_low * f_high)))
        if choice is None or distance < choice[0]:
            choice = (distance, band)
    if choice is None:
        raise waves.MeasureError(f"no band reaches {target / 1e6:.0f} MHz inside the window")
    band = choice[1]
    roots = [root.real for root in np.roots(curves[band] - np.array([0, 0, target]))
             if abs(root.imag) < 1e-9 and low <= root.real <= high]
    if len(roots) != 1:
        raise waves.MeasureError(f"band {band}: {len(roots)} control voltages give {target / 1e6:.0f} MHz")
    gain = np.polyval(np.polyder(curves[band]), roots[0])
    if gain <= 0:
        raise waves.MeasureError(f"band {band}: gain {gain:g} Hz/V at {target / 1e6:.0f} MHz")
    return band, roots[0], gain


def figures(folder):
    folder = pathlib.Path(folder)
    curves, supply = band_curves(waves.read_wrdata(folder / "spur_gain.dat"))
    log = folder / "spur.log"
    if log.is_file():
        for line in log.read_text().splitlines():
            if line.startswith(("unbalanced_n", "skew_beyond_range_n")):
                raise waves.MeasureError(f"the deck gave up balancing: {line.strip()}")
    names = [f"{name}_n{ratio}" for ratio in RATIOS for name in ("skew", "current", "runs")]
    logged = waves.read_figures(log, names)
    result, spurs = {}, {}
    for ratio in RATIOS:
        data = waves.read_wrdata(folder / f"spur_n{ratio}.dat")
        skew, current = logged[f"skew_n{ratio}"], logged[f"current_n{ratio}"]
        try:
            phasor, net, excursion, uncompensated = pump_run(data, skew, current)
        except waves.MeasureError as error:
            raise waves.MeasureError(f"N = {ratio}: {error}") from None
        ripple = abs(phasor)
        band, control, gain = gain_at(curves, supply, ratio * REFERENCE)
        spurs[ratio] = sideband_dbc(gain, ripple)
        result[f"spur_n{ratio}_dbc"] = spurs[ratio]
        result[f"ripple_n{ratio}_uv"] = ripple * 1e6
        result[f"charge_n{ratio}_fc"] = excursion * 1e15
        result[f"net_charge_n{ratio}_fc"] = net * 1e15
        result[f"uncompensated_n{ratio}_fc"] = uncompensated * 1e15
        result[f"offset_n{ratio}_ps"] = skew * 1e12
        result[f"pump_current_n{ratio}_ua"] = current * 1e6
        result[f"runs_n{ratio}"] = logged[f"runs_n{ratio}"]
        result[f"kvco_n{ratio}_mhz_per_v"] = gain / 1e6
        result[f"band_n{ratio}"] = band
        result[f"vctrl_n{ratio}_v"] = control
    ratio, value = worst(spurs)
    result["spur_dbc"] = value
    result["worst_n"] = ratio
    result["charge_fc"] = max(result[f"charge_n{ratio}_fc"] for ratio in RATIOS)
    result["runs"] = sum(logged[f"runs_n{ratio}"] for ratio in RATIOS)
    return result


def main(argv):
    return waves.run(argv, "measure.spur", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
