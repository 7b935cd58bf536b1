#------------------------------------------------------------------------------
# test_netlist.py  schematic-to-SPICE step
#------------------------------------------------------------------------------
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def netlist(tmp_path, case, cell):
    schematic = tmp_path / f"{cell}.sch"
    shutil.copy(CASES / case, schematic)
    out = tmp_path / "out"
    result = subprocess.run(["tclsh", str(ROOT / "tools" / "netlist.tcl"), str(schematic), str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    return result, out / f"{cell}.spice"


def test_inverter_netlists_with_junction_areas(tmp_path):
    result, spice = netlist(tmp_path, "netlist_inverter.sch", "inverter")
    assert result.returncode == 0, result.stderr
    text = spice.read_text()
    assert text.splitlines()[1].startswith(".subckt inverter in out vdd vss")
    assert "sky130_fd_pr__nfet_01v8" in text
    assert "ad='int((nf+1)/2) * W/nf * 0.29'" in text


def test_missing_symbol_fails(tmp_path):
    result, spice = netlist(tmp_path, "netlist_missing_symbol.sch", "broken")
    assert result.returncode != 0
    assert "missing symbol" in result.stderr


def test_missing_schematic_fails(tmp_path):
    out = tmp_path / "out"
    result = subprocess.run(["tclsh", str(ROOT / "tools" / "netlist.tcl"), str(tmp_path / "none.sch"), str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
