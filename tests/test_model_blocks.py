#------------------------------------------------------------------------------
# test_model_blocks.py  block figures of the model bench
#------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import model_blocks as blocks
from measure.waves import MeasureError
from model.parameters import Band, Filter, Response

BOLTZMANN = 1.380649e-23


# Square clock whose frequency and control voltage step at the given times
def stepped_clock(frequencies, controls, dwells, supply=1.8, step=4e-12):
    bounds = np.concatenate([[0.0], np.cumsum(dwells)])
    time = np.arange(0.0, bounds[-1], step)
    level = np.searchsorted(bounds, time, side="right") - 1
    phase = np.zeros_like(time)
    for index in range(1, len(time)):
        phase[index] = phase[index - 1] + frequencies[level[index - 1]] * step
    clock = 0.5 * supply * (1 + np.tanh(20 * np.sin(2 * np.pi * phase)))
    control = np.asarray(controls)[level]
    return {"time": time, "v(clk_out)": clock, "v(vctrl)": control, "v(vreg)": control + 0.01,
            "v(vdd)": np.full_like(time, supply)}


def power_band(number, scale, exponent=2.0, controls=(1.026, 1.152, 1.278)):
    controls = np.array(controls)
    return Band(number=number, vctrl_v=controls, frequency_hz=scale * (controls / 1.152) ** exponent)


#------------------------------------------------------------------------------
# Tuning curves
#------------------------------------------------------------------------------
def test_band_curve_reads_each_level():
    frequencies, controls, dwells = [500e6, 640e6, 800e6], [1.03, 1.15, 1.28], [30.25e-9, 25.25e-9, 25.25e-9]
    band, vreg = blocks.band_curve(3, stepped_clock(frequencies, controls, dwells), dwells)
    assert band.number == 3
    assert band.frequency_hz == pytest.approx(frequencies, rel=1e-4)
    assert band.vctrl_v == pytest.approx(controls, abs=1e-6)
    assert vreg == pytest.approx(np.array(controls) + 0.01, abs=1e-6)


def test_band_curve_rejects_falling_frequency():
    frequencies, controls, dwells = [800e6, 640e6, 500e6], [1.03, 1.15, 1.28], [25e-9, 25e-9, 30e-9]
    with pytest.raises(MeasureError):
        blocks.band_curve(0, stepped_clock(frequencies, controls, dwells), dwells)


def test_unsettled_level_fails():
    dwells = [30e-9, 25e-9, 25e-9]
    data = stepped_clock([500e6, 640e6, 800e6], [1.03, 1.15, 1.28], dwells)
    # the last level's frequency ramps by 4% over its final cycles
    late = data["time"] > 70e-9
    data["v(clk_out)"][late] = 0.9 * (1 + np.tanh(20 * np.sin(
        2 * np.pi * 800e6 * data["time"][late] * (1 + 0.4 * (data["time"][late] - 70e-9) / 1e-8))))
    with pytest.raises(MeasureError):
        blocks.band_curve(0, data, dwells)


def test_band_curve_needs_its_columns():
    dwells = [30e-9, 25e-9, 25e-9]
    data = stepped_clock([500e6, 640e6, 800e6], [1.03, 1.15, 1.28], dwells)
    del data["v(vctrl)"]
    with pytest.raises(MeasureError):
        blocks.band_curve(0, data, dwells)
    with pytest.raises(MeasureError):
        blocks.band_curve(0, stepped_clock([500e6, 640e6, 800e6], [1.03, 1.15, 1.28], dwells), dwells[:2])


def test_gain_of_a_power_law_band():
    band = power_band(4, 900e6, exponent=2.0)
    # S f / V with S = 2 at the middle point
    assert blocks.gain_at(band, 1.152) == pytest.approx(2.0 * 900e6 / 1.152, rel=1e-3)


@pytest.mark.parametrize("first, second", [(800e6, 1000e6), (1000e6, 800e6)])
def test_operating_band_nearest_the_centre_in_both_orders(first, second):
    bands = [power_band(0, first), power_band(1, second)]
    number, control = blocks.operating_band(bands, 900e6, (1.026, 1.278), 1.152)
    nearer = 0 if abs(np.sqrt(900e6 / first) - 1) < abs(np.sqrt(900e6 / second) - 1) else 1
    assert number == nearer
    assert control == pytest.approx(1.152 * np.sqrt(900e6 / [first, second][nearer]), rel=2e-2)


