#------------------------------------------------------------------------------
# test_model_loop.py  sampled loop gain, margins and sweep over N
#------------------------------------------------------------------------------
import dataclasses
import math

import numpy as np
import pytest
from scipy import optimize

from model import loop, sizing
from model.loop import ModelError, Setting
from model.parameters import Band, Filter, PumpTracking, Response

REFERENCE = 50e6
PERIOD = 1 / REFERENCE


def line(target, gain, number=0, lock=1.15):
    vctrl = np.array([lock - 0.3, lock + 0.3])
    return Band(number, vctrl, target + gain * (vctrl - lock))


def make(ratio=18, current=8e-6, gain=1.6e9, filter_=Filter(15e3, 30.4e-12, 1.52e-12), pole=math.inf,
         delay=0.0, reference=REFERENCE, down=None):
    return Setting(ratio, reference, current, current if down is None else down, filter_,
                   line(ratio * reference, gain), pole, delay)


# Continuous loop gain written out by hand
def hand_gain(frequency, current, gain, ratio, r, c1, c2, pole=math.inf, delay=0.0):
    s = 2j * np.pi * frequency
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return current * gain * z * np.exp(-s * delay) / (ratio * s * (1 + s / (2 * np.pi * pole)))


def hand_margins(function, low, high):
    unity = optimize.brentq(lambda f: abs(function(f)) - 1, low, high, xtol=1e-3)
    return unity, 180 + math.degrees(np.angle(function(unity)))


#------------------------------------------------------------------------------
# Loop gain known answers
#------------------------------------------------------------------------------
@pytest.mark.parametrize("delay", [0.0, 1e-9, 1.7 * PERIOD])
def test_sampled_gain_is_the_alias_sum(delay):
    setting = make(pole=60e6, delay=delay)
    frequency = np.array([2e4, 3e5, 2.5e6, 2.2e7])
    images = np.arange(-4000, 4001) * REFERENCE
    expected = [hand_gain(f + images, 8e-6, 1.6e9, 18, 15e3, 30.4e-12, 1.52e-12, 60e6, delay).sum()
                for f in frequency]
    assert np.allclose(loop.sampled_gain(setting, frequency), expected, rtol=1e-6)


def test_second_order_sampled_loop_by_hand():
    # series RC only, no pole, no delay: L(z) = (I·K·T/N)·(R/(z − 1) + (T/C)·z/(z − 1)²)
    current, gain, ratio, r, c = 9e-6, 1.2e9, 12, 20e3, 22.8e-12
    setting = make(ratio, current, gain, Filter(r, c, 0.0))
    frequency = np.array([1e5, 1e6, 3e6, 1e7, 2.4e7])
    z = np.exp(2j * np.pi * frequency * PERIOD)
    expected = current * gain * PERIOD / ratio * (r / (z - 1) + PERIOD / c * z / (z - 1) ** 2)
    assert np.allclose(loop.sampled_gain(setting, frequency), expected, rtol=1e-9)

    def function(f):
        zf = np.exp(2j * np.pi * f * PERIOD)
        return current * gain * PERIOD / ratio * (r / (zf - 1) + PERIOD / c * zf / (zf - 1) ** 2)
    unity, margin = hand_margins(function, 1e5, 2e7)
    bandwidth, phase_margin = loop.margins(setting)
    assert bandwidth == pytest.approx(unity, rel=1e-6)
    assert phase_margin == pytest.approx(margin, abs=1e-4)


def test_sampled_margins_tend_to_continuous_ones():
    # crossover near 50 kHz, a thousandth of the reference
    filter_ = Filter(15e3 * 30, 30.4e-12, 1.52e-12)
    setting = make(current=1e-6 / 30, filter_=filter_, pole=60e6, delay=1e-9)
    unity, margin = hand_margins(lambda f: hand_gain(f, 1e-6 / 30, 1.6e9, 18, 15e3 * 30, 30.4e-12, 1.52e-12,
                                                     60e6, 1e-9), 1e3, 1e6)
    bandwidth, phase_margin = loop.margins(setting)
    assert 20e3 < unity < 200e3
    assert bandwidth == pytest.approx(unity, rel=2e-3)
    assert phase_margin == pytest.approx(margin, abs=0.3)


def test_sampled_margin_is_below_the_continuous_one_at_a_fast_crossover():
    setting = make(current=18e-6, pole=60e6, delay=1e-9)
    assert loop.margins(setting)[1] < loop.margins(setting, sampled=False)[1] - 0.2


def test_twice_the_pump_current_moves_the_bandwidth_up_near_twofold():
    # crossover well above the zero (0.35 MHz) and below the C2 pole (7.3 MHz)
    single = loop.margins(make(current=4e-6))[0]
    double = loop.margins(make(current=8e-6))[0]
    half = loop.margins(make(current=2e-6))[0]
    assert 1.6 < double / single < 2.05
    assert 1.6 < single / half < 2.05
    assert abs(loop.sampled_gain(make(current=8e-6), single)) == pytest.approx(
        2 * abs(loop.sampled_gain(make(current=4e-6), single)), rel=1e-9)


