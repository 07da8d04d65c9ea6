#!/usr/bin/env python3
"""Preset DAC bench: transfer curve over every code, VINT settling on CINT through the preset switch,
the leak on CINT with the preset off, idle and in lock, and the VINT step as the preset lets go."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import blocks, measure, spice  # noqa: E402
from tileclk.dac import CODES, T_PRE, code_sources, fixture, read_rows, settle_deck, static_deck  # noqa: E402

VINT_WINDOW = (0.2, 0.45)
PRESET_TIME = 32e-9
# PRE falls this long after the settling reading, and VINT is read again this long after
# the fall, which leaves the switch's opening and the DAC's late release behind it
RELEASE_AFTER = 0.5e-9
RELEASE_READ = 1.5e-9
RELEASE_BEFORE = 50e-12
RUN_AFTER = 2.5e-9
START_TOLERANCE = 1e-3
LEAK_POINTS = 11

# The points' ICP codes come from the model bench, so the leak in lock is read at both ends of
# the code range, which bracket them, and at both ends of the leak span.
LOCKED_CODES = (1, 15)
LOCKED_BIAS = [
    "ibn vdd vbn_diode 10u",
    "nbn vbn_diode vbn_diode 0 0 nmos_lvt l=40n nfin=4",
    "rbn vbn_diode vbn 1k",
    "cbn vbn 0 1p",
    "ibp vbp_diode 0 10u",
    "nbp vbp_diode vbp_diode vdd vdd pmos_lvt l=40n nfin=4",
    "rbp vbp_diode vbp 1k",
    "cbp vbp 0 1p",
]
WORKERS = 2

# (start, code): the far end of the window to the other end's code, and to the middle codes
STEPS = [("high", 0), ("low", CODES - 1), ("high", CODES // 2 - 1), ("low", CODES // 2)]






def transfer_figures(volts):
    """LSB, end points, DNL and smallest step of a DAC curve given in code order.

    The LSB is the end-point slope. DNL is the largest distance of a step from one LSB,
    and the smallest step is negative where the curve is not monotonic.
    """
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or len(volts) != CODES:
        raise measure.MeasureError(f"transfer curve of {volts.size} points, {CODES} expected")
    if not np.all(np.isfinite(volts)):
        raise measure.MeasureError("transfer curve holds NaN or Inf")
    lsb = (volts[-1] - volts[0]) / (CODES - 1)
    if lsb <= 0:
        raise measure.MeasureError(f"end points do not rise ({volts[0]:.4g} V to {volts[-1]:.4g} V)")
    steps = np.diff(volts) / lsb
    return {
        "lsb": lsb,
        "low": volts[0],
        "high": volts[-1],
        "dnl": float(np.max(np.abs(steps - 1))),
        "step_min": float(np.min(steps)),
    }


def settle_error_lsb(t, vint, t_start, final, lsb, delay=PRESET_TIME):
    """Distance of VINT from its final value, delay after t_start, in LSB."""
    t = np.asarray(t, dtype=float)
    vint = np.asarray(vint, dtype=float)
    if len(t) < 2 or len(t) != len(vint):
        raise measure.MeasureError("settling wave is empty or its columns differ in length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vint))):
        raise measure.MeasureError("settling wave holds NaN or Inf")
    if lsb <= 0:
        raise measure.MeasureError(f"LSB of {lsb:.4g} V")
    when = t_start + delay
    if not t[0] <= when <= t[-1]:
        raise measure.MeasureError(f"settling wave spans {t[0]:.4g} to {t[-1]:.4g} s, not {when:.4g} s")
    return abs(np.interp(when, t, vint) - final) / lsb








def release_step(t, pre, vint, level, read=RELEASE_READ, before=RELEASE_BEFORE):
    """VINT read after PRE's one falling crossing of level, less VINT just before it."""
    t = np.asarray(t, dtype=float)
    vint = np.asarray(vint, dtype=float)
    if len(t) < 2 or len(t) != len(vint) or len(t) != len(pre):
        raise measure.MeasureError("release wave is empty or its columns differ in length")
    if not np.all(np.isfinite(vint)):
        raise measure.MeasureError("release wave holds NaN or Inf")
    falls = measure.crossings(t, pre, level, rising=False)
    if len(falls) != 1:
        raise measure.MeasureError(f"PRE fell through {level:.3g} V {len(falls)} times, once expected")
    start, end = falls[0] - before, falls[0] + read
    if start < t[0] or end > t[-1]:
        raise measure.MeasureError(f"release wave spans {t[0]:.4g} to {t[-1]:.4g} s, not {start:.4g} to {end:.4g} s")
    return float(np.interp(end, t, vint) - np.interp(start, t, vint))


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite values to pick the largest from")
    return float(values[np.argmax(np.abs(values))])


