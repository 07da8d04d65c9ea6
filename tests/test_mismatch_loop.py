"""Tests of the mismatch loop bench: seed choice, VINT trim, start placement and end of the run."""

import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import mismatch as mismatch_bench  # noqa: E402
import mismatch_loop as bench  # noqa: E402
from tileclk import spice  # noqa: E402

VDD = 0.7
T_LOOP = 20e-9
T_FIRST = T_LOOP + bench.TREF / 4
PERIOD = bench.TREF * (1 + 1e-6)


def survey(spurs, zeros=None, settled=None):
    zeros = zeros if zeros is not None else {seed: (seed * 1e-12, -seed * 2e-12) for seed in spurs}
    settled = settled if settled is not None else {seed: seed * 0.5e-12 for seed in spurs}
    return mismatch_bench.Survey(None, {}, {}, (0.0, 0.0, 0.0), zeros=zeros, settled=settled, spurs=spurs)


# seed choice

@pytest.mark.parametrize("spurs", [{3: -40.0, 7: -36.6, 5: -45.2}, {5: -45.2, 7: -36.6, 3: -40.0}])
def test_worst_seed_is_the_largest_spur_in_either_order(spurs):
    assert bench.worst_seed(survey(spurs)) == (7, 7e-12, -14e-12)


def test_worst_seed_follows_the_figures_not_the_seed_number():
    assert bench.worst_seed(survey({3: -36.6, 7: -40.0}))[0] == 3


@pytest.mark.parametrize("spurs", [{}, {3: -40.0, 7: float("nan")}, {3: -40.0, 7: "-36"}])
def test_worst_seed_refuses_a_garbled_spur(spurs):
    with pytest.raises(ValueError):
        bench.worst_seed(survey(spurs, zeros={3: (0.0, 0.0), 7: (0.0, 0.0)}, settled={3: 0.0, 7: 0.0}))


def test_worst_seed_refuses_missing_or_garbled_zeros():
    with pytest.raises(ValueError):
        bench.worst_seed(survey({3: -40.0, 7: -36.6}, zeros={3: (0.0, 0.0)}))
    with pytest.raises(ValueError):
        bench.worst_seed(survey({3: -40.0, 7: -36.6}, zeros={3: (0.0, 0.0), 7: (float("inf"), 0.0)}))
    with pytest.raises(ValueError):
        bench.worst_seed(survey({3: -40.0, 7: -36.6}, settled={3: 0.0}))


# VINT trim

def ring(f0=4.1e9, gain=12e9, v0=0.4):
    """An open loop whose frequency is a line in VINT, with fixed edges."""
    calls = []

    def open_loop(vint):
        calls.append(vint)
        return f0 + gain * (vint - v0), np.array([1.0, 2.0]), np.array([0.5])

    return open_loop, calls


def test_trim_lands_on_the_target_with_a_wrong_first_gain():
    open_loop, calls = ring()
    target = 3.99e9
    vint, frequency, _, _, count = bench.trim(open_loop, 0.4, 6e9, target)
    assert abs(frequency / target - 1) < bench.TRIM_PPM * 1e-6
    assert vint == pytest.approx(0.4 + (target - 4.1e9) / 12e9, abs=1e-5)
    assert count == len(calls) <= 3


def test_trim_on_target_needs_one_run():
    open_loop, calls = ring()
    assert bench.trim(open_loop, 0.4, 12e9, 4.1e9)[4] == 1


def test_trim_refuses_a_ring_that_does_not_move():
    open_loop, _ = ring(gain=0.0)
    with pytest.raises(spice.SimulationError):
        bench.trim(open_loop, 0.4, 12e9, 4.0e9)


def test_trim_refuses_a_garbled_frequency():
    with pytest.raises(spice.SimulationError):
        bench.trim(lambda vint: (float("nan"), np.array([1.0, 2.0]), np.array([0.5])), 0.4, 12e9, 4.0e9)


# start placement

@pytest.mark.parametrize("error", [11.53e-12, -45.09e-12])
def test_start_places_the_second_div_edge_error_after_a_ref_edge(error):
    ref_edges = 1e-9 + bench.TREF * np.arange(10)
    div_edges = np.array([5.3e-9, 9.3e-9, 13.3e-9])
    shift, t_loop = bench.start(div_edges, ref_edges, error)
    t_ref = t_loop + bench.TREF / 4
    assert 0 <= shift < bench.TREF
    assert div_edges[1] + shift - t_ref == pytest.approx(error, abs=1e-18)
    assert ((t_ref - ref_edges[0]) / bench.TREF) % 1 == pytest.approx(0, abs=1e-9)


def test_start_refuses_a_run_without_a_second_div_edge():
    with pytest.raises(spice.SimulationError):
        bench.start(np.array([5.3e-9]), np.array([1e-9]), 0.0)


# end of the closed loop

def square(rises, t_stop, ramp=10e-12):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + bench.TREF / 2
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, VDD), (fall - ramp / 2, VDD), (fall + ramp / 2, 0.0)]
    points.append((t_stop, 0.0))
    t, v = np.array(sorted(points)).T
    return t, v


