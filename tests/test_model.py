"""Tests of the sampled loop model."""

import math
from dataclasses import replace

import numpy as np
import pytest

from tileclk import model

BLOCKS = model.Blocks.nominal()
N = 16


@pytest.fixture(scope="module")
def setting():
    return model.calibrate(BLOCKS, N)


def test_proportional_only_decays_as_one_minus_kp(setting):
    alone = replace(setting, icp=0)
    kp, _ = model.gains(BLOCKS, N, setting)
    error = model.phase_step(BLOCKS, N, alone, 20e-12, cycles=12)
    expected = 20e-12 * (1 - kp) ** np.arange(12)
    assert np.allclose(error, expected, rtol=0.01, atol=0.02e-12)


def test_early_step_mirrors_a_late_one(setting):
    # DIV ahead of REF at the start: its edge comes before the first REF edge and must be paired
    late = model.phase_step(BLOCKS, N, setting, 30e-12, cycles=40)
    early = model.phase_step(BLOCKS, N, setting, -30e-12, cycles=40)
    assert early[0] == pytest.approx(-30e-12, abs=1e-15)
    assert np.allclose(early, -late, atol=0.5e-12)
    alone = replace(setting, icp=0)
    kp, _ = model.gains(BLOCKS, N, setting)
    expected = -20e-12 * (1 - kp) ** np.arange(12)
    assert np.allclose(model.phase_step(BLOCKS, N, alone, -20e-12, cycles=12), expected, rtol=0.01, atol=0.02e-12)


def test_bandwidth_and_margin_match_the_closed_form(setting):
    kp, ki = model.gains(BLOCKS, N, setting)
    step = 0.2e-12
    bandwidth, margin = model.bandwidth_and_margin(model.phase_step(BLOCKS, N, setting, step, 3000), step)

    frequencies = np.geomspace(1e4, 0.5 / model.TREF, 20000)
    closed, open_loop = model.closed_form(kp, ki, frequencies)
    expected_bandwidth = frequencies[np.nonzero(np.abs(closed) < 1 / math.sqrt(2))[0][0]]
    crossing = np.nonzero(np.abs(open_loop) < 1)[0][0]
    expected_margin = 180 + math.degrees(np.angle(open_loop[crossing]))
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.02)
    assert margin == pytest.approx(expected_margin, rel=0.02)


def test_textbook_figures_match_a_step_through_the_loop():
    # the same loop's phase-step response, run a cycle at a time and read as the model's own
    kp, ki, step = 0.099, 0.00996, 1e-12
    errors, held = [step], 0.0
    for _ in range(2999):
        held += ki * errors[-1]
        errors.append((1 - kp) * errors[-1] - held)
    bandwidth, margin = model.textbook_figures(kp, ki)
    assert (bandwidth, margin) == pytest.approx(model.bandwidth_and_margin(np.array(errors), step), rel=0.005)
    assert bandwidth == pytest.approx(7.67e6, rel=0.01)
    assert margin == pytest.approx(49.8, abs=0.1)


def test_textbook_margin_falls_as_ki_rises():
    low = model.textbook_figures(0.099, 0.0085)
    high = model.textbook_figures(0.099, 2 * 0.0085)
    assert low[1] > 52.5
    assert high[1] < low[1] - 8
    assert high[0] > low[0]
    with pytest.raises(model.ModelError):
        model.textbook_figures(float("nan"), 0.01)
    with pytest.raises(model.ModelError):
        model.textbook_figures(-0.1, 0.01)


