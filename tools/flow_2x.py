#!/usr/bin/env python3
"""Times the routed control logic with every wire capacitance doubled and writes the section
Doubled wire loads of doc/flow.md.

Usage: python3 tools/flow_2x.py OUT [FINISHED_RUN]
"""

import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from margins_table import config, limit_text, margin, signed  # noqa: E402
from tileclk import flowreport  # noqa: E402
from tileclk.spef import SpefError, scale_capacitance  # noqa: E402
from tileclk.spice import child_cpu  # noqa: E402

ROWS = ("setup_slow", "hold_slow", "setup_fast", "hold_fast")
HEADING = "## Doubled wire loads"
DOCUMENT = ROOT / "doc" / "flow.md"
RESULTS = Path("results") / "asap7" / "tileclk_ctrl" / "base"
WIRE_CAPACITANCE = re.compile(rf"^\s*Wire capacitance: ({flowreport.NUMBER})(?:-({flowreport.NUMBER}))?\s*$",
                              re.M)

# the session's nominal slacks against the flow's own report, in ns
SAME = 1e-4


class WiresError(ValueError):
    pass


# reports

def wire_capacitance(text, what):
    """Wire capacitance of one net from report_net, the larger end where it gives a range."""
    found = WIRE_CAPACITANCE.findall(text)
    if len(found) != 1:
        raise WiresError(f"{what}: no single wire capacitance line")
    return max(float(value) for value in found[0] if value)


def check_doubled(nominal, doubled):
    """The report_net texts of one net on nominal and doubled wires must differ by exactly 2x."""
    low = wire_capacitance(nominal, "nominal net")
    high = wire_capacitance(doubled, "doubled net")
    if low <= 0:
        raise WiresError(f"nominal net: wire capacitance {low:g} is not positive")
    if abs(high / low - 2) > 1e-3:
        raise WiresError(f"wire capacitance went from {low:g} to {high:g}, not 2x")


def row_slacks(text):
    """Worst slack in ns of each flow row from a corner report."""
    slacks = flowreport.corner_slacks(text)
    return {f"{check}_{corner}": slacks[corner, check]
            for corner in flowreport.CORNERS for check in flowreport.CHECKS}


def check_nominal(session, flow):
    """The session's nominal slacks must be those of the flow's own report (read_run figures)."""
    for name, value in session.items():
        check, corner = name.split("_")
        expected = flow[f"{check}_slack_{corner}_ns"]
        if abs(value - expected) > SAME:
            raise WiresError(f"{name}: {value:.4f} ns in the session, {expected:.4f} ns in the flow's report")


# the document

def wrap(paragraph):
    return textwrap.fill(paragraph, width=100, break_long_words=False, break_on_hyphens=False)


def section(nominal, doubled, rows, record):
    """The section's lines from the slacks by row name and the run record."""
    if record["reused"]:
        run = (f"on the finished flow run in `{record['reused']}`, so the times cover the timing alone "
               f"({record['wall_s']:.1f} s of wall time and {record['cpu_s']:.1f} s of CPU)")
    else:
        run = (f"which ran the flow and then the timing in {record['wall_s']:.1f} s of wall time and "
               f"{record['cpu_s']:.1f} s of CPU, beside other jobs")
    lines = [
        HEADING,
        "",
        wrap("The analog blocks are run at doubled wire loads by `make margins`, and `make flow-2x` does the "
        "same for the routed logic. It copies the extracted SPEF with every ground and coupling "
        "capacitance times 2 and every resistance as it is, then times the original and the copy one "
        "after the other in a single OpenROAD session (`flow/wires_2x.tcl`). The session loads the "
        "design, the slow and fast libraries and the flow's SDC with its 5% derate as the final report "
        "does, and writes the same report as `flow/corners.tcl`. The command fails unless the nominal "
        "slacks equal the flow's own report and the wire capacitance of div_clk doubles."),
        "",
        wrap(f"This section is written by `make flow-2x` (`tools/flow_2x.py`) on commit {record['commit']}, "
        f"{run}. The figures are static timing of the routed layout, not of a schematic or the model."),
        "",
        "| Row | Limit | Nominal wires | Doubled wires | Change |",
        "|---|---|---|---|---|",
    ]
    missed = []
    for name in ROWS:
        if name not in rows:
            raise WiresError(f"row {name} is not in the configuration")
        if margin(rows[name], doubled[name]) < 0:
            missed.append(name)
        lines.append(f"| {name} | {limit_text(rows[name])} | {signed(f'{nominal[name]:.4f}')} ns | "
                     f"{signed(f'{doubled[name]:.4f}')} ns | {signed(f'{doubled[name] - nominal[name]:+.4f}')} ns |")
    if missed:
        verdict = f"At doubled wire loads {', '.join(missed)} miss their limit."
    else:
        verdict = "Every row meets its limit at doubled wire loads."
    lines += ["", wrap(verdict + " Routing violations (row `route_clean`) belong to the layout, which "
                       "doubled wire loads leave as it is, so that row is the same at both."), ""]
    return lines


