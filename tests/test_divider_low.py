#------------------------------------------------------------------------------
# test_divider_low.py  clk_div edges and count at the lowest VREG
#------------------------------------------------------------------------------
import subprocess
import sys

import numpy as np
import pytest

from measure import divider_low, waves

SUPPLY = 1.71
RING_HZ = 300e6
RELEASE = 20e-9


def square(phase, level):
    return level / 2 * (1 + np.tanh(20 * np.sin(2 * np.pi * phase)))


# Ring at 300 MHz, clk_div following it until stop, feedback every ratio cycles
def write_run(folder, ratio=10, stop=1.0, delay=50e-12):
    time = np.arange(0.0, 300e-9, 10e-12)
    osc = square(RING_HZ * time, 0.8)
    clk_div = np.where(time < stop, square(RING_HZ * (time - delay), SUPPLY), SUPPLY)
    cycles = np.floor(RING_HZ * (time - RELEASE))
    feedback = np.where(time > RELEASE + 5 / RING_HZ, SUPPLY * ((cycles % ratio) < ratio / 2), SUPPLY)
    columns = {
        "time": time,
        "v(osc)": osc,
        "v(clk_div)": clk_div,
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
    assert figures["ring_mhz"] == pytest.approx(300, rel=1e-3)
    assert figures["vreg_v"] == pytest.approx(0.8)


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


def test_missing_column_fails(tmp_path):
    path = write_run(tmp_path) / divider_low.DATA
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(clk_div)", "v(clock)")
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
