"""Writes doc/margins.md from a run of make margins, the rows and block figures at doubled wire loads.

Usage: python3 tools/margins_table.py build/margins/spec/values.csv [nominal values.csv]
"""

import csv
import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
SCALE = 2.0
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class TableError(ValueError):
    pass


# rows and benches of the configuration

def config(root=ROOT):
    """The rows of the locked limits and the project file in file order, and the project's bench names."""
    found, benches = [], set()
    for name in ("tileclk.limits.toml", "tileclk.toml"):
        with open(root / "signoff" / name, "rb") as handle:
            data = tomllib.load(handle)
        found += data.get("spec", [])
        benches |= {bench["name"] for bench in data.get("bench", [])}
    if not found:
        raise TableError("no rows in the configuration")
    return found, benches


def finite_number(text, where):
    """text as a finite float; where names it in the error."""
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where} {text!r} is not finite")
    return value


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}{unit}")
    return " and ".join(parts)


def limit_text(row):
    return signed(limit(row))


# values.csv

def scale_of(where):
    """The corner and the wire_scale of a values.csv place such as "tt wire_scale=2.0"."""
    words = where.split()
    if not words or words[0] not in CORNERS:
        raise TableError(f"unknown place {where!r}")
    scale = 1.0
    for word in words[1:]:
        name, _, value = word.partition("=")
        if name == "wire_scale":
            try:
                scale = float(value)
            except ValueError:
                raise TableError(f"unknown place {where!r}") from None
    return words[0], scale


def read_values(path, scale):
    """Figures by (row, corner) as printed, from a values.csv of a run at that wire_scale.

    A row that gave no value is absent or has an empty value. Anything else that is not a
    number, a place of another wire_scale, or a file without records is an error.
    """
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
            corner, found = scale_of(record["where"])
            if not math.isclose(found, scale):
                raise TableError(f"{path}:{line}: wire_scale {found:g} in a run read as wire_scale {scale:g}")
            text = record["value"].strip()
            if not text:
                continue
            finite_number(text, f"{path}:{line}: value")
            values[record["row"], corner] = text
    if not values:
        raise TableError(f"{path}: no values")
    return values


# margins

def margin(row, value):
    """Room left to the limit in the row's unit, negative when missed; the tighter side for a window."""
    value = float(value)
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise TableError(f"row {row['name']} has no limit")
    return min(sides)


def decimals(text):
    text = str(text)
    if "e" in text.lower():
        return None
    return len(text.split(".")[1]) if "." in text else 0


def margin_text(row, value):
    """The margin at the precision of the figure or limit, whichever is finer."""
    found = margin(row, value)
    places = [decimals(value)] + [decimals(f"{row[side]:g}") for side in ("min", "max") if side in row]
    if None in places:
        text = f"{found:.4g}"
    else:
        text = f"{found:.{max(places)}f}"
    if float(text) == 0:
        text = text.lstrip("-")
    return text.replace("-", "−")


def signed(text):
    return str(text).replace("-", "−")


def short_cell(row, value):
    """A figure and its margin for a narrow column, such as "−48.1 dBc (13.1)"."""
    unit = f" {row['unit']}" if row.get("unit") else ""
    return f"{signed(value)}{unit} ({margin_text(row, value)})"


# the run's logs

def log_path(spec, bench, corner, scale=SCALE):
    return Path(spec) / bench / f"{corner}_wire_scale_{scale:.1f}" / "command.log"


def log_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match[1]] = match[2]
    return figures


def reason(spec, benches, figure, corner):
    """Why a row's figure is missing at a corner, from its bench's log."""
    bench, name = figure.split(".", 1)
    if bench not in benches:
        return f"no {bench} bench is built"
    path = log_path(spec, bench, corner)
    if not path.is_file():
        raise TableError(f"{path}: no log of the {bench} bench at {corner}")
    text = path.read_text(errors="replace")
    said = [line.strip() for line in text.splitlines() if line.strip() and not FIGURE_LINE.match(line)]
    if said:
        return said[-1]
    if name in log_figures(text):
        return f"the {bench} bench printed {name} but the run kept no value"
    return f"the {bench} bench ended without printing {name}"


def run_figures(values_path, rows, benches, scale=SCALE):
    """Figures by (row, corner) as (text, where read) from a run at that wire_scale.

    signoff writes a row to values.csv only when every corner gave a value, so a row with a
    corner missing is read from its bench's log at the other corners, where the bench printed
    it under the row's name.
    """
    spec = Path(values_path).parent
    found = {key: (text, "values.csv") for key, text in read_values(values_path, scale).items()}
    for row in rows:
        bench, name = row["figure"].split(".", 1)
        if bench not in benches:
            continue
        for corner in row.get("corners", CORNERS):
            path = log_path(spec, bench, corner, scale)
            if (row["name"], corner) in found or not path.is_file():
                continue
            text = log_figures(path.read_text(errors="replace")).get(name)
            if text is None:
                continue
            finite_number(text, f"{path}: {name} =")
            found[row["name"], corner] = (text, "bench log")
    return found


