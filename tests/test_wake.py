#------------------------------------------------------------------------------
# test_wake.py  relock time, wake sequence and first cycles of the wake runs
#------------------------------------------------------------------------------
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import wake, waves

CASES = pathlib.Path(__file__).parent / "cases"
SUPPLY = 1.8
REFERENCE_PERIOD = 20e-9
FIRST_EDGE = 10e-9
RELEASE = 120e-9
ENABLE = 170e-9
# reset_b rises 1 ns after a reference edge, as from the logic's flip-flop
DIVIDER_START = 571e-9
STEP = 20e-12


# Edges at whole cycles of phase, phase in cycles
def clock(phase):
    return SUPPLY / 2 * (1 + np.tanh(20 * np.sin(2 * np.pi * phase)))


# A control line from low to high at rise, back low at fall, 100 ps edges
def line(time, rise, fall=np.inf):
    return SUPPLY * (np.clip((time - rise) / 100e-12, 0, 1) - np.clip((time - fall) / 100e-12, 0, 1))


def sequence(time, locked_at):
    return {
        "v(standby)": SUPPLY - line(time, RELEASE),
        "v(enable)": line(time, ENABLE),
        "v(precharge)": line(time, ENABLE, DIVIDER_START),
        "v(reset_b)": line(time, DIVIDER_START),
        "v(locked)": line(time, locked_at),
        "v(vdd)": np.full_like(time, SUPPLY),
    }


def save(path, columns):
    table = np.column_stack(list(columns.values()))
    np.savetxt(path, table, fmt="%.9e", header=" ".join(columns), comments="")


def write_settle(folder, locked_at=1.5e-6, stop=None, lag=30e-12, swap=False, frequency_ghz=0.9, band_step=np.inf):
    if stop is None:
        stop = locked_at + 16.5 * REFERENCE_PERIOD
    time = np.arange(0.0, stop, STEP)
    reference = clock((time - FIRST_EDGE) / REFERENCE_PERIOD)
    feedback = np.where(time < DIVIDER_START, SUPPLY, clock((time - FIRST_EDGE - lag) / REFERENCE_PERIOD))
    if swap:
        reference, feedback = feedback, reference
    save(folder / wake.SETTLE, {"time": time, "v(ref)": reference, "v(feedback)": feedback,
                                "v(vctrl)": 1.10 + 0.02 * (time > DIVIDER_START + 1e-9),
                                "v(xclock.frequency)": np.full_like(time, frequency_ghz),
                                # band 5, or 4 after band_step
                                "v(band2)": np.full_like(time, SUPPLY), "v(band1)": np.zeros_like(time),
                                "v(band0)": SUPPLY - line(time, band_step),
                                **sequence(time, locked_at)})
    return folder


def write_full(folder, locked_at=1.6e-6, lag=-20e-12, output_hz=900e6):
    stop = locked_at + 16.5 * REFERENCE_PERIOD
    time = np.arange(0.0, stop, STEP)
    save(folder / wake.FULL, {
        "time": time,
        "v(ref)": clock((time - FIRST_EDGE) / REFERENCE_PERIOD),
        "v(feedback)": np.where(time < DIVIDER_START, SUPPLY, clock((time - FIRST_EDGE - lag) / REFERENCE_PERIOD)),
        "v(clk_out)": clock(output_hz * time),
        "v(xpll.vctrl)": np.full_like(time, 1.12),
        "v(vreg)": np.where(time > ENABLE, 1.1, 0.0),
        **sequence(time, locked_at),
    })
    return folder


