import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from osc import TREF, current_drift, delivered_current, window_mean  # noqa: E402
from tileclk.spice import SimulationError  # noqa: E402


def write(path, time, current):
    path.write_text("".join(f"{t:.9g} {i:.9g}\n" for t, i in zip(time, current)))
    return path


def test_ripple_over_whole_periods_averages_out(tmp_path):
    time = np.linspace(0, 100e-9, 2001)
    current = -10e-6 - 3e-6 * np.sin(2 * np.pi * time / 4e-9)
    assert delivered_current(write(tmp_path / "b.dat", time, current)) == pytest.approx(10e-6, rel=1e-3)


def test_uneven_steps_are_weighted_by_time(tmp_path):
    # 1 ns at 4 uA then 3 ns at 12 uA, sampled at unequal steps
    time = np.array([0, 0.2e-9, 1e-9, 1e-9 + 1e-15, 4e-9])
    current = -np.array([4e-6, 4e-6, 4e-6, 12e-6, 12e-6])
    assert delivered_current(write(tmp_path / "b.dat", time, current)) == pytest.approx(10e-6, rel=1e-3)


def test_sourced_current_keeps_its_sign(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    assert delivered_current(write(tmp_path / "b.dat", time, np.full(11, 5e-6))) == pytest.approx(-5e-6)


@pytest.mark.parametrize("text", ["", "0 1e-6\n", "0 x\n1e-9 y\n"])
def test_missing_or_garbled_file_fails(tmp_path, text):
    path = tmp_path / "b.dat"
    path.write_text(text)
    with pytest.raises(SimulationError):
        delivered_current(path)


def test_absent_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        delivered_current(tmp_path / "none.dat")


# Window averages and the settled check

def test_window_mean_cuts_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 4.0, 6.0])
    # the ramp 2 t averaged from 0.5 to 2.5 is 3
    assert window_mean(time, value, 0.5, 2.5) == pytest.approx(3.0, rel=1e-12)


def test_settled_current_shows_no_drift(tmp_path):
    time = np.linspace(0, 30 * TREF, 6001)
    current = -10e-6 - 2e-6 * np.sin(2 * np.pi * time / TREF)
    assert abs(current_drift(write(tmp_path / "b.dat", time, current))) < 1e-6


def test_rising_current_drifts_up(tmp_path):
    # 1% a span of 12 REF cycles: the spans from 6 and 18 cycles average 1.01 and 1.02 of 10 uA
    time = np.linspace(0, 30 * TREF, 6001)
    current = -10e-6 * (1 + 0.01 * time / (12 * TREF))
    drift = current_drift(write(tmp_path / "b.dat", time, current))
    assert drift == pytest.approx(1.02 / 1.01 - 1, rel=1e-3)


def test_falling_current_drifts_down(tmp_path):
    time = np.linspace(0, 30 * TREF, 6001)
    current = -10e-6 * (1 - 0.01 * time / (12 * TREF))
    assert current_drift(write(tmp_path / "b.dat", time, current)) < -0.009


def test_drift_needs_two_spans(tmp_path):
    time = np.linspace(0, 20 * TREF, 401)
    with pytest.raises(SimulationError):
        current_drift(write(tmp_path / "b.dat", time, np.full(401, -10e-6)))


def test_drift_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "b.dat"
    path.write_text("0 x\n1e-9 y\n")
    with pytest.raises(SimulationError):
        current_drift(path)
