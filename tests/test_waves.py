#------------------------------------------------------------------------------
# test_waves.py  edge timing and file reading
#------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import waves


def sine(frequency, duration=200e-9, points=20001, offset=0.9, amplitude=0.9, phase=0.0):
    time = np.linspace(0.0, duration, points)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def test_frequency_of_known_sine():
    time, value = sine(700e6)
    assert waves.frequency(time, value, 0.9) == pytest.approx(700e6, rel=1e-4)


def test_frequency_not_halved_or_doubled():
    time, value = sine(450e6)
    measured = waves.frequency(time, value, 0.9, edge="fall")
    assert 0.99 * 450e6 < measured < 1.01 * 450e6


def test_rise_and_fall_are_not_swapped():
    time, value = sine(100e6, phase=0.0)
    rise = waves.crossings(time, value, 0.9, "rise")
    fall = waves.crossings(time, value, 0.9, "fall")
    # sin rises through its mean at t = 0 + k T and falls at T/2 + k T
    assert rise[0] == pytest.approx(10e-9, abs=1e-11)
    assert fall[0] == pytest.approx(5e-9, abs=1e-11)


def test_too_few_edges_fail():
    time, value = sine(10e6, duration=100e-9)
    with pytest.raises(waves.MeasureError):
        waves.frequency(time, value, 0.9)


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a)\n 0 1.0\n 1e-9 2.0\n 2e-9 3.0\n")
    data = waves.read_wrdata(path)
    assert list(data) == ["time", "v(a)"]
    assert data["v(a)"][2] == 3.0


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(tmp_path / "none.dat")
    path = tmp_path / "bad.dat"
    path.write_text(" time v(a)\n 0 1.0\n 1e-9 nope\n 2e-9 3.0\n")
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(path)
    path.write_text(" time v(a)\n 0 1.0 4.0\n 1e-9 2.0 5.0\n 2e-9 3.0 6.0\n")
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(path)


def test_read_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis\nvmax = 1.799861e+00\nfreq            =  7.1e8\n")
    assert waves.read_figures(path, ["vmax", "freq"]) == {"vmax": 1.799861, "freq": 7.1e8}
    with pytest.raises(waves.MeasureError):
        waves.read_figures(path, ["vmax", "vmin"])


def test_run_prints_figures_and_fails_on_bad_input(tmp_path, capsys):
    assert waves.run(["bench", str(tmp_path)], "measure.case", lambda folder: {"gain_db": -38.81}) == 0
    assert capsys.readouterr().out == "gain_db = -38.81\n"

    def broken(folder):
        raise waves.MeasureError("no data")
    assert waves.run(["bench", str(tmp_path)], "measure.case", broken) == 1
    assert waves.run(["bench"], "measure.case", broken) == 2


# Inner nets of the drawn vco
SCHEMATIC_CELLS = ".subckt vco vctrl osc\nxring a b ring\n.ends\n.subckt ring a b\n.ends\n"
EXTRACTED_CELLS = "* vco, extracted by Magic\n.subckt vco vctrl osc\nX0 a b c d sky130_fd_pr__nfet_01v8\n.ends vco\n"


def test_drawn_vco_tells_extraction_from_schematic():
    assert waves.drawn_vco(EXTRACTED_CELLS)
    assert not waves.drawn_vco(SCHEMATIC_CELLS)
    assert not waves.drawn_vco(".subckt divider a b\n.ends\n")


def test_flat_probes_and_back():
    deck = ".ic v(xvco.xring.ring_a)=0\nlet g = v(xlow.xdut.xregulator.gate)\nxring vreg ring\n"
    flat = waves.flat_probes(deck)
    assert ".ic v(xvco.xring_ring_a)=0" in flat
    assert "v(xlow.xdut.xregulator_gate)" in flat
    assert "xring vreg ring" in flat
    assert waves.schematic_name("v(xvco.xring_ring_b)") == "v(xvco.xring.ring_b)"
    assert waves.schematic_name("v(vreg)") == "v(vreg)"


def test_read_wrdata_names_extracted_columns_as_schematic(tmp_path):
    path = tmp_path / "isf.dat"
    path.write_text("time v(xvco.xring_ring_a)\n0 0.1\n1e-9 0.2\n2e-9 0.3\n")
    data = waves.read_wrdata(path)
    assert np.allclose(data["v(xvco.xring.ring_a)"], [0.1, 0.2, 0.3])
