"""Cases of the control logic closed around the loop model."""

from dataclasses import replace

import cocotb

from checks import hop_circuit, mixed_changes, runs, search_runs, setting_faults, settle_time, two_step_faults
from harness import Bench, case_blocks, edge_times, frequency
from tileclk import model

BLOCKS = case_blocks()
POINTS = len(model.POINTS)
START_LIMIT = 60000
HOLD_CYCLES = 1024
SETTLE_LIMIT = 2e-6
SHORTEST_PCT = 95

# Ring drift between the extremes of temperature at a fixed band and preset code, from the drift
# script at tt (schematic): a point found at 100 C runs up to 22.1% slow at 0 C. Calibrating
# 1 + DRIFT/2 fast and running 1 - DRIFT/2 slow is that 22% of cooling.
DRIFT = 0.25


def target(point):
    return model.POINTS[point] / model.TREF


def top_frequency(blocks, band, margin):
    return model.ring_frequency(blocks, band, blocks.dac[model.DAC_CODES - 1 - margin])


def margin_of(dut):
    return int(dut.VPRE_MARGIN.value)


async def started(dut, point, blocks=BLOCKS, **plant):
    bench = Bench(dut, blocks, **plant)
    await bench.reset(point)
    await bench.run_until(lambda s: s.locked, START_LIMIT)
    return bench


def searches(bench, first=0):
    samples = bench.samples[first:]
    return search_runs([s.controls.preset for s in samples], [s.controls.en_loop for s in samples])


def stored_faults(bench, blocks, points):
    margin = margin_of(bench.dut)
    faults = []
    for point, (band, vpre, icp, ok) in enumerate(bench.stored()):
        if point not in points:
            continue
        if not ok:
            faults.append(f"point {point} was not calibrated")
        else:
            faults += [f"point {point}: {fault}" for fault in
                       setting_faults(blocks, model.POINTS[point], band, vpre, icp, margin)]
    return faults


def assert_on_target(bench, point, cycles=512):
    measured = frequency(bench.samples[-cycles:], model.POINTS[point])
    error = abs(measured / target(point) - 1) * 1e6
    assert error <= model.SETTLE_PPM, f"point {point} runs {error:.0f} ppm off its target"


async def hold_locked(bench, cycles):
    first = bench.cycle
    await bench.run(cycles)
    dropped = [k for k, s in enumerate(bench.samples[first:]) if not s.locked]
    assert not dropped, f"locked fell {len(dropped)} times in {cycles} cycles, first at +{dropped[0]}"


@cocotb.test()
@cocotb.parametrize(point=list(range(POINTS)))
async def startup_and_lock(dut, point):
    bench = await started(dut, point)
    samples = bench.samples
    assert samples[-1].locked, f"no lock within {START_LIMIT} cycles"
    assert not samples[-1].cal_fail

    bias = next(k for k, s in enumerate(samples) if s.controls.en_bias)
    ring = next(k for k, s in enumerate(samples) if s.controls.en_ring)
    assert ring - bias >= 1024, f"ring enabled {ring - bias} cycles after the bias"
    closed = next(k for k, s in enumerate(samples) if s.controls.en_loop)
    before, after = samples[closed - 1].controls, samples[closed].controls
    assert (before.div_rst, before.pfd_clr, before.preset) == (1, 1, 1)
    assert (after.div_rst, after.pfd_clr, after.preset) == (0, 0, 0), "the loop closes over more than one edge"

    # one Ki pulse a point, the divider held and the preset open
    pulses = runs([s.controls.div_rst and not s.controls.pfd_clr and not s.controls.preset
                   for s in samples[:closed]])
    assert [length for _, length in pulses] == [model.M_CAL + 1] * POINTS, f"Ki pulses {pulses}"
    faults = ki_trial_faults(samples[:closed], pulses)
    assert not faults, "; ".join(faults)

    faults = stored_faults(bench, BLOCKS, range(POINTS))
    assert not faults, "; ".join(faults)
    band, vpre, icp, _ = bench.stored()[point]
    last = samples[-1].controls
    assert (last.m_sel, last.band, last.icp) == (point, band, icp)

    await hold_locked(bench, HOLD_CYCLES)
    assert_on_target(bench, point)
    assert not searches(bench, closed)
    dut._log.info("point %d: loop closed at cycle %d with band %d, VPRE %d, ICP %d", point, closed, band, vpre, icp)
    log_clock(dut, "start-up calibration", samples[ring:closed], POINTS - 1)


