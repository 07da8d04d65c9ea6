"""Figures read from the reports and logs of one run of the stock OpenROAD flow."""

import re
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TIME_UNITS = {"ps": 1e-3, "ns": 1.0}
PHYSICAL_ONLY = ("Fill cell", "Tap cell")

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
ENDPOINT = re.compile(rf"^\S+ \(\S+\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")
ROUTE_VIOLATIONS = re.compile(r"Number of violations = (\S+?)\.?$", re.M)


class ReportError(ValueError):
    pass


def _number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"{what}: '{text}' is not a number")
    return float(text)


def sections(text):
    """Body lines of each '== CORNER CHECK' section of the corner report."""
    found = {}
    current = None
    for line in text.splitlines():
        heading = re.fullmatch(r"== (\S+) (\S+)", line.strip())
        if heading:
            current = (heading.group(1), heading.group(2))
            if current in found:
                raise ReportError(f"section {' '.join(current)} appears twice")
            found[current] = []
        elif current:
            found[current].append(line)
    return found


def worst_slack(lines, what):
    """Least slack, in the report's unit, over the endpoint rows of one section."""
    slacks = []
    for line in lines:
        line = line.strip()
        if not line.endswith(("(MET)", "(VIOLATED)")):
            continue
        row = ENDPOINT.match(line)
        if not row:
            raise ReportError(f"{what}: endpoint row not read: {line}")
        required, arrival, slack = (_number(value, what) for value in row.groups()[:3])
        if (slack < 0) != (row.group(4) == "VIOLATED"):
            raise ReportError(f"{what}: slack {slack} marked {row.group(4)}")
        slacks.append(slack)
    if not slacks:
        raise ReportError(f"{what}: no endpoint row")
    return min(slacks)


def corner_slacks(text):
    """Worst setup and hold slack in ns at each corner, keyed (corner, check)."""
    unit = re.search(r"^time unit (\S+)$", text, re.M)
    if not unit or unit.group(1) not in TIME_UNITS:
        raise ReportError("corner report: time unit missing or unknown")
    scale = TIME_UNITS[unit.group(1)]
    found = sections(text)
    slacks = {}
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in found:
                raise ReportError(f"corner report: section {corner} {check} missing")
            slacks[corner, check] = worst_slack(found[corner, check], f"{corner} {check}") * scale
    return slacks


def route_violations(text):
    """Violations left after the last iteration of the detailed router."""
    counts = ROUTE_VIOLATIONS.findall(text)
    if not counts:
        raise ReportError("route log: no violation count")
    if not counts[-1].isdigit():
        raise ReportError(f"route log: violation count '{counts[-1]}' is not a whole number")
    return int(counts[-1])


def cell_usage(text):
    """Count and area of each cell type from the last cell type report."""
    start = text.rfind("Cell type report:")
    if start < 0:
        raise ReportError("final report: no cell type report")
    usage = {}
    for line in text[start:].splitlines()[1:]:
        row = re.fullmatch(r"\s+(\S.*?)\s+(\S+)\s+(\S+)", line)
        if not row:
            break
        usage[row.group(1)] = (_number(row.group(2), row.group(1)), _number(row.group(3), row.group(1)))
    if "Total" not in usage:
        raise ReportError("final report: cell type report has no total")
    parts = [count for name, (count, _) in usage.items() if name != "Total"]
    if sum(parts) != usage["Total"][0]:
        raise ReportError(f"final report: cell types add up to {sum(parts):g}, total {usage['Total'][0]:g}")
    return usage


def logic_cells(text):
    """Count and area in um^2 of the routed netlist's cells, fill and tap cells left out."""
    usage = cell_usage(text)
    kept = [figures for name, figures in usage.items() if name != "Total" and name not in PHYSICAL_ONLY]
    return int(sum(count for count, _ in kept)), round(sum(area for _, area in kept), 2)


def read_run(work):
    """Every figure of one flow run under its work folder."""
    logs = Path(work) / "logs" / "asap7" / "tileclk_ctrl" / "base"
    reports = Path(work) / "reports" / "asap7" / "tileclk_ctrl" / "base"
    texts = {}
    for name, path in (("corners", reports / "6_corners.rpt"), ("route", logs / "5_2_route.log"),
                       ("final", logs / "6_report.log")):
        if not path.is_file():
            raise ReportError(f"{path}: missing")
        texts[name] = path.read_text(errors="replace")
    slacks = corner_slacks(texts["corners"])
    figures = {"route_violations": route_violations(texts["route"])}
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    figures["cell_count"], figures["area_um2"] = logic_cells(texts["final"])
    return figures
