#------------------------------------------------------------------------------
# test_loop_blocks.py  block figures of the loop bench's phase-step model
#------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import loop_blocks
from measure.waves import MeasureError

SUPPLY = 1.8
PERIOD = 20e-9
START = 10e-9
SKEWS = np.array([0, 0.1e-9, 1e-9, -0.1e-9, -1e-9])
ONSET = 0.4e-9
OVERLAP = 0.5e-9


#------------------------------------------------------------------------------
# Tuning curve of the loop's band
#------------------------------------------------------------------------------
def band_run(frequencies, dwells, vctrl=(1.03, 1.09, 1.15, 1.22, 1.28), step=10e-12):
    bounds = np.concatenate([[0.0], np.cumsum(dwells)])
    time = np.arange(0.0, bounds[-1], step)
    level = np.clip(np.searchsorted(bounds, time, side="right") - 1, 0, len(dwells) - 1)
    phase = np.cumsum(np.asarray(frequencies)[level]) * step
    return {
        "time": time,
        "v(clk_out)": SUPPLY / 2 * (1 + np.tanh(10 * np.sin(2 * np.pi * phase))),
        "v(osc)": 0.6 * (1 + np.sin(2 * np.pi * phase)),
        "v(vctrl)": np.asarray(vctrl)[level],
        "v(vreg)": np.asarray(vctrl)[level] + 0.003,
        "v(vdd)": np.full(time.shape, SUPPLY),
    }


def test_band_levels_read_each_level():
    frequencies = np.array([700e6, 790e6, 890e6, 990e6, 1100e6])
    dwells = [40e-9, 34e-9, 34e-9, 33e-9, 33e-9]
    band, vreg, ends = loop_blocks.band_levels(5, band_run(frequencies, dwells), dwells)
    assert band.number == 5
    assert band.frequency_hz == pytest.approx(frequencies, rel=1e-3)
    assert band.vctrl_v == pytest.approx([1.03, 1.09, 1.15, 1.22, 1.28])
    assert vreg == pytest.approx(band.vctrl_v + 0.003)
    assert ends == pytest.approx(np.cumsum(dwells))


def test_band_levels_refuse_a_falling_curve_and_wrong_dwells():
    dwells = [40e-9, 34e-9, 34e-9, 33e-9, 33e-9]
    falling = band_run([700e6, 790e6, 760e6, 990e6, 1100e6], dwells)
    with pytest.raises(MeasureError, match="does not rise"):
        loop_blocks.band_levels(5, falling, dwells)
    with pytest.raises(MeasureError):
        loop_blocks.band_levels(5, band_run([700e6] * 5, dwells), dwells[:3])
    short = band_run([700e6, 790e6, 890e6, 990e6, 1100e6], dwells)
    short.pop("v(vreg)")
    with pytest.raises(MeasureError, match="v\\(vreg\\)"):
        loop_blocks.band_levels(5, short, dwells)


#------------------------------------------------------------------------------
# Pump charge against skew
#------------------------------------------------------------------------------
def charge_run(up=8e-6, down=9e-6, offset=-0.4e-15, dead=0.0, step=5e-12, skews=SKEWS, period=PERIOD,
               feedback_in_step=False):
    """A PFD and pump whose late pulse carries up·(e − dead), early −down·(|e| − dead), and the overlap offset.

    The reference edges are periodic and the feedback carries the skews, or,
    with feedback_in_step, the other way round, as when the feedback follows a ring.
    """
    time = np.arange(0.0, START + 2 * len(skews) * period + 5e-9, step)
    grid = START + period * np.arange(2 * len(skews))
    if feedback_in_step:
        references, feedbacks = grid - np.repeat(skews, 2), grid
    else:
        references, feedbacks = grid, grid + np.repeat(skews, 2)
    current = np.zeros(time.shape)
    up_logic = np.zeros(time.shape)
    down_logic = np.zeros(time.shape)
    for reference, feedback in zip(references, feedbacks):
        later = max(reference, feedback)
        up_logic[(time >= reference + ONSET) & (time < later + ONSET + OVERLAP)] = SUPPLY
        down_logic[(time >= feedback + ONSET) & (time < later + ONSET + OVERLAP)] = SUPPLY
        width = max(abs(feedback - reference) - dead, 0.0)
        first = min(reference, feedback) + ONSET
        sign, size = (1.0, up) if feedback > reference else (-1.0, down)
        current[(time >= first) & (time < first + width)] += sign * size
        current[(time >= later + ONSET) & (time < later + ONSET + OVERLAP)] += offset / OVERLAP

    def clock(edges):
        value = np.zeros(time.shape)
        for edge in edges:
            value[(time >= edge) & (time < edge + period / 2)] = SUPPLY
        return value

    return {"time": time, "v(ref)": clock(references), "v(feedback)": clock(feedbacks), "v(up)": up_logic,
            "v(down)": down_logic, "i(vmeter)": current, "v(vdd)": np.full(time.shape, SUPPLY)}


@pytest.mark.parametrize("up, down", [(8e-6, 9e-6), (9e-6, 8e-6)])
def test_charge_per_skew_gives_both_slopes_and_the_offset(up, down):
    skews, charges = loop_blocks.charge_cycles(charge_run(up, down), SKEWS)
    assert skews == pytest.approx(SKEWS, abs=2 * 5e-12)
    expected = -0.4e-15 + np.where(SKEWS > 0, up, down) * SKEWS
    assert charges == pytest.approx(expected, abs=0.03e-15)
    gain = loop_blocks.pump_gain(skews, charges)
    assert gain["up_a"] == pytest.approx(up, rel=0.01)
    assert gain["down_a"] == pytest.approx(down, rel=0.01)
    assert gain["offset_charge_c"] == pytest.approx(-0.4e-15, abs=0.02e-15)


