#------------------------------------------------------------------------------
# standby.py  standby supply current of the macro by part
#------------------------------------------------------------------------------
"""Judges a standby bench folder. The analog part is the whole macro's supply
current (standby.sp) with the 1 kohm drivers of the logic inputs, averaged
while ref is still and then over whole reference cycles, each window checked
for settling. The still current is split by block (standby_parts.sp), and the
split must add up to the macro's own. The logic part is pll_control's supply
current on the stock flow's netlist after clock tree synthesis, in kit cells
(standby_logic.sp), from reset into standby: it is averaged over whole
reference cycles once the gated clock has stopped, with the state read as
standby and enable and reset_b low, and then with ref stopped.
"""
import os
import pathlib
import re
import sys

import numpy as np

from measure.waves import MeasureError, crossings, read_figures, read_wrdata, run

DATA = "standby.dat"
PARTS = "standby_parts.dat"
LOGIC = "standby_logic.dat"
NETLIST = "pll_control.spice"
STEPS = "standby_netlist.txt"
COLUMNS = ["i(vsupply)", "i(vlogic)", "v(ref)", "v(vdd)"]
BLOCKS = ["pfd", "charge_pump", "loop_filter", "vco", "output_buffer", "divider", "bias",
          "ladder_dac", "window_comparator"]
PART_COLUMNS = [f"i(v{block})" for block in BLOCKS] + ["i(vsupply)", "i(vlogic)", "ladder_string"]
GATED_CLOCK = "v(xlogic.gated_clock)"
STATE = [f"v(read_data{bit})" for bit in range(4, 8)]
HELD_LOW = ["v(enable)", "v(reset_b)", *STATE]
LOGIC_COLUMNS = ["i(vsupply)", "i(vref)", "v(ref_source)", "v(ref)", "v(vdd)", GATED_CLOCK, *HELD_LOW]
NETLIST_STEPS = ["flow", "verilog", "wires", "convert", "models"]

STILL_LEAST = 10e-9         # still window before ref starts
SKIPPED_CYCLES = 2          # first reference edges after the still window
LEAST_CYCLES = 4
SETTLED = (0.02, 2e-9)      # halves of a window agree within 2% and 2 nA
PARTS_AGREE = (0.01, 2e-9)  # block split against the macro's still current
LOGIC_SKIPPED = 1           # ref cycles after the gated clock's last edge
LOGIC_CYCLES = 4            # whole reference cycles in standby
LOGIC_STILL = 10e-9         # least still window after ref stops
STILL_SKIPPED = 5e-9        # after the last falling ref edge
LOW_LEVEL = 0.25            # of the supply, for outputs held low


def agree(first, second, tolerance):
    relative, absolute = tolerance
    return abs(first - second) <= relative * max(abs(first), abs(second)) + absolute


