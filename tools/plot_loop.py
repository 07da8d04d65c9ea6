"""Generates doc/img/lock.png and doc/img/model_vs_loop.png from the loop bench tables of a run.

Usage: python3 tools/plot_loop.py FOLDER, where FOLDER holds one folder a corner (tt, ss, ff)
as signoff leaves them under build/signoff/NAME/spec/loop.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")


def read(path, *columns):
    with open(path, newline="") as handle:
        rows = [[float(row[name]) for name in columns] for row in csv.DictReader(handle)]
    if len(rows) < 2:
        raise SystemExit(f"{path}: too few rows")
    return list(zip(*rows))


def lock(folder):
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for corner in CORNERS:
        table = folder / corner / "loop_errors.csv"
        if table.exists():
            time, error = read(table, "t_ns", "error_ps")
            axis.plot(time, error, ".-", markersize=2, linewidth=0.8, label=corner)
    axis.axhspan(-10, 10, color="tab:green", alpha=0.15, label="lock tolerance")
    axis.set_xlabel("time from loop release (ns)")
    axis.set_ylabel("tDIV - tREF (ps)")
    axis.set_title("Whole loop at 4 GHz from the preset code, schematic")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "img" / "lock.png")


def agreement(folder):
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for corner in CORNERS:
        table = folder / corner / "model_loop.csv"
        if table.exists():
            k, predicted, measured = read(table, "k", "model_ps", "loop_ps")
            line, = axis.plot(k, measured, ".", markersize=3, label=f"{corner} whole loop")
            axis.plot(k, predicted, "-", linewidth=0.8, color=line.get_color(), label=f"{corner} model")
    axis.set_title("Model against the whole loop from the same start")
    axis.set_xlabel("REF cycle")
    axis.set_ylabel("tDIV - tREF (ps)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "img" / "model_vs_loop.png")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    lock(Path(sys.argv[1]))
    agreement(Path(sys.argv[1]))
