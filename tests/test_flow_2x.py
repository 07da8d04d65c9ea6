"""Tests of the doubled-wire timing's report reading and its section of the flow document."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import flow_2x  # noqa: E402
from flow_2x import WiresError  # noqa: E402
from tileclk.flowreport import ReportError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = (CASES / "flow_corners.rpt").read_text()

NET = """Net div_clk
 Pin capacitance: 0.586713-0.795801
 Wire capacitance: {wire}
 Total capacitance: 1.616616-1.825704
 Number of drivers: 1
"""

ROWS = {name: {"name": name, "figure": f"flow.{name}", "min": 0, "unit": "ns"} for name in flow_2x.ROWS}
RECORD = {"commit": "abc1234", "reused": "", "wall_s": 450.2, "cpu_s": 741.0}
NOMINAL = {"setup_slow": 0.6209, "hold_slow": 0.0503, "setup_fast": 1.0472, "hold_fast": 0.0219}


# wire capacitance

def test_wire_capacitance_single_and_range():
    assert flow_2x.wire_capacitance(NET.format(wire="1.029903"), "net") == pytest.approx(1.029903)
    assert flow_2x.wire_capacitance(NET.format(wire="2.059805-2.1"), "net") == pytest.approx(2.1)


def test_wire_capacitance_missing_or_garbled_fails():
    with pytest.raises(WiresError, match="no single wire capacitance"):
        flow_2x.wire_capacitance("Net div_clk\n Pin capacitance: 0.5\n", "net")
    with pytest.raises(WiresError, match="no single wire capacitance"):
        flow_2x.wire_capacitance(NET.format(wire="1.02.9"), "net")


def test_doubled_wires_pass_and_others_fail():
    flow_2x.check_doubled(NET.format(wire="1.029903"), NET.format(wire="2.059805-2.059805"))
    for wire in ("1.029903", "4.119612", "0.514951"):
        with pytest.raises(WiresError, match="not 2x"):
            flow_2x.check_doubled(NET.format(wire="1.029903"), NET.format(wire=wire))
    with pytest.raises(WiresError, match="not positive"):
        flow_2x.check_doubled(NET.format(wire="0"), NET.format(wire="0"))


# slacks

def test_row_slacks_from_a_known_report():
    slacks = flow_2x.row_slacks(CORNERS)
    assert slacks == pytest.approx({"setup_slow": 0.620895, "hold_slow": 0.050317,
                                    "setup_fast": -0.2125, "hold_fast": -0.0080844})


def test_row_slacks_without_a_section_fails():
    with pytest.raises(ReportError, match="fast hold missing"):
        flow_2x.row_slacks(CORNERS[:CORNERS.index("== fast hold")])


def test_nominal_must_match_the_flow():
    flow = {f"{name.split('_')[0]}_slack_{name.split('_')[1]}_ns": value for name, value in NOMINAL.items()}
    flow_2x.check_nominal(NOMINAL, flow)
    with pytest.raises(WiresError, match="hold_fast"):
        flow_2x.check_nominal(dict(NOMINAL, hold_fast=0.0438), flow)


# the document's section

def test_section_table_and_change():
    doubled = dict(NOMINAL, setup_slow=0.5801, hold_fast=0.0217)
    text = "\n".join(flow_2x.section(NOMINAL, doubled, ROWS, RECORD))
    assert text.startswith(flow_2x.HEADING + "\n")
    assert "| setup_slow | ≥ 0 ns | 0.6209 ns | 0.5801 ns | −0.0408 ns |" in text
    assert "| hold_fast | ≥ 0 ns | 0.0219 ns | 0.0217 ns | −0.0002 ns |" in text
    assert "commit abc1234" in text and "450.2 s of wall time" in text
    assert "Every row meets its limit" in text


@pytest.mark.parametrize("order", [(-0.0120, 0.0300), (0.0300, -0.0120)])
def test_section_names_each_missed_row(order):
    doubled = dict(NOMINAL, hold_slow=order[0], hold_fast=order[1])
    text = " ".join(flow_2x.section(NOMINAL, doubled, ROWS, RECORD))
    missed = "hold_slow" if order[0] < 0 else "hold_fast"
    kept = "hold_fast" if order[0] < 0 else "hold_slow"
    assert f"loads {missed} miss" in text
    assert f"{kept} miss" not in text


def test_section_of_a_reused_run_says_so():
    text = " ".join(flow_2x.section(NOMINAL, NOMINAL, ROWS, dict(RECORD, reused="build/old")))
    assert "`build/old`" in text and "timing alone" in text


def test_section_without_a_row_in_the_configuration_fails():
    rows = {name: row for name, row in ROWS.items() if name != "hold_slow"}
    with pytest.raises(WiresError, match="hold_slow"):
        flow_2x.section(NOMINAL, NOMINAL, rows, RECORD)


def test_replace_section_in_place_and_at_the_end():
    new = [flow_2x.HEADING, "", "new text", ""]
    middle = f"# Flow\n\n## Results\n\nold\n\n{flow_2x.HEADING}\n\nold text\n\n## Run time\n\nkept\n"
    assert flow_2x.replace_section(middle, new) == \
        f"# Flow\n\n## Results\n\nold\n\n{flow_2x.HEADING}\n\nnew text\n\n## Run time\n\nkept\n"
    last = f"# Flow\n\n{flow_2x.HEADING}\n\nold text\n"
    assert flow_2x.replace_section(last, new) == f"# Flow\n\n{flow_2x.HEADING}\n\nnew text\n"
    assert flow_2x.replace_section("# Flow\n\nbody\n", new) == \
        f"# Flow\n\nbody\n\n{flow_2x.HEADING}\n\nnew text\n"
