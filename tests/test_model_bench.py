#------------------------------------------------------------------------------
# test_model_bench.py  deck running and model calls of the model bench
#------------------------------------------------------------------------------
import io
import os
import pathlib

import numpy as np
import pytest

from model import bench, loop, noise, relock, sideband
from model.loop import ModelError
from model.parameters import Band, Corner, Filter, NoiseSource, Response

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


def test_transient_operating_point_fails_a_small_signal_deck_only():
    text = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert bench.log_failure(text) is None
    assert "Transient op" in bench.log_failure(text, small_signal=True)
    assert "regulator" in bench.SMALL_SIGNAL_DECKS and "isf" not in bench.SMALL_SIGNAL_DECKS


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
OFFSETS = np.logspace(3, 8, 21)


def small_corner(**changes):
    frequency = np.logspace(3, 9, 13)
    flat = Response(frequency, np.ones(13, dtype=complex))
    controls = np.array([1.03, 1.15, 1.28])
    phase = 2 * np.pi * np.arange(30) / 30
    nodes = [noise.Node(name, 0.1 + np.cos(phase), 250e-15, 4e-23, 1e6) for name in "abc"]
    sources = (
        noise.ring_phase_noise(nodes, OFFSETS),
        NoiseSource("filter_resistor", "control_voltage", OFFSETS, np.full(OFFSETS.shape, 2.5e-16)),
        NoiseSource("pump", "pump_current", OFFSETS, np.full(OFFSETS.shape, 1e-24)),
        NoiseSource("regulator", "regulator_voltage", OFFSETS, np.full(OFFSETS.shape, 1e-16)),
        NoiseSource("reference_path", "reference_phase", OFFSETS, np.full(OFFSETS.shape, 1e-15)),
    )
    figures = dict(
        name="tt", vdd_v=1.8, temp_c=27, reference_hz=50e6,
        bands=tuple(Band(band, controls, 400e6 * 1.2 ** band * (controls / 1.15) ** 2) for band in range(8)),
        window_v=(1.026, 1.278), accept_v=1.17, dac_step_v=0.036,
        pump_up_a={ratio: ratio * 0.44e-6 for ratio in range(10, 19)},
        pump_down_a={ratio: ratio * 0.45e-6 for ratio in range(10, 19)},
        filters={setting: Filter(15e3, 30e-12, 1.8e-12) for setting in range(4)},
        setting={ratio: 3 for ratio in range(10, 19)},
        control_to_vreg=flat, supply_to_vreg=Response(frequency, np.full(13, 0.01, dtype=complex)),
        loop_delay_s=2e-9, regulator_wake_s=0.1e-6, precharge_s=0.1e-6, noise=sources,
        ring_supply_hz_per_v={band: -4e6 for band in range(8)})
    figures.update(changes)
    return Corner(**figures)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    out = io.StringIO()
    bench.run_model(bench.Bench(folder, out=out), small_corner())
    return folder, out.getvalue()


def test_model_figures_are_the_model_own(printed):
    _, text = printed
    values = figures(text)
    corner = small_corner()
    sweep = loop.sweep(corner)
    assert values["bandwidth_min_mhz"] == pytest.approx(sweep.least_bandwidth_hz / 1e6, rel=1e-5)
    assert values["bandwidth_max_mhz"] == pytest.approx(sweep.largest_bandwidth_hz / 1e6, rel=1e-5)
    assert values["phase_margin_deg"] == pytest.approx(sweep.least_phase_margin_deg, rel=1e-5)
    assert values["phase_margin_n"] == sweep.least_phase_margin.ratio
    for ratio, (least, largest, margin) in sweep.by_ratio().items():
        assert values[f"bandwidth_n{ratio}_min_mhz"] == pytest.approx(least / 1e6, rel=1e-5)
        assert values[f"bandwidth_n{ratio}_max_mhz"] == pytest.approx(largest / 1e6, rel=1e-5)
        assert values[f"phase_margin_n{ratio}_deg"] == pytest.approx(margin, rel=1e-5)
    assert values["relock_us"] == pytest.approx(relock.relock(corner).relock_us, rel=1e-5)
    assert values["relock_supply_step_us"] == pytest.approx(relock.supply_step_relock(corner).relock_us, rel=1e-5)
    assert values["relock_supply_step_error_mv"] < -100
    jitter = noise.jitter(corner)
    assert values["jitter_ps"] == pytest.approx(jitter.total_ps, rel=1e-5)
    for source in ("ring", "filter_resistor", "pump", "regulator", "reference_path"):
        assert values[f"jitter_{source}_ps"] == pytest.approx(jitter.by_source[source] * 1e12, rel=1e-5)
    assert "jitter_filter_resistor_ps" in values and "jitter_filter_resistor_ps" != "jitter_filter resistor_ps"
    tone = sideband.sideband(corner)
    assert values["sideband_model_dbc"] == pytest.approx(tone.judged_dbc, abs=1e-4)
    assert values["sideband_worst_model_dbc"] == pytest.approx(tone.worst_dbc, abs=1e-4)
    assert values["sideband_worst_tone_mhz"] == pytest.approx(tone.worst_hz / 1e6, rel=1e-5)


