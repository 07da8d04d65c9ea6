"""Generates doc/img/tuning.png, the ring tuning curves, from the osc bench tables."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "tileclk.sim.osc" / "spec" / "osc"
OUTPUT = ROOT / "doc" / "img" / "tuning.png"
COLOURS = {"ss": "tab:blue", "tt": "tab:green", "ff": "tab:red"}


def read_table(path):
    curves = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            curves.setdefault(float(row["vint"]), []).append((int(row["band"]), float(row["f_ghz"])))
    if not curves:
        raise SystemExit(f"{path}: empty table")
    return curves


def main(paths):
    if not paths:
        paths = [RUNS / name / f"osc_{name}.csv" for name in ("ss", "tt", "ff")]
        paths = [path for path in paths if path.exists()]
    if not paths:
        raise SystemExit(f"no osc tables under {RUNS}; run the osc bench first")

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for path in map(Path, paths):
        name = path.stem.replace("osc_", "")
        for vint, points in sorted(read_table(path).items()):
            points.sort()
            style = "-" if vint > 0.3 else "--"
            axes.plot([band for band, _ in points], [f for _, f in points], style, marker=".",
                      color=COLOURS.get(name, "black"), label=f"{name}, VINT {vint:g} V")

    axes.axhspan(2.0, 4.0, color="0.9", zorder=0)
    axes.set_xlabel("band B[3:0]")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_xticks(range(0, 16, 3))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6.5, ncol=2)
    axes.set_title("osc bench, schematic, wire_scale 1", fontsize=9)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT} ({OUTPUT.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv[1:])
