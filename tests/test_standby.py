#------------------------------------------------------------------------------
# test_standby.py  standby current by part, still and with ref running
#------------------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from measure import standby
from measure.waves import MeasureError

SUPPLY = 1.8
PERIOD = 20e-9
START = 40e-9
CHARGE = 20e-15
BLOCKS = {"pfd": 1e-9, "charge_pump": 0.2e-9, "loop_filter": 0.1e-9, "vco": 15e-9,
          "output_buffer": 7e-9, "divider": 4e-9, "bias": 0.2e-9, "ladder_dac": 2.93e-6,
          "window_comparator": 0.1e-9}
STILL = sum(BLOCKS.values())
LADDER = 2.92e-6


def write(path, columns):
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.12e",
               header=" ".join(columns), comments="")


# Still current, then a 0.2 ns triangle of CHARGE at each ref edge, rising
# and falling; drift adds a ramp over the running cycles
def write_run(folder, still=STILL, charge=CHARGE, drift=0.0, start=START, stop=162e-9, logic=0.0):
    time = np.arange(0.0, stop, 10e-12)
    ref = np.zeros_like(time)
    current = np.full_like(time, still)
    for edge in np.arange(start, stop - 1e-9, PERIOD / 2):
        phase = (time - edge) / 0.2e-9
        triangle = np.clip(1 - np.abs(2 * phase - 1), 0, None)
        current += charge / 0.1e-9 * triangle
    for rise in np.arange(start, stop, PERIOD):
        ref += SUPPLY * ((time >= rise) & (time < rise + PERIOD / 2))
    current += drift * np.clip(time - start, 0, None) / (stop - start)
    write(folder / standby.DATA, {"time": time, "i(vsupply)": -(current - logic),
                                  "i(vlogic)": np.full_like(time, -logic), "v(ref)": ref,
                                  "v(vdd)": np.full_like(time, SUPPLY)})
    return folder


def write_parts(folder, blocks=BLOCKS, ladder=LADDER, logic=0.0):
    time = np.arange(0.0, 20e-9 + 1e-12, 100e-12)
    columns = {"time": time}
    columns.update({f"i(v{block})": np.full_like(time, value) for block, value in blocks.items()})
    columns["i(vsupply)"] = np.full_like(time, -sum(blocks.values()))
    columns["i(vlogic)"] = np.full_like(time, -logic)
    columns["ladder_string"] = np.full_like(time, ladder)
    write(folder / standby.PARTS, columns)
    return folder


# pll_control from reset into standby: the gated clock runs for the first
# cycles, the state code reads 1 and then 0, ref stops after its last cycle;
# LOGIC_CHARGE at each ref edge, more while the gate runs, and REFERENCE_CHARGE
# into the ref pin at each rising edge, while its source is high
LOGIC_LEAKAGE = 12e-9
LOGIC_CHARGE = 400e-15
REFERENCE_CHARGE = 15e-15
GATE_CHARGE = 3e-12


def pulses(time, edges, charge, delay=0.05e-9, width=0.2e-9):
    value = np.zeros_like(time)
    for edge in edges:
        phase = (time - edge - delay) / width
        value += charge / (width / 2) * np.clip(1 - np.abs(2 * phase - 1), 0, None)
    return value