def test_pump_gain_near_the_zero_sets_the_small_signal_ki(setting):
    from tileclk import measure
    dc = replace(BLOCKS, pump_gain={})
    same = replace(BLOCKS, pump_gain={n: BLOCKS.pump_up for n in model.POINTS})
    assert np.array_equal(model.phase_step(dc, N, setting, 5e-12, 200), model.phase_step(same, N, setting, 5e-12, 200))

    def fitted(blocks, step):
        rest = model.phase_step(blocks, N, setting, 0.0, 200)
        return measure.loop_fit(model.phase_step(blocks, N, setting, step, 200) - rest)[1]

    # a small step stays inside the span and sees the gain, a large one mostly the DC units
    assert fitted(BLOCKS, 5e-12) == pytest.approx(1.15 * fitted(dc, 5e-12), rel=0.02)
    assert fitted(BLOCKS, 400e-12) < 1.1 * fitted(dc, 400e-12)
    assert model.gains(BLOCKS, N, setting)[1] == pytest.approx(1.15 * model.gains(dc, N, setting)[1])


def test_garbled_pump_gain_is_refused():
    for gain in (float("nan"), -2e-6, 20e-6):
        with pytest.raises(model.ModelError):
            replace(BLOCKS, pump_gain={16: gain})
    with pytest.raises(model.ModelError):
        replace(BLOCKS, pump_gain={15: 2e-6})


def test_static_offset_leaves_the_response_alone(setting):
    shifted = replace(BLOCKS, thcp_offset=5e-12, pump_dn=1.05 * BLOCKS.pump_up, pump_offset=planted(3e-12))
    assert model.phase_step(shifted, N, setting, 0.0, 3000)[-1] != pytest.approx(0.0, abs=1e-12)
    clean = model.small_signal(BLOCKS, N, setting)
    offset = model.small_signal(shifted, N, setting)
    assert offset[0] == pytest.approx(clean[0], rel=0.02)
    assert offset[1] == pytest.approx(clean[1], abs=1.0)


# pump zero offset

def planted(offset):
    return {n: offset for n in model.POINTS}


def settled(blocks, setting, cycles=1500):
    return model.phase_step(blocks, N, setting, 0.0, cycles)[-1]


@pytest.mark.parametrize("offset", [7e-12, -11e-12])
def test_planted_pump_offset_moves_the_settled_error_by_exactly_that_much(setting, offset):
    # unequal currents and a THCP offset, which the integral path's zero must not follow
    blocks = replace(BLOCKS, pump_dn=1.05 * BLOCKS.pump_up, thcp_offset=-6e-12)
    clean = settled(blocks, setting)
    assert clean == pytest.approx(0.0, abs=0.02e-12)
    assert settled(replace(blocks, pump_offset=planted(offset)), setting) - clean == pytest.approx(offset, abs=0.02e-12)


def test_twice_the_offset_moves_twice_as_far(setting):
    once = settled(replace(BLOCKS, pump_offset=planted(5e-12)), setting)
    twice = settled(replace(BLOCKS, pump_offset=planted(10e-12)), setting)
    assert once == pytest.approx(5e-12, abs=0.02e-12)
    assert twice == pytest.approx(10e-12, abs=0.02e-12)


def test_each_point_takes_its_own_offset(setting):
    offsets = {n: (n - 12) * 1e-12 for n in model.POINTS}
    assert settled(replace(BLOCKS, pump_offset=offsets), setting) == pytest.approx(offsets[N], abs=0.02e-12)


def test_pump_offset_leaves_calibration_alone():
    shifted = replace(BLOCKS, pump_offset=planted(12e-12))
    assert model.calibrate(shifted, N) == model.calibrate(BLOCKS, N)


@pytest.mark.parametrize("offsets", [None, {}, [1e-12] * 5, {16: float("nan")}, {16: float("inf")}, {16: None},
                                     {16: "3e-12"}, {17: 1e-12}, {16: 10.51}])
def test_garbled_pump_offset_fails(offsets):
    with pytest.raises(model.ModelError):
        replace(BLOCKS, pump_offset=offsets)


def test_point_without_a_pump_offset_fails(setting):
    blocks = replace(BLOCKS, pump_offset={8: 1e-12})
    with pytest.raises(model.ModelError):
        model.phase_step(blocks, N, setting, 0.0, 10)


