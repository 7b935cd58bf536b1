#------------------------------------------------------------------------------
# test_divider.py  ratio counting of the divider bench
#------------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from measure import divider
from measure.waves import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 1e-9
RISE = 100e-12
HIGH = 1.8


# Trapezoid pulses starting at the given times, each width long
def pulses(time, starts, width):
    value = np.zeros_like(time)
    for start in starts:
        rising = np.clip((time - start) / RISE, 0.0, 1.0)
        falling = np.clip((time - start - width) / RISE, 0.0, 1.0)
        value += HIGH * (rising - falling)
    return value


# Input clock with the listed cycles left out, feedback after every ratio-th input edge from reset release
def edge_train(ratio, periods=6, swallowed=(), feedback_widths=None, delay=150e-12, release=3.5e-9):
    cycles = ratio * (periods + 1) + 4
    time = np.arange(0.0, (cycles + 2) * PERIOD, PERIOD / 100)
    clock_starts = [cycle * PERIOD for cycle in range(1, cycles + 1) if cycle not in swallowed]
    clock = pulses(time, clock_starts, PERIOD / 2)
    feedback_starts = [cycle * PERIOD + delay for cycle in range(5, cycles + 1, ratio)]
    widths = feedback_widths or [PERIOD]
    feedback = sum(pulses(time, [start], widths[index % len(widths)]) for index, start in enumerate(feedback_starts))
    reset_b = pulses(time, [release], time[-1])
    return time, clock, feedback, reset_b


def write_run(path, time, clock, feedback, reset_b, buffer_current=-0.5e-3, regulated_current=-0.1e-3, divider_current=-0.2e-3):
    names = ["time", "v(clk_div)", "v(feedback)", "v(reset_b)", "i(vbuffer)", "i(vdivider)", "i(vregulated)"]
    columns = [time, clock, feedback, reset_b, np.full_like(time, buffer_current), np.full_like(time, divider_current),
               np.full_like(time, regulated_current)]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    path.write_text(" ".join(names) + "\n" + rows + "\n")


def write_folder(folder, swallowed_ratio=None):
    for ratio in divider.RATIOS:
        swallowed = (3 * ratio + 4,) if ratio == swallowed_ratio else ()
        write_run(folder / f"divider_{ratio}.dat", *edge_train(ratio, swallowed=swallowed))


def test_known_train_counts_its_ratio():
    counts = divider.period_counts(*edge_train(13))
    assert counts == [13] * 5
    assert divider.worst_count(13, counts) == 13


def test_swallowed_edge_is_a_miscount():
    counts = divider.period_counts(*edge_train(13, swallowed=(3 * 13 + 4,)))
    assert sorted(counts) == [12, 13, 13, 13, 13]
    assert divider.worst_count(13, counts) == 12


def test_feedback_timed_by_its_rising_edge():
    # pulse widths of 1 and 4 cycles: falling edges would give 16 and 10
    assert divider.period_counts(*edge_train(13, feedback_widths=[PERIOD, 4 * PERIOD])) == [13] * 5


def test_input_counted_on_its_rising_edge():
    # a clock of 20% duty with edges 200 ps away from the feedback edge
    time, _, _, reset_b = edge_train(11)
    clock = pulses(time, [cycle * PERIOD for cycle in range(1, 11 * 7 + 5)], 0.2 * PERIOD)
    feedback = pulses(time, [cycle * PERIOD + 0.4 * PERIOD for cycle in range(5, 11 * 7 + 5, 11)], PERIOD)
    assert divider.period_counts(time, clock, feedback, reset_b) == [11] * 5


def test_worst_count_in_both_orders():
    assert divider.worst_count(13, [13, 12, 15, 13]) == 15
    assert divider.worst_count(13, [13, 15, 12, 13]) == 15
    assert divider.worst_count(13, [12, 14, 13]) == 12
    assert divider.worst_count(13, [14, 12, 13]) == 12


def test_too_few_periods_count_zero():
    assert divider.worst_count(13, [13, 13]) == 0


def test_flat_feedback_has_no_periods():
    time, clock, _, reset_b = edge_train(10)
    feedback = np.full_like(time, 0.9) + 1e-3 * np.sin(time / PERIOD)
    assert divider.period_counts(time, clock, feedback, reset_b) == []


def test_edges_before_reset_release_ignored():
    # a stray pulse during reset would open a short first period
    time, clock, feedback, reset_b = edge_train(13)
    feedback = feedback + pulses(time, [1.3e-9], 0.5e-9)
    assert divider.period_counts(time, clock, feedback, reset_b) == [13] * 5


def test_start_edge_after_release_skipped():
    # the first edge after release comes at a different count
    time, clock, feedback, reset_b = edge_train(13)
    feedback = feedback + pulses(time, [3.7e-9], 0.3e-9)
    assert divider.period_counts(time, clock, feedback, reset_b) == [13] * 6


def test_reset_never_released_fails():
    time, clock, feedback, _ = edge_train(13)
    with pytest.raises(MeasureError):
        divider.period_counts(time, clock, feedback, np.zeros_like(time))


def test_folder_with_one_miscount(tmp_path):
    write_folder(tmp_path, swallowed_ratio=17)
    figures = divider.measure(tmp_path)
    assert figures["miscounts"] == 1
    assert figures["count_17"] == 16
    assert figures["count_10"] == 10
    assert figures["count_18"] == 18


def test_supply_currents_in_milliamperes(tmp_path):
    write_folder(tmp_path)
    figures = divider.measure(tmp_path)
    assert figures["buffer_ma"] == pytest.approx(0.5, rel=1e-6)
    assert figures["buffer_vreg_ma"] == pytest.approx(0.1, rel=1e-6)
    assert figures["divider_ma"] == pytest.approx(0.2, rel=1e-6)


def test_main_prints_figures(tmp_path, capsys):
    write_folder(tmp_path)
    assert divider.main(["divider", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "miscounts = 0" in lines
    assert "count_15 = 15" in lines


def test_missing_file_fails(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "divider_14.dat").unlink()
    with pytest.raises(MeasureError):
        divider.measure(tmp_path)
    assert divider.main(["divider", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "divider_12.dat").write_text((CASES / "divider_garbled.dat").read_text())
    assert divider.main(["divider", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    write_folder(tmp_path)
    path = tmp_path / "divider_11.dat"
    path.write_text(path.read_text().replace("v(feedback)", "v(other)", 1))
    with pytest.raises(MeasureError):
        divider.measure(tmp_path)
