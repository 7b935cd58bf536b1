#------------------------------------------------------------------------------
# regulator.py  supply rejection, control response and equation error
#------------------------------------------------------------------------------
import pathlib
import re
import sys

import numpy as np

from measure.waves import MeasureError, crossings, read_figures, read_wrdata, run
from model import regulator as equation

BAND = (1e3, 100e6)
TONES = (20e6, 100e6)
SETTLE = 40e-9
WINDOW = 100e-9
TAPS = {"low": "tap5", "high": "tap12"}

RING_FIGURES = ("band", "ring_mhz", "running_current", "r_vco", "frozen_current", "frozen_conductance")
LEVELS = ("vctrl", "vreg", "replica", "gate", "bias", "hold_offset", "decap_overdrive")
LUMPED = ("gm_amplifier", "replica_weight", "g_amplifier", "mirror_error", "g_feed", "g_bias_feed", "c_x",
          "c_x_control", "c_gs", "gm_pass", "g_pass", "c_gd", "c_db", "gm_replica_pass", "g_replica_pass",
          "c_replica_gd", "c_replica_db", "replica_ratio", "g_replica_load", "c_replica", "c_load", "c_decap",
          "g_bias", "c_bias", "c_control")


# Worst of a range
def worst_db(frequency, gain_db, low=BAND[0], high=BAND[1]):
    """Largest gain in dB between low and high, and its frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points between {low:g} and {high:g} Hz")
    index = np.argmax(np.where(inside, gain_db, -np.inf))
    return gain_db[index], frequency[index]


def value_at(frequency, values, at):
    """Linear interpolation in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz is outside the swept {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log(at), np.log(frequency), values))


def pole_frequency(frequency, gain_db):
    """First frequency where the gain falls 3 dB below its low-frequency value."""
    frequency = np.asarray(frequency, dtype=float)
    drop = np.asarray(gain_db, dtype=float) - gain_db[0] + 3.0
    below = np.nonzero((drop[:-1] > 0) & (drop[1:] <= 0))[0]
    if not below.size:
        raise MeasureError("the control response does not fall 3 dB in the swept range")
    index = below[0]
    fraction = drop[index] / (drop[index] - drop[index + 1])
    return float(np.exp(np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index])))


def phase_lag_deg(frequency, phase_deg, at):
    """Phase lag in degrees at one frequency, the phase unwrapped first."""
    unwrapped = np.degrees(np.unwrap(np.radians(np.asarray(phase_deg, dtype=float))))
    return -value_at(frequency, unwrapped, at)


# Tone amplitude over whole periods
def tone_amplitude(time, value, tone, start=SETTLE, window=WINDOW):
    """Complex amplitude of one tone over a Hann window of whole periods from start, resampled uniformly.

    The Hann window leaves neither DC nor a tone on another whole-period bin in
    the result, and it keeps the ring's own ripple far above the tones out.
    """
    time = np.asarray(time, dtype=float)
    if time[0] > start or time[-1] < start + window * (1 - 1e-9):
        raise MeasureError(f"transient of {time[0]:g} to {time[-1]:g} s does not hold {start:g} to "
                           f"{start + window:g} s")
    periods = window * tone
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 2:
        raise MeasureError(f"the {window:g} s window does not hold whole periods of {tone:g} Hz")
    points = int(round(periods)) * 400
    uniform = start + window * np.arange(points) / points
    sampled = np.interp(uniform, time, value)
    weight = 1 - np.cos(2 * np.pi * np.arange(points) / points)
    return 2.0 * np.mean(sampled * weight * np.exp(-2j * np.pi * tone * uniform)) / np.mean(weight)


def ripple_ratio_db(time, output, supply, tone, start=SETTLE, window=WINDOW):
    """Output tone over supply tone, in dB."""
    supply_amplitude = abs(tone_amplitude(time, supply, tone, start, window))
    if supply_amplitude == 0:
        raise MeasureError(f"no supply tone at {tone:g} Hz")
    return 20 * np.log10(abs(tone_amplitude(time, output, tone, start, window)) / supply_amplitude)


# Inputs from the blocks around the regulator
def complex_response(data, name):
    return data[f"{name}_real"] + 1j * data[f"{name}_imag"]


def ring_capacitance(ring):
    """Frozen ring's capacitance seen from VREG, from its admittance below 1 MHz."""
    frequency = ring["frequency"]
    low = frequency <= 1e6
    if low.sum() < 2:
        raise MeasureError("ring admittance has no points below 1 MHz")
    return float(np.median(ring["admittance_imag"][low] / (2 * np.pi * frequency[low])))


# Drawn wiring on the closed form's nodes, each capacitor booked to the term
# that its two nodes make: gate node X, replica and VREG against VDD, VCTRL,
# each other, or ground (every other net, quiet at the supply tone's
# frequency as far as the closed form goes). Node names are those of a flat
# extraction; a schematic's wire loads are read inside their subcircuits.
FLAT_ROLES = {"xregulator_gate": "gate", "xregulator_replica": "replica", "vreg": "vreg", "vdd": "vdd",
              "vctrl": "vctrl"}
