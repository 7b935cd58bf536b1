#------------------------------------------------------------------------------
# test_model_cycles.py  cycle simulation and trajectory comparison
#------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import cycles
from model.loop import ModelError, Setting
from model.parameters import Band, Filter

REFERENCE = 50e6
PERIOD = 1 / REFERENCE
FILTER = Filter(15e3, 30.4e-12, 1.52e-12)


def make(up=8e-6, down=8e-6, band=None, pole=70e6, delay=1e-9):
    if band is None:
        vctrl = np.array([0.85, 1.45])
        band = Band(5, vctrl, 900e6 + 1.6e9 * (vctrl - 1.15))
    return Setting(18, REFERENCE, up, down, FILTER, band, pole, delay)


def power_law(exponent=2.0):
    vctrl = np.linspace(0.85, 1.45, 13)
    return Band(5, vctrl, 900e6 * (vctrl / 1.15) ** exponent)


#------------------------------------------------------------------------------
# Simulation against known answers
#------------------------------------------------------------------------------
@pytest.mark.parametrize("step", [10e-12, -10e-12])
def test_small_steps_follow_the_exact_sampled_loop(step):
    setting = make()
    run = cycles.simulate(setting, 120, phase_error_s=step)
    linear = cycles.step_response(setting, 120, step)
    assert run.phase_error_s[0] == pytest.approx(step, rel=1e-3)
    assert np.max(np.abs(run.phase_error_s - linear)) < 0.005 * abs(step)
    assert np.allclose(run.time_s, np.arange(120) * PERIOD)


def test_regulator_pole_and_delay_reach_the_simulation():
    plain = cycles.simulate(make(pole=math.inf, delay=0.0), 40, phase_error_s=10e-12).phase_error_s
    slow = make(pole=5e6, delay=5e-9)
    run = cycles.simulate(slow, 40, phase_error_s=10e-12).phase_error_s
    assert np.max(np.abs(run - cycles.step_response(slow, 40, 10e-12))) < 5e-14
    assert np.max(np.abs(run - plain)) > 5e-13


@pytest.mark.parametrize("up, down", [(8e-6, 10e-6), (10e-6, 8e-6)])
def test_mismatch_with_reset_time_leaves_the_static_error(up, down):
    reset = 0.3e-9
    run = cycles.simulate(make(up, down), 400, phase_error_s=0.0, reset_s=reset)
    # the active side's charge balances (I_up − I_down)·t_reset
    expected = reset * (down - up) / up if down > up else -reset * (up - down) / down
    assert run.phase_error_s[-1] == pytest.approx(expected, rel=0.02)
    assert np.sign(run.phase_error_s[-1]) == np.sign(down - up)


@pytest.mark.parametrize("offset", [30e6, -30e6])
def test_frequency_step_ends_on_the_curve_lock_voltage(offset):
    setting = make(band=power_law())
    run = cycles.simulate(setting, 300, frequency_error_hz=offset)
    assert run.frequency_hz[0] == pytest.approx(900e6 + offset, rel=1e-6)
    assert run.frequency_hz[-1] == pytest.approx(900e6, rel=1e-6)
    assert run.vctrl_v[-1] == pytest.approx(1.15, abs=1e-5)
    assert abs(run.phase_error_s[-1]) < 1e-12


def test_large_phase_error_is_pulled_in_through_the_frequency_detector():
    run = cycles.simulate(make(band=power_law()), 400, phase_error_s=0.45 * PERIOD, vctrl_v=1.10)
    assert np.max(np.abs(run.phase_error_s)) > 2e-9
    assert np.max(np.abs(run.phase_error_s[-20:])) < 1e-12


def test_run_stops_after_the_cycles_inside_the_window():
    run = cycles.simulate(make(), 500, phase_error_s=3e-9, stop_inside=(1e-9, 16))
    inside = np.abs(run.phase_error_s) < 1e-9
    assert len(run.phase_error_s) < 100 and np.all(inside[-16:]) and not inside[-17]


def test_garbled_initial_state_is_refused():
    with pytest.raises(ModelError):
        cycles.simulate(make(), 10, phase_error_s=math.nan)
    with pytest.raises(ModelError):
        cycles.simulate(make(), 10, vctrl_v=1.1, frequency_error_hz=1e6)
    with pytest.raises(ModelError, match="C2"):
        cycles.simulate(Setting(18, REFERENCE, 8e-6, 8e-6, Filter(15e3, 30e-12, 0.0), power_law()), 10)


