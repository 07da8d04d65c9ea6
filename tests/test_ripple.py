"""Spur and periodic jitter of the settled loop, read from the model's frequency segments."""

import math
from dataclasses import replace

import numpy as np
import pytest

from tileclk import measure, model

T = model.TREF
F0 = 4e9


def square_ripple_spur(df):
    """Sideband of a ring at F0 +- df for half a period each: the triangle phase's fundamental, halved."""
    amplitude = 4 * df * T / math.pi
    return 20 * math.log10(amplitude / 2)


@pytest.mark.parametrize("df", [1e6, 2e6])
def test_half_period_steps_give_known_spur_and_jitter(df):
    spur, dj = model.ripple_figures([0.0, T / 2], [F0 + df, F0 - df], 16, first=0.0)
    assert spur == pytest.approx(square_ripple_spur(df), abs=0.1)
    # edges fall on the triangle's corners, so the pattern holds its whole swing
    assert dj == pytest.approx(df * (T / 2) / F0, rel=0.01)


def test_spur_rises_six_db_for_twice_the_step():
    low, _ = model.ripple_figures([0.0, T / 2], [F0 + 1e6, F0 - 1e6], 16)
    high, _ = model.ripple_figures([0.0, T / 2], [F0 + 2e6, F0 - 2e6], 16)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.05)


def test_edges_of_a_steady_ring():
    rises, falls = model.clock_edges([0.0], [F0], 2, first=0.25)
    assert rises.size == 32 and falls.size == 32
    assert np.allclose(np.diff(rises), 1 / F0)
    assert rises[0] == pytest.approx(0.75 / F0)
    assert falls[0] == pytest.approx(0.25 / F0)


def test_swapped_segments_move_the_pattern_not_its_size():
    _, one = model.ripple_figures([0.0, T / 4], [F0 + 3e6, F0 - 1e6], 16)
    _, other = model.ripple_figures([0.0, 3 * T / 4], [F0 - 1e6, F0 + 3e6], 16)
    assert one == pytest.approx(other, rel=0.1)


@pytest.mark.parametrize("starts, freqs", [
    ([], []),
    ([0.0, T / 2], [F0, math.nan]),
    ([T / 2, 0.0], [F0, F0]),
    ([1e-12, T / 2], [F0, F0]),
    ([0.0, T / 2], [F0, -F0]),
    ([0.0], [F0 * 1.01]),
])
def test_garbled_segments_fail(starts, freqs):
    with pytest.raises(model.ModelError):
        model.ripple_figures(starts, freqs, 16)


def test_clock_edges_must_alternate():
    with pytest.raises(model.ModelError):
        model.square_wave([1e-9, 2e-9], [3e-9, 4e-9])


def locked(offset):
    blocks = replace(model.Blocks.nominal(), thcp_offset=offset)
    return blocks, model.calibrate(blocks, 16)


def test_settled_loop_ripple_follows_the_offset_between_paths():
    """Kp times the offset times (1 - TPW/Tref) is the plan's pk-pk ripple for an offset between the paths."""
    for offset in (5e-12, -10e-12):
        blocks, setting = locked(offset)
        spur, dj = model.locked_ripple(blocks, 16, setting)
        kp, _ = model.gains(blocks, 16, setting)
        settled = model.phase_step(blocks, 16, setting, 0.0, 3000)[-1]
        pulse = blocks.ref_high - blocks.t_reset
        planned = kp * abs(settled - offset) * (1 - pulse / T)
        # edges sample the ripple's corners 62.5 ps apart, which reads up to a tenth low
        assert planned * 0.88 < dj <= planned * 1.01
    five_blocks, five_setting = locked(5e-12)
    ten_blocks, ten_setting = locked(10e-12)
    _, five = model.locked_ripple(five_blocks, 16, five_setting)
    _, ten = model.locked_ripple(ten_blocks, 16, ten_setting)
    assert ten == pytest.approx(2 * five, rel=0.02)


def test_zero_offset_between_paths_leaves_no_spur():
    blocks, setting = locked(0.0)
    spur, dj = model.locked_ripple(blocks, 16, setting)
    assert spur < -150 and dj < 1e-15


def test_spur_of_settled_loop_matches_its_jitter():
    """A ripple that reads x ps of jitter reads the spur of a triangle of that swing, within 1.5 dB."""
    blocks, setting = locked(8e-12)
    spur, dj = model.locked_ripple(blocks, 16, setting)
    amplitude = 8 / math.pi ** 2 * (2 * math.pi * F0 * dj) / 2
    assert spur == pytest.approx(20 * math.log10(amplitude / 2), abs=1.5)


def test_spur_measure_refuses_a_short_record():
    with pytest.raises(measure.MeasureError):
        model.ripple_figures([0.0, T / 2], [F0 + 1e6, F0 - 1e6], 16, periods=4)