WIRING_TERMS = {frozenset({"gate", "vdd"}): "c_gs", frozenset({"gate", "vreg"}): "c_gd",
                frozenset({"gate", "vctrl"}): "c_x_control", frozenset({"gate", "replica"}): "c_replica_gd",
                frozenset({"gate"}): "c_x", frozenset({"replica", "vdd"}): "c_replica_db",
                frozenset({"replica", "vreg"}): "c_replica", frozenset({"replica", "vctrl"}): "c_replica",
                frozenset({"replica"}): "c_replica", frozenset({"vreg", "vdd"}): "c_db",
                frozenset({"vreg", "vctrl"}): "c_load", frozenset({"vreg"}): "c_load"}
SCHEMATIC_ROLES = {"regulator": {"gate": "gate", "replica": "replica", "vreg": "vreg", "vdd": "vdd",
                                 "vctrl": "vctrl"},
                   "vco": {"vreg": "vreg", "vdd": "vdd", "vctrl": "vctrl"}}


def subcircuits(text):
    """Each subcircuit's element lines, by name."""
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            name = words[1].lower()
            cells[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name].append(words)
    return cells


def book_capacitors(lines, roles, totals):
    """Adds each capacitor on a closed-form node to its term in totals."""
    for words in lines:
        if words[0][0] not in "cC" or len(words) < 4:
            continue
        ends = {roles.get(words[1], "ground"), roles.get(words[2], "ground")} - {"ground"}
        if not ends & {"gate", "replica", "vreg"}:
            continue
        try:
            value = spice_number(words[3])
        except ValueError:
            raise MeasureError(f"unparsed capacitor {' '.join(words)}") from None
        term = WIRING_TERMS.get(frozenset(ends))
        if term is None:
            raise MeasureError(f"no closed-form term for a capacitor between {words[1]} and {words[2]}")
        totals[term] = totals.get(term, 0.0) + value


def spice_number(text):
    """A SPICE value with its scale suffix, e.g. 1.5f or 2e-15."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def wiring(cells_text):
    """Wiring capacitance by closed-form term, from the run's netlist."""
    cells = subcircuits(cells_text)
    if "vco" not in cells:
        raise MeasureError("the netlist holds no vco")
    totals = {term: 0.0 for term in set(WIRING_TERMS.values())}
    if "ring" not in cells:
        book_capacitors(cells["vco"], FLAT_ROLES, totals)
        return totals
    for cell, roles in SCHEMATIC_ROLES.items():
        if cell not in cells:
            raise MeasureError(f"the netlist holds no {cell}")
        book_capacitors(cells[cell], roles, totals)
    return totals


def same_grid(reference, *others):
    """Check that every response was swept on the reference frequencies."""
    for other in others:
        if other.shape != reference.shape or not np.allclose(other, reference, rtol=1e-9):
            raise MeasureError("block responses were not swept on the supply sweep's frequencies")


def regulator_model(figures, ring_figures, ring, side):
    """The closed form's figures at one tap, the ring's C and r_vco added to the regulator's own."""
    resistance = ring_figures[f"r_vco_{side}"]
    if resistance <= 0:
        raise MeasureError(f"r_vco at the {side} tap is not positive")
    try:
        return equation.Regulator.from_figures(figures, f"_{side}", g_vco=1 / resistance,
                                               c_load=figures[f"c_load_{side}"] + ring_capacitance(ring))
    except ValueError as error:
        raise MeasureError(str(error)) from None


def equation_error_db(frequency, measured_db, model_db, low=BAND[0], high=BAND[1]):
    """Largest gap in dB between simulation and equation between low and high."""
    gap = np.abs(np.asarray(measured_db, dtype=float) - np.asarray(model_db, dtype=float))
    return worst_db(frequency, gap, low, high)