def test_loop_delay_costs_its_phase_at_a_slow_crossover():
    # near 50 kHz the images are negligible, so 5.3 periods of delay cost 360°·f_c·τ
    filter_ = Filter(15e3 * 30, 30.4e-12, 1.52e-12)
    plain = loop.margins(make(current=1e-6 / 30, filter_=filter_))
    delayed = loop.margins(make(current=1e-6 / 30, filter_=filter_, delay=5.3 * PERIOD))
    assert delayed[0] == pytest.approx(plain[0], rel=0.01)
    assert plain[1] - delayed[1] == pytest.approx(360 * plain[0] * 5.3 * PERIOD, rel=0.02)


def test_impulse_response_sums_to_the_sampled_gain():
    setting = make(pole=60e6, delay=23e-9)
    response = loop.impulse_response(setting, 6000)
    assert response[0] == 0 and response[1] == 0 and response[2] > 0
    frequency = 1.3e6
    z = np.exp(2j * np.pi * frequency * PERIOD)
    # w(t) ends in a ramp, so the sum converges for the second difference only
    difference = np.diff(response, n=2, prepend=[0.0, 0.0])
    expected = loop.sampled_gain(setting, frequency) * (1 - 1 / z) ** 2
    assert np.sum(difference * z ** -np.arange(6000)) == pytest.approx(expected, rel=1e-6)


#------------------------------------------------------------------------------
# Tuning curve and regulator fit
#------------------------------------------------------------------------------
def test_lock_voltage_and_gain_of_a_power_law_band():
    vctrl = np.linspace(0.9, 1.4, 21)
    band = Band(3, vctrl, 900e6 * (vctrl / 1.2) ** 2)
    tuning = loop.Tuning(band)
    assert tuning.vctrl(900e6) == pytest.approx(1.2, abs=1e-6)
    # K = S·f/VCTRL
    assert tuning.gain(1.2) == pytest.approx(2 * 900e6 / 1.2, rel=1e-3)
    assert tuning.reaches(900e6, (1.03, 1.28))
    assert not tuning.reaches(900e6, (1.03, 1.15))


@pytest.mark.parametrize("pole, delay", [(70e6, 0.0), (53.7e6, 1.4e-9)])
def test_regulator_fit_recovers_pole_and_excess_delay(pole, delay):
    frequency = np.logspace(3, 9, 61)
    gain = 0.97 * np.exp(-2j * np.pi * frequency * delay) / (1 + 1j * frequency / pole)
    fit = loop.fit_regulator(Response(frequency, gain))
    assert fit.dc_gain == pytest.approx(0.97, rel=1e-6)
    assert fit.pole_hz == pytest.approx(pole, rel=1e-3)
    assert fit.delay_s == pytest.approx(delay, abs=2e-12)


def test_setting_adds_the_regulator_excess_delay_to_the_loop_delay():
    corner = sizing.planning_corner()
    frequency = corner.control_to_vreg.frequency_hz
    slowed = dataclasses.replace(corner, control_to_vreg=Response(
        frequency, corner.control_to_vreg.gain * np.exp(-2j * np.pi * frequency * 0.8e-9)))
    assert loop.setting(slowed, 18, 5).delay_s == pytest.approx(1.8e-9, abs=2e-12)
    assert loop.setting(slowed, 18, 5).regulator_pole_hz == pytest.approx(70e6, rel=1e-3)


def test_setting_takes_the_pump_current_at_the_lock_voltage():
    corner = sizing.planning_corner()
    plain = loop.setting(corner, 18, 5)
    lock = plain.lock_v
    tracking = PumpTracking(vctrl_v=np.array([lock - 0.1, lock + 0.1]), relative=np.array([0.5, 1.5]),
                            reference_v=lock)
    tracked = loop.setting(dataclasses.replace(corner, pump_tracking=tracking), 18, 5)
    assert tracked.up_a == pytest.approx(plain.up_a)
    assert tracked.down_a == pytest.approx(plain.down_a)
    lower = PumpTracking(vctrl_v=tracking.vctrl_v + 0.05, relative=tracking.relative, reference_v=lock + 0.05)
    moved = loop.setting(dataclasses.replace(corner, pump_tracking=lower), 18, 5)
    assert moved.up_a == pytest.approx(0.75 * plain.up_a)
    assert moved.down_a == pytest.approx(0.75 * plain.down_a)


@pytest.mark.parametrize("vctrl, relative", [([1.2, 1.1], [1.0, 1.1]), ([1.0, 1.2], [1.0, -0.2]),
                                             ([1.0, 1.2], [1.0, float("nan")])])
def test_garbled_pump_tracking_is_refused(vctrl, relative):
    tracking = PumpTracking(vctrl_v=np.array(vctrl), relative=np.array(relative), reference_v=1.1)
    corner = dataclasses.replace(sizing.planning_corner(), pump_tracking=tracking)
    with pytest.raises(ModelError):
        loop.sweep(corner)


