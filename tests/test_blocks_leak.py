"""Tests of the CINT leak readings of the block characterisation: idle holds and in lock."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import blocks  # noqa: E402
from tileclk.spice import SimulationError  # noqa: E402

WHERE = {"name": "ss", "vdd": 0.665, "temp": 100.0, "header": "/h.spice", "netlist": "/n.spice", "dir": Path("."),
         "seed": "", "params": {"res_scale": 1.2, "cap_scale": 1.2, "wire_scale": 1.0}}
HOLD = blocks.LEAK_HOLD
TREF = blocks.TREF
BIAS = ["vbn vbn 0 0.33", "vbp vbp 0 0.31"]


class Cpu:
    nice = 0
    seconds = 0.0

    def add(self, seconds):
        self.seconds += seconds


# Staircase and its reading

def test_staircase_holds_each_level_with_ramps_between():
    points, ends = blocks.staircase([0.2, 0.3, 0.4], 5e-6, 1e-9)
    assert np.array(points) == pytest.approx(np.array([(0.0, 0.2), (5e-6, 0.2), (5e-6 + 1e-9, 0.3),
                                                        (10e-6 + 1e-9, 0.3), (10e-6 + 2e-9, 0.4),
                                                        (15e-6 + 2e-9, 0.4)]), rel=1e-12, abs=1e-18)
    assert ends == pytest.approx([5e-6, 10e-6 + 1e-9, 15e-6 + 2e-9], rel=1e-12)


@pytest.mark.parametrize("levels, hold", [([], 5e-6), ([0.2], 0.0)])
def test_empty_staircase_fails(levels, hold):
    with pytest.raises(SimulationError):
        blocks.staircase(levels, hold)


def staircase_wave(levels, currents, drift=0.0):
    """A settled staircase wave whose current moves by drift over each hold's second half."""
    points, ends = blocks.staircase(levels, HOLD)
    times = [time for time, _ in points]
    t = np.unique(np.concatenate([np.linspace(0, ends[-1], 5001), times]))
    vint = np.interp(t, times, [level for _, level in points])
    index = np.searchsorted(ends, t).clip(0, len(ends) - 1)
    start = np.array(ends)[index] - HOLD
    current = np.array(currents)[index] + drift * 2 * (t - start) / HOLD
    return t, vint, current, ends


def test_held_currents_read_at_each_hold_end():
    levels, currents = [0.2, 0.3, 0.45], [3e-10, -2e-11, -5e-10]
    t, vint, current, ends = staircase_wave(levels, currents)
    assert blocks.held_currents(t, vint, current, levels, ends, HOLD) == pytest.approx(currents, abs=1e-15)


def test_a_hold_still_moving_fails():
    levels = [0.2, 0.3, 0.45]
    t, vint, current, ends = staircase_wave(levels, [3e-10, -2e-11, -5e-10], drift=2e-11)
    with pytest.raises(SimulationError, match="still moved"):
        blocks.held_currents(t, vint, current, levels, ends, HOLD)


def test_a_large_leak_may_move_by_a_percent():
    levels = [0.2, 0.45]
    t, vint, current, ends = staircase_wave(levels, [5e-9, -5e-9], drift=2e-11)
    assert blocks.held_currents(t, vint, current, levels, ends, HOLD)[0] == pytest.approx(5e-9 + 4e-11, rel=1e-6)


def test_vint_off_its_level_fails():
    levels = [0.2, 0.3, 0.45]
    t, vint, current, ends = staircase_wave(levels, [1e-10] * 3)
    with pytest.raises(SimulationError, match="VINT sat"):
        blocks.held_currents(t, vint, current, [0.2, 0.31, 0.45], ends, HOLD)


def test_wave_short_of_the_last_hold_fails():
    levels = [0.2, 0.3, 0.45]
    t, vint, current, ends = staircase_wave(levels, [1e-10] * 3)
    keep = t < ends[-1] - HOLD / 4
    with pytest.raises(SimulationError, match="short"):
        blocks.held_currents(t[keep], vint[keep], current[keep], levels, ends, HOLD)


@pytest.mark.parametrize("garble", ["nan", "length", "levels"])
def test_garbled_wave_fails(garble):
    levels = [0.2, 0.3, 0.45]
    t, vint, current, ends = staircase_wave(levels, [1e-10] * 3)
    if garble == "nan":
        current[100] = np.nan
    elif garble == "length":
        current = current[:-1]
    else:
        levels = levels[:2]
    with pytest.raises(SimulationError):
        blocks.held_currents(t, vint, current, levels, ends, HOLD)


