#------------------------------------------------------------------------------
# test_clock_gate.py  clk_out pulses and runts around the gate
#------------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from measure import clock_gate
from measure.waves import MeasureError

PERIOD = 1e-9
EDGE = 20e-12
SUPPLY = 1.8
STEP = 5e-12


# Trapezoid pulses, each (start, width)
def pulses(time, spans):
    value = np.zeros_like(time)
    for start, width in spans:
        rising = np.clip((time - start) / EDGE, 0.0, 1.0)
        falling = np.clip((time - start - width) / EDGE, 0.0, 1.0)
        value += SUPPLY * (rising - falling)
    return value


# Whole clock pulses whose rising edges lie inside the open windows
def gated_spans(windows, duty=0.5, phase=0.0):
    spans = []
    for start, stop in windows:
        first = np.ceil((start - phase) / PERIOD) * PERIOD + phase
        spans += [(edge, duty * PERIOD) for edge in np.arange(first, stop, PERIOD)]
    return spans


def locked_wave(time, edges):
    """locked from low, toggling at the given times."""
    return SUPPLY * (np.searchsorted(np.sort(edges), time, side="right") % 2)


def figures(spans, locked_edges, duration=60e-9):
    time = np.arange(0.0, duration, STEP)
    return clock_gate.gate_figures(time, pulses(time, spans), locked_wave(time, locked_edges),
                                   np.full_like(time, SUPPLY))


# locked at 10.3 ns, gate open from the third edge; locked low at 40.6 ns, gate closed 3 edges on
GOOD = gated_spans([(13e-9, 43.5e-9)])
LOCK = [10.3e-9, 40.6e-9]


def test_known_gated_train():
    found = figures(GOOD, LOCK)
    assert found["pulses_before_lock"] == 0
    assert found["pulses_after_unlock"] == 0
    assert found["pulses_locked"] == 31
    assert found["runts"] == 0
    assert found["narrowest_pct"] == pytest.approx(50, abs=1)
    assert found["open_delay_ns"] == pytest.approx(2.7, abs=0.02)
    # the last pulse rises at 43 ns and falls half a period later
    assert found["close_delay_ns"] == pytest.approx(43.5 - 40.6, abs=0.02)
    assert found["period_ns"] == pytest.approx(1.0, abs=1e-3)


def test_pulse_before_lock_and_after_unlock_are_counted():
    early = [(4e-9, 0.5e-9)]
    late = [(50e-9, 0.5e-9), (51e-9, 0.5e-9)]
    found = figures(early + GOOD + late, LOCK)
    assert found["pulses_before_lock"] == 1
    assert found["pulses_after_unlock"] == 2
    # whole pulses, so no runt
    assert found["runts"] == 0


def test_pulses_within_the_latency_are_not_after_unlock():
    found = figures(gated_spans([(13e-9, 44.5e-9)]), LOCK)
    assert found["pulses_after_unlock"] == 0
    found = figures(gated_spans([(13e-9, 46.5e-9)]), LOCK)
    assert found["pulses_after_unlock"] == 2


def test_high_runt_at_closing():
    spans = GOOD[:-1] + [(GOOD[-1][0], 0.2 * PERIOD)]
    found = figures(spans, LOCK)
    assert found["runts"] == 1
    assert found["narrowest_pct"] == pytest.approx(20, abs=2)


def test_low_runt_inside_the_train():
    # one high level stretched so that the low level after it is 0.25 of a period
    spans = list(GOOD)
    spans[10] = (spans[10][0], 0.75 * PERIOD)
    found = figures(spans, LOCK)
    assert found["runts"] == 1
    assert found["narrowest_pct"] == pytest.approx(25, abs=2)


def test_threshold_is_forty_percent_and_polarity_counts():
    # a high share of 35% makes every high level a runt; 45% none
    assert figures(gated_spans([(13e-9, 43.5e-9)], duty=0.35), LOCK)["runts"] == 31
    assert figures(gated_spans([(13e-9, 43.5e-9)], duty=0.45), LOCK)["runts"] == 0
    # low share of 35%: the low levels between the 31 pulses are runts
    assert figures(gated_spans([(13e-9, 43.5e-9)], duty=0.65), LOCK)["runts"] == 30


