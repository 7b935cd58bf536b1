#------------------------------------------------------------------------------
# test_loop_step.py  the loop bench's comparison of model and transistors
#------------------------------------------------------------------------------
import dataclasses
import io
import math

import numpy as np
import pytest

from measure import loop as loop_figures
from model import bench, cycles
from model.loop import ModelError
from model.parameters import Band, Filter, LoopBlocks, Response

INITIAL_ERROR = 1e-9
FREQUENCY_ERROR_PCT = 0.05
REFERENCE_START = 38e-9


def rising(size=1.5e6):
    """A drift like the ring's after its start: up by size, most of it in the first 0.3 us."""
    time = np.linspace(5e-9, 2e-6, 200)
    return time, size * (np.log(time / 5e-9) / np.log(2e-6 / 5e-9) - 1)


def blocks(**changes):
    vctrl = np.linspace(1.03, 1.28, 5)
    frequency = np.logspace(3, 9, 61)
    figures = dict(
        ratio=18, reference_hz=50e6,
        band=Band(5, vctrl, 900e6 * (vctrl / 1.15) ** 2),
        filter=Filter(15e3, 30.5e-12, 1.8e-12),
        up_a=8.4e-6, down_a=8.5e-6, offset_charge_c=-0.4e-15, overlap_s=0.53e-9,
        control_to_vreg=Response(frequency, 1.02 / (1 + 1j * frequency / 70e6)),
        loop_delay_s=1.5e-9,
        drift_time_s=np.linspace(5e-9, 2e-6, 200), drift_hz=np.zeros(200), preset_drift_hz=0.0)
    figures.update(changes)
    return LoopBlocks(**figures)


def transistors_of(step, cycles_count=90):
    """A stand-in for the transistor loop: the model's own trajectory from another set of figures."""
    run = cycles.phase_step(step, cycles_count, INITIAL_ERROR,
                            FREQUENCY_ERROR_PCT / 100 * step.ratio * step.reference_hz, REFERENCE_START)
    return {"notes": {"phase_error_initial_ps": INITIAL_ERROR * 1e12,
                      "frequency_error_initial_pct": FREQUENCY_ERROR_PCT,
                      "reference_start_ns": REFERENCE_START * 1e9},
            "time_s": run.time_s, "phase_error_s": run.phase_error_s, "vctrl_v": run.vctrl_v}


def compare(tmp_path, monkeypatch, model_step, transistor_step):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    out = io.StringIO()
    figures = bench.compare_step(bench.Bench(tmp_path, out=out), model_step, transistors_of(transistor_step))
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.getvalue().splitlines()}
    return figures, printed


def test_the_same_figures_agree(tmp_path, monkeypatch):
    figures, printed = compare(tmp_path, monkeypatch, blocks(), blocks())
    assert figures["model_error_pct"] < 0.1
    assert printed["model_error_pct"] == pytest.approx(figures["model_error_pct"], abs=1e-4)
    for name in ("settling_model_us", "settling_transistors_us", "settling_gap_pct", "peak_model_ps",
                 "peak_transistors_ps", "peak_gap_pct", "overshoot_model_ps", "overshoot_transistors_ps",
                 "overshoot_gap_pct", "settling_threshold_ps"):
        assert name in printed
    assert printed["peak_transistors_ps"] == pytest.approx(1000, rel=1e-6)


@pytest.mark.parametrize("scale, fails", [(0.6, True), (1.6, True), (0.97, False)])
def test_a_wrong_pump_current_in_the_model_fails(tmp_path, monkeypatch, scale, fails):
    model_step = blocks(up_a=8.4e-6 * scale, down_a=8.5e-6 * scale)
    figures, _ = compare(tmp_path, monkeypatch, model_step, blocks())
    assert (figures["model_error_pct"] > 20) is fails


def test_the_pump_offset_moves_the_tail(tmp_path, monkeypatch):
    figures, _ = compare(tmp_path, monkeypatch, blocks(offset_charge_c=0.0), blocks(offset_charge_c=-0.8e-15))
    assert figures["settling_gap_pct"] > 5


def test_a_model_without_the_ring_drift_misses_a_drifting_loop(tmp_path, monkeypatch):
    time, delta = rising(3e6)
    drifting = blocks(drift_time_s=time, drift_hz=delta, preset_drift_hz=delta[0])
    figures, _ = compare(tmp_path, monkeypatch, blocks(), drifting)
    assert figures["model_error_pct"] > 20
    figures, _ = compare(tmp_path, monkeypatch, drifting, drifting)
    assert figures["model_error_pct"] < 0.1


@pytest.mark.parametrize("size", [1.5e6, -1.5e6])
def test_the_drift_sets_the_start_from_the_preset_frequency(size):
    time, delta = rising(size)
    step = blocks(drift_time_s=time, drift_hz=delta, preset_drift_hz=delta[0])
    run = cycles.phase_step(step, 5, INITIAL_ERROR, 0.0, REFERENCE_START)
    # the preset ran at 900 MHz in its window, so at the first reference
    # edge the ring has moved by the drift since then
    moved = np.interp(REFERENCE_START, time, delta) - delta[0]
    assert run.frequency_hz[0] - 900e6 == pytest.approx(moved, rel=0.02)
    assert np.sign(run.frequency_hz[0] - 900e6) == np.sign(size)


