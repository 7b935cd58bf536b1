#------------------------------------------------------------------------------
# test_model_noise.py  phase noise, loop shaping and integrated jitter
#------------------------------------------------------------------------------
import dataclasses
import math

import numpy as np
import pytest

from model import loop, noise, sizing
from model.loop import ModelError
from model.parameters import NoiseSource

OFFSETS = np.logspace(3, 9, 61)


def sources(vco=1e-8, regulator=1e-16, pump=1e-24, reference=1e-14):
    """Flat-in-frequency sources; the ring's falls as 1/f² from vco at 10 kHz."""
    return (
        NoiseSource("ring", "vco_phase", OFFSETS, vco * (1e4 / OFFSETS) ** 2),
        NoiseSource("regulator", "regulator_voltage", OFFSETS, np.full(OFFSETS.shape, regulator)),
        NoiseSource("pump", "pump_current", OFFSETS, np.full(OFFSETS.shape, pump)),
        NoiseSource("reference", "reference_phase", OFFSETS, np.full(OFFSETS.shape, reference)),
    )


def corner_with(**levels):
    return dataclasses.replace(sizing.planning_corner(), noise=sources(**levels))


#------------------------------------------------------------------------------
# Integration and thermal noise
#------------------------------------------------------------------------------
def test_flat_phase_noise_integrates_to_its_band():
    frequency = np.logspace(3, 8, 51)
    psd = np.full(frequency.shape, 1e-12)
    expected = math.sqrt(1e-12 * (25e6 - 10e3)) / (2 * math.pi * 900e6)
    assert noise.integrated_jitter(frequency, psd, 900e6) == pytest.approx(expected, rel=1e-6)


def test_one_over_f_squared_phase_noise_integrates_by_hand():
    frequency = np.logspace(3, 8, 51)
    psd = 1e-6 * (1e4 / frequency) ** 2
    expected = math.sqrt(1e-6 * 1e8 * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * 900e6)
    assert noise.integrated_jitter(frequency, psd, 900e6) == pytest.approx(expected, rel=1e-6)


def test_resistor_noise_is_four_k_t_r():
    assert noise.resistor_noise(15e3, 27.0) == pytest.approx(4 * 1.380649e-23 * 300.15 * 15e3, rel=1e-12)
    assert noise.resistor_noise(15e3, 125.0) / noise.resistor_noise(15e3, -40.0) == pytest.approx(
        398.15 / 233.15, rel=1e-12)


def test_phase_psd_not_covering_the_band_is_refused():
    with pytest.raises(ModelError, match="cover"):
        noise.integrated_jitter(np.logspace(5, 8, 10), np.ones(10), 900e6)


#------------------------------------------------------------------------------
# Impulse sensitivity function
#------------------------------------------------------------------------------
def test_cosine_isf_gives_hajimiri_and_lee_white_level():
    phase = 2 * np.pi * np.arange(32) / 32
    isf = noise.isf_from_kicks(1e-3 * np.cos(phase), 10e-15, 100e-15)
    assert np.allclose(isf, 1e-2 * np.cos(phase))
    rms, dc = noise.isf_moments(np.cos(phase))
    assert rms == pytest.approx(1 / math.sqrt(2)) and dc == pytest.approx(0, abs=1e-12)
    node = noise.Node("a", np.cos(phase), 100e-15, 1e-24, 1e6)
    source = noise.ring_phase_noise([node], np.array([1e5, 1e6]))
    # L = Γ_rms²·S_w/(8π²·q_max²·f²), no 1/f³ with Γ_dc = 0
    expected = 0.5 * 1e-24 / (8 * math.pi ** 2 * (100e-15) ** 2 * 1e12)
    assert noise.phase_noise_dbc(source.psd)[1] == pytest.approx(10 * math.log10(expected), abs=1e-9)
    assert source.psd[0] / source.psd[1] == pytest.approx(100, rel=1e-9)
    assert source.kind == "vco_phase"


def test_isf_dc_sets_the_one_over_f_cubed_corner():
    phase = 2 * np.pi * np.arange(40) / 40
    isf = 0.3 + np.cos(phase)
    rms, dc = noise.isf_moments(isf)
    corner = 2e6 * dc ** 2 / rms ** 2
    white = noise.ring_phase_noise([noise.Node("a", isf, 50e-15, 2e-24, 0.0)], np.array([corner]))
    flicker = noise.ring_phase_noise([noise.Node("a", isf, 50e-15, 2e-24, 2e6)], np.array([corner, corner / 10]))
    assert flicker.psd[0] == pytest.approx(2 * white.psd[0], rel=1e-9)
    # 30 dB a decade well below the corner
    three = noise.ring_phase_noise([noise.Node("a", isf, 50e-15, 2e-24, 2e6)], np.array([corner / 100, corner / 1000]))
    assert three.psd[1] / three.psd[0] == pytest.approx(1000, rel=0.02)