#------------------------------------------------------------------------------
# Comparison of trajectories
#------------------------------------------------------------------------------
TIME = np.arange(150) * PERIOD


def decay(constant, start=1e-9, ring=0.0):
    return start * np.exp(-TIME / constant) * np.cos(ring * TIME)


def test_settling_time_of_an_exponential():
    assert cycles.settling_time(TIME, decay(0.1e-6)) == pytest.approx(0.1e-6 * math.log(10), rel=1e-6)
    assert cycles.settling_time(TIME, decay(0.1e-6), threshold_s=10e-12) == pytest.approx(
        0.1e-6 * math.log(100), rel=1e-6)


@pytest.mark.parametrize("slower, fails", [(1.25, True), (1.10, False), (0.75, True), (0.90, False)])
def test_settling_gap_fails_a_wide_miss_only(slower, fails):
    reference = decay(0.1e-6)
    model = decay(0.1e-6 * slower)
    figures = cycles.agreement(TIME, model, TIME, reference)
    assert figures["settling_gap_pct"] == pytest.approx(abs(slower - 1) * 100, rel=1e-3)
    assert (figures["model_error_pct"] > 20) is fails


def ringing(time, scale=1.0):
    """A loop-like phase step: 1 ns decaying with a 2 MHz ring and a slow tail, time stretched by scale."""
    t = np.asarray(time) / scale
    return 1e-9 * (np.exp(-t / 0.12e-6) * np.cos(2 * np.pi * 2e6 * t) * 1.08 - 0.08 * np.exp(-t / 0.4e-6))


@pytest.mark.parametrize("slower, fails", [(1.25, True), (1.10, False), (0.75, True), (0.90, False)])
def test_a_stretched_ringing_step_fails_a_wide_miss_only(slower, fails):
    time = np.arange(120) * PERIOD
    figures = cycles.agreement(time, ringing(time, slower), time, ringing(time))
    assert figures["settling_gap_pct"] == pytest.approx(abs(slower - 1) * 100, rel=0.03)
    assert figures["peak_gap_pct"] == pytest.approx(0, abs=1e-9)
    assert (figures["model_error_pct"] > 20) is fails


@pytest.mark.parametrize("deeper, fails", [(1.25, True), (1.10, False), (0.75, True), (0.90, False)])
def test_overshoot_gap_counts_against_the_reference_overshoot(deeper, fails):
    time = np.arange(120) * PERIOD
    reference = ringing(time)
    # the first undershoot lobe alone, made deeper or shallower
    lobe = (time > 60e-9) & (time < 320e-9)
    model = np.where(lobe, deeper * reference, reference)
    figures = cycles.agreement(time, model, time, reference)
    assert np.max(-reference) > 2 * cycles.SETTLE_THRESHOLD_S
    assert figures["overshoot_gap_pct"] == pytest.approx(abs(deeper - 1) * 100, rel=1e-9)
    assert (figures["model_error_pct"] > 20) is fails


@pytest.mark.parametrize("first, fails", [(1.25e-9, True), (1.10e-9, False)])
def test_peak_gap_counts_against_the_reference_peak(first, fails):
    time = np.arange(120) * PERIOD
    reference = ringing(time)
    model = reference.copy()
    model[0] = first
    figures = cycles.agreement(time, model, time, reference)
    assert figures["peak_gap_pct"] == pytest.approx((first / reference[0] - 1) * 100, rel=1e-9)
    assert (figures["model_error_pct"] > 20) is fails


def test_small_overshoot_is_judged_against_the_threshold():
    reference = decay(0.05e-6) - 20e-12 * np.sin(np.pi * np.clip(TIME / 1e-6, 0, 1))
    model = decay(0.05e-6)
    figures = cycles.agreement(TIME, model, TIME, reference)
    # 20 ps of overshoot missed, against the 100 ps threshold
    assert figures["overshoot_gap_pct"] == pytest.approx(20e-12 / cycles.SETTLE_THRESHOLD_S * 100, rel=0.01)


def test_trajectories_starting_on_opposite_sides_are_refused():
    with pytest.raises(ModelError, match="opposite"):
        cycles.agreement(TIME, -decay(0.1e-6), TIME, decay(0.1e-6))


