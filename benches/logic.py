#!/usr/bin/env python3
"""Logic bench: blocks measured at the corner, the cocotb cases around the loop model on them,
then the Icarus reset test."""

import pickle
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "tileclk_ctrl.sv"
MISSES = CASES / "misses.txt"
GROUPS = 2
sys.path[:0] = [str(ROOT), str(CASES)]

from tileclk import blocks, model, spice  # noqa: E402


class BenchError(RuntimeError):
    pass


def measured_blocks(where, folder):
    """Block figures at the corner, with a ring table for every band.

    The cases search from other starting bands and on shifted rings, so every band is
    measured, not only those that the model's own search probes.
    """
    cpu = spice.CpuLog()
    figures, _ = blocks.characterise(where, folder, cpu, all_bands=True)
    model.check(figures)
    return figures


def case_groups(count=GROUPS):
    """The cocotb tests of the case module, dealt into count groups in their order."""
    names = re.findall(r"^@cocotb\.test\(\)\n(?:@.*\n)*async def (\w+)", (CASES / "test_ctrl.py").read_text(), re.M)
    if len(names) < count:
        raise BenchError(f"the case module holds {len(names)} tests")
    return [names[part::count] for part in range(count)]


def group_filter(tests):
    """cocotb's filter for the named tests, each with all of its parameter cases."""
    return rf"\.({'|'.join(re.escape(test) for test in tests)})(/.*)?$"


def run_group(folder, build, plant, part, tests):
    """One group of cases in its own simulator; returns its outcomes and its log text."""
    from cocotb_tools.runner import get_runner
    import checks

    results = folder / f"results_{part}.xml"
    log = folder / f"cases_{part}.log"
    results.unlink(missing_ok=True)
    try:
        get_runner("icarus").test(test_module="test_ctrl", hdl_toplevel="tileclk_ctrl", hdl_toplevel_lang="verilog",
                                  build_dir=build, test_dir=CASES, test_filter=group_filter(tests),
                                  results_xml=results, seed=1, log_file=log, extra_env={"LOGIC_BLOCKS": str(plant)})
    except (RuntimeError, SystemExit, subprocess.CalledProcessError) as error:
        raise BenchError(f"the cocotb run stopped: {error}; see {log}") from None
    if not results.is_file():
        raise BenchError(f"the cocotb run wrote no results; see {log}")

    # every case that cocotb found must have reported
    text = log.read_text(errors="replace") if log.is_file() else ""
    found = {int(total) for total in re.findall(r"running \S+ \(\d+/(\d+)\)", text)}
    try:
        outcomes = checks.junit_outcomes(results.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(str(error)) from None
    if found != {len(outcomes)}:
        raise BenchError(f"cocotb found {sorted(found)} cases but {len(outcomes)} reported; see {log}")
    return outcomes, text


def run_cases(folder, figures):
    """Run every cocotb case on the given block figures; returns (cases, failures, listed misses that failed).

    The cases share nothing, so they run in two simulators side by side.
    """
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise BenchError("cocotb is not installed") from None
    import checks

    build = folder / "cases"
    plant = folder / "blocks.pickle"
    plant.write_bytes(pickle.dumps(figures))
    try:
        get_runner("icarus").build(sources=[RTL], hdl_toplevel="tileclk_ctrl", build_dir=build,
                                   timescale=("1ps", "1ps"), build_args=["-g2012"], always=True,
                                   log_file=folder / "build.log")
    except (RuntimeError, SystemExit, subprocess.CalledProcessError) as error:
        raise BenchError(f"the cocotb build stopped: {error}; see {folder / 'build.log'}") from None
    with ThreadPoolExecutor(max_workers=GROUPS) as pool:
        runs = [pool.submit(run_group, folder, build, plant, part, tests)
                for part, tests in enumerate(case_groups())]
        groups = [run.result() for run in runs]
    outcomes, text = {}, ""
    for group, log in groups:
        if set(group) & set(outcomes):
            raise BenchError(f"cases reported by two groups: {sorted(set(group) & set(outcomes))}")
        outcomes.update(group)
        text += log
    try:
        misses = checks.read_misses(MISSES.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(str(error)) from None
    for line in re.findall(r"^.*test_ctrl\.\S+ (?:passed|failed).*$", text, re.M):
        print(line.strip(), file=sys.stderr)

    # A listed miss still runs and is printed, and a listed case that passes counts as a failure.
    failed, stale = checks.failures_beyond(outcomes, misses)
    for name in failed:
        print(f"failed: {name}", file=sys.stderr)
    for name in stale:
        print(f"listed as a miss but not failing: {name}", file=sys.stderr)
    listed = sorted(set(misses) - set(stale))
    for name in listed:
        print(f"listed miss, failed: {name}: {misses[name]}", file=sys.stderr)
    return len(outcomes), len(failed) + len(stale), len(listed)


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
    before = spice.child_cpu()
    try:
        figures = measured_blocks(where, folder / "blocks")
        cases, failures, listed = run_cases(folder, figures)
        unknowns = run_reset_test(folder)
    except (BenchError, spice.SimulationError, model.ModelError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"listed_misses = {listed}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {spice.child_cpu() - before:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