def log_clock(dut, what, samples, point):
    """The range of the ring frequency (CLK) while the logic searches, against a point's target."""
    running = [s.freq for s in samples if s.freq > 0]
    if running:
        dut._log.info("CLK during %s: %.3f to %.3f GHz, up to %.1f%% of the %g GHz point", what,
                      min(running) / 1e9, max(running) / 1e9, 100 * max(running) / target(point),
                      target(point) / 1e9)


def ki_trial_faults(samples, pulses):
    """The Ki counts of every point must come in pairs on one timeline from the preset's release,
    the second with the pump pulse at its start."""
    # the ring starts a cycle before the first preset, which is no count
    open_preset = runs([s.controls.en_ring and not s.controls.preset and not s.controls.en_loop for s in samples],
                       model.PRESET_WAIT)
    if len(open_preset) != 2 * POINTS:
        return [f"{len(open_preset)} stretches with the preset open, {2 * POINTS} expected"]
    faults = []
    for point in range(POINTS):
        (idle, _), (pumped, _) = open_preset[2 * point:2 * point + 2]
        releases = [next(k for k in range(start, len(samples)) if not samples[k].controls.div_rst) - start
                    for start in (idle, pumped)]
        if releases[0] != releases[1]:
            faults.append(f"point {point}: divider released {releases} cycles after the preset opens")
        if pulses[point][0] != pumped:
            faults.append(f"point {point}: the pump pulse does not start as the second count's preset opens")
    return faults


async def calibrated(dut, point, blocks, **plant):
    """Start-up that may not lock: run until the loop first closes."""
    bench = Bench(dut, blocks, **plant)
    await bench.reset(point)
    await bench.run_until(lambda s: s.controls.en_loop, START_LIMIT)
    return bench


async def refused_hop(bench, point, cycles=400):
    first = bench.cycle
    bench.request(point)
    await bench.run(cycles)
    bench.request(None)
    moved = [s for s in bench.samples[first:] if s.controls.m_sel == point or s.controls.preset]
    assert not moved, f"the logic hopped to point {point}, which has no valid codes"


def short_of_top(ratio, margin):
    return model.scaled(BLOCKS, ratio * target(POINTS - 1) / top_frequency(BLOCKS, 0, margin))


@cocotb.test()
async def best_band_short_of_target(dut):
    blocks = short_of_top(0.99, margin_of(dut))
    bench = await calibrated(dut, 2, blocks)
    await bench.run_until(lambda s: s.locked, 4000)
    assert bench.samples[-1].cal_fail, "cal_fail was not raised"
    assert not bench.stored()[POINTS - 1][3], "an unreachable point was stored"
    faults = stored_faults(bench, blocks, range(POINTS - 1))
    assert not faults, "; ".join(faults)
    assert bench.samples[-1].locked
    await refused_hop(bench, POINTS - 1)


@cocotb.test()
async def best_band_past_target(dut):
    blocks = short_of_top(1.01, margin_of(dut))
    bench = await started(dut, POINTS - 1, blocks)
    assert bench.samples[-1].locked
    assert not bench.samples[-1].cal_fail
    faults = stored_faults(bench, blocks, range(POINTS))
    assert not faults, "; ".join(faults)
    await hold_locked(bench, 512)
    assert_on_target(bench, POINTS - 1)


DIVIDER_LIMIT = 3.9e9


def overdriven_divider(bench, controls, edges):
    """DIV2 above its highest clock: every eighth DIV edge is lost."""
    if bench.tile.freq <= DIVIDER_LIMIT:
        return edges
    kept = []
    for t in edges:
        bench.overdriven = getattr(bench, "overdriven", 0) + 1
        if bench.overdriven % 8:
            kept.append(t)
    return kept