def write_cycles(folder, start_hz=860e6, end_hz=880e6, vctrl_step=0.01, count=18, lag=-0.5e-9, stray=()):
    """Transistor run to ten reference cycles after the divider start; the
    ring sweeps linearly from start_hz to end_hz over the ten cycles, clk_div
    follows it and clk_out stays low but for stray pulses (start, width)."""
    stop = DIVIDER_START + 10.5 * REFERENCE_PERIOD
    time = np.arange(0.0, stop, STEP)
    first = FIRST_EDGE + REFERENCE_PERIOD * np.ceil((DIVIDER_START - FIRST_EDGE) / REFERENCE_PERIOD)
    span = 10 * REFERENCE_PERIOD
    elapsed = np.clip(time - first, 0, span)
    rate = (end_hz - start_hz) / span
    output_phase = np.where(time < first, start_hz * (time - first), start_hz * elapsed + 0.5 * rate * elapsed ** 2)
    # feedback rises every count output cycles, lag after the first reference edge
    feedback_phase = np.where(time < DIVIDER_START, 0.25,
                              (output_phase - start_hz * lag) / count)
    save(folder / wake.CYCLES, {
        "time": time,
        "v(ref)": clock((time - FIRST_EDGE) / REFERENCE_PERIOD),
        "v(feedback)": clock(feedback_phase),
        "v(clk_out)": sum((line(time, start, start + width) for start, width in stray), np.zeros_like(time)),
        "v(xpll.clk_div)": clock(output_phase),
        "v(xpll.vctrl)": 1.10 + vctrl_step * elapsed / span,
        "v(vreg)": np.where(time > ENABLE, 1.08, 0.0),
        **sequence(time, np.inf),
    })
    return folder


GATE_LOCK = 0.9e-6
GATE_UNLOCK = GATE_LOCK + 5 * REFERENCE_PERIOD + 1e-9


def write_gate(folder, locked_at=GATE_LOCK, unlocked_at=GATE_UNLOCK, enable_fall=GATE_UNLOCK + REFERENCE_PERIOD,
               stray=(), open_delay=2.5e-9, close_delay=3.2e-9, cut=None):
    """Gate run: clk_out at 900 MHz passes whole pulses from open_delay after
    locked rises to close_delay after it falls, plus stray pulses; cut sets
    the width of the n-th passed pulse as (n, width)."""
    stop = unlocked_at + 12 * REFERENCE_PERIOD
    time = np.arange(0.0, stop, 5e-12)
    period = 1 / 900e6
    spans = []
    if np.isfinite(locked_at):
        first = np.ceil((locked_at + open_delay) / period) * period
        spans = [(edge, period / 2) for edge in np.arange(first, unlocked_at + close_delay - period / 2, period)]
    if cut:
        spans[cut[0]] = (spans[cut[0]][0], cut[1])
    spans += list(stray)
    clk_out = sum((line(time, start, start + width) for start, width in spans), np.zeros_like(time))
    save(folder / wake.GATE, {
        "time": time,
        "v(clk_out)": clk_out,
        "v(locked)": line(time, locked_at, unlocked_at),
        "v(enable)": line(time, ENABLE, enable_fall),
        "v(reset_b)": line(time, DIVIDER_START, unlocked_at),
        "v(standby_release)": SUPPLY - line(time, RELEASE),
        "v(vdd)": np.full_like(time, SUPPLY),
    })
    return folder


def gate(folder):
    return wake.gate_run(waves.read_wrdata(folder / wake.GATE))


def write_fit(folder):
    shutil.copy(CASES / "wake_fit.log", folder / wake.FIT)
    return folder


def settle(folder):
    return wake.settle(waves.read_wrdata(folder / wake.SETTLE))


def cycles(folder):
    return wake.first_cycles(waves.read_wrdata(folder / wake.CYCLES))


#------------------------------------------------------------------------------
# Settling run
#------------------------------------------------------------------------------
def test_relock_from_release_to_locked(tmp_path):
    figures = settle(write_settle(tmp_path))
    # both edges at mid-ramp, 50 ps after the start of each line's ramp
    assert figures["relock_us"] == pytest.approx(1.38, abs=1e-4)
    assert figures["lock_detected"] == 1
    assert figures["locked_cycles_after"] == 16
    assert figures["divider_start_us"] == pytest.approx(0.451, abs=1e-4)
    assert figures["vctrl_end_v"] == pytest.approx(1.12, abs=1e-3)
    assert figures["phase_error_ps"] == pytest.approx(30, abs=2)
    assert figures["frequency_mhz"] == pytest.approx(900, rel=1e-6)


def test_later_lock_is_longer(tmp_path):
    assert settle(write_settle(tmp_path, locked_at=3.1e-6))["relock_us"] == pytest.approx(2.98, abs=1e-4)


def test_leading_feedback_is_negative(tmp_path):
    assert settle(write_settle(tmp_path, lag=-45e-12))["phase_error_ps"] == pytest.approx(-45, abs=2)


def test_swapped_clocks_flip_the_sign(tmp_path):
    assert settle(write_settle(tmp_path, swap=True))["phase_error_ps"] == pytest.approx(-30, abs=2)


