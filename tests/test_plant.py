#------------------------------------------------------------------------------
# test_plant.py  the analog plant that the logic bench closes around
#------------------------------------------------------------------------------
from dataclasses import replace

import numpy as np
import pytest

from model import parameters
from model.plant import (FILTERS, PLANT_CORNERS, TAP_HIGH, TAP_LOW, Controls, Plant, from_corner,
                         tap_fraction)

TT = PLANT_CORNERS["tt"]


def running(ratio=18, band=6, dac=7):
    return Controls(ratio=ratio, band=band, r_select=3, dac=dac, enable=True, precharge=False,
                    reset_b=True)


# Precharge to the DAC tap, then run the loop for the given cycles
def settle(plant, controls, cycles):
    plant.step(replace(controls, precharge=True, reset_b=False))
    for _ in range(20):
        plant.step(replace(controls, precharge=True, reset_b=False))
    for _ in range(cycles):
        plant.step(controls)
    return plant


def test_taps_are_ratiometric_steps_of_two_percent():
    assert tap_fraction(0) == pytest.approx(0.47)
    assert tap_fraction(5) == pytest.approx(0.57)
    assert tap_fraction(9) == pytest.approx(0.65)
    assert tap_fraction(12) == pytest.approx(0.71)
    assert Plant(TT).tap_v(12) == pytest.approx(0.71 * 1.8)


@pytest.mark.parametrize("code", [-1, 16])
def test_tap_outside_the_ladder_fails(code):
    with pytest.raises(ValueError):
        tap_fraction(code)


def test_exponent_from_the_release_figures():
    # ln(1553 / (264.3 * 1.205^7)) / ln(0.71 / 0.57)
    assert TT.exponent() == pytest.approx(2.119, abs=0.002)
    assert PLANT_CORNERS["ss_hot"].exponent() == pytest.approx(2.02, abs=0.01)


def test_curve_meets_the_measured_band_ends():
    plant = Plant(TT)
    plant.enabled_for = 1.0
    assert plant.frequency_hz(0, 0.57 * 1.8) == pytest.approx(264.3e6, rel=1e-6)
    assert plant.frequency_hz(7, 0.71 * 1.8) == pytest.approx(1553e6, rel=1e-6)
    assert plant.frequency_hz(3, 0.57 * 1.8) == pytest.approx(264.3e6 * 1.205 ** 3, rel=1e-6)


def test_lock_voltage_inverts_the_curve_and_speed_for_places_it():
    plant = Plant(TT)
    voltage = plant.lock_voltage(5, 16)
    assert plant.frequency_hz(5, voltage) == pytest.approx(800e6, rel=1e-9)
    plant.speed = plant.speed_for(4, 14, 1.17)
    assert plant.lock_voltage(4, 14) == pytest.approx(1.17, rel=1e-9)


def test_loop_locks_at_the_lock_voltage():
    plant = settle(Plant(TT), running(), 300)
    assert abs(plant.frequency_error(18)) < 1e-4
    assert plant.vctrl == pytest.approx(plant.lock_voltage(6, 18), abs=1e-3)
    assert plant.in_window


def test_slow_ring_pumps_vctrl_up_and_fast_ring_down():
    slow = settle(Plant(TT), running(band=5, dac=5), 10)
    fast = settle(Plant(TT), running(band=7, dac=12), 10)
    assert slow.vctrl > slow.tap_v(5) + 0.01
    assert fast.vctrl < fast.tap_v(12) - 0.01


def test_pump_charge_lands_on_both_filter_capacitors():
    plant = Plant(TT)
    plant.vctrl = plant.capacitor_v = 1.0
    plant.enabled_for = 1.0
    plant.filter(running(), 10e-6, 10e-9, 20e-9)
    for _ in range(200):
        plant.filter(running(), 0.0, 0.0, 20e-9)
    resistance, c1, c2 = FILTERS[3]
    rise = 10e-6 * 10e-9 / (c1 + c2)
    assert plant.capacitor_v - 1.0 == pytest.approx(rise, rel=0.01)
    assert plant.vctrl - 1.0 == pytest.approx(rise, rel=0.01)


def test_stopped_reference_drains_vctrl_with_the_full_pump_current():
    plant = settle(Plant(TT), running(), 300)
    vctrl, capacitor_v = plant.vctrl, plant.capacitor_v
    plant.reference_running = False
    for _ in range(10):
        plant.step(running())
        assert not plant.in_window
    # N x 0.9 uA for 200 ns taken off C1 and C2
    resistance, c1, c2 = FILTERS[3]
    charge = c1 * (capacitor_v - plant.capacitor_v) + c2 * (vctrl - plant.vctrl)
    assert charge == pytest.approx(18 * 0.9e-6 * 200e-9, rel=0.02)
    assert plant.vctrl < vctrl - 0.2
    assert 0.0 < plant.frequency < 0.8 * 900e6
    plant.reference_running = True
    plant.step(running())
    assert plant.phase_error != 0.0


