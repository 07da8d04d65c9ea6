"""Tests of the logic bench's own measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))

import checks  # noqa: E402
from tileclk import model  # noqa: E402

N = 14
BLOCKS = model.Blocks.nominal()
MARGIN = model.INNER_MARGIN


def div_edges(errors):
    """DIV edges whose periods are N/f times (1 + error) for each error in turn."""
    periods = model.TREF * (1 + np.asarray(errors))
    return np.concatenate([[0.0], np.cumsum(periods)])


def test_settle_time_finds_the_last_period_outside():
    errors = np.zeros(400)
    errors[:100] = 400e-6
    errors[100:150] = -150e-6
    errors[150:250] = 50e-6
    edges = div_edges(errors)
    assert checks.settle_time(edges, N, 0.0) == pytest.approx(edges[150], rel=1e-9)
    assert checks.settle_time(edges, N, 0.0, ppm=200) == pytest.approx(edges[100], rel=1e-9)


def test_settle_time_counts_from_the_start_and_never_settling_is_nan():
    errors = np.full(300, 20e-6)
    errors[:50] = 300e-6
    edges = div_edges(errors)
    start = edges[10] + 1e-12
    assert checks.settle_time(edges, N, start) == pytest.approx(edges[50] - start, rel=1e-9)
    errors[-1] = -300e-6
    assert np.isnan(checks.settle_time(div_edges(errors), N, 0.0))


def test_settle_time_needs_edges():
    with pytest.raises(ValueError):
        checks.settle_time([1e-9, 5e-9], N, 0.0)


def test_runs_finds_each_stretch_with_its_length():
    assert checks.runs([0, 1, 1, 0, 1, 0, 0, 1, 1, 1]) == [(1, 2), (4, 1), (7, 3)]
    assert checks.runs([1, 1, 0, 1], longer_than=1) == [(0, 2)]
    assert checks.runs([]) == []


def test_search_runs_keeps_only_long_open_presets():
    preset = [0] * 5 + [1] * 9 + [0] * 5 + [1] * 40 + [0] * 3 + [1] * 33
    en_loop = [1] * len(preset)
    en_loop[19:59] = [0] * 40
    en_loop[62:] = [0] * 33
    assert checks.search_runs(preset, en_loop) == [(19, 40), (62, 33)]


def test_search_runs_rejects_traces_of_different_length():
    with pytest.raises(ValueError):
        checks.search_runs([1, 1, 1], [0, 0])


@pytest.mark.parametrize("count", [2, 3, 5])
def test_hop_circuit_hops_every_ordered_pair_once(count):
    circuit = checks.hop_circuit(count)
    hops = list(zip(circuit, circuit[1:]))
    assert circuit[0] == 0
    assert len(hops) == count * (count - 1)
    assert sorted(hops) == sorted((a, b) for a in range(count) for b in range(count) if a != b)


def test_hop_circuit_needs_two_points():
    with pytest.raises(ValueError):
        checks.hop_circuit(1)


def test_mixed_changes_finds_edges_that_close_and_open_bits():
    bands = [9, 9, 6, 6, 15, 6, 2, 1]
    running = [1] * len(bands)
    assert checks.mixed_changes(bands, running) == [2, 7]
    # the same trace backwards, with the ring off around the first change
    bands = bands[::-1]
    assert checks.mixed_changes(bands, running) == [1, 6]
    assert checks.mixed_changes(bands, [1, 1, 1, 1, 0, 0, 0, 1]) == [1]
    assert checks.mixed_changes([9, 15, 6], [1, 1, 1]) == []
    with pytest.raises(ValueError):
        checks.mixed_changes([9, 6], [1])


def test_band_runs_counts_each_stretch():
    assert checks.band_runs([9, 9, 15, 6, 6, 6]) == [(9, 2), (15, 1), (6, 3)]
    assert checks.band_runs([]) == []


def test_two_step_faults_wants_the_or_code_for_one_cycle():
    assert checks.two_step_faults([9, 9, 15, 6, 6], 9, 6) == []
    assert checks.two_step_faults([6, 15, 9, 9], 6, 9) == []
    assert checks.two_step_faults([9, 9, 6, 6], 9, 6)
    assert checks.two_step_faults([9, 15, 15, 6], 9, 6)
    assert checks.two_step_faults([9, 0, 6], 9, 6)
    assert checks.two_step_faults([9, 15, 6, 9], 9, 6)
    with pytest.raises(ValueError):
        checks.two_step_faults([6, 2], 6, 2)


def test_setting_faults_accepts_the_models_own_calibration():
    setting = model.calibrate(BLOCKS, N)
    assert checks.setting_faults(BLOCKS, N, setting.band, setting.vpre, setting.icp, MARGIN) == []


def test_setting_faults_sees_a_wrong_band_code_and_gain():
    setting = model.calibrate(BLOCKS, N)
    assert checks.setting_faults(BLOCKS, N, setting.band + 1, setting.vpre, setting.icp, MARGIN)
    assert checks.setting_faults(BLOCKS, N, setting.band - 1, setting.vpre, setting.icp, MARGIN)
    assert checks.setting_faults(BLOCKS, N, setting.band, setting.vpre + 2, setting.icp, MARGIN)
    assert checks.setting_faults(BLOCKS, N, setting.band, setting.vpre, 2 * setting.icp, MARGIN)
    assert checks.setting_faults(BLOCKS, N, setting.band, setting.vpre, setting.icp // 2, MARGIN)


RESULTS = """<testsuites><testsuite name="all">
<testcase name="a" classname="test_ctrl"/>
<testcase name="b" classname="test_ctrl"><failure message="boom"/></testcase>
<testcase name="c" classname="test_ctrl"><error message="crash"/></testcase>
<testcase name="d" classname="test_ctrl"/>
</testsuite></testsuites>"""


def test_junit_outcomes_reads_each_case():
    assert checks.junit_outcomes(RESULTS) == {"a": True, "b": False, "c": False, "d": True}


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite", "<testsuites></testsuites>",
                                  "<testsuites><testcase name='a'/><testcase name='a'/></testsuites>"])
def test_junit_outcomes_rejects_missing_or_garbled_results(text):
    with pytest.raises(ValueError):
        checks.junit_outcomes(text)


def test_listed_miss_is_kept_apart_and_a_stale_one_counts():
    outcomes = checks.junit_outcomes(RESULTS)
    assert checks.failures_beyond(outcomes, {"b": "why"}) == (["c"], [])
    assert checks.failures_beyond(outcomes, {"c": "why"}) == (["b"], [])
    assert checks.failures_beyond(outcomes, {}) == (["b", "c"], [])
    assert checks.failures_beyond(outcomes, {"a": "why", "b": "why"}) == (["c"], ["a"])
    assert checks.failures_beyond(outcomes, {"gone": "why"}) == (["b", "c"], ["gone"])


def test_read_misses_needs_a_reason_for_each_case():
    assert checks.read_misses("# note\n\nb  the plant has no band left\n") == {"b": "the plant has no band left"}
    for text in ("b\n", "b why\nb again\n"):
        with pytest.raises(ValueError):
            checks.read_misses(text)


def test_unknown_bits_reads_the_reset_test():
    assert checks.unknown_bits("checks = 10\nunknown_bits = 37\nreset test done\n") == 37
    assert checks.unknown_bits("unknown_bits = 0\nreset test done\n") == 0


@pytest.mark.parametrize("text", ["unknown_bits = 3\n", "reset test done\n",
                                  "unknown_bits = 1\nunknown_bits = 2\nreset test done\n",
                                  "unknown_bits = x\nreset test done\n"])
def test_unknown_bits_rejects_an_incomplete_report(text):
    with pytest.raises(ValueError):
        checks.unknown_bits(text)


def test_case_groups_share_out_every_test_once():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import logic

    groups = logic.case_groups()
    names = [name for group in groups for name in group]
    assert len(groups) == logic.GROUPS
    assert len(names) == len(set(names))
    assert {"startup_and_lock", "loss_reruns_search", "loss_reruns_search_at_2p5"} <= set(names)


def test_group_filter_takes_parameter_cases_and_no_longer_name():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import re

    import logic

    pattern = re.compile(logic.group_filter(["startup_and_lock", "loss_reruns_search"]))
    assert pattern.search("test_ctrl.startup_and_lock/point=3")
    assert pattern.search("test_ctrl.loss_reruns_search")
    assert not pattern.search("test_ctrl.loss_reruns_search_at_2p5")
    assert not pattern.search("test_ctrl.ring_stuck")
