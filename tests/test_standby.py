#------------------------------------------------------------------------------
# test_standby.py  standby current by part, still and with ref running
#------------------------------------------------------------------------------
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import standby
from measure.waves import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
LIBRARY = CASES / "standby_cells.lib"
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
def write_run(folder, still=STILL, charge=CHARGE, drift=0.0, start=START, stop=282e-9, logic=0.0):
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


def write_folder(folder, **options):
    write_run(folder, **options)
    write_parts(folder, blocks=dict(BLOCKS, ladder_dac=BLOCKS["ladder_dac"] + options.get("still", STILL) - STILL))
    shutil.copy(CASES / "standby_cells.json", folder / standby.CELLS)
    return folder


def test_known_currents(tmp_path):
    figures = standby.figures(write_folder(tmp_path), LIBRARY)
    assert figures["still_ua"] == pytest.approx(2.9576, rel=1e-3)
    # two edges of 20 fC a 20 ns cycle, 2 uA
    assert figures["switching_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["analog_ua"] == pytest.approx(4.9576, rel=1e-3)
    assert figures["ref_mhz"] == pytest.approx(50, rel=1e-6)
    assert figures["ladder_string_ua"] == pytest.approx(2.92)
    assert figures["vco_ua"] == pytest.approx(0.015)
    # logic from the test library: 9 nA leakage, 4.609 uA clock at 50 MHz
    assert figures["logic_leakage_ua"] == pytest.approx(0.009)
    assert figures["logic_clock_ua"] == pytest.approx(4.609, rel=1e-3)
    assert figures["current_ua"] == pytest.approx(figures["analog_ua"] + 0.009 + 4.609, rel=1e-3)
    assert figures["logic_flops"] == 4


def test_logic_inputs_count_in_the_macro(tmp_path):
    write_folder(tmp_path)
    write_run(tmp_path, logic=1e-6)
    write_parts(tmp_path, blocks=dict(BLOCKS, ladder_dac=BLOCKS["ladder_dac"] - 1e-6), ladder=LADDER - 1e-6,
                logic=1e-6)
    figures = standby.figures(tmp_path, LIBRARY)
    assert figures["still_ua"] == pytest.approx(STILL * 1e6, rel=1e-3)
    assert figures["logic_inputs_ua"] == pytest.approx(1.0)


def test_larger_charge_gives_more_switching(tmp_path):
    small = standby.figures(write_folder(tmp_path), LIBRARY)["switching_ua"]
    large = standby.figures(write_folder(tmp_path, charge=2 * CHARGE), LIBRARY)["switching_ua"]
    assert large == pytest.approx(2 * small, rel=1e-3)


def test_unsettled_current_fails(tmp_path):
    with pytest.raises(MeasureError, match="not settled"):
        standby.figures(write_folder(tmp_path, drift=1e-6), LIBRARY)


def test_ref_starting_at_once_fails(tmp_path):
    with pytest.raises(MeasureError, match="ref starts"):
        standby.figures(write_folder(tmp_path, start=2e-9), LIBRARY)


def test_short_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="fewer than"):
        standby.figures(write_folder(tmp_path, stop=150e-9), LIBRARY)


def test_split_that_misses_the_macro_fails(tmp_path):
    write_folder(tmp_path)
    write_parts(tmp_path, blocks=dict(BLOCKS, ladder_dac=2 * BLOCKS["ladder_dac"]))
    with pytest.raises(MeasureError, match="block split"):
        standby.figures(tmp_path, LIBRARY)


def test_ladder_string_above_its_block_fails(tmp_path):
    write_folder(tmp_path)
    write_parts(tmp_path, ladder=2 * BLOCKS["ladder_dac"])
    with pytest.raises(MeasureError, match="ladder string"):
        standby.figures(tmp_path, LIBRARY)


def test_liberty_at_another_supply_fails(tmp_path):
    write_folder(tmp_path)
    path = tmp_path / standby.DATA
    path.write_text(path.read_text().replace("1.800000000000e+00", "1.710000000000e+00"))
    with pytest.raises(MeasureError):
        standby.figures(tmp_path, LIBRARY)


@pytest.mark.parametrize("name", [standby.DATA, standby.PARTS, standby.CELLS])
def test_missing_file_fails(tmp_path, name):
    (write_folder(tmp_path) / name).unlink()
    with pytest.raises(MeasureError):
        standby.figures(tmp_path, LIBRARY)


def test_missing_column_fails(tmp_path):
    path = write_folder(tmp_path) / standby.PARTS
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("i(vbias)", "i(vbiasing)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="no column"):
        standby.figures(tmp_path, LIBRARY)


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