def test_half_frequency_is_seen(tmp_path):
    assert settle(write_settle(tmp_path, frequency_ghz=0.45))["frequency_mhz"] == pytest.approx(450, rel=1e-6)


def test_no_lock_counts_the_whole_run(tmp_path):
    figures = settle(write_settle(tmp_path, locked_at=np.inf, stop=RELEASE + 5.25e-6))
    assert figures["lock_detected"] == 0
    assert figures["relock_us"] == pytest.approx(5.25, abs=1e-4)


def test_no_lock_in_a_short_run_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="short of"):
        settle(write_settle(tmp_path, locked_at=np.inf, stop=3e-6))


def test_band_change_after_the_wake_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="band0 changes after the wake"):
        settle(write_settle(tmp_path, band_step=1.0e-6))


def test_locked_before_release_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="before the standby release"):
        settle(write_settle(tmp_path, locked_at=100e-9, stop=1e-6))


def test_missing_column_fails(tmp_path):
    write_settle(tmp_path)
    data = waves.read_wrdata(tmp_path / wake.SETTLE)
    del data["v(locked)"]
    with pytest.raises(waves.MeasureError, match="lacks v\\(locked\\)"):
        wake.settle(data)


#------------------------------------------------------------------------------
# First cycles on transistors
#------------------------------------------------------------------------------
def test_slow_start_corrected_upwards(tmp_path):
    figures = cycles(write_cycles(tmp_path))
    assert figures["count_min"] == 18
    assert figures["count_max"] == 18
    assert figures["divider_start_us"] == pytest.approx(0.451, abs=1e-4)
    assert figures["enable_us"] == pytest.approx(0.05, abs=1e-4)
    assert figures["precharge_us"] == pytest.approx(0.401, abs=1e-4)
    assert figures["vctrl_precharge_v"] == pytest.approx(1.10, abs=1e-4)
    assert figures["phase_error_first_ns"] == pytest.approx(-0.5, abs=0.02)
    # mean over the first and the ninth cycle of a linear sweep
    assert figures["frequency_first_mhz"] == pytest.approx(861, abs=0.5)
    assert figures["frequency_last_mhz"] == pytest.approx(877, abs=0.5)
    assert figures["correction_right_sign"] == 1


def test_fast_start_corrected_downwards(tmp_path):
    figures = cycles(write_cycles(tmp_path, start_hz=940e6, end_hz=920e6, vctrl_step=-0.01))
    assert figures["frequency_first_mhz"] == pytest.approx(939, abs=0.5)
    assert figures["correction_right_sign"] == 1


def test_correction_the_wrong_way_is_seen(tmp_path):
    figures = cycles(write_cycles(tmp_path, start_hz=860e6, end_hz=850e6, vctrl_step=-0.01))
    assert figures["correction_right_sign"] == 0


def test_control_voltage_against_frequency_is_seen(tmp_path):
    assert cycles(write_cycles(tmp_path, vctrl_step=-0.01))["correction_right_sign"] == 0


def test_wrong_count_is_seen(tmp_path):
    figures = cycles(write_cycles(tmp_path, count=17, start_hz=850e6, end_hz=850e6))
    assert figures["count_min"] == 17
    assert figures["count_max"] == 17


def test_stray_clk_out_pulse_in_the_wake_is_counted(tmp_path):
    figures = cycles(write_cycles(tmp_path, stray=[(300e-9, 0.5e-9)]))
    assert figures["clk_out_pulses"] == 1
    # a lone pulse has no period around it, so it is a runt too
    assert figures["clk_out_runts"] == 1
    assert figures["count_min"] == 18


#------------------------------------------------------------------------------
# Gate run
#------------------------------------------------------------------------------
def test_gate_run_opens_and_closes(tmp_path):
    figures = gate(write_gate(tmp_path))
    assert figures["pulses_before_lock"] == 0
    assert figures["pulses_after_unlock"] == 0
    assert figures["runts"] == 0
    assert figures["narrowest_pct"] == pytest.approx(50, abs=1)
    # 2.5 ns and the rest of the 900 MHz cycle, from the middle of locked's edge
    assert 2.5 <= figures["open_delay_ns"] <= 2.5 + 1.12
    assert figures["close_delay_ns"] == pytest.approx(3.2, abs=0.6)
    assert figures["locked_us"] == pytest.approx(0.78, abs=1e-3)
    assert figures["enable_after_locked_ns"] == pytest.approx(20, abs=0.01)
    assert figures["period_ns"] == pytest.approx(1.1111, abs=1e-3)


