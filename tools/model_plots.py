#------------------------------------------------------------------------------
# model_plots.py  tuning and phase noise plots from model runs
#------------------------------------------------------------------------------
"""python3 tools/model_plots.py [--out DIR] RUN [RUN ...]

Each RUN is a run folder of the model bench, holding model_tuning.csv and
model_phase_noise.csv. Writes model_tuning.png (every band of every run) and
model_phase_noise.png (by source, from the run at tt) into DIR.
"""
import argparse
import pathlib
import sys

import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
from matplotlib import pyplot as plt  # after the backend is chosen

LINES = {"tt": "-", "ss_hot": "--", "ff_cold": ":"}
LABELS = {"ring": "ring", "filter_resistor": "filter resistor", "pump": "charge pump",
          "regulator": "regulator", "reference_path": "reference path"}


class PlotError(RuntimeError):
    """A run folder or table that can't be plotted."""


def read_table(path):
    """Comment lines (without '# ') and named float columns of a bench table."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    lines = path.read_text().splitlines()
    comments = [line[2:] for line in lines if line.startswith("# ")]
    rows = [line for line in lines if line and not line.startswith("#")]
    if not comments or len(rows) < 2:
        raise PlotError(f"{path} holds no header or no rows")
    names = rows[0].split(",")
    try:
        values = np.array([[float(value) for value in row.split(",")] for row in rows[1:]])
    except ValueError as error:
        raise PlotError(f"{path}: unparsed row ({error})") from None
    if values.ndim != 2 or values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        raise PlotError(f"{path}: rows do not match the {len(names)} columns")
    return comments, {name: values[:, column] for column, name in enumerate(names)}


def run_of(comments, path, bench="model"):
    """corner and commit from the first comment line, 'bench BENCH, corner C, commit X'."""
    fields = dict(part.strip().split(" ", 1) for part in comments[0].split(",") if " " in part.strip())
    if fields.get("bench") != bench or "corner" not in fields or "commit" not in fields:
        raise PlotError(f"{path} does not name its bench, corner and commit")
    return fields["corner"], fields["commit"]


def save(figure, path):
    """PNG in a 64-colour palette, which keeps a plot under 30 kB."""
    figure.tight_layout()
    canvas = figure.canvas
    canvas.draw()
    image = Image.frombuffer("RGBA", canvas.get_width_height(), canvas.buffer_rgba()).convert("RGB")
    image.quantize(colors=64).save(path, optimize=True)
    plt.close(figure)


def tuning_plot(runs, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, 8))
    commits, corners = set(), []
    for folder in runs:
        path = pathlib.Path(folder) / "model_tuning.csv"
        comments, table = read_table(path)
        corner, commit = run_of(comments, path)
        commits.add(commit)
        corners.append(corner)
        bands = table["band"].astype(int)
        if sorted(set(bands)) != list(range(8)):
            raise PlotError(f"{path} does not hold bands 0 to 7")
        for band in range(8):
            chosen = bands == band
            axes.plot(table["vctrl_v"][chosen], table["frequency_mhz"][chosen], LINES.get(corner, "-."),
                      marker="o", markersize=3, color=colours[band],
                      label=f"band {band}" if folder == runs[0] else None)
        axes.plot([], [], LINES.get(corner, "-."), color="black", label=corner)
    axes.axhspan(500, 900, color="0.9", zorder=0, label="500 to 900 MHz")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("clk_out frequency (MHz)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=6, ncol=2, loc="upper left")
    axes.set_title(f"Tuning curves, extracted vco\n(bench model, corners {', '.join(corners)}, "
                   f"commit {', '.join(sorted(commits))})", fontsize=8)
    save(figure, out / "model_tuning.png")


def phase_noise_plot(runs, out):
    chosen = None
    for folder in runs:
        path = pathlib.Path(folder) / "model_phase_noise.csv"
        comments, table = read_table(path)
        corner, commit = run_of(comments, path)
        if corner == "tt":
            chosen = (comments, table, commit)
    if chosen is None:
        raise PlotError("no run at tt among the run folders")
    comments, table, commit = chosen
    frequency = table["offset_hz"]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    sources = [name for name in table if name not in ("offset_hz", "ring_free_running")]
    if not sources:
        raise PlotError("the phase noise table holds no source")
    total = 10 * np.log10(sum(10 ** (table[name] / 10) for name in sources))
    for name in sources:
        axes.semilogx(frequency, table[name], label=LABELS.get(name, name.replace("_", " ")))
    axes.semilogx(frequency, total, color="black", linewidth=1.6, label="total")
    axes.semilogx(frequency, table["ring_free_running"], color="0.5", linestyle=":", label="ring, free running")
    axes.set_xlabel("offset from 900 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6)
    axes.set_title(f"Phase noise by source, model estimate from device noise\n"
                   f"(bench model, corner tt, commit {commit})", fontsize=8)
    save(figure, out / "model_phase_noise.png")


def main(argv):
    parser = argparse.ArgumentParser(description="tuning and phase noise plots from model bench runs")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("runs", nargs="+")
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out)
    try:
        for folder in arguments.runs:
            if not pathlib.Path(folder).is_dir():
                raise PlotError(f"missing run folder {folder}")
        out.mkdir(parents=True, exist_ok=True)
        tuning_plot(arguments.runs, out)
        phase_noise_plot(arguments.runs, out)
    except PlotError as error:
        print(f"model_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
