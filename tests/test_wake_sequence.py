#------------------------------------------------------------------------------
# test_wake_sequence.py  reset to relock figures of the whole sequence run
#------------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure import wake_sequence, waves

CASES = pathlib.Path(__file__).parent / "cases"
SUPPLY = 1.8
PERIOD = 20e-9
FIRST_EDGE = 10e-9
RESET = 20e-9
STEP = 50e-12
OUTPUT_HZ = 900e6


def tap(code):
    return (0.47 + 0.02 * code) * SUPPLY


def edge(cycle, delay=1e-9):
    """A logic output's change, delay after the rising reference edge of a cycle."""
    return FIRST_EDGE + cycle * PERIOD + delay


def clock(phase):
    return SUPPLY / 2 * (1 + np.tanh(20 * np.sin(2 * np.pi * phase)))


def ramp(time, start):
    return np.clip((time - start) / 100e-12, 0, 1)


def steps(time, changes, first):
    """A line through 100 ps ramps from a first value to each (time, value) in turn."""
    value = np.full_like(time, float(first))
    for start, level in sorted(changes):
        value = value + (level - value) * ramp(time, start)
    return value


def sequence(lock=30, standby=43, release=53, relock=70, stop=90, bands=((4, 5), (5, 12)), accepted=5,
             first_code=7, reloaded=(5, 7), second_code=7, first_vctrl=1.12, second_vctrl=1.13,
             output_hz=OUTPUT_HZ, stray=(), cut=(), step=STEP):
    """A whole sequence in reference cycles: wake, search over bands as
    (band, first cycle), acquire, lock and capture, standby asked and
    released by the system a few ns after a reference edge, wake with the
    reloaded (band, code), relock and capture. clk_out passes whole pulses
    while locked, plus stray pulses (start, width); cut narrows the n-th
    passed pulse as (n, width)."""
    stop_time = FIRST_EDGE + stop * PERIOD
    time = np.arange(0.0, stop_time, step)
    events = [(1, 1, 4, 7, 0, 0, 0, 0), (2, 2, 4, 7, 1, 1, 0, 0)]
    for band, first in bands:
        events += [(first, 3, band, 5, 1, 0, 1, 0), (first + 3, 4, band, 5, 1, 0, 1, 0),
                   (first + 5, 5, band, 9, 1, 0, 1, 0)]
    events += [(bands[-1][1] + 7, 6, accepted, 5, 1, 0, 1, 0)]
    if lock is not None:
        events += [(lock, 8, accepted, 8, 1, 0, 1, 1), (lock + 3, 8, accepted, 12, 1, 0, 1, 1),
                   (lock + 6, 8, accepted, first_code, 1, 0, 1, 1), (lock + 8, 9, accepted, first_code, 1, 0, 1, 1)]
    if standby is not None:
        events += [(standby + 2, 9, accepted, first_code, 1, 0, 1, 0),
                   (standby + 3, 0, accepted, first_code, 0, 0, 0, 0)]
        events += [(release + 2, 2, reloaded[0], reloaded[1], 1, 1, 0, 0),
                   (release + 5, 6, reloaded[0], 5, 1, 0, 1, 0)]
        if relock is not None:
            events += [(relock, 8, reloaded[0], 8, 1, 0, 1, 1),
                       (relock + 6, 9, reloaded[0], second_code, 1, 0, 1, 1)]
    events = [event for event in events if event[0] < stop]

    names = ("state", "band", "dac", "enable", "precharge", "reset_b", "locked")
    columns = {"time": time, "v(ref)": clock((time - FIRST_EDGE) / PERIOD)}
    lines = {}
    for index, name in enumerate(names):
        lines[name] = steps(time, [(edge(event[0]), event[index + 1]) for event in events[1:]], events[0][index + 1])
    for name, bits in (("state", 4), ("band", 3), ("dac", 4)):
        level = np.rint(lines[name]).astype(int)
        for bit in range(bits):
            # bits switch together with the code's ramp
            columns[f"v({name}{bit})" if name != "state" else f"v(state{bit})"] = SUPPLY * ((level >> bit) & 1)
    for name in ("enable", "precharge", "reset_b", "locked"):
        columns[f"v({name})"] = SUPPLY * lines[name]
    columns["v(xpll.v_dac)"] = tap(lines["dac"])
    columns["v(reset_n)"] = SUPPLY * ramp(time, RESET)
    if standby is not None:
        columns["v(standby)"] = SUPPLY * (ramp(time, edge(standby, 2e-9)) - ramp(time, edge(release, 2e-9)))
    else:
        columns["v(standby)"] = np.zeros_like(time)
    columns["v(xpll.vctrl)"] = np.where(time < edge(release if standby is not None else stop), first_vctrl,
                                        second_vctrl)
    columns["v(vreg)"] = columns["v(xpll.vctrl)"] * lines["enable"]
    columns["v(cal_fail)"] = np.zeros_like(time)
    columns["v(lost_lock)"] = np.zeros_like(time)
    columns["v(vdd)"] = np.full_like(time, SUPPLY)

    # clk_out: whole pulses from 2.5 ns after locked rises to 3 ns after it falls
    period = 1 / output_hz
    opens = waves.crossings(time, columns["v(locked)"], SUPPLY / 2, "rise")
    closes = list(waves.crossings(time, columns["v(locked)"], SUPPLY / 2, "fall")) + [stop_time]
    spans = []
    for start in opens:
        close = min(edge for edge in closes if edge > start)
        first = np.ceil((start + 2.5e-9) / period) * period
        spans += [(edge, period / 2) for edge in np.arange(first, close + 3e-9 - period / 2, period)]
    for index, width in cut:
        spans[index] = (spans[index][0], width)
    spans += list(stray)
    columns["v(clk_out)"] = sum((SUPPLY * (ramp(time, start) - ramp(time, start + width)) for start, width in spans),
                                np.zeros_like(time))
    return columns


