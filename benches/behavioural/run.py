#!/usr/bin/env python3
"""Behavioural loop at 4 GHz (N = 16), tt: lock time and e[k] from a phase step."""

import argparse
import csv
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from tileclk import measure, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
RUN = 350e-9
CYCLES = 60


def difference_model(start, kp, ki, count):
    """e[k] of the sampled loop, e[k+1] = e[k] - kp*e[k] - ki*(e[0] + ... + e[k])."""
    errors, total = [start], 0.0
    for _ in range(count - 1):
        total += errors[-1]
        errors.append(errors[-1] - kp * errors[-1] - ki * total)
    return errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="/tmp/run_behav", help="run folder")
    parser.add_argument("--phase-step", type=float, default=100.0,
                        help="first DIV rise after the first REF rise, ps (negative for DIV early)")
    args = parser.parse_args()

    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # start-up file for one thread; no kit models are needed here
    init = folder / "ngspice_init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\n")
    os.environ["SPICE_USERINIT_DIR"] = str(init)

    # deck with the requested phase step
    deck, count = re.subn(r"^\.param phase_step=\S+$", f".param phase_step={args.phase_step:g}p",
                          (HERE / "loop.sp").read_text(), flags=re.M)
    if count != 1:
        raise SystemExit("loop.sp: expected exactly one '.param phase_step=' line")
    vdd = float(re.search(r"^\.param vdd=(\S+)$", deck, re.M).group(1))
    shutil.copy(HERE / "blocks.sp", folder / "blocks.sp")

    try:
        log, cpu = spice.run(deck, "loop", folder, outputs=("loop.wrdata",), tstop=RUN)
        gains = spice.measures(log, ["kp", "ki"])
        columns = spice.read_wrdata(folder / "loop.wrdata")
    except spice.SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    if len(columns) != 4:
        print(f"loop.wrdata: {len(columns) - 1} vectors, expected ref, div and vint", file=sys.stderr)
        return 1

    # XSPICE events leave time points closer than wrdata prints, so keep the last of each repeat
    t = columns[0]
    keep = np.append(np.diff(t) > 0, True)
    t, ref, div = t[keep], columns[1][keep], columns[2][keep]

    try:
        ref_edges = measure.crossings(t, ref, vdd / 2)
        div_edges = measure.crossings(t, div, vdd / 2)
        t_ref, errors = measure.phase_errors(ref_edges, div_edges)
    except measure.MeasureError as error:
        print(f"edge measurement failed: {error}", file=sys.stderr)
        return 1
    if errors.size < CYCLES:
        print(f"only {errors.size} REF edges pair with DIV, {CYCLES} needed", file=sys.stderr)
        return 1

    # e[k] against the sampled-loop model started from the same error
    model = difference_model(errors[0], gains["kp"], gains["ki"], CYCLES)
    with open(folder / "phase_errors.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["k", "t_ref_ns", "e_ps", "model_ps"])
        for k in range(CYCLES):
            writer.writerow([k, f"{t_ref[k] * 1e9:.4f}", f"{errors[k] * 1e12:.3f}", f"{model[k] * 1e12:.3f}"])

    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"kp = {gains['kp']:.4f}")
    print(f"ki = {gains['ki']:.5f}")
    print(f"cpu_s = {cpu:.1f}")

    try:
        locked = measure.lock_time(t_ref, errors, t[-1])
    except measure.MeasureError as error:
        print(f"no lock: {error}", file=sys.stderr)
        return 1
    print(f"lock_ns = {locked * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