def test_three_like_nodes_triple_the_ring_noise():
    isf = np.sin(2 * np.pi * np.arange(24) / 24)
    one = noise.ring_phase_noise([noise.Node("a", isf, 50e-15, 2e-24, 1e6)], OFFSETS)
    three = noise.ring_phase_noise([noise.Node(n, isf, 50e-15, 2e-24, 1e6) for n in "abc"], OFFSETS)
    assert np.allclose(three.psd, 3 * one.psd)


def test_cyclostationary_white_noise_weighs_the_isf():
    phase = 2 * np.pi * np.arange(48) / 48
    steady = noise.ring_phase_noise([noise.Node("a", np.cos(phase), 50e-15, 2e-24)], OFFSETS)
    same = noise.ring_phase_noise([noise.Node("a", np.cos(phase), 50e-15, np.full(48, 2e-24))], OFFSETS)
    assert np.allclose(same.psd, steady.psd, rtol=1e-12)
    # mean(cos²·(1 + cos 2x / 2)) = 5/8 against 1/2
    varying = noise.ring_phase_noise(
        [noise.Node("a", np.cos(phase), 50e-15, 2e-24 * (1 + 0.5 * np.cos(2 * phase)))], OFFSETS)
    assert np.allclose(varying.psd, 1.25 * steady.psd, rtol=1e-9)


def test_cyclostationary_flicker_takes_the_effective_isf_mean():
    phase = 2 * np.pi * np.arange(48) / 48
    isf = 0.3 + np.cos(phase)
    low = np.array([10.0])
    white = noise.ring_phase_noise([noise.Node("a", isf, 50e-15, 2e-24, 0.0)], low).psd[0]
    steady = noise.ring_phase_noise([noise.Node("a", isf, 50e-15, 2e-24, 1e6)], low).psd[0] - white
    # corner (1 + cos x)² makes mean(Γ·√(S·f_c)) = 0.8·√(S·1 MHz) against 0.3·√(S·1 MHz)
    varying = noise.ring_phase_noise([noise.Node("a", isf, 50e-15, 2e-24, 1e6 * (1 + np.cos(phase)) ** 2)],
                                     low).psd[0] - white
    assert varying / steady == pytest.approx((0.8 / 0.3) ** 2, rel=1e-9)


def test_noise_levels_of_the_wrong_length_are_refused():
    phase = 2 * np.pi * np.arange(24) / 24
    with pytest.raises(ModelError, match="each ISF point"):
        noise.ring_phase_noise([noise.Node("a", np.cos(phase), 50e-15, np.full(12, 2e-24))], OFFSETS)
    with pytest.raises(ModelError, match="negative"):
        noise.ring_phase_noise([noise.Node("a", np.cos(phase), 50e-15, 2e-24, -np.ones(24))], OFFSETS)


def test_garbled_isf_is_refused():
    with pytest.raises(ModelError, match="20 kicks"):
        noise.isf_from_kicks(np.ones(12), 1e-15, 1e-13)
    with pytest.raises(ModelError):
        noise.isf_from_kicks(np.append(np.ones(24), np.nan), 1e-15, 1e-13)
    with pytest.raises(ModelError):
        noise.ring_phase_noise([noise.Node("a", np.ones(24), 0.0, 1e-24)], OFFSETS)


#------------------------------------------------------------------------------
# Loop shaping and the jitter estimate
#------------------------------------------------------------------------------
def planned_loop():
    corner = corner_with()
    fit = loop.fit_regulator(corner.control_to_vreg)
    return loop.setting(corner, 18, 5, fit), fit


