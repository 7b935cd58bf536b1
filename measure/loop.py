#------------------------------------------------------------------------------
# loop.py  lock, phase error and power of the closed loop
#------------------------------------------------------------------------------
"""Judges the closed loop from loop.dat and loop.log in a run folder.

The deck writes time, v(ref), v(feedback), v(clk_out), v(xpll.vctrl),
v(vdd) and i(vsupply), and logs the band it chose (band, band_found), the
preset VCTRL (vctrl_preset_v) and the open-loop clk_out frequency there
(preset_frequency_mhz). The phase error of a reference cycle is the time of
the nearest feedback rising edge less that of the reference rising edge, both
at half the supply: positive when the feedback lags. The loop is locked when
the last LEAST_CYCLES or more reference cycles all stay within THRESHOLD_S and
clk_out runs at TARGET_HZ within FREQUENCY_TOLERANCE over the last WINDOW_S,
where the supply power is averaged too. THRESHOLD_S is a tenth of the 1 ns
start error and of the phase detector's 1 ns window flag, and 9% of a 900 MHz
cycle; the static offset of the pump and the phase detector's reset is
expected to be a few tens of ps. The lock time counts from the first
reference edge; phase_error_ps is the mean of the last LEAST_CYCLES errors,
and a cycle with no feedback edge within half a period counts as a period.
The initial errors (phase at the first reference edge, frequency of the
preset against TARGET_HZ), the times of the first reference edge and of the
end of the run (from the ring's start at t = 0), and every cycle's phase
error go to PHASES, for the comparison with the loop model.
"""
import pathlib
import sys

import numpy as np

from measure.waves import MeasureError, checked_run, crossings, read_figures, read_wrdata, run

DATA = "loop.dat"
LOG = "loop.log"
PHASES = "loop_phase.dat"
SETTINGS = ["band", "band_found", "vctrl_preset_v", "preset_frequency_mhz"]
TARGET_HZ = 900e6
FREQUENCY_TOLERANCE = 1e-3
THRESHOLD_S = 100e-12
LEAST_CYCLES = 16
WINDOW_S = 0.5e-6
COLUMNS = {"ref": "v(ref)", "feedback": "v(feedback)", "clk_out": "v(clk_out)",
           "vctrl": "v(xpll.vctrl)", "vdd": "v(vdd)", "current": "i(vsupply)"}


# Nearest feedback edge to each reference edge, NaN where none lies within half a period
def phase_errors(reference_edges, feedback_edges, period):
    errors = np.full(len(reference_edges), np.nan)
    if len(feedback_edges) == 0:
        return errors
    after = np.clip(np.searchsorted(feedback_edges, reference_edges), 1, len(feedback_edges) - 1)
    before = after - 1
    nearest = np.where(np.abs(feedback_edges[after] - reference_edges)
                       < np.abs(feedback_edges[before] - reference_edges), after, before)
    difference = feedback_edges[nearest] - reference_edges
    inside = np.abs(difference) < period / 2
    errors[inside] = difference[inside]
    return errors


# Reference edges, their phase errors and VCTRL there, from a checked loop.dat
def cycles(data):
    data, half_supply = checked_run(data, COLUMNS.values(), DATA, COLUMNS["vdd"])
    time = data["time"]

    reference_edges = crossings(time, data[COLUMNS["ref"]], half_supply, "rise")
    if len(reference_edges) < LEAST_CYCLES + 2:
        raise MeasureError(f"{len(reference_edges)} reference edges, fewer than {LEAST_CYCLES + 2}")
    period = float(np.median(np.diff(reference_edges)))
    # a reference edge needs half a period after it to find its feedback edge
    reference_edges = reference_edges[reference_edges <= time[-1] - period / 2]
    feedback_edges = crossings(time, data[COLUMNS["feedback"]], half_supply, "rise")
    return {
        "data": data,
        "half_supply": half_supply,
        "period": period,
        "reference_edges": reference_edges,
        "errors": phase_errors(reference_edges, feedback_edges, period),
        "vctrl": np.interp(reference_edges, time, data[COLUMNS["vctrl"]]),
    }