def measure(**settings):
    return wake_sequence.measure_run(sequence(**settings))


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------
def test_whole_sequence_gives_every_figure():
    figures = measure()
    # locked's rise at mid-ramp, 1.05 ns after the edge of cycle 30, less the reset's 20.05 ns
    assert figures["search_to_lock_us"] == pytest.approx(0.591, abs=1e-4)
    assert figures["search_start_us"] == pytest.approx(0.08995, abs=1e-4)
    assert figures["bands_searched"] == 2
    assert figures["search_first_band"] == 4
    assert figures["search_last_band"] == 5
    assert figures["accepted_band"] == 5
    assert figures["first_lock_detected"] == 1
    assert figures["first_band"] == 5
    assert figures["first_code"] == 7
    assert figures["first_vctrl_v"] == pytest.approx(1.12, abs=1e-6)
    assert figures["first_vctrl_over_tap_mv"] == pytest.approx(22.0, abs=0.01)
    assert figures["first_frequency_mhz"] == pytest.approx(900, rel=1e-4)
    assert figures["first_lock_rises"] == 1
    assert figures["codes_held_in_standby"] == 1
    assert figures["standby_us"] == pytest.approx(0.2, abs=1e-4)
    assert figures["enable_after_locked_ns"] == pytest.approx(20, abs=0.01)
    assert figures["reloaded_band"] == 5
    assert figures["reloaded_code"] == 7
    assert figures["wake_search"] == 0
    # from the release, 2.05 ns after the edge of cycle 53, to locked at cycle 70
    assert figures["relock_us"] == pytest.approx(0.339, abs=1e-4)
    assert figures["wake_divider_start_us"] == pytest.approx(0.099, abs=1e-4)
    assert figures["relock_detected"] == 1
    assert figures["second_band"] == 5
    assert figures["second_code"] == 7
    assert figures["second_vctrl_v"] == pytest.approx(1.13, abs=1e-6)
    assert figures["second_frequency_mhz"] == pytest.approx(900, rel=1e-4)
    assert figures["pulses_before_first_lock"] == 0
    assert figures["pulses_before_relock"] == 0
    assert figures["pulses_after_unlock"] == 0
    assert figures["runts"] == 0
    assert figures["narrowest_pct"] == pytest.approx(50, abs=1)
    assert figures["cal_fail"] == 0


def test_timeline_of_standby_and_wake():
    figures = measure()
    # request 2 ns after the edge of cycle 43, standby state from the edge of cycle 46
    assert figures["standby_asked_us"] == pytest.approx(0.852, abs=1e-4)
    assert figures["standby_entered_us"] == pytest.approx(0.90995, abs=1e-4)
    assert figures["release_us"] == pytest.approx(1.052, abs=1e-4)
    # wake state from the edge of cycle 55, 37.95 ns after the release
    assert figures["wake_entered_after_release_us"] == pytest.approx(0.03795, abs=1e-4)
    assert figures["relock_at_us"] == pytest.approx(1.391, abs=1e-4)


def test_later_standby_entry_and_wake_are_seen():
    figures = measure(standby=45, release=56, relock=73)
    assert figures["standby_entered_us"] == pytest.approx(0.94995, abs=1e-4)
    assert figures["release_us"] == pytest.approx(1.112, abs=1e-4)
    assert figures["relock_at_us"] == pytest.approx(1.451, abs=1e-4)


def test_standby_state_never_entered_fails():
    data = sequence()
    time = data["time"]
    # the state's top bit held high from the request on: state 8 where standby (0) was
    data["v(state3)"] = np.where(time > edge(43), SUPPLY, data["v(state3)"])
    data["v(state3)"] = np.where(time > edge(55), sequence()["v(state3)"], data["v(state3)"])
    with pytest.raises(waves.MeasureError, match="no standby state"):
        wake_sequence.measure_run(data)


def test_half_frequency_is_seen():
    figures = measure(output_hz=OUTPUT_HZ / 2)
    assert figures["first_frequency_mhz"] == pytest.approx(450, rel=1e-4)
    assert figures["second_frequency_mhz"] == pytest.approx(450, rel=1e-4)