def leak_window(low, high):
    """VINT span of the leak sweep: the window, widened to the DAC's own ends at the corner."""
    return min(VINT_WINDOW[0], low), max(VINT_WINDOW[1], high)


def leak_levels(span):
    return np.linspace(span[0], span[1], LEAK_POINTS)


def leak_deck(where, levels, output):
    """VINT held by a source at each level in turn with PRE low and the DAC resting at 0 V.

    Returns the deck and the end of every hold.
    """
    vdd = where["vdd"]
    steps, ends = blocks.staircase(list(levels), blocks.LEAK_HOLD)
    lines = [f"* VINT leakage with the preset off, {where['name']}", spice.preamble(where)]
    lines += fixture(where)
    lines += code_sources(vdd, 0)
    lines += [
        "vpre_in pre_s 0 0",
        "rpre pre_s pre 1k",
        f"vforce vint 0 {blocks.staircase_pwl(steps)}",
        "* trap rings in CINT's current after every ramp, gear does not",
        ".options method=gear",
        f".tran 1n {ends[-1]:.9g} 0 {blocks.LEAK_MAX_STEP:g}",
        ".control",
        "run",
        f"wrdata {output} v(vint) i(vforce)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ends


def worst_leak(vint, current, span):
    """Largest leak current over the sweep, in magnitude; the sweep must cover span."""
    vint = np.asarray(vint, dtype=float)
    current = np.asarray(current, dtype=float)
    if vint.ndim != 1 or vint.shape != current.shape or vint.size < 2:
        raise measure.MeasureError(f"leak sweep of {vint.size} points against {current.size} currents")
    if not (np.all(np.isfinite(vint)) and np.all(np.isfinite(current))):
        raise measure.MeasureError("leak sweep holds NaN or Inf")
    if vint.min() > span[0] + 1e-6 or vint.max() < span[1] - 1e-6:
        raise measure.MeasureError(f"leak sweep spans {vint.min():.4f} to {vint.max():.4f} V, "
                                   f"not {span[0]:.4f} to {span[1]:.4f} V")
    return float(np.max(np.abs(current)))






def main():
    where = spice.corner()
    folder = where["dir"]
    vdd = where["vdd"]
    cpu = spice.CpuLog()

    # Transfer curve and supply at every code, on the DAC alone. With the pump on its
    # output every operating point falls back to source stepping at ff, which costs a
    # minute, and the pump's leakage moves VINT by microvolts only.
    outputs = ["curve.txt", "off.txt"]
    _, seconds = spice.run(static_deck(where, range(CODES), False, *outputs), "curve", folder, outputs=outputs)
    cpu.add(seconds)
    volts, supply = read_rows(folder / "curve.txt", CODES)
    supply = -supply
    _, off_supply = read_rows(folder / "off.txt", 1)
    curve = transfer_figures(volts)

    # final VINT of the step codes through the preset switch
    step_codes = [code for _, code in STEPS]
    _, seconds = spice.run(static_deck(where, step_codes, True, "final.txt"), "final", folder, outputs=["final.txt"])
    cpu.add(seconds)
    finals = dict(zip(step_codes, read_rows(folder / "final.txt", len(step_codes))[0]))
    for code, final in finals.items():
        if abs(final - volts[code]) > 0.1 * curve["lsb"]:
            raise spice.SimulationError(f"code {code}: VINT settles at {final:.5f} V, the DAC alone at {volts[code]:.5f} V")

    # VINT leakage with the preset off, over the window and the DAC's span at this corner
    span = leak_window(curve["low"], curve["high"])
    levels = leak_levels(span)
    deck, ends = leak_deck(where, levels, "leak.txt")
    _, seconds = spice.run(deck, "leak", folder, outputs=["leak.txt"], tstop=ends[-1])
    cpu.add(seconds)
    t, leak_vint, leak = spice.read_wrdata(folder / "leak.txt")
    held = blocks.held_currents(t, leak_vint, leak, levels, ends, blocks.LEAK_HOLD)
    idle_leak = worst_leak(levels, held, span)

    # leak in lock at the ends of the code range and of the span
    runs = {(code, end): vint for code in LOCKED_CODES for end, vint in zip(("low", "high"), span)}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {key: pool.submit(blocks.locked_leak, where, folder, cpu, LOCKED_BIAS, key[0], 0, vint,
                                 f"locked_{key[0]}_{key[1]}") for key, vint in runs.items()}
        locked = {key: job.result() for key, job in jobs.items()}

    # worst-case steps from the far ends of the window
    starts = {"high": max(VINT_WINDOW[1], curve["high"]), "low": min(VINT_WINDOW[0], curve["low"])}
    t_release = T_PRE + PRESET_TIME + RELEASE_AFTER
    t_stop = T_PRE + PRESET_TIME + RUN_AFTER
    errors = []
    releases = []
    for end, code in STEPS:
        output = f"settle_{code}.txt"
        deck = settle_deck(where, code, starts[end], t_stop, output, t_release=t_release)
        _, seconds = spice.run(deck, f"settle_{code}", folder, outputs=[output], tstop=t_stop)
        cpu.add(seconds)
        t, pre, vint = spice.read_wrdata(folder / output)
        if abs(vint[0] - starts[end]) > START_TOLERANCE:
            raise spice.SimulationError(f"code {code}: VINT starts at {vint[0]:.4f} V, not {starts[end]:.4f} V")
        rises = measure.crossings(t, pre, vdd / 2)
        if len(rises) != 1:
            raise spice.SimulationError(f"code {code}: PRE crossed mid-supply {len(rises)} times, once expected")
        error = settle_error_lsb(t, vint, rises[0], finals[code], curve["lsb"])
        print(f"settle_code{code}_lsb = {error:.4f}")
        errors.append(error)
        release = release_step(t, pre, vint, vdd / 2)
        print(f"release_code{code}_mv = {release * 1e3:.4f}")
        releases.append(release)

    print(f"vpre_lsb_mv = {curve['lsb'] * 1e3:.4f}")
    print(f"vpre_low_v = {curve['low']:.5f}")
    print(f"vpre_high_v = {curve['high']:.5f}")
    print(f"vpre_dnl_lsb = {curve['dnl']:.4f}")
    print(f"vpre_step_min_lsb = {curve['step_min']:.4f}")
    print(f"vpre_settle_lsb = {max(errors):.4f}")
    print(f"vpre_power_uw = {np.max(supply) * vdd * 1e6:.2f}")
    print(f"vpre_off_na = {-off_supply[0] * 1e9:.3f}")
    for (code, end), value in locked.items():
        print(f"leak_code{code}_{end}_na = {value * 1e9:.3f}")
    print(f"vint_leak_na = {abs(largest(list(locked.values()))) * 1e9:.3f}")
    print(f"vint_leak_idle_na = {idle_leak * 1e9:.3f}")
    print(f"release_step_mv = {largest(releases) * 1e3:.4f}")
    print(cpu.line())


if __name__ == "__main__":
    main()