def test_operating_band_outside_every_band_fails():
    with pytest.raises(MeasureError):
        blocks.operating_band([power_band(0, 500e6)], 900e6, (1.026, 1.278), 1.152)


#------------------------------------------------------------------------------
# Pump and ladder
#------------------------------------------------------------------------------
def pump_figures(unit=0.9e-6):
    figures = {}
    for ratio in blocks.RATIOS:
        figures[f"pump_up_n{ratio}"] = ratio * unit
        figures[f"pump_down_n{ratio}"] = ratio * unit * 1.02
    return figures


def test_pump_currents_per_ratio():
    up, down = blocks.pump_currents(pump_figures())
    assert up[18] == pytest.approx(16.2e-6)
    assert down[10] == pytest.approx(9.18e-6)
    assert sorted(up) == list(blocks.RATIOS)


@pytest.mark.parametrize("name, value", [("pump_up_n16", -1e-6), ("pump_down_n12", float("nan"))])
def test_pump_current_of_wrong_sign_fails(name, value):
    figures = pump_figures()
    figures[name] = value
    with pytest.raises(MeasureError):
        blocks.pump_currents(figures)


def test_missing_pump_current_fails():
    figures = pump_figures()
    del figures["pump_down_n17"]
    with pytest.raises(MeasureError):
        blocks.pump_currents(figures)


@pytest.mark.parametrize("name", ["pump_up_n12", "pump_down_n12"])
def test_pump_sides_far_apart_fail_either_way(name):
    # a wrong operating point of the deck read 1.08 mA up against 6.3 uA down
    figures = pump_figures()
    figures[name] = 1.08e-3
    with pytest.raises(MeasureError):
        blocks.pump_currents(figures)


WINDOW = (1.03, 1.28)


def tracking_figures(slope=2.0):
    """Currents of 1 + slope·(V - V_mid) relative to mid-window, scaled by N and side."""
    levels = blocks.tracking_levels(WINDOW)
    figures = {}
    for ratio in blocks.TRACKING_RATIOS:
        for side, factor in (("up", 1.0), ("down", 1.03)):
            for level, vctrl in enumerate(levels):
                relative = 1 + slope * (vctrl - levels[2])
                figures[f"pump_track_{side}_n{ratio}_level{level}"] = ratio * 0.5e-6 * factor * relative
    return figures


def test_tracking_levels_run_from_tap_5_to_tap_12():
    levels = blocks.tracking_levels(WINDOW)
    assert levels[0] == pytest.approx(1.03)
    assert levels[2] == pytest.approx(1.155)
    assert levels[-1] == pytest.approx(1.28)


@pytest.mark.parametrize("slope", [2.0, -1.0])
def test_pump_tracking_recovers_a_known_slope(slope):
    tracking, gap = blocks.pump_tracking(tracking_figures(slope), WINDOW)
    assert tracking.reference_v == pytest.approx(1.155)
    assert tracking.relative[2] == pytest.approx(1.0)
    assert tracking.at(1.28) == pytest.approx(1 + slope * 0.125)
    assert tracking.at(1.03) == pytest.approx(1 - slope * 0.125)
    assert gap < 1e-9


@pytest.mark.parametrize("skewed", [(10, "up"), (18, "down")])
def test_pump_tracking_that_differs_between_n_or_sides_fails(skewed):
    ratio, side = skewed
    figures = tracking_figures()
    for level in range(blocks.TRACKING_LEVELS):
        figures[f"pump_track_{side}_n{ratio}_level{level}"] *= 1 + 0.05 * (level - 2)
    with pytest.raises(MeasureError):
        blocks.pump_tracking(figures, WINDOW)


@pytest.mark.parametrize("change", ["missing", "negative"])
def test_garbled_pump_tracking_fails(change):
    figures = tracking_figures()
    if change == "missing":
        del figures["pump_track_down_n18_level4"]
    else:
        figures["pump_track_up_n10_level0"] = -1e-6
    with pytest.raises(MeasureError):
        blocks.pump_tracking(figures, WINDOW)


