#------------------------------------------------------------------------------
# test_loop_plot.py  lock transient plot from a loop bench run folder
#------------------------------------------------------------------------------
import importlib.util
import pathlib

import numpy as np

from model.bench import table

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "tools" / "loop_plot.py"
spec = importlib.util.spec_from_file_location("loop_plot", SCRIPT)
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)

NAMES = ["cycle", "model_time_s", "model_error_s", "model_vctrl_v", "time_s", "error_s", "vctrl_v"]


def run_folder(root, corner="tt", bench="loop", names=NAMES):
    folder = root / corner
    folder.mkdir()
    time = np.arange(60) * 20e-9
    error = 1e-9 * np.exp(-time / 0.15e-6) * np.cos(2 * np.pi * 1.5e6 * time)
    vctrl = 1.15 + 5e-3 * np.exp(-time / 0.3e-6)
    rows = np.column_stack([np.arange(60), time, 1.05 * error, vctrl, time, error, vctrl + 1e-4])
    (folder / "loop_model.csv").write_text(
        table([f"bench {bench}, corner {corner}, commit abc1234", "band 5, N = 18"], names, rows[:, :len(names)]))
    return folder


def test_plot_of_a_run(tmp_path):
    out = tmp_path / "plots"
    assert plot.main(["--out", str(out), str(run_folder(tmp_path))]) == 0
    assert 5e3 < (out / "loop_lock.png").stat().st_size < 60e3


def test_missing_run_or_table_fails(tmp_path):
    assert plot.main(["--out", str(tmp_path / "plots"), str(tmp_path / "absent")]) == 1
    folder = run_folder(tmp_path)
    (folder / "loop_model.csv").unlink()
    assert plot.main(["--out", str(tmp_path / "plots"), str(folder)]) == 1


def test_a_model_bench_table_or_a_missing_column_fails(tmp_path):
    assert plot.main(["--out", str(tmp_path / "plots"), str(run_folder(tmp_path, bench="model"))]) == 1
    other = tmp_path / "other"
    other.mkdir()
    assert plot.main(["--out", str(tmp_path / "plots"), str(run_folder(other, names=NAMES[:6]))]) == 1


def test_garbled_row_fails(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "loop_model.csv"
    path.write_text(path.read_text() + "60,1.2e-06,bad,1.15,1.2e-06,0,1.15\n")
    assert plot.main(["--out", str(tmp_path / "plots"), str(folder)]) == 1
