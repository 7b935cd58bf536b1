#------------------------------------------------------------------------------
# datasheet_tables.py  datasheet tables from one sign-off run
#------------------------------------------------------------------------------
"""python3 tools/datasheet_tables.py --run build/signoff --commit abc1234
       [--out doc/datasheet_tables.rst] [--config signoff/NAME.toml ...]
       [--pending signoff/pending] [--root .]

Reads each configuration's spec/values.csv, spec/table.md and report.json
under RUN/NAME, the cells and printed figures of each bench run there, and
the configurations themselves for the rows' limits and conditions. Writes
the characteristics tables of the datasheet as reStructuredText, in named
segments that doc/datasheet.rst includes one by one. Any missing file,
column, row or figure, and any value that does not read as a number, ends
the run with exit status 1 and leaves the output untouched.
"""
import argparse
import csv
import itertools
import json
import math
import pathlib
import re
import sys
import tomllib

NOT_MEASURED = "not measured in this run"
NOT_JUDGED = "not judged"
NOT_RUN = "not run"

# benches whose judged figures come from the phase-domain model
MODEL_BENCHES = {"model"}
# figures that compare the model with a transistor run
COMPARED_FIGURES = {"loop.model_error_pct"}
# figures of a run split as the specification allows, by what made them
SPLIT_FIGURES = {
    "wake.relock_us": "settling run, oscillator and divider behavioural, fitted to the {circuit}; "
                      "pll_control in d_cosim",
    "standby.current_ua": "{circuit}, other cells schematic; pll_control the stock flow's netlist after clock "
                          "tree synthesis, in ngspice",
    "standby.logic_ua": "pll_control the stock flow's netlist after clock tree synthesis, in ngspice",
}
# benches with no circuit in their run folder
NON_CIRCUIT_SOURCES = {"logic": "RTL", "reset": "RTL", "flow": "RTL through the stock flow"}
# rows shown apart from their bench's other rows
ROW_SEGMENTS = {"power": "power", "jitter": "jitter"}

UNITS = {"us": "µs", "uA": "µA", "deg": "°", "um2": "µm²", "ohm": "Ω"}
# units of a report's own figures, by the end of their names
FIGURE_UNITS = {"_um2": "µm²", "_fF": "fF", "_um": "µm"}


class DatasheetError(RuntimeError):
    """A run output or configuration that can't be read into the tables."""