def test_band_out_of_reach_rails_at_the_dropout_limit():
    plant = settle(Plant(TT), running(band=1, dac=7), 400)
    assert plant.vreg() == pytest.approx(1.8 - TT.dropout_v)
    assert plant.frequency_error(18) < -0.15
    assert not plant.in_window


def test_precharge_reaches_the_dac_tap():
    plant = Plant(TT)
    controls = replace(running(dac=11), precharge=True, reset_b=False)
    for _ in range(20):
        plant.step(controls)
    assert plant.vctrl == pytest.approx(tap_fraction(11) * 1.8, abs=1e-3)
    assert not plant.in_window


def test_standby_stops_the_ring_and_holds_vctrl():
    plant = settle(Plant(TT), running(), 100)
    held = plant.vctrl
    for _ in range(50):
        plant.step(Controls(enable=False))
    assert plant.frequency == 0.0
    assert not plant.in_window
    assert plant.vctrl == held


def test_regulator_wake_delays_the_ring():
    plant = Plant(TT)
    controls = replace(running(), precharge=True, reset_b=False)
    plant.step(controls)
    assert plant.frequency == 0.0
    for _ in range(int(TT.regulator_wake_s * TT.reference_hz) + 1):
        plant.step(controls)
    assert plant.frequency > 100e6


def test_ladder_settles_with_its_time_constant():
    plant = Plant(TT)
    plant.power_up_time = 0.0
    tau = TT.ladder_time_constant_s
    assert plant.tap_v(15, time=tau, tone=False) == pytest.approx(0.77 * 1.8 * (1 - np.exp(-1)), rel=1e-9)
    assert plant.tap_v(15, time=10 * tau, tone=False) == pytest.approx(0.77 * 1.8, rel=1e-4)


def test_tone_rides_ratiometrically_on_the_taps():
    plant = Plant(TT)
    plant.tone_v = 0.025
    quarter = 1 / (4 * plant.tone_hz)
    assert plant.tap_v(TAP_HIGH, time=quarter) - plant.tap_v(TAP_HIGH, tone=False) == pytest.approx(0.71 * 0.025)
    assert plant.tap_v(TAP_LOW, time=3 * quarter) - plant.tap_v(TAP_LOW, tone=False) == pytest.approx(-0.57 * 0.025)


@pytest.mark.parametrize("offset, expected", [(+0.005, True), (-0.005, False)])
def test_comparators_in_both_orders(offset, expected):
    plant = Plant(replace(TT, comparator_noise_v=0.0))
    plant.vctrl = plant.tap_v(9) + offset
    high, above = plant.compare(running(dac=9))
    assert above is expected
    assert high is False
    plant.vctrl = plant.tap_v(TAP_HIGH) + offset
    assert plant.compare(running(dac=9)) == (expected, True)


def test_comparators_hold_while_disabled():
    plant = Plant(replace(TT, comparator_noise_v=0.0))
    plant.vctrl = 1.7
    assert plant.compare(Controls(enable=False, dac=5)) == (False, False)


def test_forced_wide_pulses_clear_in_window_for_that_many_cycles():
    plant = settle(Plant(TT), running(), 300)
    plant.force_wide(3)
    flags = [plant.step(running()) for _ in range(5)]
    assert flags == [False, False, False, True, True]


def synthetic_corner(name="tt", bands=8, step=1.2, exponent=2.0):
    low_v, high_v = 0.57 * 1.8, 0.71 * 1.8
    voltage = np.linspace(0.9, 1.5, 61)
    curves = tuple(parameters.Band(band, voltage, 300e6 * step ** band * (voltage / low_v) ** exponent)
                   for band in range(bands))
    response = parameters.Response(np.array([1e6]), np.array([1.0]))
    filters = {setting: parameters.Filter(*values) for setting, values in FILTERS.items()}
    return parameters.Corner(
        name=name, vdd_v=1.8, temp_c=27, reference_hz=50e6, bands=curves, window_v=(low_v, high_v),
        accept_v=0.65 * 1.8, dac_step_v=0.036, pump_up_a={ratio: ratio * 1.0e-6 for ratio in range(10, 19)},
        pump_down_a={ratio: ratio * 1.0e-6 for ratio in range(10, 19)}, filters=filters,
        setting={ratio: 3 for ratio in range(10, 19)}, control_to_vreg=response, supply_to_vreg=response,
        loop_delay_s=1e-9, regulator_wake_s=0.4e-6, precharge_s=0.1e-6)


def test_parameters_from_a_measured_corner():
    plant_parameters = from_corner(synthetic_corner())
    assert plant_parameters.low_hz == pytest.approx(300e6, rel=1e-3)
    assert plant_parameters.band_step == pytest.approx(1.2, rel=1e-3)
    assert plant_parameters.exponent() == pytest.approx(2.0, rel=1e-3)
    assert plant_parameters.pump_unit_a == pytest.approx(1.0e-6)
    assert plant_parameters.regulator_wake_s == 0.4e-6


def test_corner_with_missing_bands_fails():
    with pytest.raises(ValueError):
        from_corner(synthetic_corner(bands=7))
