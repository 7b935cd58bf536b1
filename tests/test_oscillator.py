#------------------------------------------------------------------------------
# test_oscillator.py  band coverage and overlap figures
#------------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from measure import oscillator, waves

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# Trapezoid clock with 20 ps ramps through the given crossing times
def clock(rises, falls, supply=1.8, step=5e-12):
    points = sorted([(t - 10e-12, 0.0) for t in rises] + [(t + 10e-12, supply) for t in rises]
                    + [(t - 10e-12, supply) for t in falls] + [(t + 10e-12, 0.0) for t in falls])
    corner_time, corner_value = np.array(points).T
    time = np.arange(0.0, corner_time[-1] + 50e-12, step)
    return {"time": time, "v(clk_out)": np.interp(time, corner_time, corner_value),
            "v(vdd)": np.full_like(time, supply), "v(vreg)": np.full_like(time, 1.1)}


def steady(frequency, cycles=30):
    rises = (np.arange(cycles) + 0.25) / frequency
    return clock(rises, rises + 0.5 / frequency)


def table(low=300e6, step=1.2, tuning=1.3):
    return {band: {"low": low * step ** band, "accept": low * step ** band * tuning ** 0.6,
                   "high": low * step ** band * tuning} for band in range(8)}


def test_frequency_of_steady_clock():
    value, drift = oscillator.settled_frequency(steady(733e6))
    assert value == pytest.approx(733e6, rel=1e-4)
    assert drift < 1e-4


def test_unsettled_clock_fails():
    periods = np.linspace(1.0e-9, 1.1e-9, 30)
    rises = np.cumsum(periods)
    with pytest.raises(waves.MeasureError):
        oscillator.settled_frequency(clock(rises, rises + 0.5e-9))


def test_figures_of_known_table():
    result = oscillator.figures(table())
    assert result["low_mhz"] == pytest.approx(300.0)
    assert result["high_mhz"] == pytest.approx(300.0 * 1.2 ** 7 * 1.3)
    for band in range(1, 8):
        assert result[f"overlap_{band}_pct"] == pytest.approx((1.3 / 1.2 - 1) * 100)
        assert result[f"ratio_{band}"] == pytest.approx(1.2)
    assert result["overlap_pct"] == pytest.approx((1.3 / 1.2 - 1) * 100)


def test_low_and_high_taps_not_swapped():
    frequency = table()
    frequency[0]["high"] = 900e6
    frequency[7]["low"] = 100e6
    result = oscillator.figures(frequency)
    assert result["low_mhz"] == pytest.approx(300.0)
    assert result["high_mhz"] == pytest.approx(300.0 * 1.2 ** 7 * 1.3)


@pytest.mark.parametrize("narrow, other", [(1, 6), (6, 1)])
def test_least_overlap_in_both_orders(narrow, other):
    frequency = table()
    frequency[narrow - 1]["high"] = frequency[narrow]["low"] * 1.02
    frequency[other - 1]["high"] = frequency[other]["low"] * 1.05
    result = oscillator.figures(frequency)
    assert result["overlap_pct"] == pytest.approx(2.0)
    assert result[f"overlap_{narrow}_pct"] == pytest.approx(2.0)
    assert result[f"overlap_{other}_pct"] == pytest.approx(5.0)


def test_gap_is_negative():
    frequency = table()
    frequency[3]["high"] = frequency[4]["low"] * 0.95
    assert oscillator.figures(frequency)["overlap_4_pct"] == pytest.approx(-5.0)


def write_run(folder, frequency):
    for band in range(8):
        for tap, number in oscillator.TAPS.items():
            data = steady(frequency[band][tap])
            names = list(data)
            lines = [" ".join(names)] + [" ".join(f"{data[n][k]:.9e}" for n in names)
                                         for k in range(len(data["time"]))]
            (folder / f"oscillator_band{band}_tap{number}.dat").write_text("\n".join(lines) + "\n")


def test_measure_run_folder(tmp_path):
    write_run(tmp_path, table())
    result = oscillator.measure(tmp_path)
    assert result["low_mhz"] == pytest.approx(300.0, rel=1e-4)
    assert result["overlap_pct"] == pytest.approx((1.3 / 1.2 - 1) * 100, rel=1e-3)


def test_missing_run_fails(tmp_path):
    write_run(tmp_path, table())
    (tmp_path / "oscillator_band5_tap12.dat").unlink()
    with pytest.raises(waves.MeasureError):
        oscillator.measure(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_run(tmp_path, table())
    (tmp_path / "oscillator_band2_tap5.dat").write_text((CASES / "oscillator_garbled.dat").read_text())
    with pytest.raises(waves.MeasureError):
        oscillator.measure(tmp_path)


def test_main_exits_non_zero_on_empty_folder(tmp_path):
    assert oscillator.main(["oscillator", str(tmp_path)]) == 1


def test_acceptance_tap_figures():
    frequency = table()
    result = oscillator.figures(frequency)
    assert result["accept_high_mhz"] == pytest.approx(300.0 * 1.2 ** 7 * 1.3 ** 0.6)
    assert result["accept_overlap_pct"] == pytest.approx((1.3 ** 0.6 / 1.2 - 1) * 100)
    frequency[2]["accept"] = frequency[3]["low"] * 0.97
    assert oscillator.figures(frequency)["accept_overlap_pct"] == pytest.approx(-3.0)
