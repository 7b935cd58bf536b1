#------------------------------------------------------------------------------
# oscillator.py  band coverage and overlap at the window thresholds
#------------------------------------------------------------------------------
import pathlib
import sys

import numpy as np

from measure import waves

BANDS = range(8)
# window thresholds, and tap 9, at or below which pll_control accepts a band
TAPS = {"low": 5, "accept": 9, "high": 12}
CYCLES = 10
SETTLED = 0.01


# Frequency of the last CYCLES rising edges of clk_out
def settled_frequency(data, cycles=CYCLES, tolerance=SETTLED):
    for name in ("time", "v(clk_out)", "v(vdd)"):
        if name not in data:
            raise waves.MeasureError(f"no column {name}")
    threshold = 0.5 * float(np.mean(data["v(vdd)"]))
    edges = waves.crossings(data["time"], data["v(clk_out)"], threshold, "rise")
    if len(edges) < 2 * cycles + 1:
        raise waves.MeasureError(f"{len(edges)} rising edges, fewer than {2 * cycles + 1}")
    last = cycles / (edges[-1] - edges[-1 - cycles])
    before = cycles / (edges[-1 - cycles] - edges[-1 - 2 * cycles])
    drift = abs(last / before - 1)
    if drift > tolerance:
        raise waves.MeasureError(f"frequency still moving by {100 * drift:.2f}% over {cycles} cycles")
    return last, drift


# Figures from f[band][tap], band 0 slowest
def figures(frequency):
    for band in BANDS:
        for tap in TAPS:
            value = frequency[band][tap]
            if not np.isfinite(value) or value <= 0:
                raise waves.MeasureError(f"band {band} at tap {TAPS[tap]}: no frequency")
    result = {
        "low_mhz": frequency[0]["low"] / 1e6,
        "high_mhz": frequency[7]["high"] / 1e6,
    }
    overlaps = []
    for band in BANDS[1:]:
        overlap = (frequency[band - 1]["high"] / frequency[band]["low"] - 1) * 100
        overlaps.append(overlap)
        result[f"overlap_{band}_pct"] = overlap
    result["overlap_pct"] = min(overlaps)
    # the same within the taps that pll_control accepts, 5 to 9
    result["accept_high_mhz"] = frequency[7]["accept"] / 1e6
    accept = [(frequency[band - 1]["accept"] / frequency[band]["low"] - 1) * 100 for band in BANDS[1:]]
    result["accept_overlap_pct"] = min(accept)
    for band in BANDS[1:]:
        step = np.sqrt(frequency[band]["low"] * frequency[band]["high"]
                       / (frequency[band - 1]["low"] * frequency[band - 1]["high"]))
        result[f"ratio_{band}"] = float(step)
    for band in BANDS:
        for tap in TAPS:
            result[f"band{band}_{tap}_mhz"] = frequency[band][tap] / 1e6
    return result


def measure(folder):
    folder = pathlib.Path(folder)
    frequency = {}
    worst_drift = 0.0
    for band in BANDS:
        frequency[band] = {}
        for tap, number in TAPS.items():
            path = folder / f"oscillator_band{band}_tap{number}.dat"
            try:
                value, drift = settled_frequency(waves.read_wrdata(path))
            except waves.MeasureError as error:
                raise waves.MeasureError(f"{path.name}: {error}") from None
            frequency[band][tap] = value
            worst_drift = max(worst_drift, drift)
    result = figures(frequency)
    result["drift_pct"] = 100 * worst_drift
    return result


def main(argv):
    return waves.run(argv, "measure.oscillator", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