@pytest.mark.parametrize("period", [20.12e-9, 19.9e-9])
def test_charge_with_the_feedback_in_step_and_another_period(period):
    data = charge_run(skews=SKEWS, period=period, feedback_in_step=True, step=1e-12)
    skews, charges = loop_blocks.charge_cycles(data, SKEWS)
    assert skews == pytest.approx(SKEWS, abs=2 * 5e-12)
    expected = -0.4e-15 + np.where(SKEWS > 0, 8e-6, 9e-6) * SKEWS
    assert charges == pytest.approx(expected, abs=0.03e-15)
    assert loop_blocks.pump_timing(data, SKEWS)["overlap_s"] == pytest.approx(OVERLAP, abs=10e-12)


def test_cycle_period_is_the_median_spacing_and_refuses_garbled_edges():
    edges = 10e-9 + 20.1e-9 * np.arange(2 * len(SKEWS)) - np.repeat(SKEWS, 2)
    assert loop_blocks.cycle_period(edges) == pytest.approx(20.1e-9)
    with pytest.raises(MeasureError):
        loop_blocks.cycle_period(edges[:1])
    with pytest.raises(MeasureError):
        loop_blocks.cycle_period(edges[::-1])


def test_pump_timing_reads_onset_and_overlap():
    timing = loop_blocks.pump_timing(charge_run(), SKEWS)
    assert timing["onset_s"] == pytest.approx(ONSET, abs=10e-12)
    assert timing["overlap_s"] == pytest.approx(OVERLAP, abs=10e-12)


def test_a_dead_zone_fails():
    skews, charges = loop_blocks.charge_cycles(charge_run(dead=0.3e-9), SKEWS)
    with pytest.raises(MeasureError, match="straight lines"):
        loop_blocks.pump_gain(skews, charges)


def test_a_pump_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError, match="sign"):
        loop_blocks.pump_gain(SKEWS, -8e-6 * SKEWS)


def test_skews_that_do_not_follow_the_deck_fail():
    with pytest.raises(MeasureError, match="skews"):
        loop_blocks.charge_cycles(charge_run(), SKEWS[::-1])


def test_garbled_charge_data_fail():
    data = charge_run()
    data.pop("i(vmeter)")
    with pytest.raises(MeasureError, match="i\\(vmeter\\)"):
        loop_blocks.charge_cycles(data, SKEWS)
    with pytest.raises(MeasureError):
        loop_blocks.charge_cycles(charge_run(), SKEWS[:3])
    cut = {name: values[:len(values) // 2] for name, values in charge_run().items()}
    with pytest.raises(MeasureError):
        loop_blocks.charge_cycles(cut, SKEWS)
    charges = np.where(SKEWS > 0, 8e-6, 9e-6) * SKEWS
    charges[2] = np.nan
    with pytest.raises(MeasureError, match="garbled"):
        loop_blocks.pump_gain(SKEWS, charges)


#------------------------------------------------------------------------------
# Ring frequency after its start
#------------------------------------------------------------------------------
def drifting_run(stop=1.2e-6, step=5e-12, rise=2e6):
    """clk_out at 900 MHz less 2 MHz at the start, rising linearly by rise over the run."""
    time = np.arange(0.0, stop + step / 2, step)
    frequency = 898e6 + rise * time / stop
    phase = np.cumsum(frequency) * step
    return {"time": time, "v(clk_out)": SUPPLY / 2 * (1 + np.tanh(10 * np.sin(2 * np.pi * phase))),
            "v(vdd)": np.full(time.shape, SUPPLY)}


@pytest.mark.parametrize("rise", [2e6, -2e6])
def test_ring_drift_follows_the_frequency(rise):
    time, delta, preset = loop_blocks.ring_drift(drifting_run(rise=rise), 900e6, 1.2e-6)
    assert delta == pytest.approx(-2e6 + rise * time / 1.2e-6, abs=0.05e6)
    # edges at whole cycles from the first, windows from the 3rd
    assert time[0] == pytest.approx(7 / 898e6, rel=0.01)
    assert time[-1] > 1.15e-6
    # the preset window, rising edges 3 to 11
    assert preset == pytest.approx(-2e6 + rise * 7 / 898e6 / 1.2e-6, abs=0.05e6)


def test_ring_drift_fails_on_a_short_run_or_a_wrong_band():
    with pytest.raises(MeasureError, match="ends"):
        loop_blocks.ring_drift(drifting_run(stop=1.0e-6), 900e6, 1.2e-6)
    with pytest.raises(MeasureError, match="MHz"):
        loop_blocks.ring_drift(drifting_run(), 1000e6, 1.2e-6)
    stopped = drifting_run()
    stopped["v(clk_out)"][stopped["time"] > 0.6e-6] = 0.0
    with pytest.raises(MeasureError, match="end"):
        loop_blocks.ring_drift(stopped, 900e6, 1.2e-6)
    with pytest.raises(MeasureError, match="v\\(clk_out\\)"):
        loop_blocks.ring_drift({"time": np.arange(10.0), "v(vdd)": np.ones(10)}, 900e6, 5.0)
