#------------------------------------------------------------------------------
# test_shared_models.py  kit logic devices on shared model cards
#------------------------------------------------------------------------------
import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODELS = ROOT / "tests" / "cases" / "shared_models_fet.spice"
spec = importlib.util.spec_from_file_location("shared_models", ROOT / "tools" / "shared_models.py")
shared = importlib.util.module_from_spec(spec)
spec.loader.exec_module(shared)


def run(tmp_path, models_text=None, header_text=None, devices=()):
    models = tmp_path / "kit" / "models_fet.spice"
    models.parent.mkdir(exist_ok=True)
    models.write_text(models_text if models_text is not None else MODELS.read_text())
    header = tmp_path / "header.spice"
    header.write_text(header_text if header_text is not None else
                      f"* tt\n.include /kit/parameters_fet_tt.spice\n.include {models}\n.temp 27\n")
    out = tmp_path / "run" / "logic_header.spice"
    out.parent.mkdir(exist_ok=True)
    return shared.main(["shared_models.py", str(header), str(out), *devices]), out


def subcircuit(text, name):
    return re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S).group()


def test_cards_leave_the_subcircuit(tmp_path):
    status, out = run(tmp_path)
    assert status == 0
    text = (out.parent / shared.SHARED).read_text()
    body = subcircuit(text, "sky130_fd_pr__nfet_01v8")
    assert ".model" not in body
    device = [line for line in body.splitlines() if line.startswith("M")][0]
    assert " sky130_fd_pr__nfet_01v8__shared " in device
    assert "nrd = {nrd*swx_nrds}" in device and "nrs = {nrs*swx_nrds}" in device
    assert "delvto = {0.01*(0.15/l)}" in device
    cards = [line for line in text.splitlines() if line.startswith(".model sky130_fd_pr__nfet_01v8__shared")]
    assert [card.split()[1] for card in cards] == ["sky130_fd_pr__nfet_01v8__shared.1",
                                                   "sky130_fd_pr__nfet_01v8__shared.2"]
    assert all("rsh = 1 " in card and "swx" not in card for card in cards)
    assert "vth0 = 0.45" in cards[1] and "wint = {1E-8+sw_activecd}" in cards[0]
    assert "rsh = 1 vth0 = -0.6" in text


def test_other_devices_unchanged(tmp_path):
    status, out = run(tmp_path)
    text = (out.parent / shared.SHARED).read_text()
    assert subcircuit(text, "sky130_fd_pr__nfet_01v8_lvt") == subcircuit(MODELS.read_text(),
                                                                          "sky130_fd_pr__nfet_01v8_lvt")


def test_header_points_to_the_copy(tmp_path):
    status, out = run(tmp_path)
    lines = out.read_text().splitlines()
    assert lines[1] == ".include /kit/parameters_fet_tt.spice"
    assert lines[2] == f".include {out.parent / shared.SHARED}"
    assert lines[3] == ".temp 27"


def test_card_reading_another_instance_parameter_fails(tmp_path, capsys):
    text = MODELS.read_text().replace("vth0 = 0.45", "vth0 = {0.45+0.001/l}")
    status, _ = run(tmp_path, models_text=text)
    assert status == 1
    assert "vth0" in capsys.readouterr().err


def test_device_that_cannot_be_shared_fails(tmp_path, capsys):
    status, _ = run(tmp_path, devices=["sky130_fd_pr__nfet_01v8_lvt"])
    assert status == 1
    assert "rsh" in capsys.readouterr().err


def test_missing_nrd_on_the_device_fails(tmp_path, capsys):
    status, _ = run(tmp_path, models_text=MODELS.read_text().replace("nrd = {nrd} ", "", 1))
    assert status == 1
    assert "nrd" in capsys.readouterr().err


@pytest.mark.parametrize("header", ["* tt\n.temp 27\n", ".include /nowhere/models_fet.spice\n"])
def test_header_without_the_models_fails(tmp_path, header, capsys):
    status, out = run(tmp_path, header_text=header)
    assert status == 1
    assert not out.exists()


def test_missing_device_fails(tmp_path, capsys):
    status, _ = run(tmp_path, devices=["sky130_fd_pr__pfet_01v8"])
    assert status == 1
    assert "0 subcircuits" in capsys.readouterr().err


def test_missing_header_fails(tmp_path):
    assert shared.main(["shared_models.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