def test_ladder_window_and_step():
    taps = {f"ladder_tap{code}": 1.8 * (0.47 + 0.02 * code) for code in range(16)}
    window, accept, step = blocks.window_from_taps(blocks.ladder_taps(taps))
    assert window == pytest.approx((1.8 * 0.57, 1.8 * 0.71))
    assert accept == pytest.approx(1.8 * 0.65)
    assert step == pytest.approx(0.036)


def test_ladder_out_of_order_fails():
    taps = {f"ladder_tap{code}": 1.8 * (0.47 + 0.02 * code) for code in range(16)}
    taps["ladder_tap9"], taps["ladder_tap10"] = taps["ladder_tap10"], taps["ladder_tap9"]
    with pytest.raises(MeasureError):
        blocks.ladder_taps(taps)
    del taps["ladder_tap3"]
    with pytest.raises(MeasureError):
        blocks.ladder_taps(taps)


#------------------------------------------------------------------------------
# Loop filter
#------------------------------------------------------------------------------
FREQUENCY = np.logspace(3, 9, 121)


@pytest.mark.parametrize("resistance, c1, c2", [(15e3, 30.4e-12, 1.52e-12), (30e3, 19e-12, 0.95e-12)])
def test_filter_fit_recovers_elements(resistance, c1, c2):
    fitted, error = blocks.fit_filter(FREQUENCY, blocks.filter_admittance(FREQUENCY, resistance, c1, c2))
    assert fitted.resistance_ohm == pytest.approx(resistance, rel=1e-3)
    assert fitted.c1_f == pytest.approx(c1, rel=1e-3)
    assert fitted.c2_f == pytest.approx(c2, rel=1e-3)
    assert error < 1e-3


def test_filter_fit_refuses_a_plain_capacitor():
    with pytest.raises(MeasureError):
        blocks.fit_filter(FREQUENCY, 2j * np.pi * FREQUENCY * 30e-12)


def test_filter_fit_refuses_a_poor_match():
    admittance = blocks.filter_admittance(FREQUENCY, 15e3, 30e-12, 1.5e-12)
    # a shunt conductance no series RC can follow
    with pytest.raises(MeasureError):
        blocks.fit_filter(FREQUENCY, admittance + 2e-5)


def test_filter_fit_leaves_out_a_negative_conductance_above_its_band():
    resistance, c1, c2 = 28e3, 22e-12, 1.3e-12
    # -7 uS at 10 MHz, rising as f^2, as the vco's input at ss, 1.71 V, -40 C
    conductance = -7e-6 * (FREQUENCY / 10e6) ** 2
    fitted, error = blocks.fit_filter(FREQUENCY, blocks.filter_admittance(FREQUENCY, resistance, c1, c2) + conductance)
    assert error < 0.03
    assert fitted.resistance_ohm == pytest.approx(resistance, rel=0.05)
    assert fitted.c2_f == pytest.approx(c2, rel=0.05)


def test_filter_fit_refuses_a_negative_conductance_inside_its_band():
    admittance = blocks.filter_admittance(FREQUENCY, 28e3, 22e-12, 1.3e-12)
    with pytest.raises(MeasureError):
        blocks.fit_filter(FREQUENCY, admittance - 7e-6 * (FREQUENCY / 2.5e6) ** 2)


def test_filter_fit_needs_points_in_its_band():
    with pytest.raises(MeasureError):
        blocks.fit_filter(FREQUENCY[:5], blocks.filter_admittance(FREQUENCY[:5], 15e3, 30e-12, 1.5e-12))


def test_series_noise_of_a_resistor_is_4ktr():
    resistance, c1 = 15e3, 30e-12
    voltage = 4 * BOLTZMANN * 300 * resistance
    omega = 2 * np.pi * FREQUENCY
    current = np.sqrt(voltage) / np.abs(resistance + 1 / (1j * omega * c1))
    psd = blocks.series_noise(FREQUENCY, current, Filter(resistance, c1, 1.5e-12))
    assert psd == pytest.approx(np.full_like(FREQUENCY, voltage), rel=1e-9)


#------------------------------------------------------------------------------
# Regulator
#------------------------------------------------------------------------------
def single_pole(pole, gain=1.0):
    return Response(FREQUENCY, gain / (1 + 1j * FREQUENCY / pole))


