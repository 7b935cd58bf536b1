#------------------------------------------------------------------------------
# divider.py  ratio counts and supply currents of the divider bench
#------------------------------------------------------------------------------
import pathlib
import sys

import numpy as np

from measure.waves import MeasureError, crossings, read_wrdata, run

RATIOS = range(10, 19)
START_EDGES = 1
LEAST_PERIODS = 3
LEAST_SWING = 0.5
CURRENT_RATIO = 18


# Rising edges at mid swing, none for a signal that never switches
def rising_edges(time, value):
    low, high = np.min(value), np.max(value)
    if high - low < LEAST_SWING:
        return np.array([])
    return crossings(time, value, 0.5 * (low + high), "rise")


# Feedback edges after the reset release, less the start-up edges
def counted_edges(time, feedback, reset_b, start_edges=START_EDGES):
    release = rising_edges(time, reset_b)
    if len(release) == 0:
        raise MeasureError("reset_b is never released")
    edges = rising_edges(time, feedback)
    return edges[edges > release[-1]][start_edges:]


# Input rising edges within each feedback period
def period_counts(time, clock, feedback, reset_b):
    clock_edges = rising_edges(time, clock)
    feedback_edges = counted_edges(time, feedback, reset_b)
    return [int(np.count_nonzero((clock_edges > first) & (clock_edges <= second)))
            for first, second in zip(feedback_edges, feedback_edges[1:])]


# The count furthest from the ratio (the lower one on a tie), 0 with too few periods
def worst_count(ratio, counts, least_periods=LEAST_PERIODS):
    if len(counts) < least_periods:
        return 0
    return max(counts, key=lambda count: (abs(count - ratio), -count))


# Mean supply current in mA over the counted feedback periods
def supply_ma(time, current, feedback, reset_b):
    edges = counted_edges(time, feedback, reset_b)
    if len(edges) < 2:
        raise MeasureError("no whole feedback period to average the supply current over")
    window = (time >= edges[0]) & (time <= edges[-1])
    return -1e3 * np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])


def column(data, name, path):
    if name not in data:
        raise MeasureError(f"{path}: no column {name}")
    return data[name]


def measure(folder):
    folder = pathlib.Path(folder)
    figures = {"miscounts": 0}
    for ratio in RATIOS:
        path = folder / f"divider_{ratio}.dat"
        data = read_wrdata(path)
        time = column(data, "time", path)
        clock = column(data, "v(clk_div)", path)
        feedback = column(data, "v(feedback)", path)
        reset_b = column(data, "v(reset_b)", path)
        count = worst_count(ratio, period_counts(time, clock, feedback, reset_b))
        figures[f"count_{ratio}"] = count
        figures["miscounts"] += count != ratio
        if ratio == CURRENT_RATIO:
            figures["buffer_ma"] = supply_ma(time, column(data, "i(vbuffer)", path), feedback, reset_b)
            figures["buffer_vreg_ma"] = supply_ma(time, column(data, "i(vregulated)", path), feedback, reset_b)
            figures["divider_ma"] = supply_ma(time, column(data, "i(vdivider)", path), feedback, reset_b)
    return figures


def main(argv):
    return run(argv, "measure.divider", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