#------------------------------------------------------------------------------
# Printed figures beside the rows
#------------------------------------------------------------------------------
# (segment, bench, figure, description, unit, kind: None as the bench, "model" or "estimate")
FIGURES = [
    ("loop", "loop", "band", "band in use", "", None),
    ("loop", "loop", "lock_vctrl_v", "VCTRL in lock", "V", None),
    ("loop", "loop", "lock_gain_mhz_per_v", "ring gain K_vco at the lock voltage", "MHz/V", None),
    ("loop", "loop", "frequency_mhz", "clk_out frequency in lock", "MHz", None),
    ("loop", "loop", "lock_time_us",
     "lock time from the first reference edge, phase error within 100 ps", "µs", None),
    ("loop", "loop", "phase_error_ps", "static phase error, mean of the last 16 cycles", "ps", None),
    ("loop", "loop", "regulator_pole_mhz", "VCTRL to VREG pole at the lock voltage", "MHz", None),
    ("loop", "loop", "loop_delay_ns", "loop delay from a ring edge to the pump current", "ns", None),
    ("loop", "loop", "settling_transistors_us", "settling of the 1 ns phase step to 100 ps", "µs", None),
    ("loop", "loop", "settling_model_us", "the same settling predicted by the model", "µs", "model"),
    ("loop", "loop", "overshoot_transistors_ps", "overshoot of the phase step", "ps", None),
    ("loop", "loop", "overshoot_model_ps", "the same overshoot predicted by the model", "ps", "model"),
    ("power", "loop", "power_mw", "supply power of the locked loop at 900 MHz", "mW", None),
    ("relock", "model", "relock_n", "N of the slowest relock", "", "model"),
    ("relock", "model", "relock_wake_us", "wake and precharge within the relock", "µs", "model"),
    ("relock", "model", "relock_settle_us", "settling and lock detect within the relock", "µs", "model"),
    ("relock", "model", "relock_supply_step_us",
     "relock with a code captured at 1.89 V reloaded at 1.71 V", "µs", "model"),
    ("relock", "model", "relock_supply_step_error_mv", "precharge error of that supply step", "mV", "model"),
    ("jitter", "model", "jitter_band", "band of the estimate, the worst at 900 MHz", "", "estimate"),
    ("jitter", "model", "jitter_ring_ps", "ring", "ps", "estimate"),
    ("jitter", "model", "jitter_filter_resistor_ps", "filter resistor and its switches", "ps", "estimate"),
    ("jitter", "model", "jitter_regulator_ps", "regulator", "ps", "estimate"),
    ("jitter", "model", "jitter_pump_ps", "charge pump", "ps", "estimate"),
    ("jitter", "model", "jitter_reference_path_ps", "reference path, 100 fs an edge assumed", "ps", "estimate"),
    ("jitter", "model", "jitter_ps", "total, 10 kHz to 25 MHz", "ps", "estimate"),
    ("sideband", "sideband", "band", "band of the sideband bench", "", None),
    ("sideband", "sideband", "f0_mhz", "clk_out frequency of the sideband bench", "MHz", None),
    ("sideband", "sideband", "buffer_ps_per_v", "output buffer delay sensitivity to VDD", "ps/V", None),
    ("sideband", "model", "sideband_model_dbc", "sideband of the 50 mVpp, 20 MHz tone", "dBc", "model"),
    ("sideband", "model", "sideband_worst_model_dbc", "sideband of the worst 50 mVpp tone, 1 to 100 MHz",
     "dBc", "model"),
    ("sideband", "model", "sideband_worst_tone_mhz", "frequency of that worst tone", "MHz", "model"),
    ("regulator", "regulator", "psr_20mhz_db_tap5", "VDD to VREG at 20 MHz, tap 5 (.ac)", "dB", None),
    ("regulator", "regulator", "psr_20mhz_db_tap12", "VDD to VREG at 20 MHz, tap 12 (.ac)", "dB", None),
    ("regulator", "regulator", "frozen_running_gap_db",
     "gap between the frozen ring's .ac and the running ring's tone at 20 MHz, worse tap", "dB", None),
    ("regulator", "regulator", "vctrl_pole_mhz", "VCTRL to VREG pole, lower tap", "MHz", None),
    ("regulator", "regulator", "vctrl_phase_deg_2p5mhz", "its phase lag at 2.5 MHz", "°", None),
    ("regulator", "regulator", "replica_weight_tap5", "replica weight k, tap 5", "", None),
    ("regulator", "regulator", "replica_weight_tap12", "replica weight k, tap 12", "", None),
    ("regulator", "regulator", "decap_pf_tap5", "decoupling capacitance on VREG, tap 5", "pF", None),
    ("regulator", "regulator", "decap_overdrive_v_tap5", "its gate overdrive, tap 5", "V", None),
]

BANDS = range(8)
BAND_TAPS = (("low", "tap 5"), ("accept", "tap 9"), ("high", "tap 12"))
RATIOS = range(10, 19)


#------------------------------------------------------------------------------
# Configuration
#------------------------------------------------------------------------------
class Row:
    """One [[spec]] row of a configuration."""

    def __init__(self, table, configuration):
        try:
            self.name = table["name"]
            self.figure = table["figure"]
        except KeyError as error:
            raise DatasheetError(f"{configuration}: a [[spec]] row lacks {error}") from None
        if "." not in self.figure:
            raise DatasheetError(f"{configuration}: row {self.name} has figure {self.figure}, not BENCH.NAME")
        self.configuration = configuration
        self.bench = self.figure.split(".", 1)[0]
        self.minimum = table.get("min")
        self.maximum = table.get("max")
        self.unit = table.get("unit", "")
        self.about = table.get("about", self.name)
        self.stretch = bool(table.get("stretch", False))
        self.corners = table.get("corners")
        self.at = table.get("at")
        self.samples = table.get("samples")

    def conditions(self):
        """Every combination of the row's `at` settings, as sorted (key, value) tuples."""
        if not self.at:
            return [()]
        keys = sorted(self.at)
        choices = [self.at[key] if isinstance(self.at[key], list) else [self.at[key]] for key in keys]
        return [tuple(zip(keys, (setting(value) for value in combination)))
                for combination in itertools.product(*choices)]


class Configuration:
    """A sign-off configuration with its included files merged."""

    def __init__(self, path, root):
        data = read_toml(pathlib.Path(path), pathlib.Path(root), set())
        self.path = pathlib.Path(path)
        self.name = data.get("name", self.path.stem)
        self.corners = data.get("corner", [])
        if not self.corners:
            raise DatasheetError(f"{path}: no [[corner]]")
        self.rows = [Row(table, self.name) for table in data.get("spec", [])]
        if not self.rows:
            raise DatasheetError(f"{path}: no [[spec]] row")
        self.benches = {bench["name"]: bench for bench in data.get("bench", [])}
        self.faults = data.get("fault", [])

    def corner_names(self):
        return [corner["name"] for corner in self.corners]

    def typical(self):
        """The corner of typical process, where mismatch samples run."""
        for corner in self.corners:
            if corner.get("process", corner["name"]) == "tt":
                return corner["name"]
        raise DatasheetError(f"{self.path}: no corner of typical process")