def test_regulator_summary_of_single_poles():
    summary = blocks.regulator_summary(single_pole(60e6), single_pole(5e6, 10 ** (-40 / 20)),
                                       single_pole(1e9, 10 ** (-30 / 20)))
    assert summary["vctrl_pole_mhz"] == pytest.approx(60, rel=0.02)
    assert summary["vctrl_phase_deg_2p5mhz"] == pytest.approx(np.degrees(np.arctan(2.5 / 60)), abs=0.05)
    assert summary["supply_vreg_worst_db"] == pytest.approx(-40, abs=0.01)
    assert summary["supply_vctrl_20mhz_db"] == pytest.approx(-30, abs=0.01)


def regulator_point_figures(**changes):
    figures = {"regulator_point_vctrl": 1.0836, "regulator_point_vreg": 1.0805, "regulator_pass_op": 0.64e-3,
               "regulator_pass_supply": 0.64e-3, "regulator_pass_control": 0.64e-3, "regulator_pass_noise": 0.64e-3}
    figures.update(changes)
    return figures


def test_regulator_point_of_agreeing_analyses():
    point = blocks.regulator_point(regulator_point_figures())
    assert point == {"regulator_point_vctrl_v": 1.0836, "regulator_point_vreg_v": 1.0805,
                     "regulator_pass_ma": pytest.approx(0.64)}


@pytest.mark.parametrize("name", ["regulator_pass_supply", "regulator_pass_control", "regulator_pass_noise"])
@pytest.mark.parametrize("scale", [2.5, 0.4])
def test_regulator_point_of_another_solution_fails(name, scale):
    # the .noise operating point once settled at 2.5 times the pass current
    with pytest.raises(MeasureError, match="another operating point"):
        blocks.regulator_point(regulator_point_figures(**{name: 0.64e-3 * scale}))


@pytest.mark.parametrize("vreg", [1.0836 - 0.2, 1.0836 + 0.2])
def test_regulator_point_off_vctrl_fails(vreg):
    with pytest.raises(MeasureError, match="does not follow"):
        blocks.regulator_point(regulator_point_figures(regulator_point_vreg=vreg))


def test_regulator_point_missing_or_garbled_fails():
    figures = regulator_point_figures()
    del figures["regulator_pass_noise"]
    with pytest.raises(MeasureError, match="lacks regulator_pass_noise"):
        blocks.regulator_point(figures)
    with pytest.raises(MeasureError, match="lacks"):
        blocks.regulator_point(regulator_point_figures(regulator_point_vreg=float("nan")))
    with pytest.raises(MeasureError, match="no current"):
        blocks.regulator_point(regulator_point_figures(regulator_pass_op=0.0))


def test_response_needs_its_columns():
    with pytest.raises(MeasureError):
        blocks.response({"frequency": FREQUENCY, "control_real": FREQUENCY}, "control_real", "control_imag")


def noise_summary():
    frequency = np.logspace(3, 9, 7)
    return {
        "frequency": frequency,
        "onoise_spectrum": np.full(7, 5e-9),
        "onoise.m.xvco.xregulator.xm1.msky130_fd_pr__nfet_01v8_lvt": np.full(7, 3e-9),
        "onoise.m.xvco.xregulator.xm1.msky130_fd_pr__nfet_01v8_lvt.id": np.full(7, 2e-9),
        "onoise.m.xvco.xregulator.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf": np.full(7, 2.2e-9),
        "onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8": np.full(7, 4e-9),
        "onoise.m.xvco.xring.xm3.msky130_fd_pr__nfet_01v8_lvt": np.full(7, 100e-9),
    }


def test_device_noise_adds_the_chosen_totals_only():
    psd, count = blocks.device_noise(noise_summary(), (".xvco.xregulator.", ".xbias."))
    assert count == 2
    assert psd == pytest.approx(np.full(7, 9e-18 + 16e-18))


def test_device_noise_with_no_match_fails():
    with pytest.raises(MeasureError):
        blocks.device_noise(noise_summary(), (".xnowhere.",))


def test_device_noise_of_a_nan_device_fails():
    summary = noise_summary()
    summary["onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8"][2] = np.nan
    with pytest.raises(MeasureError):
        blocks.device_noise(summary, (".xbias.",))
    # a NaN in a device that is not chosen is left alone
    psd, _ = blocks.device_noise(summary, (".xvco.xregulator.",))
    assert np.all(np.isfinite(psd))