def test_model_table_is_left_in_the_run(tmp_path, monkeypatch):
    compare(tmp_path, monkeypatch, blocks(), blocks())
    lines = (tmp_path / "loop_model.csv").read_text().splitlines()
    assert lines[0].startswith("# bench loop, corner tt, commit ")
    names = next(line for line in lines if not line.startswith("#")).split(",")
    assert names == ["cycle", "model_time_s", "model_error_s", "model_vctrl_v", "time_s", "error_s", "vctrl_v"]
    assert len([line for line in lines if not line.startswith("#")]) == 1 + 90


def test_a_first_error_unlike_the_initial_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    transistors = transistors_of(blocks())
    transistors["notes"]["phase_error_initial_ps"] = 900
    with pytest.raises(bench.BenchError):
        bench.compare_step(bench.Bench(tmp_path, out=io.StringIO()), blocks(), transistors)


def test_a_transistor_cycle_without_a_feedback_edge_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    transistors = transistors_of(blocks())
    transistors["phase_error_s"][30] = math.nan
    with pytest.raises(ModelError, match="not finite"):
        bench.compare_step(bench.Bench(tmp_path, out=io.StringIO()), blocks(), transistors)


def test_garbled_block_figures_fail():
    for changes in ({"offset_charge_c": math.nan}, {"overlap_s": 0.0}, {"up_a": -1e-6},
                    {"filter": Filter(15e3, 30e-12, 0.0)}, {"loop_delay_s": math.inf},
                    {"drift_hz": np.full(200, math.nan)}, {"drift_time_s": np.linspace(2e-6, 5e-9, 200)},
                    {"preset_drift_hz": math.nan}):
        with pytest.raises(ModelError):
            cycles.phase_step(blocks(**changes), 20, INITIAL_ERROR, 0.0, REFERENCE_START)
    falling = Band(5, np.linspace(1.03, 1.28, 5), np.linspace(1e9, 0.8e9, 5))
    with pytest.raises(ModelError):
        cycles.phase_step(blocks(band=falling), 20, INITIAL_ERROR, 0.0, REFERENCE_START)


def test_the_step_uses_every_block_figure():
    base = cycles.phase_step(blocks(), 40, INITIAL_ERROR, 0.0, REFERENCE_START).phase_error_s
    for changes in ({"loop_delay_s": 4e-9}, {"overlap_s": 1.5e-9, "offset_charge_c": -2e-15},
                    {"filter": Filter(18e3, 30.5e-12, 1.8e-12)},
                    {"control_to_vreg": dataclasses.replace(blocks().control_to_vreg,
                                                            gain=1.02 / (1 + 1j * np.logspace(3, 9, 61) / 5e6))}):
        moved = cycles.phase_step(blocks(**changes), 40, INITIAL_ERROR, 0.0, REFERENCE_START).phase_error_s
        assert np.max(np.abs(moved - base)) > 5e-12, changes


#------------------------------------------------------------------------------
# Phase file of the transistor loop
#------------------------------------------------------------------------------
PHASES = """# phase_error_initial_ps = 999.6
# frequency_error_initial_pct = 0.078
# vctrl_preset_v = 1.151
# vctrl_v = 1.150
# reference_start_ns = 38.191240
# run_stop_ns = 1800.000000
cycle reference_edge_s phase_error_s vctrl_v
0 3.819124e-08 9.996e-10 1.151285
1 5.819124e-08 8.111e-10 1.155559
2 7.819124e-08 5.337e-10 1.156951
"""


def test_phase_file_is_read(tmp_path):
    (tmp_path / "loop_phase.dat").write_text(PHASES)
    phases = loop_figures.read_phases(tmp_path / "loop_phase.dat")
    assert phases["notes"]["frequency_error_initial_pct"] == pytest.approx(0.078)
    assert phases["time_s"] == pytest.approx([0, 20e-9, 40e-9])
    assert phases["phase_error_s"] == pytest.approx([999.6e-12, 811.1e-12, 533.7e-12])
    assert phases["vctrl_v"][2] == pytest.approx(1.156951)


@pytest.mark.parametrize("text", [
    "",
    PHASES.replace("# frequency_error_initial_pct = 0.078\n", ""),
    PHASES.replace("8.111e-10", "late"),
    PHASES.replace("\n1 5.819124e-08", "\n3 5.819124e-08"),
    PHASES.replace("cycle reference_edge_s", "cycle edge_s"),
    PHASES.replace("= 0.078", "= fast"),
])
def test_garbled_phase_file_fails(tmp_path, text):
    (tmp_path / "loop_phase.dat").write_text(text)
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.read_phases(tmp_path / "loop_phase.dat")


def test_missing_phase_file_fails(tmp_path):
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.read_phases(tmp_path / "loop_phase.dat")


#------------------------------------------------------------------------------
# Command line of the loop mode
#------------------------------------------------------------------------------
def test_loop_mode_without_a_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main(["bench.py", "loop"]) == 1


def test_loop_mode_without_ngspice_output_fails(tmp_path, monkeypatch):
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(bench, "run_deck", lambda folder, name, **keywords: 0.0)
    assert bench.main(["bench.py", "loop"]) == 1