def write_logic(folder, gate_cycles=3, charge=LOGIC_CHARGE, drift=0.0, ref_cycles=9, stop=200e-9,
                held=None, state_cycles=2, supply=SUPPLY, sign=1.0):
    time = np.arange(0.0, stop, 10e-12)
    rises = 10e-9 + PERIOD * np.arange(ref_cycles)
    falls = rises + PERIOD / 2
    ref = np.zeros_like(time)
    for rise in rises:
        ref += supply * ((time >= rise) & (time < rise + PERIOD / 2))
    gate = np.zeros_like(time)
    for rise in rises[:gate_cycles]:
        gate += supply * ((time >= rise + 0.3e-9) & (time < rise + 0.3e-9 + PERIOD / 2))
    current = np.full_like(time, LOGIC_LEAKAGE)
    current += pulses(time, np.concatenate([rises, falls]), charge)
    current += pulses(time, rises[:gate_cycles], GATE_CHARGE)
    current += drift * np.clip(time - 60e-9, 0, None) / stop
    state = supply * (time < 10e-9 + PERIOD * state_cycles) * (state_cycles > 0)
    columns = {
        "time": time, "i(vsupply)": -sign * current,
        "i(vref)": -pulses(time, rises, REFERENCE_CHARGE, delay=0.1e-9),
        "v(ref_source)": ref, "v(ref)": ref, "v(vdd)": np.full_like(time, supply),
        "v(xlogic.gated_clock)": gate, "v(enable)": np.zeros_like(time), "v(reset_b)": np.zeros_like(time),
        "v(read_data4)": state, "v(read_data5)": np.zeros_like(time), "v(read_data6)": np.zeros_like(time),
        "v(read_data7)": np.zeros_like(time),
    }
    if held:
        columns[held] = np.full_like(time, supply)
    write(folder / standby.LOGIC, columns)
    return folder


STEPS = {"flow": 36.3, "verilog": 0.5, "wires": 1.3, "convert": 0.3, "models": 0.3}


def write_netlist(folder, banner="* 1188 cells, 903 wire loads of 3585.6 fF in all.", steps=STEPS):
    (folder / standby.NETLIST).write_text(f"* pll_control.spice\n{banner}\n.subckt pll_control a vpwr vgnd\n.ends\n")
    (folder / standby.STEPS).write_text("".join(f"{name}_cpu_s = {value}\n" for name, value in steps.items())
                                        + "step_4_1_cts_cpu_s = 3.51\n")
    return folder


def write_folder(folder, **options):
    write_run(folder, **options)
    write_parts(folder, blocks=dict(BLOCKS, ladder_dac=BLOCKS["ladder_dac"] + options.get("still", STILL) - STILL))
    write_logic(folder)
    write_netlist(folder)
    return folder