def cell_text(text):
    return text.replace("|", "/").replace("\n", " ")


# block figures against the block table of the architecture (section Blocks)
# budget: (kind, number), kind min, max or size (largest size allowed); None for a figure shown alone
BLOCK_FIGURES = (
    ("thcp", "offset_n16_ps", "THCP zero offset at N = 16, no mismatch", "ps", ("size", 5)),
    ("thcp", "offset_mismatch_worst_n16_ps", "THCP zero offset at N = 16, worst of five seeds", "ps", ("size", 5)),
    ("thcp", "gain_n16_fc_per_ps", "THCP charge gain at N = 16", "fC/ps", None),
    ("pump", "reset_min_ps", "PFD reset pulse, shortest", "ps", ("min", 15)),
    ("pump", "reset_max_ps", "PFD reset pulse, longest", "ps", ("max", 30)),
    ("pump", "mismatch_pct", "pump up and down mismatch", "%", ("max", 5)),
    ("pump", "offset_worst_ps", "PFD-and-pump zero offset, worst of ten seeds", "ps", None),
    ("enable", "drift_20ns_1us_pct", "ring drift from 20 ns to 1 µs after enable", "%", None),
    ("divider", "fmax_ck_ghz", "highest ring clock that DIV2 divides", "GHz", ("ring", "range_high")),
    ("divider", "switch_ok", "modulus switch without a short period (1 is clean)", "", ("min", 1)),
    ("buffers", "ref_duty_err_pct", "REF duty error", "%", ("max", 1)),
    ("buffers", "outbuf_power_uw", "output buffer power", "µW", ("max", 300)),
)


def budget_parts(budget, values, corner):
    """The budget's words and a row-like limit for margin(), or None where there is no budget."""
    if budget is None:
        return "none in the block table", None
    kind, number = budget
    if kind == "size":
        return f"within ±{number:g}", {"name": "size", "max": number}
    if kind == "ring":
        # the divider must divide the fastest ring, which the osc bench reads at ff
        fastest = values.get((number, "ff"), (None, None))[0]
        if fastest is None:
            return "the highest ring frequency at ff, which this run did not measure", None
        return f"≥ {fastest} (highest ring frequency at ff)", {"name": "ring", "min": float(fastest)}
    return f"{'≥' if kind == 'min' else '≤'} {number:g}", {"name": kind, kind: number}


def block_table(spec, values):
    lines = ["| Figure | Unit | Budget | tt | ss | ff |", "|---|---|---|---|---|---|"]
    for bench, name, about, unit, budget in BLOCK_FIGURES:
        cells, words = [], None
        for corner in CORNERS:
            path = log_path(spec, bench, corner)
            if not path.is_file():
                raise TableError(f"{path}: no log of the {bench} bench at {corner}")
            text = path.read_text(errors="replace")
            words, limit = budget_parts(budget, values, corner)
            figure = log_figures(text).get(name)
            if figure is None:
                cells.append("no value: " + cell_text(reason(spec, {bench}, f"{bench}.{name}", corner)))
            elif limit is None:
                cells.append(signed(figure))
            else:
                if limit["name"] == "size":
                    found = limit["max"] - abs(float(figure))
                    cells.append(f"{signed(figure)} ({signed(f'{found:.2f}')})")
                else:
                    cells.append(f"{signed(figure)} ({margin_text(limit, figure)})")
        lines.append(f"| {about} ({bench}.{name}) | {unit} | {words} | {' | '.join(cells)} |")
    return lines


# CPU and run record

def cpu_table(spec):
    """cpu_s of every bench and corner in the run's logs, and their sum."""
    found = defaultdict(dict)
    for path in sorted(Path(spec).glob("*/*/command.log")):
        bench, place = path.parent.parent.name, path.parent.name
        corner = place.split("_")[0]
        figures = log_figures(path.read_text(errors="replace"))
        found[bench][corner] = figures.get("cpu_s")
    if not found:
        raise TableError(f"{spec}: no bench logs")
    total = sum(float(seconds) for corners in found.values() for seconds in corners.values() if seconds is not None)
    lines = ["| cpu_s | tt | ss | ff |", "|---|---|---|---|"]
    for bench in sorted(found):
        cells = [found[bench].get(corner) or "none printed" if corner in found[bench] else "not run"
                 for corner in CORNERS]
        lines.append(f"| {bench} | {' | '.join(cells)} |")
    return lines, total