# Leak in lock: a wave as the locked deck would give it

def locked_wave(edges, leak, pulse_charge=-0.2e-15, recovery=20e-9, tau=0.8e-9, drift=0.0, vdd=0.665):
    """Time, source current, UP, DN and one used top's channel current over the cycles of edges.

    Every cycle carries a 50 ps pulse of pulse_charge and a recovery that decays with tau, both
    through the channel (drain current, so the negative of what enters VINT), plus a cycle-long
    capacitive swing that cancels over a cycle. leak leaves CINT by other paths, growing by drift
    a cycle.
    """
    half = (edges[1] - edges[0]) / 2
    t = np.unique(np.concatenate([np.linspace(edges[0] - half - 0.2e-9, edges[-1] + half + 0.2e-9, 40001),
                                  np.concatenate([[edge + 20e-12, edge + 70e-12] for edge in edges])]))
    first = np.searchsorted(edges, t + half, side="right") - 1
    cycle = first.clip(0, len(edges) - 1)
    since = t - np.array(edges)[cycle]
    pulse = (since >= 20e-12) & (since < 70e-12)
    into = np.where(pulse, pulse_charge / 50e-12, 0.0)
    after = since >= 70e-12
    into += np.where(after, recovery * np.exp(-(since - 70e-12) / tau), 0.0)
    channel = -into
    swing = 3e-9 * np.sin(2 * np.pi * since / (2 * half))
    current = into + swing - (leak + drift * cycle)
    up = np.where(pulse, vdd, 0.0)
    dn = np.where((since >= 25e-12) & (since < 70e-12), vdd, 0.0)
    return t, current, up, dn, [channel]


EDGES = [blocks.LOCKED_FIRST + k * TREF for k in range(1, blocks.LOCKED_CYCLES + 1)]


@pytest.mark.parametrize("leak", [1.5e-9, -4e-9])
def test_locked_leak_of_known_size_and_sign(leak):
    readings = blocks.locked_readings(*locked_wave(EDGES, leak), EDGES, 0.3325)
    assert readings == pytest.approx(np.full(len(EDGES), -leak), abs=2e-12)
    assert blocks.settled_leak(readings) == pytest.approx(leak, abs=2e-12)


def test_pump_charge_through_the_used_channels_is_left_out():
    big = blocks.locked_readings(*locked_wave(EDGES, 1e-9, pulse_charge=-2e-15, recovery=60e-9), EDGES, 0.3325)
    assert blocks.settled_leak(big) == pytest.approx(1e-9, abs=2e-12)


def test_a_channel_current_of_the_wrong_sign_is_not_left_out():
    t, current, up, dn, channels = locked_wave(EDGES, 1e-9)
    readings = blocks.locked_readings(t, current, up, dn, [-channels[0]], EDGES, 0.3325)
    assert abs(blocks.settled_leak(readings) - 1e-9) > 1e-9


def test_a_leak_still_moving_fails():
    wave = locked_wave(EDGES, 1e-9, drift=5e-12)
    with pytest.raises(SimulationError, match="still moved"):
        blocks.settled_leak(blocks.locked_readings(*wave, EDGES, 0.3325))


def test_a_large_leak_may_move_by_a_percent():
    readings = blocks.locked_readings(*locked_wave(EDGES, 20e-9, drift=10e-12), EDGES, 0.3325)
    assert blocks.settled_leak(readings) == pytest.approx(20e-9 + 10e-12 * (len(EDGES) - 4.5), rel=1e-3)


def test_a_cycle_without_a_pulse_fails():
    t, current, up, dn, channels = locked_wave(EDGES, 1e-9)
    dn[(t > EDGES[5] - 0.1e-9) & (t < EDGES[5] + 1e-9)] = 0.0
    with pytest.raises(SimulationError, match="DN rose 0 times"):
        blocks.locked_readings(t, current, up, dn, channels, EDGES, 0.3325)


def test_a_wave_short_of_the_last_cycle_fails():
    t, current, up, dn, channels = locked_wave(EDGES, 1e-9)
    keep = t < EDGES[-1]
    with pytest.raises(SimulationError, match="short"):
        blocks.locked_readings(t[keep], current[keep], up[keep], dn[keep], [channels[0][keep]], EDGES, 0.3325)