def test_noise_summary_reads_nan_parts(tmp_path):
    path = tmp_path / "summary.dat"
    path.write_text(" frequency onoise.m.x1.m1 onoise.m.x1.m1.id\n 1e3 1e-9 nan\n 1e4 1e-9 nan\n")
    summary = blocks.read_noise_summary(path)
    assert summary["onoise.m.x1.m1"] == pytest.approx([1e-9, 1e-9])
    path.write_text(" frequency onoise.m.x1.m1\n 1e3 1e-9 3\n 1e4 1e-9\n")
    with pytest.raises(MeasureError):
        blocks.read_noise_summary(path)
    with pytest.raises(MeasureError):
        blocks.read_noise_summary(tmp_path / "absent.dat")


#------------------------------------------------------------------------------
# Pump pulses and clock path
#------------------------------------------------------------------------------
def pfd_run(skew=1e-9, onset=0.4e-9, reset=0.9e-9, up=15e-6, down=14e-6, period=20e-9, step=5e-12,
            late_first=True):
    time = np.arange(0.0, 3 * period + 5e-9, step)
    references = 5e-9 + period * np.arange(3)
    skews = [0.0, skew, -skew] if late_first else [0.0, -skew, skew]
    feedbacks = references + np.array(skews)
    ref = np.zeros_like(time)
    feedback = np.zeros_like(time)
    up_state = np.zeros_like(time)
    down_state = np.zeros_like(time)
    for r, f in zip(references, feedbacks):
        ref[(time >= r) & (time < r + period / 2)] = 1.8
        feedback[(time >= f) & (time < f + period / 2)] = 1.8
        end = max(r, f) + reset
        up_state[(time >= r + onset) & (time < end)] = 1.8
        down_state[(time >= f + onset) & (time < end)] = 1.8
    current = (up_state * up - down_state * down) / 1.8
    return {"time": time, "v(ref)": ref, "v(feedback)": feedback, "v(up)": up_state, "v(down)": down_state,
            "i(vmeter)": current, "v(vdd)": np.full_like(time, 1.8)}


