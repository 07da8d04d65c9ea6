"""Tests of the enable bench's window frequency and drift on edge trains with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from enable import drift_pct, window_frequency  # noqa: E402
from tileclk.measure import MeasureError  # noqa: E402

NS = 1e-9


def chirp(f_start, f_end, stop):
    """Rising edge times of a clock whose frequency moves linearly from f_start to f_end."""
    t = np.linspace(0, stop, 2_000_001)
    phase = f_start * t + 0.5 * (f_end - f_start) / stop * t ** 2
    return np.interp(np.arange(1, int(phase[-1])), phase, t)


def test_steady_clock_reads_its_frequency():
    edges = np.arange(1, 4001) / 4e9 + 3e-12
    assert window_frequency(edges, 100 * NS, 8 * NS) == pytest.approx(4e9, rel=1e-9)


def test_window_reads_the_local_frequency_of_a_chirp():
    edges = chirp(4.0e9, 3.9e9, 1000 * NS)
    assert window_frequency(edges, 0, 8 * NS) == pytest.approx(4.0e9 - 0.1e9 * 4 / 1000, rel=2e-4)
    assert window_frequency(edges, 992 * NS, 8 * NS) == pytest.approx(3.9e9 + 0.1e9 * 4 / 1000, rel=2e-4)


def test_drift_is_signed_and_in_percent():
    edges = chirp(4.0e9, 3.96e9, 1000 * NS)
    first = window_frequency(edges, 20 * NS, 8 * NS)
    last = window_frequency(edges, 980 * NS, 8 * NS)
    assert drift_pct(first, last) == pytest.approx(-0.96, abs=0.01)
    assert drift_pct(last, first) == pytest.approx(0.969, abs=0.01)


def test_clock_that_stops_inside_the_window_fails():
    edges = np.arange(1, 401) / 4e9
    with pytest.raises(MeasureError):
        window_frequency(edges, 96 * NS, 8 * NS)


def test_empty_window_fails():
    edges = np.arange(1, 401) / 4e9
    with pytest.raises(MeasureError):
        window_frequency(edges, 200 * NS, 8 * NS)


def test_garbled_edges_fail():
    edges = np.arange(1, 401) / 4e9
    with pytest.raises(MeasureError):
        window_frequency(edges[::-1], 10 * NS, 8 * NS)
    garbled = edges.copy()
    garbled[50] = np.nan
    with pytest.raises(MeasureError):
        window_frequency(garbled, 10 * NS, 8 * NS)
    with pytest.raises(MeasureError):
        drift_pct(0.0, 4e9)
    with pytest.raises(MeasureError):
        drift_pct(4e9, float("nan"))