#------------------------------------------------------------------------------
# Sweep over N: picks in both orders
#------------------------------------------------------------------------------
def test_sweep_covers_every_ratio_and_band_in_the_window():
    result = loop.sweep(sizing.planning_corner())
    assert sorted(result.by_ratio()) == list(range(10, 19))
    assert {row.band for row in result.rows if row.ratio == 18} == {4, 5, 6}
    assert result.least_bandwidth_hz == min(row.bandwidth_hz for row in result.rows)
    assert result.largest_bandwidth_hz == max(row.bandwidth_hz for row in result.rows)
    assert result.least_phase_margin_deg == min(row.phase_margin_deg for row in result.rows)


@pytest.mark.parametrize("weak", [10, 18])
def test_sweep_finds_the_weak_ratio_in_either_place(weak):
    corner = sizing.planning_corner()
    up = dict(corner.pump_up_a)
    down = dict(corner.pump_down_a)
    up[weak] = down[weak] = corner.pump_up_a[weak] / 3
    result = loop.sweep(dataclasses.replace(corner, pump_up_a=up, pump_down_a=down))
    assert result.least_bandwidth.ratio == weak
    assert result.largest_bandwidth.ratio != weak


@pytest.mark.parametrize("strong", ["up", "down"])
def test_sweep_takes_either_pump_side_as_the_gain(strong):
    corner = sizing.planning_corner()
    up, down = dict(corner.pump_up_a), dict(corner.pump_down_a)
    (up if strong == "up" else down)[14] *= 1.5
    result = loop.sweep(dataclasses.replace(corner, pump_up_a=up, pump_down_a=down))
    assert result.largest_bandwidth.ratio == 14
    assert result.largest_bandwidth.pump == strong


def test_extremes_pick_in_both_orders():
    rows = [loop.Row(10, 1, 1.1, 1e9, "up", 9e-6, 2e6, 60.0), loop.Row(11, 1, 1.1, 1e9, "up", 9e-6, 1e6, 55.0)]
    for order in (rows, rows[::-1]):
        least, largest, margin = loop.extremes(order)
        assert (least.ratio, largest.ratio, margin.ratio) == (11, 10, 11)


#------------------------------------------------------------------------------
# Garbled figures
#------------------------------------------------------------------------------
def test_a_band_that_never_reaches_the_target_is_refused():
    corner = sizing.planning_corner()
    with pytest.raises(ModelError, match="does not reach"):
        loop.setting(corner, 18, 0)
    slow = tuple(dataclasses.replace(band, frequency_hz=band.frequency_hz / 10) for band in corner.bands)
    with pytest.raises(ModelError, match="no band reaches"):
        loop.sweep(dataclasses.replace(corner, bands=slow))


def test_a_missing_ratio_is_refused():
    corner = sizing.planning_corner()
    up = dict(corner.pump_up_a)
    del up[13]
    with pytest.raises(ModelError, match="N = 13"):
        loop.sweep(dataclasses.replace(corner, pump_up_a=up))
    setting = dict(corner.setting)
    setting[16] = 7
    with pytest.raises(ModelError, match="setting 7"):
        loop.sweep(dataclasses.replace(corner, setting=setting))


@pytest.mark.parametrize("field", ["pump", "band", "filter", "response", "delay"])
def test_not_a_number_is_refused(field):
    corner = sizing.planning_corner()
    if field == "pump":
        down = dict(corner.pump_down_a)
        down[11] = math.nan
        corner = dataclasses.replace(corner, pump_down_a=down)
    elif field == "band":
        frequency = corner.bands[5].frequency_hz.copy()
        frequency[4] = math.nan
        bands = list(corner.bands)
        bands[5] = dataclasses.replace(bands[5], frequency_hz=frequency)
        corner = dataclasses.replace(corner, bands=tuple(bands))
    elif field == "filter":
        filters = dict(corner.filters)
        filters[2] = Filter(math.nan, 26.8e-12, 1.34e-12)
        corner = dataclasses.replace(corner, filters=filters)
    elif field == "response":
        gain = corner.control_to_vreg.gain.copy()
        gain[3] = math.nan
        corner = dataclasses.replace(corner, control_to_vreg=Response(corner.control_to_vreg.frequency_hz, gain))
    else:
        corner = dataclasses.replace(corner, loop_delay_s=math.nan)
    with pytest.raises(ModelError):
        loop.sweep(corner)


def test_a_falling_tuning_curve_is_refused():
    vctrl = np.linspace(0.9, 1.4, 6)
    with pytest.raises(ModelError, match="rise"):
        loop.Tuning(Band(2, vctrl, 900e6 - 1e8 * (vctrl - 1.1)))


def test_a_loop_with_no_crossover_is_refused():
    with pytest.raises(ModelError, match="above unity"):
        loop.margins(make(current=2e-3))
