#!/usr/bin/env python3
"""The mismatch bench's worst seed on the whole transistor loop at 4 GHz, started in lock, outside CI."""

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop as loop_bench  # noqa: E402
import mismatch as mismatch_bench  # noqa: E402

from tileclk import loopruns as runs  # noqa: E402
from tileclk import measure, model, spice  # noqa: E402
from tileclk.loopruns import N, TARGET, TREF  # noqa: E402
from tileclk.mismatch import worst  # noqa: E402

# At most two ngspice runs at a time, whatever the survey's and characterisation's pools ask for, so
# that the bench can go beside other long runs.
WORKERS = 2

SETTLED_TOLERANCE = 1e-12
SETTLED_WINDOW = 40e-9
# The run starts at the model's settled error and VINT, so a loop that has not settled by then
# is far from the model.
MOST_CYCLES = 80

# 30 ppm drifts the phase by 0.12 ps a REF cycle, which the loop takes up within the settled tolerance.
TRIM_PPM = 30
TRIM_RUNS = 6


class Progress:
    """Progress lines to stderr and to the file that make follows, since signoff sim holds the output to the end."""

    def __init__(self, corner):
        self.path = spice.ROOT / "build" / f"mismatch_loop_{corner}.progress"
        self.path.parent.mkdir(parents=True, exist_ok=True)

    def __call__(self, line):
        print(line, file=sys.stderr, flush=True)
        with self.path.open("a") as handle:
            handle.write(line + "\n")


def worst_seed(found):
    """The seed whose zeros give the largest model spur, with its pump and THCP zeros (s)."""
    seed, _ = worst(found.spurs)
    if seed not in found.zeros or seed not in found.settled:
        raise ValueError(f"seed {seed} has a spur but no zeros or settled error")
    pump, thcp = found.zeros[seed]
    for name, value in (("pump", pump), ("THCP", thcp), ("settled", found.settled[seed])):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"seed {seed} has a {name} figure of {value!r}")
    return seed, pump, thcp


def model_lock(figures, pump, thcp):
    """The seed's blocks for the model, the logic's codes on them, and the VINT at which the model settles."""
    varied = replace(figures, thcp_offset=thcp, pump_offset={N: pump})
    setting = model.calibrate(varied, N)
    if setting is None:
        raise model.ModelError("calibration fails at 4 GHz")
    tile = model.locked_tile(varied, N, setting)
    model.run(tile, model.closed_loop(N, setting), model.RIPPLE_CYCLES)
    return varied, setting, tile.vint


def trim(open_loop, vint, kvco, target):
    """VINT at which the open loop runs within TRIM_PPM of target, by secant steps.

    open_loop(vint) returns the frequency and the DIV and REF edges of one open-loop run. Returns
    the VINT, the frequency, the edges of the last run and the number of runs.
    """
    points = []
    for _ in range(TRIM_RUNS):
        frequency, div_edges, ref_edges = open_loop(vint)
        if not (math.isfinite(frequency) and frequency > 0):
            raise spice.SimulationError(f"open-loop run at VINT {vint:.6f} V gave {frequency!r} Hz")
        points.append((vint, frequency))
        if abs(frequency / target - 1) < TRIM_PPM * 1e-6:
            return vint, frequency, div_edges, ref_edges, len(points)
        if len(points) >= 2 and points[-1][1] != points[-2][1]:
            (v0, f0), (v1, f1) = points[-2:]
            kvco = (f1 - f0) / (v1 - v0)
        if not kvco > 0:
            raise spice.SimulationError(f"ring gain of {kvco:.4g} Hz/V in the VINT trim")
        vint += (target - frequency) / kvco
    raise spice.SimulationError(f"VINT trim left {(points[-1][1] / target - 1) * 1e6:.0f} ppm after {len(points)} runs")


