#!/usr/bin/env python3
"""Writes doc/crossings.md from the runs of make crossings.

Usage: python3 tools/crossings_table.py build/crossings doc/crossings.md
"""

import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("osc", "bias", "thcp", "vpre", "divider", "buffers")
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
BLOCKS = "architecture, section Blocks"


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    title: str
    corner: str
    temp: float
    vdd: float
    passives: float

    def settings(self):
        return (f"{self.corner} models, {self.temp:g} °C, {self.vdd:g} V, "
                f"R and C {100 * (self.passives - 1):+.0f}%")


CROSSINGS = (
    Crossing("ss_cold", "slow and cold", "ss", 0, 0.665, 1.2),
    Crossing("ff_hot_low_supply", "fast and hot at low supply", "ff", 100, 0.665, 0.8),
    Crossing("ss_fast_passives", "slow transistors, fast passives", "ss", 100, 0.665, 0.8),
    Crossing("ff_slow_passives", "fast transistors, slow passives", "ff", 0, 0.735, 1.2),
)


@dataclass(frozen=True)
class Budget:
    low: float | None = None
    high: float | None = None
    magnitude: bool = False

    def met(self, value):
        if self.magnitude:
            value = abs(value)
        if self.low is not None and value < self.low:
            return False
        return self.high is None or value <= self.high

    def text(self, unit):
        unit = f" {unit}" if unit else ""
        if self.magnitude:
            return f"within ±{self.high:g}{unit}"
        if self.low is not None and self.high is not None:
            if self.low == self.high:
                return f"exactly {self.low:g}{unit}"
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        if self.high is not None:
            return f"at most {self.high:g}{unit}"
        return "none"


@dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    label: str
    unit: str
    budget: Budget
    source: str
    row: str | None = None


# block figures that no row holds, judged against the block table or the bench's own pass condition
BLOCK_FIGURES = (
    Figure("bias", "power_uw", "bias power", "µW", Budget(high=60), BLOCKS),
    Figure("bias", "iunit_ua", "bias unit current", "µA", Budget(), "characterisation"),
    Figure("thcp", "offset_n16_ps", "THCP zero offset at N = 16, no mismatch", "ps", Budget(high=5, magnitude=True),
           BLOCKS),
    Figure("thcp", "offset_n8_ps", "THCP zero offset at N = 8, no mismatch", "ps", Budget(high=5, magnitude=True),
           BLOCKS),
    Figure("thcp", "offset_mismatch_worst_n16_ps", "THCP zero offset at N = 16, worst of five seeds", "ps",
           Budget(high=5, magnitude=True), BLOCKS),
    Figure("thcp", "offset_mismatch_worst_n8_ps", "THCP zero offset at N = 8, worst of five seeds", "ps",
           Budget(high=5, magnitude=True), BLOCKS),
    Figure("thcp", "gain_n16_fc_per_ps", "THCP charge gain at N = 16", "fC/ps", Budget(), "characterisation"),
    Figure("thcp", "gain_n8_fc_per_ps", "THCP charge gain at N = 8", "fC/ps", Budget(), "characterisation"),
    Figure("thcp", "limit_ua", "THCP output at errors of 300 ps and more", "µA", Budget(), "characterisation"),
    Figure("vpre", "vint_leak_idle_na", "leak on CINT of the idle pump", "nA", Budget(), "characterisation"),
    Figure("vpre", "vpre_off_na", "DAC supply current while off", "nA", Budget(), "characterisation"),
    Figure("divider", "first_div_ck", "CK cycles to the first DIV edge at N = 16", "", Budget(8, 8),
           "divider bench (M = 8)"),
    Figure("divider", "first_div_ck_n8", "CK cycles to the first DIV edge at N = 8", "", Budget(4, 4),
           "divider bench (M = 4)"),
    Figure("divider", "first_div_ck_n12", "CK cycles to the first DIV edge at N = 12", "", Budget(6, 6),
           "divider bench (M = 6)"),
    Figure("divider", "switch_ok", "no short DIV period when N = 16 changes to 8", "", Budget(1, 1),
           "divider bench"),
    Figure("divider", "fmax_ck_ghz", "highest CK at which divm counts M = 8 right", "GHz", Budget(low=4),
           "divider bench (lowest step, above half the ring's top)"),
    Figure("buffers", "ref_duty_err_pct", "refbuf duty error", "%", Budget(high=1), BLOCKS),
    Figure("buffers", "outbuf_power_uw", "outbuf power into 30 fF", "µW", Budget(high=300), BLOCKS),
    Figure("buffers", "refbuf_delay_ps", "refbuf delay", "ps", Budget(), "characterisation"),
    Figure("buffers", "outbuf_delay_ps", "outbuf delay", "ps", Budget(), "characterisation"),
)


