#------------------------------------------------------------------------------
# pump.py  pump current's ratio against N
#------------------------------------------------------------------------------
"""Judges the pump bench from pump.log in a run folder.

The deck logs pump_up_nN and pump_down_nN in A for N = 10 to 18. The pump
current is ratio times a unit current, so I(N)/I(18) should be N/18 on
each side; ratio_error_pct is the largest gap, in percent of N/18, over N
and both sides.
"""
import pathlib
import sys

import numpy as np

from measure.waves import MeasureError, read_figures, run

LOG = "pump.log"
RATIOS = range(10, 19)
REFERENCE_RATIO = 18
SIDES = ("up", "down")


def currents(figures):
    """Positive currents per side and N from pump_SIDE_nN."""
    table = {side: {} for side in SIDES}
    for side in SIDES:
        for ratio in RATIOS:
            name = f"pump_{side}_n{ratio}"
            if name not in figures:
                raise MeasureError(f"no value for {name}")
            value = float(figures[name])
            if not np.isfinite(value) or value <= 0:
                raise MeasureError(f"{name} = {value:g} A, not a positive current")
            table[side][ratio] = value
    return table


def ratio_errors(table):
    """Gap of I(N)/I(18) from N/18, as a fraction, per side and N."""
    errors = {}
    for side in SIDES:
        reference = table[side][REFERENCE_RATIO]
        for ratio in RATIOS:
            errors[(side, ratio)] = table[side][ratio] / reference * REFERENCE_RATIO / ratio - 1
    return errors


def figures_of(table):
    errors = ratio_errors(table)
    side, ratio = max(errors, key=lambda key: abs(errors[key]))
    result = {}
    for ratio_shown in RATIOS:
        for side_shown in SIDES:
            result[f"pump_{side_shown}_n{ratio_shown}_ua"] = table[side_shown][ratio_shown] * 1e6
    result["ratio_error_pct"] = 100 * abs(errors[(side, ratio)])
    result["ratio_error_n"] = ratio
    result["ratio_error_up"] = int(side == "up")
    return result


def measure(folder):
    names = [f"pump_{side}_n{ratio}" for ratio in RATIOS for side in SIDES]
    return figures_of(currents(read_figures(pathlib.Path(folder) / LOG, names)))


def main(argv):
    return run(argv, "measure.pump", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
