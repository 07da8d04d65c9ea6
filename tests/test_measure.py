"""Tests of tileclk.measure on signals with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk.measure import (MeasureError, crossings, cycle_counts, dj_pp, dual_path, frequency, lock_time,
                             loop_fit, loop_gains, periodic_jitter, phase_errors, read_wave, settled_window, slope, spur_dbc, tail, tie)

F_CARRIER = 4e9
F_REF = 250e6
T_REF = 1 / F_REF
PS = 1e-12
NS = 1e-9


def time_grid(stop, uniform):
    if uniform:
        return np.arange(0, stop, 0.5 * PS)
    steps = np.random.default_rng(7).uniform(0.2 * PS, 1.0 * PS, int(stop / (0.6 * PS)))
    return np.cumsum(steps)


def last_100ns(t):
    return (t[-1] - 100 * NS, t[-1])


# Crossings

def test_crossings_triangle_rising_and_falling():
    t = np.array([0, 1, 2, 3, 4]) * NS
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(crossings(t, v, 0.3), [0.3 * NS, 2.3 * NS], rtol=0, atol=1e-21)
    assert np.allclose(crossings(t, v, 0.3, rising=False), [1.7 * NS, 3.7 * NS], rtol=0, atol=1e-21)


@pytest.mark.parametrize("uniform", [True, False])
def test_crossings_sine(uniform):
    t = time_grid(10 * NS, uniform)
    v = np.sin(2 * np.pi * 1e9 * t)
    rising = crossings(t, v, 0.5)
    falling = crossings(t, v, 0.5, rising=False)
    cycles = np.arange(10)
    assert np.allclose(rising, (cycles + 1 / 12) * NS, rtol=0, atol=0.01 * PS)
    assert np.allclose(falling, (cycles + 5 / 12) * NS, rtol=0, atol=0.01 * PS)


def test_crossings_reject_bad_time():
    with pytest.raises(MeasureError):
        crossings([0, 2e-12, 1e-12], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1e-12, 1e-12], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1e-12, 2e-12], [0, np.nan, 0], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1e-12, 2e-12], [0, 1], 0.5)


# Phase errors

REF_EDGES = np.arange(100) * T_REF + 3 * NS


@pytest.mark.parametrize("offset", [30 * PS, -30 * PS])
def test_phase_error_sign(offset):
    t_ref, errors = phase_errors(REF_EDGES, REF_EDGES + offset)
    assert np.array_equal(t_ref, REF_EDGES)
    assert np.allclose(errors, offset, rtol=0, atol=1e-18)


def test_phase_error_drops_unpaired_ends():
    div = REF_EDGES[5:95] + 100 * PS
    t_ref, errors = phase_errors(REF_EDGES, div)
    assert np.array_equal(t_ref, REF_EDGES[5:95])
    assert np.allclose(errors, 100 * PS, rtol=0, atol=1e-18)


def test_phase_error_cycle_slip_raises():
    with pytest.raises(MeasureError, match="slip"):
        phase_errors(REF_EDGES, np.delete(REF_EDGES, 50) + 20 * PS)
    with pytest.raises(MeasureError, match="slip"):
        phase_errors(REF_EDGES, np.sort(np.append(REF_EDGES, REF_EDGES[50] + T_REF / 2)))

    # DIV 1% slow drifts through half a REF cycle by edge 50
    slow = 3 * NS + np.arange(100) * T_REF * 1.01
    with pytest.raises(MeasureError, match="slip"):
        phase_errors(REF_EDGES, slow)


def test_phase_error_without_pairs_raises():
    with pytest.raises(MeasureError):
        phase_errors(REF_EDGES, [])


# Lock time

def settling(count=100):
    t_ref = np.arange(count) * T_REF
    errors = 100 * PS * (-0.8) ** np.arange(count)
    return t_ref, errors


def test_lock_time_of_decay():
    # 100 ps * 0.8**k first falls within 10 ps at k = 11
    t_ref, errors = settling()
    assert lock_time(t_ref, errors, t_ref[-1] + T_REF) == pytest.approx(11 * T_REF, abs=1e-15)


def test_lock_time_hold():
    # Lock at 44 ns, last edge at 192 ns
    t_ref, errors = settling(49)
    assert lock_time(t_ref, errors, 195 * NS) == pytest.approx(44 * NS, abs=1e-15)
    with pytest.raises(MeasureError, match="holds only"):
        lock_time(t_ref, errors, 193 * NS)


@pytest.mark.parametrize("kick", [12 * PS, -12 * PS])
def test_lock_time_relock(kick):
    t_ref, errors = settling()
    errors[60] = kick
    assert lock_time(t_ref, errors, t_ref[-1] + T_REF) == pytest.approx(61 * T_REF, abs=1e-15)


def test_lock_time_never_locks():
    t_ref, errors = settling()
    with pytest.raises(MeasureError, match="never locks"):
        lock_time(t_ref, np.full(100, 20 * PS), t_ref[-1] + T_REF)
    errors[-1] = -11 * PS
    with pytest.raises(MeasureError, match="never locks"):
        lock_time(t_ref, errors, t_ref[-1] + T_REF)


def test_lock_time_edges_stop_early():
    t_ref, errors = settling()
    with pytest.raises(MeasureError):
        lock_time(t_ref, errors, t_ref[-1] + 10 * T_REF)
    with pytest.raises(MeasureError):
        lock_time(np.delete(t_ref, 70), np.delete(errors, 70), t_ref[-1] + T_REF)


def test_lock_time_with_stopped_divider():
    t_ref = np.arange(88) * T_REF
    t_div, errors = phase_errors(t_ref, t_ref[:50] + 2 * PS)
    with pytest.raises(MeasureError, match="paired edges end"):
        lock_time(t_div, errors, t_ref[-1] + T_REF)


# Edge time error

def test_dj_of_sinusoidal_displacement():
    index = np.arange(400)
    displacement = 3 * PS * np.sin(2 * np.pi * index / 16)
    edges = 50 * NS + index / F_CARRIER + displacement

    # Over 25 periods the fitted line takes up about 0.1 ps of the sine, so DJ reads a little high
    assert np.allclose(tie(edges), displacement, rtol=0, atol=0.15 * PS)
    assert dj_pp(edges) == pytest.approx(6 * PS, abs=0.3 * PS)


def test_dj_of_frequency_offset():
    edges = 50 * NS + np.arange(400) / (F_CARRIER * 1.001)
    assert dj_pp(edges) < 1e-3 * PS


def test_tie_rejects_short_train():
    with pytest.raises(MeasureError):
        tie([0.0, 1e-10])



# Reference-periodic pattern

PATTERN = PS * np.array([0.4, 0.1, -0.3, -0.2, 0.0, 0.25, -0.1, -0.35, 0.05, 0.3, 0.0, -0.15, 0.2, -0.05, 0.1, -0.25])


def locked_clock(cycles, pattern=PATTERN, tail_ps=0.0, start=20 * NS):
    """CLK edges 16 a REF cycle with a pattern on each and a settling offset, and the REF edges."""
    ref = start + np.arange(cycles + 1) * T_REF
    index = np.arange(cycles * 16)
    edges = start + 30 * PS + index * T_REF / 16 + pattern[index % 16]
    edges = edges + tail_ps * PS * np.exp(-(edges - start) / (40 * NS))
    return edges, ref


def test_periodic_pattern_on_a_settling_tail():
    edges, ref = locked_clock(12, tail_ps=6.0)
    dj, drift, plain, pattern = periodic_jitter(edges, ref)
    assert dj == pytest.approx(np.ptp(PATTERN), abs=0.02 * PS)
    assert np.allclose(pattern, PATTERN - PATTERN.mean(), atol=0.02 * PS)
    assert drift > 0.3 * PS
    assert plain > drift


def test_periodic_pattern_scales_and_keeps_its_order():
    edges, ref = locked_clock(12, pattern=2 * PATTERN)
    dj, _, _, pattern = periodic_jitter(edges, ref)
    assert dj == pytest.approx(2 * np.ptp(PATTERN), abs=0.02 * PS)
    assert np.argmax(pattern) == 0 and np.argmin(pattern) == 7


def test_periodic_pattern_catches_a_swapped_edge():
    edges, ref = locked_clock(12)
    swapped = PATTERN.copy()
    swapped[[0, 7]] = swapped[[7, 0]]
    _, _, _, pattern = periodic_jitter(edges, ref)
    assert not np.allclose(pattern, swapped - swapped.mean(), atol=0.1 * PS)

    # a lost edge leaves a cycle short
    with pytest.raises(MeasureError):
        periodic_jitter(np.delete(edges, 40), ref)


def test_periodic_pattern_needs_a_whole_ref_cycle():
    edges, ref = locked_clock(1)
    with pytest.raises(MeasureError):
        periodic_jitter(edges[:12], ref)
    with pytest.raises(MeasureError):
        periodic_jitter(edges + T_REF / 2, ref[:1])


# Settled window

def decay(count, first_ps, ratio=0.5, offset_ps=3.0):
    k = np.arange(count)
    return 20 * NS + k * T_REF, (offset_ps + first_ps * ratio ** k) * PS


@pytest.mark.parametrize("first_ps", [16.0, -16.0])
def test_settled_window_of_a_known_decay(first_ps):
    # 16 * 0.5^k: the tail from k = 4 stays within 1 ps of its mean, the one from k = 3 does not
    t_ref, errors = decay(60, first_ps)
    start, span = settled_window(t_ref, errors)
    assert start == 4
    assert span == pytest.approx(55 * T_REF)


def test_settled_window_follows_the_tolerance():
    t_ref, errors = decay(60, 16.0)
    assert settled_window(t_ref, errors, tolerance=2.5 * PS)[0] == 3
    assert settled_window(t_ref, errors, tolerance=0.6 * PS)[0] == 5


def test_settled_window_needs_40_ns():
    t_ref, errors = decay(14, 16.0)
    with pytest.raises(MeasureError):
        settled_window(t_ref, errors)

    # a slow decay never holds 1 ps for 40 ns
    t_ref, errors = decay(100, 60.0, ratio=0.99)
    with pytest.raises(MeasureError):
        settled_window(t_ref, errors)


def test_settled_window_rejects_garbled_input():
    t_ref, errors = decay(60, 16.0)
    with pytest.raises(MeasureError):
        settled_window(t_ref, errors[:-1])
    with pytest.raises(MeasureError):
        settled_window(t_ref, np.where(np.arange(60) == 30, np.nan, errors))
    with pytest.raises(MeasureError):
        settled_window(t_ref[::-1], errors)

# Spurs

def phase_modulated(t, level_dbc, sharpness=None, f_carrier=F_CARRIER):
    beta = 2 * 10 ** (level_dbc / 20)
    phase = 2 * np.pi * f_carrier * t + beta * np.sin(2 * np.pi * F_REF * t)
    if sharpness is None:
        return np.sin(phase)
    return np.tanh(sharpness * np.sin(phase))


# Sharpness 50 gives edges of about 2 ps, where point sampling at 64 a cycle is off by several dB
@pytest.mark.parametrize("level", [-35, -45])
@pytest.mark.parametrize("uniform", [True, False])
@pytest.mark.parametrize("sharpness", [None, 8, 50])
def test_spur_of_phase_modulation(level, uniform, sharpness):
    t = time_grid(150 * NS, uniform)
    v = phase_modulated(t, level, sharpness)
    assert spur_dbc(t, v, F_CARRIER, F_REF, last_100ns(t)) == pytest.approx(level, abs=0.5)


@pytest.mark.parametrize("uniform", [True, False])
def test_spur_carrier_half_bin_off(uniform):
    t = time_grid(150 * NS, uniform)
    f_carrier = F_CARRIER + 5e6
    v = phase_modulated(t, -40, 8, f_carrier)
    assert spur_dbc(t, v, f_carrier, F_REF, last_100ns(t)) == pytest.approx(-40, abs=0.5)


@pytest.mark.parametrize("upper, lower", [(-30, -40), (-40, -30)])
def test_spur_picks_worse_sideband(upper, lower):
    t = time_grid(120 * NS, False)
    v = (np.cos(2 * np.pi * F_CARRIER * t)
         + 10 ** (upper / 20) * np.cos(2 * np.pi * (F_CARRIER + F_REF) * t)
         + 10 ** (lower / 20) * np.cos(2 * np.pi * (F_CARRIER - F_REF) * t))
    assert spur_dbc(t, v, F_CARRIER, F_REF, last_100ns(t)) == pytest.approx(-30, abs=0.5)


def test_spur_rejects_bad_input():
    t = time_grid(120 * NS, True)
    v = phase_modulated(t, -40)
    with pytest.raises(MeasureError, match="no carrier"):
        spur_dbc(t, np.zeros_like(t), F_CARRIER, F_REF, last_100ns(t))
    with pytest.raises(MeasureError, match="no carrier"):
        spur_dbc(t, v, 3e9, F_REF, last_100ns(t))
    with pytest.raises(MeasureError, match="outside"):
        spur_dbc(t, v, F_CARRIER, F_REF, (50 * NS, 150 * NS))
    with pytest.raises(MeasureError, match="too short"):
        spur_dbc(t, v, F_CARRIER, F_REF, (100 * NS, 110 * NS))
    with pytest.raises(MeasureError):
        spur_dbc(t[::-1], v, F_CARRIER, F_REF)


def test_spur_window_at_the_end_of_a_short_record():
    # the run was asked to stop at 150 ns, and its last sample came a hair before that
    stop = 150 * NS
    t = time_grid(stop, False)
    t = t[t < stop * (1 - 1e-7)]
    v = phase_modulated(t, -40, 8)
    with pytest.raises(MeasureError, match="outside"):
        spur_dbc(t, v, F_CARRIER, F_REF, (stop - 100 * NS, stop))
    window = tail(t, 100 * NS, stop)
    assert window[1] == t[-1]
    assert window[1] - window[0] == pytest.approx(100 * NS)
    assert spur_dbc(t, v, F_CARRIER, F_REF, window) == pytest.approx(-40, abs=0.5)


def test_tail_ends_at_stop_inside_the_record():
    t = np.linspace(0, 200 * NS, 2001)
    assert tail(t, 50 * NS, 120 * NS) == pytest.approx((70 * NS, 120 * NS))
    assert tail(t, 50 * NS) == pytest.approx((150 * NS, 200 * NS))


def test_tail_rejects_bad_input():
    t = np.linspace(0, 200 * NS, 2001)
    with pytest.raises(MeasureError, match="does not fit"):
        tail(t, 250 * NS)
    with pytest.raises(MeasureError, match="does not fit"):
        tail(t, 0.0)
    with pytest.raises(MeasureError):
        tail(t[::-1], 50 * NS)


# Waveform files

def test_read_wave(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0e+00 1.0e-01 0.0e+00 2.0e-01\n"
                    " 1.0e-12 3.0e-01 1.0e-12 4.0e-01\n"
                    " 2.0e-12 5.0e-01 2.0e-12 6.0e-01\n")
    t, waves = read_wave(path, ["out", "div"])
    assert np.array_equal(t, [0, 1e-12, 2e-12])
    assert np.array_equal(waves["out"], [0.1, 0.3, 0.5])
    assert np.array_equal(waves["div"], [0.2, 0.4, 0.6])


@pytest.mark.parametrize("text", [
    "",
    "0.0 0.1\n1e-12 0.2\n2e-12 x\n",
    "0.0 0.1 0.0\n1e-12 0.2 1e-12\n",
    "0.0 0.1\n1e-12 0.2 1e-12 0.3\n",
    "0.0 0.1\n1e-12 nan\n",
    "0.0 0.1\n",
    "0.0 0.1\n0.0 0.2\n",
    "0.0 0.1 0.0 0.2\n1e-12 0.2 1e-12 0.3\n",
])
def test_read_wave_rejects_bad_file(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wave(path, ["out"])


def test_read_wave_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wave(tmp_path / "absent.txt", ["out"])


# Loop gains from e[k]

def sampled_loop(start, kp, ki, offset, count, zero=0.0, void_first=False):
    errors, total = [start], 0.0
    for k in range(count - 1):
        total += errors[-1] - zero
        proportional = 0.0 if void_first and k == 0 else kp
        errors.append((1 - proportional) * errors[-1] - ki * total - offset)
    return np.array(errors)


@pytest.mark.parametrize("kp, ki", [(0.155, 0.010), (0.127, 0.008), (0.183, 0.012)])
def test_loop_gains_recovered(kp, ki):
    errors = sampled_loop(100 * PS, kp, ki, 0.2 * PS, 60)
    fitted_kp, fitted_ki, offset = loop_gains(errors)
    assert fitted_kp == pytest.approx(kp, rel=0.01)
    assert fitted_ki == pytest.approx(ki, rel=0.01)
    assert offset == pytest.approx(0.2 * PS, rel=0.05)


def test_loop_gains_with_edge_dither():
    errors = sampled_loop(100 * PS, 0.155, 0.010, 0.0, 60)
    errors += np.random.default_rng(3).uniform(-0.1, 0.1, errors.size) * PS
    kp, ki, _ = loop_gains(errors)
    assert kp == pytest.approx(0.155, rel=0.01)
    assert ki == pytest.approx(0.010, rel=0.01)


def test_loop_gains_catch_double_ki():
    kp, ki, _ = loop_gains(sampled_loop(100 * PS, 0.155, 0.020, 0.0, 60))
    assert ki == pytest.approx(0.020, rel=0.01)
    assert abs(ki - 0.010) > 0.009


def test_loop_gains_sign_of_step():
    up = loop_gains(sampled_loop(100 * PS, 0.155, 0.010, 0.0, 60))
    down = loop_gains(sampled_loop(-100 * PS, 0.155, 0.010, 0.0, 60))
    assert up[:2] == pytest.approx(down[:2], rel=1e-6)


@pytest.mark.parametrize("zero", [-7 * PS, 0.0, 9 * PS])
def test_loop_gains_with_void_first_kick_and_integral_zero(zero):
    errors = sampled_loop(100 * PS, 0.150, 0.0095, 0.8 * PS, 60, zero=zero, void_first=True)
    kp, ki, _ = loop_gains(errors)
    assert kp == pytest.approx(0.150, rel=0.01)
    assert ki == pytest.approx(0.0095, rel=0.01)
    assert abs(errors[-1] - zero) < 5 * PS


def test_loop_gains_reject_short_or_garbled():
    errors = sampled_loop(100 * PS, 0.155, 0.010, 0.0, 60)
    with pytest.raises(MeasureError):
        loop_gains(errors[:59])
    garbled = errors.copy()
    garbled[17] = np.nan
    with pytest.raises(MeasureError):
        loop_gains(garbled)
    with pytest.raises(MeasureError):
        loop_gains(np.zeros(60))
    with pytest.raises(MeasureError):
        loop_gains(errors.reshape(6, 10))


# Frequency, cycle counts and slope

def test_frequency_of_edge_train():
    edges = np.arange(41) * 250 * PS + 3 * NS
    assert frequency(edges) == pytest.approx(4e9, rel=1e-12)
    with pytest.raises(MeasureError):
        frequency(edges[:2])
    with pytest.raises(MeasureError):
        frequency(edges[::-1])


def test_cycle_counts_sixteen_a_period():
    ring = np.arange(200) * 250 * PS + 10 * PS
    div = np.arange(10) * T_REF + 1 * NS
    assert np.all(cycle_counts(ring, div) == 16)
    slipped = np.delete(ring, 70)
    counts = cycle_counts(slipped, div)
    assert counts.min() == 15 and counts.max() == 16
    with pytest.raises(MeasureError):
        cycle_counts(ring[:50], div)


def test_slope_sign_and_size():
    x = np.linspace(-20, 20, 11) * PS
    assert slope(x, 3e9 * x + 1.0) == pytest.approx(3e9, rel=1e-9)
    assert slope(x, -3e9 * x) == pytest.approx(-3e9, rel=1e-9)
    with pytest.raises(MeasureError):
        slope(np.ones(5), np.arange(5.0))
    with pytest.raises(MeasureError):
        slope(x, x[:-1])


# The whole-loop fit runs the loop from e[0] with u[k] = u[k-1] + Ki (e[k] - z). The terms below
# are those of the ss transistor run at 4 GHz, typed in to give a realistic start.
def stepped(kp, ki, zero, drift, count=87):
    """The sampled loop written out a cycle at a time, apart from dual_path."""
    errors, held = [-92.7 * PS], drift
    for _ in range(count - 1):
        held += ki * (errors[-1] - zero)
        errors.append((1 - kp) * (errors[-1] - zero) + zero - held)
    return np.array(errors)


def test_dual_path_follows_its_equations():
    assert dual_path(-92.7 * PS, 0.099, 0.00996, 4 * PS, -3 * PS, 87) == pytest.approx(
        stepped(0.099, 0.00996, 4 * PS, -3 * PS), abs=1e-18)


@pytest.mark.parametrize("kp, ki, zero, drift", [(0.099, 0.00996, 4 * PS, -3 * PS), (0.155, 0.010, -6 * PS, 2 * PS),
                                                 (0.183, 0.0060, 0.0, 0.0)])
def test_loop_fit_recovers_the_terms(kp, ki, zero, drift):
    fitted = loop_fit(stepped(kp, ki, zero, drift))
    assert fitted[0] == pytest.approx(kp, rel=1e-4)
    assert fitted[1] == pytest.approx(ki, rel=1e-4)
    assert fitted[2] == pytest.approx(zero, abs=0.01 * PS)
    assert fitted[3] == pytest.approx(drift, abs=0.01 * PS)
    assert fitted[4] < 1e-3 * PS


def test_loop_fit_with_edge_noise_catches_double_ki():
    errors = stepped(0.099, 0.00996, 4 * PS, -3 * PS)
    noisy = errors + np.random.default_rng(5).normal(0.0, 0.2 * PS, errors.size)
    kp, ki, _, _, rms = loop_fit(noisy)
    assert kp == pytest.approx(0.099, rel=0.03)
    assert ki == pytest.approx(0.00996, rel=0.05)
    assert 0.1 * PS < rms < 0.3 * PS
    assert loop_fit(stepped(0.099, 2 * 0.00996, 4 * PS, -3 * PS))[1] == pytest.approx(2 * 0.00996, rel=1e-3)


def test_loop_fit_sign_of_the_zero():
    # REF minus DIV in place of DIV minus REF negates every error: the gains stay, the zero turns
    late = loop_fit(stepped(0.12, 0.009, 5 * PS, 1 * PS))
    early = loop_fit(-stepped(0.12, 0.009, 5 * PS, 1 * PS))
    assert early[:2] == pytest.approx(late[:2], rel=1e-6)
    assert early[2] == pytest.approx(-5 * PS, abs=0.01 * PS)


def test_loop_fit_rejects_short_garbled_or_plain():
    errors = stepped(0.099, 0.00996, 4 * PS, -3 * PS)
    with pytest.raises(MeasureError):
        loop_fit(errors[:11])
    garbled = errors.copy()
    garbled[30] = np.inf
    with pytest.raises(MeasureError):
        loop_fit(garbled)
    with pytest.raises(MeasureError):
        loop_fit(np.zeros(60))
    with pytest.raises(MeasureError):
        loop_fit(errors[:84].reshape(12, 7))
