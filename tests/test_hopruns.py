"""Tests of the hop bench's deck writer and period measure."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import hopruns, measure, model  # noqa: E402
from tileclk.spice import SimulationError  # noqa: E402

OLD = model.Setting(band=9, vpre=42, icp=8)
NEW = model.Setting(band=6, vpre=21, icp=8)


# hop deck

def test_hop_deck_runs_the_whole_tile_through_the_closing():
    where = {"vdd": 0.7, "name": "tt", "header": "header.spice", "netlist": "cells.spice"}
    old, new = model.Setting(band=9, vpre=42, icp=7), model.Setting(band=6, vpre=21, icp=11)
    text, times, t_stop = hopruns.hop_deck(where, {}, np.linspace(0.2, 0.45, 64), old, new, 10, 14, "hop.txt")
    assert re.search(r"^xtile .* tileclk$", text, re.M)
    assert not re.search(r"tileclk_hop", text)
    # at least CLOSING REF cycles past the release, and the last DIV edge inside the run
    assert t_stop - times["release"] >= hopruns.CLOSING * model.TREF
    assert t_stop == pytest.approx(times["first_ref"] + (hopruns.CLOSING - 1) * model.TREF + hopruns.LAST_DIV_MARGIN)
    assert re.search(rf"^\.tran 0\.5p {t_stop:.9g} 0 2e-12$", text, re.M)


# control timeline

def test_upward_hop_closes_bits_a_cycle_before_the_hold_and_opens_them_with_it():
    timing, times = hopruns.timeline(OLD, NEW, 10, 14)
    assert times["hold"] - times["begin"] == pytest.approx(model.PRESET_WAIT * model.TREF)
    assert times["release"] - times["hold"] == pytest.approx(model.TREF)
    # 9 (1001) to 6 (0110) through 15: bits 2 and 1 close first, bits 3 and 0 open with the hold
    closing = times["hold"] - model.TREF
    assert times["band"] == pytest.approx(closing)
    assert times["band_new"] == times["hold"]
    assert timing["b2"][0] == 0 and timing["b2"][1] == pytest.approx([closing])
    assert timing["b1"][0] == 0 and timing["b1"][1] == pytest.approx([closing])
    assert timing["b3"] == (1, [times["hold"]]) and timing["b0"] == (1, [times["hold"]])
    # VPRE 42 (101010) to 21 (010101) moves every bit at the start
    assert all(timing[f"vpre{bit}"][1] == [times["begin"]] for bit in range(6))
    assert timing["pre"] == (0, [times["begin"], times["release"]])
    assert timing["div_rst"][1][1:] == [times["hold"], times["release"]]
    # M from 1 to 3
    assert timing["m1"] == (0, [times["hold"]]) and timing["m0"] == (1, [])
    # ICP stays at the old point's code until the hold
    assert all(timing[f"icp{bit}"] == (OLD.icp >> bit & 1, []) for bit in range(4))


def test_icp_code_moves_to_the_new_point_with_the_hold():
    old, new = model.Setting(band=9, vpre=42, icp=9), model.Setting(band=6, vpre=21, icp=12)
    timing, times = hopruns.timeline(old, new, 10, 14)
    # 1001 to 1100
    assert timing["icp3"] == (1, [])
    assert timing["icp2"] == (0, [times["hold"]])
    assert timing["icp1"] == (0, [])
    assert timing["icp0"] == (1, [times["hold"]])


def test_upward_hop_that_only_opens_bits_changes_with_the_hold():
    timing, times = hopruns.timeline(NEW, model.Setting(band=2, vpre=21, icp=8), 10, 14)
    assert times["band"] == times["band_new"] == times["hold"]
    assert timing["b2"] == (1, [times["hold"]])
    assert timing["b1"] == (1, []) and timing["b3"] == (0, []) and timing["b0"] == (0, [])


def test_downward_hop_closes_bits_first_and_opens_them_a_cycle_later():
    timing, times = hopruns.timeline(NEW, OLD, 16, 14)
    assert times["band"] == times["begin"]
    assert times["band_new"] == pytest.approx(times["begin"] + model.TREF)
    # 6 to 9 through 15
    assert timing["b3"] == (0, [times["begin"]]) and timing["b0"] == (0, [times["begin"]])
    assert timing["b2"][0] == 1 and timing["b2"][1] == pytest.approx([times["band_new"]])
    assert timing["b1"][0] == 1 and timing["b1"][1] == pytest.approx([times["band_new"]])


def test_downward_hop_that_only_closes_bits_changes_in_the_first_cycle():
    timing, times = hopruns.timeline(model.Setting(band=0, vpre=50, icp=8), model.Setting(band=2, vpre=53, icp=8),
                                     16, 14)
    assert times["band"] == times["band_new"] == times["begin"]
    assert timing["b1"] == (0, [times["begin"]])
    assert all(timing[name] == (0, []) for name in ("b3", "b2", "b0"))


# shortest period

def periods_to_edges(periods, start=0.0):
    return start + np.concatenate(([0.0], np.cumsum(periods)))


TIMES = {"begin": 1e-9, "band": 1e-9, "hold": 3e-9, "release": 4e-9}


def test_shortest_period_against_its_reference():
    new = model.TREF / 14
    periods = [new] * 16
    periods[8] = 0.9 * new
    edges = periods_to_edges(periods)
    shortest, at = hopruns.shortest_period(edges, TIMES, new)
    assert shortest == pytest.approx(90.0)
    assert at == pytest.approx(edges[8])
    assert hopruns.shortest_period(edges, TIMES, 2 * new)[0] == pytest.approx(45.0)
    # a deeper dip first and a smaller one later, then the other way round
    periods[8], periods[5], periods[12] = new, 0.92 * new, 0.97 * new
    edges = periods_to_edges(periods)
    shortest, at = hopruns.shortest_period(edges, TIMES, new)
    assert shortest == pytest.approx(92.0)
    assert at == pytest.approx(edges[5])
    periods[5], periods[12] = 0.97 * new, 0.92 * new
    edges = periods_to_edges(periods)
    shortest, at = hopruns.shortest_period(edges, TIMES, new)
    assert shortest == pytest.approx(92.0)
    assert at == pytest.approx(edges[12])


def test_shortest_period_starts_with_the_hop_and_runs_to_the_end():
    new = model.TREF / 14
    periods = [0.5 * new] * 3 + [new] * 13
    edges = periods_to_edges(periods, start=1e-9 - 3 * 0.5 * new - 1e-12)
    assert hopruns.shortest_period(edges, TIMES, new)[0] == pytest.approx(100.0)
    # a short period after the release counts, the last one of the run too
    periods[-1] = 0.8 * new
    edges = periods_to_edges(periods, start=edges[0])
    assert edges[-1] > TIMES["release"]
    shortest, at = hopruns.shortest_period(edges, TIMES, new)
    assert shortest == pytest.approx(80.0)
    assert at == pytest.approx(edges[-2])
    periods[6] = 0.7 * new
    edges = periods_to_edges(periods, start=edges[0])
    assert hopruns.shortest_period(edges, TIMES, new)[0] == pytest.approx(70.0)
    assert hopruns.shortest_period(edges, TIMES, new, after=edges[7])[0] == pytest.approx(80.0)


def test_shortest_period_refuses_too_few_or_backward_edges():
    new = model.TREF / 14
    with pytest.raises(measure.MeasureError):
        hopruns.shortest_period(np.array([0.0, 1e-9]), TIMES, new)
    with pytest.raises(measure.MeasureError):
        hopruns.shortest_period(np.array([0.2e-9, 0.4e-9, 0.6e-9, 0.8e-9]), TIMES, new)
    edges = periods_to_edges([new] * 16)
    edges[6], edges[7] = edges[7], edges[6]
    with pytest.raises(measure.MeasureError):
        hopruns.shortest_period(edges, TIMES, new)


def test_worst_takes_the_shortest_period_and_the_latest_restart():
    assert hopruns.worst({"up": (99.0, 0.1), "down": (97.0, 0.3), "mixed": (98.0, 0.2)}) == (97.0, 0.3)
    assert hopruns.worst({"up": (97.0, 0.3), "down": (99.0, 0.1), "mixed": (98.0, 0.2)}) == (97.0, 0.3)
    assert hopruns.worst({"up": (97.0, 0.1), "down": (99.0, 0.3), "mixed": (98.0, 0.2)}) == (97.0, 0.3)
    assert hopruns.worst({"mixed": (96.0, 0.4), "down": (99.0, 0.1), "up": (97.0, 0.3)}) == (96.0, 0.4)


def test_worst_refuses_a_missing_hop():
    with pytest.raises(measure.MeasureError):
        hopruns.worst({"up": (99.0, 0.1), "down": (98.0, 0.2)})
    with pytest.raises(measure.MeasureError):
        hopruns.worst({"up": (99.0, 0.1), "down": (float("nan"), 0.2), "mixed": (98.0, 0.2)})


def test_the_bench_makes_a_mixed_band_change_on_the_model_bench_codes():
    # bands of the 2.0 and 2.5 GHz points at tt, ss and ff (model bench, schematic)
    n_old, n_new = hopruns.HOPS["mixed"]
    assert (n_old, n_new) == (8, 10)
    for old, new in ((9, 6), (8, 5), (11, 7)):
        assert len(model.band_steps(old, new)) == 2


# divider restart

def test_restart_reads_the_error_and_the_latest_landing():
    modulus = 7
    ck_period = 2 * model.TREF / 14
    rst_fall = 10e-9
    ref = 1e-9 + model.TREF * np.arange(5)
    first_ref = ref[3]

    def landing(wait):
        ck = rst_fall + wait + ck_period * np.arange(-6, 12)
        div = np.array([rst_fall - 3e-9, rst_fall + wait + (modulus - 1) * ck_period + 40e-12])
        return hopruns.restart(div, ref, ck, rst_fall, first_ref, modulus), div

    (error, wait, period, latest), div = landing(0.3 * ck_period)
    assert error == pytest.approx(div[1] - first_ref)
    assert wait == pytest.approx(0.3 * ck_period)
    assert period == pytest.approx(ck_period)
    assert latest == pytest.approx(error - wait + ck_period)
    # a later wait moves the error by the same amount but not the latest landing
    (error_later, _, _, latest_later), _ = landing(0.8 * ck_period)
    assert error_later - error == pytest.approx(0.5 * ck_period)
    assert latest_later == pytest.approx(latest)
    # a CK edge just before the fall that still starts the counter
    (error_early, wait_early, _, latest_early), _ = landing(-5e-12)
    assert wait_early == pytest.approx(-5e-12)
    assert latest_early == pytest.approx(latest)


def test_restart_refuses_missing_edges():
    ck_period = 2 * model.TREF / 14
    ck = 10.1e-9 + ck_period * np.arange(-6, 12)
    ref = 1e-9 + model.TREF * np.arange(5)
    div = np.array([10.1e-9 + 6 * ck_period + 40e-12])
    assert hopruns.restart(div, ref, ck, 10e-9, ref[3], 7)[1] == pytest.approx(0.1e-9)
    with pytest.raises(measure.MeasureError):
        hopruns.restart(np.array([5e-9]), ref, ck, 10e-9, ref[3], 7)
    with pytest.raises(measure.MeasureError):
        hopruns.restart(div, ref, ck[6:9], 10e-9, ref[3], 7)
    with pytest.raises(measure.MeasureError):
        hopruns.restart(div, ref, ck, 10e-9, ref[3] + 1.5e-9, 7)
    # a counter that would have started well before the release
    with pytest.raises(measure.MeasureError):
        hopruns.restart(div, ref, ck, 10.5e-9, ref[3], 7)


# errors after the release

def test_closing_errors_pair_each_ref_edge_with_its_div_edge():
    ref = 1e-9 + model.TREF * np.arange(20)
    wanted = np.array([55e-12, 40e-12, 20e-12, -5e-12, -12e-12, 3e-12, 1e-12, 0.5e-12])
    div = np.concatenate((ref[2:8] - 1.3e-9, ref[10:18] + wanted))
    errors = hopruns.closing_errors(div, ref, ref[10] + 2e-12, 8)
    assert errors == pytest.approx(wanted, abs=1e-15)
    # a DIV edge ahead of its REF edge reads negative
    assert hopruns.closing_errors(div, ref, ref[13], 2)[0] == pytest.approx(-5e-12, abs=1e-15)


def test_closing_errors_refuse_a_missing_or_shared_div_edge():
    ref = 1e-9 + model.TREF * np.arange(20)
    div = ref[10:18] + 30e-12
    with pytest.raises(measure.MeasureError):
        hopruns.closing_errors(np.delete(div, 4), ref, ref[10], 8)
    with pytest.raises(measure.MeasureError):
        hopruns.closing_errors(div, ref[:14], ref[10], 8)
    with pytest.raises(measure.MeasureError):
        hopruns.closing_errors(div, ref, ref[10] + 1.5e-9, 8)
    with pytest.raises(measure.MeasureError):
        hopruns.closing_errors(div[::-1], ref, ref[10], 8)


def test_model_errors_start_from_the_run_first_error():
    blocks = model.Blocks.nominal()
    settings = {n: model.calibrate(blocks, n) for n in (10, 14)}
    free = model.hop_errors(blocks, [settings.get(n) for n in model.POINTS], 1, 3, 8)
    for late in (30e-12, -20e-12):
        measured = free + late
        errors, restart = hopruns.model_errors(blocks, settings, "up", measured)
        assert errors[0] == pytest.approx(measured[0], abs=hopruns.RESTART_TOLERANCE)
        # a DIV2 period at 3.5 GHz is 571 ps
        assert restart == pytest.approx(late / (2 * model.TREF / 14), rel=0.1)
    assert hopruns.model_errors(blocks, settings, "up", free)[1] == pytest.approx(0.0, abs=1e-3)
