#!/usr/bin/env python3
"""Loop bench: the whole transistor loop from the logic's preset codes, at 4 GHz until it has settled,
or at the point given on the command line for the gain fit's cycles."""

import math
import sys
from concurrent import futures
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import measure, model, spice  # noqa: E402
from tileclk import loopruns as runs  # noqa: E402
from tileclk.loopruns import N, TARGET, TREF  # noqa: E402

LOCK_TOLERANCE = 10e-12
SETTLED_TOLERANCE = 1e-12
SETTLED_WINDOW = 40e-9
CYCLES = 60
# A loop that has not settled by then has missed the lock row by far.
MOST_CYCLES = 100
STATIC_CYCLES = 1000
# A run at another point closes as the logic closes it, on REF rise RELEASE_REF and a
# clock-to-output delay after it, with its first DIV edge FIRST_ERROR late, and the gain fit
# reads FIT_CYCLES errors after the first.
FIT_CYCLES = 60
RELEASE_REF = 3
CLOCK_TO_Q = 100e-12
FIRST_ERROR = 40e-12


def settled_by(ref_edges, div_edges, t_end):
    """Whether a run that ends at t_end holds the model comparison's CYCLES errors and a settled window."""
    try:
        t_ref, errors = measure.phase_errors(ref_edges[ref_edges < t_end], div_edges[div_edges < t_end])
        if errors.size < CYCLES:
            return False
        measure.settled_window(t_ref, errors, SETTLED_TOLERANCE, SETTLED_WINDOW)
    except measure.MeasureError:
        return False
    return True


def stop_rule(vdd, t_loop, settled=settled_by, say=None):
    """When the closed loop may end: the first REF fall by which the run is settled, or None.

    Every candidate end lies half a REF period after a REF rise, as the planned runs did, so the
    last REF and DIV edges are whole. With say, a line goes to it every ten cycles until then.
    """
    t_first = t_loop + TREF / 4
    checked = 0

    def end(waves):
        nonlocal checked
        t, _, ref, div = waves[:4]
        available = math.floor((t[-1] - t_first) / TREF - 0.5)
        if available <= checked:
            return None
        ref_edges = measure.crossings(t, ref, vdd / 2)
        div_edges = measure.crossings(t, div, vdd / 2)
        ref_edges = ref_edges[ref_edges > t_loop]
        div_edges = div_edges[div_edges > t_loop - TREF / 2]
        for cycles in range(checked + 1, available + 1):
            t_end = t_first + (cycles + 0.5) * TREF
            if settled(ref_edges, div_edges, t_end):
                return t_end
        if say and available // 10 > checked // 10:
            say(f"closed loop: {available} REF cycles, not settled yet")
        checked = available
        return None

    return end


def closed_loop(bench, band, code, vint, icp, shift, t_loop):
    """The whole run with the loop closed the preset's phase step off, ended once it has settled.

    Returns its waves and end time.
    """
    t_cap = t_loop + TREF / 4 + (MOST_CYCLES + 0.5) * TREF
    text = bench.whole(band, code, vint, icp, shift, t_loop, t_cap, streamed=True)
    waves, t_stop = bench.stream(text, "loop", "loop.raw", runs.WHOLE_SAVES, t_cap, stop_rule(bench.vdd, t_loop))
    return waves, t_stop


def restarted_loop(bench, band, code, vint, icp):
    """The whole run closed on one REF edge as the logic closes it, for the fit's cycles after the
    first DIV edge. Returns its waves and the release time."""
    t_release = runs.ref_rise(RELEASE_REF) + CLOCK_TO_Q
    t_stop = runs.ref_rise(RELEASE_REF + FIT_CYCLES + 2) + TREF / 2
    shift = bench.restart_shift(band, code, vint, icp, t_release, FIRST_ERROR)
    print(f"ring_start_shift_ps = {shift * 1e12:.1f}")
    text = bench.restarted(band, code, vint, icp, t_release, t_stop, shift, streamed=True)
    waves, _ = bench.stream(text, "loop", "loop.raw", runs.WHOLE_SAVES, t_stop, lambda waves: None)
    return waves, t_release


