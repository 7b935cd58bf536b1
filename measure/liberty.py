#------------------------------------------------------------------------------
# liberty.py  cell leakage and clock-pin energy from Liberty
#------------------------------------------------------------------------------
"""Reads the few Liberty figures that the standby estimate of the logic needs:
each cell's cell_leakage_power, and for each clock pin its capacitance and the
internal energy of one rising and one falling clock edge. Internal energy is
in Liberty's capacitance unit times its voltage unit squared.
"""
import json
import pathlib
import re

import numpy as np

from measure.waves import MeasureError

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}

TOKEN = re.compile(r"""
    \s*(?:
      (?P<group>[A-Za-z_]\w*)\s*\((?P<group_args>[^()]*)\)\s*\{
    | (?P<complex>[A-Za-z_]\w*)\s*\((?P<complex_args>[^()]*)\)\s*;?
    | (?P<simple>[A-Za-z_]\w*)\s*:\s*(?P<value>"[^"]*"|[^;"\n{}]*?)\s*;
    | (?P<end>\})
    )""", re.X)


class Group:
    """One Liberty group: its kind, its arguments, attributes and subgroups."""

    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.groups = []

    def attribute(self, name, where):
        if name not in self.attributes:
            raise MeasureError(f"{where}: no {name}")
        return self.attributes[name]

    def subgroups(self, kind):
        return [group for group in self.groups if group.kind == kind]


def unquote(text):
    return text.strip().strip('"').strip()


def split_args(text):
    return [unquote(part) for part in text.split(",") if part.strip()]


def number(text, where):
    try:
        return float(unquote(text))
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a number") from None


# Whole-file parse; cells outside wanted are read but not kept
def parse(text, wanted=None):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    root = Group("root", [])
    stack = [root]
    skipping = 0
    position = 0
    while True:
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            rest = text[position:].strip()
            if not rest:
                break
            line = text.count("\n", 0, position) + 1
            raise MeasureError(f"unparsed Liberty near line {line}: '{rest[:40]}'")
        position = match.end()
        if match["group"]:
            if skipping:
                skipping += 1
                continue
            group = Group(match["group"], split_args(match["group_args"]))
            if group.kind == "cell" and wanted is not None and group.args[:1] != [] \
                    and group.args[0] not in wanted:
                skipping = 1
                continue
            stack[-1].groups.append(group)
            stack.append(group)
        elif match["end"]:
            if skipping:
                skipping -= 1
                continue
            if len(stack) == 1:
                raise MeasureError("unbalanced '}' in Liberty")
            stack.pop()
        elif skipping:
            continue
        elif match["complex"]:
            stack[-1].attributes[match["complex"]] = split_args(match["complex_args"])
        else:
            stack[-1].attributes[match["simple"]] = unquote(match["value"])
    if len(stack) != 1 or skipping:
        raise MeasureError("Liberty ends inside a group")
    libraries = root.subgroups("library")
    if len(libraries) != 1:
        raise MeasureError(f"{len(libraries)} library groups in Liberty")
    return libraries[0]


# "1nW" to watts, "1V" to volts
def unit(text, symbol, where):
    match = re.fullmatch(rf"\s*([0-9.]+)\s*([fpnumk]?){symbol}\s*", unquote(text))
    if not match:
        raise MeasureError(f"{where}: unit '{text}' is not in {symbol}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def capacitance_unit(args, where):
    if len(args) != 2:
        raise MeasureError(f"{where}: capacitive_load_unit needs a value and a unit")
    scale = number(args[0], where)
    prefix = args[1].lower().removesuffix("f")
    if prefix not in PREFIXES:
        raise MeasureError(f"{where}: capacitance unit '{args[1]}'")
    return scale * PREFIXES[prefix]


def table(group, where):
    """Energy against input transition, one row."""
    index = [number(value, where) for value in group.attribute("index_1", where)]
    values = [number(value, where) for value in group.attribute("values", where)]
    if "index_2" in group.attributes or len(values) != len(index) or len(index) < 1:
        raise MeasureError(f"{where}: not a one-row table of {len(index)} points")
    return np.array(index), np.array(values)


class Library:
    """Leakage and clock-pin figures of the named cells, in SI units."""

    def __init__(self, path, cells):
        path = pathlib.Path(path)
        if not path.is_file():
            raise MeasureError(f"missing Liberty {path}")
        where = path.name
        library = parse(path.read_text(errors="replace"), set(cells))
        self.voltage = number(library.attribute("nom_voltage", where), where)
        self.watt = unit(library.attribute("leakage_power_unit", where), "W", where)
        self.volt = unit(library.attribute("voltage_unit", where), "V", where)
        self.farad = capacitance_unit(library.attribute("capacitive_load_unit", where), where)
        self.time = unit(library.attribute("time_unit", where), "s", where)
        self.joule = self.farad * self.volt ** 2
        self.cells = {}
        for group in library.subgroups("cell"):
            name = group.args[0]
            self.cells[name] = self.read_cell(group, f"{where}, {name}")
        missing = sorted(set(cells) - set(self.cells))
        if missing:
            raise MeasureError(f"{where}: no cell {', '.join(missing)}")

    def read_cell(self, group, where):
        leakage = number(group.attribute("cell_leakage_power", where), where) * self.watt
        clocks = []
        for pin in group.subgroups("pin"):
            if unquote(pin.attributes.get("clock", "false")) != "true":
                continue
            pin_where = f"{where}, pin {pin.args[0]}"
            powers = pin.subgroups("internal_power")
            if len(powers) != 1:
                raise MeasureError(f"{pin_where}: {len(powers)} internal_power groups, one expected")
            edges = {}
            for kind in ("rise_power", "fall_power"):
                found = powers[0].subgroups(kind)
                if len(found) != 1:
                    raise MeasureError(f"{pin_where}: no single {kind}")
                index, values = table(found[0], pin_where)
                edges[kind] = (index * self.time, values * self.joule)
            capacitance = number(pin.attribute("capacitance", pin_where), pin_where) * self.farad
            clocks.append((capacitance, edges["rise_power"], edges["fall_power"]))
        return {"leakage": leakage, "clocks": clocks}

    def clock_energy(self, name, transition):
        """Internal energy of one clock cycle, both edges, every clock pin."""
        return sum(float(np.interp(transition, *rise) + np.interp(transition, *fall))
                   for _, rise, fall in self.cells[name]["clocks"])

    def clock_capacitance(self, name):
        return sum(capacitance for capacitance, _, _ in self.cells[name]["clocks"])


# yosys stat -json: cell counts of one module
def cell_counts(path, top):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"missing cell counts {path}")
    try:
        modules = json.loads(path.read_text())["modules"]
        counts = modules[f"\\{top}"]["num_cells_by_type"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: no cell counts of {top} ({error})") from None
    if not counts or any(not isinstance(count, int) or count < 0 for count in counts.values()):
        raise MeasureError(f"{path}: garbled cell counts of {top}")
    return counts


def logic_currents(counts, library, frequency, transition):
    """Supply current of the mapped logic with its clock running and every
    other input still: leakage, and clock pins charged and switched inside."""
    leakage = sum(count * library.cells[name]["leakage"] for name, count in counts.items())
    energy = sum(count * (library.clock_energy(name, transition)
                          + library.clock_capacitance(name) * library.voltage ** 2)
                 for name, count in counts.items())
    flops = sum(count for name, count in counts.items() if library.cells[name]["clocks"])
    return {
        "leakage": leakage / library.voltage,
        "clock": energy * frequency / library.voltage,
        "flops": flops,
        "cells": sum(counts.values()),
    }