@cocotb.test()
async def divider_drops_edges(dut):
    bench = await calibrated(dut, 2, BLOCKS, after=overdriven_divider)
    await bench.run_until(lambda s: s.locked, 4000)
    assert getattr(bench, "overdriven", 0) >= 8, "the search never ran the divider past its limit"
    stored = bench.stored()
    for point in range(POINTS):
        if not stored[point][3]:
            continue
        faults = setting_faults(BLOCKS, model.POINTS[point], *stored[point][:3], margin_of(dut))
        assert not faults, f"point {point} stored wrong codes: " + "; ".join(faults)
    assert any(not ok for *_, ok in stored) == bool(bench.samples[-1].cal_fail)
    dut._log.info("%d DIV edges lost, points stored: %s", bench.overdriven // 8, [ok for *_, ok in stored])
    assert bench.samples[-1].locked, "no lock at a point the divider can count"
    if not stored[POINTS - 1][3]:
        await refused_hop(bench, POINTS - 1)


def ring_enable_drops(bench):
    levels = [s.controls.en_ring for s in bench.samples]
    return sum(1 for a, b in zip(levels, levels[1:]) if a and not b)


@cocotb.test()
async def ring_stuck(dut):
    bench = Bench(dut, BLOCKS)
    bench.tile.stuck = True
    await bench.reset(4)
    await bench.run(15000)
    samples = bench.samples
    assert samples[-1].cal_fail, "cal_fail was not raised for a ring that never runs"
    assert ring_enable_drops(bench) >= 2, "the ring enable was not dropped and raised to retry"
    assert not any(ok for *_, ok in bench.stored())
    assert not any(s.locked or s.controls.en_loop for s in samples)


def start_on_second_enable(bench, controls):
    if bench.samples and bench.samples[-1].controls.en_ring and not controls.en_ring:
        bench.tile.stuck = False
    return controls


@cocotb.test()
async def ring_runs_after_retry(dut):
    bench = Bench(dut, BLOCKS, before=start_on_second_enable)
    bench.tile.stuck = True
    await bench.reset(4)
    await bench.run_until(lambda s: s.locked, START_LIMIT)
    assert bench.samples[-1].locked
    assert not bench.samples[-1].cal_fail
    assert ring_enable_drops(bench) == 1
    faults = stored_faults(bench, BLOCKS, range(POINTS))
    assert not faults, "; ".join(faults)


def slipping(bench, controls):
    return replace(controls, pfd_clr=1, en_loop=0)


@cocotb.test()
async def slip_loses_lock(dut):
    bench = await started(dut, POINTS - 1)
    assert bench.samples[-1].locked
    await hold_locked(bench, HOLD_CYCLES)

    # the pump stops and the ring runs 0.7% fast
    first = bench.cycle
    bench.before = slipping
    bench.tile.freq_scale = 1.007
    lost = await bench.run_until(lambda s: not s.locked, 1200)
    assert lost, "a loop slipping 0.7% kept locked"
    dut._log.info("lock lost %d cycles after the slip began", bench.cycle - first)


# VINT that the integral pump can reach below the supply
PUMP_CEILING = 0.5


def pump_headroom(bench, controls, edges):
    bench.tile.vint = min(bench.tile.vint, PUMP_CEILING)
    return edges


@cocotb.test()
async def loss_reruns_search(dut):
    await lost_and_searched(dut, 3)


@cocotb.test()
async def loss_reruns_search_at_2p5(dut):
    # a point with faster bands to spare, so the search can find one after the slowdown
    await lost_and_searched(dut, 1)


async def lost_and_searched(dut, point):
    # the ring slows until its stored band falls 3% short of the target at the pump's limit
    bench = await started(dut, point, after=pump_headroom)
    assert bench.samples[-1].locked
    first = bench.cycle
    band = bench.stored()[point][0]
    slow = model.scaled(BLOCKS, 0.97 * target(point) / model.ring_frequency(BLOCKS, band, PUMP_CEILING))
    bench.tile.blocks = slow
    lost = await bench.run_until(lambda s: not s.locked, 3000)
    assert lost, "the loop kept locked with its VINT at the pump's limit"
    again = await bench.run_until(lambda s: s.locked, 30000)
    assert again, "no lock after the search"
    runs = searches(bench, first)
    lost_at = first + next(k for k, s in enumerate(bench.samples[first:]) if not s.locked)
    log_clock(dut, "the search after loss of lock", bench.samples[lost_at:], point)
    assert len(runs) == 1, f"{len(runs)} searches after the loss of lock"
    assert all(s.controls.m_sel == point for s in bench.samples[first:])
    faults = stored_faults(bench, slow, [point])
    assert not faults, "; ".join(faults)
    await hold_locked(bench, 512)
    assert_on_target(bench, point)


def hop_sequence_faults(samples, start, old, new, stored):
    """Checks of the cycles after a hop request against the hop rules."""
    faults = []
    begin = next(k for k in range(start, len(samples)) if samples[k].controls.preset)
    freeze = samples[begin].controls
    band_new, vpre_new, icp_new, _ = stored[new]
    if freeze.pfd_clr != 1 or freeze.en_loop != 0 or freeze.vpre != vpre_new:
        faults.append("the first hop cycle does not freeze the pump and preset the new code")
    expected = model.hop_bands(stored[old][0], band_new, new < old)
    seen = [s.controls.band for s in samples[begin:begin + len(expected)]]
    if seen != expected:
        faults.append(f"band codes {seen} through the hop, expected {expected}")
    presets = 0
    k = begin
    while samples[k].controls.preset and not samples[k].controls.div_rst:
        presets += 1
        k += 1
    if presets < model.PRESET_WAIT:
        faults.append(f"band switched {presets} cycles after the preset")
    held = samples[k].controls
    if not held.div_rst or (held.band, held.m_sel, held.icp) != (band_new, new, icp_new):
        faults.append("the counter is not held while band, M and ICP switch")
    release = samples[k + 1].controls
    if (release.div_rst, release.pfd_clr, release.preset, release.en_loop) != (0, 0, 0, 1):
        faults.append("counter, PFD, preset and pump are not released on one REF edge")
    return faults


async def one_hop(bench, old, new):
    first = bench.cycle
    _, done = await bench.hop(new)
    assert done, f"hop {old} to {new} did not finish"
    await bench.run(600)
    samples = bench.samples[first:]
    begin = next(k for k, s in enumerate(samples) if s.controls.preset)
    faster = max(target(old), target(new))
    shortest = min(s.min_period for s in samples[begin:]) * faster * 100
    settle = settle_time(edge_times(samples), model.POINTS[new], 0.0)
    faults = hop_sequence_faults(bench.samples, first, old, new, bench.stored())
    return shortest, settle, faults


@cocotb.test()
async def hop_up_2p5_to_3p5(dut):
    bench = await started(dut, 1)
    first = bench.cycle
    shortest, settle, faults = await one_hop(bench, 1, 3)
    assert not faults, "; ".join(faults)
    assert shortest >= SHORTEST_PCT, f"shortest period {shortest:.2f}% of the 3.5 GHz period"
    assert settle <= SETTLE_LIMIT, f"settled in {settle * 1e6:.2f} us"
    assert all(s.locked for s in bench.samples[first:])
    assert not searches(bench, first)
    dut._log.info("hop 2.5 to 3.5 GHz: shortest period %.2f%%, settled in %.3f us", shortest, settle * 1e6)


@cocotb.test()
async def hop_down_4p0_to_3p5(dut):
    bench = await started(dut, 4)
    first = bench.cycle
    shortest, settle, faults = await one_hop(bench, 4, 3)
    assert not faults, "; ".join(faults)
    assert shortest >= SHORTEST_PCT, f"shortest period {shortest:.2f}% of the 4.0 GHz period"
    assert settle <= SETTLE_LIMIT, f"settled in {settle * 1e6:.2f} us"
    assert all(s.locked for s in bench.samples[first:])
    assert not searches(bench, first)
    dut._log.info("hop 4.0 to 3.5 GHz: shortest period %.2f%%, settled in %.3f us", shortest, settle * 1e6)


@cocotb.test()
async def all_hops_shortest_period(dut):
    circuit = hop_circuit(POINTS)
    bench = await started(dut, circuit[0])
    first = bench.cycle
    worst = (float("inf"), None)
    slowest = (0.0, None)
    faults = []
    for old, new in zip(circuit, circuit[1:]):
        shortest, settle, sequence = await one_hop(bench, old, new)
        worst = min(worst, (shortest, (old, new)))
        slowest = max(slowest, (settle, (old, new)))
        faults += [f"hop {old} to {new}: {fault}" for fault in sequence]
        if shortest < SHORTEST_PCT:
            faults.append(f"hop {old} to {new}: shortest period {shortest:.2f}% of the faster point's")
    dut._log.info("20 hops: shortest period %.2f%% of the faster point's, on hop %s", *worst)
    dut._log.info("20 hops: longest settling to 100 ppm %.3f us, on hop %s", slowest[0] * 1e6, slowest[1])
    assert not faults, "; ".join(faults)
    assert all(s.locked for s in bench.samples[first:])
    assert not searches(bench, first)


def mixed_pairs(stored):
    """Neighbouring points whose bands differ by bits that close and bits that open."""
    return [(point, point + 1) for point in range(POINTS - 1)
            if stored[point][3] and stored[point + 1][3] and model.mixed_change(stored[point][0], stored[point + 1][0])]


@cocotb.test()
async def mixed_band_change_in_two_steps(dut):
    bench = await started(dut, 0)
    assert bench.samples[-1].locked
    stored = bench.stored()
    pairs = mixed_pairs(stored)
    assert pairs, f"no neighbouring points make a mixed band change with bands {[p[0] for p in stored]}"
    low, high = pairs[0]
    if low != 0:
        _, done = await bench.hop(low)
        assert done
        await bench.run(600)
    for old, new in ((low, high), (high, low)):
        first = bench.cycle
        shortest, settle, faults = await one_hop(bench, old, new)
        bands = [s.controls.band for s in bench.samples[first:]]
        faults += two_step_faults(bands, stored[old][0], stored[new][0])
        assert not faults, f"hop {old} to {new}: " + "; ".join(faults)
        assert shortest >= SHORTEST_PCT and settle <= SETTLE_LIMIT
        dut._log.info("hop %d to %d, band %d to %d through %d: shortest period %.2f%%, settled in %.3f us", old,
                      new, stored[old][0], stored[new][0], stored[old][0] | stored[new][0], shortest, settle * 1e6)
    samples = bench.samples
    mixed = mixed_changes([s.controls.band for s in samples], [s.controls.en_ring for s in samples])
    assert not mixed, f"{len(mixed)} band changes close and open bits on one edge, first at cycle {mixed[0]}"
    locked_at = next(k for k, s in enumerate(samples) if s.locked)
    assert all(s.locked for s in samples[locked_at:]), "locked fell during the hops"


@cocotb.test()
async def back_to_back_hops(dut):
    points = [3, 1, 4, 0, 2, 4, 1, 3, 0, 2]
    bench = await started(dut, 2)
    first = bench.cycle
    old = 2
    for new in points:
        _, done = await bench.hop(new)
        assert done, f"hop {old} to {new} did not finish"
        old = new
    await hold_locked(bench, 1500)
    assert all(s.locked for s in bench.samples[first:]), "locked fell during the hops"
    assert not searches(bench, first), "a hop ran band search"
    assert_on_target(bench, points[-1])


# the CINT leak with the preset off, against the one measured at the corner
LEAK_SCALE = 10


@cocotb.test()
async def leak_ten_times(dut):
    assert BLOCKS.cint_leak > 0, f"the plant's CINT leak is {BLOCKS.cint_leak:.3g} A, so this case would test nothing"
    leaky = replace(BLOCKS, cint_leak=LEAK_SCALE * BLOCKS.cint_leak)
    bench = await started(dut, POINTS - 1, leaky)
    assert bench.samples[-1].locked, f"no lock within {START_LIMIT} cycles"
    assert not bench.samples[-1].cal_fail
    faults = stored_faults(bench, leaky, range(POINTS))

    # Ki at the clamps too, where stored_faults leaves it, since a leak reads the pump step low
    gains = []
    for point, (band, vpre, icp, _) in enumerate(bench.stored()):
        _, ki = model.gains(leaky, model.POINTS[point], model.Setting(band, vpre, icp))
        gains.append(ki)
        if icp in (1, model.ICP_MAX) and not 0.008 <= ki <= 0.012:
            faults.append(f"point {point}: ICP code {icp} at its clamp gives Ki = {ki:.4f}")
    assert not faults, "; ".join(faults)
    await hold_locked(bench, HOLD_CYCLES)
    assert_on_target(bench, POINTS - 1)
    droop = leaky.cint_leak * model.FINE_WINDOW * model.TREF / leaky.cint
    dut._log.info("leak %.1f nA, %.2f mV over a count: Ki %s", leaky.cint_leak * 1e9, droop * 1e3,
                  ", ".join(f"{ki:.4f}" for ki in gains))


@cocotb.test()
async def drift_between_extremes(dut):
    # calibrated where the ring is fastest, then run where it is slowest
    fast = model.scaled(BLOCKS, 1 + DRIFT / 2)
    bench = await started(dut, POINTS - 1, fast)
    assert bench.samples[-1].locked
    first = bench.cycle
    steps = 40
    for k in range(1, steps + 1):
        bench.tile.blocks = model.scaled(BLOCKS, (1 + DRIFT / 2) - DRIFT * k / steps)
        await bench.run(50)
    for point in [4, 3, 2, 1, 0]:
        if point != POINTS - 1:
            _, done = await bench.hop(point)
            assert done
        await bench.run(600)
        assert_on_target(bench, point)
    samples = bench.samples[first:]
    assert all(s.locked for s in samples), "locked fell while the ring drifted"
    assert not searches(bench, first)
    low, high = BLOCKS.dac[0], BLOCKS.dac[-1]
    outside = [s.vint for s in samples if not low <= s.vint <= high]
    dut._log.info("VINT %.3f to %.3f V while locked", min(s.vint for s in samples), max(s.vint for s in samples))
    assert not outside, f"VINT left the window, reaching {max(outside, key=lambda v: abs(v - 0.325)):.3f} V"