def run_errors(bench, waves, t_loop):
    """REF edge times and e[k] of the closed loop, also written to loop_errors.csv."""
    t, _, ref, div = waves[:4]
    t_ref, errors = measure.phase_errors(bench.edges(t, ref, t_loop), bench.edges(t, div, t_loop - TREF / 2))
    runs.table(bench.folder / "loop_errors.csv", ["k", "t_ns", "error_ps"],
               [[k, f"{(t_ref[k] - t_loop) * 1e9:.4f}", f"{errors[k] * 1e12:.4f}"] for k in range(errors.size)])
    print(f"e0_ps = {errors[0] * 1e12:.2f}")
    print(f"e_last_ps = {errors[-1] * 1e12:.2f}")
    return t_ref, errors


def gain_fit(errors):
    """The loop's own Kp and Ki, fitted to every error given, and the bandwidth and margin they give.

    A fit that fails prints none of its figures, so their rows read unmeasured.
    """
    try:
        kp, ki, zero, drift, rms = measure.loop_fit(errors)
        bandwidth, margin = model.textbook_figures(kp, ki)
    except (measure.MeasureError, model.ModelError) as error:
        print(f"loop run, gain fit: {error}", file=sys.stderr)
        return
    print(f"fit_cycles = {errors.size}")
    print(f"fit_kp = {kp:.4f}")
    print(f"fit_ki = {ki:.5f}")
    print(f"fit_zero_ps = {zero * 1e12:.2f}")
    print(f"fit_drift_ps = {drift * 1e12:.3f}")
    print(f"fit_rms_ps = {rms * 1e12:.3f}")
    print(f"fit_bw_mhz = {bandwidth / 1e6:.3f}")
    print(f"fit_pm_deg = {margin:.2f}")


def figures_of(bench, waves, t_loop, t_stop, t_ref, errors):
    """Lock, path readings, settled window, spur, DJ and power of the whole run. Returns the window's mean."""
    t, clk, ref, div, vint_wave, supply = waves
    clk_edges = bench.edges(t, clk)
    runs.say_paths(print, *runs.path_readings(t, vint_wave, clk_edges, t_ref, errors, t_stop))

    # A run that has not settled prints no lock, spur, DJ or power, so their rows read unmeasured.
    try:
        start, span = measure.settled_window(t_ref, errors, SETTLED_TOLERANCE, SETTLED_WINDOW)
    except measure.MeasureError as error:
        print(f"loop run: {error}", file=sys.stderr)
        return None
    window = (t_ref[start], t_ref[-1])
    settled = float(errors[start:].mean())
    print(f"settled_from_ns = {(window[0] - t_loop) * 1e9:.2f}")
    print(f"settled_window_ns = {span * 1e9:.2f}")
    print(f"settled_error_ps = {settled * 1e12:.3f}")
    print(f"settled_spread_ps = {np.ptp(errors[start:]) * 1e12:.3f}")
    try:
        lock = measure.lock_time(t_ref, errors, t_stop, LOCK_TOLERANCE, SETTLED_WINDOW)
        print(f"lock_ns = {(lock - t_loop) * 1e9:.2f}")
    except measure.MeasureError as error:
        print(f"loop run, no lock: {error}", file=sys.stderr)

    half = TREF / N / 2
    edges = clk_edges[(clk_edges >= window[0] - half) & (clk_edges < window[1] - half)]
    dj, drift, plain, pattern = measure.periodic_jitter(edges, t_ref[start:])
    runs.table(bench.folder / "dj_pattern.csv", ["edge", "error_ps"],
               [[m, f"{value * 1e12:.4f}"] for m, value in enumerate(pattern)])
    print(f"power_mw = {runs.supply_power(t, supply, window, bench.vdd) * 1e3:.4f}")
    print(f"spur_dbc = {measure.spur_dbc(t, clk, TARGET, 1 / TREF, window=window):.2f}")
    print(f"dj_pp_ps = {dj * 1e12:.3f}")
    print(f"dj_drift_ps = {drift * 1e12:.3f}")
    print(f"tie_pp_ps = {plain * 1e12:.3f}")
    return settled