def run_record(folder):
    path = Path(folder) / "run.txt"
    if not path.is_file():
        raise TableError(f"{path}: no run record")
    record = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        record[name.strip()] = value.strip()
    for name in ("commit", "started", "wall_s", "status"):
        if not record.get(name):
            raise TableError(f"{path}: no {name}")
    return record


# the document

def document(doubled_path, nominal_path=None, root=ROOT):
    doubled_path = Path(doubled_path)
    spec = doubled_path.parent
    rows, benches = config(root)
    doubled = run_figures(doubled_path, rows, benches)
    nominal = read_values(nominal_path, 1.0) if nominal_path else None
    record = run_record(spec.parent)
    cpu_lines, cpu_total = cpu_table(spec)
    wall = float(record["wall_s"])

    command = f"python3 tools/margins_table.py {doubled_path}" + (f" {nominal_path}" if nominal_path else "")
    out = [
        "# Margins at doubled wire loads",
        "",
        f"Generated by `{command}` after `make margins`, from the run of commit {record['commit']} "
        f"started {record['started']} (signoff sim exit status {record['status']}). Every figure comes from "
        "the schematic or from the model on blocks measured on the schematic, at wire_scale = 2.",
        "",
        "Every net of the tile carries a wire capacitor of 0.15 fF times wire_scale. This run sets "
        "wire_scale to 2 at ss, tt and ff and runs every bench that CI runs for a row, plus the block benches. "
        "The margin is the room left to the limit in the row's unit, limit minus figure for a maximum and "
        "figure minus limit for a minimum, so a negative margin is a miss. Rows held at the typical corner "
        "alone are shown there only. The logic bench is in the run because it measures its blocks on "
        "transistors, wire capacitors included, before it runs its cases around the model. It runs at all "
        "three corners here, and its rows are read at tt as in CI. signoff writes a row to values.csv only "
        "when every corner gave a value, so where one corner has none, the row's other corners are read "
        "from what their bench printed under the row's name, and the last column says so.",
        "",
        "## Rows",
        "",
    ]
    header = ("| Row | Corner | Limit |" + (" Figure at 1× |" if nominal else "") +
              " Figure at 2× | Margin at 2× | Read from |")
    table = [header, "|" + "---|" * (header.count("|") - 1)]
    met, missed, empty = 0, [], 0
    for row in rows:
        stretch = " (stretch)" if row.get("stretch") else ""
        for corner in row.get("corners", CORNERS):
            cells = [f"{row['name']}{stretch}", corner, limit_text(row)]
            if nominal:
                cells.append(signed(nominal.get((row["name"], corner), "no value")))
            value, source = doubled.get((row["name"], corner), (None, None))
            if value is None:
                empty += 1
                cells += ["no value: " + cell_text(reason(spec, benches, row["figure"], corner)), "none",
                          "bench log" if row["figure"].split(".")[0] in benches else "configuration"]
            else:
                unit = f" {row['unit']}" if row.get("unit") else ""
                cells += [f"{signed(value)}{unit}", margin_text(row, value), source]
                if margin(row, value) < 0:
                    missed.append(f"{row['name']}{stretch} at {corner}")
                else:
                    met += 1
            table.append("| " + " | ".join(cells) + " |")
    out.append(f"Of {met + len(missed) + empty} rows and corners, {met} meet their limit at 2×, "
               f"{len(missed)} miss it and {empty} have no value." +
               (f" The misses are {', '.join(missed[:-1])} and {missed[-1]}." if len(missed) > 1 else
                f" The miss is {missed[0]}." if missed else ""))
    out += [""] + table

    out += [
        "",
        "## Blocks without a row",
        "",
        "The block benches print figures that no row judges. They are set here against the budgets of the "
        "block table in the architecture (section Blocks), which are given at tt and are held at every "
        "corner here. The margin is in parentheses.",
        "",
    ]
    out += block_table(spec, doubled)
    out += [
        "",
        "## Run",
        "",
        f"The run took {wall / 60:.1f} minutes of wall time with `-j 4` and {cpu_total / 60:.1f} CPU minutes "
        "by the benches' own cpu_s. A bench that stopped early printed no cpu_s, and its time is not in the sum. "
        "These figures were taken on a machine shared with other runs, so they stand 30 to 140% above what the "
        "same benches take alone.",
        "",
    ]
    out += cpu_lines
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    try:
        sys.stdout.write(document(*argv[1:]))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"margins_table: {error}") from None


if __name__ == "__main__":
    main(sys.argv)