def test_known_currents(tmp_path):
    figures = standby.figures(write_folder(tmp_path))
    assert figures["still_ua"] == pytest.approx(2.9576, rel=1e-3)
    # two edges of 20 fC a 20 ns cycle, 2 uA
    assert figures["switching_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["analog_ua"] == pytest.approx(4.9576, rel=1e-3)
    assert figures["ref_mhz"] == pytest.approx(50, rel=1e-6)
    assert figures["ladder_string_ua"] == pytest.approx(2.92)
    assert figures["vco_ua"] == pytest.approx(0.015)
    # logic: two edges of 400 fC a 20 ns cycle, 40 uA, on 12 nA of leakage
    assert figures["logic_still_ua"] == pytest.approx(0.012, rel=1e-3)
    assert figures["logic_ua"] == pytest.approx(40.012, rel=1e-3)
    assert figures["logic_switching_ua"] == pytest.approx(40.0, rel=1e-3)
    # 15 fC a cycle from the ref source at 1.8 V, 0.75 uA from a 1.8 V driver
    assert figures["reference_input_ua"] == pytest.approx(0.75, rel=1e-3)
    assert figures["logic_gate_stop_ns"] == pytest.approx(50.3, abs=0.01)
    assert figures["current_ua"] == pytest.approx(figures["analog_ua"] + figures["logic_ua"], rel=1e-9)
    assert figures["logic_cells"] == 1188
    assert figures["logic_wire_ff"] == pytest.approx(3585.6)
    assert figures["netlist_cpu_s"] == pytest.approx(38.7)
    assert figures["flow_cpu_s"] == pytest.approx(36.3)


def test_logic_charge_doubles_its_current(tmp_path):
    single = standby.logic(write_logic(tmp_path), SUPPLY)["logic_switching_ua"]
    double = standby.logic(write_logic(tmp_path, charge=2 * LOGIC_CHARGE), SUPPLY)["logic_switching_ua"]
    assert double == pytest.approx(2 * single, rel=1e-3)


def test_logic_supply_drawing_current_reads_positive(tmp_path):
    assert standby.logic(write_logic(tmp_path), SUPPLY)["logic_ua"] > 0
    # a supply that takes current in reads negative, and does not pass as a small figure
    assert standby.logic(write_logic(tmp_path, sign=-1.0), SUPPLY)["logic_ua"] < 0


def test_gated_clock_that_never_ran_fails(tmp_path):
    with pytest.raises(MeasureError, match="never ran"):
        standby.logic(write_logic(tmp_path, gate_cycles=0), SUPPLY)


def test_gated_clock_that_never_stops_fails(tmp_path):
    with pytest.raises(MeasureError, match="fewer than"):
        standby.logic(write_logic(tmp_path, gate_cycles=9), SUPPLY)


@pytest.mark.parametrize("held", ["v(enable)", "v(reset_b)", "v(read_data6)"])
def test_output_high_in_standby_fails(tmp_path, held):
    with pytest.raises(MeasureError, match="not low"):
        standby.logic(write_logic(tmp_path, held=held), SUPPLY)


def test_state_that_never_left_standby_fails(tmp_path):
    with pytest.raises(MeasureError, match="state code"):
        standby.logic(write_logic(tmp_path, state_cycles=0), SUPPLY)


def test_unsettled_logic_current_fails(tmp_path):
    with pytest.raises(MeasureError, match="not settled"):
        standby.logic(write_logic(tmp_path, drift=5e-6), SUPPLY)


def test_reference_that_never_stops_fails(tmp_path):
    with pytest.raises(MeasureError, match="never stops"):
        standby.logic(write_logic(tmp_path, ref_cycles=10), SUPPLY)


def test_short_still_window_fails(tmp_path):
    with pytest.raises(MeasureError, match="still at the end"):
        standby.logic(write_logic(tmp_path, stop=190e-9), SUPPLY)


def test_logic_at_another_supply_fails(tmp_path):
    with pytest.raises(MeasureError, match="analog part"):
        standby.logic(write_logic(tmp_path, supply=1.71), SUPPLY)


def test_netlist_without_its_banner_fails(tmp_path):
    write_folder(tmp_path)
    write_netlist(tmp_path, banner="* netlist")
    with pytest.raises(MeasureError, match="banner"):
        standby.figures(tmp_path)


def test_missing_step_time_fails(tmp_path):
    write_folder(tmp_path)
    write_netlist(tmp_path, steps={name: value for name, value in STEPS.items() if name != "wires"})
    with pytest.raises(MeasureError, match="wires_cpu_s"):
        standby.figures(tmp_path)


def test_logic_inputs_count_in_the_macro(tmp_path):
    write_folder(tmp_path)
    write_run(tmp_path, logic=1e-6)
    write_parts(tmp_path, blocks=dict(BLOCKS, ladder_dac=BLOCKS["ladder_dac"] - 1e-6), ladder=LADDER - 1e-6,
                logic=1e-6)
    figures = standby.figures(tmp_path)
    assert figures["still_ua"] == pytest.approx(STILL * 1e6, rel=1e-3)
    assert figures["logic_inputs_ua"] == pytest.approx(1.0)


def test_larger_charge_gives_more_switching(tmp_path):
    small = standby.figures(write_folder(tmp_path))["switching_ua"]
    large = standby.figures(write_folder(tmp_path, charge=2 * CHARGE))["switching_ua"]
    assert large == pytest.approx(2 * small, rel=1e-3)


def test_unsettled_current_fails(tmp_path):
    with pytest.raises(MeasureError, match="not settled"):
        standby.figures(write_folder(tmp_path, drift=1e-6))


def test_ref_starting_at_once_fails(tmp_path):
    with pytest.raises(MeasureError, match="ref starts"):
        standby.figures(write_folder(tmp_path, start=2e-9))


def test_short_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="fewer than"):
        standby.figures(write_folder(tmp_path, stop=140e-9))


