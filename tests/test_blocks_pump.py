"""Tests of the pump zero-offset runs of the block characterisation."""

import re
from pathlib import Path

import numpy as np
import pytest
from test_blocks_thcp import WHERE

from tileclk import blocks, model, spice
from tileclk.spice import SimulationError

START = 2e-9
STEP = 2e-12
UP = 9e-6
DOWN = 9.5e-6


def pump_charge(error, offset, stretch=1.0):
    """Charge of a pump whose zero sits at offset, with UP's slope for a late DIV and DN's for an early one.

    Within 20 ps of the zero the charge grows stretch times as fast, as the PFD's pulses do there.
    """
    slope = UP if error >= 0 else DOWN
    held = UP if offset >= 0 else DOWN
    return slope * error - held * offset + (stretch - 1) * held * min(max(error - offset, -20e-12), 20e-12)


def waves(errors_ps, offset, drop_div=None, sign=1.0, kick=0.0, stretch=1.0):
    """REF, DIV, RST and I(vsense) as the deck would write them."""
    vdd = WHERE["vdd"]
    cycles = len(errors_ps)
    steps = round((START + cycles * blocks.TREF) / STEP) + 1
    index = np.arange(steps)
    t = index * STEP
    ref, div, rst, current = (np.zeros_like(t) for _ in range(4))

    def span(begin, end):
        return (index >= round(begin / STEP)) & (index < round(end / STEP))

    for k in range(cycles):
        error = errors_ps[k] * 1e-12
        t_ref = START + k * blocks.TREF
        ref[span(t_ref, t_ref + blocks.TREF / 2)] = vdd
        if k != drop_div:
            div[span(t_ref + error, t_ref + error + blocks.TREF / 8)] = vdd
        current[span(t_ref + 0.1e-9, t_ref + 0.2e-9)] = sign * pump_charge(error, offset, stretch) / 0.1e-9
    # the pump's nodes settle from the operating point in the first cycle
    current[span(START + 0.3e-9, START + 0.4e-9)] += kick / 0.1e-9
    return t, ref, div, rst, current


def div_errors(deck):
    """Error in ps of every DIV rise in the deck's PWL source, against REF edges every TREF from START."""
    values = [float(x) for x in re.search(r"^vdivin div_src 0 pwl\((.*)\)$", deck, re.M).group(1).split()]
    points = list(zip(values[0::2], values[1::2]))
    rises = [time for (time, level), (_, following) in zip(points, points[1:]) if level == 0 and following > 0]
    return [round((rise - START - k * blocks.TREF) * 1e12) for k, rise in enumerate(rises)]


def fake_run(found, offset=0.0, drop_div=None, sign=1.0, kick=0.0, stretch=1.0):
    def run(deck, name, folder, outputs=(), tstop=None, nice=0):
        found.setdefault("decks", []).append(deck)
        columns = waves(div_errors(deck), offset, drop_div, sign, kick, stretch)
        table = np.column_stack([column for wave in columns[1:] for column in (columns[0], wave)])
        np.savetxt(Path(folder) / outputs[0], table)
        return "", 1.0
    return run


@pytest.mark.parametrize("offset", [6e-12, -13e-12, 0.0])
def test_zero_of_known_waves(monkeypatch, tmp_path, offset):
    monkeypatch.setattr(blocks, "run", fake_run({}, offset))
    found, seconds = blocks.pump_zero(WHERE, tmp_path, spice.CpuLog(), "zero", 12, 0.38, 0.32, 0.35)
    assert found == pytest.approx(offset, abs=0.05e-12)
    assert seconds == 1.0


def test_first_cycle_is_left_out(monkeypatch, tmp_path):
    found = {}
    monkeypatch.setattr(blocks, "run", fake_run(found, 5e-12, kick=20e-15))
    offset, _ = blocks.pump_zero(WHERE, tmp_path, spice.CpuLog(), "zero", 12, 0.38, 0.32, 0.35)
    assert offset == pytest.approx(5e-12, abs=0.05e-12)
    assert sorted(set(div_errors(found["decks"][0]))) == [-40, 0, 40]


def test_twice_the_offset_reads_twice(monkeypatch, tmp_path):
    readings = []
    for offset in (8e-12, 16e-12):
        monkeypatch.setattr(blocks, "run", fake_run({}, offset))
        readings.append(blocks.pump_zero(WHERE, tmp_path, spice.CpuLog(), "zero", 12, 0.38, 0.32, 0.35)[0])
    assert readings[1] == pytest.approx(2 * readings[0], rel=0.01)


