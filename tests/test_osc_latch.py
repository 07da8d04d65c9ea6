"""The osc bench's latch run: the fallback start and the check that the ring began in the latch."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import osc  # noqa: E402
from tileclk.spice import SimulationError  # noqa: E402

WHERE = {"name": "tt", "vdd": 0.7, "iunit": 10e-6, "header": "header.spice", "netlist": "cells.spice"}
FAILED_START = "Error: The operating point could not be simulated successfully.\n"


def fake_runs(monkeypatch, tmp_path, outcomes):
    """Replace ngspice by a list of outcomes: a log text to fail with, or (apart, recover) to pass."""
    decks = []

    def run(deck, name, folder, **_):
        decks.append(deck)
        outcome = outcomes.pop(0)
        if isinstance(outcome, str):
            (Path(folder) / f"{name}.log").write_text(outcome)
            raise SimulationError("failed", cpu=1.0)
        apart, recover = outcome
        return f"apart = {apart:.6e}\nrecover = {recover:.6e}\n", 2.0

    monkeypatch.setattr(osc, "run", run)
    return decks


def test_initial_conditions_that_solve_are_used(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, [(1.5e-9, 2.9e-9)])
    recover, cpu = osc.latch_recovery(WHERE, tmp_path, 3.7e-9)
    assert recover == pytest.approx(2.9e-9 - osc.LATCH_PULSE[1])
    assert cpu == 2.0
    assert "\n.ic v(p0)" in decks[0]


def test_failed_operating_point_retries_with_node_sets(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, [FAILED_START, (1.5e-9, 3.0e-9)])
    recover, cpu = osc.latch_recovery(WHERE, tmp_path, 3.7e-9)
    assert recover == pytest.approx(3.0e-9 - osc.LATCH_PULSE[1])
    assert cpu == 3.0
    assert "\n.nodeset v(p0)" in decks[1]


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, ["Error: measure recover failed\n", (1.5e-9, 3.0e-9)])
    with pytest.raises(SimulationError):
        osc.latch_recovery(WHERE, tmp_path, 3.7e-9)


def test_node_sets_that_fail_too_fail_the_run(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, [FAILED_START, FAILED_START])
    with pytest.raises(SimulationError):
        osc.latch_recovery(WHERE, tmp_path, 3.7e-9)


def test_ring_running_before_the_pulse_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, [(0.3e-9, 0.5e-9)])
    with pytest.raises(SimulationError, match="before the enable pulse"):
        osc.latch_recovery(WHERE, tmp_path, 3.7e-9)
