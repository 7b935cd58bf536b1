#------------------------------------------------------------------------------
# test_model_relock.py  standby exit to lock detect
#------------------------------------------------------------------------------
import dataclasses
import math

import numpy as np
import pytest

from model import relock, sizing
from model.loop import ModelError

PERIOD = 20e-9


def test_lock_cycle_finds_the_first_full_run():
    inside = [2e-9, 0.5e-9] + [0.2e-9] * 10 + [1.5e-9] + [0.1e-9] * 16 + [3e-9]
    assert relock.lock_cycle(inside) == 13
    assert relock.lock_cycle(inside[:-2]) is None
    assert relock.lock_cycle([-0.9e-9] * 16) == 0
    assert relock.lock_cycle([1.0e-9] * 20) is None


@pytest.mark.parametrize("slips", [2, -3])
def test_lock_is_seen_after_whole_cycle_slips(slips):
    # the detector pairs the nearest edges, while the trajectory counts them from the start
    errors = [slips * PERIOD + 5e-9] * 4 + [slips * PERIOD + 0.3e-9] * 16
    assert relock.lock_cycle(errors) is None
    assert relock.lock_cycle(errors, period_s=PERIOD) == 4
    assert relock.lock_cycle([slips * PERIOD + 1.2e-9] * 20, period_s=PERIOD) is None


@pytest.mark.parametrize("wake, precharge", [(0.3e-6, 0.25e-6), (0.25e-6, 0.3e-6)])
def test_wake_takes_the_longer_of_regulator_and_precharge(wake, precharge):
    corner = dataclasses.replace(sizing.planning_corner(), regulator_wake_s=wake, precharge_s=precharge)
    assert relock.wake_time(corner) == pytest.approx(2 * PERIOD + 0.3e-6, rel=1e-9)
    odd = dataclasses.replace(corner, regulator_wake_s=0.31e-6)
    assert relock.wake_time(odd) == pytest.approx(2 * PERIOD + 0.32e-6, rel=1e-9)


def test_relock_adds_wake_and_settling_and_takes_the_worst_case():
    corner = sizing.planning_corner()
    result = relock.relock(corner, ratios=(10, 18))
    assert {case.ratio for case in result.cases} == {10, 18}
    assert {round(case.error_v, 6) for case in result.cases} == {0.036, -0.036}
    for case in result.cases:
        assert case.relock_s == pytest.approx(result.wake_s + case.settle_s)
        # the first feedback cycle and the 16 in-window cycles at least
        assert case.settle_s >= 17 * PERIOD
    assert result.worst.relock_s == max(case.relock_s for case in result.cases)
    assert 0.6 < result.relock_us < 5


@pytest.mark.parametrize("faster", [0.5, 5.0])
def test_worst_case_follows_the_slow_loop(faster):
    corner = sizing.planning_corner()
    up, down = dict(corner.pump_up_a), dict(corner.pump_down_a)
    up[10] *= faster
    down[10] *= faster
    result = relock.relock(dataclasses.replace(corner, pump_up_a=up, pump_down_a=down), ratios=(10, 18))
    assert result.worst.ratio == (10 if faster < 1 else 18)


def test_supply_step_precharges_ratiometrically_low():
    corner = sizing.planning_corner()
    result = relock.supply_step_relock(corner, ratios=(18,))
    for case in result.cases:
        centre = 900e6 * 1.2 ** (case.band - 5)
        lock = 1.15 * (900e6 / centre) ** 0.5
        assert case.error_v == pytest.approx(lock * (1.71 / 1.89 - 1), rel=1e-4)
    # the 117 mV of the review at VCTRL = 1.23 V
    assert 1.23 * (1.71 / 1.89 - 1) == pytest.approx(-0.117, abs=0.001)
    assert result.relock_us > relock.relock(corner, ratios=(18,)).relock_us


def test_a_loop_that_does_not_lock_reports_infinity():
    corner = sizing.planning_corner()
    result = relock.relock(corner, ratios=(18,), window_s=1e-15, cycles=60)
    assert result.relock_us == math.inf


def test_garbled_corner_is_refused():
    corner = sizing.planning_corner()
    setting = dict(corner.setting)
    del setting[15]
    with pytest.raises(ModelError, match="N = 15"):
        relock.relock(dataclasses.replace(corner, setting=setting))
    with pytest.raises(ModelError):
        relock.relock(dataclasses.replace(corner, precharge_s=math.nan))
    with pytest.raises(ModelError):
        relock.supply_step_relock(corner, wake_v=np.nan)
