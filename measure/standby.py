#------------------------------------------------------------------------------
# standby.py  standby supply current of the macro by part
#------------------------------------------------------------------------------
"""Judges a standby bench folder. The analog part is the whole macro's supply
current (standby.sp) with the 1 kohm drivers of the logic inputs, averaged
while ref is still and then over whole reference cycles, each window checked
for settling. The still current is split by block (standby_parts.sp), and the
split must add up to the macro's own. The logic part is an estimate from the
kit's Liberty for the cells that yosys maps pll_control to
(benches/standby_logic.tcl): their leakage, and the reference clock, which
keeps running in standby, switching every flip-flop's clock pin.
"""
import os
import pathlib
import subprocess
import sys

import numpy as np

from measure.liberty import Library, cell_counts, logic_currents
from measure.waves import MeasureError, crossings, read_wrdata, run

DATA = "standby.dat"
PARTS = "standby_parts.dat"
CELLS = "logic_cells.json"
COLUMNS = ["i(vsupply)", "i(vlogic)", "v(ref)", "v(vdd)"]
BLOCKS = ["pfd", "charge_pump", "loop_filter", "vco", "output_buffer", "divider", "bias",
          "ladder_dac", "window_comparator"]
PART_COLUMNS = [f"i(v{block})" for block in BLOCKS] + ["i(vsupply)", "i(vlogic)", "ladder_string"]
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
TOP = "pll_control"

STILL_LEAST = 10e-9         # still window before ref starts
SKIPPED_CYCLES = 2          # first reference edges after the still window
LEAST_CYCLES = 8
SETTLED = (0.02, 2e-9)      # halves of a window agree within 2% and 2 nA
PARTS_AGREE = (0.01, 2e-9)  # block split against the macro's still current
CLOCK_TRANSITION = 0.15e-9  # clock slew at the flip-flops, typical of a tree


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


def logic(folder, liberty, supply, frequency):
    """Liberty estimate of pll_control's standby current."""
    counts = cell_counts(pathlib.Path(folder) / CELLS, TOP)
    library = Library(liberty, counts)
    if not agree(library.voltage, supply, (0.01, 0.0)):
        raise MeasureError(f"Liberty characterised at {library.voltage} V, bench run at {supply} V")
    currents = logic_currents(counts, library, frequency, CLOCK_TRANSITION)
    return {
        "logic_leakage_ua": currents["leakage"] * 1e6,
        "logic_clock_ua": currents["clock"] * 1e6,
        "logic_flops": currents["flops"],
        "logic_cells": currents["cells"],
    }


def figures(folder, liberty, prepare=None):
    """Every figure of a run folder; prepare, if given, writes the cell counts
    once the analog part has been read."""
    parts, supply, frequency = analog(folder)
    if prepare:
        prepare()
    logic_parts = logic(folder, liberty, supply, frequency)
    total = parts["analog_ua"] + logic_parts["logic_leakage_ua"] + logic_parts["logic_clock_ua"]
    return {"current_ua": total, **parts, **logic_parts, "ref_mhz": frequency / 1e6}


def synthesise(folder, root, liberty):
    """Maps pll_control to the kit's cells; yosys's abc needs a short TMPDIR."""
    script = pathlib.Path(root) / "benches" / "standby_logic.tcl"
    environment = dict(os.environ, ROOT=str(root), LIBERTY=str(liberty), TMPDIR="/tmp")
    (pathlib.Path(folder) / CELLS).unlink(missing_ok=True)
    try:
        result = subprocess.run(["yosys", "-q", "-l", "logic_cells.log", "-c", str(script)],
                                cwd=folder, env=environment, capture_output=True, text=True,
                                timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"yosys did not run: {error}") from None
    if result.returncode != 0:
        raise MeasureError(f"yosys failed, see {pathlib.Path(folder) / 'logic_cells.log'}")


def measure(folder):
    if os.environ.get("SIGNOFF_PROCESS", "tt") != "tt":
        raise MeasureError("the logic estimate uses the typical Liberty, so the bench runs at tt only")
    if not os.environ.get("PDK_ROOT"):
        raise MeasureError("PDK_ROOT is not set")
    liberty = pathlib.Path(os.environ["PDK_ROOT"]) / LIBERTY
    root = pathlib.Path(__file__).resolve().parent.parent
    return figures(folder, liberty, lambda: synthesise(folder, root, liberty))


def main(argv):
    return run(argv, "measure.standby", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
