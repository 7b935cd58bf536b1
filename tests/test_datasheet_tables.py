#------------------------------------------------------------------------------
# test_datasheet_tables.py  datasheet tables from a small sign-off run
#------------------------------------------------------------------------------
import importlib.util
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "datasheet_tables.py"
CASE = ROOT / "tests" / "cases" / "datasheet"
spec = importlib.util.spec_from_file_location("datasheet_tables", SCRIPT)
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


@pytest.fixture
def case(tmp_path):
    """A copy of the small run and its configuration, free to spoil."""
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def generate(case, commit="1234abc"):
    out = case / "tables.rst"
    status = tables.main(["--root", str(case), "--run", str(case / "run"), "--commit", commit,
                          "--pending", str(case / "pending"), "--out", str(out)])
    return status, out


def row_cells(text, name, occurrence=0):
    """Cells of the list-table line whose first or second cell names a row or figure."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.startswith("   * - ") and f"``{name}``" in line + lines[index + 1]]
    start = starts[occurrence]
    cells = [lines[start][len("   * - "):]]
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


#------------------------------------------------------------------------------
# Known answer
#------------------------------------------------------------------------------
def test_known_answer(case):
    status, out = generate(case)
    assert status == 0
    text = out.read_text()
    assert "from the sign-off run of commit 1234abc" in text.splitlines()[3]
    assert "Not to be edited by hand" in text.splitlines()[4]

    cells = row_cells(text, "range_high")
    assert cells[1:] == ["every corner", "1673.5", "1156.5", "MHz", "≥ 900", "extracted vco", "met"]
    cold, hot = row_cells(text, "duty", 0), row_cells(text, "duty", 1)
    assert cold[1:4] == ["−40 °C, VDD 1.71 V", "52.30", "53.66"]
    assert hot[1:4] == ["125 °C, VDD 1.71 V", "47.74", "47.81"]
    assert cold[5] == "40 to 60"

    cells = row_cells(text, "bandwidth_low")
    assert cells[2:4] == ["1.35", "0.937"]
    assert cells[6:] == ["model", "missed, worst at ss\\_hot"]
    assert row_cells(text, "logic_bench")[2:4] == ["0", "not judged"]
    assert row_cells(text, "logic_bench")[6] == "RTL"


def test_crossings_beside_the_corners(case):
    status, out = generate(case)
    text = out.read_text()
    corners = text[text.index(".. begin corners."):text.index(".. end corners.")]
    lines = [line for line in corners.splitlines() if line.startswith("   * - ")]
    assert [line[len("   * - "):] for line in lines] == ["Corner", "``tt``", "``ss_hot``", "Corner", "``ss_hot``",
                                                             "``tt``", "``tt``"]
    assert row_cells(corners, "ss_hot", 1)[1:] == ["ss", "1.71", "−40", "high", "``duty``"]
    assert row_cells(corners, "tt", 1)[1:] == ["tt", "1.71", "−40", "typical", "``duty``"]
    assert row_cells(corners, "tt", 2)[1:] == ["tt", "1.71", "125", "typical", "``duty``"]


def test_crossing_of_another_setting_fails(case):
    replace(case / "signoff" / "mini.toml", "at     = {vdd = 1.71, temp = [-40, 125]}",
            'at     = {vdd = 1.71, cload = "1p"}')
    status, out = generate(case)
    assert status != 0


def test_row_without_value_reads_not_measured(case):
    status, out = generate(case)
    text = out.read_text()
    cells = row_cells(text, "relock_transistors")
    assert cells[2:] == ["not measured in this run", "not judged", "µs", "≤ 5", "not run", "open"]
    cells = row_cells(text, "standby_current")
    assert cells[2] == "not measured in this run"
    assert cells[-1] == "stretch goal, not measured in this run"


def test_figure_printed_at_one_corner_only(case):
    status, out = generate(case)
    text = out.read_text()
    cells = row_cells(text, "jitter_ps")
    assert cells[2:4] == ["6.37", "not measured in this run"]
    assert cells[-1] == "model estimate"
    assert row_cells(text, "relock_supply_step_error_mv")[2:4] == ["−115.2", "−115.2"]
    # benches not in the run leave their figures unmeasured, never zero
    assert row_cells(text, "power_mw")[2:4] == ["not measured in this run"] * 2


def test_segments_and_faults(case):
    status, out = generate(case)
    text = out.read_text()
    begins = re.findall(r"^\.\. begin (\S+)\.$", text, re.M)
    ends = re.findall(r"^\.\. end (\S+)\.$", text, re.M)
    assert begins == ends
    assert {"run", "corners", "mini.ring", "mini.wake", "bands", "pending"} <= set(begins)
    assert "caught: spec:range\\_high: 850 MHz" in text
    assert "the wake bench is not built yet" in text


#------------------------------------------------------------------------------
# Worst of several values, in both orders
#------------------------------------------------------------------------------
@pytest.mark.parametrize("values, minimum, maximum, expected", [
    ([-70.0, -66.0], None, -33, -66.0),
    ([-66.0, -70.0], None, -33, -66.0),
    ([1.2, 0.9], 1.0, None, 0.9),
    ([0.9, 1.2], 1.0, None, 0.9),
    ([52.0, 41.0], 40, 60, 41.0),
    ([41.0, 52.0], 40, 60, 41.0),
    ([58.0, 43.0], 40, 60, 58.0),
    ([43.0, 58.0], 40, 60, 58.0),
])
def test_worst_in_both_orders(values, minimum, maximum, expected):
    assert tables.worst(values, minimum, maximum) == expected


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1), (2, 3, 1)])
def test_worst_sample_whatever_the_order(case, order):
    path = case / "run" / "mini" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    samples = [line for line in lines if line.startswith("spur_mismatch,")]
    others = [line for line in lines if not line.startswith("spur_mismatch,")]
    path.write_text("\n".join(others + [samples[index - 1] for index in order]) + "\n")
    status, out = generate(case)
    assert status == 0
    assert row_cells(out.read_text(), "spur_mismatch")[2] == "−66.18"


#------------------------------------------------------------------------------
# Missing or garbled inputs fail and leave no output
#------------------------------------------------------------------------------
@pytest.mark.parametrize("missing", [
    "run/mini/spec/values.csv",
    "run/mini/spec/table.md",
    "run/mini/report.json",
    "run/mini/spec/ring/tt/cells.spice",
    "run/mini/spec/model/tt/command.log",
    "pending",
    "signoff/mini.limits.toml",
])
def test_missing_file_fails(case, missing):
    (case / missing).unlink()
    status, out = generate(case)
    assert status == 1
    assert not out.exists()


@pytest.mark.parametrize("path, old, new", [
    ("run/mini/spec/values.csv", "row,where,value,unit", "row,where,figure,unit"),
    ("run/mini/spec/table.md", "| Status |", "| State |"),
    ("run/mini/spec/values.csv", "range_high,tt,1673.47,MHz,schematic", "range_high,tt,1673.47,MHz"),
])
def test_missing_column_fails(case, path, old, new):
    replace(case / path, old, new)
    status, out = generate(case)
    assert status == 1
    assert not out.exists()


@pytest.mark.parametrize("path, old, new", [
    ("run/mini/spec/values.csv", "1673.47", "1673.4.7"),
    ("run/mini/spec/values.csv", "-70.186", "nan"),
    ("run/mini/spec/values.csv", "bandwidth_low,ss_hot", "bandwidth_low,ss_cold"),
    ("run/mini/spec/values.csv", "duty,tt temp=125", "duty,tt temp=100"),
    ("run/mini/spec/values.csv", "logic_bench,tt,0.0", "stray_row,tt,0.0"),
    ("run/mini/spec/table.md", "at least 900", "at least 800"),
    ("run/mini/spec/table.md", "| highest frequency of the fastest band |", "| top of the range |"),
    ("run/mini/spec/table.md", "met on the schematic |\n| spur", "passed |\n| spur"),
    ("run/mini/spec/model/tt/command.log", "jitter_ps = 6.36873", "jitter_ps = six"),
    ("run/mini/report.json", '"verdict": "FAIL",', ""),
])
def test_garbled_input_fails(case, path, old, new):
    replace(case / path, old, new)
    status, out = generate(case)
    assert status == 1
    assert not out.exists()


def test_figure_never_printed_fails(case):
    replace(case / "run/mini/spec/model/tt/command.log", "relock_n = 10\n", "")
    replace(case / "run/mini/spec/model/ss_hot/command.log", "relock_n = 10\n", "")
    assert generate(case)[0] == 1


def test_figure_printed_twice_fails(case):
    replace(case / "run/mini/spec/model/tt/command.log", "relock_n = 10\n", "relock_n = 10\nrelock_n = 12\n")
    assert generate(case)[0] == 1


def test_garbled_commit_fails(case):
    assert generate(case, commit="head")[0] == 1


def test_command_line_exit_status(case):
    (case / "run/mini/spec/values.csv").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), "--root", str(case), "--run", str(case / "run"),
                             "--commit", "1234abc", "--out", str(case / "tables.rst")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "values.csv" in result.stderr


#------------------------------------------------------------------------------
# Figures and sources
#------------------------------------------------------------------------------
def test_number_style():
    assert tables.number(-33.3464, "dB") == "−33.35"
    assert tables.number(1673.47, "MHz") == "1673.5"
    assert tables.number(0.0, "") == "0"
    assert tables.number(20.0, "") == "20"
    assert tables.number(1.11783, "V") == "1.118"
    assert tables.number(0.0433859, "ps") == "0.043"
    assert tables.plain(-25) == "−25"


def test_sources():
    assert tables.figure_source("model", "jitter_ps", "extracted vco") == "model"
    assert tables.figure_source("loop", "model_error_pct", "extracted vco") == "model against extracted vco"
    assert tables.figure_source("loop", "power_mw", "extracted vco") == "extracted vco"
    assert tables.figure_source("wake", "relock_us", None) == "not run"
    assert tables.figure_source("wake", "relock_us", "extracted vco") == (
        "settling run, oscillator and divider behavioural, fitted to the extracted vco; pll_control in d_cosim")
    assert tables.figure_source("wake", "cpu_s", "extracted vco") == "extracted vco"
    assert tables.figure_source("standby", "logic_ua", "extracted vco") == (
        "pll_control the stock flow's netlist after clock tree synthesis, in ngspice")


#------------------------------------------------------------------------------
# The datasheet and its committed tables
#------------------------------------------------------------------------------
def test_datasheet_includes_every_segment():
    sheet = (ROOT / "doc" / "datasheet.rst").read_text()
    generated = (ROOT / "doc" / "datasheet_tables.rst").read_text()
    segments = re.findall(r"^\.\. begin (\S+)\.$", generated, re.M)
    assert segments == re.findall(r"^\.\. end (\S+)\.$", generated, re.M)
    included = re.findall(r"^   :start-after: \.\. begin (\S+)\.$", sheet, re.M)
    ended = re.findall(r"^   :end-before: \.\. end (\S+)\.$", sheet, re.M)
    assert included == ended
    assert sorted(included) == sorted(segments)
    for plot in re.findall(r"^\.\. figure:: (\S+)$", sheet, re.M):
        assert (ROOT / "doc" / plot).is_file()


def test_where_of_samples_and_settings():
    corners = ["tt", "ss_hot"]
    assert tables.parse_where("tt sample 10", corners, "case") == ("tt", (), 10)
    assert tables.parse_where("ss_hot vdd=1.71 temp=-40", corners, "case") == (
        "ss_hot", (("temp", -40.0), ("vdd", 1.71)), None)
    assert tables.parse_where("tt cload=1p", corners, "case") == ("tt", (("cload", "1p"),), None)
    with pytest.raises(tables.DatasheetError):
        tables.parse_where("tt sample", corners, "case")
