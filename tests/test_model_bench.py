#------------------------------------------------------------------------------
# test_model_bench.py  deck running and model calls of the model bench
#------------------------------------------------------------------------------
import io
import pathlib
import sys
import types

import numpy as np
import pytest

import model
from model import bench
from model.parameters import Band, Corner, Filter, Response

CASES = pathlib.Path(__file__).resolve().parent / "cases"


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------
@pytest.mark.parametrize("text", [
    "Note: Simulation executed from .control section\nfigure = 1\n",
    "Warning: redefinition of .subckt sky130_fd_sc_hd__inv_1, ignored\n",
])
def test_clean_log_has_no_failure(text):
    assert bench.log_failure(text) is None


@pytest.mark.parametrize("text", [
    "Error: no such vector onoise_spectrum\n",
    " meas tran edge when v(a)=2 rise=1 failed!\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
    "noise simulation(s) aborted\n",
])
def test_failure_lines_are_found(text):
    assert bench.log_failure("figure = 1\n" + text) is not None


def test_clean_deck_runs(tmp_path):
    seconds = bench.run_deck(tmp_path, "runner_clean", decks=CASES)
    assert seconds >= 0
    assert (tmp_path / "runner_clean.log").is_file()


@pytest.mark.parametrize("deck", ["runner_error", "runner_missing_vector", "model_failed_measure"])
def test_failing_deck_raises(tmp_path, deck):
    with pytest.raises(bench.BenchError):
        bench.run_deck(tmp_path, deck, decks=CASES)


def test_missing_deck_raises(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run_deck(tmp_path, "absent", decks=CASES)


def test_missing_simulator_raises(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run_deck(tmp_path, "runner_clean", decks=CASES, simulator="nokit-ngspice")


def test_stale_output_is_removed(tmp_path):
    (tmp_path / "runner_clean_old.dat").write_text("time v(a)\n0 1\n")
    bench.run_deck(tmp_path, "runner_clean", decks=CASES)
    assert not (tmp_path / "runner_clean_old.dat").exists()


#------------------------------------------------------------------------------
# Model calls
#------------------------------------------------------------------------------
def small_corner():
    frequency = np.logspace(3, 9, 13)
    flat = Response(frequency, np.ones(13, dtype=complex))
    controls = np.array([1.03, 1.15, 1.28])
    return Corner(
        name="tt", vdd_v=1.8, temp_c=27, reference_hz=50e6,
        bands=tuple(Band(band, controls, 400e6 * 1.2 ** band * (controls / 1.15) ** 2) for band in range(8)),
        window_v=(1.026, 1.278), accept_v=1.17, dac_step_v=0.036,
        pump_up_a={ratio: ratio * 0.88e-6 for ratio in range(10, 19)},
        pump_down_a={ratio: ratio * 0.89e-6 for ratio in range(10, 19)},
        filters={setting: Filter(15e3, 30e-12, 1.8e-12) for setting in range(4)},
        setting={ratio: 3 for ratio in range(10, 19)},
        control_to_vreg=flat, supply_to_vreg=flat, loop_delay_s=2e-9,
        regulator_wake_s=0.1e-6, precharge_s=0.1e-6)


RING_NOISE = {"offset_hz": np.logspace(3, 8, 6), "carrier_hz": 900e6, "isf_phase": np.arange(30) / 30,
              "isf": np.cos(2 * np.pi * np.arange(30) / 30), "noise_frequency_hz": np.logspace(3, 9, 7),
              "noise_psd": np.full((30, 7), 4e-23), "charge_max_c": 250e-15, "nodes": 3}


def fake_model(monkeypatch, margins=None):
    loop = types.ModuleType("model.loop")
    loop.margins = lambda corner: margins if margins is not None else {
        ratio: (1.0e6 + 0.1e6 * (ratio - 10), 60.0 - (ratio - 10)) for ratio in range(10, 19)}
    loop.relock = lambda corner: {"wake": 2.0e-6, "supply_step": 3.0e-6}
    noise = types.ModuleType("model.noise")
    seen = {}

    def ring_phase_noise(**arguments):
        seen.update(arguments)
        return np.full(len(arguments["offset_hz"]), 1e-12)

    def jitter(corner):
        seen["kinds"] = sorted(source.kind for source in corner.noise)
        return {"ring": 3e-12, "total": 4e-12}

    noise.ring_phase_noise = ring_phase_noise
    noise.jitter = jitter
    monkeypatch.setitem(sys.modules, "model.loop", loop)
    monkeypatch.setitem(sys.modules, "model.noise", noise)
    monkeypatch.setattr(model, "loop", loop, raising=False)
    monkeypatch.setattr(model, "noise", noise, raising=False)
    return seen


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_model_figures_are_printed(tmp_path, monkeypatch):
    seen = fake_model(monkeypatch)
    out = io.StringIO()
    bench.run_model(bench.Bench(tmp_path, out=out), small_corner(), RING_NOISE)
    printed = figures(out.getvalue())
    assert printed["bandwidth_min_mhz"] == pytest.approx(1.0)
    assert printed["bandwidth_max_mhz"] == pytest.approx(1.8)
    assert printed["phase_margin_deg"] == pytest.approx(52.0)
    assert printed["relock_us"] == pytest.approx(3.0)
    assert printed["jitter_ps"] == pytest.approx(4.0)
    assert printed["jitter_ring_ps"] == pytest.approx(3.0)
    assert seen["charge_max_c"] == 250e-15
    assert "vco_phase" in seen["kinds"]


def test_missing_ratio_in_margins_fails(tmp_path, monkeypatch):
    fake_model(monkeypatch, margins={ratio: (2e6, 60.0) for ratio in range(10, 18)})
    with pytest.raises(bench.BenchError):
        bench.run_model(bench.Bench(tmp_path, out=io.StringIO()), small_corner(), RING_NOISE)


def test_absent_loop_model_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "model.loop", None)
    monkeypatch.delattr(model, "loop", raising=False)
    with pytest.raises(bench.BenchError):
        bench.run_model(bench.Bench(tmp_path, out=io.StringIO()), small_corner(), RING_NOISE)


def test_nonfinite_figure_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.Bench(tmp_path, out=io.StringIO()).show("jitter_ps", float("nan"))


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------
def test_wrong_bench_name_is_refused():
    assert bench.main(["bench.py", "loop"]) == 2


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main(["bench.py", "model"]) == 1


def test_missing_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert bench.main(["bench.py", "model"]) == 1