def row_figures(config_files):
    """Every row whose figure comes from one of the crossing benches, in file order."""
    found = []
    for path in config_files:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                bench, _, name = spec["figure"].partition(".")
                if bench not in BENCHES or spec.get("stretch"):
                    continue
                source = "locked row" if "limits" in Path(path).name else "project row"
                found.append(Figure(bench, name, spec["name"], spec.get("unit", ""),
                                    Budget(spec.get("min"), spec.get("max")), source, row=spec["name"]))
    if not found:
        raise CrossingError("no rows of the crossing benches in the configuration")
    return found


def read_values(path):
    """Row values of one run's values.csv, by row name; a missing or garbled file fails."""
    if not path.is_file():
        raise CrossingError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise CrossingError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise CrossingError(f"{path}:{number}: {len(fields)} fields")
        row, _, text, _, _ = fields
        name = row.rpartition(":")[2]
        if not name:
            raise CrossingError(f"{path}:{number}: no row name")
        if text == "":
            continue
        try:
            value = float(text)
        except ValueError:
            raise CrossingError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise CrossingError(f"{path}:{number}: value {text!r} is not finite")
        values[name] = value
    return values


def read_log(path):
    """Figures a bench printed as `name = number`, and its other lines, from its command.log."""
    figures = {}
    messages = []
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            messages.append(line)
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise CrossingError(f"{path}: {line!r} is not a number") from None
    return figures, messages


def check_header(path, crossing):
    """The corner, temperature, supply and passives that the bench's header really set."""
    text = path.read_text()
    wanted = {
        "model": f"7nm_{crossing.corner.upper()}.pm",
        "temp": crossing.temp,
        "vdd": crossing.vdd,
        "res_scale": crossing.passives,
        "cap_scale": crossing.passives,
    }
    found = {}
    for line in text.splitlines():
        if line.startswith(".include") and "/models/" in line:
            found["model"] = Path(line.split()[1]).name
        elif line.startswith(".temp"):
            found["temp"] = float(line.split()[1])
        elif line.startswith(".param"):
            key, _, value = line.split(None, 1)[1].partition("=")
            if key in ("vdd", "res_scale", "cap_scale"):
                found[key] = float(value)
    for key, value in wanted.items():
        if found.get(key) != value:
            raise CrossingError(f"{path}: {key} is {found.get(key)}, not {value}")


@dataclass
class BenchRun:
    figures: dict
    reason: str | None


def read_bench(folder, bench, crossing):
    """One bench's printed figures at one crossing, or the reason it gave none."""
    runs = sorted((folder / "spec" / bench).glob("*/command.log"))
    if not runs:
        return BenchRun({}, f"the {bench} bench did not run (no command.log)")
    if len(runs) > 1:
        raise CrossingError(f"{folder}: {len(runs)} runs of the {bench} bench")
    check_header(runs[0].parent / "header.spice", crossing)
    figures, messages = read_log(runs[0])
    reason = None
    if "cpu_s" not in figures:
        reason = messages[-1] if messages else f"the {bench} bench ended without its figures"
    return BenchRun(figures, reason)


def judge(value, figure):
    text = f"{value:g}"
    if figure.budget == Budget():
        return text
    return text if figure.budget.met(value) else f"**{text}, misses**"


