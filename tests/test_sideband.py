#------------------------------------------------------------------------------
# test_sideband.py  supply-tone sideband and buffer sensitivity
#------------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from measure import sideband, waves

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CARRIER = 900e6
TONE = 20e6


# Phase-modulated square wave, cos(w0 t + beta sin(wn t)) hard-limited
def modulated_square(beta, tone=TONE, periods=4, step=2e-12, supply=1.8, carrier=CARRIER):
    time = np.arange(0.0, periods / tone, step)
    phase = 2 * np.pi * carrier * time + beta * np.sin(2 * np.pi * tone * time)
    value = 0.5 * supply * (1 + np.tanh(8 * np.sin(phase)))
    return {"time": time, "v(clk_out)": value, "v(clk_clean)": value, "v(vdd)": np.full_like(time, supply)}


# Trapezoid clock whose rising and falling edges move by their own amplitudes
def edge_clock(rise_shift, fall_shift, periods=4, supply=1.8, step=5e-12):
    count = int(periods / TONE * CARRIER)
    ideal = (np.arange(count) + 0.25) / CARRIER
    rises = ideal + rise_shift * np.sin(2 * np.pi * TONE * ideal)
    falls = ideal + 0.5 / CARRIER + fall_shift * np.sin(2 * np.pi * TONE * (ideal + 0.5 / CARRIER))
    points = sorted([(t - 10e-12, 0.0) for t in rises] + [(t + 10e-12, supply) for t in rises]
                    + [(t - 10e-12, supply) for t in falls] + [(t + 10e-12, 0.0) for t in falls])
    corner_time, corner_value = np.array(points).T
    time = np.arange(0.0, corner_time[-1] + 50e-12, step)
    value = np.interp(time, corner_time, corner_value)
    return {"time": time, "v(clk_out)": value, "v(clk_clean)": value, "v(vdd)": np.full_like(time, supply)}


# Eq. (2) of "A Study on Phase-Noise and Jitter due to the Power Supply Noise
# of the CMOS Ring Oscillator": each sideband is k_p/2 of the carrier
@pytest.mark.parametrize("beta", [0.05, 0.02])
def test_narrowband_relation(beta):
    dbc, carrier = sideband.sideband_dbc(modulated_square(beta))
    assert dbc == pytest.approx(20 * np.log10(beta / 2), abs=0.1)
    assert carrier == pytest.approx(CARRIER, rel=1e-4)


def test_beta_from_dbc():
    assert sideband.beta_for_dbc(20 * np.log10(0.03 / 2)) == pytest.approx(0.03)


def test_tone_elsewhere_is_not_counted():
    dbc, _ = sideband.sideband_dbc(modulated_square(0.05, tone=40e6, periods=8))
    assert dbc < -60


# Edges of a clock whose frequency drifts by drift over the record, with an
# optional tone of beta radians
def drifting_edges(drift, beta=0.0, tone=TONE, periods=4):
    count = int(periods / tone * CARRIER)
    nominal = np.arange(count) / CARRIER
    phase = 2 * np.pi * CARRIER * nominal * (1 + 0.5 * drift * nominal * tone / periods)
    phase += beta * np.sin(2 * np.pi * tone * nominal)
    # invert the phase for the edge times, one Newton step is enough here
    edges = nominal - (phase - 2 * np.pi * CARRIER * nominal) / (2 * np.pi * CARRIER)
    return edges + 1e-9


def test_frequency_drift_is_not_a_sideband():
    upper, lower, _ = sideband.sidebands(drifting_edges(0.005))
    assert max(upper, lower) < -75


def test_tone_on_a_drifting_clock():
    upper, lower, _ = sideband.sidebands(drifting_edges(0.005, beta=0.02))
    assert max(upper, lower) == pytest.approx(20 * np.log10(0.02 / 2), abs=0.2)


def test_clean_clock_has_no_sideband():
    dbc, _ = sideband.sideband_dbc(modulated_square(0.0))
    assert dbc < -80