def judge(data):
    found = cycles(data)
    data, half_supply, period = found["data"], found["half_supply"], found["period"]
    reference_edges, errors = found["reference_edges"], found["errors"]
    time = data["time"]

    # last run of reference cycles inside the threshold
    inside = np.abs(errors) < THRESHOLD_S  # NaN compares false
    outside = np.nonzero(~inside)[0]
    first_locked = outside[-1] + 1 if len(outside) else 0
    locked_cycles = len(errors) - first_locked

    window = time >= time[-1] - WINDOW_S
    output_edges = crossings(time[window], data[COLUMNS["clk_out"]][window], half_supply, "rise")
    if len(output_edges) < 2:
        raise MeasureError(f"{len(output_edges)} clk_out edges in the last {WINDOW_S * 1e6:g} us")
    frequency = (len(output_edges) - 1) / (output_edges[-1] - output_edges[0])
    on_frequency = abs(frequency / TARGET_HZ - 1) <= FREQUENCY_TOLERANCE

    power = -np.trapezoid(data[COLUMNS["vdd"]][window] * data[COLUMNS["current"]][window],
                          time[window]) / (time[window][-1] - time[window][0])
    final = errors[-LEAST_CYCLES:]
    # time from the first reference edge, or the time simulated when not locked
    locked = locked_cycles >= LEAST_CYCLES and on_frequency
    start = reference_edges[first_locked] if locked else time[-1]
    return {
        "locked": int(locked),
        "lock_time_us": (start - reference_edges[0]) * 1e6,
        "locked_cycles": locked_cycles,
        "phase_error_ps": float(np.mean(final)) * 1e12 if np.all(np.isfinite(final)) else period * 1e12,
        "phase_error_initial_ps": errors[0] * 1e12 if np.isfinite(errors[0]) else period * 1e12,
        "frequency_mhz": frequency / 1e6,
        "power_mw": power * 1e3,
        "vctrl_v": float(np.mean(data[COLUMNS["vctrl"]][window])),
    }


# Initial errors and one line a reference cycle, for the comparison with the model
def write_phases(path, found, figures):
    lines = [f"# {name} = {figures[name]:.6g}" for name in
             ("phase_error_initial_ps", "frequency_error_initial_pct", "vctrl_preset_v", "vctrl_v")]
    lines.append(f"# reference_start_ns = {found['reference_edges'][0] * 1e9:.6f}")
    lines.append(f"# run_stop_ns = {found['data']['time'][-1] * 1e9:.6f}")
    lines.append("cycle reference_edge_s phase_error_s vctrl_v")
    for cycle, (edge, error, vctrl) in enumerate(zip(found["reference_edges"], found["errors"], found["vctrl"])):
        lines.append(f"{cycle} {edge:.6e} {error:.6e} {vctrl:.6f}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_phases(path):
    """Initial figures and the per-cycle table of a PHASES file: cycle, time
    from the first reference edge, phase error and VCTRL."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    lines = path.read_text().splitlines()
    notes = {}
    for line in lines:
        if line.startswith("# "):
            name, _, value = line[2:].partition(" = ")
            try:
                notes[name] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: unparsed line '{line}'") from None
    rows = [line for line in lines if line and not line.startswith("#")]
    if not rows or rows[0].split() != ["cycle", "reference_edge_s", "phase_error_s", "vctrl_v"]:
        raise MeasureError(f"{path}: no column names")
    try:
        table = np.array([[float(value) for value in row.split()] for row in rows[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row ({error})") from None
    if table.ndim != 2 or table.shape[1] != 4 or len(table) < 2:
        raise MeasureError(f"{path}: fewer than two rows of four columns")
    if np.any(table[:, 0] != np.arange(len(table))) or np.any(np.diff(table[:, 1]) <= 0):
        raise MeasureError(f"{path}: cycles are not in order")
    missing = [name for name in ("phase_error_initial_ps", "frequency_error_initial_pct", "reference_start_ns",
                                 "run_stop_ns") if name not in notes]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return {"notes": notes, "time_s": table[:, 1] - table[0, 1], "phase_error_s": table[:, 2],
            "vctrl_v": table[:, 3]}


def measure(folder):
    folder = pathlib.Path(folder)
    settings = read_figures(folder / LOG, SETTINGS)
    if settings["preset_frequency_mhz"] <= 0:
        raise MeasureError(f"{LOG}: no preset frequency")
    data = read_wrdata(folder / DATA)
    figures = {**settings, **judge(data)}
    figures["frequency_error_initial_pct"] = (settings["preset_frequency_mhz"] * 1e6 / TARGET_HZ - 1) * 100

    write_phases(folder / PHASES, cycles(data), figures)
    return figures


def main(argv):
    return run(argv, "measure.loop", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