def test_jitter_is_said_to_be_an_estimate(printed):
    _, text = printed
    assert any(line.startswith("note:") and "estimate" in line for line in text.splitlines())


def test_tables_for_the_plots_are_left_in_the_run(printed):
    folder, _ = printed
    for name, column in (("model_phase_noise.csv", "ring_free_running"), ("model_tuning.csv", "frequency_mhz"),
                         ("model_loop.csv", "phase_margin_deg"), ("model_sideband.csv", "decoder_term_dbc")):
        lines = (folder / name).read_text().splitlines()
        assert lines[0].startswith("# bench model, corner tt, commit ")
        names = next(line for line in lines if not line.startswith("#")).split(",")
        assert column in names
    tuning = (folder / "model_tuning.csv").read_text().splitlines()
    assert len([line for line in tuning if not line.startswith("#")]) == 1 + 8 * 3


def test_sideband_table_holds_the_decoder_term(printed):
    folder, _ = printed
    lines = [line for line in (folder / "model_sideband.csv").read_text().splitlines() if not line.startswith("#")]
    names = lines[0].split(",")
    rows = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    at = rows[:, names.index("tone_mhz")] == 20
    assert np.count_nonzero(at) == len(loop.bands_in_window(small_corner(), 18))
    # -4 MHz/V times 25 mV over 20 MHz is a modulation index of 0.005
    assert rows[at, names.index("decoder_term_dbc")] == pytest.approx(20 * np.log10(0.005 / 2), abs=0.01)


def test_a_corner_without_the_ring_supply_gain_fails(tmp_path):
    with pytest.raises(ModelError, match="ring supply gain"):
        bench.run_model(bench.Bench(tmp_path, out=io.StringIO()), small_corner(ring_supply_hz_per_v=None))


def test_a_corner_missing_a_ratio_fails(tmp_path):
    corner = small_corner()
    up = dict(corner.pump_up_a)
    del up[18]
    with pytest.raises(ModelError):
        bench.run_model(bench.Bench(tmp_path, out=io.StringIO()), small_corner(pump_up_a=up))


def test_a_corner_without_ring_noise_fails(tmp_path):
    corner = small_corner()
    with pytest.raises(ModelError, match="vco_phase"):
        bench.run_model(bench.Bench(tmp_path, out=io.StringIO()), small_corner(noise=corner.noise[1:]))


def test_nonfinite_figure_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.Bench(tmp_path, out=io.StringIO()).show("jitter_ps", float("nan"))


def test_bench_runs_with_one_blas_thread():
    assert os.environ["OPENBLAS_NUM_THREADS"] == "1"
    assert os.environ["OMP_NUM_THREADS"] == "1"


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------
def test_wrong_bench_name_is_refused():
    assert bench.main(["bench.py", "spur"]) == 2
    assert bench.main(["bench.py"]) == 2


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main(["bench.py", "model"]) == 1


def test_missing_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert bench.main(["bench.py", "model"]) == 1