def test_agreement_is_symmetric_in_which_trajectory_lags():
    early, late = decay(0.1e-6), decay(0.13e-6)
    forward = cycles.agreement(TIME, late, TIME, early)["settling_gap_pct"]
    backward = cycles.agreement(TIME, early, TIME, late)["settling_gap_pct"]
    assert forward == pytest.approx(30, rel=1e-3)
    assert backward == pytest.approx(30 / 1.3, rel=1e-3)


def test_a_model_that_never_settles_fails():
    figures = cycles.agreement(TIME, np.full(TIME.shape, 0.5e-9), TIME, decay(0.1e-6))
    assert figures["model_error_pct"] == math.inf


def test_garbled_trajectories_are_refused():
    with pytest.raises(ModelError, match="does not settle"):
        cycles.agreement(TIME, decay(0.1e-6), TIME, np.full(TIME.shape, 0.5e-9))
    broken = decay(0.1e-6)
    broken[7] = math.nan
    with pytest.raises(ModelError, match="not finite"):
        cycles.agreement(TIME, broken, TIME, decay(0.1e-6))
    with pytest.raises(ModelError):
        cycles.agreement(TIME[:-1], decay(0.1e-6), TIME, decay(0.1e-6))


@pytest.mark.parametrize("error, expected", [(0.4e-9, 0.4e-9), (40.4e-9, 0.4e-9), (-39.6e-9, 0.4e-9),
                                             (19.0e-9, -1.0e-9), (-21.0e-9, -1.0e-9)])
def test_edge_error_takes_the_nearest_reference_edge(error, expected):
    assert cycles.edge_error(error, 20e-9) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("charge", [-0.5e-15, 0.5e-15])
def test_overlap_charge_sets_the_static_error(charge):
    up, down = 8e-6, 10e-6
    run = cycles.simulate(make(up, down), 400, phase_error_s=0.0, reset_s=0.5e-9, overlap_charge_c=charge)
    # the active side's charge balances the overlap's
    expected = -charge / up if charge < 0 else -charge / down
    assert run.phase_error_s[-1] == pytest.approx(expected, rel=0.02)


def test_overlap_charge_needs_a_reset_time():
    with pytest.raises(ModelError, match="reset time"):
        cycles.simulate(make(), 10, overlap_charge_c=1e-15)
    with pytest.raises(ModelError, match="not finite"):
        cycles.simulate(make(), 10, reset_s=0.5e-9, overlap_charge_c=math.nan)


#------------------------------------------------------------------------------
# Ring drift
#------------------------------------------------------------------------------
def test_drift_integral_is_exact_for_a_ramp():
    drift = cycles.Drift([0.0, 1e-6], [0.0, 2e6])
    assert drift.frequency(0.5e-6) == pytest.approx(1e6)
    assert drift.integral(0.5e-6) == pytest.approx(0.5 * 1e6 * 0.5e-6)
    # held beyond its points
    assert drift.integral(2e-6) == pytest.approx(1.0 + 2e6 * 1e-6)
    assert drift.integral(-1e-6) == pytest.approx(0.0)


@pytest.mark.parametrize("offset", [2e6, -2e6])
def test_a_constant_drift_is_a_frequency_error(offset):
    # a straight tuning curve, so that a shift of frequency and of VCTRL are alike
    setting = make()
    drift = cycles.Drift([-1e-6, 10e-6], [offset, offset])
    drifting = cycles.simulate(setting, 200, drift=drift)
    shifted = cycles.simulate(setting, 200, vctrl_v=setting.tuning.vctrl(900e6 + offset))
    assert np.max(np.abs(drifting.phase_error_s - shifted.phase_error_s)) < 1e-13
    # the loop takes the drift out by moving VCTRL the other way
    assert drifting.vctrl_v[-1] == pytest.approx(setting.tuning.vctrl(900e6 - offset), abs=1e-5)


def test_garbled_drift_is_refused():
    with pytest.raises(ModelError):
        cycles.Drift([0.0, 1e-6, 0.5e-6], [0.0, 1e6, 2e6])
    with pytest.raises(ModelError):
        cycles.Drift([0.0, 1e-6], [0.0, math.nan])
    with pytest.raises(ModelError):
        cycles.Drift([0.0], [0.0])
