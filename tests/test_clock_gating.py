#------------------------------------------------------------------------------
# test_clock_gating.py  flip-flops of a netlist by clock source
#------------------------------------------------------------------------------
import pathlib

import pytest

from measure.clock_gating import NetlistError, counts, main

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NETLIST = CASES / "clock_gating.v"


def test_known_netlist_counts_each_source():
    assert counts(NETLIST) == {"clock_gates": 1, "flops_gated": 4, "flops_always_on": 2, "flops_feedback": 1}


def test_moving_one_flop_moves_one_count(tmp_path):
    text = NETLIST.read_text().replace(".CLK(root));\n // four", ".CLK(gated_leaf));\n // four")
    assert text != NETLIST.read_text()
    (tmp_path / "moved.v").write_text(text)
    assert counts(tmp_path / "moved.v") == {"clock_gates": 1, "flops_gated": 5, "flops_always_on": 1,
                                            "flops_feedback": 1}


@pytest.mark.parametrize("old, new", [
    # clocked through a logic gate
    (".CLK(leaf));", ".CLK(sum));"),
    # an undriven clock net
    (".CLK(leaf));", ".CLK(nowhere));"),
    # a clock from another port
    (".A(feedback),", ".A(enable_in),"),
    # a garbled statement
    ("sky130_fd_sc_hd__xor2_1 _1_", "xor2 _1_"),
    # no module
    ("module pll_control", "modul pll_control"),
])
def test_unknown_source_or_garbled_netlist_fails(tmp_path, old, new):
    text = NETLIST.read_text()
    assert old in text
    (tmp_path / "bad.v").write_text(text.replace(old, new, 1))
    with pytest.raises(NetlistError):
        counts(tmp_path / "bad.v")


def test_netlist_without_flops_fails(tmp_path):
    (tmp_path / "empty.v").write_text("module top (a);\n input a;\n sky130_fd_sc_hd__fill_1 FILLER ();\nendmodule\n")
    with pytest.raises(NetlistError):
        counts(tmp_path / "empty.v")


def test_missing_netlist_fails_and_prints_nothing(capsys):
    assert main(["clock_gating.py", str(CASES / "clock_gating_missing.v")]) == 1
    assert capsys.readouterr().out == ""
