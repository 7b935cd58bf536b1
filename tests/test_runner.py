#------------------------------------------------------------------------------
# test_runner.py  bench runner failure handling
#------------------------------------------------------------------------------
import os
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def project(tmp_path, deck):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "measure").mkdir()
    shutil.copy(ROOT / "benches" / "run.tcl", root / "benches")
    (root / "spice" / "didfabricpll.spice").write_text("* top\n")
    (root / "build" / "xschem").mkdir(parents=True)
    (root / "build" / "xschem" / "vco_schematic.spice").write_text("* twin\n")
    shutil.copy(CASES / f"runner_{deck}.sp", root / "benches" / "case.sp")
    (root / "measure" / "__init__.py").write_text("")
    (root / "measure" / "case.py").write_text("print('figure = 1')\n")
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text("* header\n")
    (run / "cells.spice").write_text("* cells\n")
    env = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(run / "header.spice"),
               SIGNOFF_NETLIST=str(run / "cells.spice"))
    return root, env


def runner(root, env, *args):
    return subprocess.run(["tclsh", "benches/run.tcl", *args], cwd=root, env=env,
                          capture_output=True, text=True)


def test_clean_deck_prints_figures_and_cpu(tmp_path):
    root, env = project(tmp_path, "clean")
    result = runner(root, env, "case")
    assert result.returncode == 0, result.stderr
    assert "figure = 1" in result.stdout
    assert "cpu_s = " in result.stdout


def test_ngspice_error_fails(tmp_path):
    root, env = project(tmp_path, "error")
    result = runner(root, env, "case")
    assert result.returncode != 0
    assert "figure = 1" not in result.stdout


def test_missing_deck_fails(tmp_path):
    root, env = project(tmp_path, "clean")
    result = runner(root, env, "case", "absent")
    assert result.returncode != 0


def test_missing_header_fails(tmp_path):
    root, env = project(tmp_path, "clean")
    env.pop("SIGNOFF_HEADER")
    result = runner(root, env, "case")
    assert result.returncode != 0


def test_missing_vector_fails(tmp_path):
    root, env = project(tmp_path, "missing_vector")
    result = runner(root, env, "case")
    assert result.returncode != 0


def test_probes_follow_a_drawn_vco(tmp_path):
    root, env = project(tmp_path, "clean")
    deck = root / "benches" / "case.sp"
    deck.write_text(deck.read_text() + "* probe v(xvco.xring.ring_a)\n")
    cells = pathlib.Path(env["SIGNOFF_NETLIST"])
    cells.write_text(".subckt vco a b\nX0 a b a b sky130_fd_pr__nfet_01v8\n.ends vco\n")
    assert runner(root, env, "case").returncode == 0
    assert "v(xvco.xring_ring_a)" in (tmp_path / "run" / "case.sp").read_text()
    cells.write_text(".subckt vco a b\nxring a b ring\n.ends\n.subckt ring a b\n.ends\n")
    assert runner(root, env, "case").returncode == 0
    assert "v(xvco.xring.ring_a)" in (tmp_path / "run" / "case.sp").read_text()
