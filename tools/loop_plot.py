#------------------------------------------------------------------------------
# loop_plot.py  lock transient of the loop bench, transistors and model
#------------------------------------------------------------------------------
"""python3 tools/loop_plot.py [--out DIR] RUN

RUN is a run folder of the loop bench, holding loop_model.csv. Writes
loop_lock.png into DIR, titled with the run's bench, corner and commit: the
phase error of each reference cycle and VCTRL at each reference edge,
transistors against the model.
"""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from model_plots import PlotError, plt, read_table, run_of, save  # noqa: E402  (sets the Agg backend)

COLUMNS = ("cycle", "model_time_s", "model_error_s", "model_vctrl_v", "time_s", "error_s", "vctrl_v")
THRESHOLD_PS = 100


def lock_plot(folder, out):
    path = pathlib.Path(folder) / "loop_model.csv"
    comments, table = read_table(path)
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise PlotError(f"{path} lacks {', '.join(missing)}")
    corner, commit = run_of(comments, path, "loop")

    figure, (phase, control) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True,
                                            gridspec_kw={"height_ratios": [3, 2]})
    phase.axhspan(-THRESHOLD_PS, THRESHOLD_PS, color="0.9", zorder=0, label=f"±{THRESHOLD_PS} ps")
    phase.plot(table["time_s"] * 1e6, table["error_s"] * 1e12, "o-", markersize=3, color="tab:blue",
               label="transistors (extracted vco)")
    phase.plot(table["model_time_s"] * 1e6, table["model_error_s"] * 1e12, "s--", markersize=3,
               color="tab:red", label="model")
    phase.set_ylabel("phase error (ps)")
    phase.grid(True, linewidth=0.4)
    phase.legend(fontsize=7)
    control.plot(table["time_s"] * 1e6, table["vctrl_v"] * 1e3, "o-", markersize=3, color="tab:blue",
                 label="transistors (extracted vco)")
    control.plot(table["model_time_s"] * 1e6, table["model_vctrl_v"] * 1e3, "s--", markersize=3,
                 color="tab:red", label="model")
    control.set_xlabel("time from the first reference edge (µs)")
    control.set_ylabel("VCTRL (mV)")
    control.grid(True, linewidth=0.4)
    phase.set_title(f"Lock transient at N = 18, extracted vco against model\n"
                    f"(bench loop, corner {corner}, commit {commit})", fontsize=8)
    name = "loop_lock.png"
    save(figure, out / name)
    return out / name


def main(argv):
    parser = argparse.ArgumentParser(description="lock transient plot from a loop bench run")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("run")
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out)
    try:
        if not pathlib.Path(arguments.run).is_dir():
            raise PlotError(f"missing run folder {arguments.run}")
        out.mkdir(parents=True, exist_ok=True)
        lock_plot(arguments.run, out)
    except PlotError as error:
        print(f"loop_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
