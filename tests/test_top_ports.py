#------------------------------------------------------------------------------
# test_top_ports.py  macro ports against pll_control's ports
#------------------------------------------------------------------------------
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "pll_control.sv"
MACRO = ROOT / "spice" / "didfabricpll.spice"
# logic ports that stay in the digital domain
DIGITAL = {"reference_clock", "reset_n", "standby", "address", "write_data",
           "write_enable", "read_data"}


# pll_control ports as {name: (direction, width)}
def logic_ports(text):
    ports = {}
    for direction, msb, name in re.findall(
            r"^\s*(input|output)\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+)", text, re.M):
        ports[name] = (direction, int(msb) + 1 if msb else 1)
    if not ports:
        raise ValueError("no ports found in pll_control")
    return ports


# didfabricpll subcircuit ports, continuation lines joined
def macro_ports(text):
    match = re.search(r"^\.subckt\s+didfabricpll\s+(.*?)^(?!\+)", text, re.M | re.S | re.I)
    if not match:
        raise ValueError("no .subckt didfabricpll found")
    return match.group(1).replace("\n+", " ").split()


# Bit-blasted analog-side names of the logic's ports
def expected_names(ports):
    names = set()
    for name, (_, width) in ports.items():
        if name in DIGITAL:
            continue
        names.update([name] if width == 1 else [f"{name}{bit}" for bit in range(width)])
    return names


def test_every_logic_port_reaches_the_macro():
    expected = expected_names(logic_ports(LOGIC.read_text()))
    assert expected <= set(macro_ports(MACRO.read_text()))
    assert {"ratio4", "in_window", "feedback", "locked"} <= expected


def test_a_renamed_bit_is_found(tmp_path):
    text = MACRO.read_text().replace("ratio3 ratio4 band0", "ratio3 ratio_4 band0")
    assert text != MACRO.read_text()
    assert not expected_names(logic_ports(LOGIC.read_text())) <= set(macro_ports(text))


def test_bus_width_counts_bits():
    ports = logic_ports("    output logic [2:0] band,\n    input  logic       strobe,\n")
    assert expected_names(ports) == {"band0", "band1", "band2", "strobe"}


def test_missing_or_garbled_files_fail():
    with pytest.raises(ValueError):
        logic_ports("module pll_control; endmodule")
    with pytest.raises(ValueError):
        macro_ports("* no subcircuit here\n")
