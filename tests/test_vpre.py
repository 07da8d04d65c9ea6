"""Tests of the preset DAC bench's curve and settling measurements."""

import sys
from pathlib import Path

import re

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from vpre import (CODES, LEAK_POINTS, largest, leak_deck, leak_levels, leak_window, read_rows, release_step,  # noqa: E402
                  settle_error_lsb,
                  transfer_figures, worst_leak)
from tileclk import dac  # noqa: E402
from tileclk.measure import MeasureError  # noqa: E402
from tileclk.spice import SimulationError  # noqa: E402

LOW = 0.2
HIGH = 0.45
LSB = (HIGH - LOW) / (CODES - 1)
NS = 1e-9


def curve_from_steps(steps):
    return LOW + LSB * np.concatenate([[0.0], np.cumsum(steps)])


# Transfer curve

def test_ideal_curve():
    figures = transfer_figures(np.linspace(LOW, HIGH, CODES))
    assert figures["lsb"] == pytest.approx(LSB, rel=1e-12)
    assert figures["low"] == pytest.approx(LOW)
    assert figures["high"] == pytest.approx(HIGH)
    assert figures["dnl"] == pytest.approx(0, abs=1e-9)
    assert figures["step_min"] == pytest.approx(1, rel=1e-9)


@pytest.mark.parametrize("wide, narrow", [(1.5, 0.5), (0.5, 1.5)])
def test_wide_and_narrow_step_in_both_orders(wide, narrow):
    steps = np.ones(CODES - 1)
    steps[31], steps[32] = wide, narrow
    figures = transfer_figures(curve_from_steps(steps))
    assert figures["lsb"] == pytest.approx(LSB, rel=1e-12)
    assert figures["dnl"] == pytest.approx(0.5, rel=1e-9)
    assert figures["step_min"] == pytest.approx(0.5, rel=1e-9)


def test_falling_step_is_negative():
    steps = np.ones(CODES - 1)
    steps[10], steps[11] = -0.2, 2.2
    figures = transfer_figures(curve_from_steps(steps))
    assert figures["step_min"] == pytest.approx(-0.2, rel=1e-9)
    assert figures["dnl"] == pytest.approx(1.2, rel=1e-9)


def test_falling_curve_fails():
    with pytest.raises(MeasureError):
        transfer_figures(np.linspace(HIGH, LOW, CODES))


@pytest.mark.parametrize("volts", [np.linspace(LOW, HIGH, CODES - 1), np.linspace(LOW, HIGH, 2 * CODES), []])
def test_wrong_length_fails(volts):
    with pytest.raises(MeasureError):
        transfer_figures(volts)


def test_nan_in_curve_fails():
    volts = np.linspace(LOW, HIGH, CODES)
    volts[5] = np.nan
    with pytest.raises(MeasureError):
        transfer_figures(volts)


# Settling

def exponential(start, final, tau, t_start=1 * NS, stop=40 * NS):
    t = np.linspace(0, stop, 40001)
    v = np.where(t < t_start, start, final + (start - final) * np.exp(-(t - t_start) / tau))
    return t, v


@pytest.mark.parametrize("start, final", [(HIGH, LOW), (LOW, HIGH)])
def test_settling_of_known_exponential(start, final):
    tau = 6 * NS
    t, v = exponential(start, final, tau)
    expected = abs(start - final) * np.exp(-32 / 6) / LSB
    assert settle_error_lsb(t, v, 1 * NS, final, LSB) == pytest.approx(expected, rel=1e-4)


def test_settling_reads_at_the_delay_after_the_edge():
    t, v = exponential(HIGH, LOW, 6 * NS, t_start=2 * NS)
    late = settle_error_lsb(t, v, 2 * NS, LOW, LSB)
    early = settle_error_lsb(t, v, 1 * NS, LOW, LSB)
    assert early == pytest.approx(late * np.exp(1 / 6), rel=1e-4)


def test_wave_short_of_the_delay_fails():
    t, v = exponential(HIGH, LOW, 6 * NS, stop=30 * NS)
    with pytest.raises(MeasureError):
        settle_error_lsb(t, v, 1 * NS, LOW, LSB)