def value_of(figure, values, run):
    if figure.row is not None:
        return values.get(figure.row)
    return run.figures.get(figure.name)


def cell(figure, values, run):
    """Table text of one figure at one crossing."""
    value = value_of(figure, values, run)
    if value is not None:
        return judge(value, figure)
    reason = run.reason or f"the {figure.bench} bench printed no {figure.name}"
    return f"not measured ({reason})"


def commit_of(runs):
    path = runs / "commit"
    if not path.is_file() or not re.fullmatch(r"[0-9a-f]{40}", path.read_text().strip()):
        raise CrossingError(f"{path}: no commit")
    commit = path.read_text().strip()[:7]
    dirty = runs / "dirty"
    if dirty.is_file() and dirty.read_text().strip():
        commit += " with uncommitted changes"
    return commit


def table(runs, config_files):
    """The document's text from the four crossing runs."""
    commit = commit_of(runs)
    figures = row_figures(config_files) + list(BLOCK_FIGURES)
    values = {}
    benches = {}
    for crossing in CROSSINGS:
        folder = runs / crossing.name
        values[crossing.name] = read_values(folder / "spec" / "values.csv")
        for bench in BENCHES:
            benches[crossing.name, bench] = read_bench(folder, bench, crossing)

    lines = [
        "# Block benches at the crossings",
        "",
        f"Generated by `make crossings` (tools/crossings_table.py) from the runs of commit {commit}, "
        "schematic with wire_scale 1. Do not edit by hand.",
        "",
        "Each block runs on its shortest bench at the crossings that the specification's ranges allow, "
        "beyond the three corners that CI signs off. Rows keep their locked or project limits, and a "
        "block figure that no row holds is judged against its budget in the block table of the "
        "architecture (section Blocks) or against its bench's own pass condition. A figure in bold "
        "misses its limit.",
        "",
        "## Figures",
        "",
        "| Crossing | Run | Settings |",
        "|---|---|---|",
    ]
    for crossing in CROSSINGS:
        lines.append(f"| {crossing.title} | {crossing.name} | {crossing.settings()} |")
    lines += [
        "",
        "| Bench | Figure | Limit | Judged by | " + " | ".join(c.name for c in CROSSINGS) + " |",
        "|---|---|---|---|" + "---|" * len(CROSSINGS),
    ]
    for bench in BENCHES:
        for figure in (f for f in figures if f.bench == bench):
            cells = [cell(figure, values[c.name], benches[c.name, bench]) for c in CROSSINGS]
            lines.append(f"| {bench} | {figure.label} | {figure.budget.text(figure.unit)} | {figure.source} | "
                         + " | ".join(cells) + " |")
    misses = []
    for figure in figures:
        for crossing in CROSSINGS:
            value = value_of(figure, values[crossing.name], benches[crossing.name, figure.bench])
            if value is not None and figure.budget != Budget() and not figure.budget.met(value):
                misses.append(f"| {crossing.name} | {figure.bench} | {figure.label} | {value:g} | "
                              f"{figure.budget.text(figure.unit)} |")
    lines += ["", "## Misses", ""]
    if misses:
        lines += ["| Crossing | Bench | Figure | Value | Limit |", "|---|---|---|---|---|"] + misses
    else:
        lines.append("Every measured figure meets its limit.")
    lines += [
        "",
        "## CPU time",
        "",
        "CPU seconds of each bench (`cpu_s`), taken with other simulations on the machine:",
        "",
        "| Bench | " + " | ".join(c.name for c in CROSSINGS) + " |",
        "|---|" + "---|" * len(CROSSINGS),
    ]
    for bench in BENCHES:
        cells = []
        for crossing in CROSSINGS:
            run = benches[crossing.name, bench]
            cells.append(f"{run.figures['cpu_s']:g}" if "cpu_s" in run.figures else "not measured")
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    config = [ROOT / "signoff" / "tileclk.limits.toml", ROOT / "signoff" / "tileclk.toml"]
    try:
        text = table(Path(argv[1]), config)
    except CrossingError as error:
        print(f"crossings table: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
