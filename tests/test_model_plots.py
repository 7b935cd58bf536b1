#------------------------------------------------------------------------------
# test_model_plots.py  plots from model bench run folders
#------------------------------------------------------------------------------
import importlib.util
import pathlib

import numpy as np
import pytest

from model.bench import table

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "tools" / "model_plots.py"
spec = importlib.util.spec_from_file_location("model_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def run_folder(root, corner, bands=range(8)):
    folder = root / corner
    folder.mkdir()
    run = f"bench model, corner {corner}, commit abc1234"
    rows = [(band, vctrl, 400 * 1.2 ** band * (vctrl / 1.15) ** 2) for band in bands for vctrl in (1.03, 1.15, 1.28)]
    (folder / "model_tuning.csv").write_text(table([run, "schematic"], ["band", "vctrl_v", "frequency_mhz"], rows))
    offsets = np.logspace(4, np.log10(25e6), 20)
    rows = [(f, -90 - 20 * np.log10(f / 1e4), -100.0, -120.0, -95 - 20 * np.log10(f / 1e4)) for f in offsets]
    (folder / "model_phase_noise.csv").write_text(
        table([run, "model estimate"], ["offset_hz", "ring", "pump", "filter_resistor", "ring_free_running"], rows))
    return folder


def test_plots_of_three_corners(tmp_path):
    runs = [str(run_folder(tmp_path, corner)) for corner in ("tt", "ss_hot", "ff_cold")]
    out = tmp_path / "plots"
    assert plots.main(["--out", str(out)] + runs) == 0
    for name in ("model_tuning.png", "model_phase_noise.png"):
        assert 5e3 < (out / name).stat().st_size < 60e3


def test_run_of_reads_corner_and_commit():
    assert plots.run_of(["bench model, corner ss_hot, commit 1a2b3c4+changes"], "x") == ("ss_hot", "1a2b3c4+changes")
    with pytest.raises(plots.PlotError):
        plots.run_of(["bench loop, corner tt, commit 1a2b3c4"], "x")


def test_missing_folder_or_table_fails(tmp_path):
    assert plots.main(["--out", str(tmp_path / "plots"), str(tmp_path / "absent")]) == 1
    folder = run_folder(tmp_path, "tt")
    (folder / "model_phase_noise.csv").unlink()
    assert plots.main(["--out", str(tmp_path / "plots"), str(folder)]) == 1


def test_no_typical_run_fails(tmp_path):
    assert plots.main(["--out", str(tmp_path / "plots"), str(run_folder(tmp_path, "ss_hot"))]) == 1


def test_missing_band_or_garbled_row_fails(tmp_path):
    assert plots.main(["--out", str(tmp_path / "plots"), str(run_folder(tmp_path, "tt", bands=range(7)))]) == 1
    other = tmp_path / "other"
    other.mkdir()
    folder = run_folder(other, "tt")
    path = folder / "model_tuning.csv"
    path.write_text(path.read_text() + "3,1.2,fast\n")
    assert plots.main(["--out", str(tmp_path / "plots"), str(folder)]) == 1
