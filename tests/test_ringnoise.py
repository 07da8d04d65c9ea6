"""Tests of the ring noise arithmetic on ISFs, edges and spectra with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import ringnoise  # noqa: E402
from tileclk.measure import MeasureError  # noqa: E402
from tileclk.ringnoise import (RingNoise, cycle_noise, figure_of_merit, fit_noise,  # noqa: E402
                               group_of, isf_samples, kick_checks, kick_phases, kick_plan, kick_source, node_delay,
                               noise_devices, phase_noise, window_shifts)

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 250e-12
H0 = 600.0
MEAN = 40.0
A0 = 2e-22
B0 = 5e-17


def sine_isf(count=32, delay=0.0):
    phases = np.arange(count) * PERIOD / count
    return phases, H0 * np.sin(2 * np.pi * (phases - delay) / PERIOD) + MEAN


def instants(count=24):
    return np.arange(count) * PERIOD / count


# cycle integrals

def test_white_and_flicker_of_a_sine_isf_match_the_hand_values():
    phases, values = sine_isf()
    times = instants()
    white, flicker = cycle_noise(PERIOD, phases, values, 0.0, times, np.full(times.size, A0), np.full(times.size, B0))
    assert white == pytest.approx(A0 * (H0 ** 2 / 2 + MEAN ** 2), rel=0.01)
    assert flicker == pytest.approx(B0 * MEAN ** 2, rel=0.01)


def test_cyclostationary_white_level_weights_the_isf():
    # h = h0 sin + m against A = A0 (1 + cos 2wt): <h^2 A> = A0 (h0^2/4 + m^2)
    phases, values = sine_isf(64)
    times = instants(64)
    levels = A0 * (1 + np.cos(4 * np.pi * times / PERIOD))
    white, _ = cycle_noise(PERIOD, phases, values, 0.0, times, levels, np.zeros(times.size))
    assert white == pytest.approx(A0 * (H0 ** 2 / 4 + MEAN ** 2), rel=0.01)


def test_flicker_takes_the_root_of_its_level():
    # sqrt(B) = c (1 + sin/2) against h = h0 sin + m: <h sqrt(B)> = c (m + h0/4)
    phases, values = sine_isf(64)
    times = instants(64)
    root = np.sqrt(B0) * (1 + 0.5 * np.sin(2 * np.pi * times / PERIOD))
    _, flicker = cycle_noise(PERIOD, phases, values, 0.0, times, np.zeros(times.size), root ** 2)
    assert flicker == pytest.approx(B0 * (MEAN + H0 / 4) ** 2, rel=0.01)


@pytest.mark.parametrize("delay, sign", [(PERIOD / 4, -1), (-PERIOD / 4, 1)])
def test_a_node_delay_moves_its_isf_later(delay, sign):
    # the delayed ISF is -+h0 cos + m, and A = A0 (1 + cos) gives A0 (h0^2/2 + m^2 +- h0 m)
    phases, values = sine_isf(64)
    times = instants(64)
    levels = A0 * (1 + np.cos(2 * np.pi * times / PERIOD))
    white, _ = cycle_noise(PERIOD, phases, values, delay, times, levels, np.zeros(times.size))
    assert white == pytest.approx(A0 * (H0 ** 2 / 2 + MEAN ** 2 + sign * H0 * MEAN), rel=0.01)


def test_cycle_noise_rejects_garbled_inputs():
    phases, values = sine_isf()
    times = instants()
    flat = np.full(times.size, A0)
    with pytest.raises(MeasureError):
        cycle_noise(PERIOD, phases, values[:-1], 0.0, times, flat, flat)
    with pytest.raises(MeasureError):
        cycle_noise(PERIOD, phases, values, 0.0, times, flat[:-1], flat)
    with pytest.raises(MeasureError):
        cycle_noise(PERIOD, phases, np.where(values > 0, values, np.nan), 0.0, times, flat, flat)
    with pytest.raises(MeasureError):
        cycle_noise(PERIOD, phases, values, 0.0, times, -flat, flat)
    with pytest.raises(MeasureError):
        cycle_noise(PERIOD, phases, values, np.nan, times, flat, flat)


# phase noise and FoM

def ring(white, flicker=0.0, power=2e-3):
    return RingNoise(white=white, flicker=flicker, frequency=4e9, power=power, isf=((), ()), shares={}, cpu=0.0)


def test_phase_noise_of_white_frequency_noise():
    # L = f0^2 S_y / (2 f^2) = 16e18 * 1e-16 / 2e12
    assert phase_noise(ring(1e-16), 1e6) == pytest.approx(10 * np.log10(8e-10), abs=0.01)
    assert phase_noise(ring(1e-16, 1e-10), 1e6) == pytest.approx(10 * np.log10(8e-10 * 2), abs=0.01)


def test_figure_of_merit_adds_power_and_takes_off_the_carrier_ratio():
    level = phase_noise(ring(1e-16, power=2e-3), 1e6)
    fom = figure_of_merit(ring(1e-16, power=2e-3), 1e6)
    assert fom == pytest.approx(level + 10 * np.log10(2) - 20 * np.log10(4000), abs=1e-9)
    with pytest.raises(MeasureError):
        figure_of_merit(ring(1e-16, power=0.0), 1e6)
    with pytest.raises(MeasureError):
        phase_noise(ring(1e-16), 0.0)


# spectra

def test_fit_recovers_white_and_flicker_levels():
    f = np.logspace(4, 9, 16)
    spectra = np.array([[A0 + B0 / f, 3 * A0 + 0 / f], [0 * f, B0 / f]])
    white, flicker = fit_noise(f, spectra)
    assert np.allclose(white, [[A0, 3 * A0], [0, 0]], rtol=1e-6, atol=1e-6 * A0)
    assert np.allclose(flicker, [[B0, 0], [0, B0]], rtol=1e-6, atol=1e-6 * B0)


def test_fit_keeps_both_terms_positive():
    # a PSD that rises with f fits best as white alone, never as a negative flicker term
    f = np.logspace(4, 9, 16)
    white, flicker = fit_noise(f, A0 * (1 + f / 1e9))
    assert flicker == 0 and white > A0


def test_fit_rejects_garbled_spectra():
    f = np.logspace(4, 9, 16)
    with pytest.raises(MeasureError):
        fit_noise(f, A0 + B0 / f[:-1])
    with pytest.raises(MeasureError):
        fit_noise(f, np.where(f > 1e6, np.nan, A0))
    with pytest.raises(MeasureError):
        fit_noise(f[::-1], A0 + B0 / f)
    with pytest.raises(MeasureError):
        fit_noise(f, -(A0 + B0 / f))


# ISF from edge shifts

def edge_trains(stop, shift_at):
    """Rising and falling edges of every output, delayed by shift_at(t) from an ideal ring."""
    trains = {}
    count = int(stop / PERIOD) + 2
    for k, node in enumerate(ringnoise.OUTPUTS):
        rise = np.arange(count) * PERIOD + k * PERIOD / 8 + 3e-12
        fall = rise + PERIOD / 2
        trains[f"{node} rise"] = rise + shift_at(rise)
        trains[f"{node} fall"] = fall + shift_at(fall)
    return trains


def synthetic_run():
    """Edges of a reference and a kicked run whose kicks leave h(phase) * q each, 40 ps after the kick."""
    rise0 = 3e-12 + ringnoise.OUTPUTS.index(ringnoise.KICKED) * PERIOD / 8
    centres, charges, kinds, windows = kick_plan(rise0 + 6 * PERIOD, PERIOD)
    phases = np.mod(centres - rise0, PERIOD)
    isf = H0 * np.sin(2 * np.pi * phases / PERIOD) + MEAN
    lasting = np.where(kinds == "floor", 0.0, isf * charges)

    def shift_at(t):
        return np.sum(lasting[None, :] * (t[:, None] > centres[None, :] + 40e-12), axis=1)

    stop = windows[-1, 1] + PERIOD
    return centres, charges, kinds, windows, edge_trains(stop, lambda t: 0 * t), edge_trains(stop, shift_at), isf


def test_isf_is_read_from_edge_shifts_of_both_signs():
    centres, charges, kinds, windows, reference, kicked, isf = synthetic_run()
    shifts = np.diff(window_shifts(reference, kicked, windows, PERIOD))
    rises = reference[f"{ringnoise.KICKED} rise"]
    phases = kick_phases(centres, rises, PERIOD)
    main = kinds == "isf"
    read_phases, values = isf_samples(phases[main], shifts[main], charges[main], PERIOD)
    order = np.argsort(phases[main])
    assert np.allclose(read_phases, phases[main][order], rtol=0, atol=1e-18)
    assert np.allclose(np.diff(read_phases), PERIOD / ringnoise.KICKS, rtol=0, atol=1e-18)
    assert np.allclose(values, isf[main][order], rtol=1e-9)
    assert values.min() < -0.5 * H0 and values.max() > 0.5 * H0

    # the linearity kicks read the same ISF at -q and q/2
    checks = kinds == "check"
    assert set(np.round(charges[checks] / ringnoise.KICK_CHARGE, 3)) == {-1.0, 0.5}
    assert np.allclose(shifts[checks] / charges[checks], isf[checks], rtol=1e-9)
    assert np.allclose(shifts[kinds == "floor"], 0, atol=1e-21)


def read_kicks():
    centres, charges, kinds, windows, reference, kicked, isf = synthetic_run()
    levels = window_shifts(reference, kicked, windows, PERIOD)
    phases = kick_phases(centres, reference[f"{ringnoise.KICKED} rise"], PERIOD)
    main = kinds == "isf"
    return phases, np.diff(levels), levels[0], charges, kinds, *isf_samples(phases[main], np.diff(levels)[main],
                                                                            charges[main], PERIOD)


def test_linear_kicks_pass_their_checks():
    worst, floor = kick_checks(*read_kicks(), PERIOD)
    assert worst < 1e-9 and floor < 1e-21


@pytest.mark.parametrize("errors", [(0.02, 0.04), (0.04, 0.02)])
def test_kick_checks_report_the_worse_of_two_errors_in_either_order(errors):
    phases, shifts, before, charges, kinds, isf_phases, isf_values = read_kicks()
    shifts = shifts.copy()
    checks = np.flatnonzero(kinds == "check")[:2]
    peak = np.max(np.abs(isf_values))
    for index, error in zip(checks, errors):
        shifts[index] += error * peak * abs(charges[index])
    worst, _ = kick_checks(phases, shifts, before, charges, kinds, isf_phases, isf_values, PERIOD)
    assert worst == pytest.approx(0.04, rel=1e-6)


@pytest.mark.parametrize("change", ["sign", "size", "floor"])
def test_a_nonlinear_kick_or_a_high_floor_raises(change):
    phases, shifts, before, charges, kinds, isf_phases, isf_values = read_kicks()
    shifts = shifts.copy()
    checks = np.flatnonzero(kinds == "check")
    if change == "sign":
        # the -q kick at the ISF's largest sample read with its sign turned
        target = checks[np.argmax(np.abs(shifts[checks]) * (charges[checks] < 0))]
        shifts[target] = -shifts[target]
    elif change == "size":
        # a q/2 kick that shifts as much as a whole one
        target = checks[np.argmax(np.abs(shifts[checks]) * (charges[checks] > 0))]
        shifts[target] *= 2
    else:
        shifts[kinds == "floor"] = 0.1 * np.sqrt(np.mean(shifts[kinds == "isf"] ** 2))
    with pytest.raises(MeasureError):
        kick_checks(phases, shifts, before, charges, kinds, isf_phases, isf_values, PERIOD)


def test_kick_checks_need_their_kicks():
    phases, shifts, before, charges, kinds, isf_phases, isf_values = read_kicks()
    with pytest.raises(MeasureError):
        kick_checks(phases, shifts, before, charges, np.where(kinds == "check", "isf", kinds), isf_phases,
                    isf_values, PERIOD)
    with pytest.raises(MeasureError):
        kick_checks(phases, shifts[:-1], before, charges, kinds, isf_phases, isf_values, PERIOD)


def test_kick_plan_keeps_windows_clear_of_kicks():
    centres, _, _, windows = kick_plan(1e-9, PERIOD)
    assert np.all(windows[:-1, 1] < centres - ringnoise.KICK_WIDTH)
    assert np.all(windows[1:, 0] >= centres + ringnoise.RECOVERY * PERIOD * 0.999)
    assert np.all(np.diff(centres) >= ringnoise.SPACING * PERIOD * 0.999)


def test_a_missing_edge_raises():
    centres, charges, kinds, windows, reference, kicked, _ = synthetic_run()
    train = kicked["n2 fall"]
    inside = np.flatnonzero((train >= windows[5, 0]) & (train < windows[5, 1]))
    kicked["n2 fall"] = np.delete(train, inside[0])
    with pytest.raises(MeasureError):
        window_shifts(reference, kicked, windows, PERIOD)
    del kicked["n2 fall"]
    with pytest.raises(MeasureError):
        window_shifts(reference, kicked, windows, PERIOD)


def test_isf_rejects_few_garbled_or_unequal_kicks():
    phases = np.arange(32) * PERIOD / 32
    shifts = np.full(32, 1e-13)
    charges = np.full(32, 1e-15)
    with pytest.raises(MeasureError):
        isf_samples(phases[:10], shifts[:10], charges[:10], PERIOD)
    with pytest.raises(MeasureError):
        isf_samples(phases, shifts[:-1], charges, PERIOD)
    with pytest.raises(MeasureError):
        isf_samples(phases, np.where(phases > PERIOD / 2, np.nan, shifts), charges, PERIOD)
    with pytest.raises(MeasureError):
        isf_samples(phases, shifts, np.where(phases > PERIOD / 2, 0.0, charges), PERIOD)
    with pytest.raises(MeasureError):
        isf_samples(phases / 2, shifts, charges, PERIOD)


def test_kick_phase_needs_the_rising_edge_before_it():
    rises = np.arange(10) * PERIOD
    assert np.allclose(kick_phases([PERIOD * 3.25], rises, PERIOD), [PERIOD / 4])
    with pytest.raises(MeasureError):
        kick_phases([-PERIOD / 2], rises, PERIOD)
    with pytest.raises(MeasureError):
        kick_phases([PERIOD * 5.25], np.delete(rises, 5), PERIOD)


@pytest.mark.parametrize("delay", [30e-12, 240e-12])
def test_node_delay_wraps_around_the_period(delay):
    kicked = np.arange(20) * PERIOD
    assert node_delay(kicked + delay + 1e-13 * np.sin(np.arange(20)), kicked, PERIOD) == pytest.approx(delay, abs=1e-13)


# decks

def test_reference_kicks_share_the_kicked_run_breakpoints_but_the_floor_slots():
    centres, charges, kinds, _ = kick_plan(ringnoise.SETTLE, PERIOD)
    kicked = kick_source(centres, charges, kinds).split("(")[1].rstrip(")").split()
    reference = kick_source(centres, charges, kinds, reference=True).split("(")[1].rstrip(")").split()
    floors = np.count_nonzero(kinds == "floor")
    assert len(kicked) - len(reference) == 2 * 3 * floors
    assert all(float(value) == 0 for value in reference[1::2])
    peaks = np.array([float(value) for value in kicked[1::2]])
    assert peaks.max() == pytest.approx(2 * ringnoise.KICK_CHARGE / ringnoise.KICK_WIDTH)
    assert peaks.min() == pytest.approx(-2 * ringnoise.KICK_CHARGE / ringnoise.KICK_WIDTH)


def test_devices_are_named_and_grouped_as_ngspice_names_them():
    devices = noise_devices(CASES / "ringnoise_cells.sp")
    assert devices == ["n.xring.nsp_p0", "n.xring.nhd_p0", "n.xring.nb3_p0", "n.xring.nk_p0",
                       "n.xv2i.nmaster", "r.xv2i.rcp", "nbuf_p", "nbuf_n"]
    assert [group_of(device) for device in devices] == ["inverter", "header", "band switch", "keeper",
                                                        None, None, "load", "load"]
    with pytest.raises(MeasureError):
        group_of("n.xring.nstrange_p0")
    with pytest.raises(Exception):
        noise_devices(CASES / "missing_cells.sp")
