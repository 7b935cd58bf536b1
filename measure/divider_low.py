#------------------------------------------------------------------------------
# divider_low.py  divider count and clk_div edges at the lowest VREG
#------------------------------------------------------------------------------
"""Judges divider_low.dat: the buffer and divider with VCTRL precharged to the
lowest DAC tap. Every ring cycle after the divider's release must give one
clk_div rising edge, and every whole feedback period must count RATIO clk_div
edges. A clk_div that stops counts its missing edges and gives too few
feedback periods, which is a miscount.
"""
import pathlib
import sys

import numpy as np

from measure.divider import counted_edges, period_counts, rising_edges, worst_count
from measure.waves import MeasureError, read_wrdata, run

DATA = "divider_low.dat"
RATIO = 10
COLUMNS = ["v(osc)", "v(clk_div)", "v(feedback)", "v(reset_b)", "v(vreg)", "v(vctrl)", "v(vdd)"]


# Ring cycles after the release with no clk_div rising edge inside
def missed_edges(time, osc, clk_div, reset_b):
    release = rising_edges(time, reset_b)
    if len(release) == 0:
        raise MeasureError("reset_b is never released")
    ring = rising_edges(time, osc)
    ring = ring[ring > release[-1]]
    if len(ring) < 2:
        raise MeasureError(f"{len(ring)} ring edges after the release")
    divider = rising_edges(time, clk_div)
    inside = np.searchsorted(divider, ring[1:]) - np.searchsorted(divider, ring[:-1])
    return int(np.count_nonzero(inside == 0))


def measure(folder):
    path = pathlib.Path(folder) / DATA
    data = read_wrdata(path)
    missing = [name for name in ["time", *COLUMNS] if name not in data]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    time = data["time"]
    count = worst_count(RATIO, period_counts(time, data["v(clk_div)"], data["v(feedback)"], data["v(reset_b)"]))
    feedback = counted_edges(time, data["v(feedback)"], data["v(reset_b)"])
    ring = rising_edges(time, data["v(osc)"])
    ring = ring[ring > time[-1] / 2]
    if len(ring) < 2:
        raise MeasureError(f"{len(ring)} ring edges in the second half of the run")
    return {
        "miscounts": int(count != RATIO),
        "count": count,
        "missed_edges": missed_edges(time, data["v(osc)"], data["v(clk_div)"], data["v(reset_b)"]),
        "feedback_periods": max(len(feedback) - 1, 0),
        "ring_mhz": (len(ring) - 1) / (ring[-1] - ring[0]) / 1e6,
        "vreg_v": float(np.mean(data["v(vreg)"][time > time[-1] / 2])),
        "vctrl_v": float(np.mean(data["v(vctrl)"][time > time[-1] / 2])),
    }


def main(argv):
    return run(argv, "measure.divider_low", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
