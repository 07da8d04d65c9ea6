"""Tests of the delvtrand rewriting."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import mismatch  # noqa: E402

CELL = """* pair: a small cell
.subckt pair INP INM OUT VDD VSS

* pair and load
npair_p mid INP tail VDD pmos_lvt l=40n nfin=8 $ matched pair
npair_m OUT INM tail VDD pmos_lvt l=40n nfin=8
nload_m mid mid VSS VSS nmos_lvt l=80n nfin=4
nload_o OUT mid VSS VSS nmos_lvt l=80n nfin=4
rtail tail VDD {1k*res_scale}
cw_mid mid VSS {0.15f*wire_scale}
.ends pair"""

SHIFTED = mismatch.PARAMETER + "="


def device_lines(text):
    return [line for line in text.split("\n") if line[:1] == "n"]


def test_same_seed_same_text():
    assert mismatch.vary(CELL, 3, 0.015) == mismatch.vary(CELL, 3, 0.015)


def test_other_seed_other_text():
    assert mismatch.shifts(mismatch.vary(CELL, 3, 0.015)) != mismatch.shifts(mismatch.vary(CELL, 4, 0.015))


def test_one_value_on_every_transistor_line():
    varied = mismatch.vary(CELL, 1, 0.015)
    lines = device_lines(varied)
    assert len(lines) == 4
    assert all(line.split("$")[0].count(SHIFTED) == 1 for line in lines)
    assert len(mismatch.shifts(varied)) == 4


def test_comment_kept_after_the_value():
    first = device_lines(mismatch.vary(CELL, 1, 0.015))[0]
    body, comment = first.split("$")
    assert SHIFTED in body and comment.strip() == "matched pair"


def test_other_lines_untouched():
    before = CELL.split("\n")
    after = mismatch.vary(CELL, 1, 0.015).split("\n")
    assert len(before) == len(after)
    for old, new in zip(before, after):
        if old[:1] != "n":
            assert old == new
        else:
            assert new.startswith(old.split("$")[0].rstrip())


def test_zero_sigma_gives_zeros():
    values = mismatch.shifts(mismatch.vary(CELL, 7, 0.0))
    assert values == [0.0] * 4
    assert "-0" not in mismatch.vary(CELL, 7, 0.0)


def test_spread_matches_sigma():
    cell = "\n".join(f"n{k} d g s b nmos_lvt l=20n nfin=2" for k in range(4000))
    values = np.array(mismatch.shifts(mismatch.vary(cell, 11, 0.015)))
    assert len(values) == 4000
    assert abs(np.std(values) - 0.015) < 0.001
    assert abs(np.mean(values)) < 0.001


def test_spread_scales_with_sigma():
    cell = "\n".join(f"n{k} d g s b nmos_lvt l=20n nfin=2" for k in range(500))
    small = np.array(mismatch.shifts(mismatch.vary(cell, 2, 0.015)))
    large = np.array(mismatch.shifts(mismatch.vary(cell, 2, 0.030)))
    assert np.allclose(large, 2 * small, rtol=1e-4, atol=1e-8)


def test_cell_inside_a_netlist():
    netlist = ".subckt other A B\nnx A B B B nmos_lvt l=20n nfin=1\n.ends other\n" + CELL + "\n"
    varied = mismatch.vary_cell(netlist, "pair", 5, 0.015)
    assert "nx A B B B nmos_lvt l=20n nfin=1\n" in varied
    assert len(mismatch.shifts(varied)) == 4
    assert mismatch.shifts(varied) == mismatch.shifts(mismatch.vary(CELL, 5, 0.015))


@pytest.mark.parametrize("text", [
    "n1 d g s nmos_lvt l=20n",
    "n1 d g s b nmos_lvt l=20n nfin",
    "n1 d g s b nmos_lvt l=20n nfin=2 delvtrand=0.01",
    "n1 d g s b nmos_lvt l=20n\n+ nfin=2",
    "n1 d g s b 4 l=20n nfin=2",
    "* no devices\nr1 a b 1k",
    "",
])
def test_garbled_input_fails(text):
    with pytest.raises(ValueError):
        mismatch.vary(text, 1, 0.015)


def test_bad_sigma_or_type_fails():
    with pytest.raises(ValueError):
        mismatch.vary(CELL, 1, -0.001)
    with pytest.raises(ValueError):
        mismatch.vary(CELL.encode(), 1, 0.015)


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        mismatch.vary_cell(CELL, "thcp", 1, 0.015)
    with pytest.raises(ValueError):
        mismatch.vary_cell(CELL.replace(".ends pair", ""), "pair", 1, 0.015)


def test_worst_seed_in_either_order():
    assert mismatch.worst({1: -52.0, 2: -45.2}) == (2, -45.2)
    assert mismatch.worst({2: -45.2, 1: -52.0}) == (2, -45.2)
    assert mismatch.worst({3: 0.4e-12, 7: 0.99e-12, 9: 0.2e-12}) == (7, 0.99e-12)


@pytest.mark.parametrize("figures", [{}, {1: float("nan")}, {1: -50.0, 2: None}, {1: "-50"}])
def test_worst_seed_refuses_garbled_figures(figures):
    with pytest.raises(ValueError):
        mismatch.worst(figures)