def test_split_that_misses_the_macro_fails(tmp_path):
    write_folder(tmp_path)
    write_parts(tmp_path, blocks=dict(BLOCKS, ladder_dac=2 * BLOCKS["ladder_dac"]))
    with pytest.raises(MeasureError, match="block split"):
        standby.figures(tmp_path)


def test_ladder_string_above_its_block_fails(tmp_path):
    write_folder(tmp_path)
    write_parts(tmp_path, ladder=2 * BLOCKS["ladder_dac"])
    with pytest.raises(MeasureError, match="ladder string"):
        standby.figures(tmp_path)


@pytest.mark.parametrize("name", [standby.DATA, standby.PARTS, standby.LOGIC, standby.NETLIST,
                                  standby.STEPS])
def test_missing_file_fails(tmp_path, name):
    (write_folder(tmp_path) / name).unlink()
    with pytest.raises(MeasureError):
        standby.figures(tmp_path)


def test_missing_column_fails(tmp_path):
    path = write_folder(tmp_path) / standby.PARTS
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("i(vbias)", "i(vbiasing)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="no column"):
        standby.figures(tmp_path)


def test_missing_and_garbled_run_fail_on_the_command_line(tmp_path):
    command = [sys.executable, "-m", "measure.standby", str(tmp_path)]
    assert subprocess.run(command, capture_output=True, text=True).returncode != 0
    (tmp_path / standby.DATA).write_text(" time i(vsupply) i(vlogic) v(ref) v(vdd)\n 0 -3e-6 0 0 1.8\n 1e-9 garbled 0 0 1.8\n")
    garbled = subprocess.run(command, capture_output=True, text=True)
    assert garbled.returncode != 0
    assert "measure.standby" in garbled.stderr


#------------------------------------------------------------------------------
# Decks against the macro's netlist
#------------------------------------------------------------------------------
ROOT = pathlib.Path(__file__).parent.parent


def statements(path):
    """SPICE lines with their continuations joined, comments dropped."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return [line.split() for line in joined]


def macro():
    lines = statements(ROOT / "spice" / "didfabricpll.spice")
    ports = next(line for line in lines if line[0].lower() == ".subckt")[2:]
    instances = [line for line in lines if line[0].lower().startswith("x")]
    return ports, instances


def test_parts_deck_wires_the_macro():
    _, instances = macro()
    expected = []
    for line in instances:
        supply = f"vdd_{line[0][1:]}"
        expected.append([{"vss": "0", "vdd": supply}.get(node, node) for node in line])
    deck = [line for line in statements(ROOT / "benches" / "standby_parts.sp")
            if line[0].lower().startswith("x")]
    assert sorted(deck) == sorted(expected)


def test_macro_deck_follows_the_ports():
    ports, _ = macro()
    deck = [line for line in statements(ROOT / "benches" / "standby.sp") if line[0].lower() == "xdut"]
    assert len(deck) == 1
    assert deck[0][-1] == "didfabricpll"
    assert deck[0][1:-1] == [{"vss": "0"}.get(port, port) for port in ports]


def logic_ports():
    """pll_control's ports, bit k of a bus as the bus name followed by k."""
    text = (ROOT / "rtl" / "pll_control.sv").read_text()
    header = text[text.index(") (") + 3:text.index(");", text.index(") ("))]
    ports = []
    for width, name in re.findall(r"(?:input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", header):
        ports += [name] if not width else [f"{name}{bit}" for bit in range(int(width) + 1)]
    return ports


def natural(name):
    return [(1, int(part)) if part.isdigit() else (0, part) for part in re.findall(r"\d+|\D+", name)]


def test_logic_deck_follows_the_converted_ports():
    ports = sorted(logic_ports(), key=natural)
    assert len(ports) == 46
    deck = [line for line in statements(ROOT / "benches" / "standby_logic.sp") if line[0].lower() == "xlogic"]
    assert len(deck) == 1
    assert deck[0][-1] == "pll_control"
    assert deck[0][1:-1] == [{"reference_clock": "ref"}.get(port, port) for port in ports] + ["vdd", "0"]
