"""Tests of the loop bench's run length from the model."""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop  # noqa: E402
from tileclk import measure, model  # noqa: E402

BLOCKS = model.Blocks.nominal()


@pytest.fixture(scope="module")
def setting():
    return model.calibrate(BLOCKS, loop.N)


def shortest(blocks, setting, vint):
    """Cycles of the shortest model run that shows its window, by the window finder on each length."""
    predicted = model.transient(blocks, loop.N, setting, vint, loop.PHASE_STEP, loop.PLAN_CYCLES)
    for end in range(2, predicted.size + 1):
        times = np.arange(end) * loop.TREF
        try:
            measure.settled_window(times, predicted[:end], loop.SETTLED_TOLERANCE, loop.SETTLED_WINDOW)
            return end
        except measure.MeasureError:
            pass
    return None


def test_run_holds_the_models_window_with_margin(setting):
    vint = float(BLOCKS.dac[setting.vpre])
    end = shortest(BLOCKS, setting, vint)
    cycles = loop.run_cycles(BLOCKS, setting, vint)
    assert cycles == max(int(np.ceil(end * (1 + loop.PLAN_MARGIN))), loop.PLAN_LEAST)
    assert end * loop.TREF > loop.SETTLED_WINDOW


def test_run_is_longer_for_a_slower_loop(setting):
    vint = float(BLOCKS.dac[setting.vpre])
    slower = replace(BLOCKS, thcp_gain={n: gain / 2 for n, gain in BLOCKS.thcp_gain.items()})
    assert loop.run_cycles(slower, setting, vint) > loop.PLAN_LEAST >= loop.run_cycles(BLOCKS, setting, vint)


def test_run_is_never_shorter_than_the_least(setting):
    # a start at the lock voltage settles within a few cycles in the model
    vint = model.vint_for(BLOCKS, setting.band, loop.TARGET)
    assert shortest(BLOCKS, setting, vint) * (1 + loop.PLAN_MARGIN) < loop.PLAN_LEAST
    assert loop.run_cycles(BLOCKS, setting, vint) == loop.PLAN_LEAST


def test_run_fails_where_the_model_never_settles(setting):
    # with no integral path the preset's frequency error holds a phase error that never settles
    vint = float(BLOCKS.dac[setting.vpre]) - 0.02
    stuck = replace(BLOCKS, pump_up=1e-12, pump_dn=1e-12)
    with pytest.raises(model.ModelError):
        loop.run_cycles(stuck, setting, vint)
