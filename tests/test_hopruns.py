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


# top level without the idle blocks

def test_hop_top_drops_the_idle_blocks_and_holds_the_pump():
    text = hopruns.hop_top()
    assert re.search(r"^\.subckt tileclk_hop\b", text, re.M)
    assert not re.search(r"^x(pfd|thcp)\s", text, re.M)
    assert re.search(r"^xcp VSS VDD VSS VDD ", text, re.M)
    for name in ("xring", "xv2i", "xvpre", "xbias", "xdiv2", "xdivm", "xoutbuf"):
        assert re.search(rf"^{name}\s", text, re.M)


def test_hop_top_refuses_a_top_level_it_cannot_read(monkeypatch, tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "tileclk.sp").write_text(".subckt tileclk A B\nxring A B ring\n.ends tileclk\n")
    monkeypatch.setattr(hopruns.loopruns, "ROOT", tmp_path)
    with pytest.raises(SimulationError):
        hopruns.hop_top()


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


def test_shortest_period_keeps_to_the_hop_and_to_after():
    new = model.TREF / 14
    periods = [0.5 * new] * 3 + [new] * 13 + [0.5 * new] * 3
    edges = periods_to_edges(periods, start=1e-9 - 3 * 0.5 * new - 1e-12)
    times = dict(TIMES, release=edges[16] + 1e-12)
    assert hopruns.shortest_period(edges, times, new)[0] == pytest.approx(100.0)
    periods[6] = 0.8 * new
    edges = periods_to_edges(periods, start=edges[0])
    assert hopruns.shortest_period(edges, times, new)[0] == pytest.approx(80.0)
    assert hopruns.shortest_period(edges, times, new, after=edges[7])[0] == pytest.approx(100.0)


def test_shortest_period_refuses_too_few_or_backward_edges():
    new = model.TREF / 14
    with pytest.raises(measure.MeasureError):
        hopruns.shortest_period(np.array([0.0, 1e-9]), TIMES, new)
    with pytest.raises(measure.MeasureError):
        hopruns.shortest_period(np.array([5e-9, 5.2e-9, 5.4e-9, 5.6e-9]), TIMES, new)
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