def test_gate_run_counts_runts_of_either_level(tmp_path):
    assert gate(write_gate(tmp_path, cut=(0, 0.2e-9)))["runts"] == 1
    # a first pulse 0.95 of a period wide leaves a low level of 0.16 of one
    assert gate(write_gate(tmp_path, cut=(0, 0.95e-9)))["runts"] == 1


def test_gate_run_pulses_outside_lock_are_counted(tmp_path):
    figures = gate(write_gate(tmp_path, stray=[(400e-9, 0.55e-9), (GATE_UNLOCK + 30e-9, 0.55e-9)]))
    assert figures["pulses_before_lock"] == 1
    assert figures["pulses_after_unlock"] == 1


def test_folder_adds_pulses_and_runts_of_both_runs(tmp_path):
    write_settle(tmp_path)
    write_fit(tmp_path)
    write_cycles(tmp_path, stray=[(300e-9, 0.5e-9)])
    write_gate(tmp_path, stray=[(400e-9, 0.55e-9)], cut=(3, 0.2e-9))
    figures = wake.measure(tmp_path)
    assert figures["clk_out_pulses_before_lock"] == 2
    # the lone pulse of the wake has no period around it; the stray one of the
    # gate run is as wide as the clock's pulses; the cut one is a runt
    assert figures["clk_out_runts"] == 2


def test_gate_run_without_lock_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="not once each"):
        gate(write_gate(tmp_path, locked_at=np.inf, unlocked_at=2e-6))


def test_gate_that_never_opens_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="stays low while locked"):
        gate(write_gate(tmp_path, open_delay=200e-9))


def test_gate_run_enable_that_never_falls_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="enable falls 0 times"):
        gate(write_gate(tmp_path, enable_fall=np.inf))


def test_missing_gate_file_fails(tmp_path):
    write_fit(write_cycles(write_settle(tmp_path)))
    with pytest.raises(waves.MeasureError, match="missing data file"):
        wake.measure(tmp_path)


#------------------------------------------------------------------------------
# The folder
#------------------------------------------------------------------------------
def test_folder_gives_every_figure(tmp_path):
    figures = wake.measure(write_gate(write_fit(write_cycles(write_settle(tmp_path)))))
    assert figures["relock_us"] == pytest.approx(1.38, abs=1e-4)
    assert figures["transistor_correction_right_sign"] == 1
    assert figures["clk_out_pulses_before_lock"] == 0
    assert figures["clk_out_pulses_after_unlock"] == 0
    assert figures["clk_out_runts"] == 0
    assert figures["gate_pulses_locked"] > 80
    assert figures["fit_frequency2"] == pytest.approx(862.88e6)
    assert figures["fit_first_cycles"] == pytest.approx(17.4455)


def test_whole_transistor_run_gives_the_settling_figures(tmp_path):
    figures = wake.measure(write_full(tmp_path))
    assert figures["relock_us"] == pytest.approx(1.48, abs=1e-4)
    assert figures["locked_cycles_after"] == 16
    assert figures["phase_error_ps"] == pytest.approx(-20, abs=2)
    assert figures["frequency_mhz"] == pytest.approx(900, rel=1e-3)
    assert "transistor_count_min" not in figures


def test_missing_fit_figure_fails(tmp_path):
    write_gate(write_cycles(write_settle(tmp_path)))
    (tmp_path / wake.FIT).write_text("fit_vctrl1 = 1.026\n")
    with pytest.raises(waves.MeasureError, match="no value for fit_frequency1"):
        wake.measure(tmp_path)


def test_garbled_file_fails():
    with pytest.raises(waves.MeasureError, match="unparsed line"):
        wake.measure(CASES / "wake_garbled")


def test_missing_file_fails_on_the_command_line(tmp_path):
    write_fit(tmp_path)
    done = subprocess.run([sys.executable, "-m", "measure.wake", str(tmp_path)], capture_output=True, text=True,
                          cwd=pathlib.Path(__file__).parent.parent)
    assert done.returncode == 1
    assert "missing data file" in done.stderr
    assert "relock_us" not in done.stdout
