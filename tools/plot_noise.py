"""Generates doc/img/phase_noise.png from the phase-noise table of one model bench run.

Usage: python3 tools/plot_noise.py TABLE RUN, where TABLE is phase_noise_tt.csv as the model bench
leaves it and RUN names the run (command and commit) for the caption.
"""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LABELS = {
    "ring": "ring",
    "v2i": "V2I",
    "pump": "integral pump",
    "thcp_ota": "THCP OTA",
    "thcp_holds": "THCP holds, kT/C",
    "thcp_autozero": "THCP autozero, kT/C",
    "bias": "bias",
    "refbuf": "reference buffer",
    "total": "total",
}


def read(path):
    """Frequencies and each column of L(f), all finite; anything else stops the plot."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < 2 or "frequency_hz" not in rows[0]:
        raise SystemExit(f"{path}: no phase-noise rows")
    names = [name[:-4] for name in rows[0] if name.endswith("_dbc")]
    if "total" not in names:
        raise SystemExit(f"{path}: no total column")
    try:
        frequencies = [float(row["frequency_hz"]) for row in rows]
        columns = {name: [float(row[f"{name}_dbc"]) for row in rows] for name in names}
    except (TypeError, ValueError) as error:
        raise SystemExit(f"{path}: unreadable value ({error})") from None
    if not all(math.isfinite(value) for column in columns.values() for value in column):
        raise SystemExit(f"{path}: NaN or Inf in the table")
    return frequencies, columns


def plot(path, run):
    frequencies, columns = read(path)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, column in columns.items():
        if name == "total":
            axis.semilogx(frequencies, column, color="black", linewidth=1.6, label=LABELS[name])
        else:
            style = "--" if name.startswith("thcp") else "-"
            axis.semilogx(frequencies, column, style, linewidth=0.9, label=LABELS.get(name, name))
    axis.set_xlabel("offset from 4 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("Output phase noise by source at tt, 4 GHz, model", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6, loc="lower left", ncol=2)
    figure.text(0.01, 0.01, f"{run}\nestimate from simulated sensitivities and device noise", fontsize=6)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(ROOT / "doc" / "img" / "phase_noise.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    plot(Path(sys.argv[1]), sys.argv[2])