def start(div_edges, ref_edges, error):
    """Shift of the ring start and the close, so that the first DIV edge after the close lands error after REF."""
    if len(div_edges) < 2 or len(ref_edges) < 1:
        raise spice.SimulationError("the open-loop run gave no second DIV edge after release")
    shift = (ref_edges[0] + error - div_edges[1]) % TREF
    t_ref = div_edges[1] + shift - error
    return shift, t_ref - TREF / 4


def settled_by(ref_edges, div_edges, t_end):
    """Whether the edges before t_end end in a settled window."""
    try:
        t_ref, errors = measure.phase_errors(ref_edges[ref_edges < t_end], div_edges[div_edges < t_end])
        measure.settled_window(t_ref, errors, SETTLED_TOLERANCE, SETTLED_WINDOW)
    except measure.MeasureError:
        return False
    return True


def stop_rule(vdd, t_loop, say=None):
    """The loop bench's stop rule on this bench's settled_by, which asks for no model cycles."""
    return loop_bench.stop_rule(vdd, t_loop, settled_by, say)


def pulse_advance(clk_edges, t_ref):
    """DIV advance (s) that the proportional pulse gives in each REF cycle but the last.

    The cycle's mean ring frequency, over N periods from its first CLK edge, is read against the
    ring's rate from 0.15 ns after the REF fall to just before the next REF edge, where the pulse has
    ended, as path_readings reads the rest of the cycle.
    """
    clk_edges = np.asarray(clk_edges, dtype=float)
    advance = []
    for t_edge in np.asarray(t_ref, dtype=float)[:-1]:
        following = clk_edges[clk_edges >= t_edge]
        if following.size < N + 1:
            raise measure.MeasureError(f"fewer than {N + 1} CLK edges after {t_edge * 1e9:.3f} ns")
        mean = N / (following[N] - following[0])
        rest = measure.frequency(clk_edges[(clk_edges > t_edge + TREF / 2 + 0.15e-9)
                                           & (clk_edges < t_edge + TREF - 0.05e-9)])
        advance.append((mean - rest) / mean * TREF)
    return np.array(advance)


def line_zero(x, y):
    """Least-squares slope of y against x, and the x at which that line crosses zero."""
    slope = measure.slope(x, y)
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if slope == 0 or np.ptp(y) == 0:
        raise measure.MeasureError("the line is flat and crosses zero nowhere")
    return slope, float(x.mean() - y.mean() / slope)


