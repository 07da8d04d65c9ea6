"""Tests of the SPEF capacitance scaling on a short extracted net."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk.spef import SpefError, scale_capacitance  # noqa: E402

SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "tileclk_ctrl"
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 ref_clk
*2 div_clk

*D_NET *1 0.4125

*CONN
*P *1 I *L 0.62
*I *7:CLK I *L 0.53

*CAP
1 *1:1 0.1
2 *1:2 0.0125
3 *1:2 *2:4 0.3

*RES
1 *1:1 *1:2 12.5
2 *1:2 *7:CLK 3.75
*END

*D_NET *2 1.2E-2

*CONN
*P *2 I

*CAP
1 *2:4 1.2E-2
*RES
1 *2 *2:4 7.5
*END
"""


def values(text, keyword):
    """Last words of the lines of one section of every net, as floats."""
    found, section = [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("*") and not words[0][1:].isdigit():
            section = words[0]
        elif words and section == keyword:
            found.append(float(words[-1]))
    return found


def test_capacitances_double_and_the_rest_stays():
    scaled = scale_capacitance(SPEF, 2)
    assert values(scaled, "*CAP") == pytest.approx([0.2, 0.025, 0.6, 0.024])
    assert "*D_NET *1 0.8250\n" in scaled
    assert "*D_NET *2 0.024\n" in scaled
    assert values(scaled, "*RES") == values(SPEF, "*RES")
    assert "*P *1 I *L 0.62" in scaled and "*I *7:CLK I *L 0.53" in scaled
    assert "*C_UNIT 1 FF" in scaled


def test_coupling_line_keeps_both_nodes():
    scaled = scale_capacitance(SPEF, 2)
    assert "3 *1:2 *2:4 0.6\n" in scaled


@pytest.mark.parametrize("before, after, message", [
    ("2 *1:2 0.0125", "2 *1:2 0.01.25", "not a number"),
    ("2 *1:2 0.0125", "2 *1:2", "capacitance line not read"),
    ("2 *1:2 0.0125", "two *1:2 0.0125", "capacitance line not read"),
    ("*D_NET *1 0.4125", "*D_NET *1 O.4125", "not a number"),
    ("*D_NET *1 0.4125", "*D_NET *1", "D_NET line not read"),
    ("*D_NET *2 1.2E-2", "*R_NET *2 1.2E-2", "R_NET nets are not read"),
    ("*C_UNIT 1 FF", "", "no \\*C_UNIT"),
    ("*SPEF", "SPEF", "no \\*SPEF header"),
])
def test_garbled_spef_fails(before, after, message):
    with pytest.raises(SpefError, match=message):
        scale_capacitance(SPEF.replace(before, after, 1), 2)


def test_net_without_end_fails():
    with pytest.raises(SpefError, match="no \\*END"):
        scale_capacitance(SPEF[:SPEF.rindex("*END")], 2)
    with pytest.raises(SpefError, match="inside net"):
        scale_capacitance(SPEF.replace("*END\n", "", 1), 2)


def test_spef_without_nets_fails():
    with pytest.raises(SpefError, match="no \\*D_NET"):
        scale_capacitance(SPEF[:SPEF.index("*D_NET")], 2)
