#------------------------------------------------------------------------------
# test_measure_model_noise.py  noise and ISF figures of the model bench
#------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import model_noise as ring
from measure.waves import MeasureError

PERIOD = 1.11e-9
CHARGE = 2e-15
CHARGE_MAX = 250e-15


def known_isf(phase):
    return 1.2 * np.cos(2 * np.pi * phase) + 0.3 * np.sin(4 * np.pi * phase) + 0.05


# Rising edges of a ring kicked every 4 periods and a thirtieth, with a slow
# drift of its period, each kick advancing later edges by its ISF
def kicked_edges(isf=known_isf, count=30, start=20e-9, drift=1e-12, jitter=0.0, seed=1):
    spacing = 4 * PERIOD + PERIOD / count
    kicks = ring.kick_times(start, spacing, count)
    random = np.random.default_rng(seed)
    edges, time, shift = [], 16e-9 + 0.3e-9, 0.0
    pending = list(kicks)
    stop = kicks[-1] + 6 * PERIOD
    index = 0
    while time < stop:
        edge = time - shift
        while pending and pending[0] < edge:
            kick = pending.pop(0)
            phase = ((kick - edges[-1]) / PERIOD) % 1.0
            shift += isf(phase) * CHARGE / CHARGE_MAX * PERIOD / (2 * np.pi)
            edge = time - shift
        edges.append(edge + jitter * random.standard_normal())
        index += 1
        time += PERIOD * (1 + drift / PERIOD * index / 150)
    return np.array(edges), kicks


def test_isf_recovers_a_known_function():
    edges, kicks = kicked_edges()
    phase, gamma, period, residual = ring.isf(edges, kicks, CHARGE, CHARGE_MAX)
    assert len(phase) == 30
    assert gamma == pytest.approx(known_isf(phase), abs=0.02)
    assert period == pytest.approx(PERIOD, rel=2e-3)
    assert residual < 1e-15


def test_isf_sign_follows_the_kick_charge():
    edges, kicks = kicked_edges()
    _, gamma, _, _ = ring.isf(edges, kicks, -CHARGE, CHARGE_MAX)
    phase, _, _, _ = ring.isf(edges, kicks, CHARGE, CHARGE_MAX)
    assert gamma == pytest.approx(-known_isf(phase), abs=0.02)


def test_isf_scales_with_charge_max():
    edges, kicks = kicked_edges()
    _, gamma, _, _ = ring.isf(edges, kicks, CHARGE, 2 * CHARGE_MAX)
    phase, _, _, _ = ring.isf(edges, kicks, CHARGE, CHARGE_MAX)
    assert gamma == pytest.approx(2 * known_isf(phase), abs=0.04)


def test_isf_summary_of_a_cosine():
    phase = np.arange(30) / 30
    summary = ring.isf_summary(np.cos(2 * np.pi * phase) + 0.1)
    assert summary["isf_rms"] == pytest.approx(np.sqrt(0.5 + 0.01), rel=1e-6)
    assert summary["isf_dc"] == pytest.approx(0.1, abs=1e-9)
    assert summary["isf_max"] == pytest.approx(1.1)


def test_isf_noisy_edges_fail():
    edges, kicks = kicked_edges(jitter=0.3e-12)
    with pytest.raises(MeasureError):
        ring.isf(edges, kicks, CHARGE, CHARGE_MAX)


def test_isf_edges_short_of_the_kicks_fail():
    edges, kicks = kicked_edges()
    with pytest.raises(MeasureError):
        ring.isf(edges[edges < kicks[-3]], kicks, CHARGE, CHARGE_MAX)


def test_isf_with_a_gap_in_the_cycle_fails():
    edges, kicks = kicked_edges()
    with pytest.raises(MeasureError):
        ring.isf(edges, kicks[::3], CHARGE, CHARGE_MAX)


#------------------------------------------------------------------------------
# Bias points, capacitance and noise
#------------------------------------------------------------------------------
def three_phase(vreg=1.15, period=PERIOD, stop=24e-9, step=2e-12):
    time = np.arange(0.0, stop, step)
    data = {"time": time, "v(vreg)": np.full_like(time, vreg)}
    for index, letter in enumerate(("a", "b", "c")):
        data[f"v(xvco.xring.ring_{letter})"] = vreg / 2 * (1 - np.cos(2 * np.pi * time / period
                                                                      + 2 * np.pi * index / 3))
    return data


