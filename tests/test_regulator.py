#------------------------------------------------------------------------------
# test_regulator.py  regulator equation and bench figures
#------------------------------------------------------------------------------
import dataclasses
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


def plain_regulator(gm1, g1, c_x, c_gs5, c_gd5, gm5, g_o5, g_vco, c_l, **changes):
    """The closed form's figures for the same plain regulator: no replica pair, no feeds."""
    figures = dict(gm_amplifier=gm1, replica_weight=0.0, g_amplifier=g1, g_feed=0.0, g_bias_feed=0.0, c_x=c_x,
                   c_x_control=0.0, c_gs=c_gs5, gm_pass=gm5, g_pass=g_o5, c_gd=c_gd5, c_db=0.0,
                   gm_replica_pass=gm5 / 8, g_replica_pass=g_o5 / 8, c_replica_gd=0.0, c_replica_db=0.0,
                   g_replica_load=g_vco / 8, c_replica=25e-15, g_vco=g_vco, c_load=c_l, g_bias=1e-4,
                   c_bias=0.5e-12, c_control=0.0)
    figures.update(changes)
    return equation.Regulator(**figures)


def dc(regulator, **inputs):
    return equation.supply_gain(regulator, [1.0], **inputs)[0]


def test_closed_form_without_replica_is_equation_1():
    frequency = np.logspace(3, 9, 61)
    closed = equation.supply_gain(plain_regulator(**PLAIN), frequency)
    assert np.allclose(closed, equation.plain_supply_gain(frequency, **PLAIN), rtol=1e-9, atol=0)


def test_dc_value_is_hand_computed():
    # S_vdd / (1 + A_a A_o) = (2e-4 / 2.2e-3) / (1 + 100 * 5e-3 / 2.2e-3)
    expected = 3.98247e-4
    assert abs(equation.plain_supply_gain(1.0, **PLAIN)) == pytest.approx(expected, rel=1e-5)
    assert dc(plain_regulator(**PLAIN)).real == pytest.approx(expected, rel=1e-5)


def test_mirror_feedthrough_halves_or_adds_to_the_pass_device_term():
    # gm5 g_feed / G1 = 5e-3 * 2e-7 / 1e-5 = 1e-4 = g_o5 / 2, so the gate's
    # overshoot of VDD cancels half of g_o5; the opposite sign adds half
    plain = dc(plain_regulator(**PLAIN)).real
    assert dc(plain_regulator(**PLAIN, g_feed=2e-7)).real == pytest.approx(plain / 2, rel=1e-9)
    assert dc(plain_regulator(**PLAIN, g_feed=-2e-7)).real == pytest.approx(plain * 1.5, rel=1e-9)


def test_bias_ripple_enters_through_the_mirror_error():
    # 1 uA/V into a 100 uS bias node is 10 mV/V of bias ripple; at -100 uS per
    # volt that is -1 uA/V into X, and gm5 * 1e-6 / G1 = 5e-4 adds 2.5 g_o5
    regulator = plain_regulator(**PLAIN, g_bias_feed=-1e-4)
    plain = dc(plain_regulator(**PLAIN)).real
    assert dc(regulator, bias_feed=1e-6).real == pytest.approx(plain * 3.5, rel=1e-9)
    assert dc(regulator).real == pytest.approx(plain, rel=1e-9)


def test_ring_feed_cancelling_the_pass_device_leaves_nothing():
    regulator = plain_regulator(**dict(PLAIN, c_x=0, c_gs5=0, c_gd5=0, c_l=1e-15))
    assert abs(dc(regulator, ring_feed=-PLAIN["g_o5"])) < 1e-12


def test_vctrl_ripple_passes_with_the_control_gain():
    regulator = plain_regulator(**PLAIN, replica_weight=0.1, c_x_control=0.0, c_control=0.0)
    frequency = np.logspace(3, 8, 21)
    admittance = 1e-6 + 2j * np.pi * frequency * 1.5e-12
    feed = 1e-8 + 2j * np.pi * frequency * 20e-15
    held = equation.supply_gain(regulator, frequency)
    fed = equation.supply_gain(regulator, frequency, control_feed=feed, control_admittance=admittance)
    expected = equation.control_gain(regulator, frequency) * feed / admittance
    assert np.allclose(fed - held, expected, rtol=1e-9, atol=1e-15)


def test_matched_replica_leaves_equation_4():
    # With S A_o,rep = S_rep A_o the numerator of Eq. (3) is S_vdd(s) alone, Eq. (4)
    regulator = plain_regulator(**dict(PLAIN, c_x=0.0, c_gd5=0.0), replica_weight=0.3, c_replica=PLAIN["c_l"] / 8)
    frequency = np.logspace(3, 9, 31)
    s = 2j * np.pi * frequency
    load = PLAIN["g_o5"] + PLAIN["g_vco"] + s * PLAIN["c_l"]
    supply = PLAIN["g_o5"] / load
    output = PLAIN["gm5"] / load
    amplifier = PLAIN["gm1"] / (PLAIN["g1"] + s * PLAIN["c_gs5"])
    expected = supply / (1 + amplifier * ((1 - 0.3) * output + 0.3 * output))
    assert np.allclose(equation.supply_gain(regulator, frequency), expected, rtol=1e-9, atol=0)


