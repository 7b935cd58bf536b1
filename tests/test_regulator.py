#------------------------------------------------------------------------------
# test_regulator.py  regulator equation and bench figures
#------------------------------------------------------------------------------
import pathlib
import shutil

import numpy as np
import pytest

from measure import regulator as bench
from measure.waves import MeasureError
from model import regulator as equation

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# Plain regulator of Heo and Jeong Eq. (1), hand values
PLAIN = dict(gm1=1e-3, g1=1e-5, c_x=20e-15, c_gs5=0.7e-12, c_gd5=30e-15, gm5=5e-3, g_o5=2e-4, g_vco=2e-3, c_l=80e-12)


def plain_network(gm1, g1, c_x, c_gs5, c_gd5, gm5, g_o5, g_vco, c_l):
    """The same plain regulator as a network: an ideal amplifier current gm1 (VREG - VCTRL) into X."""
    devices = {"m7": equation.Device("vreg", "gate", "vdd", "vdd", gm=gm5, gds=g_o5, cgs=c_gs5, cgd=c_gd5)}
    return equation.Regulator(devices,
                              conductances=[("gate", "vdd", g1), ("vreg", "ground", g_vco)],
                              capacitors=[("gate", "ground", c_x), ("vreg", "ground", c_l)],
                              transconductances=[("gate", "vreg", "control", gm1)])


def test_plain_network_matches_closed_form():
    frequency = np.logspace(3, 9, 61)
    network = equation.supply_gain(plain_network(**PLAIN), frequency)
    closed = equation.plain_supply_gain(frequency, **PLAIN)
    assert np.allclose(network, closed, rtol=1e-9, atol=0)


def test_dc_value_is_hand_computed():
    # S_vdd / (1 + A_a A_o) = (2e-4 / 2.2e-3) / (1 + 100 * 5e-3 / 2.2e-3)
    quiet = dict(PLAIN, c_x=0.0, c_gs5=0.0, c_gd5=0.0, c_l=0.0)
    expected = 3.98247e-4
    assert abs(equation.plain_supply_gain(1e3, **quiet)) == pytest.approx(expected, rel=1e-5)
    assert abs(equation.supply_gain(plain_network(**quiet), [1e3])[0]) == pytest.approx(expected, rel=1e-5)


def test_output_pole_at_known_frequency():
    # No amplifier: VREG/VDD = g_o5 / (g_o5 + g_vco + s C_L), pole at 10 MHz
    c_l = 2e-3 / (2 * np.pi * 10e6)
    regulator = equation.Regulator({"m7": equation.Device("vreg", "vdd", "vdd", "vdd", gds=1e-3)},
                                   conductances=[("vreg", "ground", 1e-3)], capacitors=[("vreg", "ground", c_l)])
    gain = equation.supply_gain(regulator, [1e3, 10e6])
    assert abs(gain[0]) == pytest.approx(0.5, rel=1e-6)
    assert abs(gain[1]) == pytest.approx(0.5 / np.sqrt(2), rel=1e-6)
    assert np.degrees(np.angle(gain[1])) == pytest.approx(-45.0, abs=1e-3)
    frequency = np.logspace(3, 9, 121)
    response = 20 * np.log10(np.abs(equation.supply_gain(regulator, frequency)))
    assert bench.pole_frequency(frequency, response) == pytest.approx(10e6, rel=0.01)


def test_bias_ripple_enters_through_the_tail():
    # A tail of gm 1 mS on the bias ripple sinks current from a 1 mS node: VREG/VDD = -bias
    regulator = equation.Regulator({"m12": equation.Device("vreg", "bias", "ground", "ground", gm=1e-3)},
                                   conductances=[("vreg", "ground", 1e-3)])
    assert equation.supply_gain(regulator, [1e3], bias=0.1)[0] == pytest.approx(-0.1, rel=1e-9)
    assert equation.supply_gain(regulator, [1e3])[0] == pytest.approx(0.0, abs=1e-12)