@pytest.mark.parametrize("garble", ["nan", "length", "empty"])
def test_garbled_wave_fails(garble):
    t, v = exponential(HIGH, LOW, 6 * NS)
    if garble == "nan":
        v[100] = np.nan
    elif garble == "length":
        v = v[:-1]
    else:
        t, v = t[:0], v[:0]
    with pytest.raises(MeasureError):
        settle_error_lsb(t, v, 1 * NS, LOW, LSB)


def test_zero_lsb_fails():
    t, v = exponential(HIGH, LOW, 6 * NS)
    with pytest.raises(MeasureError):
        settle_error_lsb(t, v, 1 * NS, LOW, 0.0)


# Operating point rows

def test_rows_of_appended_operating_points(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text(" 1.0 0.20 1.0 -1.0e-3\n 2.0 0.25 2.0 -1.1e-3\n")
    volts, supply = read_rows(path, 2)
    assert np.allclose(volts, [0.20, 0.25])
    assert np.allclose(supply, [-1.0e-3, -1.1e-3])


@pytest.mark.parametrize("text", ["", " 1.0 0.20 1.0 -1.0e-3\n", " 1.0 0.20 1.0\n 2.0 0.25 2.0\n", "1.0 abc 1.0 2.0\n"])
def test_missing_or_garbled_rows_fail(tmp_path, text):
    path = tmp_path / "curve.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_rows(path, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_rows(tmp_path / "none.txt", 2)


# Leak with the preset off

def test_leak_window_widens_to_the_dac():
    assert leak_window(0.19, 0.4275) == (0.19, HIGH)
    assert leak_window(0.21, 0.4725) == (LOW, 0.4725)
    assert leak_window(0.2, 0.45) == (LOW, HIGH)


@pytest.mark.parametrize("current", [[-1e-9, -3e-9, 2e-9], [2e-9, -3e-9, -1e-9], [3e-9, -1e-9, -2e-9]])
def test_worst_leak_is_the_largest_magnitude_in_any_order(current):
    assert worst_leak([0.2, 0.3, 0.45], current, (LOW, HIGH)) == pytest.approx(3e-9)


def test_sweep_short_of_the_window_fails():
    with pytest.raises(MeasureError):
        worst_leak([0.2, 0.3, 0.4], [1e-9, 2e-9, 3e-9], (LOW, HIGH))
    with pytest.raises(MeasureError):
        worst_leak([0.25, 0.3, 0.45], [1e-9, 2e-9, 3e-9], (LOW, HIGH))


@pytest.mark.parametrize("vint, current", [([0.2, 0.45], [1e-9]), ([], []), ([0.2, 0.45], [np.nan, 1e-9]),
                                           ([0.2], [1e-9])])
def test_garbled_leak_sweep_fails(vint, current):
    with pytest.raises(MeasureError):
        worst_leak(vint, current, (LOW, HIGH))


def test_leak_deck_holds_every_level_with_the_preset_off():
    where = {"name": "ff", "vdd": 0.735, "header": "/h.spice", "netlist": "/n.spice"}
    levels = leak_levels((0.21, 0.4736))
    assert len(levels) == LEAK_POINTS and levels[0] == 0.21 and levels[-1] == pytest.approx(0.4736)
    deck, ends = leak_deck(where, levels, "leak.txt")
    assert len(ends) == LEAK_POINTS
    assert re.search(r"^vpre_in pre_s 0 0$", deck, re.M)
    assert re.search(r"^\.options method=gear$", deck, re.M)
    assert re.search(rf"^\.tran 1n {ends[-1]:.9g} 0 ", deck, re.M)
    assert all(re.search(rf"^vvpre{bit} vpre{bit}_s 0 0$", deck, re.M) for bit in range(6))
    found = re.search(r"^vforce vint 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    times, volts = [float(value) for value in found[0::2]], [float(value) for value in found[1::2]]
    assert [np.interp(end, times, volts) for end in ends] == pytest.approx(levels, abs=1e-6)
    assert np.all(np.diff(times) > 0)


# VINT step at the preset's release

VDD = 0.7


def release_wave(step, fall=10 * NS, edge=20e-12, stop=14 * NS):
    """PRE falls at fall; VINT sits at 0.33 V and moves by step over the 100 ps after it."""
    t = np.linspace(0, stop, 14001)
    pre = np.interp(t, [0, fall - edge / 2, fall + edge / 2, stop], [VDD, VDD, 0, 0])
    vint = 0.33 + step * np.clip((t - fall) / 100e-12, 0, 1)
    return t, pre, vint


@pytest.mark.parametrize("step", [0.3e-3, -0.9e-3])
def test_release_step_of_known_size_and_sign(step):
    t, pre, vint = release_wave(step)
    assert release_step(t, pre, vint, VDD / 2) == pytest.approx(step, rel=1e-6)


def test_release_step_reads_after_the_fall_not_before():
    t, pre, vint = release_wave(1e-3)
    vint = vint + np.where(t < 9.9 * NS, 5e-3, 0.0)  # a move long before the fall is not the release
    assert release_step(t, pre, vint, VDD / 2) == pytest.approx(1e-3, rel=1e-6)


def test_release_step_without_a_fall_fails():
    t, _, vint = release_wave(1e-3)
    with pytest.raises(MeasureError):
        release_step(t, np.full_like(t, VDD), vint, VDD / 2)


def test_release_step_with_two_falls_fails():
    t, pre, vint = release_wave(1e-3)
    pre = np.where((t > 2 * NS) & (t < 3 * NS), 0.0, pre)
    with pytest.raises(MeasureError):
        release_step(t, pre, vint, VDD / 2)


def test_release_wave_short_of_the_reading_fails():
    t, pre, vint = release_wave(1e-3, stop=11 * NS)
    with pytest.raises(MeasureError):
        release_step(t, pre, vint, VDD / 2)


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_garbled_release_wave_fails(garble):
    t, pre, vint = release_wave(1e-3)
    if garble == "nan":
        vint[7000] = np.nan
    else:
        vint = vint[:-5]
    with pytest.raises(MeasureError):
        release_step(t, pre, vint, VDD / 2)


def test_largest_keeps_the_sign_in_either_order():
    assert largest([0.1e-3, -0.4e-3, 0.2e-3]) == pytest.approx(-0.4e-3)
    assert largest([0.2e-3, -0.4e-3, 0.1e-3][::-1]) == pytest.approx(-0.4e-3)
    assert largest([0.5e-3, -0.4e-3]) == pytest.approx(0.5e-3)
    assert largest([-0.4e-3, 0.5e-3]) == pytest.approx(0.5e-3)


@pytest.mark.parametrize("values", [[], [np.nan, 1e-3]])
def test_largest_of_nothing_or_nan_fails(values):
    with pytest.raises(MeasureError):
        largest(values)


def test_settle_deck_releases_pre_where_asked():
    where = {"name": "tt", "vdd": 0.7, "header": "/h.spice", "netlist": "/n.spice"}
    deck = dac.settle_deck(where, 31, 0.45, 36e-9, "s.txt", t_release=33.5e-9)
    found = re.search(r"^vpre_in pre_s 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    times, volts = [float(value) for value in found[0::2]], [float(value) for value in found[1::2]]
    assert np.interp([0.5e-9, 2e-9, 33.4e-9, 33.6e-9, 35e-9], times, volts) == pytest.approx([0, 0.7, 0.7, 0, 0])
    plain = dac.settle_deck(where, 31, 0.45, 36e-9, "s.txt")
    assert re.search(r"^vpre_in pre_s 0 pwl\(0 0 \S+ 0 \S+ 0\.7\)$", plain, re.M)


@pytest.mark.parametrize("release", [0.5e-9, 36e-9, 40e-9])
def test_settle_deck_refuses_a_release_outside_the_run(release):
    where = {"name": "tt", "vdd": 0.7, "header": "/h.spice", "netlist": "/n.spice"}
    with pytest.raises(ValueError):
        dac.settle_deck(where, 31, 0.45, 36e-9, "s.txt", t_release=release)
