#------------------------------------------------------------------------------
# test_verilog_spice.py  gate-level Verilog to SPICE subcircuit
#------------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("verilog_spice", ROOT / "tools" / "verilog_spice.py")
converter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converter)

NETLIST = CASES / "gate_netlist.v"
CELLS = CASES / "gate_cells.spice"
DIRECTIONS = CASES / "gate_cells_blackbox.v"
WIRES = CASES / "gate_wires.spef"


def convert(text=None, wires=None):
    module = converter.parse_module(text if text is not None else NETLIST.read_text(), "case")
    return converter.convert(module, converter.read_subcircuits(CELLS),
                             converter.read_directions(DIRECTIONS), wires)


def instances(spice):
    return {line.split()[0]: line.split()[1:] for line in spice.splitlines() if line.startswith("x")}


def test_ports_sorted_with_bus_bits_and_rails():
    spice, ports, _ = convert()
    assert ports == ["clock", "data0", "data1", "odd_name", "result0", "result1"]
    lines = spice.splitlines()
    assert lines[0] == ".subckt top"
    header = []
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        header += line[1:].split()
    assert header == ports + ["vpwr", "vgnd"]


def test_pins_in_the_library_order_with_power_pins():
    cells = instances(convert()[0])
    assert cells["x_1_"] == ["data0", "vgnd", "vgnd", "vpwr", "vpwr", "net1", "sky130_fd_sc_hd__inv_1"]
    # escaped name, and the flop's output joined to a port by an assign
    assert cells["xstate_0___DFF_PN0_"] == ["clock", "net1", "tie", "vgnd", "vgnd", "vpwr", "vpwr",
                                            "odd_name", "sky130_fd_sc_hd__dfrtp_1"]
    assert cells["xTAP_0"] == ["vgnd", "vpwr", "sky130_fd_sc_hd__tapvpwrvgnd_1"]


def test_constants_go_to_the_rails():
    cells = instances(convert()[0])
    assert cells["xconstant_inverter"][:1] == ["vgnd"]
    assert cells["xconstant_inverter"][5] == "result0"


def test_open_outputs_get_nodes_of_their_own():
    cells = instances(convert()[0])
    # tie cell: HI used, LO omitted; adder: SUM written empty
    assert cells["xtie_cell"][4] == "tie"
    assert cells["xtie_cell"][5] == "open_tie_cell_LO"
    assert cells["xadder"][6:8] == ["result1", "open_adder_SUM"]


def test_wire_loads_in_farads_on_their_nodes():
    spice, _, summary = convert(wires=converter.read_wires(WIRES))
    loads = {line.split()[1]: float(line.split()[3]) for line in spice.splitlines() if line.startswith("cwire")}
    assert loads == pytest.approx({"clock": 4e-15, "odd_name": 2.5e-15, "data1": 1e-15, "result1": 2e-15})
    assert summary["wire_ff"] == pytest.approx(9.5)
    assert all(line.split()[2] == "vgnd" for line in spice.splitlines() if line.startswith("cwire"))


def test_femtofarad_unit_is_read(tmp_path):
    path = tmp_path / "wires.spef"
    path.write_text(WIRES.read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert converter.read_wires(path)["clock"] == pytest.approx(0.004e-15)


def test_main_writes_the_subcircuit(tmp_path):
    out = tmp_path / "top.spice"
    status = converter.main(["verilog_spice.py", str(NETLIST), str(CELLS), str(DIRECTIONS), str(out),
                             "--wires", str(WIRES)])
    assert status == 0
    text = out.read_text()
    assert "* 6 cells, 4 wire loads of 9.5 fF in all." in text
    assert text.rstrip().endswith(".ends")


@pytest.mark.parametrize("change, message", [
    (("endmodule", ""), "endmodule"),
    (("sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__conb_9"), "no subcircuit"),
    ((".HI(tie)", ".HIGH(tie)"), "no pin HIGH"),
    ((".D(net1)", ".D(net9)"), "undeclared net"),
    ((".A(data[0])", ".A(data[2])"), "undeclared bit"),
    ((".A(data[0])", ".A(data)"), "bus data"),
    ((".B(data[1]),", ""), "input B"),
    ((".A(data[0]),", ".A(data[0] ,"), "expected"),
    ((" assign result[0] = bus[0];", " assign result[0] = {bus[0]};"), "concatenations"),
    ((" input clock;", ""), "differ"),
])
def test_garbled_netlist_fails(change, message):
    text = NETLIST.read_text()
    assert change[0] in text
    with pytest.raises(converter.NetlistError, match=message):
        convert(text.replace(*change, 1))


def test_power_pin_in_the_netlist_fails():
    text = NETLIST.read_text().replace(".HI(tie)", ".HI(tie), .VPWR(tie)")
    with pytest.raises(converter.NetlistError, match="power pin"):
        convert(text)


def test_two_modules_fail():
    text = NETLIST.read_text()
    with pytest.raises(converter.NetlistError, match="2 modules"):
        convert(text + text.replace("module top", "module other"))


def test_wire_of_an_unknown_net_fails(tmp_path):
    path = tmp_path / "wires.spef"
    path.write_text(WIRES.read_text().replace("*D_NET bus[1]", "*D_NET bus[7]"))
    with pytest.raises(converter.NetlistError, match="bus\\[7\\]"):
        convert(wires=converter.read_wires(path))


@pytest.mark.parametrize("change, message", [
    (("*C_UNIT 1 PF", ""), "C_UNIT"),
    (("*D_NET clock 0.004", "*D_NET clock"), "unread line"),
    (("*D_NET clock 0.004", "*D_NET clock 4p"), "unread capacitance"),
])
def test_garbled_wires_fail(tmp_path, change, message):
    path = tmp_path / "wires.spef"
    path.write_text(WIRES.read_text().replace(*change))
    with pytest.raises(converter.NetlistError, match=message):
        converter.read_wires(path)


@pytest.mark.parametrize("which", [0, 1, 2, 5])
def test_missing_input_fails(tmp_path, which, capsys):
    paths = [str(NETLIST), str(CELLS), str(DIRECTIONS), str(tmp_path / "top.spice"), "--wires", str(WIRES)]
    paths[which] = str(tmp_path / "missing")
    assert converter.main(["verilog_spice.py", *paths]) == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "top.spice").exists()
