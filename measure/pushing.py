#------------------------------------------------------------------------------
# pushing.py  vco supply pushing through paths other than VREG
#------------------------------------------------------------------------------
"""Judges the pushing bench from pushing.dat and pushing.log in a run folder.

The step copy's supply is low, high, then low again; the reference copy
stays low with VCTRL higher. In each window the clk_out frequency is taken
over whole cycles and VREG is averaged over the same span. The ring's gain
from VREG, from the reference copy against the step copy's low windows,
takes the VREG path out of the step's frequency change, and what remains
is the direct path, stated at the 900 MHz carrier of the sideband row.
"""
import pathlib
import sys

import numpy as np

from measure import waves

DATA = "pushing.dat"
LOG = "pushing.log"
COPIES = ("step", "reference")
CARRIER = 900e6
# the sideband row's tone
TONE = 20e6
TONE_VOLTS = 0.025
# both copies settle within 10 ns of the ring's start
SETTLE = 15e-9
# windows end half a supply edge before its midpoint and start a guard after
HALF_EDGE = 0.5e-9
GUARD = 1e-9
LEAST_CYCLES = 6
LEAST_CONTROL_STEP = 0.005
# the band nearest 900 MHz lies within a band step of it
CARRIER_TOLERANCE = 0.15


def supply_steps(time, supply):
    """Midpoints of the step copy's one rising and one falling supply edge."""
    middle = (np.max(supply) + np.min(supply)) / 2
    rises = waves.crossings(time, supply, middle, "rise")
    falls = waves.crossings(time, supply, middle, "fall")
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise waves.MeasureError(f"step copy's supply has {len(rises)} rising and {len(falls)} "
                                 "falling edges, not one up and then one down")
    return rises[0], falls[0]


def span_mean(time, value, start, stop):
    """Time average of a column from start to stop, linearly interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points) / (stop - start))


def window_figures(data, copy, start, stop):
    """clk_out frequency over whole cycles inside a window, and VREG over the same span."""
    time = data["time"]
    supply = data[f"v(vdd_{copy})"]
    edges = waves.crossings(time, data[f"v(x{copy}.clk_out)"] - supply / 2, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < LEAST_CYCLES + 1:
        raise waves.MeasureError(f"{len(edges)} clk_out edges of the {copy} copy from "
                                 f"{start * 1e9:.2f} to {stop * 1e9:.2f} ns, fewer than {LEAST_CYCLES + 1}")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    return (frequency,
            span_mean(time, data[f"v(x{copy}.vreg)"], edges[0], edges[-1]),
            span_mean(time, supply, edges[0], edges[-1]))


def figures_of(data, log_figures):
    if log_figures["band_clamped"] != 0:
        raise waves.MeasureError(f"band {log_figures['band_wanted']:g} wanted for 900 MHz, "
                                 f"band {log_figures['band']:g} used")
    columns = [f"v({prefix}{copy}{suffix})" for copy in COPIES
               for prefix, suffix in (("x", ".clk_out"), ("x", ".vreg"), ("vdd_", ""))]
    data, _ = waves.checked_run(data, columns, DATA, "v(vdd_step)")
    rise, fall = supply_steps(data["time"], data["v(vdd_step)"])
    windows = {"before": (SETTLE, rise - HALF_EDGE),
               "high": (rise + HALF_EDGE + GUARD, fall - HALF_EDGE),
               "after": (fall + HALF_EDGE + GUARD, data["time"][-1])}
    step = {name: window_figures(data, "step", *span) for name, span in windows.items()}
    reference = [window_figures(data, "reference", *windows[name]) for name in ("before", "after")]

    # the low level's two windows, about the high one, take out a linear creep
    low = [(step["before"][index] + step["after"][index]) / 2 for index in range(3)]
    high = step["high"]
    supply_step = high[2] - low[2]
    if supply_step <= 0:
        raise waves.MeasureError(f"the step copy's supply is {supply_step * 1e3:.2f} mV higher in "
                                 "the high window than in the low ones")
    reference_low = [(reference[0][index] + reference[1][index]) / 2 for index in range(3)]
    control_step = reference_low[1] - low[1]
    if control_step < LEAST_CONTROL_STEP:
        raise waves.MeasureError(f"reference copy's VREG {control_step * 1e3:.2f} mV above the step "
                                 f"copy's, less than {LEAST_CONTROL_STEP * 1e3:g} mV")
    vreg_gain = (reference_low[0] - low[0]) / control_step
    if vreg_gain <= 0:
        raise waves.MeasureError(f"clk_out falls as VREG rises ({vreg_gain / 1e6:.1f} MHz/V)")

    mean = (low[0] + high[0]) / 2
    if abs(mean / CARRIER - 1) > CARRIER_TOLERANCE:
        raise waves.MeasureError(f"clk_out at {mean / 1e6:.1f} MHz, more than "
                                 f"{100 * CARRIER_TOLERANCE:g}% from 900 MHz")
    scale = CARRIER / mean
    total = (high[0] - low[0]) / supply_step
    through_vreg = vreg_gain * (high[1] - low[1]) / supply_step
    direct = (total - through_vreg) * scale
    sideband = 20 * np.log10(max(abs(direct) * TONE_VOLTS / (2 * TONE), 1e-12))
    return {
        "band": log_figures["band"],
        "clk_out_mhz": mean / 1e6,
        "supply_step_mv": supply_step * 1e3,
        "vreg_step_mv": (high[1] - low[1]) * 1e3,
        "vreg_gain_mhz_per_v": vreg_gain * scale / 1e6,
        "total_mhz_per_v": total * scale / 1e6,
        "vreg_path_mhz_per_v": through_vreg * scale / 1e6,
        "direct_mhz_per_v": direct / 1e6,
        "direct_sideband_dbc": sideband,
    }


def measure(folder):
    folder = pathlib.Path(folder)
    log_figures = waves.read_figures(folder / LOG, ["band", "band_wanted", "band_clamped"])
    return figures_of(waves.read_wrdata(folder / DATA), log_figures)


def main(argv):
    return waves.run(argv, "measure.pushing", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