def test_fast_replica_sets_the_control_pole_of_equation_5():
    # k r_vco C_L = 0.1 * 500 * 80e-12 = 4 ns, a pole at 39.8 MHz
    regulator = plain_regulator(**dict(PLAIN, gm1=10e-3, g_vco=2e-3, c_l=80e-12, g_o5=1e-5, c_gs5=0.2e-12),
                                replica_weight=0.1, c_replica=5e-15)
    frequency = np.logspace(5, 10, 501)
    response = 20 * np.log10(np.abs(equation.control_gain(regulator, frequency)))
    assert bench.pole_frequency(frequency, response) == pytest.approx(39.8e6, rel=0.15)
    doubled = dataclasses.replace(regulator, replica_weight=0.2)
    response = 20 * np.log10(np.abs(equation.control_gain(doubled, frequency)))
    assert bench.pole_frequency(frequency, response) == pytest.approx(19.9e6, rel=0.15)


def test_loop_gain_of_plain_regulator():
    # Cut at the pass gate: T(0) = A_a A_o = 100 * 5e-3 / 2.2e-3
    frequency = np.logspace(3, 10, 141)
    gain = equation.loop_gain(plain_regulator(**PLAIN), frequency)
    assert gain[0].real == pytest.approx(227.27, rel=1e-3)
    crossover, margin = equation.phase_margin(frequency, gain)
    assert 0 < margin < 90
    assert abs(equation.loop_gain(plain_regulator(**PLAIN), [crossover])[0]) == pytest.approx(1.0, rel=0.02)


def test_missing_or_bad_figure_fails():
    figures = {f"{item.name}_low": 1e-3 for item in dataclasses.fields(equation.Regulator)}
    figures["replica_weight_low"] = 0.1
    assert equation.Regulator.from_figures(figures, "_low").g_pass == 1e-3
    del figures["g_pass_low"]
    with pytest.raises(ValueError, match="g_pass_low"):
        equation.Regulator.from_figures(figures, "_low")
    with pytest.raises(ValueError, match="replica_weight"):
        plain_regulator(**PLAIN, replica_weight=1.5)
    with pytest.raises(ValueError, match="g_amplifier"):
        plain_regulator(**PLAIN, g_amplifier=float("nan"))


# Bench figures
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


def tap_figures(psr, ripple_20, ripple_100, error, pole, lag):
    figures = {}
    for index, tap in enumerate(("tap5", "tap12")):
        figures.update({f"psr_db_{tap}": psr[index], f"ripple_20mhz_db_{tap}": ripple_20[index],
                        f"ripple_100mhz_db_{tap}": ripple_100[index], f"equation_error_db_{tap}": error[index],
                        f"vctrl_pole_mhz_{tap}": pole[index], f"vctrl_phase_deg_2p5mhz_{tap}": lag[index],
                        f"frozen_running_gap_db_{tap}": error[index] / 2,
                        f"model_phase_margin_deg_{tap}": pole[index]})
    return figures


def test_worst_of_taps_either_order():
    first = bench.worst_of_taps(tap_figures([-33.0, -36.0], [-40, -40], [-45, -45], [0.5, 2.0], [60, 45],
                                            [2.0, 3.5]))
    second = bench.worst_of_taps(tap_figures([-36.0, -33.0], [-40, -40], [-45, -45], [2.0, 0.5], [45, 60],
                                             [3.5, 2.0]))
    for worst in (first, second):
        assert worst["psr_db"] == -33.0
        assert worst["equation_error_db"] == 2.0
        assert worst["vctrl_pole_mhz"] == 45
        assert worst["vctrl_phase_deg_2p5mhz"] == 3.5
        assert worst["model_phase_margin_deg"] == 45


def test_running_ring_counts_where_it_is_worse():
    worst = bench.worst_of_taps(tap_figures([-36.0, -38.0], [-40, -31.0], [-45, -45], [0.5, 0.5], [60, 60],
                                            [2.0, 2.0]))
    assert worst["psr_db"] == -31.0
    worst = bench.worst_of_taps(tap_figures([-36.0, -38.0], [-40, -39.0], [-30.0, -45], [0.5, 0.5], [60, 60],
                                            [2.0, 2.0]))
    assert worst["psr_db"] == -30.0


def test_equation_error_is_absolute_either_sign():
    frequency = np.array([1e3, 1e6, 1e8])
    measured = np.array([-57.0, -50.0, -40.0])
    assert bench.equation_error_db(frequency, measured, measured + [0.5, -2.0, 1.0])[0] == pytest.approx(2.0)
    assert bench.equation_error_db(frequency, measured, measured + [2.5, -0.5, 1.0])[0] == pytest.approx(2.5)