def measure(folder):
    folder = pathlib.Path(folder)
    names = [f"{name}_{side}" for side in TAPS for name in RING_FIGURES]
    ring_figures = read_figures(folder / "regulator_ring.log", names)
    names = [f"{name}_{side}" for side in TAPS for name in LEVELS + LUMPED]
    op = read_figures(folder / "regulator.log", names)
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"missing {cells}")
    wires = wiring(cells.read_text())
    for side in TAPS:
        for figure, capacitance in wires.items():
            op[f"{figure}_{side}"] += capacitance
    bias = read_wrdata(folder / "regulator_bias_feed.dat")
    tones = read_wrdata(folder / "regulator_tones.dat")
    time = tones["time"]

    figures = {}
    for side, tap in TAPS.items():
        supply = read_wrdata(folder / f"regulator_supply_{side}.dat")
        control = read_wrdata(folder / f"regulator_control_{side}.dat")
        ring = read_wrdata(folder / f"regulator_ring_{side}.dat")
        ring_feed = read_wrdata(folder / f"regulator_ring_feed_{side}.dat")
        control_feed = read_wrdata(folder / f"regulator_control_feed_{side}.dat")
        filter_admittance = read_wrdata(folder / f"regulator_filter_{side}.dat")
        frequency = supply["frequency"]
        same_grid(frequency, ring["frequency"], ring_feed["frequency"], control_feed["frequency"],
                  filter_admittance["frequency"], bias["frequency"])

        # .ac with the frozen ring and its make-up
        psr, psr_frequency = worst_db(frequency, supply["supply_db"])
        figures[f"psr_db_{tap}"] = psr
        figures[f"psr_mhz_{tap}"] = psr_frequency / 1e6
        figures[f"psr_20mhz_db_{tap}"] = value_at(frequency, supply["supply_db"], 20e6)
        figures[f"vctrl_20mhz_db_{tap}"] = value_at(frequency, supply["vctrl_db"], 20e6)
        figures[f"vctrl_pole_mhz_{tap}"] = pole_frequency(control["frequency"], control["control_db"]) / 1e6
        figures[f"vctrl_phase_deg_2p5mhz_{tap}"] = phase_lag_deg(control["frequency"], control["control_deg"],
                                                                 2.5e6)

        # running ring, tones on the supply
        window = time >= SETTLE
        edges = crossings(time, tones[f"v(osc_{side})"], 0.5 * np.mean(tones[f"v(vreg_{side})"][window]))
        edges = edges[edges >= SETTLE]
        if len(edges) < 20:
            raise MeasureError(f"the ring at the {side} tap ran {len(edges)} cycles in the tone window")
        figures[f"tones_ring_mhz_{tap}"] = (len(edges) - 1) / (edges[-1] - edges[0]) / 1e6
        for tone in TONES:
            figures[f"ripple_{tone / 1e6:.0f}mhz_db_{tap}"] = ripple_ratio_db(time, tones[f"v(vreg_{side})"],
                                                                             tones["v(vdd)"], tone)
        gap = abs(figures[f"psr_20mhz_db_{tap}"] - figures[f"ripple_20mhz_db_{tap}"])
        figures[f"frozen_running_gap_db_{tap}"] = gap

        # closed form
        parameters = regulator_model(op, ring_figures, ring, side)
        model = equation.supply_gain(parameters, frequency,
                                     bias_feed=complex_response(bias, "bias_feed"),
                                     control_feed=complex_response(control_feed, "control_feed"),
                                     control_admittance=complex_response(filter_admittance, "filter"),
                                     ring_feed=complex_response(ring_feed, "feed"))
        model_db = 20 * np.log10(np.abs(model))
        figures[f"equation_error_db_{tap}"], _ = equation_error_db(frequency, supply["supply_db"], model_db)
        figures[f"equation_psr_db_{tap}"], _ = worst_db(frequency, model_db)
        sweep = np.logspace(3, 10, 701)
        control_model = 20 * np.log10(np.abs(equation.control_gain(parameters, sweep)))
        figures[f"equation_vctrl_pole_mhz_{tap}"] = pole_frequency(sweep, control_model) / 1e6
        crossover, margin = equation.phase_margin(sweep, equation.loop_gain(parameters, sweep))
        figures[f"model_crossover_mhz_{tap}"] = crossover / 1e6
        figures[f"model_phase_margin_deg_{tap}"] = margin

        figures[f"replica_weight_{tap}"] = parameters.replica_weight
        figures[f"r_vco_ohm_{tap}"] = ring_figures[f"r_vco_{side}"]
        figures[f"band_{tap}"] = ring_figures[f"band_{side}"]
        figures[f"ring_mhz_{tap}"] = ring_figures[f"ring_mhz_{side}"]
        figures[f"vctrl_v_{tap}"] = op[f"vctrl_{side}"]
        figures[f"replica_offset_mv_{tap}"] = (op[f"replica_{side}"] - op[f"vreg_{side}"]) * 1e3
        figures[f"decap_pf_{tap}"] = op[f"c_decap_{side}"] * 1e12
        figures[f"decap_overdrive_v_{tap}"] = op[f"decap_overdrive_{side}"]

    figures.update(worst_of_taps(figures))
    return figures


def worst_of_taps(figures, taps=tuple(TAPS.values())):
    """The judged and summary figures, each the worst over the taps.

    psr_db is the .ac worst from 1 kHz to 100 MHz. The frozen ring stands in
    for the running one only as far as the tones show, so a running-ring
    ripple above it counts instead.
    """
    def each(name):
        return [figures[f"{name}_{tap}"] for tap in taps]

    rejection = [max(ac, *running) for ac, *running in
                 zip(each("psr_db"), each("ripple_20mhz_db"), each("ripple_100mhz_db"))]
    return {
        "psr_db": max(rejection),
        "equation_error_db": max(each("equation_error_db")),
        "vctrl_pole_mhz": min(each("vctrl_pole_mhz")),
        "vctrl_phase_deg_2p5mhz": max(each("vctrl_phase_deg_2p5mhz")),
        "frozen_running_gap_db": max(each("frozen_running_gap_db")),
        "model_phase_margin_deg": min(each("model_phase_margin_deg")),
    }


def main(argv):
    return run(argv, "measure.regulator", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