def comparison(folder, figures, setting, vint, errors, settled):
    """The model from the run's own start against the run, and the model's settled error against the run's."""
    kp, ki = model.gains(figures, N, setting)
    print(f"model_kp = {kp:.4f}")
    print(f"model_ki = {ki:.5f}")
    count = min(CYCLES, errors.size)
    # The loop closes on the second DIV edge after the divider's release, so the THCP ramp
    # has already run once and the first cycle carries its kick.
    predicted = model.transient(figures, N, setting, vint, errors[0], count, restarted=False)
    runs.table(folder / "model_loop.csv", ["k", "model_ps", "loop_ps"],
               [[k, f"{predicted[k] * 1e12:.4f}", f"{errors[k] * 1e12:.4f}"] for k in range(count)])
    print(f"model_cycles = {count}")
    print(f"model_error_pct = {model.agreement(predicted, errors[:count], errors[0]):.2f}")

    # the model's own settled error, from lock with no step
    rest = model.phase_step(figures, N, setting, 0.0, STATIC_CYCLES)
    print(f"model_settled_error_ps = {rest[-1] * 1e12:.3f}")
    if settled is not None:
        print(f"static_error_ps = {abs(rest[-1] - settled) * 1e12:.3f}")


def four_ghz(bench, band, code, vint, figures_of_blocks, placed):
    """The 4 GHz run from the preset's phase step until it has settled, and every figure read on it."""
    figures = figures_of_blocks()
    shift, t_loop = placed.result()
    setting = codes(figures, N, band, code, vint)
    waves, t_stop = closed_loop(bench, band, code, vint, setting.icp, shift, t_loop)
    print(f"loop_cycles = {round((t_stop - t_loop - TREF / 4) / TREF - 0.5)}")
    print(f"loop_ns = {(t_stop - t_loop) * 1e9:.2f}")

    # A reading that fails prints none of its figures, so their rows read unmeasured.
    try:
        t_ref, errors = run_errors(bench, waves, t_loop)
    except measure.MeasureError as error:
        print(f"loop run: {error}", file=sys.stderr)
        return
    gain_fit(errors)
    try:
        settled = figures_of(bench, waves, t_loop, t_stop, t_ref, errors)
        comparison(bench.folder, figures, setting, vint, errors, settled)
    except (measure.MeasureError, model.ModelError) as error:
        print(f"loop run: {error}", file=sys.stderr)


def other_point(bench, band, code, vint, figures):
    """The run closed on one REF edge as the logic closes it, and the gain fit from its second error.

    The THCP's ramp has not run before the divider's release, so the first cycle has no
    proportional kick and the fit starts one error later.
    """
    setting = codes(figures, bench.n, band, code, vint)
    waves, t_release = restarted_loop(bench, band, code, vint, setting.icp)
    try:
        _, errors = run_errors(bench, waves, t_release)
    except measure.MeasureError as error:
        print(f"loop run: {error}", file=sys.stderr)
        return
    gain_fit(errors[1:FIT_CYCLES + 1])
    kp, ki = model.gains(figures, bench.n, setting)
    print(f"model_kp = {kp:.4f}")
    print(f"model_ki = {ki:.5f}")


def codes(figures, n, band, code, vint):
    """The logic's codes at the point. The ICP code is the calibration rule's two Ki counts,
    without and with the pump-up at code 8, run on the model of the blocks measured at this
    corner (pump units, CINT and its leak, the ring around the lock VINT). A whole-tile
    calibration gave the same codes at every corner and cost a sixth of the bench."""
    setting = model.calibrate(figures, n)
    print(f"band = {band}")
    print(f"vpre_code = {code}")
    print(f"vint_preset_v = {vint:.5f}")
    print(f"icp_code = {setting.icp}")
    return setting


def main():
    n = int(sys.argv[1]) if len(sys.argv) > 1 else N
    bench = runs.Bench(spice.corner(), n)
    bench.settle_bias()

    # Codes as the logic sets them. The open-loop run that places the 4 GHz close holds the
    # pump idle, so it runs at the calibration code beside the rest of the blocks.
    band, code, vint, whole_blocks = bench.logic_codes()
    if n == N:
        with futures.ThreadPoolExecutor(max_workers=1) as pool:
            placed = pool.submit(bench.closing, band, code, vint, runs.CAL_CODE)
            four_ghz(bench, band, code, vint, whole_blocks, placed)
    else:
        other_point(bench, band, code, vint, whole_blocks())

    for name, seconds in bench.times.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(bench.cpu.line())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, model.ModelError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
