#------------------------------------------------------------------------------
# test_model_sizing.py  planning sweep of the pump unit current
#------------------------------------------------------------------------------
import pytest

from model import loop, sizing
from model.loop import ModelError


def test_plan_scales_gain_with_frequency_and_current_with_ratio():
    plan = sizing.Plan(0.5e-6, 1.6e9)
    setting = plan.loop(10)
    assert setting.gain_hz_per_v == pytest.approx(1.6e9 * 500 / 900, rel=1e-9)
    assert setting.up_a == pytest.approx(5e-6)
    assert setting.filter.resistance_ohm == 24e3
    tracked = sizing.Plan(0.5e-6, 1.6e9, resistance_scale=1.2, capacitance_scale=0.8, tracking=True).loop(18)
    assert tracked.up_a == pytest.approx(18 * 0.5e-6 / 1.2)
    assert tracked.filter.resistance_ohm == pytest.approx(18e3)
    assert tracked.filter.c2_f == pytest.approx(30.4e-12 * 0.8 / 20)


def test_bandwidth_extremes_rise_with_the_unit_current():
    rows = sizing.scan([0.3e-6, 0.6e-6], gains=(1.6e9,), scales=(1.0,), ratios=(10, 18))
    (_, low_least, low_largest, _), (_, high_least, high_largest, _) = rows
    assert high_least > 1.6 * low_least and high_largest > 1.6 * low_largest


def test_too_large_a_current_counts_as_a_miss():
    least, largest, margin = sizing.extremes([sizing.Plan(300e-6, 2.5e9)], ratios=(18,))
    assert largest == float("inf") and margin == float("-inf")


def test_planning_corner_runs_through_the_sweep():
    result = loop.sweep(sizing.planning_corner())
    assert 1.0e6 < result.least_bandwidth_hz < result.largest_bandwidth_hz < 3.5e6
    assert result.least_phase_margin_deg > 55


def test_unknown_ratio_is_refused():
    with pytest.raises(ModelError, match="N = 9"):
        sizing.Plan(0.5e-6, 1.6e9).loop(9)