def test_single_pulse_has_no_period_and_is_a_runt():
    found = figures([(20e-9, 0.5e-9)], LOCK)
    assert found["runts"] == 1
    assert found["narrowest_pct"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_narrowest_is_the_worst_in_either_order(order):
    spans = list(GOOD)
    cut = [(spans[5][0], 0.15 * PERIOD), (spans[20][0], 0.3 * PERIOD)][::order]
    spans[5], spans[20] = cut[0], cut[1]
    found = figures(spans, LOCK)
    assert found["runts"] == 2
    assert found["narrowest_pct"] == pytest.approx(15, abs=2)


@pytest.mark.parametrize("order", [1, -1])
def test_gate_delays_are_the_worst_event_in_either_order(order):
    # locked rises at 10.3 and 40.3 ns and falls at 20.6 and 50.6 ns; one event
    # opens after 1.7 ns and closes 0.9 ns after locked falls, the other 3.7
    # and 2.9 ns
    # windows end just after the last rising edge, half a period before its fall
    quick, slow = (1.7e-9, 0.9e-9 - 0.4e-9), (3.7e-9, 2.9e-9 - 0.4e-9)
    first, second = (quick, slow) if order == 1 else (slow, quick)
    windows = [(10.3e-9 + first[0], 20.6e-9 + first[1]), (40.3e-9 + second[0], 50.6e-9 + second[1])]
    found = figures(gated_spans(windows), [10.3e-9, 20.6e-9, 40.3e-9, 50.6e-9])
    assert found["open_delay_ns"] == pytest.approx(3.7, abs=0.02)
    assert found["close_delay_ns"] == pytest.approx(2.9, abs=0.02)
    assert found["lock_rises"] == 2 and found["lock_falls"] == 2
    assert found["pulses_after_unlock"] == 0


def test_no_lock_counts_every_pulse_before_lock():
    found = figures(GOOD, [])
    assert found["pulses_before_lock"] == 31
    assert found["pulses_locked"] == 0


# Clock gate bench run: both buffers gated alike, locked toggled 48 times
def bench_run(folder, runt_in=None, toggles=clock_gate.TOGGLES, drop=None):
    time = np.arange(0.0, (10 + toggles * 10 + 10) * 1e-9, STEP)
    edges = [10.3e-9 + 10e-9 * index + 0.021e-9 * index for index in range(toggles)]
    windows = [(edges[index] + 2.5e-9, edges[index + 1] + 2.5e-9) for index in range(0, toggles - 1, 2)]
    columns = {"time": time, "v(locked)": locked_wave(time, edges), "v(vdd)": np.full_like(time, SUPPLY)}
    for buffer in clock_gate.BUFFERS:
        spans = gated_spans(windows)
        if buffer == runt_in:
            spans[3] = (spans[3][0], 0.1 * PERIOD)
        columns[f"v(clk_{buffer})"] = pulses(time, spans)
        # the enable moves 0.2 ns into a low level, 0.3 ns before the next
        # rise; the first stage 0.4 ns before a capturing edge
        openings = [np.ceil(window[0] / PERIOD) * PERIOD - 0.3e-9 for window in windows]
        closings = [np.ceil(window[1] / PERIOD) * PERIOD - 0.3e-9 for window in windows]
        columns[f"v(x{buffer}.gate_open)"] = locked_wave(time, openings + closings)
        columns[f"v(x{buffer}.osc_buffered)"] = 0.6 * pulses(time, gated_spans([(0.0, time[-1])]))
        columns[f"v(x{buffer}.locked_first)"] = locked_wave(time, [np.ceil(edge / PERIOD) * PERIOD + 0.6e-9
                                                                   for edge in edges])
        columns[f"v(x{buffer}.gate_clock_b)"] = pulses(time, gated_spans([(0.0, time[-1])]))
    if drop:
        columns.pop(drop)
    table = np.column_stack(list(columns.values()))
    np.savetxt(folder / clock_gate.DATA, table, fmt="%.9e", header=" ".join(columns), comments="")
    return folder


def test_bench_run_figures(tmp_path):
    found = clock_gate.measure(bench_run(tmp_path))
    assert found["runts"] == 0
    assert found["pulses_unlocked"] == 0
    assert found["narrowest_pct"] == pytest.approx(50, abs=1)
    assert found["clock_mhz"] == pytest.approx(1000, abs=1)
    assert found["gate_margin_ps"] == pytest.approx(200, abs=25)
    assert found["capture_slack_ps"] == pytest.approx(400, abs=25)


@pytest.mark.parametrize("buffer", clock_gate.BUFFERS)
def test_bench_runt_in_either_buffer(tmp_path, buffer):
    found = clock_gate.measure(bench_run(tmp_path, runt_in=buffer))
    assert found["runts"] == 1
    assert found[f"{buffer}_runts"] == 1
    assert found["narrowest_pct"] == pytest.approx(10, abs=2)


def test_bench_missing_column_fails(tmp_path):
    with pytest.raises(MeasureError):
        clock_gate.measure(bench_run(tmp_path, drop="v(clk_high)"))


def test_bench_wrong_toggle_count_fails(tmp_path):
    with pytest.raises(MeasureError):
        clock_gate.measure(bench_run(tmp_path, toggles=clock_gate.TOGGLES - 2))


def test_bench_gate_that_never_opens_fails(tmp_path):
    folder = bench_run(tmp_path)
    path = folder / clock_gate.DATA
    lines = path.read_text().splitlines()
    names = lines[0].split()
    column = names.index("v(clk_low)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0"
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(MeasureError):
        clock_gate.measure(folder)


def test_bench_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        clock_gate.measure(tmp_path)
    (tmp_path / clock_gate.DATA).write_text("time v(clk_low)\n1e-9 garbled\n2e-9 0.1\n")
    with pytest.raises(MeasureError):
        clock_gate.measure(tmp_path)


# Clock with rises at k ns and falls at k + 0.5 ns
def clock_wave(time):
    return SUPPLY * ((time % PERIOD) < PERIOD / 2)


@pytest.mark.parametrize("order", [1, -1])
def test_gate_margin_is_the_least_in_either_order(order):
    time = np.arange(0.0, 20e-9, 1e-12)
    # enable edges at 3.6 ns (0.1 after a fall) and 8.8 ns (0.2 before a rise)
    edges = [3.6e-9, 8.8e-9][::order]
    gate = locked_wave(time, edges)
    margin = clock_gate.gate_margin(time, gate, SUPPLY / 2, clock_wave(time), SUPPLY / 2)
    assert margin == pytest.approx(0.1e-9, abs=3e-12)


def test_gate_edge_while_high_is_negative():
    time = np.arange(0.0, 20e-9, 1e-12)
    # 0.15 ns after a rise, 0.35 before the fall
    gate = locked_wave(time, [3.6e-9, 7.15e-9])
    margin = clock_gate.gate_margin(time, gate, SUPPLY / 2, clock_wave(time), SUPPLY / 2)
    assert margin == pytest.approx(-0.15e-9, abs=3e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_capture_slack_is_the_least_in_either_order(order):
    time = np.arange(0.0, 20e-9, 1e-12)
    # first stage edges 0.3 and 0.7 ns before the next clock rise
    first = locked_wave(time, [4.7e-9, 9.3e-9][::order])
    slack = clock_gate.capture_slack(time, first, SUPPLY / 2, clock_wave(time), SUPPLY / 2)
    assert slack == pytest.approx(0.3e-9, abs=3e-12)


def test_margins_without_edges_fail():
    time = np.arange(0.0, 20e-9, 1e-12)
    still = np.zeros_like(time)
    with pytest.raises(MeasureError):
        clock_gate.gate_margin(time, still, SUPPLY / 2, clock_wave(time), SUPPLY / 2)
    with pytest.raises(MeasureError):
        clock_gate.capture_slack(time, still, SUPPLY / 2, clock_wave(time), SUPPLY / 2)