def test_deck_carries_the_code_and_vint(monkeypatch, tmp_path):
    found = {}
    monkeypatch.setattr(blocks, "run", fake_run(found))
    blocks.pump_zero(WHERE, tmp_path, spice.CpuLog(), "zero", 13, 0.41234, 0.32, 0.35)
    deck = found["decks"][0]
    # code 13 is 1101
    levels = {bit: float(re.search(rf"^vicp{bit} icp{bit} 0 (\S+)$", deck, re.M).group(1)) for bit in range(4)}
    assert levels == {3: 0.7, 2: 0.7, 1: 0.0, 0: 0.7}
    assert "vvint vint 0 0.412340\n" in deck and "vvpre vpre 0 0.412340\n" in deck
    assert re.search(r"^xcp up upb dn dnb icp3 icp2 icp1 icp0 vbn vbp pre vpre vint_cp vdd 0 cp$", deck, re.M)


def test_swapped_pump_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "run", fake_run({}, 5e-12, sign=-1.0))
    with pytest.raises(SimulationError):
        blocks.pump_zero(WHERE, tmp_path, spice.CpuLog(), "zero", 12, 0.38, 0.32, 0.35)


def test_zero_outside_the_sweep_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "run", fake_run({}, 60e-12))
    with pytest.raises(SimulationError):
        blocks.pump_zero(WHERE, tmp_path, spice.CpuLog(), "zero", 12, 0.38, 0.32, 0.35)


def test_missing_div_edge_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "run", fake_run({}, 5e-12, drop_div=3))
    with pytest.raises(SimulationError):
        blocks.pump_zero(WHERE, tmp_path, spice.CpuLog(), "zero", 12, 0.38, 0.32, 0.35)


def test_each_point_runs_at_its_own_code_and_lock_vint(monkeypatch, tmp_path):
    found = {}
    monkeypatch.setattr(blocks, "run", fake_run(found, 4e-12))
    placed = model.Blocks.nominal()
    zeros = blocks.pump_zeros(WHERE, tmp_path, spice.CpuLog(), placed, (8, 16), 0.32, 0.35)
    assert set(zeros) == {8, 16}
    titles = {re.search(r"^\* pump zero at vint (\S+), code (\d+)$", deck, re.M).groups() for deck in found["decks"]}
    for n in (8, 16):
        setting = model.calibrate(placed, n)
        vint = model.vint_for(placed, setting.band, n / model.TREF)
        assert zeros[n]["icp"] == setting.icp
        assert zeros[n]["vint"] == pytest.approx(vint)
        assert zeros[n]["offset"] == pytest.approx(4e-12, abs=0.05e-12)
        assert zeros[n]["gain"] == pytest.approx((UP + DOWN) / 2 / setting.icp, rel=0.01)
        assert (f"{vint:.4f}", str(setting.icp)) in titles


@pytest.mark.parametrize("stretch", [1.0, 1.2])
def test_gain_near_the_zero_is_the_chord_over_twenty_picoseconds(monkeypatch, tmp_path, stretch):
    found = {}
    monkeypatch.setattr(blocks, "run", fake_run(found, 0.0, stretch=stretch))
    offset, gain, _ = blocks.pump_zero(WHERE, tmp_path, spice.CpuLog(), "zero", 12, 0.38, 0.32, 0.35, gain=True)
    assert div_errors(found["decks"][0]) == [-40, -40, 0, 40, -20, 20]
    assert offset == pytest.approx(0.0, abs=0.05e-12)
    # a late DIV takes UP's slope and an early one DN's, each stretched near the zero
    assert gain == pytest.approx(((stretch - 1) * UP + (UP + DOWN) / 2) / 12, rel=0.01)


def test_gain_leaves_the_zero_alone(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "run", fake_run({}, 6e-12, stretch=1.2))
    plain, _ = blocks.pump_zero(WHERE, tmp_path, spice.CpuLog(), "zero", 12, 0.38, 0.32, 0.35)
    offset, _, _ = blocks.pump_zero(WHERE, tmp_path, spice.CpuLog(), "zero", 12, 0.38, 0.32, 0.35, gain=True)
    # the line through 0 and 40 ps reads the stretched zero 0.37 ps late, with or without the gain cycles
    assert offset == plain == pytest.approx(6e-12, abs=0.5e-12)


def test_gain_of_a_swapped_pump_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "run", fake_run({}, 0.0, sign=-1.0))
    with pytest.raises(SimulationError):
        blocks.pump_zero(WHERE, tmp_path, spice.CpuLog(), "zero", 12, 0.38, 0.32, 0.35, gain=True)
