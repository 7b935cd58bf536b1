#------------------------------------------------------------------------------
# divider_low.py  divider count, clk_div and clk_out at the lowest VREG
#------------------------------------------------------------------------------
"""Judges divider_low.dat: the buffer and divider with VCTRL precharged to the
lowest DAC tap. Every ring cycle after the divider's release must give one
clk_div rising edge and one clk_out rising edge, and every whole feedback
period must count RATIO clk_div edges. A clk_div that stops counts its missing
edges and gives too few feedback periods, which is a miscount. clk_out is
timed at half the supply, as the fabric's gates see it.
"""
import pathlib
import sys

import numpy as np

from measure.divider import counted_edges, period_counts, rising_edges, worst_count
from measure.waves import MeasureError, crossings, read_wrdata, run

DATA = "divider_low.dat"
RATIO = 10
COLUMNS = ["v(osc)", "v(clk_div)", "v(clk_out)", "v(feedback)", "v(reset_b)", "v(vreg)", "v(vctrl)", "v(vdd)"]


# Ring cycles after the release with no output rising edge inside
def missed_edges(time, osc, output_edges, reset_b):
    release = rising_edges(time, reset_b)
    if len(release) == 0:
        raise MeasureError("reset_b is never released")
    ring = rising_edges(time, osc)
    ring = ring[ring > release[-1]]
    if len(ring) < 2:
        raise MeasureError(f"{len(ring)} ring edges after the release")
    inside = np.searchsorted(output_edges, ring[1:]) - np.searchsorted(output_edges, ring[:-1])
    return int(np.count_nonzero(inside == 0))


# Share of each period above the threshold, from start on; an output with
# fewer than two rising edges reads its share of time above, 0 or 100 when stopped
def duty_pct(time, value, threshold, start):
    after = time >= start
    time, value = time[after], value[after]
    rises = crossings(time, value, threshold, "rise")
    if len(rises) < 2:
        return 100 * float(np.mean(value > threshold))
    falls = crossings(time, value, threshold, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if len(falls) != len(rises) - 1:
        raise MeasureError(f"{len(falls)} falling edges between {len(rises)} rising edges")
    return 100 * float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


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
    half_supply = 0.5 * float(np.mean(data["v(vdd)"]))
    clk_out_edges = crossings(time, data["v(clk_out)"], half_supply, "rise")
    if len(ring) < 2:
        raise MeasureError(f"{len(ring)} ring edges in the second half of the run")
    return {
        "miscounts": int(count != RATIO),
        "count": count,
        "missed_edges": missed_edges(time, data["v(osc)"], rising_edges(time, data["v(clk_div)"]),
                                     data["v(reset_b)"]),
        "clk_out_missed_edges": missed_edges(time, data["v(osc)"], clk_out_edges, data["v(reset_b)"]),
        "clk_out_duty_pct": duty_pct(time, data["v(clk_out)"], half_supply, time[-1] / 2),
        "feedback_periods": max(len(feedback) - 1, 0),
        "ring_mhz": (len(ring) - 1) / (ring[-1] - ring[0]) / 1e6,
        "vreg_v": float(np.mean(data["v(vreg)"][time > time[-1] / 2])),
        "vctrl_v": float(np.mean(data["v(vctrl)"][time > time[-1] / 2])),
    }


def main(argv):
    return run(argv, "measure.divider_low", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
