"""Tests of the flow report reading on short report texts with known figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import flowreport  # noqa: E402
from tileclk.flowreport import ReportError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = (CASES / "flow_corners.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
FINAL = (CASES / "flow_final.log").read_text()


def row(name, slack):
    state = "VIOLATED" if slack < 0 else "MET"
    return f"{name} (DFFASRHQNx1_ASAP7_75t_R)  100.0000  {100 + slack:.4f} {slack:.4f} ({state})"


def report(unit="ps", **sections):
    lines = [f"time unit {unit}"]
    for corner in flowreport.CORNERS:
        for check in flowreport.CHECKS:
            lines.append(f"== {corner} {check}")
            lines += sections.get(f"{corner}_{check}", [row("a/D", 10.0)])
    return "\n".join(lines) + "\n"


# corner slacks

def test_known_slacks_in_ns():
    slacks = flowreport.corner_slacks(CORNERS)
    assert slacks["slow", "setup"] == pytest.approx(0.620895, abs=1e-7)
    assert slacks["slow", "hold"] == pytest.approx(0.050317, abs=1e-7)
    assert slacks["fast", "setup"] == pytest.approx(-0.2125, abs=1e-7)
    assert slacks["fast", "hold"] == pytest.approx(-0.0080844, abs=1e-9)


@pytest.mark.parametrize("order", [(-7.5, 42.0), (42.0, -7.5)])
def test_worst_slack_is_the_least_in_either_order(order):
    text = report(fast_hold=[row("a/D", order[0]), row("b/D", order[1])],
                  slow_setup=[row("a/D", order[1] + 300), row("b/D", order[0] + 300)])
    slacks = flowreport.corner_slacks(text)
    assert slacks["fast", "hold"] == pytest.approx(-0.0075)
    assert slacks["slow", "setup"] == pytest.approx(0.2925)


def test_ns_report_is_not_scaled():
    slacks = flowreport.corner_slacks(report(unit="ns", slow_hold=[row("a/D", 0.25)]))
    assert slacks["slow", "hold"] == pytest.approx(0.25)


def test_unknown_time_unit_fails():
    with pytest.raises(ReportError, match="time unit"):
        flowreport.corner_slacks(report(unit="us"))


def test_missing_section_fails():
    text = CORNERS[:CORNERS.index("== fast hold")]
    with pytest.raises(ReportError, match="fast hold missing"):
        flowreport.corner_slacks(text)


def test_section_without_paths_fails():
    with pytest.raises(ReportError, match="no endpoint row"):
        flowreport.corner_slacks(report(slow_hold=["No paths found."]))


def test_garbled_slack_fails():
    text = CORNERS.replace("-8.0844 (VIOLATED)", "-8.08.44 (VIOLATED)")
    with pytest.raises(ReportError, match="not read"):
        flowreport.corner_slacks(text)


def test_slack_against_its_state_fails():
    text = CORNERS.replace("-8.0844 (VIOLATED)", "8.0844 (VIOLATED)")
    with pytest.raises(ReportError, match="marked"):
        flowreport.corner_slacks(text)


# route and cells

def test_route_violations_from_the_last_iteration():
    assert flowreport.route_violations(ROUTE) == 2
    assert flowreport.route_violations(ROUTE.replace("= 2.", "= 0.")) == 0


def test_route_violations_missing_or_garbled_fails():
    with pytest.raises(ReportError, match="no violation count"):
        flowreport.route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ReportError, match="not a whole number"):
        flowreport.route_violations(ROUTE.replace("= 2.", "= two."))


def test_logic_cells_leave_out_fill_and_tap():
    assert flowreport.logic_cells(FINAL) == (3213, 401.86)


def test_cell_report_missing_or_not_adding_up_fails():
    with pytest.raises(ReportError, match="no cell type report"):
        flowreport.logic_cells("Report metrics stage 6, finish...\n")
    with pytest.raises(ReportError, match="add up"):
        flowreport.logic_cells(FINAL.replace("503      22.21", "530      22.21"))
    with pytest.raises(ReportError, match="not a number"):
        flowreport.logic_cells(FINAL.replace("503      22.21", "5O3      22.21"))


# one run's folder

def lay_out(work, corners=CORNERS):
    logs = work / "logs" / "asap7" / "tileclk_ctrl" / "base"
    reports = work / "reports" / "asap7" / "tileclk_ctrl" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (reports / "6_corners.rpt").write_text(corners)
    (logs / "5_2_route.log").write_text(ROUTE)
    (logs / "6_report.log").write_text(FINAL)
    return logs, reports


def test_read_run_gives_every_figure(tmp_path):
    lay_out(tmp_path)
    figures = flowreport.read_run(tmp_path)
    assert figures == pytest.approx({"route_violations": 2, "setup_slack_slow_ns": 0.620895,
                                     "hold_slack_slow_ns": 0.050317, "setup_slack_fast_ns": -0.2125,
                                     "hold_slack_fast_ns": -0.0080844, "cell_count": 3213, "area_um2": 401.86})


def test_read_run_without_a_report_fails(tmp_path):
    logs, _ = lay_out(tmp_path)
    (logs / "5_2_route.log").unlink()
    with pytest.raises(ReportError, match="5_2_route.log: missing"):
        flowreport.read_run(tmp_path)
