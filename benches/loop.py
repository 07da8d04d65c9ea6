#!/usr/bin/env python3
"""Closed transistor loop at 4 GHz: presets from the corner's own characterisation, then 350 ns from a 100 ps phase error."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import measure, spice  # noqa: E402

TARGET = 4e9
TREF = 4e-9
N = 16
M_CODE = N // 2 - 4
PHASE_STEP = 100e-12
RUN = 350e-9
KI_TARGET = 0.006
CINT = 10e-12
IUNIT_CP = 2e-6
VINT_WINDOW = (0.2, 0.45)
BIAS_SETTLE = 1e-6

# Timeline of the start, seconds. The TSPC dividers have no DC operating point, so every
# tile deck starts with uic from .ic on VINT and the bias nodes. VDD needs its own .ic too,
# or every capacitor to VDD starts with the wrong charge.
T_ENABLE = 0.3e-9
T_COUNT = 4e-9

# Every deck runs REF with its first rise at 1 ns, as the bias settling run does at the end of
# its last period, so the switched-capacitor bias starts exactly where that run left it. A REF
# held low for longer at time zero upsets the bias for hundreds of ns. The phase step is set by
# delaying the ring start and the counter release instead.
REF_DELAY = 1e-9
STEP = 2e-12


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def ref_source(vdd):
    """REFIN from a pulse source with 20 ps edges through 200 ohm, first rise at REF_DELAY."""
    return [
        f"vrefin refsrc 0 pulse(0 {vdd:g} {REF_DELAY:g} 20p 20p {TREF / 2 - 20e-12:.6g} {TREF:g})",
        "rrefin refsrc refin 200",
    ]


def tile_deck(where, title, band, vpre, icp, shift, t_loop, t_stop, ics, saves, output):
    vdd = where["vdd"]
    level = lambda bit: f"{vdd * bit:g}"
    lines = [f"* {title}", spice.preamble(where, top=True)]
    lines += [
        "vdd vdd 0 {vdd}",
        *ref_source(vdd),
        "cpad_refin refin 0 5f",
        "xtile refin clk b3 b2 b1 b0 m2 m1 m0 icp3 icp2 icp1 icp0 vpre5 vpre4 vpre3 vpre2 vpre1 vpre0 pre en_bias"
        " en_ring en_loop pfd_clr div_rst"
        " vint ref div vdd 0 tileclk",
        "* clock tree load",
        "cload clk 0 30f",
    ]

    # static codes from the control logic
    codes = dict(zip(["b3", "b2", "b1", "b0"], bits(band, 4)))
    codes |= dict(zip(["m2", "m1", "m0"], bits(M_CODE, 3)))
    codes |= dict(zip(["icp3", "icp2", "icp1", "icp0"], bits(icp, 4)))
    codes |= dict(zip(["vpre5", "vpre4", "vpre3", "vpre2", "vpre1", "vpre0"], bits(vpre, 6)))
    codes["en_bias"] = 1
    starts = {}
    for name, bit in codes.items():
        lines.append(f"v{name} {name}_s 0 {level(bit)}")
        lines.append(f"r{name} {name}_s {name} 1k")
        starts[name] = vdd * bit

    # start sequence: ring enable, counter release, loop close with preset release
    def step(name, start, t_edge):
        end = start ^ 1
        lines.append(f"v{name} {name}_s 0 pwl(0 {level(start)} {t_edge:.6g} {level(start)} "
                     f"{t_edge + 20e-12:.6g} {level(end)})")
        lines.append(f"r{name} {name}_s {name} 1k")
        starts[name] = vdd * start

    step("en_ring", 0, T_ENABLE + shift)
    step("div_rst", 1, T_COUNT + shift)
    step("pre", 1, t_loop)
    step("pfd_clr", 1, t_loop)
    step("en_loop", 0, t_loop)

    # With uic every node without an .ic starts at 0 V, so the control inputs start at their
    # sources' values. An EN_BIAS at 0 V for the first picoseconds knocks the bias off for
    # hundreds of ns. VINT must start at the DAC's own value for the code, from ics, because
    # the DAC takes about 20 ns to pull it there.
    if "vint" not in ics:
        raise ValueError("tile_deck needs the VINT start value in ics")
    initial = {"vdd": vdd, "xtile.vpre": ics["vint"]}
    for name, value in starts.items():
        initial[name] = initial[f"{name}_s"] = value
    initial |= ics
    lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in initial.items()))
    lines.append(".options method=trap")
    lines.append(f".tran 0.5p {t_stop:.9g} 0 {STEP:g} uic")
    lines.append(".control")
    lines.append("run")
    lines.append(f"wrdata {output} {' '.join(saves)}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def bias_deck(where, output):
    """refbuf and bias alone, long enough to settle, so the loop can start from settled bias nodes."""
    lines = [f"* bias settling for the loop presets, {where['name']}", spice.preamble(where)]
    lines += [
        "vdd vdd 0 {vdd}",
        *ref_source(where["vdd"]),
        "cw_refin refin 0 {0.15f*wire_scale}",
        "cpad_refin refin 0 5f",
        "xrefbuf refin ref refb vdd 0 refbuf",
        "xbias ref refb vdd vbn vbp vdd 0 bias",
        ".options method=trap",
        f".tran 10p {BIAS_SETTLE:g} {BIAS_SETTLE - 2e-9:g} 5p",
        ".control",
        "run",
        "set filetype=ascii",
        f"write {output}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settled_nodes(raw_path):
    """Final values of the reference buffer and bias nodes, from an ASCII raw file.

    The bias run ends a whole number of REF periods after its start, so its last point
    has the REF phase of time zero in the tile decks, and the clock phases of the
    switched-capacitor resistor are set from it too.
    """
    text = Path(raw_path).read_text().splitlines()
    count = int(next(line.split(":")[1] for line in text if line.startswith("No. Variables")))
    start = text.index("Variables:") + 1
    names = [line.split()[1] for line in text[start:start + count]]
    numbers = np.array(" ".join(text[text.index("Values:") + 1:]).split(), dtype=float)
    points = len(numbers) // (count + 1)
    if points < 2:
        raise spice.SimulationError(f"{raw_path}: no points")
    last = numbers[(points - 1) * (count + 1):points * (count + 1)]
    nodes = {}
    for name, value in zip(names, last[1:]):
        node = name[2:-1] if name.startswith("v(") else name
        if "#" in node or "(" in node:
            continue
        if node.startswith(("xbias.", "xrefbuf.")) or node in ("vbn", "vbp", "refb"):
            nodes["xtile." + node] = value
        elif node == "ref":
            nodes["ref"] = value
    return nodes


def main():
    where = spice.corner()
    folder = where["dir"]
    cpu = spice.CpuLog()

    # settled bias nodes
    _, seconds = spice.run(bias_deck(where, "bias.raw"), "bias", folder, outputs=["bias.raw"])
    cpu.add(seconds)
    ics = settled_nodes(folder / "bias.raw")
    if not ics:
        raise spice.SimulationError("the bias run gave no bias nodes")

    measured = {}

    def frequency(band, vint, icp=8):
        if (band, vint) in measured:
            return measured[band, vint]
        deck = tile_deck(where, f"ring characterisation band {band} vint {vint:.4f}", band, vint, icp, shift=0,
                         t_loop=1e-6, t_stop=4e-9, ics=ics, saves=["v(xtile.p0)"], output="char.txt")
        _, seconds = spice.run(deck, "char", folder, outputs=["char.txt"], tstop=4e-9)
        cpu.add(seconds)
        t, p0 = spice.read_wrdata(folder / "char.txt")
        edges = measure.crossings(t, p0, where["vdd"] / 2)
        edges = edges[edges > 1.5e-9]
        if len(edges) < 4:
            raise spice.SimulationError(f"band {band}, vint {vint}: the ring did not run ({len(edges)} edges)")
        measured[band, vint] = (len(edges) - 1) / (edges[-1] - edges[0])
        return measured[band, vint]

    # The V2I gain falls towards the bottom of the window, so take the band just slower than
    # the slowest one that reaches the target at the window centre, which puts VINT in the
    # upper half, unless that band cannot reach the target with 1% to spare.
    middle = sum(VINT_WINDOW) / 2
    low, high = 0, 15
    while low < high:
        band = (low + high + 1) // 2
        if frequency(band, middle) >= TARGET:
            low = band
        else:
            high = band - 1
    band = low
    if low < 15 and frequency(low + 1, VINT_WINDOW[1]) >= 1.01 * TARGET:
        band = low + 1

    # VINT for the target by secant steps
    points = [(middle, frequency(band, middle)), (middle + 0.03, frequency(band, middle + 0.03))]
    for _ in range(8):
        (v0, f0), (v1, f1) = points[-2:]
        if abs(f1 / TARGET - 1) < 1e-3:
            break
        if f1 == f0:
            raise spice.SimulationError("flat tuning curve in the secant search")
        vint = v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0)
        if not VINT_WINDOW[0] - 0.05 < vint < VINT_WINDOW[1] + 0.05:
            raise spice.SimulationError(f"band {band}: 4 GHz needs VINT = {vint:.3f} V, outside the window")
        points.append((vint, frequency(band, vint)))
    vint, f_preset = points[-1]
    if abs(f_preset / TARGET - 1) >= 1e-3:
        raise spice.SimulationError(f"no VINT within 0.1% of 4 GHz in band {band} after {len(points)} runs")
    (v0, f0), (v1, f1) = points[-2:]
    kvco = (f1 - f0) / (v1 - v0)

    # integral pump code for the target Ki
    cint = CINT * float(os.environ.get("SIGNOFF_CAP_SCALE", "1"))
    icp = int(np.clip(round(KI_TARGET * cint * TARGET / (TREF * kvco * IUNIT_CP)), 1, 15))
    ki = TREF * icp * IUNIT_CP * kvco / (cint * TARGET)

    # first DIV edges with the loop open, to place the phase step
    t_pre = T_COUNT + 2.25 * TREF
    deck = tile_deck(where, "divider timing with the loop open", band, vint, icp, shift=0, t_loop=1e-6,
                     t_stop=t_pre, ics=ics, saves=["v(ref)", "v(div)"], output="pre.txt")
    _, seconds = spice.run(deck, "pre", folder, outputs=["pre.txt"], tstop=t_pre)
    cpu.add(seconds)
    t, ref, div = spice.read_wrdata(folder / "pre.txt")
    div_edges = measure.crossings(t, div, where["vdd"] / 2)
    div_edges = div_edges[div_edges > T_COUNT]
    ref_edges = measure.crossings(t, ref, where["vdd"] / 2)
    if len(div_edges) < 2 or len(ref_edges) < 1:
        raise spice.SimulationError("the divider gave no second DIV edge after release")

    # the ring start moves by shift, so the second DIV edge lands PHASE_STEP after a REF edge
    t_div = div_edges[1]
    shift = (ref_edges[0] + PHASE_STEP - t_div) % TREF
    t_ref = t_div + shift - PHASE_STEP
    t_loop = t_ref - TREF / 4
    t_stop = t_loop + RUN

    # closed loop
    saves = ["v(clk)", "v(ref)", "v(div)", "v(vint)", "i(vdd)"]
    deck = tile_deck(where, f"closed loop at 4 GHz, band {band}, icp {icp}", band, vint, icp, shift=shift,
                     t_loop=t_loop, t_stop=t_stop, ics=ics, saves=saves, output="loop.txt")
    _, seconds = spice.run(deck, "loop", folder, outputs=["loop.txt"], tstop=t_stop)
    cpu.add(seconds)
    t, clk, ref, div, vint_wave, supply = spice.read_wrdata(folder / "loop.txt")

    tail = (t_stop - 100e-9, t_stop)
    clk_edges = measure.crossings(t, clk, where["vdd"] / 2)
    clk_edges = clk_edges[(clk_edges >= tail[0]) & (clk_edges <= tail[1])]
    keep = t >= tail[0]
    power = -np.trapezoid(supply[keep], t[keep]) / (t[keep][-1] - t[keep][0]) * where["vdd"]

    print(f"band = {band}")
    print(f"vint_preset_v = {vint:.4f}")
    print(f"f_preset_ghz = {f_preset / 1e9:.5f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"icp_code = {icp}")
    print(f"ki_estimate = {ki:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"spur_dbc = {measure.spur_dbc(t, clk, TARGET, 1 / TREF, window=tail):.2f}")
    print(f"dj_pp_ps = {measure.dj_pp(clk_edges) * 1e12:.3f}")
    print(cpu.line())

    # A loop that slips or never locks prints no lock_ns, so the row reads unmeasured, not met.
    ref_edges = measure.crossings(t, ref, where["vdd"] / 2)
    div_edges = measure.crossings(t, div, where["vdd"] / 2)
    ref_edges = ref_edges[ref_edges > t_loop]
    div_edges = div_edges[div_edges > t_loop - TREF / 2]
    try:
        t_ref_edges, errors = measure.phase_errors(ref_edges, div_edges)
        np.savetxt(folder / "loop_errors.csv", np.column_stack([(t_ref_edges - t_loop) * 1e9, errors * 1e12]),
                   delimiter=",", header="t_ns,error_ps", comments="", fmt="%.6g")
        print(f"e0_ps = {errors[0] * 1e12:.2f}")
        lock = measure.lock_time(t_ref_edges, errors, t_stop)
    except measure.MeasureError as error:
        print(f"no lock: {error}")
        return
    print(f"lock_ns = {(lock - t_loop) * 1e9:.2f}")


if __name__ == "__main__":
    main()
