"""Tests of the CINT leak run of the block characterisation."""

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


def fake_run(found, leak_at):
    """ngspice as the leak deck's operating points would answer, with leak_at(vint) drawn out of VINT."""
    def run(deck, name, folder, outputs=(), tstop=None, nice=0):
        found["deck"] = deck
        vints = np.array([float(v) for v in re.findall(r"^alter vforce (\S+)$", deck, re.M)])
        currents = [-leak_at(v) for v in vints]
        zeros = np.zeros_like(vints)
        np.savetxt(Path(folder) / outputs[0], np.column_stack([zeros, vints, zeros, currents]))
        return "", 0.5
    return run


class Cpu:
    nice = 0
    seconds = 0.0

    def add(self, seconds):
        self.seconds += seconds


def test_deck_rests_the_dac_and_idles_the_pump():
    deck = blocks.leak_deck(WHERE, [(8, 0.2), (31, 0.3), (55, 0.4)], 0.33, 0.31, "leak.txt")
    assert re.search(r"^vpre_in pre_s 0 0$", deck, re.M)
    assert re.search(r"^xdac vpre5 vpre4 vpre3 vpre2 vpre1 vpre0 pre vpre vdd 0 vpre$", deck, re.M)
    assert re.search(r"^xcp up upb dn dnb icp3 icp2 icp1 icp0 vbn vbp pre vpre vint vdd 0 cp$", deck, re.M)
    assert re.search(r"^vup up 0 0$", deck, re.M) and re.search(r"^vdn dn 0 0$", deck, re.M)
    assert re.search(r"^vupb upb 0 0.665$", deck, re.M) and re.search(r"^vdnb dnb 0 0.665$", deck, re.M)
    # each VINT with its own code on the DAC's inputs, 55 being 110111
    steps = deck[deck.index("set appendwrite"):]
    assert re.findall(r"^alter vforce (\S+)$", steps, re.M) == ["0.200000", "0.300000", "0.400000"]
    last = steps[steps.index("alter vforce 0.300000"):steps.index("alter vforce 0.400000")]
    assert [re.search(rf"^alter vvpre{bit} (\S+)$", last, re.M).group(1) for bit in range(6)] == \
        ["0.665", "0.665", "0.665", "0", "0.665", "0.665"]
    assert steps.count("\nop\n") == 3


def test_leak_is_read_at_its_largest_over_the_inner_codes(monkeypatch, tmp_path):
    found = {}
    monkeypatch.setattr(blocks, "run", fake_run(found, lambda v: 2e-9 + 20e-9 * (v - 0.2)))
    cpu = Cpu()
    leak = blocks.leak(WHERE, tmp_path, cpu, DAC, 0.33, 0.31)
    high = DAC[model.DAC_CODES - 1 - model.INNER_MARGIN]
    assert leak == pytest.approx(2e-9 + 20e-9 * (high - 0.2), rel=1e-5)
    assert f"alter vforce {DAC[model.INNER_MARGIN]:.6f}" in found["deck"]
    assert cpu.seconds == 0.5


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
        zeros = np.zeros(3)
        np.savetxt(Path(folder) / outputs[0], np.column_stack([zeros, [0.0, 0.1, 0.2], zeros, [-1e-9] * 3]))
        return "", 0.5
    monkeypatch.setattr(blocks, "run", run)
    with pytest.raises(SimulationError):
        blocks.leak(WHERE, tmp_path, Cpu(), DAC, 0.33, 0.31)


def test_garbled_leak_file_fails(monkeypatch, tmp_path):
    def run(deck, name, folder, outputs=(), tstop=None, nice=0):
        (Path(folder) / outputs[0]).write_text("0 0.2 0 -1e-9\n0 0.3 0 nan\n0 0.4 0 -1e-9\n")
        return "", 0.5
    monkeypatch.setattr(blocks, "run", run)
    with pytest.raises(SimulationError):
        blocks.leak(WHERE, tmp_path, Cpu(), DAC, 0.33, 0.31)
