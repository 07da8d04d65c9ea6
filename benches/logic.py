#!/usr/bin/env python3
"""Logic bench: the cocotb cases around the loop model, then the Icarus reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "tileclk_ctrl.sv"
sys.path[:0] = [str(ROOT), str(CASES)]

from tileclk import spice  # noqa: E402


class BenchError(RuntimeError):
    pass


def child_cpu():
    times = os.times()
    return times.children_user + times.children_system


def run_cases(folder):
    """Run every cocotb case; returns (cases, failures)."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise BenchError("cocotb is not installed") from None
    import checks

    build = folder / "cases"
    results = folder / "results.xml"
    log = folder / "cases.log"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="tileclk_ctrl", build_dir=build, timescale=("1ps", "1ps"),
                     build_args=["-g2012"], always=True, log_file=folder / "build.log")
        runner.test(test_module="test_ctrl", hdl_toplevel="tileclk_ctrl", build_dir=build, test_dir=CASES,
                    results_xml=results, seed=1, log_file=log)
    except (RuntimeError, SystemExit, subprocess.CalledProcessError) as error:
        raise BenchError(f"the cocotb run stopped: {error}; see {log}") from None
    if not results.is_file():
        raise BenchError(f"the cocotb run wrote no results; see {log}")

    # every case that cocotb found must have reported
    text = log.read_text(errors="replace") if log.is_file() else ""
    found = {int(total) for total in re.findall(r"running \S+ \(\d+/(\d+)\)", text)}
    try:
        cases, failures = checks.junit_counts(results.read_text())
    except ValueError as error:
        raise BenchError(str(error)) from None
    if found != {cases}:
        raise BenchError(f"cocotb found {sorted(found)} cases but {cases} reported; see {log}")
    for line in re.findall(r"^.*test_ctrl\.\S+ (?:passed|failed).*$", text, re.M):
        print(line.strip(), file=sys.stderr)
    return cases, failures


def run_reset_test(folder):
    import checks

    image = folder / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(CASES / "reset_tb.sv")],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{build.stdout}")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    (folder / "reset.log").write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"the reset test exited with {result.returncode}")
    try:
        return checks.unknown_bits(result.stdout)
    except ValueError as error:
        raise BenchError(str(error)) from None


def main():
    try:
        where = spice.corner()
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"{tool} is not installed", file=sys.stderr)
            return 1

    folder = where["dir"] / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    before = child_cpu()
    try:
        cases, failures = run_cases(folder)
        unknowns = run_reset_test(folder)
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {child_cpu() - before:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
