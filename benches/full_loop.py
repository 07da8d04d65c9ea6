#!/usr/bin/env python3
"""Whole transistor loop at 4 GHz from the logic's preset codes and a 100 ps phase error, with progress lines."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import measure, model, spice  # noqa: E402
from tileclk import loopruns as runs  # noqa: E402
from tileclk.loopruns import TARGET, TREF  # noqa: E402

RUN = 350e-9
PROGRESS = 25e-9
TAIL = 100e-9


class Progress:
    """Progress lines to stderr and to a file that make names when the job starts.

    signoff sim holds a bench's output until the bench ends, so the file is what a user
    watches during the 40 minutes of the run. make empties it before the bench starts.
    """

    def __init__(self, corner):
        self.path = spice.ROOT / "build" / f"full_loop_{corner}.progress"
        self.path.parent.mkdir(parents=True, exist_ok=True)

    def __call__(self, line):
        print(line, file=sys.stderr, flush=True)
        with self.path.open("a") as handle:
            handle.write(line + "\n")


def with_progress(text, t_start, t_stop):
    """The deck with its run split by stop points, each of which prints a progress line."""
    lines = []
    t = t_start + PROGRESS
    first = True
    # no stop point within half a step of the end, where a resume can restart the analysis
    # The line is printed by a shell, because ngspice's own echo sits in its output buffer
    # until the run ends.
    while t < t_stop - PROGRESS / 2:
        lines += ["delete all", f"stop when time > {t:.6g}", "run" if first else "resume",
                  f"shell echo progress: {(t - t_start) * 1e9:.0f} ns of {(t_stop - t_start) * 1e9:.0f} ns"]
        first = False
        t += PROGRESS
    lines += ["delete all", "resume" if not first else "run"]
    return text.replace("\n.control\nrun\n", "\n.control\n" + "\n".join(lines) + "\n", 1)


def main():
    bench = runs.Bench(spice.corner())
    say = Progress(bench.where["name"])
    say(f"whole transistor loop at {bench.where['name']}: bias, codes and calibration")
    bench.settle_bias()

    # codes as the logic sets them
    band, code, vint, _ = bench.logic_codes()
    f0, f1, _ = bench.pump_up(band, vint)
    icp = runs.icp_code(f0, f1)
    say(f"band {band}, vpre {code}, icp {icp}: closing the loop for {RUN * 1e9:.0f} ns")

    # close the loop with the phase step placed from the open-loop DIV edges
    shift, t_loop = bench.closing(band, code, vint, icp)
    t_stop = t_loop + RUN
    text = bench.whole(band, code, vint, icp, shift, t_loop, t_stop)
    print(f"band = {band}", flush=True)
    print(f"vpre_code = {code}", flush=True)
    print(f"icp_code = {icp}", flush=True)
    _, seconds = spice.run(with_progress(text, t_loop, t_stop), "loop", bench.folder, outputs=["loop.txt"],
                           tstop=t_stop, progress=say)
    bench.cpu.add(seconds)
    t, clk, ref, div, vint_wave, supply = spice.read_wrdata(bench.folder / "loop.txt")

    tail = measure.tail(t, TAIL, t_stop)
    clk_edges = bench.edges(t, clk)
    clk_edges = clk_edges[(clk_edges >= tail[0]) & (clk_edges <= tail[1])]
    power = runs.supply_power(t, supply, tail, bench.vdd)
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"spur_dbc = {measure.spur_dbc(t, clk, TARGET, 1 / TREF, window=tail):.2f}")
    print(f"dj_pp_ps = {measure.dj_pp(clk_edges) * 1e12:.3f}")
    print(f"loop_cpu_s = {seconds:.1f}")
    print(bench.cpu.line())

    t_refs, errors = measure.phase_errors(bench.edges(t, ref, t_loop), bench.edges(t, div, t_loop - TREF / 2))
    print(f"e0_ps = {errors[0] * 1e12:.2f}")
    print(f"e_last_ps = {errors[-1] * 1e12:.2f}")
    try:
        lock = measure.lock_time(t_refs, errors, t_stop)
    except measure.MeasureError as error:
        say(f"no lock: {error}")
        return
    print(f"lock_ns = {(lock - t_loop) * 1e9:.2f}")
    say(f"done, locked after {(lock - t_loop) * 1e9:.1f} ns")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, model.ModelError) as error:
        print(f"full loop: {error}", file=sys.stderr)
        sys.exit(1)
