"""Tests of the loop bench's rule for ending the closed loop once it has settled."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop  # noqa: E402

VDD = 0.7
T_LOOP = 20e-9
T_FIRST = T_LOOP + loop.TREF / 4
# REF a hair slow, so that ten periods span clearly more than the 40 ns window
PERIOD = loop.TREF * (1 + 1e-6)


def square(rises, t_stop, ramp=10e-12):
    """A 50% square wave whose rising crossings of VDD/2 fall exactly on rises."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + loop.TREF / 2
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, VDD), (fall - ramp / 2, VDD), (fall + ramp / 2, 0.0)]
    points.append((t_stop, 0.0))
    t, v = np.array(sorted(points)).T
    return t, v


def waves(errors, t_stop):
    """REF rising every PERIOD from the close, DIV each error after it, on one time base."""
    rises = T_FIRST + PERIOD * np.arange(len(errors))
    t_ref, ref = square(rises, t_stop)
    t_div, div = square(rises + np.asarray(errors), t_stop)
    t = np.union1d(t_ref, t_div)
    return [t, np.zeros_like(t), np.interp(t, t_ref, ref), np.interp(t, t_div, div)]


def end_of(cycles):
    return T_FIRST + (cycles + 0.5) * loop.TREF


def settled_after(k, count, before=10e-12, after=0.3e-12):
    errors = np.full(count, before)
    errors[k:] = after * (-1) ** np.arange(count - k)
    return errors


def test_ends_at_the_comparisons_last_cycle_when_settled_early():
    # settled from edge 30, so the window is there by edge 40, but the model comparison needs 60 errors
    errors = settled_after(30, 90)
    end = loop.stop_rule(VDD, T_LOOP)(waves(errors, end_of(89)))
    assert end == pytest.approx(end_of(loop.CYCLES - 1))


def test_ends_once_a_late_window_spans_forty_ns():
    # settled from edge 55, so 40 ns of window first holds at edge 65
    errors = settled_after(55, 90)
    end = loop.stop_rule(VDD, T_LOOP)(waves(errors, end_of(89)))
    assert end == pytest.approx(end_of(65))


def test_window_is_read_only_on_edges_before_the_end():
    errors = settled_after(55, 90)
    rises = T_FIRST + PERIOD * np.arange(90)
    assert not loop.settled_by(rises, rises + errors, end_of(64))
    assert loop.settled_by(rises, rises + errors, end_of(65))


def test_no_end_while_the_run_is_short_of_it():
    # the same run seen at edge 64 gives no end yet, and the next look gives edge 65
    errors = settled_after(55, 90)
    rule = loop.stop_rule(VDD, T_LOOP)
    seen = waves(errors, end_of(89))
    early = [wave[seen[0] <= end_of(64) + 1e-9] for wave in seen]
    assert rule(early) is None
    assert rule(seen) == pytest.approx(end_of(65))


def test_no_end_for_a_run_that_never_settles():
    errors = 1.5e-12 * (-1) ** np.arange(loop.MOST_CYCLES + 1)
    assert loop.stop_rule(VDD, T_LOOP)(waves(errors, end_of(loop.MOST_CYCLES))) is None


def test_a_cycle_slip_gives_no_end():
    errors = settled_after(30, 90)
    rises = T_FIRST + PERIOD * np.arange(90)
    div = np.delete(rises + errors, 45)
    assert not loop.settled_by(rises, div, end_of(89))


def test_no_edges_gives_no_end():
    t = np.linspace(T_LOOP, end_of(70), 1000)
    assert loop.stop_rule(VDD, T_LOOP)([t, t * 0, t * 0, t * 0]) is None