def waves(errors, t_stop):
    rises = T_FIRST + PERIOD * np.arange(len(errors))
    t_ref, ref = square(rises, t_stop)
    t_div, div = square(rises + np.asarray(errors), t_stop)
    t = np.union1d(t_ref, t_div)
    return [t, np.zeros_like(t), np.interp(t, t_ref, ref), np.interp(t, t_div, div)]


def end_of(cycles):
    return T_FIRST + (cycles + 0.5) * bench.TREF


def settled_after(k, count, before=5e-12, after=0.3e-12):
    """Errors that swing by before until edge k and by after from there on."""
    errors = before * (-1) ** np.arange(count)
    errors[k:] = after * (-1) ** np.arange(count - k)
    return errors


def test_ends_as_soon_as_the_window_spans_forty_ns():
    # settled from edge 12, so 40 ns of window first holds at edge 22
    end = bench.stop_rule(VDD, T_LOOP)(waves(settled_after(12, 40), end_of(39)))
    assert end == pytest.approx(end_of(22))


def test_a_run_settled_from_its_start_ends_after_ten_cycles():
    end = bench.stop_rule(VDD, T_LOOP)(waves(settled_after(0, 40), end_of(39)))
    assert end == pytest.approx(end_of(10))


def test_no_end_for_a_run_that_never_settles():
    errors = 1.5e-12 * (-1) ** np.arange(bench.MOST_CYCLES + 1)
    assert bench.stop_rule(VDD, T_LOOP)(waves(errors, end_of(bench.MOST_CYCLES))) is None


def test_a_cycle_slip_is_never_settled():
    errors = settled_after(5, 40)
    rises = T_FIRST + PERIOD * np.arange(40)
    assert not bench.settled_by(rises, np.delete(rises + errors, 20), end_of(39))


def test_no_edges_gives_no_end():
    t = np.linspace(T_LOOP, end_of(40), 1000)
    assert bench.stop_rule(VDD, T_LOOP)([t, t * 0, t * 0, t * 0]) is None


# proportional pulse

def ring_edges(depths, mean=4e9, first=0.3):
    """CLK rises of a ring that runs depth above mean in the first half of each REF cycle and depth
    below it in the second, so that each cycle holds mean * TREF periods."""
    edges, phase = [], first
    for k, depth in enumerate(depths):
        for half, rate in enumerate((mean + depth, mean - depth)):
            start = (k + half / 2) * bench.TREF
            end_phase = phase + rate * bench.TREF / 2
            crossings = np.arange(np.floor(phase) + 1, np.floor(end_phase) + 1)
            edges += list(start + (crossings - phase) / rate)
            phase = end_phase
    return np.array(edges), bench.TREF * np.arange(len(depths))


def test_advance_of_a_known_pulse():
    edges, t_ref = ring_edges([3e6] * 6)
    advance = bench.pulse_advance(edges, t_ref[:5])
    assert advance == pytest.approx(np.full(4, 3e6 / 4e9 * bench.TREF), rel=1e-6, abs=0)


def test_a_slowing_pulse_gives_a_negative_advance():
    edges, t_ref = ring_edges([-3e6] * 6)
    assert np.all(bench.pulse_advance(edges, t_ref[:5]) < 0)


def test_advance_refuses_a_cycle_without_edges():
    edges, t_ref = ring_edges([3e6] * 6)
    with pytest.raises(bench.measure.MeasureError):
        bench.pulse_advance(edges[(edges < 6e-9) | (edges > 8e-9)], t_ref[:5])
    with pytest.raises(bench.measure.MeasureError):
        bench.pulse_advance(edges[edges < 14e-9], t_ref[:5])


def test_line_zero_of_a_known_line():
    errors = np.array([3.6, 8.0, 12.5, 19.1]) * 1e-12
    slope, zero = bench.line_zero(errors, 0.0835 * (errors + 33.78e-12))
    assert slope == pytest.approx(0.0835)
    assert zero == pytest.approx(-33.78e-12, rel=1e-9, abs=0)
    slope, zero = bench.line_zero(errors, -2.14e6 * (errors - 9.64e-12))
    assert slope == pytest.approx(-2.14e6)
    assert zero == pytest.approx(9.64e-12, rel=1e-9, abs=0)


def test_line_zero_refuses_a_flat_or_garbled_line():
    with pytest.raises(bench.measure.MeasureError):
        bench.line_zero([1.0, 2.0, 3.0], [4.0, 4.0, 4.0])
    with pytest.raises(bench.measure.MeasureError):
        bench.line_zero([1.0, 2.0, float("nan")], [1.0, 2.0, 3.0])
    with pytest.raises(bench.measure.MeasureError):
        bench.line_zero([1.0, 2.0], [1.0, 2.0])


# run limit

def test_limit_holds_runs_to_the_count(monkeypatch):
    monkeypatch.setattr(spice, "_slots", None)
    spice.limit_runs(2)
    running, most, lock = [0], [0], threading.Lock()

    def one():
        with spice.slot():
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(0.02)
            with lock:
                running[0] -= 1

    threads = [threading.Thread(target=one) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2


def test_limit_refuses_no_runs(monkeypatch):
    monkeypatch.setattr(spice, "_slots", None)
    with pytest.raises(ValueError):
        spice.limit_runs(0)
