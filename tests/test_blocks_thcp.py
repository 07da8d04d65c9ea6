"""Tests of the THCP characterisation deck and its charge-gain fit."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import blocks, spice  # noqa: E402
from tileclk.spice import SimulationError  # noqa: E402

WHERE = {"name": "tt", "vdd": 0.7, "temp": 25.0, "header": "/h.spice", "netlist": "/n.spice", "dir": Path("."),
         "seed": "", "params": {"res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0}}
LEAD = 0.5e-9
START = 2e-9
STEP = 2e-12


def waves(errors_ps, charge_gain, offset, drop_div=None):
    """REF, DIV and I(vprop) as the deck would write them, with a known charge per second of error."""
    vdd = WHERE["vdd"]
    cycles = 2 * len(errors_ps)
    steps = round((START + cycles * blocks.TREF) / STEP)
    index = np.arange(steps)
    t = index * STEP
    ref = np.zeros_like(t)
    div = np.zeros_like(t)
    current = np.zeros_like(t)

    def span(begin, end):
        return (index >= round(begin / STEP)) & (index < round(end / STEP))

    for k in range(cycles):
        error = errors_ps[k // 2] * 1e-12
        t_ref = START + k * blocks.TREF
        ref[span(t_ref, t_ref + blocks.TREF / 2)] = vdd
        if k != drop_div:
            div[span(t_ref + error, t_ref + error + LEAD)] = vdd
        # the charge goes out of IPROP over 1 ns, so I(vprop) is negative for a late DIV
        current[span(t_ref + 0.5e-9, t_ref + 1.5e-9)] = -charge_gain * (error - offset) / 1e-9
    return t, ref, div, current


def fake_run(found, charge_gain=7.5e-5, offset=3e-12, drop_div=None):
    def run(deck, name, folder, outputs=(), tstop=None, nice=0):
        found["deck"] = deck
        found.setdefault("decks", []).append(deck)
        errors = [int(e) for e in re.search(r"errors \(([-0-9, ]+)\) ps", deck).group(1).split(",")]
        t, ref, div, current = waves(errors, charge_gain, offset, drop_div)
        table = np.column_stack([t, ref, t, div, t, current])
        np.savetxt(Path(folder) / outputs[0], table)
        return "", 1.0
    return run


def test_deck_carries_the_real_v2i_and_the_ring_load(monkeypatch, tmp_path):
    found = {}
    monkeypatch.setattr(blocks, "run", fake_run(found))
    blocks.thcp_gain(WHERE, tmp_path, spice.CpuLog(), LEAD, 5, 0.41234, 0.32)
    deck = found["deck"]
    assert re.search(r"^xv2i vint iprop iramp vbn en_ring vcp vcn vdd 0 v2i$", deck, re.M)
    assert re.search(r"^xthcp dive div ref rst en iramp vbn iprop_thcp vdd 0 thcp$", deck, re.M)
    assert "vvint vint 0 0.412340\n" in deck
    # the eight headers and footers of the ring, drains at mid-supply
    assert re.search(r"^nhead hd vcp vdd vdd pmos_lvt l=40n nfin=3168$", deck, re.M)
    assert re.search(r"^nfoot fd vcn 0 0 nmos_lvt l=40n nfin=2112$", deck, re.M)
    assert "vhead hd 0 0.35\n" in deck and "vfoot vdd fd 0.35\n" in deck
    # no ideal current source and no stand-in diode on IPROP or the ramp
    assert not re.search(r"^i", deck, re.M)
    assert "master" not in deck and "ramp_gate" not in deck


def test_two_decks_share_the_errors(monkeypatch, tmp_path):
    found = {}
    monkeypatch.setattr(blocks, "run", fake_run(found))
    blocks.thcp_gain(WHERE, tmp_path, spice.CpuLog(), LEAD, 0, 0.4, 0.32)
    titles = sorted(re.search(r"errors \(([-0-9, ]+)\) ps", deck).group(1) for deck in found["decks"])
    errors = sorted(int(e) for title in titles for e in title.split(","))
    assert len(titles) == 2
    assert errors == sorted(blocks.THCP_ERRORS_PS)


def test_charge_gain_and_offset_from_known_waves(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "run", fake_run({}, charge_gain=7.5e-5, offset=3e-12))
    result = blocks.thcp_gain(WHERE, tmp_path, spice.CpuLog(), LEAD, 0, 0.4, 0.32)
    assert result["charge_gain"] == pytest.approx(7.5e-5, rel=0.02)
    assert result["offset"] == pytest.approx(3e-12, abs=0.3e-12)
    # the largest charge is at the 400 ps points
    assert result["charge_limit"] == pytest.approx(7.5e-5 * 403e-12, rel=0.02)


def test_offset_sign_follows_the_waves(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "run", fake_run({}, charge_gain=4e-5, offset=-8e-12))
    result = blocks.thcp_gain(WHERE, tmp_path, spice.CpuLog(), LEAD, 0, 0.4, 0.32)
    assert result["charge_gain"] == pytest.approx(4e-5, rel=0.02)
    assert result["offset"] == pytest.approx(-8e-12, abs=0.3e-12)


def test_wrong_way_charge_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "run", fake_run({}, charge_gain=-7.5e-5))
    with pytest.raises(SimulationError):
        blocks.thcp_gain(WHERE, tmp_path, spice.CpuLog(), LEAD, 0, 0.4, 0.32)


def test_missing_div_edge_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "run", fake_run({}, drop_div=5))
    with pytest.raises(SimulationError):
        blocks.thcp_gain(WHERE, tmp_path, spice.CpuLog(), LEAD, 0, 0.4, 0.32)
