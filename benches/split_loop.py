#!/usr/bin/env python3
"""Split loop at 4 GHz, outside CI: the settling run on a behavioural ring and dividers, and the transistor run started in lock."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import measure, model, spice  # noqa: E402
from tileclk import loopruns as runs  # noqa: E402
from tileclk.loopruns import N, PHASE_STEP, TARGET, TREF  # noqa: E402

LOCK_OFFSET = 35e-12
SETTLE = 330e-9
CYCLES = 60
STEP_CYCLES = 32
FREQUENCY_STEP = 0.005
SETTLE_STEPS = (4e-12, 2e-12)
LOCKED_WINDOW = 40e-9
LOCK_TOLERANCE = 10e-12
PLAN_TOLERANCE = 8e-12
PLAN_CYCLES = 30
TRIM_PPM = 100
KVCO_SPAN = 0.01


def line_slope(x, y):
    if len(x) == 2:
        return (y[1] - y[0]) / (x[1] - x[0])
    return measure.slope(x, y)


def trim(bench, band, vint, kvco, icp):
    """VINT within TRIM_PPM of 4 GHz on the transistor deck itself, by open-loop runs and secant steps."""
    points = []
    for _ in range(5):
        frequency, div_edges, ref_edges = bench.open_loop(band, vint, icp)
        points.append((vint, frequency))
        if abs(frequency / TARGET - 1) < TRIM_PPM * 1e-6:
            return vint, frequency, div_edges, ref_edges, points
        if len(points) >= 2 and points[-1][1] != points[-2][1]:
            (v0, f0), (v1, f1) = points[-2:]
            kvco = (f1 - f0) / (v1 - v0)
        vint += (TARGET - frequency) / kvco
    raise spice.SimulationError(f"VINT trim left {(points[-1][1] / TARGET - 1) * 1e6:.0f} ppm after {len(points)} runs")


def settling(bench, band, code, vint_preset, icp, ring, f_preset, ref_delay, kvco_behavioural, say):
    """The settling run and its frequency step. Says its figures and writes the e[k] and VINT tables."""
    folder = bench.folder
    t_after = (STEP_CYCLES + 1.5) * TREF
    # A run that aborts at the larger step is repeated at the smaller one.
    for step in SETTLE_STEPS:
        try:
            t_loop, t_stop, t, ref, div, vint = bench.settle(band, vint_preset, icp, ring | {"fstep": FREQUENCY_STEP},
                                                             f_preset, ref_delay, PHASE_STEP, SETTLE, t_after, step,
                                                             code)
            break
        except spice.SimulationError:
            log = bench.folder / f"settle_{step * 1e12:g}ps.log"
            if step == SETTLE_STEPS[-1] or not log.exists() or "Timestep too small" not in log.read_text():
                raise
            # signoff voids a run whose output holds the ngspice abort message, so it is not echoed
            print(f"settling run at {step * 1e12:g} ps stopped short, repeated at a smaller step", file=sys.stderr)
    t_step = t_loop + SETTLE
    cpu = bench.spent("settle")

    ref_edges = bench.edges(t, ref, t_loop)
    div_edges = bench.edges(t, div, t_loop - TREF / 2)
    t_ref, errors = measure.phase_errors(ref_edges, div_edges)
    runs.table(folder / "settle_errors.csv", ["k", "t_ns", "error_ps"],
               [[k, f"{(t_ref[k] - t_loop) * 1e9:.4f}", f"{errors[k] * 1e12:.4f}"] for k in range(min(CYCLES, errors.size))])
    kp, ki, _ = measure.loop_gains(errors, CYCLES)

    # VINT after the frequency step, sampled at REF falls when the pumps are idle
    after = t_ref > t_step
    falls = t_ref[after][:STEP_CYCLES + 1] + TREF / 2
    if falls.size < STEP_CYCLES + 1:
        raise measure.MeasureError(f"only {falls.size} REF edges after the frequency step")
    base = np.interp(t_step - TREF / 2, t, vint)
    correction = np.interp(falls, t, vint) - base
    runs.table(folder / "step_vint.csv", ["k", "t_ns", "vint_mv", "error_ps"],
               [[k, f"{(falls[k] - t_step) * 1e9:.4f}", f"{correction[k] * 1e3:.5f}", f"{errors[after][k] * 1e12:.4f}"]
               for k in range(STEP_CYCLES + 1)])

    say("# run: settling (behavioural ring and dividers, other blocks transistors)")
    say(f"settle_e0_ps = {errors[0] * 1e12:.2f}")
    say(f"settle_kp = {kp:.4f}")
    say(f"settle_ki = {ki:.5f}")
    say(f"step_vint_mv = {correction[-1] * 1e3:.4f}")
    say(f"step_vint_expected_mv = {-FREQUENCY_STEP * TARGET / kvco_behavioural * 1e3:.4f}")
    say(f"settle_step_ps = {step * 1e12:g}")
    say(f"settle_cpu_s = {cpu:.1f}")
    say(f"settle_cpu_s_per_ns = {bench.spent(f'settle_{step * 1e12:g}ps') / (t_stop * 1e9):.3f}")

    # A loop that slips or never locks prints no lock_ns, so the row reads unmeasured, not met.
    before = t_ref < t_step
    try:
        lock = measure.lock_time(t_ref[before], errors[before], t_step)
        say(f"lock_ns = {(lock - t_loop) * 1e9:.2f}")
    except measure.MeasureError as error:
        print(f"settling run, no lock: {error}", file=sys.stderr)
    return errors[:CYCLES], correction[1:STEP_CYCLES + 1], (kp, ki)


def locked_plan(figures, setting):
    """Sign of the phase step and length of the transistor run, from the model at this corner.

    The zeros of the two paths pull the locked error towards one side, and the type-II response
    overshoots by about a fifth of its step, so a step on the wrong side can leave the run
    outside the lock tolerance for most of its length. The model picks the side that comes within
    PLAN_TOLERANCE sooner, and the run lasts until then plus the locked window. Its zeros are the
    THCP's measured offset and the pump's from its up and down currents over the PFD reset, not
    the pump's measured zero offset, so at ss the side it picks may not be the sooner one on
    transistors. Returns the signed step and the number of REF cycles.
    """
    best = None
    for step in (LOCK_OFFSET, -LOCK_OFFSET):
        predicted = model.phase_step(figures, N, setting, step, PLAN_CYCLES)
        outside = np.flatnonzero(np.abs(predicted) > PLAN_TOLERANCE)
        entered = outside[-1] + 1 if outside.size else 0
        if entered < PLAN_CYCLES and (best is None or entered < best[1]):
            best = (step, entered)
    if best is None:
        raise spice.SimulationError(f"the model stays outside {PLAN_TOLERANCE * 1e12:g} ps for {PLAN_CYCLES} cycles "
                                    f"after a {LOCK_OFFSET * 1e12:g} ps step of either sign")
    step, entered = best
    return step, entered + int(np.ceil(LOCKED_WINDOW / TREF)) + 1


def transistor(bench, band, vint, icp, div_edges, ref_edges, plan, say):
    """The whole transistor deck started in lock, a phase step off. Says the count, the path signs, spur, DJ and power."""
    step, cycles = plan
    t_div = div_edges[1]
    shift = (ref_edges[0] + step - t_div) % TREF
    t_ref0 = t_div + shift - step
    t_loop = t_ref0 - TREF / 4
    t_stop = t_ref0 + (cycles + 0.5) * TREF
    waves = bench.locked(band, vint, icp, shift, t_loop, t_stop)
    say("# run: transistor (whole top level, started in lock)")
    say(f"vint_trimmed_v = {vint:.6f}")
    say(f"transistor_step_ps = {step * 1e12:.1f}")
    say(f"transistor_cycles = {cycles}")
    return locked_figures(bench, waves, t_loop, t_stop, say)


def locked_figures(bench, waves, t_loop, t_stop, say):
    folder = bench.folder
    t, clk, ref, div, vint_wave, supply = waves
    ref_edges = bench.edges(t, ref, t_loop)
    div_edges = bench.edges(t, div, t_loop - TREF / 2)
    clk_edges = bench.edges(t, clk)
    t_ref, errors = measure.phase_errors(ref_edges, div_edges)
    runs.table(folder / "transistor_errors.csv", ["k", "t_ns", "error_ps"],
               [[k, f"{(t_ref[k] - t_loop) * 1e9:.4f}", f"{errors[k] * 1e12:.4f}"] for k in range(errors.size)])

    counts, integral, proportional = runs.path_readings(t, vint_wave, clk_edges, t_ref, errors, t_stop)

    # locked part
    outside = np.flatnonzero(np.abs(errors) > LOCK_TOLERANCE)
    if outside.size and outside[-1] == errors.size - 1:
        t_locked = t_stop
    else:
        t_locked = t_ref[outside[-1] + 1] if outside.size else t_ref[0]
    window = (t_locked, min(t_stop, t[-1]))
    result = errors

    say(f"e0_ps = {errors[0] * 1e12:.2f}")
    say(f"e_last_ps = {errors[-1] * 1e12:.2f}")
    runs.say_paths(say, counts, integral, proportional)
    say(f"locked_window_ns = {(window[1] - window[0]) * 1e9:.2f}")
    if window[1] - window[0] < LOCKED_WINDOW:
        print(f"transistor run: the locked part is {(window[1] - window[0]) * 1e9:.1f} ns, "
              f"{LOCKED_WINDOW * 1e9:.0f} ns needed", file=sys.stderr)
        return result
    power = runs.supply_power(t, supply, window, bench.vdd)
    locked_edges = clk_edges[(clk_edges >= window[0]) & (clk_edges <= window[1])]
    say(f"power_mw = {power * 1e3:.4f}")
    say(f"spur_dbc = {measure.spur_dbc(t, clk, TARGET, 1 / TREF, window=window):.2f}")
    say(f"dj_pp_ps = {measure.dj_pp(locked_edges) * 1e12:.3f}")
    return result


def comparison(folder, figures, setting, vint_preset, settled, locked):
    """The model against the settling run (phase step and frequency step) and the transistor run.

    Each comparison is a share of its own step: the settling run's first error, the model's VINT
    correction after the frequency step, and the transistor run's first error.
    """
    print("# run: model against the settling and transistor runs")
    worst = []
    kp, ki = model.gains(figures, N, setting)
    print(f"model_kp = {kp:.4f}")
    print(f"model_ki = {ki:.5f}")
    if settled is not None:
        errors, correction, (settle_kp, settle_ki) = settled
        print(f"settle_kp_error_pct = {abs(settle_kp / kp - 1) * 100:.2f}")
        print(f"settle_ki_error_pct = {abs(settle_ki / ki - 1) * 100:.2f}")
        predicted = model.transient(figures, N, setting, vint_preset, errors[0], errors.size)
        runs.table(folder / "model_settle.csv", ["k", "model_ps", "settling_ps"],
                   [[k, f"{predicted[k] * 1e12:.4f}", f"{errors[k] * 1e12:.4f}"] for k in range(errors.size)])
        worst.append(model.agreement(predicted, errors, errors[0]))
        print(f"model_error_settle_pct = {worst[-1]:.2f}")
        step = model.frequency_step(figures, N, setting, FREQUENCY_STEP, correction.size)
        runs.table(folder / "model_step.csv", ["k", "model_mv", "settling_mv"],
                   [[k, f"{step[k] * 1e3:.5f}", f"{correction[k] * 1e3:.5f}"] for k in range(step.size)])
        worst.append(model.agreement(step, correction, step[-1]))
        print(f"model_error_step_pct = {worst[-1]:.2f}")
    if locked is not None:
        # the transistor run is trimmed into lock, so the model starts at its own lock voltage
        predicted = model.phase_step(figures, N, setting, locked[0], locked.size)
        runs.table(folder / "model_transistor.csv", ["k", "model_ps", "transistor_ps"],
                   [[k, f"{predicted[k] * 1e12:.4f}", f"{locked[k] * 1e12:.4f}"] for k in range(locked.size)])
        worst.append(model.agreement(predicted, locked, locked[0]))
        print(f"model_error_transistor_pct = {worst[-1]:.2f}")
    if len(worst) == 3:
        print(f"model_error_pct = {max(worst):.2f}")


def trimmed_transistor(bench, band, code, vint_preset, kvco, icp, whole_blocks, say):
    """The VINT trim on the transistor deck, then the transistor run started in lock."""
    # The trim runs carry the final ICP code, so the DIV edges that place the phase offset of
    # the transistor run come from the same deck.
    vint, f_trim, div_edges, ref_edges, trims = trim(bench, band, vint_preset, kvco, icp)
    say("# run: open-loop trim on the transistor deck")
    say(f"trim_runs = {len(trims)}")
    say(f"f_trimmed_ghz = {f_trim / 1e9:.6f}")
    try:
        plan = locked_plan(whole_blocks(), model.Setting(band, code, icp))
    except model.ModelError as error:
        raise spice.SimulationError(f"no plan for the transistor run: {error}") from None
    return transistor(bench, band, vint, icp, div_edges, ref_edges, plan, say)


def main():
    bench = runs.Bench(spice.corner())
    bench.settle_bias()

    # band and preset code by the logic's rule, on blocks measured at the corner
    band, code, vint_preset, whole_blocks = bench.logic_codes()

    # The ring's local line, the integral pump code by the calibration rule at the preset as the
    # logic would run it, and the behavioural ring's sense current share nothing, so they run
    # side by side.
    fit_vints = [vint_preset, vint_preset + KVCO_SPAN]
    placeholder = {"f0": TARGET, "kvi": 1e12, "i0": 0.0, "n": N, "vhalf": bench.vdd / 2}
    with ThreadPoolExecutor(max_workers=2) as pool:
        calibration = pool.submit(bench.pump_up, band, vint_preset)
        sensed = pool.submit(bench.sense_currents, band, fit_vints, placeholder)
        points = [(vint, bench.frequency(band, vint)) for vint in fit_vints]
        f0, f1, pump_step = calibration.result()
        currents, ref_delay = sensed.result()
    f_preset = points[0][1]
    kvco = line_slope(*zip(*points))
    icp = runs.icp_code(f0, f1)

    # behavioural ring on the local line through the preset
    kvi = kvco / line_slope(fit_vints, currents)
    ring = {"f0": f_preset, "kvi": kvi, "i0": currents[0], "n": N, "vhalf": bench.vdd / 2}

    print(f"band = {band}")
    print(f"vpre_code = {code}")
    print(f"vint_preset_v = {vint_preset:.5f}")
    print(f"f_preset_ghz = {f_preset / 1e9:.5f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"cal_f0_ghz = {f0 / 1e9:.5f}")
    print(f"cal_f1_ghz = {f1 / 1e9:.5f}")
    print(f"cal_vint_step_mv = {pump_step * 1e3:.4f}")
    print(f"icp_code = {icp}")
    print(f"ring_kvi_ghz_per_ma = {kvi / 1e12:.5f}")
    print(f"ring_i0_ma = {currents[0] * 1e3:.5f}")

    # The trim and transistor run need nothing from the settling run, so they run beside it,
    # each in its own ngspice process.
    results, said, failed = {}, {"settling": [], "transistor": []}, False
    with ThreadPoolExecutor(max_workers=1) as pool:
        locked_run = pool.submit(trimmed_transistor, bench, band, code, vint_preset, kvco, icp, whole_blocks,
                                 said["transistor"].append)

        # A run that fails exits non-zero. A run whose figures cannot be read prints none of them,
        # so their rows read unmeasured.
        runs_by_name = {"settling": lambda: settling(bench, band, code, vint_preset, icp, ring, f_preset, ref_delay,
                                                     kvco, said["settling"].append),
                        "transistor": locked_run.result}
        for name, run in runs_by_name.items():
            try:
                results[name] = run()
            except spice.SimulationError as error:
                print(f"{name} run failed: {error}", file=sys.stderr)
                failed = True
            except measure.MeasureError as error:
                print(f"{name} run: {error}", file=sys.stderr)
            if said[name]:
                print("\n".join(said[name]))
    try:
        comparison(bench.folder, whole_blocks(), model.Setting(band, code, icp), vint_preset,
                   results.get("settling"), results.get("transistor"))
    except model.ModelError as error:
        print(f"model comparison: {error}", file=sys.stderr)
    except spice.SimulationError as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        failed = True

    for name, seconds in bench.times.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(bench.cpu.line())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