def test_loop_high_passes_the_ring_and_low_passes_the_reference():
    setting, fit = planned_loop()
    # flat to 1 MHz, then steep, so that nothing folds back from the reference's multiples
    steep = noise.Spectrum(NoiseSource("steep", "vco_phase", OFFSETS, np.minimum(1.0, (1e6 / OFFSETS) ** 8)))
    low = np.array([2e4])
    in_band = 1 / abs(1 + loop.continuous_gain(setting, low)) ** 2
    assert noise.closed_loop(setting, fit, "vco_phase", steep, low)[0] == pytest.approx(in_band[0], rel=0.01)
    flat = noise.Spectrum(NoiseSource("flat", "reference_phase", OFFSETS, np.ones(OFFSETS.shape)))
    reference = noise.closed_loop(setting, fit, "reference_phase", flat, np.array([2e4, 2.4e7]))
    assert reference[0] == pytest.approx(18 ** 2, rel=0.01)
    assert reference[1] < 0.02 * 18 ** 2


def test_ring_noise_folds_from_the_reference_multiples():
    setting, fit = planned_loop()
    ring = noise.Spectrum(NoiseSource("ring", "vco_phase", OFFSETS, 1e4 / OFFSETS ** 2))
    # far inside the loop the sampled ring phase comes back as Σ_(m≠0) S(m·f_ref) = (π²/3)·S(f_ref)
    folded = math.pi ** 2 / 3 * 1e4 / setting.reference_hz ** 2
    assert noise.closed_loop(setting, fit, "vco_phase", ring, np.array([1e3]))[0] == pytest.approx(folded, rel=0.01)
    above = noise.closed_loop(setting, fit, "vco_phase", ring, np.array([1e7]))[0]
    assert 0.8 < above / (1e4 / 1e14) < 1.3


def test_jitter_table_adds_in_power_and_holds_the_resistor():
    result = noise.jitter(corner_with())
    assert set(result.by_source) == {"ring", "regulator", "pump", "reference", "filter resistor"}
    assert result.total_s == pytest.approx(math.sqrt(sum(v ** 2 for v in result.by_source.values())), rel=1e-12)
    assert result.band in (4, 5, 6)
    assert 0.1e-12 < result.by_source["filter resistor"] < 20e-12


def test_a_measured_control_voltage_source_takes_the_resistor_place():
    corner = corner_with()
    measured = NoiseSource("filter_resistor", "control_voltage", OFFSETS, np.full(OFFSETS.shape, 2.5e-16))
    result = noise.jitter(dataclasses.replace(corner, noise=corner.noise + (measured,)))
    assert "filter resistor" not in result.by_source
    # 2.5e-16 V²/Hz is 4kTR of 15 kΩ at 27 °C within 1%, so the two agree
    assert result.by_source["filter_resistor"] == pytest.approx(noise.jitter(corner).by_source["filter resistor"],
                                                                rel=0.02)


def test_four_times_the_ring_noise_doubles_its_jitter():
    base = noise.jitter(corner_with(vco=1e-8))
    quadrupled = noise.jitter(corner_with(vco=4e-8))
    assert quadrupled.by_source["ring"] == pytest.approx(2 * base.by_source["ring"], rel=1e-6)
    assert quadrupled.by_source["pump"] == pytest.approx(base.by_source["pump"], rel=1e-9)


def test_jitter_takes_the_worst_band():
    results = {band: None for band in (4, 5, 6)}
    corner = corner_with()
    fit = loop.fit_regulator(corner.control_to_vreg)
    for band in results:
        setting = loop.setting(corner, 18, band, fit)
        spectrum = noise.Spectrum(corner.noise[1])
        psd = noise.closed_loop(setting, fit, "regulator_voltage", spectrum, OFFSETS[10:45])
        results[band] = noise.integrated_jitter(OFFSETS[10:45], psd, 900e6)
    # K rises with the band at 900 MHz, so the regulator's share is largest in band 6
    assert max(results, key=results.get) == 6
    assert noise.jitter(corner_with(vco=1e-16, pump=1e-40, reference=1e-30)).band == 6


def test_missing_or_garbled_sources_are_refused():
    corner = corner_with()
    with pytest.raises(ModelError, match="reference_phase"):
        noise.jitter(dataclasses.replace(corner, noise=corner.noise[:3]))
    short = NoiseSource("ring", "vco_phase", np.logspace(5, 9, 5), np.ones(5))
    with pytest.raises(ModelError, match="cover"):
        noise.jitter(dataclasses.replace(corner, noise=(short,) + corner.noise[1:]))
    broken = corner.noise[2].psd.copy()
    broken[5] = math.nan
    with pytest.raises(ModelError, match="not finite"):
        noise.jitter(dataclasses.replace(corner, noise=corner.noise[:2] + (
            NoiseSource("pump", "pump_current", OFFSETS, broken),) + corner.noise[3:]))