def window_mean(time, value, start, stop):
    """Time average from start to stop, trapezoidal over the simulator's steps."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def settled_mean(time, value, start, stop, what):
    """Average over a window whose two halves agree."""
    middle = (start + stop) / 2
    halves = (window_mean(time, value, start, middle), window_mean(time, value, middle, stop))
    if not agree(*halves, SETTLED):
        raise MeasureError(f"{what} not settled: {halves[0] * 1e6:.4g} uA in the first half of "
                           f"its window, {halves[1] * 1e6:.4g} uA in the second")
    return window_mean(time, value, start, stop)


def read_columns(path, columns):
    data = read_wrdata(path)
    missing = [name for name in ["time", *columns] if name not in data]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return data


def analog(folder):
    """Macro current, still and with ref running, and its split by block."""
    folder = pathlib.Path(folder)
    data = read_columns(folder / DATA, COLUMNS)
    time = data["time"]
    supply = float(np.mean(data["v(vdd)"]))
    if not 1.0 < supply < 2.5:
        raise MeasureError(f"{folder / DATA}: supply of {supply:g} V")

    # supply sources deliver negative current
    current = -(data["i(vsupply)"] + data["i(vlogic)"])
    edges = crossings(time, data["v(ref)"], supply / 2, "rise")
    if len(edges) == 0 or edges[0] < STILL_LEAST:
        raise MeasureError(f"ref starts before {STILL_LEAST:g} s, or never")
    still = settled_mean(time, current, edges[0] / 2, edges[0] - 1e-9, "still current")
    edges = edges[SKIPPED_CYCLES:]
    if len(edges) < LEAST_CYCLES + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} whole reference cycles after the first "
                           f"{SKIPPED_CYCLES}, fewer than {LEAST_CYCLES}")
    middle = edges[len(edges) // 2]
    halves = (window_mean(time, current, edges[0], middle), window_mean(time, current, middle, edges[-1]))
    if not agree(*halves, SETTLED):
        raise MeasureError(f"standby current not settled: {halves[0] * 1e6:.4g} uA in the first "
                           f"half of the ref cycles, {halves[1] * 1e6:.4g} uA in the second")
    running = window_mean(time, current, edges[0], edges[-1])
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])

    parts_data = read_columns(folder / PARTS, PART_COLUMNS)
    parts_time = parts_data["time"]
    parts = {name: settled_mean(parts_time, parts_data[name], parts_time[-1] / 2, parts_time[-1], name)
             for name in PART_COLUMNS}
    blocks = sum(parts[f"i(v{block})"] for block in BLOCKS)
    macro = -(parts["i(vsupply)"] + parts["i(vlogic)"])
    if not agree(blocks, -parts["i(vsupply)"], PARTS_AGREE):
        raise MeasureError(f"blocks add up to {blocks * 1e6:.4g} uA, the supply gives "
                           f"{-parts['i(vsupply)'] * 1e6:.4g} uA")
    if not agree(macro, still, PARTS_AGREE):
        raise MeasureError(f"block split gives {macro * 1e6:.4g} uA, the macro "
                           f"{still * 1e6:.4g} uA with ref still")
    ladder = parts["ladder_string"]
    if not 0 < ladder <= parts["i(vladder_dac)"] * (1 + PARTS_AGREE[0]):
        raise MeasureError(f"ladder string current {ladder:.4g} A outside the "
                           f"ladder's {parts['i(vladder_dac)']:.4g} A")

    figures = {
        "analog_ua": running * 1e6,
        "still_ua": still * 1e6,
        "switching_ua": (running - still) * 1e6,
        "logic_inputs_ua": -parts["i(vlogic)"] * 1e6,
        "ladder_string_ua": ladder * 1e6,
    }
    figures.update({f"{block}_ua": parts[f"i(v{block})"] * 1e6 for block in BLOCKS})
    return figures, supply, frequency



def logic(folder, supply):
    """pll_control's supply current in standby, ref running and then still."""
    path = pathlib.Path(folder) / LOGIC
    data = read_columns(path, LOGIC_COLUMNS)
    time = data["time"]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    logic_supply = float(np.mean(data["v(vdd)"]))
    if not agree(logic_supply, supply, (0.01, 0.0)):
        raise MeasureError(f"{path}: logic at {logic_supply:g} V, analog part at {supply:g} V")
    half = logic_supply / 2

    # The gate must have run in reset and stopped for good
    clock = crossings(time, data[GATED_CLOCK], half, "rise")
    if len(clock) == 0:
        raise MeasureError(f"{path}: the gated clock never ran")
    rises = crossings(time, data["v(ref)"], half, "rise")
    edges = rises[rises > clock[-1]][LOGIC_SKIPPED:]
    if len(edges) < LOGIC_CYCLES + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} whole reference cycles after the gated clock "
                           f"stopped and {LOGIC_SKIPPED} more, fewer than {LOGIC_CYCLES}")
    start, stop = edges[0], edges[-1]
    inside = (time >= start) & (time <= stop)
    for name in [GATED_CLOCK, *HELD_LOW]:
        if np.max(data[name][inside]) > LOW_LEVEL * logic_supply:
            raise MeasureError(f"{path}: {name} not low in standby")
    state_seen = max(np.max(data[name][time < start]) for name in STATE)
    if state_seen < logic_supply - LOW_LEVEL * logic_supply:
        raise MeasureError(f"{path}: the state code never left standby, so it proves nothing")

    # supply sources deliver negative current
    current = -data["i(vsupply)"]
    middle = edges[len(edges) // 2]
    halves = (window_mean(time, current, start, middle), window_mean(time, current, middle, stop))
    if not agree(*halves, SETTLED):
        raise MeasureError(f"logic current not settled: {halves[0] * 1e6:.4g} uA in the first half "
                           f"of its standby cycles, {halves[1] * 1e6:.4g} uA in the second")
    running = window_mean(time, current, start, stop)
    reference = window_mean(time, -data["i(vref)"] * data["v(ref_source)"], start, stop) / logic_supply

    falls = crossings(time, data["v(ref)"], half, "fall")
    if len(falls) == 0 or falls[-1] < stop or np.any(rises > falls[-1]):
        raise MeasureError(f"{path}: ref never stops")
    quiet = falls[-1] + STILL_SKIPPED
    if time[-1] - quiet < LOGIC_STILL:
        raise MeasureError(f"{path}: less than {LOGIC_STILL:g} s with ref still at the end")
    still = settled_mean(time, current, quiet, time[-1], "logic current with ref still")
    return {
        "logic_ua": running * 1e6,
        "logic_still_ua": still * 1e6,
        "logic_switching_ua": (running - still) * 1e6,
        "reference_input_ua": reference * 1e6,
        "logic_gate_stop_ns": clock[-1] * 1e9,
    }


def netlist(folder):
    """The netlist's size, from its banner, and the CPU of the steps that made it."""
    folder = pathlib.Path(folder)
    path = folder / NETLIST
    if not path.is_file():
        raise MeasureError(f"missing netlist {path}")
    banner = re.search(r"^\* (\d+) cells, (\d+) wire loads of ([0-9.]+) fF in all\.$",
                       path.read_text(), re.M)
    if not banner:
        raise MeasureError(f"{path}: no banner from tools/verilog_spice.py")
    steps = read_figures(folder / STEPS, [f"{step}_cpu_s" for step in NETLIST_STEPS])
    return {
        "logic_cells": int(banner.group(1)),
        "logic_wire_ff": float(banner.group(3)),
        "flow_cpu_s": steps["flow_cpu_s"],
        "netlist_cpu_s": sum(steps.values()),
    }


def figures(folder):
    """Every figure of a run folder."""
    parts, supply, frequency = analog(folder)
    logic_parts = logic(folder, supply)
    total = parts["analog_ua"] + logic_parts["logic_ua"]
    return {"current_ua": total, **parts, **logic_parts, **netlist(folder), "ref_mhz": frequency / 1e6}


def measure(folder):
    if os.environ.get("SIGNOFF_PROCESS", "tt") != "tt":
        raise MeasureError("the row is judged at tt only, so the bench runs there alone")
    return figures(folder)


def main(argv):
    return run(argv, "measure.standby", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
