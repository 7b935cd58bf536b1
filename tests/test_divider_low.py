#------------------------------------------------------------------------------
# test_divider_low.py  clk_div, clk_out and count at the lowest VREG
#------------------------------------------------------------------------------
import subprocess
import sys

import numpy as np
import pytest

from measure import divider_low, waves

SUPPLY = 1.71
RING_HZ = 300e6
RELEASE = 20e-9


# High for the duty share of each cycle
def square(phase, level, duty=0.5):
    return level / 2 * (1 + np.tanh(20 * (np.sin(2 * np.pi * phase) - np.cos(np.pi * duty))))


# Ring at 300 MHz, clk_div and clk_out following it until their stops (clk_out
# then stands at out_level), feedback every ratio cycles
def write_run(folder, ratio=10, stop=1.0, delay=50e-12, out_duty=0.5, out_stop=1.0, out_level=0.0):
    time = np.arange(0.0, 300e-9, 10e-12)
    osc = square(RING_HZ * time, 0.8)
    clk_div = np.where(time < stop, square(RING_HZ * (time - delay), SUPPLY), SUPPLY)
    clk_out = np.where(time < out_stop, square(RING_HZ * (time - 2 * delay), SUPPLY, out_duty), out_level)
    cycles = np.floor(RING_HZ * (time - RELEASE))
    feedback = np.where(time > RELEASE + 5 / RING_HZ, SUPPLY * ((cycles % ratio) < ratio / 2), SUPPLY)
    columns = {
        "time": time,
        "v(osc)": osc,
        "v(clk_div)": clk_div,
        "v(clk_out)": clk_out,
        "v(feedback)": feedback,
        "v(reset_b)": np.where(time < RELEASE, 0.0, SUPPLY),
        "v(vreg)": np.full_like(time, 0.8),
        "v(vctrl)": np.full_like(time, 0.80),
        "v(vdd)": np.full_like(time, SUPPLY),
    }
    np.savetxt(folder / divider_low.DATA, np.column_stack(list(columns.values())),
               fmt="%.9e", header=" ".join(columns), comments="")
    return folder


def test_clean_run_counts_the_ratio(tmp_path):
    figures = divider_low.measure(write_run(tmp_path))
    assert figures["miscounts"] == 0
    assert figures["count"] == 10
    assert figures["missed_edges"] == 0
    assert figures["clk_out_missed_edges"] == 0
    assert figures["clk_out_duty_pct"] == pytest.approx(50, abs=0.5)
    assert figures["ring_mhz"] == pytest.approx(300, rel=1e-3)
    assert figures["vreg_v"] == pytest.approx(0.8)


@pytest.mark.parametrize("duty", [0.35, 0.65])
def test_clk_out_duty_is_its_high_share(tmp_path, duty):
    figures = divider_low.measure(write_run(tmp_path, out_duty=duty))
    assert figures["clk_out_duty_pct"] == pytest.approx(100 * duty, abs=0.5)
    assert figures["clk_out_missed_edges"] == 0


@pytest.mark.parametrize("level, duty", [(0.0, 0.0), (SUPPLY, 100.0)])
def test_stopped_clk_out_misses_edges(tmp_path, level, duty):
    # clk_out stands from 150 ns with clk_div still counting: 45 ring cycles to the end
    figures = divider_low.measure(write_run(tmp_path, out_stop=150e-9, out_level=level))
    assert figures["clk_out_missed_edges"] == pytest.approx(45, abs=1)
    assert figures["clk_out_duty_pct"] == pytest.approx(duty)
    assert figures["missed_edges"] == 0
    assert figures["miscounts"] == 0


def test_clk_out_below_half_supply_is_stopped(tmp_path):
    # a clk_out swinging only to 0.8 V never reaches the fabric's threshold
    path = write_run(tmp_path) / divider_low.DATA
    data = waves.read_wrdata(path)
    data["v(clk_out)"] = square(RING_HZ * data["time"], 0.8)
    np.savetxt(path, np.column_stack(list(data.values())), fmt="%.9e", header=" ".join(data), comments="")
    figures = divider_low.measure(tmp_path)
    assert figures["clk_out_duty_pct"] == 0
    assert figures["clk_out_missed_edges"] > 80


def test_stopped_clock_misses_edges_and_miscounts(tmp_path):
    # clk_div stands high from 150 ns: 45 ring cycles to the end
    figures = divider_low.measure(write_run(tmp_path, stop=150e-9))
    assert figures["missed_edges"] == pytest.approx(45, abs=1)
    assert figures["miscounts"] == 1


def test_wrong_ratio_is_a_miscount(tmp_path):
    figures = divider_low.measure(write_run(tmp_path, ratio=9))
    assert figures["count"] == 9
    assert figures["miscounts"] == 1


def test_double_ratio_is_a_miscount(tmp_path):
    # 20 cycles a period leave too few whole periods in the run
    figures = divider_low.measure(write_run(tmp_path, ratio=20))
    assert figures["feedback_periods"] < 3
    assert figures["miscounts"] == 1


@pytest.mark.parametrize("column", ["v(clk_div)", "v(clk_out)"])
def test_missing_column_fails(tmp_path, column):
    path = write_run(tmp_path) / divider_low.DATA
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(column, "v(clock)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.MeasureError):
        divider_low.measure(tmp_path)


def test_missing_and_garbled_files_fail(tmp_path):
    command = [sys.executable, "-m", "measure.divider_low", str(tmp_path)]
    assert subprocess.run(command, capture_output=True, text=True).returncode != 0
    (tmp_path / divider_low.DATA).write_text(" time v(osc)\n 0 0.0\n 1e-9 garbled\n")
    garbled = subprocess.run(command, capture_output=True, text=True)
    assert garbled.returncode != 0
    assert "measure.divider_low" in garbled.stderr