def read_toml(path, root, seen):
    """A TOML file with its includes merged in front, lists of tables joined."""
    if path in seen:
        raise DatasheetError(f"{path} includes itself")
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"missing configuration {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    includes = data.pop("include", [])
    merged = {}
    for include in [includes] if isinstance(includes, str) else includes:
        merge(merged, read_toml(root / include, root, seen))
    merge(merged, data)
    return merged


def merge(into, data):
    for key, value in data.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        else:
            into[key] = value


def configurations_of(root):
    """Every configuration in signoff/, limits files left out."""
    paths = sorted(path for path in (root / "signoff").glob("*.toml")
                   if not path.name.endswith(".limits.toml"))
    if not paths:
        raise DatasheetError(f"no configuration in {root / 'signoff'}")
    return paths


#------------------------------------------------------------------------------
# Run outputs
#------------------------------------------------------------------------------
def parse_number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def setting(value):
    """An `at` setting as a number where it reads as one (1.71), else as written (1p)."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        return str(value)
    return number if math.isfinite(number) else str(value)


def parse_where(text, corners, source):
    """(corner, conditions, sample) of a values.csv 'where' such as 'tt temp=-40 vdd=1.71'."""
    words = text.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"{source}: unknown corner in '{text}'")
    conditions, sample, rest = [], None, words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
        elif re.fullmatch(r"[A-Za-z_]\w*=\S+", word):
            key, value = word.split("=", 1)
            conditions.append((key, setting(value)))
        else:
            raise DatasheetError(f"{source}: unparsed '{text}'")
    return words[0], tuple(sorted(conditions)), sample


def read_values(path, corners):
    """[(row, corner, conditions, sample, value, unit)] of a run's values.csv."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or [])
            if missing:
                raise DatasheetError(f"{path}: no column {', '.join(sorted(missing))}")
            values = []
            for number, line in enumerate(reader, start=2):
                source = f"{path} line {number}"
                if None in line.values() or None in line:
                    raise DatasheetError(f"{source}: wrong number of fields")
                corner, conditions, sample = parse_where(line["where"], corners, source)
                values.append((line["row"], corner, conditions, sample,
                               parse_number(line["value"], source), line["unit"]))
    except FileNotFoundError:
        raise DatasheetError(f"missing {path}") from None
    return values


def read_table(path):
    """Rows of a run's table.md as dicts of its columns."""
    try:
        lines = [line.strip() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise DatasheetError(f"missing {path}") from None
    if len(lines) < 2 or not lines[0].startswith("|"):
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    missing = {"Row", "Limit", "Where", "Status"} - set(header)
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(sorted(missing))}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: '{line}' does not have {len(header)} columns")
        rows.append(dict(zip(header, cells)))
    return rows


def read_report(path):
    try:
        report = json.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"missing {path}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path}: no verdict or checks")
    if "spec" not in report["checks"] or "items" not in report["checks"]["spec"]:
        raise DatasheetError(f"{path}: no spec items")
    return report


def read_figures(path, names):
    """{name: value} of the 'name = number' lines of a bench log, for the names asked."""
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise DatasheetError(f"missing {path}") from None
    found = {}
    for name, value in re.findall(r"^([A-Za-z_]\w*) = (\S+)\s*$", text, re.M):
        if name in names:
            if name in found:
                raise DatasheetError(f"{path}: {name} printed twice")
            found[name] = parse_number(value, f"{path}: {name}")
    return found


def bench_runs(run, bench, corners):
    """{corner: folder} of a bench's plain-corner runs in a configuration's run."""
    runs = {}
    for corner in corners:
        folder = run / "spec" / bench / corner
        if folder.is_dir():
            runs[corner] = folder
    return runs


def bench_log(folder):
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return folder / name
    raise DatasheetError(f"{folder}: no command.log or run.log")