def test_later_relock_is_longer():
    assert measure(relock=80)["relock_us"] == pytest.approx(0.539, abs=1e-4)


def test_relock_counts_from_the_release_not_the_request():
    # a longer standby with the same lock detect leaves less to the relock
    assert measure(release=58, relock=70)["relock_us"] == pytest.approx(0.239, abs=1e-4)


def test_later_first_lock_is_longer():
    assert measure(lock=34)["search_to_lock_us"] == pytest.approx(0.671, abs=1e-4)


def test_vctrl_below_the_tap_is_negative():
    assert measure(first_vctrl=1.08)["first_vctrl_over_tap_mv"] == pytest.approx(-18.0, abs=0.01)


def test_codes_of_each_capture_are_their_own():
    figures = measure(first_code=6, reloaded=(5, 6), second_code=8)
    assert figures["first_code"] == 6
    assert figures["reloaded_code"] == 6
    assert figures["second_code"] == 8


def test_three_bands_are_counted_in_order():
    figures = measure(bands=((4, 5), (5, 12), (6, 19)), accepted=6, lock=34, reloaded=(6, 7))
    assert figures["bands_searched"] == 3
    assert figures["search_last_band"] == 6
    assert figures["first_band"] == 6
    assert figures["reloaded_band"] == 6


#------------------------------------------------------------------------------
# clk_out
#------------------------------------------------------------------------------
def test_stray_pulses_before_each_lock_are_counted():
    figures = measure(stray=[(300e-9, 0.55e-9), (1200e-9, 0.55e-9)])
    assert figures["pulses_before_first_lock"] == 1
    assert figures["pulses_before_relock"] == 1


def test_narrowest_pulse_is_the_worst_of_both_locks():
    # the passed pulses of the first lock come first, 0.2 ns and 0.3 ns either way
    count_first = measure()["pulses_locked"]
    first_lock = measure(cut=[(3, 0.2e-9), (count_first - 30, 0.3e-9)])
    second_lock = measure(cut=[(3, 0.3e-9), (count_first - 30, 0.2e-9)])
    assert first_lock["runts"] == 2
    assert second_lock["runts"] == 2
    assert first_lock["narrowest_pct"] == pytest.approx(18, abs=0.5)
    assert second_lock["narrowest_pct"] == pytest.approx(18, abs=0.5)


#------------------------------------------------------------------------------
# Runs that stop short
#------------------------------------------------------------------------------
def test_no_first_lock_gives_the_search_alone():
    figures = measure(lock=None, standby=None, stop=60)
    assert figures["first_lock_detected"] == 0
    assert figures["search_to_lock_us"] == pytest.approx((FIRST_EDGE + 60 * PERIOD - RESET) * 1e6, abs=1e-3)
    assert "relock_us" not in figures


def test_no_relock_counts_the_whole_run():
    figures = measure(relock=None, stop=53 + 262, step=100e-12)
    assert figures["relock_detected"] == 0
    assert figures["relock_us"] == pytest.approx(262 * 0.02 - 0.00205, abs=1e-3)


def test_no_relock_in_a_short_run_fails():
    with pytest.raises(waves.MeasureError, match="short of"):
        measure(relock=None, stop=80)


def test_capture_that_never_ends_fails():
    with pytest.raises(waves.MeasureError, match="no locked state"):
        measure(relock=None, standby=None, lock=30, stop=37)


def test_standby_asked_twice_fails():
    data = sequence()
    time = data["time"]
    data["v(standby)"] = data["v(standby)"] + SUPPLY * (ramp(time, edge(80, 2e-9)) - ramp(time, edge(82, 2e-9)))
    with pytest.raises(waves.MeasureError, match="standby crosses half the supply 2 times"):
        wake_sequence.measure_run(data)


def test_missing_column_fails():
    data = sequence()
    del data["v(locked)"]
    with pytest.raises(waves.MeasureError, match="lacks v\\(locked\\)"):
        wake_sequence.measure_run(data)


def test_garbled_file_fails():
    with pytest.raises(waves.MeasureError, match="unparsed line"):
        wake_sequence.measure(CASES / "wake_sequence_garbled")


def test_missing_file_fails_on_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.wake_sequence", str(tmp_path)], capture_output=True,
                          text=True, cwd=pathlib.Path(__file__).parent.parent)
    assert done.returncode == 1
    assert "missing data file" in done.stderr
    assert "relock_us" not in done.stdout


def test_folder_gives_the_figures_on_the_command_line(tmp_path):
    data = sequence()
    table = np.column_stack(list(data.values()))
    np.savetxt(tmp_path / wake_sequence.DATA, table, fmt="%.9e", header=" ".join(data), comments="")
    done = subprocess.run([sys.executable, "-m", "measure.wake_sequence", str(tmp_path)], capture_output=True,
                          text=True, cwd=pathlib.Path(__file__).parent.parent)
    assert done.returncode == 0, done.stderr
    assert "relock_us = 0.339" in done.stdout