def tone_case(ring_ripple=0.01, drift=0.0):
    time = np.linspace(0, 140e-9, 14001)
    supply = 1.8 + 0.025 * np.sin(2 * np.pi * 20e6 * time) + 0.025 * np.sin(2 * np.pi * 100e6 * time)
    ring = ring_ripple * np.sin(2 * np.pi * 1.013e9 * time)
    output = (1.15 + drift * time / 140e-9 + 0.0005 * np.sin(2 * np.pi * 20e6 * time + 0.3)
              + 0.00125 * np.sin(2 * np.pi * 100e6 * time) + ring)
    return time, output, supply


def test_tone_ratios_of_known_ripple():
    time, output, supply = tone_case()
    assert bench.ripple_ratio_db(time, output, supply, 20e6) == pytest.approx(-33.98, abs=0.05)
    assert bench.ripple_ratio_db(time, output, supply, 100e6) == pytest.approx(-26.02, abs=0.05)


def test_tone_ratio_holds_against_drift_and_ring_ripple():
    # 0.1 mV of drift over the run and 30 mV of ring ripple move it by under 0.1 dB
    time, output, supply = tone_case(ring_ripple=0.03, drift=0.0001)
    assert bench.ripple_ratio_db(time, output, supply, 20e6) == pytest.approx(-33.98, abs=0.1)


def test_short_transient_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        bench.tone_amplitude(time, np.sin(2 * np.pi * 20e6 * time), 20e6)


def test_window_of_part_periods_fails():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(MeasureError):
        bench.tone_amplitude(time, np.sin(2 * np.pi * 30e6 * time), 30e6, start=40e-9, window=90e-9)


def test_sweeps_on_other_frequencies_fail():
    frequency = np.logspace(3, 8, 101)
    bench.same_grid(frequency, frequency.copy())
    with pytest.raises(MeasureError):
        bench.same_grid(frequency, np.logspace(3, 8, 51))


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.measure(tmp_path)
    assert bench.main(["regulator", str(tmp_path)]) == 1


def test_garbled_data_fails(tmp_path):
    log = "\n".join(f"{name}_{side} = 1.0" for side in bench.TAPS for name in bench.RING_FIGURES)
    (tmp_path / "regulator_ring.log").write_text(log + "\n")
    log = "\n".join(f"{name}_{side} = 1.0" for side in bench.TAPS for name in bench.LEVELS + bench.LUMPED)
    (tmp_path / "regulator.log").write_text(log + "\n")
    shutil.copy(CASES / "regulator_garbled.dat", tmp_path / "regulator_bias_feed.dat")
    with pytest.raises(MeasureError):
        bench.measure(tmp_path)


# Wiring on the closed form's nodes
SCHEMATIC = """.subckt vco vctrl vreg vdd vss
xregulator vctrl vreg vdd vss regulator
cw_vreg vreg vss 20f m=1
.ends
.subckt regulator vctrl vreg vdd vss
cw1 gate vss 10f m=1
cw2 replica vss 5f m=1
.ends
.subckt ring vreg vss
.ends
"""
EXTRACTED = """* vco, extracted by Magic
.subckt vco vctrl vreg vdd vss
X0 vreg xregulator_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
C0 xregulator_gate vss 3.0e-14
C1 vdd xregulator_gate 2.5e-15
C2 xregulator_replica vss 7e-15
C3 vreg vss 1.2p
C4 vreg xregulator_gate 2.4e-14
C5 vdd vreg 4.9e-14
C6 xring_ring_a xring_ring_b 3e-15
.ends vco
"""


def test_wiring_from_schematic_and_extraction():
    schematic = bench.wiring(SCHEMATIC)
    assert schematic["c_x"] == pytest.approx(10e-15)
    assert schematic["c_replica"] == pytest.approx(5e-15)
    assert schematic["c_load"] == pytest.approx(20e-15)
    drawn = bench.wiring(EXTRACTED)
    assert drawn["c_x"] == pytest.approx(30e-15)
    assert drawn["c_gs"] == pytest.approx(2.5e-15)
    assert drawn["c_gd"] == pytest.approx(24e-15)
    assert drawn["c_replica"] == pytest.approx(7e-15)
    assert drawn["c_load"] == pytest.approx(1.2e-12)
    assert drawn["c_db"] == pytest.approx(49e-15)
    assert sum(drawn.values()) == pytest.approx(30e-15 + 2.5e-15 + 7e-15 + 1.2e-12 + 24e-15 + 49e-15)


def test_wiring_without_vco_or_with_garbled_capacitor_fails():
    with pytest.raises(MeasureError):
        bench.wiring(".subckt divider a b\n.ends\n")
    with pytest.raises(MeasureError):
        bench.wiring(EXTRACTED.replace("3.0e-14", "thirty"))