@pytest.mark.parametrize("garble", ["nan", "length", "no channel"])
def test_a_garbled_locked_wave_fails(garble):
    t, current, up, dn, channels = locked_wave(EDGES, 1e-9)
    if garble == "nan":
        current[500] = np.nan
    elif garble == "length":
        channels = [channels[0][:-1]]
    else:
        channels = []
    with pytest.raises(SimulationError):
        blocks.locked_readings(t, current, up, dn, channels, EDGES, 0.3325)


@pytest.mark.parametrize("readings", [[1e-9] * 15, [1e-9] * 15 + [float("nan")]])
def test_too_few_or_garbled_readings_fail(readings):
    with pytest.raises(SimulationError):
        blocks.settled_leak(readings)


def test_used_tops_follow_the_code():
    assert blocks.used_tops(1) == ["nu0t", "nd0t"]
    assert blocks.used_tops(10) == ["nu1t", "nu3t", "nd1t", "nd3t"]
    assert blocks.used_tops(0) == []


def test_locked_deck_runs_the_pfd_at_zero_error_into_a_held_vint():
    deck, edges, t_stop = blocks.locked_leak_deck(WHERE, BIAS, 10, 55, 0.3931, "locked.txt")
    assert edges == pytest.approx(EDGES) and t_stop > edges[-1] + TREF / 2
    assert re.search(r"^vforce vint 0 0.393100$", deck, re.M)
    assert re.search(r"^xpfd ref div clr up upb dn dnb rst vdd 0 pfd$", deck, re.M)
    assert re.search(r"^xcp up upb dn dnb icp3 icp2 icp1 icp0 vbn vbp pre vpre vint vdd 0 cp$", deck, re.M)
    assert re.search(r"^vpre_in pre_s 0 0$", deck, re.M)

    # REF and DIV from one source, so the error is zero at the source
    assert len(re.findall(r"^r\w+ refsrc ", deck, re.M)) == 2

    # code 10 is 1010, VPRE code 55 is 110111
    assert [re.search(rf"^vicp{bit} icp{bit} 0 (\S+)$", deck, re.M).group(1) for bit in range(4)] == \
        ["0", "0.665", "0", "0.665"]
    assert [float(re.search(rf"^vvpre{bit} vpre{bit}_s 0 (\S+)$", deck, re.M).group(1)) for bit in range(6)] == \
        pytest.approx([0.665, 0.665, 0.665, 0, 0.665, 0.665])
    assert re.search(r"^wrdata locked.txt i\(vforce\) v\(up\) v\(dn\) @n.xcp.nu1t\[ids\] @n.xcp.nu3t\[ids\] "
                     r"@n.xcp.nd1t\[ids\] @n.xcp.nd3t\[ids\]$", deck, re.M)


def fake_locked_run(found, leak_of):
    """A run that writes the locked wave for the deck's code and VINT."""
    def run(deck, name, folder, outputs=(), tstop=None, nice=0):
        code = int(re.search(r"at code (\d+)", deck).group(1))
        vint = float(re.search(r"^vforce vint 0 (\S+)$", deck, re.M).group(1))
        found.append((code, vint))
        t, current, up, dn, channels = locked_wave(EDGES, leak_of(code, vint))
        used = len(blocks.used_tops(code))
        columns = [current - (used - 1) * channels[0], up, dn] + channels * used
        np.savetxt(Path(folder) / outputs[0], np.column_stack([value for column in columns for value in (t, column)]))
        return "", 0.5
    return run


def test_locked_leak_run_reads_its_own_file(monkeypatch, tmp_path):
    found = []
    monkeypatch.setattr(blocks, "run", fake_locked_run(found, lambda code, vint: 1e-9 * code))
    cpu = Cpu()
    assert blocks.locked_leak(WHERE, tmp_path, cpu, BIAS, 9, 0, 0.4, "locked") == pytest.approx(9e-9, abs=5e-12)
    assert found == [(9, 0.4)] and cpu.seconds == 0.5


def test_a_locked_file_without_every_channel_fails(monkeypatch, tmp_path):
    def run(deck, name, folder, outputs=(), tstop=None, nice=0):
        t, current, up, dn, channels = locked_wave(EDGES, 1e-9)
        np.savetxt(Path(folder) / outputs[0], np.column_stack([t, current, t, up, t, dn, t, channels[0]]))
        return "", 0.5
    monkeypatch.setattr(blocks, "run", run)
    with pytest.raises(SimulationError, match="channel currents"):
        blocks.locked_leak(WHERE, tmp_path, Cpu(), BIAS, 3, 0, 0.4, "locked")
