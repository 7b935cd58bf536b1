#------------------------------------------------------------------------------
# test_loop.py  lock, phase error and power of the closed loop
#------------------------------------------------------------------------------
import subprocess
import sys

import numpy as np
import pytest

from measure import loop, waves

SUPPLY = 1.8
REFERENCE_PERIOD = 20e-9
FIRST_EDGE = 20e-9


# Edges at whole cycles of phase, phase in cycles
def clock(phase):
    return SUPPLY / 2 * (1 + np.tanh(20 * np.sin(2 * np.pi * phase)))


def write_run(folder, error, duration=1.2e-6, output_hz=900e6, current=-2e-3, swap=False):
    time = np.arange(0.0, duration, 10e-12)
    # both held low until a quarter period before the first edge, as in the deck
    held = time < FIRST_EDGE - REFERENCE_PERIOD / 4
    reference = np.where(held, 0.0, clock((time - FIRST_EDGE) / REFERENCE_PERIOD))
    feedback = np.where(held, 0.0, clock((time - FIRST_EDGE - error(time)) / REFERENCE_PERIOD))
    if swap:
        reference, feedback = feedback, reference
    columns = {
        "time": time,
        "v(ref)": reference,
        "v(feedback)": feedback,
        "v(clk_out)": clock(output_hz * time),
        "v(xpll.vctrl)": np.full_like(time, 1.15),
        "v(vdd)": np.full_like(time, SUPPLY),
        "i(vsupply)": np.full_like(time, current),
    }
    table = np.column_stack(list(columns.values()))
    np.savetxt(folder / loop.DATA, table, fmt="%.9e", header=" ".join(columns), comments="")
    return folder


def decaying(offset=40e-12):
    return lambda time: offset + 1e-9 * np.exp(-np.maximum(time - FIRST_EDGE, 0) / 0.1e-6)


def test_decaying_error_locks(tmp_path):
    figures = loop.judge(waves.read_wrdata(write_run(tmp_path, decaying()) / loop.DATA))
    assert figures["locked"] == 1
    # 1 ns falls under 100 ps once exp(-t / 0.1 us) < 0.06, 0.28 us after the
    # first edge: the reference edge at 0.30 us
    assert figures["lock_time_us"] == pytest.approx(0.30, abs=1e-3)
    assert figures["phase_error_ps"] == pytest.approx(40, abs=2)
    # the error at the first feedback edge, 1.03 ns after the reference's
    assert figures["phase_error_initial_ps"] == pytest.approx(40 + 1000 * np.exp(-1.03e-9 / 0.1e-6), abs=1)
    assert figures["frequency_mhz"] == pytest.approx(900, rel=1e-4)
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_swapped_order_flips_the_sign(tmp_path):
    figures = loop.judge(waves.read_wrdata(write_run(tmp_path, decaying(), swap=True) / loop.DATA))
    assert figures["phase_error_ps"] == pytest.approx(-40, abs=2)
    assert figures["phase_error_initial_ps"] == pytest.approx(-40 - 1000 * np.exp(-1.03e-9 / 0.1e-6), abs=1)


def test_leading_feedback_is_negative(tmp_path):
    figures = loop.judge(waves.read_wrdata(write_run(tmp_path, lambda time: -60e-12 + 0 * time) / loop.DATA))
    assert figures["locked"] == 1
    assert figures["phase_error_ps"] == pytest.approx(-60, abs=2)


def test_ringing_error_is_not_locked(tmp_path):
    ringing = lambda time: 300e-12 * np.sin(2 * np.pi * time / 0.3e-6)
    figures = loop.judge(waves.read_wrdata(write_run(tmp_path, ringing) / loop.DATA))
    assert figures["locked"] == 0


def test_late_lock_with_too_few_cycles_is_not_locked(tmp_path):
    # under 100 ps only from 1.0 us: 9 reference cycles
    late = lambda time: np.where(time < 1.0e-6, 500e-12, 20e-12)
    figures = loop.judge(waves.read_wrdata(write_run(tmp_path, late) / loop.DATA))
    assert figures["locked"] == 0
    assert figures["locked_cycles"] < loop.LEAST_CYCLES


def test_off_frequency_is_not_locked(tmp_path):
    figures = loop.judge(waves.read_wrdata(write_run(tmp_path, decaying(), output_hz=901.8e6) / loop.DATA))
    assert figures["frequency_mhz"] == pytest.approx(901.8, rel=1e-4)
    assert figures["locked"] == 0


