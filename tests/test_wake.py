#------------------------------------------------------------------------------
# test_wake.py  relock time and lock state of the wake run
#------------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure import wake, waves

CASES = pathlib.Path(__file__).parent / "cases"
SUPPLY = 1.8
REFERENCE_PERIOD = 20e-9
FIRST_EDGE = 10e-9
RELEASE = 200e-9
ENABLE = 270e-9
DIVIDER_START = 670e-9


# Edges at whole cycles of phase, phase in cycles
def clock(phase):
    return SUPPLY / 2 * (1 + np.tanh(20 * np.sin(2 * np.pi * phase)))


# A control line from low to high at rise, back low at fall, 100 ps edges
def line(time, rise, fall=np.inf):
    return SUPPLY * (np.clip((time - rise) / 100e-12, 0, 1) - np.clip((time - fall) / 100e-12, 0, 1))


def write_run(folder, locked_at=1.5e-6, stop=None, lag=30e-12, swap=False, output_hz=900e6):
    if stop is None:
        stop = locked_at + 16 * REFERENCE_PERIOD + 1e-9
    time = np.arange(0.0, stop, 20e-12)
    reference = clock((time - FIRST_EDGE) / REFERENCE_PERIOD)
    feedback = np.where(time < DIVIDER_START, 0.0, clock((time - FIRST_EDGE - lag) / REFERENCE_PERIOD))
    if swap:
        reference, feedback = feedback, reference
    columns = {
        "time": time,
        "v(ref)": reference,
        "v(xpll.feedback)": feedback,
        "v(clk_out)": clock(output_hz * time),
        "v(xpll.vctrl)": 1.10 + 0.02 * (time > DIVIDER_START + 1e-9),
        "v(vreg)": np.where(time > ENABLE, 1.0, 0.0),
        "v(standby)": SUPPLY - line(time, RELEASE),
        "v(enable)": line(time, ENABLE),
        "v(precharge)": line(time, ENABLE, DIVIDER_START),
        "v(reset_b)": line(time, DIVIDER_START),
        "v(locked)": line(time, locked_at),
        "v(vdd)": np.full_like(time, SUPPLY),
    }
    table = np.column_stack(list(columns.values()))
    np.savetxt(folder / wake.DATA, table, fmt="%.9e", header=" ".join(columns), comments="")
    return folder


def judge(folder):
    return wake.judge(waves.read_wrdata(folder / wake.DATA))


def test_relock_from_release_to_locked(tmp_path):
    figures = judge(write_run(tmp_path))
    # both edges at mid-ramp, 50 ps after the start of each line's ramp
    assert figures["relock_us"] == pytest.approx(1.3, abs=1e-4)
    assert figures["lock_detected"] == 1
    assert figures["locked_cycles_after"] == 16
    assert figures["enable_us"] == pytest.approx(0.07, abs=1e-4)
    assert figures["precharge_us"] == pytest.approx(0.40, abs=1e-4)
    assert figures["divider_start_us"] == pytest.approx(0.47, abs=1e-4)
    assert figures["vctrl_precharge_v"] == pytest.approx(1.10, abs=1e-3)
    assert figures["vctrl_end_v"] == pytest.approx(1.12, abs=1e-3)
    assert figures["phase_error_ps"] == pytest.approx(30, abs=2)
    assert figures["frequency_mhz"] == pytest.approx(900, rel=1e-3)


def test_later_lock_is_longer(tmp_path):
    assert judge(write_run(tmp_path, locked_at=3.1e-6))["relock_us"] == pytest.approx(2.9, abs=1e-4)


def test_leading_feedback_is_negative(tmp_path):
    assert judge(write_run(tmp_path, lag=-45e-12))["phase_error_ps"] == pytest.approx(-45, abs=2)


def test_swapped_clocks_flip_the_sign(tmp_path):
    assert judge(write_run(tmp_path, swap=True))["phase_error_ps"] == pytest.approx(-30, abs=2)


def test_half_frequency_is_seen(tmp_path):
    assert judge(write_run(tmp_path, output_hz=450e6))["frequency_mhz"] == pytest.approx(450, rel=1e-3)


def test_no_lock_counts_the_whole_run(tmp_path):
    figures = judge(write_run(tmp_path, locked_at=np.inf, stop=RELEASE + 5.25e-6))
    assert figures["lock_detected"] == 0
    assert figures["relock_us"] == pytest.approx(5.25, abs=1e-4)


def test_no_lock_in_a_short_run_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="short of"):
        judge(write_run(tmp_path, locked_at=np.inf, stop=3e-6))


def test_locked_before_release_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="before the standby release"):
        judge(write_run(tmp_path, locked_at=100e-9, stop=1e-6))


def test_missing_column_fails(tmp_path):
    write_run(tmp_path)
    data = waves.read_wrdata(tmp_path / wake.DATA)
    del data["v(locked)"]
    with pytest.raises(waves.MeasureError, match="lacks v\\(locked\\)"):
        wake.judge(data)


def test_garbled_file_fails():
    with pytest.raises(waves.MeasureError, match="unparsed line"):
        wake.measure(CASES / "wake_garbled")


def test_missing_file_fails_on_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.wake", str(tmp_path)], capture_output=True, text=True,
                          cwd=pathlib.Path(__file__).parent.parent)
    assert done.returncode == 1
    assert "missing data file" in done.stderr
    assert "relock_us" not in done.stdout
