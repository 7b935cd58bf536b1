#------------------------------------------------------------------------------
# test_model_sideband.py  supply tone sideband by phase modulation
#------------------------------------------------------------------------------
import dataclasses
import math

import numpy as np
import pytest

from model import loop, sideband, sizing
from model.loop import ModelError
from model.parameters import Response

FREQUENCY = np.logspace(3, 9, 121)


def corner_with(supply_gain, buffer_s_per_v=0.0, unit_current=0.43e-6, control=None, ring_supply=0.0):
    corner = sizing.planning_corner(unit_current_a=unit_current)
    gain = np.broadcast_to(np.asarray(supply_gain, dtype=complex), FREQUENCY.shape)
    direct = ring_supply if isinstance(ring_supply, dict) else {band: ring_supply for band in range(8)}
    return dataclasses.replace(corner, supply_to_vreg=Response(FREQUENCY, gain), buffer_s_per_v=buffer_s_per_v,
                               supply_to_control=control, ring_supply_hz_per_v=direct)


def gain_900(corner, band):
    return loop.setting(corner, 18, band).gain_hz_per_v


def test_open_loop_modulation_index_by_hand():
    # a loop a thousand times slower leaves a 20 MHz tone unshaped
    corner = corner_with(0.01, unit_current=0.43e-9)
    fit = loop.fit_regulator(corner.control_to_vreg)
    setting = loop.setting(corner, 18, 5, fit)
    regulated, _, buffer = sideband.modulation(setting, fit, corner, np.array([20e6]), 0.025)
    beta = gain_900(corner, 5) * 0.025 * 0.01 / 20e6
    assert abs(regulated[0]) == pytest.approx(beta, rel=1e-3)
    assert buffer[0] == 0


def test_buffer_term_adds_in_quadrature_or_in_line_by_its_phase():
    corner = corner_with(0.01, buffer_s_per_v=43e-12, unit_current=0.43e-9)
    fit = loop.fit_regulator(corner.control_to_vreg)
    setting = loop.setting(corner, 18, 5, fit)
    tone = np.array([20e6])
    regulated, _, buffer = sideband.modulation(setting, fit, corner, tone, 0.025)
    assert buffer[0] == pytest.approx(-2 * math.pi * 900e6 * 43e-12 * 0.025)
    # an in-phase ripple integrates to a quadrature phase
    assert abs(regulated[0] + buffer[0]) == pytest.approx(math.hypot(abs(regulated[0]), abs(buffer[0])), rel=1e-3)
    lagging = corner_with(-0.01j, buffer_s_per_v=43e-12, unit_current=0.43e-9)
    regulated, _, buffer = sideband.modulation(setting, fit, lagging, tone, 0.025)
    assert abs(regulated[0] + buffer[0]) == pytest.approx(abs(regulated[0]) + abs(buffer[0]), rel=1e-3)
    leading = corner_with(0.01j, buffer_s_per_v=43e-12, unit_current=0.43e-9)
    regulated, _, buffer = sideband.modulation(setting, fit, leading, tone, 0.025)
    assert abs(regulated[0] + buffer[0]) == pytest.approx(abs(regulated[0]) - abs(buffer[0]), rel=1e-3)


def test_sideband_level_is_half_beta_in_dbc():
    corner = corner_with(0.01, unit_current=0.43e-9)
    result = sideband.sideband(corner)
    beta = gain_900(corner, 6) * 0.025 * 0.01 / 20e6
    assert result.judged_band == 6
    assert result.judged_dbc == pytest.approx(20 * math.log10(beta / 2), abs=0.02)
    # open loop the sideband falls as 1/f_m, so the lowest tone is the worst
    assert result.worst_hz == pytest.approx(1e6)
    assert result.sideband_dbc[0] - result.sideband_dbc[-1] == pytest.approx(40, abs=0.1)


def test_loop_shapes_the_tones_inside_its_bandwidth():
    open_loop = sideband.sideband(corner_with(0.01, unit_current=0.43e-9))
    closed = sideband.sideband(corner_with(0.01))
    at = np.searchsorted(closed.frequency_hz, 1e6)
    assert closed.sideband_dbc[at] < open_loop.sideband_dbc[at] - 3
    assert closed.judged_dbc == pytest.approx(open_loop.judged_dbc, abs=1.0)
    assert closed.worst_dbc < open_loop.worst_dbc - 3


@pytest.mark.parametrize("bump", [8e6, 60e6])
def test_worst_tone_is_found_where_the_rejection_is_poor(bump):
    dense = np.logspace(3, 9, 1201)
    gain = 1e-3 * (1 + 200 * np.exp(-np.log(dense / bump) ** 2 / 0.02))
    corner = dataclasses.replace(corner_with(0.0), supply_to_vreg=Response(dense, gain + 0j))
    assert sideband.sideband(corner).worst_hz == pytest.approx(bump, rel=0.03)


def test_control_path_adds_through_the_regulator():
    plain = sideband.sideband(corner_with(1e-4))
    control = Response(FREQUENCY, np.full(FREQUENCY.shape, 0.01 + 0j))
    both = sideband.sideband(corner_with(1e-4, control=control))
    regulator = 1 / (1 + 1j * 20e6 / 70e6)
    expected = plain.judged_dbc + 20 * math.log10(abs(1 + 100 * regulator))
    assert both.judged_dbc == pytest.approx(expected, abs=0.05)


