"""Measurements the logic bench makes on its runs: settling, searches, stored codes and results."""

import math
import re
import xml.etree.ElementTree as ElementTree

import numpy as np

from tileclk import model

SEARCH_CYCLES = 32


def settle_time(edges, n, start, ppm=model.SETTLE_PPM):
    """Time after start from which every DIV period stays within ppm of N times TREF / N.

    edges are DIV rising-edge times in seconds. Returns nan when the last period is still
    outside, so a run that never settles has no settling time.
    """
    edges = np.asarray([t for t in edges if t > start], dtype=float)
    if edges.size < 3:
        raise ValueError("too few DIV edges after the start")
    frequency = n / np.diff(edges)
    error = np.abs(frequency * model.TREF / n - 1)
    outside = np.nonzero(error > ppm * 1e-6)[0]
    if outside.size == 0:
        return edges[0] - start
    if outside[-1] == error.size - 1:
        return math.nan
    return edges[outside[-1] + 1] - start


def runs(flags, longer_than=0):
    """(start, length) of every stretch of true flags longer than longer_than cycles."""
    found = []
    start = None
    for k, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = k
        elif not flag and start is not None:
            if k - start > longer_than:
                found.append((start, k - start))
            start = None
    return found


def search_runs(preset, en_loop, shortest=SEARCH_CYCLES):
    """Stretches of more than shortest cycles with the preset on and the loop open, which only
    band search makes (a hop holds the preset for 9 cycles)."""
    return runs([bool(p) and not bool(e) for p, e in zip(preset, en_loop, strict=True)], shortest)


def hop_circuit(count):
    """Points to visit from point 0 so that every ordered pair of count points is hopped once."""
    if count < 2:
        raise ValueError("hops need at least two points")
    unused = {point: [other for other in range(count) if other != point] for point in range(count)}
    stack, circuit = [0], []
    while stack:
        point = stack[-1]
        if unused[point]:
            stack.append(unused[point].pop(0))
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def mixed_changes(bands, running):
    """Cycles whose band code both closes and opens bank bits against the cycle before while the
    ring runs in either of them. bands and running hold the band output and the ring enable of
    each REF cycle."""
    if len(bands) != len(running):
        raise ValueError("band and ring traces of different length")
    return [k for k in range(1, len(bands))
            if (running[k - 1] or running[k]) and model.mixed_change(bands[k - 1], bands[k])]


def band_runs(bands):
    """(code, cycles) of every stretch of one band code, in order."""
    found = []
    for code in bands:
        if found and found[-1][0] == code:
            found[-1] = (code, found[-1][1] + 1)
        else:
            found.append((code, 1))
    return found


def two_step_faults(bands, old, new):
    """Faults of one band change that closes and opens bits: the trace must read old, then the OR
    of both codes for exactly one REF cycle, then new."""
    if not model.mixed_change(old, new):
        raise ValueError(f"band {old} to {new} is no mixed change")
    found = band_runs(bands)
    expected = [old, old | new, new]
    if [code for code, _ in found] != expected:
        return [f"band codes {[code for code, _ in found]}, expected {expected}"]
    if found[1][1] != 1:
        return [f"band {old | new} held for {found[1][1]} REF cycles, expected one"]
    return []


def setting_faults(blocks, n, band, vpre, icp, margin):
    """Ways in which stored codes for point N disagree with the ring they were found on.

    The band must be the slowest one reaching the target at the upper inner code (margin codes
    below the top), and the VPRE code the nearest one to the target, each within the counts'
    resolution. The ICP code
    must put Ki inside 0.008 to 0.012 unless it sits at a clamp.
    """
    target = n / model.TREF
    top = model.DAC_CODES - 1 - margin
    resolution = 2 / model.BAND_WINDOW
    faults = []

    def error(band_code, code):
        return model.ring_frequency(blocks, band_code, blocks.dac[code]) / target - 1

    if error(band, top) < -resolution:
        faults.append(f"band {band} does not reach the target at code {top}")
    if band < model.BANDS - 1 and error(band + 1, top) > resolution:
        faults.append(f"band {band + 1} also reaches the target, so band {band} is not the slowest")
    if not margin <= vpre <= top:
        faults.append(f"VPRE code {vpre} lies outside the inner codes")
    else:
        neighbours = [code for code in (vpre - 1, vpre + 1) if margin <= code <= top]
        nearest = min(abs(error(band, code)) for code in neighbours + [vpre])
        if abs(error(band, vpre)) > nearest + 3 / model.FINE_WINDOW:
            faults.append(f"VPRE code {vpre} is not the nearest to the target")
    if not 1 <= icp <= model.ICP_MAX:
        faults.append(f"ICP code {icp} is out of range")
    elif 1 < icp < model.ICP_MAX and not faults:
        _, ki = model.gains(blocks, n, model.Setting(band, vpre, icp))
        if not 0.008 <= ki <= 0.012:
            faults.append(f"ICP code {icp} gives Ki = {ki:.4f}")
    return faults


def junit_outcomes(text):
    """Case name to passed (True) or failed (False) from a cocotb results file.

    Garbled or empty results, or a case named twice, raise ValueError.
    """
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ValueError(f"unreadable results: {error}") from None
    cases = root.findall(".//testcase")
    if not cases:
        raise ValueError("the results hold no case")
    outcomes = {}
    for case in cases:
        name = case.get("name")
        if not name or name in outcomes:
            raise ValueError(f"a case without a name or named twice: {name!r}")
        outcomes[name] = case.find("failure") is None and case.find("error") is None
    return outcomes


def read_misses(text):
    """Listed misses: case name to reason, one a line, '#' lines and blank lines skipped."""
    misses = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, _, reason = line.strip().partition(" ")
        if not reason.strip() or name in misses:
            raise ValueError(f"listed miss without a reason or listed twice: {line.strip()!r}")
        misses[name] = reason.strip()
    return misses


def failures_beyond(outcomes, misses):
    """Failed cases not on the list, and listed cases that are not failures.

    A listed case that passes, or that no longer exists, is a fault of the list and counts
    with the failures, so the list never hides a case silently.
    """
    failed = sorted(name for name, passed in outcomes.items() if not passed and name not in misses)
    stale = sorted(name for name in misses if outcomes.get(name, True))
    return failed, stale


def unknown_bits(text):
    """Unknown output bits reported by the reset test, which prints 'unknown_bits = N' once."""
    found = re.findall(r"^unknown_bits = (\d+)$", text, re.M)
    if len(found) != 1 or "reset test done" not in text:
        raise ValueError("the reset test did not report exactly once")
    return int(found[0])
