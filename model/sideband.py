#------------------------------------------------------------------------------
# sideband.py  supply tone sideband as narrowband phase modulation
#------------------------------------------------------------------------------
"""Sideband of a supply tone at clk_out, after Park's narrowband phase modulation.

A supply tone of amplitude A at f_m puts the ripple

    v_reg = A·H_sup(f_m) + A·H_ctrl(f_m)·H_cv(f_m)

on VREG, where H_sup is VDD→VREG with VCTRL held and the second term, VDD→
VCTRL times VCTRL→VREG, is added when the corner gives it. Park's Eq. (2)
writes the modulated clk_out as cos ω0t − β·cos ω_m t·sin ω0t, a pair of
sidebands of β/2 each, and his Eq. (7) makes the jitter linear in the supply
amplitude. The ripple moves the ring's frequency by K_vreg·v_reg, so open loop

    β_reg = K_vreg·v_reg/(j·f_m),      K_vreg = K/(VREG/VCTRL at dc).

VDD also moves the ring's frequency directly, through the band decoder,
whose outputs at VDD drive the gates of the unit switches: a higher VDD
lowers their on-resistance and slows the ring. With K_vdd the band's
frequency per volt of VDD with VREG's share taken out (negative when the ring
slows), open loop

    β_dir = K_vdd·A/(j·f_m).

The decoder's gates follow VDD within picoseconds, so K_vdd is a constant
over the swept tones. The loop shapes both by its error transfer
E = 1 − L_c/(1 + L) (1/(1 + L) well inside the bandwidth). The output
buffer's delay sensitivity s_buf adds the phasor β_buf = −2π·f0·s_buf·A
(delay rising with VDD for s_buf > 0), and

    β = (β_reg + β_dir)·E + β_buf
    sideband = 20·log10(|β|/2) dBc.

The bound that adds the three magnitudes, |β_reg·E| + |β_dir·E| + |β_buf|,
is given beside it.
"""
import math
from dataclasses import dataclass

import numpy as np

from model.loop import (ModelError, bands_in_window, check_corner, check_response, continuous_gain, fit_regulator,
                        sampled_gain, setting)

RATIO = 18
AMPLITUDE_V = 0.025
LOWEST_HZ = 1e6
HIGHEST_HZ = 100e6
JUDGED_HZ = 20e6
POINTS = 401


def interpolate_response(name, response, frequency_hz):
    """Complex gain at the frequencies: magnitude log-log, phase linear in log f, inside the measured range only."""
    frequency, gain = check_response(name, response)
    wanted = np.asarray(frequency_hz, dtype=float)
    if np.any(gain == 0):
        raise ModelError(f"{name} response has a zero gain")
    if np.min(wanted) < frequency[0] * (1 - 1e-9) or np.max(wanted) > frequency[-1] * (1 + 1e-9):
        raise ModelError(f"{name} response does not cover {np.min(wanted):g} to {np.max(wanted):g} Hz")
    log_frequency = np.log(frequency)
    magnitude = np.interp(np.log(wanted), log_frequency, np.log(np.abs(gain)))
    phase = np.interp(np.log(wanted), log_frequency, np.unwrap(np.angle(gain)))
    return np.exp(magnitude + 1j * phase)


@dataclass(frozen=True)
class Sideband:
    """Sideband over tone frequency of the band with the worst tone, and the
    worst over the bands at the judged tone."""

    band: int
    frequency_hz: np.ndarray
    sideband_dbc: np.ndarray
    bound_dbc: np.ndarray
    worst_hz: float
    worst_dbc: float
    judged_band: int
    judged_dbc: float


def supply_gain(corner, band_number):
    """K_vdd of a band, Hz/V at clk_out: the ring's direct supply path, VREG's share taken out."""
    gains = corner.ring_supply_hz_per_v
    if gains is None:
        raise ModelError("corner has no ring supply gain (ring_supply_hz_per_v)")
    if band_number not in gains:
        raise ModelError(f"band {band_number} has no ring supply gain")
    value = gains[band_number]
    if not np.isfinite(value):
        raise ModelError(f"ring supply gain of band {band_number} is not finite")
    return float(value)


def modulation(loop, fit, corner, frequency_hz, amplitude_v, closed=True):
    """β_reg, β_dir (each shaped by the loop, unless closed is False) and β_buf (complex, rad) at the tones."""
    frequency = np.asarray(frequency_hz, dtype=float)
    ripple = amplitude_v * interpolate_response("VDD to VREG", corner.supply_to_vreg, frequency)
    if corner.supply_to_control is not None:
        ripple = ripple + amplitude_v * interpolate_response("VDD to VCTRL", corner.supply_to_control, frequency) \
            * interpolate_response("VCTRL to VREG", corner.control_to_vreg, frequency)
    error = 1 - continuous_gain(loop, frequency) / (1 + sampled_gain(loop, frequency)) if closed else 1.0
    regulated = loop.gain_hz_per_v / fit.dc_gain * ripple / (1j * frequency) * error
    direct = supply_gain(corner, loop.band.number) * amplitude_v / (1j * frequency) * error
    buffer = np.full_like(regulated, -2 * np.pi * loop.target_hz * corner.buffer_s_per_v * amplitude_v)
    return regulated, direct, buffer


def sideband(corner, amplitude_v=AMPLITUDE_V, ratio=RATIO, lowest_hz=LOWEST_HZ, highest_hz=HIGHEST_HZ,
             judged_hz=JUDGED_HZ):
    """Worst tone from lowest_hz to highest_hz and the sideband at judged_hz, worst over the bands at N·f_ref."""
    check_corner(corner, (ratio,))
    if not (np.isfinite(amplitude_v) and amplitude_v > 0):
        raise ModelError("tone amplitude must be positive")
    fit = fit_regulator(corner.control_to_vreg)
    frequency = np.unique(np.append(np.logspace(math.log10(lowest_hz), math.log10(highest_hz), POINTS), judged_hz))
    numbers = bands_in_window(corner, ratio)
    if not numbers:
        raise ModelError(f"no band reaches {ratio * corner.reference_hz / 1e6:g} MHz inside the lock window")
    judged_index = int(np.nonzero(frequency == judged_hz)[0][0])
    worst = judged = None
    for number in numbers:
        loop = setting(corner, ratio, number, fit)
        regulated, direct, buffer = modulation(loop, fit, corner, frequency, amplitude_v)
        level = 20 * np.log10(np.abs(regulated + direct + buffer) / 2)
        bound = 20 * np.log10((np.abs(regulated) + np.abs(direct) + np.abs(buffer)) / 2)
        if worst is None or np.max(level) > np.max(worst[1]):
            worst = (number, level, bound)
        if judged is None or level[judged_index] > judged[1]:
            judged = (number, float(level[judged_index]))
    number, level, bound = worst
    index = int(np.argmax(level))
    return Sideband(number, frequency, level, bound, float(frequency[index]), float(level[index]), *judged)


def terms(corner, band_number, frequency_hz, amplitude_v=AMPLITUDE_V, ratio=RATIO, closed=True):
    """β_reg, β_dir and β_buf of one band at N·f_ref, open loop when closed is False."""
    check_corner(corner, (ratio,))
    fit = fit_regulator(corner.control_to_vreg)
    loop = setting(corner, ratio, band_number, fit)
    return modulation(loop, fit, corner, frequency_hz, amplitude_v, closed)
