#------------------------------------------------------------------------------
# test_sideband.py  supply-tone sideband and buffer sensitivity
#------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import sideband, waves

CARRIER = 900e6
TONE = 20e6


# Phase-modulated square wave, cos(w0 t + beta sin(wn t)) hard-limited
def modulated_square(beta, tone=TONE, periods=4, step=2e-12, supply=1.8):
    time = np.arange(0.0, periods / tone, step)
    phase = 2 * np.pi * CARRIER * time + beta * np.sin(2 * np.pi * tone * time)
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
    (tmp_path / "sideband.dat").write_text(" time v(clk_out) v(clk_clean) v(vdd)\n 0 0 0 1.8\n 1e-11 x 0 1.8\n")
    with pytest.raises(waves.MeasureError):
        sideband.measure(tmp_path)
