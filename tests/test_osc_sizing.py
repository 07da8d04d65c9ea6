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


def test_first_point_uses_the_fixed_guess():
    assert period_estimate({}, 0, VINT_LOW) == close(1 / FIRST_GUESS_HZ)


def test_high_end_starts_from_the_low_end():
    periods = {(0, VINT_LOW): 0.6 * NS}
    assert period_estimate(periods, 0, VINT_HIGH) == close(0.6 * NS)


def test_second_band_allows_a_large_step():
    periods = {(0, VINT_HIGH): 0.2 * NS}
    assert period_estimate(periods, 1, VINT_HIGH) == close(0.2 * NS * (1 + FIRST_BAND_STEP))


def test_step_from_two_bands_is_carried_on():
    periods = {(4, VINT_LOW): 1.0 * NS, (5, VINT_LOW): 1.1 * NS}
    assert period_estimate(periods, 6, VINT_LOW) == close(1.2 * NS * (1 + PERIOD_MARGIN))


def test_faster_band_never_shortens_the_estimate():
    # band 5 faster than band 4 (a miswired bank): band 6 is sized from band 5, not below it
    periods = {(4, VINT_LOW): 1.4 * NS, (5, VINT_LOW): 1.0 * NS}
    assert period_estimate(periods, 6, VINT_LOW) == close(1.0 * NS * (1 + PERIOD_MARGIN))


def test_estimate_uses_its_own_window_end():
    periods = {(4, VINT_LOW): 1.0 * NS, (5, VINT_LOW): 1.1 * NS,
               (4, VINT_HIGH): 0.5 * NS, (5, VINT_HIGH): 0.52 * NS}
    assert period_estimate(periods, 6, VINT_HIGH) == close(0.54 * NS * (1 + PERIOD_MARGIN))


def test_missing_band_before_fails():
    with pytest.raises(KeyError):
        period_estimate({(5, VINT_LOW): 1.1 * NS}, 6, VINT_LOW)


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