def test_bias_points_follow_the_cycle_of_node_b():
    points, vreg, swing = ring.bias_points(three_phase(), 20e-9)
    assert vreg == pytest.approx(1.15)
    assert swing == pytest.approx(1.15, rel=1e-3)
    # node b rises through mid-swing at point 0 and peaks a quarter cycle later
    assert points["b"][0] == pytest.approx(0.575, abs=2e-3)
    assert points["b"][3] == pytest.approx(1.15, abs=2e-3)
    assert points["a"][0] == pytest.approx(0.575 * (1 - np.cos(np.pi / 2 - 2 * np.pi / 3)), abs=3e-3)
    text = ring.points_text(points)
    values = dict(line.split()[1::2] for line in text.splitlines())
    assert len(values) == 36
    assert float(values["b3"]) == pytest.approx(points["b"][3], abs=1e-6)


def test_bias_points_need_every_node():
    data = three_phase()
    del data["v(xvco.xring.ring_c)"]
    with pytest.raises(MeasureError):
        ring.bias_points(data, 20e-9)


@pytest.mark.parametrize("ramp", [40e-12, 80e-12])
def test_output_ramp_of_a_trapezoid(ramp):
    time = np.arange(0.0, 24e-9, 1e-12)
    phase = (time / PERIOD) % 1.0
    rise = ramp / PERIOD
    value = 1.15 * np.clip(np.minimum(phase / rise, (0.5 + rise - phase) / rise), 0.0, 1.0)
    assert ring.output_ramp({"time": time, "v(osc)": value}, 20e-9) == pytest.approx(ramp, rel=0.02)


def test_output_ramp_of_a_flat_output_fails():
    time = np.arange(0.0, 24e-9, 1e-12)
    with pytest.raises(MeasureError):
        ring.output_ramp({"time": time, "v(osc)": np.full_like(time, 0.5)}, 20e-9)


def test_node_capacitance_from_admittance():
    frequency = np.logspace(6, 9, 31)
    assert ring.node_capacitance(frequency, 2 * np.pi * frequency * 205e-15) == pytest.approx(205e-15)
    with pytest.raises(MeasureError):
        ring.node_capacitance(frequency, -2 * np.pi * frequency * 205e-15)


def test_noise_levels_of_a_known_spectrum():
    frequency = np.logspace(3, 10, 71)
    white, corner = ring.noise_levels(frequency, 4e-23 * (1 + 5e6 / frequency), 900e6)
    assert white == pytest.approx(4e-23, rel=0.01)
    assert corner == pytest.approx(5e6, rel=0.02)


@pytest.mark.parametrize("first, second", [(2e-23, 6e-23), (6e-23, 2e-23)])
def test_noise_levels_take_the_white_level_near_the_carrier(first, second):
    # a step at 2 GHz: the level from 450 MHz to 2.7 GHz is the mean on a log grid
    frequency = np.logspace(3, 10, 701)
    psd = np.where(frequency < 2e9, first, second)
    white, _ = ring.noise_levels(frequency, psd, 900e6)
    near = frequency[(frequency >= 450e6) & (frequency <= 2.7e9)]
    share = np.mean(near >= 2e9)
    assert white == pytest.approx(first * (1 - share) + second * share, rel=1e-9)


def test_noise_levels_refuse_a_short_or_garbled_spectrum():
    frequency = np.logspace(3, 8, 51)
    with pytest.raises(MeasureError):
        ring.noise_levels(frequency, np.full(51, 4e-23), 900e6)
    frequency = np.logspace(3, 10, 71)
    with pytest.raises(MeasureError):
        ring.noise_levels(frequency, -np.ones_like(frequency), 900e6)
    broken = np.full(71, 4e-23)
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        ring.noise_levels(frequency, broken, 900e6)


def test_cyclic_interpolation_wraps_round():
    values = np.array([[0.0], [1.0], [2.0], [3.0]])
    result = ring.cyclic_interpolate([0.125, 0.875], values)
    assert result[:, 0] == pytest.approx([0.5, 1.5])


def test_reference_phase_noise_level():
    level = ring.reference_phase_noise([1e3, 1e6], 50e6, edge_jitter=100e-15)
    assert level == pytest.approx(np.full(2, 2 * (2 * np.pi * 50e6 * 100e-15) ** 2 / 50e6))