def locked_figures(bench, waves, t_loop, t_stop):
    """Errors, settled window, spur, DJ and power of the transistor run. Returns the errors, the settled error,
    the spur and the DJ, or None for the last three where the run has not settled."""
    t, clk, ref, div, vint_wave, supply = waves
    t_ref, errors = measure.phase_errors(bench.edges(t, ref, t_loop), bench.edges(t, div, t_loop - TREF / 2))
    clk_edges = bench.edges(t, clk)
    runs.table(bench.folder / "loop_errors.csv", ["k", "t_ns", "error_ps"],
               [[k, f"{(t_ref[k] - t_loop) * 1e9:.4f}", f"{errors[k] * 1e12:.4f}"] for k in range(errors.size)])
    print(f"e0_ps = {errors[0] * 1e12:.2f}")
    print(f"e_last_ps = {errors[-1] * 1e12:.2f}")
    runs.say_paths(print, *runs.path_readings(t, vint_wave, clk_edges, t_ref, errors, t_stop))

    # where each path stops pulling, from lines through every cycle of the run
    marks = np.concatenate(([t_ref[0] - 0.1e-9], t_ref + TREF / 2))
    _, integral_zero = line_zero(errors, np.diff(np.interp(marks, t, vint_wave)))
    advance = pulse_advance(clk_edges, t_ref)
    advance_slope, advance_zero = line_zero(errors[:-1], advance)
    print(f"tile_integral_zero_ps = {integral_zero * 1e12:.2f}")
    print(f"tile_advance_slope = {advance_slope:.4f}")
    print(f"tile_advance_zero_ps = {advance_zero * 1e12:.2f}")

    try:
        first, span = measure.settled_window(t_ref, errors, SETTLED_TOLERANCE, SETTLED_WINDOW)
    except measure.MeasureError as error:
        print(f"transistor run: {error}", file=sys.stderr)
        return errors, None, None, None, None
    window = (t_ref[first], t_ref[-1])
    settled = float(errors[first:].mean())
    print(f"settled_from_ns = {(window[0] - t_loop) * 1e9:.2f}")
    print(f"settled_window_ns = {span * 1e9:.2f}")
    print(f"settled_spread_ps = {np.ptp(errors[first:]) * 1e12:.3f}")

    half = TREF / N / 2
    edges = clk_edges[(clk_edges >= window[0] - half) & (clk_edges < window[1] - half)]
    dj, drift, plain, pattern = measure.periodic_jitter(edges, t_ref[first:])
    runs.table(bench.folder / "dj_pattern.csv", ["edge", "error_ps"],
               [[m, f"{value * 1e12:.4f}"] for m, value in enumerate(pattern)])
    spur = measure.spur_dbc(t, clk, TARGET, 1 / TREF, window=window)
    print(f"power_mw = {runs.supply_power(t, supply, window, bench.vdd) * 1e3:.4f}")
    print(f"dj_drift_ps = {drift * 1e12:.3f}")
    print(f"tie_pp_ps = {plain * 1e12:.3f}")
    return errors, settled, spur, dj, float(advance[first:].mean())