def test_missing_feedback_edges_are_not_locked(tmp_path):
    # the divider stops: a feedback edge far from every reference edge
    stopped = lambda time: np.where(time < 0.9e-6, 20e-12, 20e-12 + (time - 0.9e-6) * 1e-1)
    figures = loop.judge(waves.read_wrdata(write_run(tmp_path, stopped) / loop.DATA))
    assert figures["locked"] == 0


def test_repeated_time_points_are_accepted(tmp_path):
    path = write_run(tmp_path, decaying()) / loop.DATA
    lines = path.read_text().splitlines()
    lines.insert(5000, lines[5000])
    path.write_text("\n".join(lines) + "\n")
    assert loop.judge(waves.read_wrdata(path))["locked"] == 1


def test_time_running_backwards_fails(tmp_path):
    path = write_run(tmp_path, decaying()) / loop.DATA
    lines = path.read_text().splitlines()
    lines[5000], lines[5001] = lines[5001], lines[5000]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.MeasureError):
        loop.judge(waves.read_wrdata(path))


def test_missing_column_fails(tmp_path):
    path = write_run(tmp_path, decaying()) / loop.DATA
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(feedback)", "v(xpll.feedback)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.MeasureError):
        loop.judge(waves.read_wrdata(path))


def run_measure(folder):
    return subprocess.run([sys.executable, "-m", "measure.loop", str(folder)], capture_output=True, text=True)


SETTINGS = "band = 5\nband_found = 1\nvctrl_preset_v = 1.14\npreset_frequency_mhz = 918\n"


def test_figures_print_with_the_settings(tmp_path):
    write_run(tmp_path, decaying())
    (tmp_path / loop.LOG).write_text(SETTINGS)
    result = run_measure(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "band = 5" in result.stdout
    assert "locked = 1" in result.stdout
    # 918 MHz against 900 MHz
    assert "frequency_error_initial_pct = 2\n" in result.stdout


def test_initial_frequency_error_has_its_sign(tmp_path):
    write_run(tmp_path, decaying())
    (tmp_path / loop.LOG).write_text(SETTINGS.replace("918", "882"))
    figures = loop.measure(tmp_path)
    assert figures["frequency_error_initial_pct"] == pytest.approx(-2.0, abs=1e-9)


def test_phase_file_holds_every_cycle(tmp_path):
    write_run(tmp_path, decaying())
    (tmp_path / loop.LOG).write_text(SETTINGS)
    figures = loop.measure(tmp_path)
    lines = (tmp_path / loop.PHASES).read_text().splitlines()
    notes = [line for line in lines if line.startswith("#")]
    assert "# frequency_error_initial_pct = 2" in notes
    assert "# vctrl_preset_v = 1.14" in notes
    assert "# reference_start_ns = 20.000000" in notes
    assert any(line.startswith("# run_stop_ns = 1199.99") for line in notes)
    table = np.loadtxt(tmp_path / loop.PHASES, skiprows=len(notes) + 1)
    # reference edges every 20 ns from 20 ns, the last half a period before the end
    assert len(table) == 59
    assert table[:, 0] == pytest.approx(np.arange(59))
    assert table[:, 1] == pytest.approx(FIRST_EDGE + REFERENCE_PERIOD * np.arange(59), abs=1e-12)
    # error of each cycle: 40 ps plus the decaying 1 ns, feedback lagging
    expected = 40e-12 + 1e-9 * np.exp(-(table[:, 1] + table[:, 2] - FIRST_EDGE) / 0.1e-6)
    assert table[:, 2] == pytest.approx(expected, abs=2e-12)
    assert table[0, 2] * 1e12 == pytest.approx(figures["phase_error_initial_ps"], abs=0.01)
    assert table[:, 3] == pytest.approx(1.15)


def test_missing_and_garbled_files_fail(tmp_path):
    assert run_measure(tmp_path).returncode != 0
    # data without its log
    write_run(tmp_path, decaying())
    assert run_measure(tmp_path).returncode != 0
    # log without the preset frequency
    (tmp_path / loop.LOG).write_text(SETTINGS.replace("preset_frequency_mhz = 918\n", ""))
    assert run_measure(tmp_path).returncode != 0
    (tmp_path / loop.LOG).write_text(SETTINGS)
    (tmp_path / loop.DATA).write_text(" time v(ref)\n 0 0.0\n 1e-9 garbled\n 2e-9 1.8\n")
    garbled = run_measure(tmp_path)
    assert garbled.returncode != 0
    assert "measure.loop" in garbled.stderr


def test_zero_preset_frequency_fails(tmp_path):
    write_run(tmp_path, decaying())
    (tmp_path / loop.LOG).write_text(SETTINGS.replace("918", "0"))
    with pytest.raises(waves.MeasureError):
        loop.measure(tmp_path)