def test_margin_is_the_same_a_turn_either_way():
    for phase in (-0.75 * math.pi, -0.6 * math.pi):
        expected = 180 + math.degrees(phase)
        for turns in (-2, -1, 0, 1, 2):
            assert model.margin(phase + 2 * math.pi * turns) == pytest.approx(expected)
    assert model.margin(-0.75 * math.pi) == pytest.approx(45)


def test_wider_gains_give_a_wider_loop(setting):
    step = 0.2e-12
    narrow = model.bandwidth_and_margin(model.phase_step(BLOCKS, N, setting, step, 3000), step)[0]
    faster = replace(BLOCKS, thcp_gain={n: 2 * g for n, g in BLOCKS.thcp_gain.items()})
    wide = model.bandwidth_and_margin(model.phase_step(faster, N, setting, step, 3000), step)[0]
    assert wide > 1.5 * narrow


def test_frequency_step_sees_a_factor_of_two_in_ki(setting):
    reference = model.frequency_step(BLOCKS, N, setting, 0.005)
    doubled = model.frequency_step(BLOCKS, N, replace(setting, icp=2 * setting.icp), 0.005)
    halved = model.frequency_step(BLOCKS, N, replace(setting, icp=setting.icp // 2), 0.005)
    final = reference[-1]
    assert final < 0, "a faster ring must pull VINT down"
    assert model.agreement(doubled, reference, final) > 20
    assert model.agreement(halved, reference, final) > 20
    assert model.agreement(reference, reference, final) == 0


def test_transient_after_a_restart_loses_only_the_first_proportional_kick(setting):
    kp, ki = model.gains(BLOCKS, N, setting)
    vint = model.vint_for(BLOCKS, setting.band, N / model.TREF)
    restarted = model.transient(BLOCKS, N, setting, vint, 30e-12, 40)
    locked = model.phase_step(BLOCKS, N, setting, 30e-12, 40)
    assert locked[1] == pytest.approx((1 - kp - ki) * 30e-12, abs=0.3e-12)
    assert restarted[1] == pytest.approx((1 - ki) * 30e-12, abs=0.3e-12)
    assert np.all(restarted[1:5] > locked[1:5] + 2e-12)
    assert abs(restarted[-1]) < 3e-12 and abs(locked[-1]) < 3e-12
    running = model.transient(BLOCKS, N, setting, vint, 30e-12, 40, restarted=False)
    assert running[1] == pytest.approx((1 - kp - ki) * 30e-12, abs=0.3e-12)
    # a preset 0.5% slow leaves DIV later and later at first
    slow = model.vint_for(BLOCKS, setting.band, 0.995 * N / model.TREF)
    late = model.transient(BLOCKS, N, setting, slow, 0.0, 40)
    assert late[3] > 5e-12


def test_icp_rule():
    assert model.icp_code(1024, 1024 + 33) == 8
    assert model.icp_code(1024, 1024 + 26) == 10
    assert model.icp_code(1024, 1024 + 3) == model.ICP_MAX
    assert model.icp_code(1024, 1024 + 600) == 1
    assert model.icp_code(1024, 1024) is None
    assert model.icp_code(1024, 1000) is None


def test_calibration_sets_ki_near_target_at_every_point():
    # the DC count lands within half a code of the target, and the PFD's gain near its zero lifts the loop's Ki
    dc = replace(BLOCKS, pump_gain={})
    for n in model.POINTS:
        setting = model.calibrate(BLOCKS, n)
        assert setting == model.calibrate(dc, n)
        _, ki = model.gains(dc, n, setting)
        assert abs(ki / model.KI_TARGET - 1) <= 0.5 / setting.icp + 0.02
        _, lifted = model.gains(BLOCKS, n, setting)
        assert lifted == pytest.approx(1.15 * ki)
        assert 0.008 <= lifted <= 0.012
        assert abs(model.ring_frequency(BLOCKS, setting.band, BLOCKS.dac[setting.vpre]) * model.TREF / n - 1) < 0.01


def test_calibration_fails_where_no_band_reaches():
    assert model.calibrate(model.scaled(BLOCKS, 0.5), 16) is None


def test_hop_settles_and_keeps_its_period():
    settings = [model.calibrate(BLOCKS, n) for n in model.POINTS]
    settle, shortest, _ = model.hop(BLOCKS, settings, 1, 3)
    assert 0 < settle < 2e-6
    assert 95 < shortest <= 100.5


def test_band_steps_close_bits_before_opening_others():
    assert model.band_steps(9, 6) == [15, 6]
    assert model.band_steps(6, 9) == [15, 9]
    assert model.band_steps(1, 2) == [3, 2]
    assert model.band_steps(6, 2) == [2]
    assert model.band_steps(0, 2) == [2]
    assert model.band_steps(5, 5) == [5]


def test_hop_bands_follow_the_logic_in_both_directions():
    wait = model.PRESET_WAIT
    assert model.hop_bands(9, 6, downward=False) == [9] * (wait - 1) + [15, 6]
    assert model.hop_bands(6, 9, downward=True) == [15] + [9] * wait
    assert model.hop_bands(6, 2, downward=False) == [6] * wait + [2]
    assert model.hop_bands(0, 2, downward=True) == [2] * (wait + 1)


def test_hop_drives_the_tile_with_the_two_step_band(monkeypatch):
    settings = [model.calibrate(BLOCKS, n) for n in model.POINTS]
    assert (settings[1].band, settings[2].band) == (9, 6)
    seen = []
    cycle = model.Tile.cycle

    def recording(tile, ctrl):
        seen.append((ctrl.band, ctrl.preset, ctrl.div_rst))
        return cycle(tile, ctrl)

    monkeypatch.setattr(model.Tile, "cycle", recording)
    settle, shortest, _ = model.hop(BLOCKS, settings, 1, 2)
    assert 0 < settle < 2e-6 and shortest > 95
    begin = next(k for k, (_, preset, _) in enumerate(seen) if preset)
    hop = seen[begin:begin + model.PRESET_WAIT + 2]
    assert [band for band, _, _ in hop] == [9] * (model.PRESET_WAIT - 1) + [15, 6, 6]
    assert [div_rst for _, _, div_rst in hop] == [0] * model.PRESET_WAIT + [1, 0]

    seen.clear()
    model.hop(BLOCKS, settings, 2, 1)
    begin = next(k for k, (_, preset, _) in enumerate(seen) if preset)
    assert [band for band, _, _ in seen[begin:begin + 3]] == [15, 9, 9]


def test_missing_or_garbled_figures_fail():
    with pytest.raises(model.ModelError):
        replace(BLOCKS, thcp_gain={8: 1e4})
    with pytest.raises(model.ModelError):
        replace(BLOCKS, pump_up=float("nan"))
    with pytest.raises(model.ModelError):
        replace(BLOCKS, cint=0.0)
    with pytest.raises(model.ModelError):
        replace(BLOCKS, bands=BLOCKS.bands[:15])
    bad = model.Band(np.array([0.2, 0.3]), np.array([3e-3, 2e-3]), np.array([3e9, 4e9]))
    with pytest.raises(model.ModelError):
        replace(BLOCKS, bands=(bad,) + BLOCKS.bands[1:])
    with pytest.raises(model.ModelError):
        replace(BLOCKS, dac=BLOCKS.dac[::-1])


def test_response_rejects_short_or_unsettled_input():
    with pytest.raises(model.ModelError):
        model.bandwidth_and_margin(np.ones(10), 1.0)
    with pytest.raises(model.ModelError):
        model.bandwidth_and_margin(np.ones(400), 1.0)
    with pytest.raises(model.ModelError):
        model.agreement([1.0, 2.0], [1.0], 1.0)


# CINT leak

def test_leak_droops_vint_at_i_over_cint_only_with_the_preset_off():
    leak = 10e-9
    tile = model.Tile(replace(BLOCKS, cint_leak=leak), vint=0.3)
    idle = model.Controls(band=5, vpre=20, preset=0, pfd_clr=1, div_rst=1)
    model.run(tile, idle, 1000)
    assert 0.3 - tile.vint == pytest.approx(leak * 1000 * model.TREF / BLOCKS.cint, rel=1e-9)
    model.run(tile, replace(idle, preset=1), 100)
    assert tile.vint == pytest.approx(BLOCKS.dac[20], abs=1e-9)

    # a leak into CINT raises VINT
    tile = model.Tile(replace(BLOCKS, cint_leak=-leak), vint=0.3)
    model.run(tile, idle, 1000)
    assert tile.vint - 0.3 == pytest.approx(leak * 1000 * model.TREF / BLOCKS.cint, rel=1e-9)


def test_leak_stays_out_of_the_locked_loop_whose_pump_offset_holds_it(setting):
    # in lock the measured pump zero holds every charge on CINT, the leak's too
    plain = settled(BLOCKS, setting)
    leaking = settled(replace(BLOCKS, cint_leak=20e-9), setting)
    assert leaking == pytest.approx(plain, abs=1e-15)

    # the same leak with the PFD cleared drains CINT
    tile = model.locked_tile(replace(BLOCKS, cint_leak=20e-9), N, setting)
    start = tile.vint
    model.run(tile, replace(model.closed_loop(N, setting), pfd_clr=1), 10)
    assert start - tile.vint == pytest.approx(20e-9 * 10 * model.TREF / BLOCKS.cint, rel=1e-9)


def test_ki_counts_cancel_a_leak(setting):
    # 30 nA droops VINT by about 12 mV over a count, half the 25.6 mV pump step of these blocks
    m_sel = N // 2 - 4

    def counts(leak):
        tile = model.Tile(replace(BLOCKS, cint_leak=leak), vint=BLOCKS.dac[setting.vpre])
        return [model.ki_count(tile, setting.band, m_sel, setting.vpre, pump) for pump in (False, True)]

    clean, leaky = counts(0.0), counts(30e-9)
    assert clean[0] - leaky[0] >= 5, "the leak must slow the count for the test to mean anything"
    assert abs((leaky[1] - leaky[0]) - (clean[1] - clean[0])) <= 1


@pytest.mark.parametrize("n", [8, 16])
def test_calibration_lands_the_same_icp_with_a_leak(n):
    clean = model.calibrate(BLOCKS, n)
    for leak in (30e-9, -10e-9):
        found = model.calibrate(replace(BLOCKS, cint_leak=leak), n)
        assert (found.band, found.vpre) == (clean.band, clean.vpre)
        assert abs(found.icp - clean.icp) <= 1


@pytest.mark.parametrize("leak", [float("nan"), float("inf"), None, "3.6", 16 * BLOCKS.pump_up])
def test_garbled_leak_fails(leak):
    with pytest.raises(model.ModelError):
        replace(BLOCKS, cint_leak=leak)


def test_icp_rule_refuses_garbled_counts():
    assert model.icp_code(float("nan"), 1057) is None
    assert model.icp_code(1024, float("inf")) is None
    assert model.icp_code(0, 33) is None


def test_worst_hop_takes_the_longest_settling_and_the_shortest_period():
    cases = {"a": (0.3e-6, 99.0), "b": (0.2e-6, 96.0)}
    assert model.worst_hop(cases) == ((0.3e-6, "a"), (96.0, "b"))
    swapped = {"a": (0.2e-6, 96.0), "b": (0.3e-6, 99.0)}
    assert model.worst_hop(swapped) == ((0.3e-6, "b"), (96.0, "a"))
    reversed_order = dict(reversed(list(cases.items())))
    assert model.worst_hop(reversed_order) == ((0.3e-6, "a"), (96.0, "b"))


def test_worst_hop_refuses_missing_figures():
    with pytest.raises(model.ModelError):
        model.worst_hop({})
    with pytest.raises(model.ModelError):
        model.worst_hop({"a": (0.2e-6, 99.0), "b": (float("nan"), 98.0)})
    with pytest.raises(model.ModelError):
        model.worst_hop({"a": (0.2e-6, math.inf)})


def test_restart_lag_delays_the_first_div_edge_by_whole_ring_cycles(setting):
    def first_edge(lag):
        tile = model.Tile(BLOCKS, restart_lag=lag)
        ctrl = model.Controls(band=setting.band, m_sel=N // 2 - 4, vpre=setting.vpre, en_ring=1, preset=1,
                              div_rst=1)
        model.run(tile, ctrl, model.PRESET_WAIT)
        ctrl.div_rst = 0
        for k in range(3):
            edges = tile.cycle(ctrl)
            if edges:
                return k * model.TREF + edges[0], tile.freq

    on_time, frequency = first_edge(0.0)
    late, _ = first_edge(2.0)
    early, _ = first_edge(-1.0)
    assert late - on_time == pytest.approx(2 / frequency, rel=1e-3)
    assert on_time - early == pytest.approx(1 / frequency, rel=1e-3)


def test_preset_error_moves_vint_by_its_share_of_a_code(setting):
    step = model.code_step(BLOCKS, setting.vpre)
    assert step == pytest.approx(BLOCKS.dac[1] - BLOCKS.dac[0])
    levels = []
    for offset in (0.0, 0.5 * step, -0.5 * step):
        tile = model.Tile(BLOCKS, preset_offset=offset)
        ctrl = model.Controls(band=setting.band, vpre=setting.vpre, en_ring=1, preset=1)
        model.run(tile, ctrl, 40)
        levels.append(tile.vint)
    assert levels[0] == pytest.approx(BLOCKS.dac[setting.vpre], abs=1e-6)
    assert levels[1] - levels[0] == pytest.approx(0.5 * step, rel=1e-3)
    assert levels[2] - levels[0] == pytest.approx(-0.5 * step, rel=1e-3)


def test_late_restart_shortens_the_hop_period_and_the_sweep_finds_it():
    settings = [model.calibrate(BLOCKS, n) for n in model.POINTS]
    _, on_time, _ = model.hop(BLOCKS, settings, 1, 3)
    _, late, _ = model.hop(BLOCKS, settings, 1, 3, restart=1.0)
    _, early, _ = model.hop(BLOCKS, settings, 1, 3, restart=-1.0)
    assert late < on_time - 1
    assert early > late
    (settle, _), (shortest, case) = model.hop_sweep(BLOCKS, settings, 1, 3, phases=(-1.0, 0.0, 1.0),
                                                    errors=(-0.5, 0.5))
    assert case[0] == 1.0
    assert shortest <= late
    assert 0 < settle < 2e-6


def test_hop_errors_move_with_the_restart_and_close_on_the_new_point():
    settings = [model.calibrate(BLOCKS, n) for n in model.POINTS]
    on_time = model.hop_errors(BLOCKS, settings, 1, 3, 40)
    late = model.hop_errors(BLOCKS, settings, 1, 3, 40, restart=0.25)
    # a quarter of a DIV2 period at 3.5 GHz is 143 ps, and the first edge has seen no pulse yet
    assert late[0] - on_time[0] == pytest.approx(0.25 * 2 * model.TREF / 14, rel=0.02)
    # the loop takes the late edge back towards REF
    assert abs(late[-1]) < 0.2 * abs(late[0])
    assert np.all(np.abs(np.diff(late[:6])) > 0)
    with pytest.raises(model.ModelError):
        model.hop_errors(BLOCKS, settings, 1, 3, 0)
