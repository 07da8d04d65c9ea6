"""Prints the results tables of the README and datasheet from a signoff run's spec/values.csv.

Usage: python3 tools/results_table.py [--compact] VALUES [--doubled MARGINS_MD] [--doubled-run FOLDER]
       [--doubled-flow FLOW_MD]

VALUES is spec/values.csv of a run at nominal wire loads. MARGINS_MD is doc/margins.md, the table
that make margins writes, FOLDER a later run at wire_scale = 2 (its spec/values.csv and run.txt)
for rows that doc/margins.md does not hold, and FLOW_MD doc/flow.md, whose section on doubled
wire loads make flow-2x writes. --compact prints the README's table, one
line a row with its worst place in each corner.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

from margins_table import (TableError, config, finite_number, limit, margin, margin_text, run_figures,
                           run_record, signed)

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
CORNER_TEMPS = {"tt": 25.0, "ss": 100.0, "ff": 0.0}

# which run of a bench makes each figure, and its source
RUNS = {
    "model": ("model bench", "model"),
    "osc": ("osc bench", "schematic"),
    "bias": ("bias bench", "schematic"),
    "vpre": ("vpre bench", "schematic"),
    "logic": ("logic bench, RTL around the model", "RTL and model"),
    "loop.model_error_pct": ("loop bench", "model against schematic"),
    "loop.static_error_ps": ("loop bench", "model against schematic"),
    "loop.fit_bw_mhz": ("loop bench, sampled loop with the gains fitted to the whole transistor loop", "fit to schematic"),
    "loop.fit_pm_deg": ("loop bench, sampled loop with the gains fitted to the whole transistor loop", "fit to schematic"),
    "loop": ("loop bench, whole transistor loop", "schematic"),
    "loop_n14": ("loop_n14 bench, sampled loop with the gains fitted to the whole transistor loop at 3.5 GHz",
                 "fit to schematic"),
    "hop": ("hop bench, whole tile through the hops", "schematic"),
    "mismatch": ("mismatch bench, ten seeds", "model on schematic offsets"),
    "flow": ("flow bench, stock OpenROAD flow on the RTL, routed and extracted", "routed logic"),
}
WIRES = {
    "flow": "the router's own parasitics",
    "logic": "0.15 fF a net in the blocks",
}
NOMINAL_WIRES = "0.15 fF a net"
# benches that run at no corner of the tile
PLACES = {
    "flow": "the flow's slow and fast libraries",
    "logic": "none, RTL",
}
# what a place's figure does not show, after its run in the long table
NOTES = {
    ("range_high", "ss, 0 °C"): "At ss and 0 °C the 4 GHz point fails calibration (`cal_fail`), because band 0 "
                                "runs 3.6371 GHz at code 55 (`crossing_ss_cold_osc`).",
}
MARGINS_ROW = re.compile(r"^\| (\w+)(?: \(stretch\))? \| (tt|ss|ff) \| [^|]* \| ([^|]*) \| ([^|]*) \| [^|]* \|$")
MARGINS_COMMIT = re.compile(r"from the run of commit (\w+)")
FLOW_ROW = re.compile(r"^\| (\w+) \| [^|]* \| [^|]* \| ([^|]*) \| [^|]* \|$")
FLOW_COMMIT = re.compile(r"`make flow-2x` \(`tools/flow_2x.py`\) on commit (\w+)")


def rows():
    """Every row of the locked limits and the project's configuration, in file order."""
    found = []
    for name in ("tileclk.limits.toml", "tileclk.toml"):
        with open(ROOT / "signoff" / name, "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    if not found:
        raise TableError("no rows in the configuration")
    return found


def run_of(figure):
    bench = figure.split(".")[0]
    return RUNS.get(figure, RUNS.get(bench, (f"{bench} bench", "schematic")))


def places(row):
    """The places a row is judged at, as values.csv names them: "tt", or "tt temp=0.0" for a row with temperatures."""
    temps = row.get("at", {}).get("temp")
    if set(row.get("at", {})) - {"temp"}:
        raise TableError(f"row {row['name']}: only temperatures are read from 'at'")
    found = []
    for corner in row.get("corners", CORNERS):
        if temps is None:
            found.append(corner)
        else:
            found += [f"{corner} temp={float(temp):.1f}" for temp in temps]
    return found


def place_key(where, origin):
    """A values.csv place as places() names it: signoff run writes "tt temp=0", signoff sim "tt temp=0.0"."""
    corner, _, temp = where.partition(" temp=")
    if not temp:
        return where
    return f"{corner} temp={finite_number(temp, f'{origin}: temperature'):.1f}"


def place_text(place):
    corner, _, temp = place.partition(" temp=")
    return f"{corner}, {float(temp):g} °C" if temp else corner


def read_values(path):
    """Figures by (row, place) as printed, from values.csv at nominal wire loads."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        for line, record in enumerate(reader, start=2):
            if None in record.values() or None in record:
                raise TableError(f"{path}:{line}: the record does not match the header")
            if "wire_scale" in record["where"]:
                raise TableError(f"{path}:{line}: a place with wire_scale in the nominal run")
            text = record["value"].strip()
            if text:
                finite_number(text, f"{path}:{line}: value")
                values[record["row"], place_key(record["where"], f"{path}:{line}")] = text
    if not values:
        raise TableError(f"{path}: no values")
    return values


def read_margins(path):
    """Figures at 2x by (row, corner) as (figure, margin) texts from doc/margins.md, and its run's commit."""
    text = Path(path).read_text()
    commit = MARGINS_COMMIT.search(text)
    if not commit:
        raise TableError(f"{path}: no commit named")
    body = text.split("\n## Rows\n", 1)
    if len(body) != 2:
        raise TableError(f"{path}: no Rows section")
    found = {}
    for line in body[1].split("\n## ", 1)[0].splitlines():
        if not line.startswith("| ") or line.startswith(("| Row ", "|---")):
            continue
        match = MARGINS_ROW.match(line)
        if not match:
            raise TableError(f"{path}: unreadable row line {line!r}")
        name, corner, figure, room = match.groups()
        found[name, corner] = (figure.strip(), room.strip())
    if not found:
        raise TableError(f"{path}: no rows")
    return found, commit[1]


def read_flow(path):
    """Slacks at 2x by row from the section of doc/flow.md that make flow-2x writes, and its commit."""
    text = Path(path).read_text()
    body = text.split("\n## Doubled wire loads\n", 1)
    if len(body) != 2:
        raise TableError(f"{path}: no section on doubled wire loads")
    section = body[1].split("\n## ", 1)[0]
    commit = FLOW_COMMIT.search(" ".join(section.split()))
    if not commit:
        raise TableError(f"{path}: the section names no make flow-2x run")
    found = {}
    for line in section.splitlines():
        if not line.startswith("| ") or line.startswith(("| Row ", "|---")):
            continue
        match = FLOW_ROW.match(line)
        if not match:
            raise TableError(f"{path}: unreadable row line {line!r}")
        figure = match[2].strip()
        finite_number(figure.removesuffix(" ns").replace("−", "-"), f"{path}: {match[1]}")
        found[match[1]] = figure
    if not found:
        raise TableError(f"{path}: no rows at doubled wire loads")
    return found, commit[1]


def doubled_cells(rows_, margins_path, extra_folder, flow_path=None):
    """Text at 2x wires by (row, place), each naming its run."""
    cells = {}
    if margins_path:
        figures, commit = read_margins(margins_path)
        for row in rows_:
            for place in places(row):
                corner, _, temp = place.partition(" temp=")
                if temp and float(temp) != CORNER_TEMPS[corner]:
                    cells[row["name"], place] = "not run at this temperature"
                    continue
                found = figures.get((row["name"], corner))
                if found is None:
                    continue
                figure, room = found
                shown = figure if room == "none" else f"{figure} ({room})"
                cells[row["name"], place] = f"{shown}, make margins on {commit}"
    if extra_folder:
        values_path = Path(extra_folder) / "spec" / "values.csv"
        commit = run_record(extra_folder)["commit"]
        all_rows, benches = config()
        for (name, corner), (figure, _) in run_figures(values_path, all_rows, benches).items():
            row = next(r for r in rows_ if r["name"] == name)
            unit = f" {row['unit']}" if row.get("unit") else ""
            for place in places(row):
                if place.split()[0] == corner:
                    cells[name, place] = f"{signed(figure)}{unit} ({margin_text(row, figure)}), {commit}"
    if flow_path:
        figures, commit = read_flow(flow_path)
        for row in rows_:
            if row["figure"].split(".")[0] != "flow":
                continue
            for place in places(row):
                if row["name"] == "route_clean":
                    cells[row["name"], place] = "the layout is unchanged by wire loads"
                elif row["name"] in figures:
                    figure = figures[row["name"]]
                    number = figure.removesuffix(" ns").replace("−", "-")
                    cells[row["name"], place] = f"{figure} ({margin_text(row, number)}), make flow-2x on {commit}"
    return cells


def long_table(rows_, values, doubled):
    lines = ["| Row | Limit | Corner | Source | Wire loads | Figure | Margin | At 2× wires, figure (margin) and run | Run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows_:
        run, source = run_of(row["figure"])
        wires = WIRES.get(row["figure"].split(".")[0], NOMINAL_WIRES)
        stretch = " (stretch)" if row.get("stretch") else ""
        unit = f" {row['unit']}" if row.get("unit") else ""
        for place in places(row):
            value = values.get((row["name"], place))
            figure = f"{signed(value)}{unit}" if value is not None else "not measured"
            where = PLACES.get(row["figure"].split(".")[0], place_text(place))
            room = margin_text(row, value) if value is not None else ""
            at_2x = doubled.get((row["name"], place), "no value" if doubled else "")
            note = NOTES.get((row["name"], where))
            lines.append(f"| {row['name']}{stretch} | {limit(row)} | {where} | {source} | {wires} | "
                         f"{figure} | {room} | {at_2x} | {f'{run}. {note}' if note else run} |")
    return lines


def compact_table(rows_, values):
    """One line a row: each corner's figure, the worst of its temperatures where it has several."""
    lines = ["| Row | Limit | tt | ss | ff | Source |", "|---|---|---|---|---|---|"]
    for row in rows_:
        cells = []
        for corner in CORNERS:
            mine = [place for place in places(row) if place.split()[0] == corner]
            found = [(values[row["name"], place], place) for place in mine if (row["name"], place) in values]
            if not mine:
                cells.append("")
            elif len(found) < len(mine):
                cells.append("not measured")
            else:
                value, place = min(found, key=lambda item: margin(row, item[0]))
                temp = place.partition(" temp=")[2]
                cells.append(signed(value) + (f" at {float(temp):g} °C" if temp and len(mine) > 1 else ""))
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row['name']}{stretch} | {limit(row)} | {' | '.join(cells)} | {run_of(row['figure'])[1]} |")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values")
    parser.add_argument("--compact", action="store_true")
    parser.add_argument("--doubled")
    parser.add_argument("--doubled-run")
    parser.add_argument("--doubled-flow")
    arguments = parser.parse_args(argv)
    try:
        rows_ = rows()
        values = read_values(arguments.values)
        if arguments.compact:
            lines = compact_table(rows_, values)
        else:
            lines = long_table(rows_, values, doubled_cells(rows_, arguments.doubled, arguments.doubled_run,
                                                                    arguments.doubled_flow))
    except (TableError, OSError) as error:
        raise SystemExit(str(error)) from None
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