@pytest.mark.parametrize("rise, fall", [(8e-12, 2e-12), (2e-12, 8e-12)])
def test_larger_edge_wins_in_both_orders(rise, fall):
    dbc, _ = sideband.sideband_dbc(edge_clock(rise, fall))
    beta = 2 * np.pi * CARRIER * max(rise, fall)
    assert dbc == pytest.approx(20 * np.log10(beta / 2), abs=0.1)


@pytest.mark.parametrize("rise, fall", [(10e-12, 4e-12), (4e-12, 10e-12)])
def test_delay_sensitivity(rise, fall):
    ps_per_volt = 1e12 * sideband.delay_sensitivity(edge_clock(rise, fall))
    assert ps_per_volt == pytest.approx(10e-12 / sideband.TONE_VOLTS * 1e12, rel=1e-3)


def test_too_short_a_record_fails():
    with pytest.raises(waves.MeasureError):
        sideband.sideband_dbc(modulated_square(0.05, periods=1))


def test_missing_column_fails():
    data = modulated_square(0.05)
    del data["v(vdd)"]
    with pytest.raises(waves.MeasureError):
        sideband.sideband_dbc(data)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(waves.MeasureError):
        sideband.measure(tmp_path)
    (tmp_path / "sideband.log").write_text((CASES / "sideband_band.log").read_text())
    with pytest.raises(waves.MeasureError, match="sideband.dat"):
        sideband.measure(tmp_path)
    (tmp_path / "sideband.dat").write_text(" time v(clk_out) v(clk_clean) v(vdd)\n 0 0 0 1.8\n 1e-11 x 0 1.8\n")
    with pytest.raises(waves.MeasureError, match="unparsed"):
        sideband.measure(tmp_path)


# A run folder as the bench leaves it: data and the log of the band search
def run_folder(folder, carrier=CARRIER, log="sideband_band.log", beta=0.03):
    data = modulated_square(beta, carrier=carrier)
    names = ["time", "v(clk_out)", "v(clk_clean)", "v(vdd)"]
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(folder / "sideband.dat", rows, header=" ".join(names), comments=" ")
    (folder / "sideband.log").write_text((CASES / log).read_text())
    return folder


def test_run_at_900_mhz_gives_figures(tmp_path):
    figures = sideband.measure(run_folder(tmp_path))
    assert figures["f0_mhz"] == pytest.approx(900.0, rel=1e-4)
    assert figures["sideband_dbc"] == pytest.approx(20 * np.log10(0.03 / 2), abs=0.1)
    assert figures["band"] == 5


# 0.4% passes and 0.7% fails on both sides, so a tolerance twice too wide or
# half too narrow is caught
@pytest.mark.parametrize("error", [0.004, -0.004])
def test_carrier_inside_tolerance_passes(tmp_path, error):
    figures = sideband.measure(run_folder(tmp_path, carrier=CARRIER * (1 + error)))
    assert figures["f0_mhz"] == pytest.approx(900.0 * (1 + error), rel=1e-4)


@pytest.mark.parametrize("error", [0.007, -0.007])
def test_carrier_off_900_mhz_fails(tmp_path, error):
    with pytest.raises(waves.MeasureError, match="f0"):
        sideband.measure(run_folder(tmp_path, carrier=CARRIER * (1 + error)))


def test_carrier_check_itself():
    sideband.check_carrier(900e6 * 1.0049)
    with pytest.raises(waves.MeasureError):
        sideband.check_carrier(900e6 * 1.0051)
    with pytest.raises(waves.MeasureError):
        sideband.check_carrier(float("nan"))


@pytest.mark.parametrize("log", ["sideband_clamp_high.log", "sideband_clamp_low.log"])
def test_band_clamp_fails(tmp_path, log):
    with pytest.raises(waves.MeasureError, match="clamped"):
        sideband.measure(run_folder(tmp_path, log=log))


def test_log_without_clamp_line_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        sideband.measure(run_folder(tmp_path, log="sideband_no_clamp.log"))


def test_command_line_exits_non_zero_without_figure(tmp_path, capsys):
    status = sideband.main(["sideband.py", str(run_folder(tmp_path, log="sideband_clamp_high.log"))])
    assert status != 0
    assert "sideband_dbc" not in capsys.readouterr().out
