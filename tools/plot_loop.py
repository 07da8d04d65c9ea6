"""Generates doc/img/lock_tt.png, the phase error of the closed transistor loop, from the loop bench table."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "build" / "signoff" / "tileclk.sim.loop" / "spec" / "loop" / "tt" / "loop_errors.csv"
OUTPUT = ROOT / "doc" / "img" / "lock_tt.png"


def main(path):
    with open(path, newline="") as handle:
        rows = [(float(row["t_ns"]), float(row["error_ps"])) for row in csv.DictReader(handle)]
    if len(rows) < 2:
        raise SystemExit(f"{path}: too few rows")
    time, error = zip(*rows)

    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(time, error, ".-", markersize=3, linewidth=0.8)
    axis.axhspan(-10, 10, color="tab:green", alpha=0.15, label="lock tolerance")
    axis.set_xlabel("time from loop release (ns)")
    axis.set_ylabel("tDIV - tREF (ps)")
    axis.set_title("Closed transistor loop at 4 GHz, tt, schematic")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else TABLE)
