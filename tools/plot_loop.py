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
        table = folder / corner / "settle_errors.csv"
        if table.exists():
            time, error = read(table, "t_ns", "error_ps")
            axis.plot(time, error, ".-", markersize=2, linewidth=0.8, label=corner)
    axis.axhspan(-10, 10, color="tab:green", alpha=0.15, label="lock tolerance")
    axis.set_xlabel("time from loop release (ns)")
    axis.set_ylabel("tDIV - tREF (ps)")
    axis.set_title("Settling run at 4 GHz from the preset code, schematic")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "img" / "lock.png")


def agreement(folder):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    for corner in CORNERS:
        settle = folder / corner / "model_settle.csv"
        if settle.exists():
            k, predicted, measured = read(settle, "k", "model_ps", "settling_ps")
            line, = axes[0].plot(k, measured, ".", markersize=3, label=f"{corner} settling run")
            axes[0].plot(k, predicted, "-", linewidth=0.8, color=line.get_color(), label=f"{corner} model")
        step = folder / corner / "model_step.csv"
        if step.exists():
            k, predicted, measured = read(step, "k", "model_mv", "settling_mv")
            line, = axes[1].plot(k, measured, ".", markersize=3, label=f"{corner} settling run")
            axes[1].plot(k, predicted, "-", linewidth=0.8, color=line.get_color(), label=f"{corner} model")
    axes[0].set_title("phase step")
    axes[0].set_xlabel("REF cycle")
    axes[0].set_ylabel("tDIV - tREF (ps)")
    axes[1].set_title("ring frequency step of +0.5%")
    axes[1].set_xlabel("REF cycle")
    axes[1].set_ylabel("VINT correction (mV)")
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "img" / "model_vs_loop.png")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    lock(Path(sys.argv[1]))
    agreement(Path(sys.argv[1]))
