#------------------------------------------------------------------------------
# regulator.py  supply rejection, control response and equation error
#------------------------------------------------------------------------------
import pathlib
import sys

import numpy as np

from measure.waves import MeasureError, crossings, read_figures, read_wrdata, run
from model import regulator as equation

BAND = (1e3, 100e6)
TONES = (20e6, 100e6)
WINDOW = 200e-9

DEVICE_FIGURES = ("gm", "gds", "gmbs", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo", "capbd", "capbs")
OPERATING_POINT = [
    "running_current", "running_resistance", "load_makeup",
    "v_vreg", "v_replica", "gate_wire", "replica_wire", "control_resistance", "control_cap",
] + [f"{device}_{figure}" for device in equation.TOPOLOGY for figure in DEVICE_FIGURES]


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
def tone_amplitude(time, value, tone, window=WINDOW):
    """Complex amplitude of one tone in the last window of a transient, resampled uniformly."""
    time = np.asarray(time, dtype=float)
    if time[-1] - time[0] < window:
        raise MeasureError(f"transient of {time[-1] - time[0]:g} s is shorter than the {window:g} s window")
    points = int(round(window * tone)) * 200
    uniform = np.linspace(time[-1] - window, time[-1], points, endpoint=False)
    sampled = np.interp(uniform, time, value)
    return 2.0 * np.mean(sampled * np.exp(-2j * np.pi * tone * uniform))


def ripple_ratio_db(time, output, supply, tone, window=WINDOW):
    """Output tone over supply tone, in dB."""
    supply_amplitude = abs(tone_amplitude(time, supply, tone, window))
    if supply_amplitude == 0:
        raise MeasureError(f"no supply tone at {tone:g} Hz")
    return 20 * np.log10(abs(tone_amplitude(time, output, tone, window)) / supply_amplitude)


# Equation parameters from the operating point
def ring_capacitance(ring):
    """Frozen ring's capacitance seen from VREG, from its admittance below 1 MHz."""
    frequency = ring["frequency"]
    low = frequency <= 1e6
    if low.sum() < 2:
        raise MeasureError("ring admittance has no points below 1 MHz")
    return float(np.median(ring["ring_imag"][low] / (2 * np.pi * frequency[low])))


def regulator_parameters(op, ring_cap):
    """The equation's elements from the bench's own operating point and the running ring's r_vco."""
    if op["running_resistance"] <= 0 or op["control_resistance"] <= 0:
        raise MeasureError("ring or control source resistance is not positive")
    return equation.from_operating_point(
        op, load_conductance=1 / op["running_resistance"], load_cap=ring_cap,
        control_conductance=1 / op["control_resistance"], control_cap=op["control_cap"],
        wires=[("gate", op["gate_wire"]), ("replica", op["replica_wire"])])


def equation_error_db(frequency, measured_db, model_db, low=BAND[0], high=BAND[1]):
    """Largest gap in dB between simulation and equation between low and high."""
    gap = np.abs(np.asarray(measured_db, dtype=float) - np.asarray(model_db, dtype=float))
    return worst_db(frequency, gap, low, high)


def measure(folder):
    folder = pathlib.Path(folder)
    op = read_figures(folder / "regulator.log", OPERATING_POINT)
    supply = read_wrdata(folder / "regulator_supply.dat")
    control = read_wrdata(folder / "regulator_control.dat")
    ring = read_wrdata(folder / "regulator_ring.dat")
    tones = read_wrdata(folder / "regulator_tones.dat")

    figures = {}
    figures["psr_db"], psr_frequency = worst_db(supply["frequency"], supply["supply_db"])
    figures["psr_mhz"] = psr_frequency / 1e6
    figures["psr_20mhz_db"] = value_at(supply["frequency"], supply["supply_db"], 20e6)
    figures["vctrl_pole_mhz"] = pole_frequency(control["frequency"], control["control_db"]) / 1e6
    figures["vctrl_phase_deg_2p5mhz"] = phase_lag_deg(control["frequency"], control["control_deg"], 2.5e6)

    time = tones["time"]
    edges = crossings(time, tones["v(osc)"], 0.5 * np.mean(tones["v(vreg)"][time >= time[-1] - WINDOW]))
    edges = edges[edges >= time[-1] - WINDOW]
    if len(edges) < 20:
        raise MeasureError(f"ring ran {len(edges)} cycles in the tone window, so it is not running")
    figures["tones_ring_mhz"] = (len(edges) - 1) / (edges[-1] - edges[0]) / 1e6
    for tone in TONES:
        figures[f"ripple_{tone / 1e6:.0f}mhz_db"] = ripple_ratio_db(time, tones["v(vreg)"], tones["v(vdd)"], tone)

    parameters = regulator_parameters(op, ring_capacitance(ring))
    bias = supply["bias_real"] + 1j * supply["bias_imag"]
    model_db = 20 * np.log10(np.abs(equation.supply_gain(parameters, supply["frequency"], bias)))
    figures["equation_error_db"], _ = equation_error_db(supply["frequency"], supply["supply_db"], model_db)
    sweep = np.logspace(3, 10, 701)
    crossover, margin = equation.phase_margin(sweep, equation.loop_gain(parameters, sweep))
    figures["model_crossover_mhz"] = crossover / 1e6
    figures["model_phase_margin_deg"] = margin
    figures["replica_weight"] = parameters.replica_weight
    figures["r_vco_ohm"] = op["running_resistance"]
    figures["r_vco_frozen_ohm"] = 1 / ring["ring_real"][0]
    figures["ring_current_ma"] = op["running_current"] * 1e3
    figures["load_makeup_ma"] = op["load_makeup"] * 1e3
    figures["replica_offset_mv"] = (op["v_replica"] - op["v_vreg"]) * 1e3
    return figures


def main(argv):
    return run(argv, "measure.regulator", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