def main():
    where = spice.corner()
    spice.limit_runs(WORKERS)
    say = Progress(where["name"])

    # mismatch survey, as the mismatch bench runs it
    say(f"mismatch survey at {where['name']}: blocks, then ten seeds {WORKERS} runs at a time")
    cpu = spice.CpuLog()
    found = mismatch_bench.survey(where, cpu, workers=WORKERS)
    seed, pump, thcp = worst_seed(found)
    varied, setting, vint_model = model_lock(found.figures, pump, thcp)
    settled_model = found.settled[seed]
    print(f"seed = {seed}")
    print(f"pump_offset_ps = {pump * 1e12:.2f}")
    print(f"thcp_offset_ps = {thcp * 1e12:.2f}")
    print(f"model_spur_dbc = {found.spurs[seed]:.2f}")
    print(f"model_dj_pp_ps = {found.djs[seed] * 1e12:.3f}")
    print(f"model_settled_error_ps = {settled_model * 1e12:.3f}")
    print(f"model_between_ps = {(settled_model - thcp) * 1e12:.2f}")
    print(f"model_vint_v = {vint_model:.6f}")
    say(f"seed {seed} gives the largest model spur, {found.spurs[seed]:.2f} dBc")

    # The whole tile runs on the seed's netlist in its own folder, so the survey's block runs stay apart.
    seed_where = mismatch_bench.varied(where, seed)
    bench = runs.Bench(dict(seed_where, dir=where["dir"] / "tile"))
    bench.settle_bias()
    band, code, _, whole_blocks = bench.logic_codes()
    if (band, code) != (setting.band, setting.vpre):
        raise spice.SimulationError(f"the seed's tile gives band {band} and code {code}, "
                                    f"the survey's blocks band {setting.band} and code {setting.vpre}")
    icp = setting.icp
    print(f"band = {band}")
    print(f"vpre_code = {code}")
    print(f"icp_code = {icp}")

    # The open loop is trimmed to the ring frequency that the model holds between THCP pulses, so
    # that the loop closes at the model's settled VINT as well as its settled error.
    target = model.ring_frequency(varied, band, vint_model)
    kvco = model.ring_slopes(varied, band, vint_model)[1]

    def open_loop(vint):
        found_run = bench.open_loop(band, vint, icp)
        say(f"open loop at VINT {vint:.6f} V: {found_run[0] / 1e9:.6f} GHz")
        return found_run

    say(f"band {band}, vpre {code}, icp {icp}: trimming VINT to {target / 1e9:.6f} GHz")
    vint, f_trimmed, div_edges, ref_edges, trims = trim(open_loop, vint_model, kvco, target)
    print(f"trim_target_ghz = {target / 1e9:.6f}")
    print(f"trim_runs = {trims}")
    print(f"f_trimmed_ghz = {f_trimmed / 1e9:.6f}")
    print(f"vint_trimmed_v = {vint:.6f}")

    # closed loop from the model's settled error
    shift, t_loop = start(div_edges, ref_edges, settled_model)
    t_cap = t_loop + TREF / 4 + (MOST_CYCLES + 0.5) * TREF
    say(f"closing the loop {settled_model * 1e12:.2f} ps off, at most {MOST_CYCLES} REF cycles")
    text = bench.locked_deck(band, vint, icp, shift, t_loop, t_cap, streamed=True)
    waves, t_stop = bench.stream(text, "locked", "locked.raw", runs.WHOLE_SAVES, t_cap,
                                 stop_rule(bench.vdd, t_loop, say))
    print(f"loop_cycles = {round((t_stop - t_loop - TREF / 4) / TREF - 0.5)}")
    print(f"loop_ns = {(t_stop - t_loop) * 1e9:.2f}")

    # A reading that fails prints none of the transistor figures.
    try:
        errors, settled, spur, dj, advance = locked_figures(bench, waves, t_loop, t_stop)
        predicted = model.transient(varied, N, setting, vint_model, errors[0], errors.size, restarted=False)
        runs.table(bench.folder / "model_loop.csv", ["k", "model_ps", "loop_ps"],
                   [[k, f"{predicted[k] * 1e12:.4f}", f"{errors[k] * 1e12:.4f}"] for k in range(errors.size)])
        if settled is not None:
            print(f"tile_settled_error_ps = {settled * 1e12:.3f}")
            print(f"tile_between_ps = {(settled - thcp) * 1e12:.2f}")
            # large-signal Kp of both, the DIV advance a cycle over the distance from the THCP zero
            print(f"model_kp_large = {(TARGET - target) / TARGET * TREF / (settled_model - thcp):.4f}")
            print(f"tile_kp_large = {advance / (settled - thcp):.4f}")
            print(f"tile_spur_dbc = {spur:.2f}")
            print(f"tile_dj_pp_ps = {dj * 1e12:.3f}")
            print(f"spur_difference_db = {spur - found.spurs[seed]:.2f}")
            say(f"settled at {settled * 1e12:.2f} ps: {spur:.2f} dBc against the model's {found.spurs[seed]:.2f} dBc")
    except (measure.MeasureError, model.ModelError) as error:
        print(f"transistor run: {error}", file=sys.stderr)

    # The characterisation that logic_codes started measures the seed's zeros again on the tile's
    # own netlist, which checks the survey's reading of them.
    whole = whole_blocks()
    again = model.calibrate(whole, N)
    if again is None:
        raise model.ModelError("the seed's own blocks give no calibration at 4 GHz")
    print(f"tile_blocks_icp_code = {again.icp}")
    print(f"tile_blocks_thcp_offset_ps = {whole.thcp_offset * 1e12:.2f}")
    print(f"tile_blocks_pump_offset_ps = {whole.pump_offset[N] * 1e12:.2f}")

    for name, seconds in found.parts.items():
        print(f"cpu_survey_{name}_s = {seconds:.1f}")
    for name, seconds in bench.times.items():
        print(f"cpu_tile_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {cpu.seconds + bench.cpu.seconds:.1f}")
    say("done")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, model.ModelError, ValueError) as error:
        print(f"mismatch loop bench: {error}", file=sys.stderr)
        sys.exit(1)
