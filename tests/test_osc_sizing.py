"""Run sizing of the osc bench: period estimates and the period read back from a short run."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from osc import (FIRST_BAND_STEP, FIRST_GUESS_HZ, PERIOD_MARGIN, VINT_HIGH, VINT_LOW,  # noqa: E402
                 PLAIN, period_estimate, quick_solver, short_run_period)

NS = 1e-9


def close(value):
    # pytest.approx allows 1e-12 absolute by default, a whole picosecond here
    return pytest.approx(value, rel=1e-9, abs=0)


def ladder(step=0.1 * NS, first=1.0 * NS, bands=16, vint=VINT_LOW, order=(0, 1, 2, 3)):
    """Periods that grow by step for each unit of bank weight, the bits wired in the given order."""
    periods = {}
    for band in range(bands):
        weight = sum(1 << order[bit] for bit in range(4) if band >> bit & 1)
        periods[band, vint] = first + step * weight
    return periods


def test_first_point_uses_the_fixed_guess():
    assert period_estimate({}, 0, VINT_LOW) == close(1 / FIRST_GUESS_HZ)


def test_high_end_starts_from_the_low_end():
    periods = {(0, VINT_LOW): 0.6 * NS}
    assert period_estimate(periods, 0, VINT_HIGH) == close(0.6 * NS)


def test_second_band_allows_a_large_step():
    periods = {(0, VINT_LOW): 0.8 * NS}
    assert period_estimate(periods, 1, VINT_LOW) == close(0.8 * NS * (1 + FIRST_BAND_STEP))


def test_step_from_two_bands_is_carried_on():
    # a linear bank: band 6 is 1.6 ns, from either the bits or the step of bands 4 and 5
    assert period_estimate(ladder(bands=6), 6, VINT_LOW) == close(1.6 * NS * (1 + PERIOD_MARGIN))


def test_bit_sum_covers_a_bank_wired_out_of_order():
    # bits 0 and 3 swapped: band 9 holds weights 8 and 1 like band 9 in order, band 8 only 1
    periods = ladder(bands=9, order=(3, 1, 2, 0))
    assert periods[8, VINT_LOW] == close(1.1 * NS)
    assert period_estimate(periods, 9, VINT_LOW) == close(1.9 * NS * (1 + PERIOD_MARGIN))


def test_unseen_bit_counts_twice_the_bit_below():
    # band 4 alone: bits 0 and 1 gave 0.1 and 0.2 ns, so bit 2 is taken as 0.4 ns
    assert period_estimate(ladder(bands=4), 4, VINT_LOW) == close(1.4 * NS * (1 + PERIOD_MARGIN))


def test_faster_band_never_shortens_the_estimate():
    # band 6 faster than band 5 but slower than the bits suggest: band 7 is sized from band 6
    periods = ladder(bands=7, step=0.001 * NS)
    periods[5, VINT_LOW], periods[6, VINT_LOW] = 1.5 * NS, 1.2 * NS
    assert period_estimate(periods, 7, VINT_LOW) == close(1.2 * NS * (1 + PERIOD_MARGIN))


def test_high_end_follows_its_own_low_end():
    periods = {(5, VINT_LOW): 1.5 * NS, (6, VINT_LOW): 1.6 * NS, (5, VINT_HIGH): 0.5 * NS}
    assert period_estimate(periods, 6, VINT_HIGH) == close(1.6 * NS / 3 * (1 + PERIOD_MARGIN))


def test_missing_band_before_fails():
    periods = ladder(bands=6)
    del periods[5, VINT_LOW]
    with pytest.raises(KeyError):
        period_estimate(periods, 6, VINT_LOW)


def test_period_of_a_short_run(tmp_path):
    log = tmp_path / "short.log"
    log.write_text("ring1               =  1.000000e-09\nring2               =  1.250000e-09\n"
                   "Error: measure  ring3  when(WHEN) : out of interval\n")
    assert short_run_period(log) == close(0.25 * NS)


def test_short_run_with_one_edge_has_no_period(tmp_path):
    log = tmp_path / "short.log"
    log.write_text("ring1               =  1.000000e-09\nError: measure  ring2  when(WHEN) : out of interval\n"
                   " meas tran ring2 when v(p3)=0.35 rise=2 td=8.500000e-10 failed!\n")
    assert short_run_period(log) is None


def test_garbled_or_absent_log_has_no_period(tmp_path):
    log = tmp_path / "short.log"
    log.write_text("ring1 = x\nring2 = y\n")
    assert short_run_period(log) is None
    assert short_run_period(tmp_path / "none.log") is None


def test_edges_in_the_wrong_order_give_no_period(tmp_path):
    log = tmp_path / "short.log"
    log.write_text("ring1 = 2e-09\nring2 = 1e-09\n")
    assert short_run_period(log) is None


@pytest.mark.parametrize("period, step", [(0.0, 2e-12), (0.218 * NS, 2e-12), (0.6 * NS, 2.4e-12), (1.8 * NS, 3e-12)])
def test_quick_step_follows_the_period_within_its_range(period, step):
    assert quick_solver(period)["step"] == close(step)


def test_plain_settings_keep_the_operating_point_search():
    assert "gminsteps" not in PLAIN["options"] and "gminsteps" in quick_solver(NS)["options"]


# reach runs at the inner preset codes

def test_reach_estimate_interpolates_on_the_nominal_dac():
    from osc import reach_estimate
    periods = {(0, VINT_LOW): 0.4 * NS, (0, VINT_HIGH): 0.2 * NS}
    # code 63 at 0.7 V is 0.45 V, the high end; code 0 is 0.2 V, the low end
    assert reach_estimate(periods, 0, 63, 0.7) == close(0.2 * NS * (1 + PERIOD_MARGIN))
    assert reach_estimate(periods, 0, 0, 0.7) == close(0.4 * NS * (1 + PERIOD_MARGIN))
    # the DAC falls with the supply, so the same code gives a longer period at 0.665 V
    assert reach_estimate(periods, 0, 55, 0.665) > reach_estimate(periods, 0, 55, 0.7)


def test_reach_estimate_stays_inside_the_band():
    from osc import reach_estimate
    periods = {(3, VINT_LOW): 0.4 * NS, (3, VINT_HIGH): 0.2 * NS}
    assert reach_estimate(periods, 3, 63, 0.8) == close(0.2 * NS * (1 + PERIOD_MARGIN))