def replace_section(text, lines):
    """text with the section under HEADING replaced by lines, or with them added at the end."""
    body = "\n".join(lines).strip("\n") + "\n"
    start = text.find(f"\n{HEADING}\n")
    if start < 0:
        return text.rstrip("\n") + "\n\n" + body
    start += 1
    end = text.find("\n## ", start + len(HEADING))
    if end < 0:
        return text[:start] + body
    return text[:start] + body + "\n" + text[end + 1:]


# the run

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=ROOT).returncode != 0
    return head + ("+changes" if dirty else "")


def logged(command, log, **options):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, **options)
    if done.returncode != 0:
        raise WiresError(f"{command[0]} exited with {done.returncode}; see {log}")


def run(out, finished=None):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("FLOW_HOME"):
        raise WiresError("FLOW_HOME is not set")
    record = {"commit": commit(), "reused": str(finished) if finished else ""}
    cpu_before = child_cpu()
    start = time.monotonic()

    work = Path(finished).resolve() if finished else out / "flow"
    if not finished:
        shutil.rmtree(work, ignore_errors=True)
        logged(["bash", str(ROOT / "flow" / "run.sh"), str(work)], out / "flow.log", cwd=ROOT)
    flow = flowreport.read_run(work)

    # The extracted SPEF is scaled in a copy rather than extracted again with doubled layer
    # capacitances, because OpenRCX's rules hold resistance and capacitance together in pattern
    # tables, while the copy keeps exactly the nets and resistances of the nominal timing.
    spef = work / RESULTS / "6_final.spef"
    if not spef.is_file():
        raise WiresError(f"{spef}: missing")
    (out / "6_final_2x.spef").write_text(scale_capacitance(spef.read_text(), 2))

    # the flow's variables for this run, written to OUT and not to the run
    logged(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={work}", f"OBJECTS_DIR={out}", "vars"], out / "vars.log", cwd=out)
    logged(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "wires_2x.tcl")], out / "openroad.log",
           cwd=out, env=dict(os.environ, WIRES_OUT=str(out)))

    check_doubled((out / "nominal.net").read_text(), (out / "doubled.net").read_text())
    reports = {name: row_slacks((out / name / "6_corners.rpt").read_text()) for name in ("nominal", "doubled")}
    check_nominal(reports["nominal"], flow)
    record["wall_s"] = time.monotonic() - start
    record["cpu_s"] = child_cpu() - cpu_before

    rows = {row["name"]: row for row in config()[0]}
    DOCUMENT.write_text(replace_section(DOCUMENT.read_text(),
                                        section(reports["nominal"], reports["doubled"], rows, record)))
    for name in ROWS:
        print(f"{name}: {reports['nominal'][name]:.4f} ns nominal, {reports['doubled'][name]:.4f} ns doubled")
    print(f"commit {record['commit']}, wall {record['wall_s']:.1f} s, cpu {record['cpu_s']:.1f} s")


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    try:
        run(*argv[1:])
    except (WiresError, SpefError, flowreport.ReportError, OSError, subprocess.CalledProcessError) as error:
        raise SystemExit(f"flow_2x: {error}") from None


if __name__ == "__main__":
    main(sys.argv)