def test_garbled_responses_are_refused():
    narrow = Response(np.logspace(3, 7.5, 20), np.full(20, 0.01 + 0j))
    with pytest.raises(ModelError, match="cover"):
        sideband.sideband(dataclasses.replace(corner_with(0.01), supply_to_vreg=narrow))
    broken = np.full(FREQUENCY.shape, 0.01 + 0j)
    broken[50] = np.nan
    with pytest.raises(ModelError, match="not finite"):
        sideband.sideband(corner_with(broken))
    with pytest.raises(ModelError, match="missing"):
        sideband.sideband(dataclasses.replace(corner_with(0.01), supply_to_vreg=None))
    with pytest.raises(ModelError):
        sideband.sideband(corner_with(0.01), amplitude_v=math.nan)


#------------------------------------------------------------------------------
# Ring's direct supply path through the band decoder
#------------------------------------------------------------------------------
def vreg_term_gain(corner, band, rejection=0.01):
    """K_vdd that matches the VREG term of a flat rejection: K_vreg times the rejection."""
    fit = loop.fit_regulator(corner.control_to_vreg)
    return gain_900(corner, band) / fit.dc_gain * rejection


def vreg_term_gains(corner, scale):
    """scale times the VREG term's K_vdd in every band that reaches 900 MHz, zero in the others."""
    inside = loop.bands_in_window(corner, 18)
    return {band: scale * vreg_term_gain(corner, band) if band in inside else 0.0 for band in range(8)}


def test_decoder_term_by_hand():
    # a nearly clean VREG and a slow loop leave the decoder's term alone
    corner = corner_with(1e-9, unit_current=0.43e-9, ring_supply=-4e6)
    fit = loop.fit_regulator(corner.control_to_vreg)
    setting = loop.setting(corner, 18, 5, fit)
    _, direct, _ = sideband.modulation(setting, fit, corner, np.array([20e6]), 0.025)
    assert direct[0] == pytest.approx(-4e6 * 0.025 / (1j * 20e6), rel=1e-3)
    result = sideband.sideband(corner)
    assert result.judged_dbc == pytest.approx(20 * math.log10(4e6 * 0.025 / 20e6 / 2), abs=0.02)


def test_decoder_term_equal_and_opposite_cancels_the_vreg_term():
    plain = corner_with(0.01, buffer_s_per_v=43e-12)
    opposite = vreg_term_gains(plain, -1.0)
    result = sideband.sideband(dataclasses.replace(plain, ring_supply_hz_per_v=opposite))
    # only the buffer's term is left, the same at every tone
    buffer_dbc = 20 * math.log10(2 * math.pi * 900e6 * 43e-12 * 0.025 / 2)
    assert result.sideband_dbc == pytest.approx(np.full(result.sideband_dbc.shape, buffer_dbc), abs=1e-6)
    assert result.judged_dbc == pytest.approx(buffer_dbc, abs=1e-6)
    # the bound adds the three magnitudes, so the cancelled pair still counts in it
    assert np.all(result.bound_dbc >= result.sideband_dbc)
    assert result.bound_dbc[0] > result.sideband_dbc[0] + 20


def test_decoder_term_with_its_sign_swapped_adds_to_the_vreg_term():
    plain = corner_with(0.01)
    reference = sideband.sideband(plain)
    opposite = sideband.sideband(dataclasses.replace(
        plain, ring_supply_hz_per_v=vreg_term_gains(plain, -0.5)))
    along = sideband.sideband(dataclasses.replace(
        plain, ring_supply_hz_per_v=vreg_term_gains(plain, 0.5)))
    assert opposite.judged_dbc == pytest.approx(reference.judged_dbc - 20 * math.log10(2), abs=1e-3)
    assert along.judged_dbc == pytest.approx(reference.judged_dbc + 20 * math.log10(1.5), abs=1e-3)
    assert along.worst_dbc - opposite.worst_dbc == pytest.approx(20 * math.log10(3), abs=1e-3)
    # in line, the level is the bound
    assert along.sideband_dbc == pytest.approx(along.bound_dbc, abs=1e-6)


@pytest.mark.parametrize("band, scale, worst", [(6, -1.0, 5), (5, 1.0, 5), (5, -1.0, 6), (6, 1.0, 6)])
def test_decoder_term_is_per_band(band, scale, worst):
    # band 6 carries the worst 20 MHz tone with no decoder term; cancelling
    # it or doubling band 5 hands the worst to band 5
    plain = corner_with(0.01, unit_current=0.43e-9)
    gains = {number: 0.0 for number in range(8)}
    gains[band] = scale * vreg_term_gain(plain, band)
    result = sideband.sideband(dataclasses.replace(plain, ring_supply_hz_per_v=gains))
    assert result.judged_band == worst
    assert result.band == worst


@pytest.mark.parametrize("gains", [None, {band: -4e6 for band in range(5)}, {band: math.nan for band in range(8)}])
def test_missing_or_garbled_decoder_gain_fails(gains):
    corner = dataclasses.replace(corner_with(0.01), ring_supply_hz_per_v=gains)
    with pytest.raises(ModelError, match="ring supply gain"):
        sideband.sideband(corner)
