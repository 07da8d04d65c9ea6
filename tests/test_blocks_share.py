import math

import pytest

from tileclk import blocks
from tileclk.spice import SimulationError


def test_share_is_the_pulled_frequency_gain_over_the_table_slope():
    base, pulled = {"freq": 4.0e9, "iring": 2.40e-3}, {"freq": 4.05e9, "iring": 2.43e-3}
    # 50 MHz for 10 uA is 5 GHz/mA, on a table of 2 GHz/mA; the current gain (3) is not used
    assert blocks.pulled_share(base, pulled, 2e12) == pytest.approx(2.5, rel=1e-9)
    assert blocks.pulled_share(base, pulled, 2e12, pull=20e-6) == pytest.approx(1.25, rel=1e-9)


def test_a_swapped_pair_or_a_garbled_slope_fails():
    base, pulled = {"freq": 4.0e9}, {"freq": 4.05e9}
    with pytest.raises(SimulationError):
        blocks.pulled_share(pulled, base, 2e12)
    with pytest.raises(SimulationError):
        blocks.pulled_share(base, pulled, -2e12)
    with pytest.raises(SimulationError):
        blocks.pulled_share(base, pulled, math.nan)
    with pytest.raises(SimulationError):
        blocks.pulled_share(base, {"freq": math.nan}, 2e12)
