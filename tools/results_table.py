"""Prints the results table of the README and datasheet from a signoff run's spec/values.csv.

Usage: python3 tools/results_table.py build/signoff/tileclk/spec/values.csv [build/margins/spec/values.csv]

The second file, from make margins, adds each corner's figure at doubled wire loads and its margin.
Rows that signoff left out of it because a corner gave no value are read from the bench logs beside it.
"""

import csv
import sys
import tomllib
from pathlib import Path

from margins_table import TableError, config, limit, run_figures, short_cell

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")

# which run of a bench makes each figure
RUNS = {
    "model": "model bench, model on blocks measured at the corner",
    "osc": "osc bench, schematic",
    "bias": "bias bench, schematic",
    "vpre": "vpre bench, schematic",
    "logic": "logic bench, RTL around the model",
    "loop.model_error_pct": "loop bench, model against the whole transistor loop",
    "loop.static_error_ps": "loop bench, model against the whole transistor loop",
    "loop": "loop bench, whole transistor loop from the preset codes, schematic",
    "hop": "hop bench, whole tile through the logic's hops and the closing, schematic",
    "mismatch": "mismatch bench, model driven by zero offsets read on the schematic over ten seeds",
    "flow": "flow bench, stock OpenROAD flow on the RTL, routed and extracted",
}


def rows():
    """Every row of the locked limits and the project's configuration, in file order."""
    found = []
    for name in ("tileclk.limits.toml", "tileclk.toml"):
        with open(ROOT / "signoff" / name, "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    if not found:
        raise SystemExit("no rows in the configuration")
    return found


def run_of(figure):
    bench = figure.split(".")[0]
    return RUNS.get(figure, RUNS.get(bench, f"{bench} bench"))


def doubled_cell(row, doubled):
    """Each of the row's corners with its figure at 2x wires and the margin, e.g. "tt −48.1 dBc (13.1)"."""
    parts = []
    for corner in row.get("corners", CORNERS):
        value = doubled.get((row["name"], corner))
        parts.append(f"{corner} {short_cell(row, value) if value is not None else 'no value'}")
    return ", ".join(parts)


def main(path, doubled_path=None):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values[record["row"], record["where"]] = record["value"]
    if not values:
        raise SystemExit(f"{path}: no values")
    doubled = None
    if doubled_path:
        try:
            doubled = {key: text for key, (text, _) in run_figures(doubled_path, *config()).items()}
        except (TableError, OSError) as error:
            raise SystemExit(str(error)) from None

    if doubled is None:
        print("| Row | Limit | tt | ss | ff | Run |")
        print("|---|---|---|---|---|---|")
    else:
        print("| Row | Limit | tt | ss | ff | Margin at 2× wires | Run |")
        print("|---|---|---|---|---|---|---|")
    for row in rows():
        corners = row.get("corners", CORNERS)
        cells = []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
            else:
                cells.append(values.get((row["name"], corner), "not measured"))
        if doubled is not None:
            cells.append(doubled_cell(row, doubled))
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {row['name']}{stretch} | {limit(row)} | {' | '.join(cells)} | {run_of(row['figure'])} |")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
