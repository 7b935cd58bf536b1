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
RECORD = (25e-9, 45e-9)
SAMPLES = 4000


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


# Uniform resampling over whole reference cycles
def resample(time, value, start, stop):
    if time[0] > start or time[-1] < stop:
        raise waves.MeasureError(f"data spans {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    grid = np.linspace(start, stop, SAMPLES, endpoint=False)
    return grid, np.interp(grid, time, value)


# Complex amplitude of the reference fundamental, fitted with a linear drift
def fundamental(time, value, start, stop, reference=REFERENCE):
    cycles = (stop - start) * reference
    if cycles < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise waves.MeasureError(f"{cycles:g} reference cycles in the record, not a whole number")
    grid, sampled = resample(time, value, start, stop)
    angle = 2 * np.pi * reference * grid
    basis = np.column_stack([np.ones_like(grid), (grid - start) * reference, np.cos(angle), np.sin(angle)])
    (_, _, cosine, sine), *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return cosine - 1j * sine


# Net charge and the largest within-cycle excursion of the running charge
def charge(time, current, start, stop, reference=REFERENCE):
    running = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    grid, sampled = resample(time, running, start, stop)
    cycles = int(round((stop - start) * reference))
    excursions = []
    for part in np.array_split(np.arange(len(grid)), cycles):
        piece = sampled[part]
        piece = piece - np.linspace(piece[0], piece[-1], len(piece))
        excursions.append(piece.max() - piece.min())
    net = np.interp(stop, time, running) - np.interp(start, time, running)
    return net / cycles, max(excursions)


# Ripple phasor and charges of one pump run
def pump_run(data, record=RECORD):
    columns(data, ("v(vctrl)", "i(vmeter)"))
    phasor = fundamental(data["time"], data["v(vctrl)"], *record)
    net, excursion = charge(data["time"], data["i(vmeter)"], *record)
    return phasor, net, excursion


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
    logged = waves.read_figures(folder / "spur.log", [f"skew_n{ratio}" for ratio in RATIOS])
    result, spurs = {}, {}
    for ratio in RATIOS:
        phasor, net, excursion = pump_run(waves.read_wrdata(folder / f"spur_n{ratio}.dat"))
        ripple = abs(phasor)
        band, control, gain = gain_at(curves, supply, ratio * REFERENCE)
        spurs[ratio] = sideband_dbc(gain, ripple)
        result[f"spur_n{ratio}_dbc"] = spurs[ratio]
        result[f"ripple_n{ratio}_uv"] = ripple * 1e6
        result[f"charge_n{ratio}_fc"] = excursion * 1e15
        result[f"net_charge_n{ratio}_fc"] = net * 1e15
        result[f"offset_n{ratio}_ps"] = logged[f"skew_n{ratio}"] * 1e12
        result[f"kvco_n{ratio}_mhz_per_v"] = gain / 1e6
        result[f"band_n{ratio}"] = band
        result[f"vctrl_n{ratio}_v"] = control
    ratio, value = worst(spurs)
    result["spur_dbc"] = value
    result["worst_n"] = ratio
    result["charge_fc"] = max(result[f"charge_n{ratio}_fc"] for ratio in RATIOS)
    return result


def main(argv):
    return waves.run(argv, "measure.spur", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
