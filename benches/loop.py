#!/usr/bin/env python3
"""Loop bench at 4 GHz: the whole transistor loop from the logic's preset codes until it has settled."""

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


def figures_of(bench, waves, t_loop, t_stop):
    """Lock, path readings, settled window, spur, DJ and power of the whole run. Returns the errors and the window's mean."""
    t, clk, ref, div, vint_wave, supply = waves
    t_ref, errors = measure.phase_errors(bench.edges(t, ref, t_loop), bench.edges(t, div, t_loop - TREF / 2))
    clk_edges = bench.edges(t, clk)
    runs.table(bench.folder / "loop_errors.csv", ["k", "t_ns", "error_ps"],
               [[k, f"{(t_ref[k] - t_loop) * 1e9:.4f}", f"{errors[k] * 1e12:.4f}"] for k in range(errors.size)])
    print(f"e0_ps = {errors[0] * 1e12:.2f}")
    print(f"e_last_ps = {errors[-1] * 1e12:.2f}")
    runs.say_paths(print, *runs.path_readings(t, vint_wave, clk_edges, t_ref, errors, t_stop))

    # A run that has not settled prints no lock, spur, DJ or power, so their rows read unmeasured.
    try:
        start, span = measure.settled_window(t_ref, errors, SETTLED_TOLERANCE, SETTLED_WINDOW)
    except measure.MeasureError as error:
        print(f"loop run: {error}", file=sys.stderr)
        return errors, None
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
    return errors, settled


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


def main():
    bench = runs.Bench(spice.corner())
    bench.settle_bias()

    # Codes as the logic sets them. The open-loop run that places the close holds the pump
    # idle, so it runs at the calibration code beside the rest of the blocks.
    band, code, vint, whole_blocks = bench.logic_codes()
    with futures.ThreadPoolExecutor(max_workers=1) as pool:
        placed = pool.submit(bench.closing, band, code, vint, runs.CAL_CODE)
        figures = whole_blocks()
        shift, t_loop = placed.result()

    # The ICP code is the logic's calibration rule, two Ki counts without and with the pump-up
    # at code 8, run on the model of the blocks measured at this corner (pump units, CINT and
    # its leak, the ring around the lock VINT). A whole-tile calibration gave the same codes
    # at every corner and cost a sixth of the bench.
    setting = model.calibrate(figures, N)
    icp = setting.icp
    print(f"band = {band}")
    print(f"vpre_code = {code}")
    print(f"vint_preset_v = {vint:.5f}")
    print(f"icp_code = {icp}")

    waves, t_stop = closed_loop(bench, band, code, vint, icp, shift, t_loop)
    print(f"loop_cycles = {round((t_stop - t_loop - TREF / 4) / TREF - 0.5)}")
    print(f"loop_ns = {(t_stop - t_loop) * 1e9:.2f}")

    # A reading that fails prints none of its figures, so their rows read unmeasured.
    try:
        errors, settled = figures_of(bench, waves, t_loop, t_stop)
        comparison(bench.folder, figures, setting, vint, errors, settled)
    except (measure.MeasureError, model.ModelError) as error:
        print(f"loop run: {error}", file=sys.stderr)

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
