#------------------------------------------------------------------------------
# waves.py  reading ngspice output and timing edges
#------------------------------------------------------------------------------
import pathlib
import re
import sys

import numpy as np


class MeasureError(RuntimeError):
    """A figure can't be measured from what the simulation wrote."""


# Inner nets of the drawn vco: its extraction is flat, so the schematic's
# xvco.xring.ring_a is xvco.xring_ring_a there.
INNER = ("xring", "xregulator")


def drawn_vco(cells_text):
    """True when the netlist holds a flat, extracted vco."""
    has = lambda name: re.search(rf"^\.subckt\s+{name}\s", cells_text, re.I | re.M)
    return bool(has("vco")) and not has("ring")


def flat_probes(deck_text):
    """A deck's probes of the vco's inner nets, named as in its extraction."""
    return re.sub(rf"\.({'|'.join(INNER)})\.", r".\1_", deck_text)


def schematic_name(name):
    """A column written from the extraction, under its schematic name."""
    return re.sub(rf"\.({'|'.join(INNER)})_", r".\1.", name)


# ngspice wrdata with wr_singlescale and wr_vecnames
def read_wrdata(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"missing data file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = [schematic_name(name) for name in lines[0].split()]
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1] if data.ndim == 2 else 0} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return {name: data[:, column] for column, name in enumerate(names)}


# name = value lines of a log, every name required
def read_figures(path, names):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"missing log {path}")
    found = {}
    pattern = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
    for line in path.read_text().splitlines():
        match = pattern.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: unparsed value in '{line}'") from None
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


# Threshold crossings, linearly interpolated
def crossings(time, value, threshold, edge="rise"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - threshold
    if edge == "rise":
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


# A transient's columns checked, without repeated time points, and half its supply
def checked_run(data, columns, name, supply):
    """The data with every column but repeated time points, after checking
    that the columns are there and time runs forwards, and half the mean of
    the supply column."""
    missing = [column for column in columns if column not in data]
    if "time" not in data or missing:
        raise MeasureError(f"{name} lacks {', '.join(missing or ['time'])}")
    if np.any(np.diff(data["time"]) < 0):
        raise MeasureError(f"{name}: time runs backwards")
    # ngspice repeats a time point at some breakpoints
    keep = np.append(np.diff(data["time"]) > 0, True)
    data = {column: values[keep] for column, values in data.items()}
    half_supply = float(np.mean(data[supply])) / 2
    if half_supply <= 0:
        raise MeasureError(f"{name}: no supply")
    return data, half_supply


# Mean frequency over the whole edges from start on
def frequency(time, value, threshold, start=0.0, edge="rise", least_cycles=5):
    edges = crossings(time, value, threshold, edge)
    edges = edges[edges >= start]
    if len(edges) < least_cycles + 1:
        raise MeasureError(f"{len(edges)} edges after {start:g} s, fewer than {least_cycles + 1}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# Command line of a bench measurement: one run folder in, figures out
def run(argv, module, measure):
    if len(argv) != 2:
        print(f"usage: python3 -m {module} RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = measure(argv[1])
    except (MeasureError, ValueError, KeyError) as error:
        print(f"{module}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0

