"""Generates doc/img/lock_tt.png, e[k] of the settling run and of the transistor run, from the loop bench tables."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "signoff" / "tileclk.sim.loop" / "spec" / "loop" / "tt"
OUTPUT = ROOT / "doc" / "img" / "lock_tt.png"


def read(path):
    with open(path, newline="") as handle:
        rows = [(float(row["t_ns"]), float(row["error_ps"])) for row in csv.DictReader(handle)]
    if len(rows) < 2:
        raise SystemExit(f"{path}: too few rows")
    return zip(*rows)


def main(folder):
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    time, error = read(folder / "settle_errors.csv")
    axis.plot(time, error, ".-", markersize=3, linewidth=0.8, label="settling run, behavioural ring and dividers")
    transistor = folder / "transistor_errors.csv"
    if transistor.exists():
        time, error = read(transistor)
        axis.plot(time, error, "s-", markersize=3, linewidth=0.8, label="transistor run, started in lock")
    axis.axhspan(-10, 10, color="tab:green", alpha=0.15, label="lock tolerance")
    axis.set_xlabel("time from loop release (ns)")
    axis.set_ylabel("tDIV - tREF (ps)")
    axis.set_title("Loop at 4 GHz, tt, schematic")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else FOLDER)
