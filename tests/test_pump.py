"""Tests of the pump bench's zero crossing and its worst-of and sigma over seeds."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from pump import OFFSET_ERRORS, spread, zero_crossing  # noqa: E402
from tileclk.measure import MeasureError  # noqa: E402


def pump_charge(errors, up, down, reset):
    """Charge of an ideal PFD and pump: UP for reset plus any lead of REF, DN likewise."""
    errors = np.asarray(errors, dtype=float)
    return up * (reset + np.maximum(errors, 0)) - down * (reset + np.maximum(-errors, 0))


# Zero crossing

@pytest.mark.parametrize("up, down", [(1.2, 1.0), (1.0, 1.2), (1.0, 1.0)])
def test_zero_of_unequal_currents(up, down):
    reset = 35.0
    # the weaker current runs longer to balance
    expected = reset * (down - up) / min(up, down)
    charges = pump_charge(OFFSET_ERRORS, up, down, reset)
    assert zero_crossing(OFFSET_ERRORS, charges) == pytest.approx(expected, abs=1e-9)


def test_up_strong_gives_negative_offset():
    # more up current than down needs DIV ahead of REF to balance
    assert zero_crossing(OFFSET_ERRORS, pump_charge(OFFSET_ERRORS, 1.1, 1.0, 30.0)) == pytest.approx(-3.0)


def test_order_of_cycles_does_not_matter():
    errors = np.array(OFFSET_ERRORS, dtype=float)
    charges = pump_charge(errors, 1.0, 1.3, 40.0)
    shuffled = [3, 0, 4, 1, 2]
    assert zero_crossing(errors[shuffled], charges[shuffled]) == pytest.approx(zero_crossing(errors, charges))


def test_zero_on_a_measured_point():
    assert zero_crossing([-20, 0, 20], [-1.0, 0.0, 1.0]) == pytest.approx(0.0)


def test_falling_charge_fails():
    # UP and DN swapped
    with pytest.raises(MeasureError):
        zero_crossing(OFFSET_ERRORS, -pump_charge(OFFSET_ERRORS, 1.0, 1.0, 30.0))


def test_zero_outside_the_errors_fails():
    with pytest.raises(MeasureError):
        zero_crossing(OFFSET_ERRORS, pump_charge(OFFSET_ERRORS, 10.0, 1.0, 30.0))


@pytest.mark.parametrize("errors, charges", [
    ([-10, 0, 10], [-1.0, 0.5]),
    ([0], [1.0]),
    ([], []),
    ([-10, 0, 10], [-1.0, np.nan, 1.0]),
    ([-10, -10, 10], [-1.0, -0.5, 1.0]),
])
def test_garbled_sweep_fails(errors, charges):
    with pytest.raises(MeasureError):
        zero_crossing(errors, charges)


# Worst of the seeds and their sigma

@pytest.mark.parametrize("offsets, worst", [([1.0, -4.0, 3.0], -4.0), ([-1.0, 4.0, -3.0], 4.0),
                                            ([3.0, -4.0, 1.0], -4.0), ([-3.0, 4.0, -1.0], 4.0)])
def test_worst_keeps_its_sign_in_both_orders(offsets, worst):
    assert spread(offsets)[0] == worst


def test_mean_and_sample_sigma():
    worst, mean, sigma = spread([1.0, 3.0, 5.0, 7.0])
    assert worst == 7.0
    assert mean == pytest.approx(4.0)
    assert sigma == pytest.approx(np.sqrt(20 / 3))


def test_sigma_of_a_known_draw():
    values = np.random.default_rng(3).normal(2.0, 5.0, 20000)
    _, mean, sigma = spread(values)
    assert mean == pytest.approx(2.0, abs=0.1)
    assert sigma == pytest.approx(5.0, rel=0.02)


@pytest.mark.parametrize("offsets", [[], [2.0], [1.0, None, 2.0], [1.0, "x"], [1.0, np.inf], [[1.0, 2.0], [3.0, 4.0]]])
def test_garbled_offsets_fail(offsets):
    with pytest.raises(MeasureError):
        spread(offsets)
