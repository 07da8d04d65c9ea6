"""Tests of the split loop bench's plan for the transistor run started in lock."""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import split_loop as loop  # noqa: E402
from tileclk import model, spice  # noqa: E402

BLOCKS = model.Blocks.nominal()


@pytest.fixture(scope="module")
def setting():
    return model.calibrate(BLOCKS, loop.N)


def entered(blocks, setting, step):
    predicted = model.phase_step(blocks, loop.N, setting, step, loop.PLAN_CYCLES)
    outside = np.flatnonzero(np.abs(predicted) > loop.PLAN_TOLERANCE)
    return outside[-1] + 1


@pytest.mark.parametrize("offset", [12e-12, -12e-12])
def test_plan_takes_the_side_that_enters_first(setting, offset):
    blocks = replace(BLOCKS, thcp_offset=offset)
    step, cycles = loop.locked_plan(blocks, setting)
    assert abs(step) == loop.LOCK_OFFSET
    assert entered(blocks, setting, step) < entered(blocks, setting, -step)
    assert cycles == entered(blocks, setting, step) + 11


def test_plan_sides_follow_the_offset(setting):
    up, _ = loop.locked_plan(replace(BLOCKS, thcp_offset=12e-12), setting)
    down, _ = loop.locked_plan(replace(BLOCKS, thcp_offset=-12e-12), setting)
    assert up == -down


def test_plan_fails_where_neither_side_enters(setting):
    with pytest.raises(spice.SimulationError, match="stays outside"):
        loop.locked_plan(replace(BLOCKS, thcp_offset=60e-12), setting)


def test_plan_rejects_garbled_blocks(setting):
    with pytest.raises(model.ModelError):
        loop.locked_plan(replace(BLOCKS, cint=float("nan")), setting)
