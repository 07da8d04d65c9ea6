import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from osc import BANDS, VINT_HIGH, VINT_LOW, overlap_pct  # noqa: E402
from tileclk.spice import SimulationError  # noqa: E402


def ladder(step=0.1, span=0.3, swap=None):
    """Bands spaced geometrically, band 0 fastest, each tuning up by span over the window."""
    ends = {}
    for band in BANDS:
        bottom = 5e9 / (1 + step) ** band
        ends[band, VINT_LOW], ends[band, VINT_HIGH] = bottom, bottom * (1 + span)
    if swap:
        for vint in (VINT_LOW, VINT_HIGH):
            ends[swap[0], vint], ends[swap[1], vint] = ends[swap[1], vint], ends[swap[0], vint]
    return ends


def test_known_overlap():
    # adjacent bands: bottom b, top 1.3 b, next bottom 1.1 b; overlap 0.2 b of a 0.3 b span
    assert overlap_pct(ladder()) == pytest.approx(100 * 0.2 / 0.3, rel=1e-9)


def test_narrower_span_is_the_divisor():
    ends = ladder()
    ends[7, VINT_HIGH] = ends[7, VINT_LOW] * 1.15
    # band 7 against band 6 above it: overlap from 1.1 b to 1.15 b over its own 0.15 b span
    assert overlap_pct(ends) == pytest.approx(100 * 0.05 / 0.15, rel=1e-6)


@pytest.mark.parametrize("pair", [(3, 9), (9, 3)])
def test_worst_pair_in_either_place(pair):
    ends = ladder()
    low, high = pair
    ends[low, VINT_HIGH] = ends[low, VINT_LOW] * 1.12
    ends[high, VINT_HIGH] = ends[high, VINT_LOW] * 1.2
    assert overlap_pct(ends) == pytest.approx(100 * 0.02 / 0.12, rel=1e-6)


def test_gap_is_negative():
    assert overlap_pct(ladder(step=0.4)) < 0


def test_swapped_bands_fail_the_row():
    assert overlap_pct(ladder(swap=(1, 8))) < 10


def test_reversed_window_ends_read_the_same():
    ends = ladder()
    flipped = {(band, vint): ends[band, VINT_HIGH if vint == VINT_LOW else VINT_LOW] for band, vint in ends}
    assert overlap_pct(flipped) == pytest.approx(overlap_pct(ends))


def test_flat_band_fails():
    ends = ladder()
    ends[5, VINT_HIGH] = ends[5, VINT_LOW]
    with pytest.raises(SimulationError):
        overlap_pct(ends)


def test_missing_band_fails():
    ends = ladder()
    del ends[12, VINT_LOW]
    with pytest.raises(KeyError):
        overlap_pct(ends)