def bench_source(run, bench):
    """What a bench simulated, from the cells of its runs: 'extracted CELL', 'schematic', or None if not run."""
    folders = sorted(path for path in (run / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        return None
    sources = set()
    for folder in folders:
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise DatasheetError(f"missing {cells}")
        extracted, schematic = [], []
        for name, tool in re.findall(r"^\* (\w+)(?:, extracted by (\w+))?[ \t]*$", cells.read_text(), re.M):
            (extracted if tool else schematic).append(name)
        if extracted:
            sources.add("extracted " + ", ".join(extracted))
        elif schematic:
            sources.add("schematic")
        elif bench in NON_CIRCUIT_SOURCES:
            sources.add(NON_CIRCUIT_SOURCES[bench])
        else:
            raise DatasheetError(f"{cells}: no cell, and bench {bench} is not one without a circuit")
    if len(sources) != 1:
        raise DatasheetError(f"bench {bench} simulated {' and '.join(sorted(sources))} in different runs")
    return sources.pop()


def figure_source(bench, figure, circuit):
    if circuit is None:
        return NOT_RUN
    if bench in MODEL_BENCHES:
        return "model"
    if f"{bench}.{figure}" in COMPARED_FIGURES:
        return f"model against {circuit}"
    if f"{bench}.{figure}" in SPLIT_FIGURES:
        return SPLIT_FIGURES[f"{bench}.{figure}"].format(circuit=circuit)
    return circuit


#------------------------------------------------------------------------------
# Rows and their status
#------------------------------------------------------------------------------
def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{plain(row.minimum)} to {plain(row.maximum)}"
    if row.maximum is not None:
        return f"≤ {plain(row.maximum)}"
    if row.minimum is not None:
        return f"≥ {plain(row.minimum)}"
    raise DatasheetError(f"row {row.name} has no limit")


def table_limits(text, source):
    """(min, max) of a table.md limit such as 'at least 40, at most 60'."""
    minimum = re.search(r"at least (\S+?)(?:,|$)", text)
    maximum = re.search(r"at most (\S+?)(?:,|$)", text)
    if not minimum and not maximum:
        raise DatasheetError(f"{source}: unparsed limit '{text}'")
    return (parse_number(minimum.group(1), source) if minimum else None,
            parse_number(maximum.group(1), source) if maximum else None)


def worst(values, minimum, maximum):
    """The value with the least margin to the row's limits."""
    if not values:
        raise DatasheetError("no value to pick a worst from")
    if minimum is not None and maximum is not None:
        return min(values, key=lambda value: min(value - minimum, maximum - value))
    if maximum is not None:
        return max(values)
    if minimum is not None:
        return min(values)
    raise DatasheetError("a worst needs a limit")


def pair_table(rows, table, path):
    """{row name: table.md row}, paired by the row's words in the configuration's order."""
    unused = list(table)
    paired = {}
    for row in rows:
        match = next((entry for entry in unused if entry["Row"] == row.about), None)
        if match is None:
            raise DatasheetError(f"{path}: no row for {row.name} ('{row.about}')")
        unused.remove(match)
        limits = table_limits(match["Limit"], f"{path}, row {row.name}")
        if limits != (row.minimum, row.maximum):
            raise DatasheetError(f"{path}: limit of {row.name} is '{match['Limit']}', "
                                 f"the configuration's {limit_text(row)}")
        paired[row.name] = match
    if unused:
        raise DatasheetError(f"{path}: rows not in the configuration: "
                             + "; ".join(entry["Row"] for entry in unused))
    return paired


def row_status(row, entry, items):
    """met, missed or open, from table.md's status and the report's pending rows."""
    text = entry["Status"]
    if text.startswith("met"):
        status = "met"
    elif text.startswith("missed"):
        status = "missed"
    elif text.startswith("not measured"):
        status = NOT_MEASURED
    else:
        raise DatasheetError(f"unparsed status '{text}' of row {row.name}")
    item = items.get(row.name, {})
    if status != "met" and item.get("pending"):
        status = "open"
    elif status == "missed" and entry.get("Where"):
        status = f"missed, worst at {entry['Where']}"
    if row.stretch or "(stretch)" in text:
        status = f"stretch goal, {status}"
    return status


def conditions_text(row, conditions, bench, typical):
    parts = []
    for key, value in conditions:
        if key == "vdd":
            parts.append(f"VDD {plain(value)} V")
        elif key == "temp":
            parts.append(f"{plain(value)} °C")
        else:
            parts.append(f"{key} {plain(value)}")
    if bench.get("no_corners"):
        parts.append("no transistor corner")
    elif row.corners:
        parts.append("at " + ", ".join(row.corners) + " only")
    if row.samples:
        parts.append(f"worst of {row.samples} fixed-seed mismatch samples at {typical}")
    return ", ".join(parts) if parts else "every corner"


def row_lines(row, values, corners, unit, typical):
    """[(conditions, {corner: cell})] of one row, a line for each `at` combination."""
    judged = row.corners or ([typical] if row.samples else corners)
    expected = row.conditions()
    for name, where, held, *_ in values:
        if name == row.name and (held not in expected or where not in corners):
            raise DatasheetError(f"row {row.name} has a value at {where} {held}, outside its conditions")
    lines = []
    for conditions in expected:
        cells = {}
        for corner in corners:
            found = [value for name, where, held, sample, value, _ in values
                     if name == row.name and where == corner and held == conditions]
            if corner not in judged:
                if found:
                    raise DatasheetError(f"row {row.name} has a value at {corner}, outside its corners")
                cells[corner] = NOT_JUDGED
            elif not found:
                cells[corner] = NOT_MEASURED
            elif row.samples:
                text = number(worst(found, row.minimum, row.maximum), unit)
                if len(found) != row.samples:
                    text += f" ({len(found)} of {row.samples} samples)"
                cells[corner] = text
            elif len(found) > 1:
                raise DatasheetError(f"row {row.name} has {len(found)} values at {corner}")
            else:
                cells[corner] = number(found[0], unit)
        lines.append((conditions, cells))
    return lines


#------------------------------------------------------------------------------
# Text
#------------------------------------------------------------------------------
def number(value, unit=""):
    """A measured figure in the documents' style, with a true minus sign."""
    if unit == "" and float(value).is_integer() and abs(value) < 1e6:
        text = str(int(value))
    elif unit == "V":
        text = f"{value:.3f}"
    elif abs(value) >= 100:
        text = f"{value:.1f}"
    elif abs(value) >= 1:
        text = f"{value:.2f}"
    elif abs(value) >= 0.01 or value == 0:
        text = f"{value:.3f}"
    else:
        text = f"{value:.2e}"
    return text.replace("-", "−")


def plain(value):
    """A limit or setting as written in the configuration."""
    text = f"{value:g}" if isinstance(value, (int, float)) else str(value)
    return text.replace("-", "−")


def sentence(text):
    """Words of a row or figure as a cell, first word capitalised unless it is a name."""
    text = text.replace("+-", "±")
    first = text.split(" ", 1)[0].rstrip(",;:.")
    return text[:1].upper() + text[1:] if first.isalpha() and first.islower() else text


def unit_text(unit):
    return UNITS.get(unit, unit)


def escape(text):
    """Plain text safe in a list-table cell."""
    text = re.sub(r"([\\*`|_])", r"\\\1", str(text))
    return text if text else "\\ "


def list_table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for line in [header] + lines:
        if len(line) != len(header):
            raise DatasheetError("a table line does not match its header")
        for index, cell in enumerate(line):
            out.append(("   * - " if index == 0 else "     - ") + cell)
    return out + [""]


def segment(name, body):
    return [f".. begin {name}.", ""] + body + [f".. end {name}.", ""]


def literal(name):
    return f"``{name}``"


#------------------------------------------------------------------------------
# Segments
#------------------------------------------------------------------------------
def row_segments(configuration, run, corners, commit):
    """Segments of the specification rows, one a bench (or a row set apart)."""
    values = read_values(run / "spec" / "values.csv", corners)
    table = read_table(run / "spec" / "table.md")
    report = read_report(run / "report.json")
    items = {item["name"]: item for item in report["checks"]["spec"]["items"] if "name" in item}
    paired = pair_table(configuration.rows, table, run / "spec" / "table.md")

    known = {row.name for row in configuration.rows}
    strays = sorted({value[0] for value in values} - known)
    if strays:
        raise DatasheetError(f"{run / 'spec' / 'values.csv'}: rows not in the configuration: {', '.join(strays)}")

    sources = {}
    groups = {}
    for row in configuration.rows:
        if row.bench not in sources:
            sources[row.bench] = bench_source(run, row.bench)
        has_values = any(value[0] == row.name for value in values)
        if has_values and sources[row.bench] is None:
            raise DatasheetError(f"row {row.name} has values but bench {row.bench} has no run folder")
        units = {value[5] for value in values if value[0] == row.name}
        if len(units) > 1:
            raise DatasheetError(f"row {row.name} has units {', '.join(sorted(units))}")
        unit = unit_text(units.pop() if units else row.unit)
        name = ROW_SEGMENTS.get(row.name, row.bench)
        source = figure_source(row.bench, row.figure.split(".", 1)[1], sources[row.bench])
        status = row_status(row, paired[row.name], items)
        bench = configuration.benches.get(row.bench, {})
        typical = configuration.typical()
        for conditions, cells in row_lines(row, values, corners, unit, typical):
            label = f"{escape(sentence(row.about))} ({literal(row.name)})"
            groups.setdefault(name, []).append(
                [label, escape(conditions_text(row, conditions, bench, typical))]
                + [escape(cells[corner]) for corner in corners]
                + [escape(unit) if unit else "none", escape(limit_text(row)),
                   escape(source), escape(status)])

    segments = []
    header = ["Row", "Conditions"] + corners + ["Unit", "Limit", "Source", "Status"]
    widths = [30, 14] + [9] * len(corners) + [6, 8, 11, 14]
    for name, lines in groups.items():
        benches = sorted({row.bench for row in configuration.rows if ROW_SEGMENTS.get(row.name, row.bench) == name})
        intro = (f"The rows of bench{'es' if len(benches) > 1 else ''} "
                 f"{', '.join(literal(bench) for bench in benches)} in configuration "
                 f"{literal(configuration.name)}, from CI's sign-off run of commit {commit}, are given below.")
        segments += segment(f"{configuration.name}.{name}", [intro, ""] + list_table(header, lines, widths))
    return segments, report


def figure_segments(run, corners, commit):
    """Segments of printed figures beside the rows, and the band and loop tables."""
    wanted = {}
    for _, bench, figure, *_ in FIGURES:
        wanted.setdefault(bench, set()).add(figure)
    for band in BANDS:
        for tap, _ in BAND_TAPS:
            wanted.setdefault("oscillator", set()).add(f"band{band}_{tap}_mhz")
    for ratio in RATIOS:
        wanted.setdefault("model", set()).update(
            {f"bandwidth_n{ratio}_min_mhz", f"bandwidth_n{ratio}_max_mhz", f"phase_margin_n{ratio}_deg"})

    printed, sources = {}, {}
    for bench, names in wanted.items():
        sources[bench] = bench_source(run, bench)
        runs = bench_runs(run, bench, corners)
        printed[bench] = {corner: read_figures(bench_log(folder), names) for corner, folder in runs.items()}
        if runs:
            never = sorted(name for name in names if not any(name in found for found in printed[bench].values()))
            if never:
                raise DatasheetError(f"bench {bench} printed none of {', '.join(never)} in any run")

    def cell(bench, figure, corner, unit=""):
        found = printed[bench].get(corner, {})
        return number(found[figure], unit) if figure in found else NOT_MEASURED

    groups = {}
    for name, bench, figure, description, unit, kind in FIGURES:
        source = figure_source(bench, figure, sources[bench])
        if kind and sources[bench] is not None:
            source = "model estimate" if kind == "estimate" else "model"
        groups.setdefault(name, []).append(
            [escape(sentence(description)), f"{literal(bench)}, {literal(figure)}"]
            + [escape(cell(bench, figure, corner, unit)) for corner in corners]
            + [escape(unit) if unit else "none", escape(source)])
    segments = []
    header = ["Figure", "Bench, name"] + corners + ["Unit", "Source"]
    widths = [34, 22] + [9] * len(corners) + [7, 12]
    for name, lines in groups.items():
        intro = (f"The figures below were printed by the benches named in CI's sign-off run of commit "
                 f"{commit}. They are not judged by a row.")
        segments += segment(f"figures.{name}", [intro, ""] + list_table(header, lines, widths))

    band_lines = []
    for band in BANDS:
        line = [str(band)]
        for corner in corners:
            line.append(escape(" / ".join(cell("oscillator", f"band{band}_{tap}_mhz", corner, "MHz")
                                          for tap, _ in BAND_TAPS)))
        band_lines.append(line)
    intro = (f"The clk_out frequency of each band with VCTRL at "
             f"{', '.join(words for _, words in BAND_TAPS)} of the ladder is given below in MHz "
             f"(bench {literal('oscillator')}, {sources['oscillator'] or NOT_RUN}, CI's sign-off run of "
             f"commit {commit}).")
    segments += segment("bands", [intro, ""] + list_table(
        ["Band"] + corners, band_lines, [10] + [30] * len(corners)))

    ratio_lines = []
    for ratio in RATIOS:
        line = [str(ratio)]
        for corner in corners:
            low = cell("model", f"bandwidth_n{ratio}_min_mhz", corner, "MHz")
            high = cell("model", f"bandwidth_n{ratio}_max_mhz", corner, "MHz")
            margin = cell("model", f"phase_margin_n{ratio}_deg", corner, "°")
            line.append(escape(NOT_MEASURED if NOT_MEASURED in (low, high, margin)
                               else f"{low} to {high} MHz, {margin}°"))
        ratio_lines.append(line)
    intro = (f"The least to largest bandwidth and the least phase margin at each N, over every band that "
             f"holds N times 50 MHz inside the window and each pump side, are given below (model, bench "
             f"{literal('model')}, CI's sign-off run of commit {commit}).")
    segments += segment("loop_by_ratio", [intro, ""] + list_table(
        ["N"] + corners, ratio_lines, [10] + [30] * len(corners)))
    return segments


def passives_of(corner):
    passives = corner.get("res", "typical")
    if corner.get("cap", passives) != passives:
        passives = f"R {corner.get('res', 'typical')}, C {corner.get('cap', 'typical')}"
    return passives


def crossings(configurations):
    """{(corner, vdd, temp): row names} of the rows whose `at` moves a corner's supply or temperature."""
    found = {}
    for configuration in configurations:
        by_name = {corner["name"]: corner for corner in configuration.corners}
        for row in configuration.rows:
            if not row.at:
                continue
            unknown = set(row.at) - {"vdd", "temp"}
            if unknown:
                raise DatasheetError(f"row {row.name} moves {', '.join(sorted(unknown))}, not supply or temperature")
            for name in row.corners or configuration.corner_names():
                if name not in by_name:
                    raise DatasheetError(f"row {row.name} names corner {name}, which is not given")
                corner = by_name[name]
                settings = {"vdd": corner["vdd"], "temp": corner["temp"]}
                for conditions in row.conditions():
                    moved = {**settings, **dict(conditions)}
                    if moved == settings:
                        continue
                    key = (name, float(moved["vdd"]), float(moved["temp"]))
                    found.setdefault(key, [])
                    if row.name not in found[key]:
                        found[key].append(row.name)
    return found


def corner_segment(configurations):
    first = configurations[0]
    for other in configurations[1:]:
        if other.corners != first.corners:
            raise DatasheetError(f"configurations {first.name} and {other.name} differ in their corners")
    lines = []
    for corner in first.corners:
        lines.append([literal(corner["name"]), escape(corner.get("process", corner["name"])),
                      escape(f"{corner['vdd']:.2f}"), escape(plain(corner["temp"])),
                      escape(passives_of(corner))])
    intro = ("The corners at which every row is judged are given below. Resistors and capacitors "
             "follow the kit's corners of the same name.")
    body = [intro, ""] + list_table(
        ["Corner", "Process", "VDD (V)", "Temperature (°C)", "Resistors and capacitors"],
        lines, [14, 12, 12, 16, 24])
    by_name = {corner["name"]: corner for corner in first.corners}
    moved = crossings(configurations)
    if moved:
        lines = []
        for (name, vdd, temp), rows in sorted(moved.items(), key=lambda item: (item[0][0], item[0][2], item[0][1])):
            corner = by_name[name]
            lines.append([literal(name), escape(corner.get("process", name)), escape(f"{vdd:.2f}"),
                          escape(plain(temp)), escape(passives_of(corner)),
                          ", ".join(literal(row) for row in rows)])
        body += ["", "The rows named below are also judged at crossings of a corner's process and passives "
                 "with another supply or temperature of the specification's ranges.", ""] + list_table(
            ["Corner", "Process", "VDD (V)", "Temperature (°C)", "Resistors and capacitors", "Rows"],
            lines, [12, 10, 10, 14, 18, 36])
    return segment("corners", body)


def failed_items(report):
    """(failed, pending) item names of every check of a report."""
    failed, pending = [], []
    for group, check in report["checks"].items():
        for item in check.get("items", []):
            if item.get("status") == "fail":
                (pending if item.get("pending") else failed).append(f"{group}:{item.get('name', '?')}")
    return failed, pending


def run_segment(reports, commit):
    lines = []
    for name, report in reports.items():
        failed, pending = failed_items(report)
        lines.append([literal(name), escape(report["verdict"]),
                      escape(", ".join(failed) or "none"), escape(", ".join(pending) or "none")])
    body = [f"These tables are generated by ``tools/datasheet_tables.py`` (``make datasheet``) from the "
            f"outputs of CI's sign-off run of commit {commit} and are not to be edited by hand. The "
            f"verdict of each configuration in that run is given below, with the items that failed "
            f"and those on the open list.", ""]
    for name, report in reports.items():
        if report.get("not_run"):
            body += [f"Checks of {literal(name)} not run: {escape(', '.join(map(str, report['not_run'])))}.", ""]
    return segment("run", body + list_table(
        ["Configuration", "Verdict", "Failed, not on the open list", "Failed or not measured, on the open list"],
        lines, [16, 10, 30, 44]))


def layout_segment(reports, commit):
    lines = []
    for name, report in reports.items():
        for group in ("drc", "lvs", "pex"):
            check = report["checks"].get(group)
            if not check or check.get("status") == "n/a":
                continue
            for item in check.get("items", []):
                text = re.sub(r"\s+in\s+\S*/\S*", "", item.get("text", ""))
                lines.append([literal(name), escape(group), escape(item.get("name", "")),
                              escape(item.get("status", "")), escape(text)])
        for figure, value in report.get("figures", {}).items():
            if not figure.startswith("spec.") and isinstance(value, (int, float)):
                unit = next((words for suffix, words in FIGURE_UNITS.items() if figure.endswith(suffix)), "")
                lines.append([literal(name), "figure", literal(figure), "printed",
                              escape(f"{number(value, unit)} {unit}".strip())])
    if not lines:
        return segment("layout", [f"No configuration of CI's sign-off run of commit {commit} checks a layout.", ""])
    intro = (f"The layout checks of each drawn cell and their figures, from CI's sign-off run of commit "
             f"{commit}, are given below.")
    return segment("layout", [intro, ""] + list_table(
        ["Configuration", "Check", "Cell or figure", "Status", "Result"], lines, [14, 8, 18, 8, 52]))


def fault_segment(configurations, reports, commit):
    lines = []
    for configuration in configurations:
        report = reports[configuration.name]
        items = {item.get("name"): item for item in report["checks"].get("faults", {}).get("items", [])}
        for fault in configuration.faults:
            item = items.get(fault["name"])
            if item is None:
                outcome = NOT_MEASURED
            elif item.get("status") == "pass":
                outcome = "caught: " + re.sub(r"^caught by ", "", item.get("text", "")).split("; ")[0]
            elif item.get("pending"):
                outcome = "not caught, a listed miss on the open list"
            else:
                outcome = "not caught"
            lines.append([literal(fault["name"]), literal(configuration.name),
                          escape(fault.get("fails", "")), escape(outcome)])
    if not lines:
        return segment("faults", ["No configuration plants a fault.", ""])
    intro = (f"Each planted fault is a patch that sign-off applies to a copy of the project. Their "
             f"outcome in CI's sign-off run of commit {commit} is given below.")
    return segment("faults", [intro, ""] + list_table(
        ["Fault", "Configuration", "Row it must fail", "Outcome"], lines, [24, 14, 20, 42]))


def pending_segment(path):
    try:
        text = pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"missing {path}") from None
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: '{line}' has no reason")
        lines.append([literal(parts[0]), escape(parts[1].strip())])
    if not lines:
        body = ["The open list is empty.", ""]
    else:
        body = ["The open list of the project, as it stood when these tables were generated, is given "
                "below. Each reason names the run behind its figures.", ""]
        body += list_table(["Key", "Reason"], lines, [28, 72])
    return segment("pending", body)


#------------------------------------------------------------------------------
# Whole file
#------------------------------------------------------------------------------
def generate(run, commit, config_paths, pending, root):
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise DatasheetError(f"commit '{commit}' is not 7 to 40 hex digits")
    run = pathlib.Path(run)
    configurations = [Configuration(path, root) for path in config_paths]
    corners = configurations[0].corner_names()

    body, reports = [], {}
    for configuration in configurations:
        folder = run / configuration.name
        if not folder.is_dir():
            raise DatasheetError(f"missing {folder}")
        segments, reports[configuration.name] = row_segments(
            configuration, folder, configuration.corner_names(), commit)
        body += segments
    body = (run_segment(reports, commit) + corner_segment(configurations) + body
            + figure_segments(run / configurations[0].name, corners, commit)
            + layout_segment(reports, commit) + fault_segment(configurations, reports, commit)
            + pending_segment(pending))

    title = "didfabricpll datasheet tables"
    head = [".. " + "-" * 76,
            ".. datasheet_tables.rst  generated tables of the datasheet",
            ".. " + "-" * 76,
            f".. Generated by tools/datasheet_tables.py from the sign-off run of commit {commit}.",
            ".. Not to be edited by hand: run make datasheet RUN=... COMMIT=... again.",
            "", "=" * len(title), title, "=" * len(title), ""]
    return "\n".join(head + body).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet tables from a sign-off run")
    parser.add_argument("--run", required=True, help="build/signoff folder of the run")
    parser.add_argument("--commit", required=True, help="commit of the run")
    parser.add_argument("--out", default="doc/datasheet_tables.rst")
    parser.add_argument("--config", action="append", help="configuration; default every one in signoff/")
    parser.add_argument("--pending", default=None, help="open list; default signoff/pending")
    parser.add_argument("--root", default=".", help="project root")
    arguments = parser.parse_args(argv)
    root = pathlib.Path(arguments.root)
    try:
        configs = arguments.config or configurations_of(root)
        text = generate(arguments.run, arguments.commit, configs,
                        arguments.pending or root / "signoff" / "pending", root)
    except DatasheetError as error:
        print(f"datasheet_tables.py: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    partial.replace(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
