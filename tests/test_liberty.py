#------------------------------------------------------------------------------
# test_liberty.py  Liberty leakage, clock energy and cell counts
#------------------------------------------------------------------------------
import pathlib

import pytest

from measure import liberty
from measure.waves import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
LIBRARY = CASES / "standby_cells.lib"
COUNTS = CASES / "standby_cells.json"


def copy_with(tmp_path, old, new):
    path = tmp_path / LIBRARY.name
    text = LIBRARY.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def test_units_and_leakage():
    library = liberty.Library(LIBRARY, ["gate", "flop"])
    assert library.voltage == pytest.approx(1.8)
    assert library.joule == pytest.approx(1e-12)
    # the cell's figure, not its first state's
    assert library.cells["flop"]["leakage"] == pytest.approx(1.8e-9)
    assert library.cells["gate"]["leakage"] == pytest.approx(0.9e-9)
    assert "unused" not in library.cells


def test_clock_energy_both_edges_interpolated():
    library = liberty.Library(LIBRARY, ["gate", "flop"])
    # fall 0.025 pJ at 0.15 ns, rise 0.010 pJ; the D pin is no clock
    assert library.clock_energy("flop", 0.15e-9) == pytest.approx(35e-15)
    assert library.clock_energy("flop", 0.3e-9) == pytest.approx(50e-15)
    assert library.clock_capacitance("flop") == pytest.approx(2e-15)
    assert library.clock_energy("gate", 0.15e-9) == 0
    assert library.clock_capacitance("gate") == 0


def test_logic_currents_known_answer():
    counts = liberty.cell_counts(COUNTS, "pll_control")
    assert counts == {"gate": 10, "flop": 4}
    library = liberty.Library(LIBRARY, counts)
    currents = liberty.logic_currents(counts, library, 50e6, 0.15e-9)
    # (10 * 0.9 + 4 * 1.8) nW at 1.8 V
    assert currents["leakage"] == pytest.approx(9e-9)
    # 4 * (35 fJ + 2 fF * 1.8 V^2) * 50 MHz / 1.8 V
    assert currents["clock"] == pytest.approx(4 * (35e-15 + 2e-15 * 1.8 ** 2) * 50e6 / 1.8)
    assert currents["clock"] == pytest.approx(4.609e-6, rel=1e-3)
    assert currents["flops"] == 4
    assert currents["cells"] == 14


def test_clock_current_scales_with_frequency():
    counts = liberty.cell_counts(COUNTS, "pll_control")
    library = liberty.Library(LIBRARY, counts)
    slow = liberty.logic_currents(counts, library, 25e6, 0.15e-9)
    fast = liberty.logic_currents(counts, library, 50e6, 0.15e-9)
    assert fast["clock"] == pytest.approx(2 * slow["clock"])
    assert fast["leakage"] == pytest.approx(slow["leakage"])


def test_power_unit_is_read(tmp_path):
    path = copy_with(tmp_path, 'leakage_power_unit : "1nW"', 'leakage_power_unit : "1pW"')
    library = liberty.Library(path, ["flop"])
    assert library.cells["flop"]["leakage"] == pytest.approx(1.8e-12)


def test_capacitance_unit_sets_energy(tmp_path):
    path = copy_with(tmp_path, 'capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1, "ff")')
    library = liberty.Library(path, ["flop"])
    assert library.clock_energy("flop", 0.15e-9) == pytest.approx(35e-18)


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="no cell"):
        liberty.Library(LIBRARY, ["flop", "sky130_fd_sc_hd__nokit_1"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        liberty.Library(tmp_path / "none.lib", ["flop"])


def test_missing_leakage_fails(tmp_path):
    path = copy_with(tmp_path, "cell_leakage_power : 1.8000000000;", "")
    with pytest.raises(MeasureError, match="cell_leakage_power"):
        liberty.Library(path, ["flop"])


@pytest.mark.parametrize("old, new", [
    ('cell ("gate") {', 'cell ("gate") {{'),
    ("cell_leakage_power : 0.9000000000;", "cell_leakage_power 0.9 ?"),
    ("cell_leakage_power : 0.9000000000;", "cell_leakage_power : 0.9x;"),
    ('values("0.0200000000, 0.0400000000");', 'values("0.0200000000");'),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "nW";'),
])
def test_garbled_library_fails(tmp_path, old, new):
    with pytest.raises(MeasureError):
        liberty.Library(copy_with(tmp_path, old, new), ["gate", "flop"])


def test_truncated_library_fails(tmp_path):
    path = tmp_path / LIBRARY.name
    path.write_text(LIBRARY.read_text()[:1200])
    with pytest.raises(MeasureError):
        liberty.Library(path, ["gate", "flop"])


@pytest.mark.parametrize("text", [
    "",
    '{"modules": {"\\\\other": {"num_cells_by_type": {"gate": 1}}}}',
    '{"modules": {"\\\\pll_control": {"num_cells_by_type": {"gate": "ten"}}}}',
    '{"modules": {"\\\\pll_control": {"num_cells_by_type": {}}}}',
    '{"modules": {"\\\\pll_control": {"num_cells_by_type": {"gate": 10, }}}}',
])
def test_garbled_counts_fail(tmp_path, text):
    path = tmp_path / "cells.json"
    path.write_text(text)
    with pytest.raises(MeasureError):
        liberty.cell_counts(path, "pll_control")


def test_missing_counts_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        liberty.cell_counts(tmp_path / "cells.json", "pll_control")
