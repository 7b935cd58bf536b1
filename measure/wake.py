#------------------------------------------------------------------------------
# wake.py  relock time and lock state of the wake run
#------------------------------------------------------------------------------
"""Judges the wake run from wake.dat in a run folder.

The deck writes time and the waves named in COLUMNS. Every edge is taken at
half the supply. The relock time runs from the fall of standby to the rise of
locked. A run whose locked never rises gives lock_detected = 0 and the time
simulated after the release as relock_us, and must have run for at least
LEAST_RUN_S after it. The phase error of a reference cycle is the nearest
feedback rising edge less the reference rising edge, positive when the
feedback lags; phase_error_ps is the mean over the last LOCK_CYCLES cycles,
and the clk_out frequency is taken over the same span.
"""
import pathlib
import sys

import numpy as np

from measure.loop import phase_errors
from measure.waves import MeasureError, crossings, read_wrdata, run

DATA = "wake.dat"
LOCK_CYCLES = 16
LEAST_RUN_S = 5.2e-6
COLUMNS = {"ref": "v(ref)", "feedback": "v(xpll.feedback)", "clk_out": "v(clk_out)",
           "vctrl": "v(xpll.vctrl)", "vreg": "v(vreg)", "standby": "v(standby)",
           "enable": "v(enable)", "precharge": "v(precharge)", "reset_b": "v(reset_b)",
           "locked": "v(locked)", "vdd": "v(vdd)"}


def single_edge(time, wave, threshold, edge, name):
    """The one crossing of a control line, which must cross exactly once."""
    found = crossings(time, wave, threshold, edge)
    if len(found) != 1:
        raise MeasureError(f"{name} crosses half the supply {len(found)} times going {edge}, not once")
    return float(found[0])


def judge(data):
    missing = [column for column in COLUMNS.values() if column not in data]
    if "time" not in data or missing:
        raise MeasureError(f"{DATA} lacks {', '.join(missing or ['time'])}")
    if np.any(np.diff(data["time"]) < 0):
        raise MeasureError(f"{DATA}: time runs backwards")
    # ngspice repeats a time point at some breakpoints
    keep = np.append(np.diff(data["time"]) > 0, True)
    data = {name: values[keep] for name, values in data.items()}
    time = data["time"]
    wave = {name: data[column] for name, column in COLUMNS.items()}
    half_supply = float(np.mean(wave["vdd"])) / 2
    if half_supply <= 0:
        raise MeasureError(f"{DATA}: no supply")

    # wake sequence
    release = single_edge(time, wave["standby"], half_supply, "fall", "standby")
    enable = single_edge(time, wave["enable"], half_supply, "rise", "enable")
    precharge_start = single_edge(time, wave["precharge"], half_supply, "rise", "precharge")
    precharge_end = single_edge(time, wave["precharge"], half_supply, "fall", "precharge")
    divider_start = single_edge(time, wave["reset_b"], half_supply, "rise", "reset_b")
    if not release < enable < divider_start:
        raise MeasureError("enable and reset_b do not rise in turn after the standby release")
    if np.any(wave["locked"][time <= release] > half_supply):
        raise MeasureError("locked is high before the standby release")

    # lock detect
    rises = crossings(time, wave["locked"], half_supply, "rise")
    falls = crossings(time, wave["locked"], half_supply, "fall")
    lock_detected = len(rises) > 0
    if lock_detected:
        locked_at = float(rises[0])
        if len(falls):
            raise MeasureError(f"locked falls again at {falls[0] * 1e6:.4f} us")
        relock = locked_at - release
    else:
        if time[-1] - release < LEAST_RUN_S * (1 - 1e-6):
            raise MeasureError(f"no lock detect and the run stopped {(time[-1] - release) * 1e6:.3f} us "
                               f"after the release, short of {LEAST_RUN_S * 1e6:g} us")
        locked_at = time[-1]
        relock = time[-1] - release

    # phase error and frequency at the end of the run
    reference_edges = crossings(time, wave["ref"], half_supply, "rise")
    if len(reference_edges) < 2:
        raise MeasureError(f"{len(reference_edges)} reference edges")
    period = float(np.median(np.diff(reference_edges)))
    reference_edges = reference_edges[(reference_edges > divider_start)
                                      & (reference_edges <= time[-1] - period / 2)]
    if len(reference_edges) < LOCK_CYCLES:
        raise MeasureError(f"{len(reference_edges)} reference edges after the divider start, "
                           f"fewer than {LOCK_CYCLES}")
    feedback_edges = crossings(time, wave["feedback"], half_supply, "rise")
    errors = phase_errors(reference_edges, feedback_edges, period)
    final = errors[-LOCK_CYCLES:]
    span = (time >= reference_edges[-LOCK_CYCLES]) & (time <= reference_edges[-1])
    output_edges = crossings(time[span], wave["clk_out"][span], half_supply, "rise")
    if len(output_edges) < 2:
        raise MeasureError(f"{len(output_edges)} clk_out edges over the last {LOCK_CYCLES} reference cycles")
    held = reference_edges[reference_edges > locked_at]

    return {
        "relock_us": relock * 1e6,
        "lock_detected": int(lock_detected),
        "locked_cycles_after": len(held) if lock_detected else 0,
        "enable_us": (enable - release) * 1e6,
        "precharge_us": (precharge_end - precharge_start) * 1e6,
        "divider_start_us": (divider_start - release) * 1e6,
        "vctrl_precharge_v": float(np.interp(precharge_end, time, wave["vctrl"])),
        "vreg_divider_start_v": float(np.interp(divider_start, time, wave["vreg"])),
        "vctrl_end_v": float(np.mean(wave["vctrl"][span])),
        "phase_error_ps": float(np.mean(final)) * 1e12 if np.all(np.isfinite(final)) else period * 1e12,
        "frequency_mhz": (len(output_edges) - 1) / (output_edges[-1] - output_edges[0]) / 1e6,
        "run_after_release_us": (time[-1] - release) * 1e6,
    }


def measure(folder):
    return judge(read_wrdata(pathlib.Path(folder) / DATA))


def main(argv):
    return run(argv, "measure.wake", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