def test_loop_gain_of_plain_regulator():
    # Cut at the pass gate: T(0) = A_a A_o = 100 * 5e-3 / 2.2e-3
    frequency = np.logspace(3, 10, 141)
    gain = equation.loop_gain(plain_network(**PLAIN), frequency)
    assert gain[0].real == pytest.approx(227.27, rel=1e-3)
    crossover, margin = equation.phase_margin(frequency, gain)
    assert 0 < margin < 90
    assert abs(equation.loop_gain(plain_network(**PLAIN), [crossover])[0]) == pytest.approx(1.0, rel=0.02)


def test_first_order_pole_and_phase_lag():
    frequency = np.logspace(3, 9, 241)
    response = 1 / (1 + 1j * frequency / 57e6)
    assert bench.pole_frequency(frequency, 20 * np.log10(np.abs(response))) == pytest.approx(57e6, rel=0.01)
    lag = bench.phase_lag_deg(frequency, np.degrees(np.angle(response)), 2.5e6)
    assert lag == pytest.approx(np.degrees(np.arctan(2.5 / 57)), abs=0.05)
    assert lag > 0


def test_worst_db_picks_the_largest_in_range_either_order():
    frequency = np.array([1e3, 1e5, 1e7, 1e8, 1e9])
    rising = np.array([-60.0, -50.0, -40.0, -30.0, -5.0])
    falling = np.array([-30.0, -40.0, -50.0, -60.0, -5.0])
    assert bench.worst_db(frequency, rising) == (-30.0, 1e8)
    assert bench.worst_db(frequency, falling) == (-30.0, 1e3)


def test_equation_error_is_absolute_either_sign():
    frequency = np.array([1e3, 1e6, 1e8])
    measured = np.array([-57.0, -50.0, -40.0])
    assert bench.equation_error_db(frequency, measured, measured + [0.5, -2.0, 1.0])[0] == pytest.approx(2.0)
    assert bench.equation_error_db(frequency, measured, measured + [2.5, -0.5, 1.0])[0] == pytest.approx(2.5)


def test_tone_ratios_of_known_ripple():
    time = np.linspace(0, 360e-9, 36001)
    supply = 1.8 + 0.025 * np.sin(2 * np.pi * 20e6 * time) + 0.025 * np.sin(2 * np.pi * 100e6 * time)
    ring = 0.01 * np.sin(2 * np.pi * 1.01e9 * time)
    output = 1.15 + 0.0005 * np.sin(2 * np.pi * 20e6 * time + 0.3) + 0.00125 * np.sin(2 * np.pi * 100e6 * time) + ring
    assert bench.ripple_ratio_db(time, output, supply, 20e6) == pytest.approx(-33.98, abs=0.1)
    assert bench.ripple_ratio_db(time, output, supply, 100e6) == pytest.approx(-26.02, abs=0.1)


def test_short_transient_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        bench.tone_amplitude(time, np.sin(2 * np.pi * 20e6 * time), 20e6)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.measure(tmp_path)
    assert bench.main(["regulator", str(tmp_path)]) == 1


def test_garbled_data_fails(tmp_path):
    log = "\n".join(f"{name} = 1.0" for name in bench.OPERATING_POINT)
    (tmp_path / "regulator.log").write_text(log + "\n")
    shutil.copy(CASES / "regulator_garbled.dat", tmp_path / "regulator_supply.dat")
    with pytest.raises(MeasureError):
        bench.measure(tmp_path)


def test_missing_operating_point_figure_fails():
    op = {f"{device}_{figure}": 1e-3 for device in equation.TOPOLOGY for figure in bench.DEVICE_FIGURES}
    del op["m7_gds"]
    with pytest.raises(ValueError, match="m7_gds"):
        equation.from_operating_point(op, 2e-3, 1e-13, 1e-4, 30e-12, [])