def test_pump_pulses_of_a_known_pfd():
    figures = blocks.pump_pulses(pfd_run())
    assert figures["pfd_onset_ns"] == pytest.approx(0.4, abs=0.01)
    assert figures["pfd_reset_ns"] == pytest.approx(0.9, abs=0.01)
    assert figures["pump_on_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["pump_on_share"] == pytest.approx(0.5 / 20, rel=0.02)
    assert figures["pump_pulse_up_ua"] == pytest.approx(15.0, rel=0.01)
    assert figures["pump_pulse_down_ua"] == pytest.approx(14.0, rel=0.01)


def test_pump_pulses_read_a_late_onset():
    # the slow corner's ref gate puts the onset near 0.7 ns
    assert blocks.pump_pulses(pfd_run(onset=0.7e-9))["pfd_onset_ns"] == pytest.approx(0.7, abs=0.01)


def test_pump_pulses_onset_past_its_limit_fail():
    with pytest.raises(MeasureError):
        blocks.pump_pulses(pfd_run(onset=1.0e-9, reset=1.5e-9))


def test_pump_pulses_with_skews_swapped_fail():
    with pytest.raises(MeasureError):
        blocks.pump_pulses(pfd_run(late_first=False))


def test_pump_pulses_missing_edge_fail():
    run = pfd_run()
    run["v(feedback)"][run["time"] > 40e-9] = 0.0
    with pytest.raises(MeasureError):
        blocks.pump_pulses(run)


#------------------------------------------------------------------------------
# Gated pump noise
#------------------------------------------------------------------------------
WIDE = np.logspace(3, 11, 81)


def test_gated_white_noise_keeps_its_share():
    # white far beyond the pulse: d·S
    psd = blocks.gated_noise(WIDE, np.full(WIDE.shape, 4e-24), 0.025, 20e-9, np.array([1e4, 1e6, 2e7]))
    assert psd == pytest.approx(np.full(3, 0.025 * 4e-24), rel=0.01)


def test_gated_slow_noise_keeps_the_share_squared():
    # noise that has died out well below the reference: d²·S(f)
    slow = 1e-20 * (1e3 / WIDE) * np.where(WIDE < 5e6, 1.0, (5e6 / WIDE) ** 6)
    psd = blocks.gated_noise(WIDE, slow, 0.025, 20e-9, np.array([1e4, 1e5]))
    assert psd == pytest.approx(0.025 ** 2 * np.array([1e-21, 1e-22]), rel=0.02)


@pytest.mark.parametrize("share", [0.02, 0.04])
def test_gated_white_noise_follows_the_share(share):
    psd = blocks.gated_noise(WIDE, np.full(WIDE.shape, 1e-24), share, 20e-9, np.array([1e5]))
    assert psd[0] == pytest.approx(share * 1e-24, rel=0.01)


@pytest.mark.parametrize("share, offsets", [(0.0, [1e5]), (1.0, [1e5]), (0.03, [1e2]), (0.03, [30e6])])
def test_gated_noise_refuses_bad_inputs(share, offsets):
    with pytest.raises(MeasureError):
        blocks.gated_noise(WIDE, np.full(WIDE.shape, 1e-24), share, 20e-9, np.array(offsets))


def test_gated_noise_refuses_a_garbled_spectrum():
    broken = np.full(WIDE.shape, 1e-24)
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        blocks.gated_noise(WIDE, broken, 0.03, 20e-9, np.array([1e5]))


def clock_run(delay=0.85e-9, latency=0.34e-9, period=1 / 900e6, ratio=18, step=2e-12):
    time = np.arange(0.0, 26e-9, step)

    def square(start, high, length):
        value = np.zeros_like(time)
        for edge in start + length * np.arange(int(26e-9 / length) + 1):
            value[(time >= edge) & (time < edge + length / 2)] = high
        return value

    osc = square(0.0, 1.15, period)
    clock = square(delay, 1.8, period)
    release = 3e-9
    first = delay + period * np.ceil((release - delay) / period)
    feedback = np.zeros_like(time)
    for edge in first + ratio * period * np.arange(3) + (ratio - 1) * period + latency:
        feedback[(time >= edge) & (time < edge + 5e-9)] = 1.8
    return {"time": time, "v(osc)": osc, "v(clk_out)": clock, "v(clk_div)": clock, "v(feedback)": feedback,
            "v(vdd)": np.full_like(time, 1.8), "v(reset_b)": np.where(time > release, 1.8, 0.0)}


def test_clock_path_delay_and_latency():
    figures = blocks.clock_path(clock_run())
    assert figures["buffer_delay_ns"] == pytest.approx(0.85, abs=0.005)
    assert figures["divider_latency_ns"] == pytest.approx(0.34, abs=0.005)


def test_clock_path_ambiguous_latency_fails():
    with pytest.raises(MeasureError):
        blocks.clock_path(clock_run(latency=1.0e-9))


def test_clock_path_without_reset_release_fails():
    run = clock_run()
    run["v(reset_b)"] = np.zeros_like(run["time"])
    with pytest.raises(MeasureError):
        blocks.clock_path(run)


#------------------------------------------------------------------------------
# Wake
#------------------------------------------------------------------------------
def test_settling_of_an_exponential():
    time = np.arange(0.0, 400e-9, 0.05e-9)
    start, tau = 2e-9, 20e-9
    value = np.where(time < start, 0.0, 1.15 * (1 - np.exp(-(time - start) / tau)))
    settled, final = blocks.settling_time(time, value, start, 5e-3)
    assert final == pytest.approx(1.15, abs=1e-4)
    assert settled == pytest.approx(tau * np.log(1.15 / 5e-3), rel=0.03)


def test_unsettled_waveform_fails():
    time = np.arange(0.0, 400e-9, 0.05e-9)
    with pytest.raises(MeasureError):
        blocks.settling_time(time, 1.15 * (1 - np.exp(-time / 200e-9)), 0.0, 5e-3)


#------------------------------------------------------------------------------
# Ring's direct supply sensitivity
#------------------------------------------------------------------------------
# VDD low for 60 ns, then high and low in turn every 30 ns; clk_out's frequency
# follows K_vdd·VDD, K_vreg·VREG and a slow drift, VREG a fraction of VDD
def supply_run(direct, vreg_gain, vreg_share=0.01, drift=4e5 / 1e-6, step=10e-12, half=30e-9, levels=7,
               supply=1.8, swing=0.025, delay_s_per_v=30e-12):
    time = np.arange(0.0, 60e-9 + (levels - 1) * half, step)
    edges = 60e-9 + half * np.arange(levels - 1)
    vdd = np.full_like(time, supply - swing)
    for index, edge in enumerate(edges):
        level = supply + swing if index % 2 == 0 else supply - swing
        ramp = np.clip((time - edge + 1e-9) / 2e-9, 0, 1)
        vdd = vdd + ramp * (level - (supply + swing if index % 2 else supply - swing))
    # VREG follows VDD through a 3 ns lag
    vreg = np.full_like(time, 1.15 - vreg_share * swing)
    for index in range(1, len(time)):
        target = 1.15 + vreg_share * (vdd[index] - supply)
        vreg[index] = vreg[index - 1] + (target - vreg[index - 1]) * step / 3e-9
    frequency = 900e6 + direct * (vdd - supply) + vreg_gain * (vreg - 1.15) + drift * time
    phase = np.cumsum(frequency) * step
    # the buffer's delay follows VDD, as on clk_out
    phase = phase - 900e6 * delay_s_per_v * (vdd - supply)
    clock = 0.5 * vdd * (1 + np.tanh(3 * np.sin(2 * np.pi * phase)))
    return {"time": time, "v(clk_out)": clock, "v(vdd)": vdd, "v(vreg)": vreg}


@pytest.mark.parametrize("direct", [-5e6, 3e6])
def test_ring_supply_gain_of_a_known_run(direct):
    figures = blocks.ring_supply_gain(supply_run(direct, 2.0e9), 2.0e9)
    assert figures["ring_supply_hz_per_v"] == pytest.approx(direct, rel=0.03)
    # VREG's lag leaves a little less than its final share in the kept cycles
    assert figures["ring_supply_vreg_per_v"] == pytest.approx(0.01, rel=0.1)
    assert figures["ring_supply_total_hz_per_v"] == pytest.approx(
        figures["ring_supply_hz_per_v"] + 2.0e9 * figures["ring_supply_vreg_per_v"], rel=1e-6)
    assert figures["ring_supply_error_hz_per_v"] < 0.02 * abs(direct)
    assert figures["ring_supply_step_v"] == pytest.approx(0.05, rel=1e-3)


def test_ring_supply_gain_takes_the_vreg_path_out_with_the_given_gain():
    data = supply_run(-5e6, 2.0e9)
    right = blocks.ring_supply_gain(data, 2.0e9)
    doubled = blocks.ring_supply_gain(data, 4.0e9)["ring_supply_hz_per_v"]
    assert right["ring_supply_hz_per_v"] == pytest.approx(-5e6, rel=0.03)
    assert doubled == pytest.approx(right["ring_supply_hz_per_v"] - 2.0e9 * right["ring_supply_vreg_per_v"], rel=1e-6)
    assert doubled < -20e6
    # the check that fits VREG's gain from the run does not take the given one
    assert right["ring_supply_free_vreg_hz_per_v"] == pytest.approx(2.0e9, rel=0.1)
    assert right["ring_supply_free_hz_per_v"] == pytest.approx(-5e6, rel=0.3)


def test_ring_supply_gain_needs_steps_and_columns():
    data = supply_run(-5e6, 2.0e9)
    flat = dict(data, **{"v(vdd)": np.full_like(data["time"], 1.8)})
    with pytest.raises(MeasureError, match="steps by"):
        blocks.ring_supply_gain(flat, 2.0e9)
    short = {name: values[data["time"] < 100e-9] for name, values in data.items()}
    with pytest.raises(MeasureError, match="fewer than 4"):
        blocks.ring_supply_gain(short, 2.0e9)
    with pytest.raises(MeasureError, match="no column"):
        blocks.ring_supply_gain({name: values for name, values in data.items() if name != "v(vreg)"}, 2.0e9)
    with pytest.raises(MeasureError, match="not finite"):
        blocks.ring_supply_gain(data, float("nan"))


def test_vreg_gain_of_a_linear_band():
    band = Band(5, np.array([1.0, 1.1, 1.2]), np.array([800e6, 900e6, 1000e6]))
    assert blocks.vreg_gain(band, np.array([0.98, 1.08, 1.18]), 1.1) == pytest.approx(1e9, rel=1e-6)
    with pytest.raises(MeasureError):
        blocks.vreg_gain(band, np.array([1.08, 0.98, 1.18]), 1.1)
