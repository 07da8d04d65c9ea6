"""Tests of the idle CINT leak run that gives the model its leak."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import blocks, model  # noqa: E402
from tileclk.spice import SimulationError  # noqa: E402

WHERE = {"name": "ss", "vdd": 0.665, "temp": 100.0, "header": "/h.spice", "netlist": "/n.spice", "dir": Path("."),
         "seed": "", "params": {"res_scale": 1.2, "cap_scale": 1.2, "wire_scale": 1.0}}
DAC = np.linspace(0.19, 0.44, model.DAC_CODES)
HOLD = blocks.LEAK_HOLD


def pwl_of(deck, name):
    found = re.search(rf"^{name} \S+ 0 pwl\((.*)\)$", deck, re.M)
    values = [float(value) for value in found.group(1).split()]
    return values[0::2], values[1::2]


def wave(deck, leak_at, tau=HOLD / 50, settle=None):
    """Time, VINT and forcing current as ngspice would give them, leak_at(vint) drawn out of VINT.

    After each ramp the current starts 1 nA off and decays with tau; settle, where given,
    replaces that decay with its own function of the time since the ramp.
    """
    times, levels = pwl_of(deck, "vforce")
    t = np.unique(np.concatenate([np.linspace(0, times[-1], 20001), times]))
    vint = np.interp(t, times, levels)
    starts = np.array(times[0::2])
    since = t - starts[np.searchsorted(starts, t, side="right") - 1]
    tail = settle(since) if settle else 1e-9 * np.exp(-since / tau)
    current = -np.array([leak_at(v) for v in vint]) + tail
    return t, vint, current


def fake_run(found, leak_at, **shape):
    def run(deck, name, folder, outputs=(), tstop=None, nice=0):
        found["deck"], found["tstop"] = deck, tstop
        t, vint, current = wave(deck, leak_at, **shape)
        np.savetxt(Path(folder) / outputs[0], np.column_stack([t, vint, t, current]))
        return "", 0.5
    return run


class Cpu:
    nice = 0
    seconds = 0.0

    def add(self, seconds):
        self.seconds += seconds


# Leak deck and run

def test_deck_rests_the_dac_and_idles_the_pump():
    deck, ends = blocks.leak_deck(WHERE, [(8, 0.2), (31, 0.3), (55, 0.4)], 0.33, 0.31, "leak.txt")
    assert re.search(r"^vpre_in pre_s 0 0$", deck, re.M)
    assert re.search(r"^xdac vpre5 vpre4 vpre3 vpre2 vpre1 vpre0 pre vpre vdd 0 vpre$", deck, re.M)
    assert re.search(r"^xcp up upb dn dnb icp3 icp2 icp1 icp0 vbn vbp pre vpre vint vdd 0 cp$", deck, re.M)
    assert re.search(r"^vup up 0 0$", deck, re.M) and re.search(r"^vdn dn 0 0$", deck, re.M)
    assert re.search(r"^vupb upb 0 0.665$", deck, re.M) and re.search(r"^vdnb dnb 0 0.665$", deck, re.M)
    assert re.search(r"^\.options method=gear$", deck, re.M)
    assert re.search(rf"^\.tran 1n {ends[-1]:.9g} 0 ", deck, re.M)

    # VINT held at each level, with its own code on the DAC's inputs; 55 is 110111
    times, levels = pwl_of(deck, "vforce")
    assert [np.interp(end, times, levels) for end in ends] == pytest.approx([0.2, 0.3, 0.4])
    bits = [np.interp(ends[2], *pwl_of(deck, f"vvpre{bit}")) for bit in range(6)]
    assert bits == pytest.approx([0.665, 0.665, 0.665, 0, 0.665, 0.665])
    assert np.interp(ends[0], *pwl_of(deck, "vvpre3")) == pytest.approx(0.665)
    assert np.interp(ends[0], *pwl_of(deck, "vvpre0")) == pytest.approx(0)


def test_leak_is_read_at_its_largest_over_the_inner_codes(monkeypatch, tmp_path):
    found = {}
    monkeypatch.setattr(blocks, "run", fake_run(found, lambda v: 2e-9 + 20e-9 * (v - 0.2)))
    cpu = Cpu()
    leak = blocks.leak(WHERE, tmp_path, cpu, DAC, 0.33, 0.31)
    high = DAC[model.DAC_CODES - 1 - model.INNER_MARGIN]
    assert leak == pytest.approx(2e-9 + 20e-9 * (high - 0.2), rel=1e-4)
    assert found["tstop"] == pytest.approx(3 * HOLD + 2 * blocks.LEAK_RAMP)
    assert cpu.seconds == 0.5


def test_leak_into_cint_keeps_its_sign(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "run", fake_run({}, lambda v: -1e-9 if v < 0.3 else 0.2e-9))
    assert blocks.leak(WHERE, tmp_path, Cpu(), DAC, 0.33, 0.31) == pytest.approx(-1e-9, rel=1e-4)


def test_leak_run_that_never_settles_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "run", fake_run({}, lambda v: 1e-10, settle=lambda since: 1e-9 * since / HOLD))
    with pytest.raises(SimulationError, match="still moved"):
        blocks.leak(WHERE, tmp_path, Cpu(), DAC, 0.33, 0.31)


def test_worst_leak_keeps_the_largest_in_either_order_and_its_sign():
    vints = [0.2, 0.3, 0.4]
    assert blocks.worst_leak(vints, [-1e-9, -3e-9, -8e-9]) == pytest.approx(8e-9)
    assert blocks.worst_leak(vints, [-8e-9, -3e-9, -1e-9]) == pytest.approx(8e-9)
    assert blocks.worst_leak(vints, [1e-9, 5e-9, -2e-9]) == pytest.approx(-5e-9)


@pytest.mark.parametrize("vints, currents", [
    ([0.2, 0.3, 0.4], [-1e-9, float("nan"), -2e-9]),
    ([0.2, 0.3], [-1e-9, -2e-9, -3e-9]),
    ([0.2], [-1e-9]),
])
def test_worst_leak_refuses_a_garbled_sweep(vints, currents):
    with pytest.raises(SimulationError):
        blocks.worst_leak(vints, currents)


def test_leak_run_that_held_vint_elsewhere_fails(monkeypatch, tmp_path):
    def run(deck, name, folder, outputs=(), tstop=None, nice=0):
        t, vint, current = wave(deck, lambda v: 1e-9)
        np.savetxt(Path(folder) / outputs[0], np.column_stack([t, vint - 0.1, t, current]))
        return "", 0.5
    monkeypatch.setattr(blocks, "run", run)
    with pytest.raises(SimulationError):
        blocks.leak(WHERE, tmp_path, Cpu(), DAC, 0.33, 0.31)


def test_garbled_leak_file_fails(monkeypatch, tmp_path):
    def run(deck, name, folder, outputs=(), tstop=None, nice=0):
        (Path(folder) / outputs[0]).write_text("0 0.2 0 -1e-9\n1e-6 0.3 1e-6 nan\n2e-6 0.4 2e-6 -1e-9\n")
        return "", 0.5
    monkeypatch.setattr(blocks, "run", run)
    with pytest.raises(SimulationError):
        blocks.leak(WHERE, tmp_path, Cpu(), DAC, 0.33, 0.31)
