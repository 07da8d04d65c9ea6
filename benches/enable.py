#!/usr/bin/env python3
"""Ring enable bench: frequency drift from 20 ns to 1 us after the ring is enabled on a settled bias."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import loopruns, measure, spice  # noqa: E402

TARGET = 4e9
TREF = 4e-9
REF_DELAY = 1e-9
BIAS_SETTLE = 1e-6
VINT_WINDOW = (0.2, 0.45)

# The ring is enabled just after a REF fall, and every frequency window starts on a REF
# fall and spans two REF periods, so the 250 MHz bias ripple reads the same in each.
T_FALL = REF_DELAY + TREF / 2
T_ENABLE = T_FALL + 20e-12
WINDOW = 2 * TREF
TIMES = (4e-9, 20e-9, 48e-9, 100e-9, 200e-9, 500e-9, 1000e-9)
SEARCH_TIME = 4e-9
SEARCH_TOLERANCE = 0.01

# 4 ps rather than the loop bench's 2 ps. On a deck drifting by 0.06% in 16 ns at tt the
# two steps gave the same drift within 0.001%, while the frequency itself read 0.14% low
# at 4 ps. At 5 ps a REF edge ends the run with "Timestep too small".
STEP = 4e-12


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def ref_source(vdd):
    """REFIN from a pulse source with 20 ps edges through 200 ohm, first rise at REF_DELAY."""
    return [
        f"vrefin refsrc 0 pulse(0 {vdd:g} {REF_DELAY:g} 20p 20p {TREF / 2 - 20e-12:.6g} {TREF:g})",
        "rrefin refsrc refin 200",
        "cw_refin refin 0 {0.15f*wire_scale}",
        "cpad_refin refin 0 5f",
    ]


def bias_deck(where, output):
    lines = [f"* bias settling ahead of the ring enable, {where['name']}", spice.preamble(where)]
    lines += [
        "vdd vdd 0 {vdd}",
        *ref_source(where["vdd"]),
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


def enable_deck(where, title, band, vint, t_stop, ics, saves, output):
    vdd = where["vdd"]
    lines = [f"* {title}", spice.preamble(where)]
    lines += [
        "vdd vdd 0 {vdd}",
        *ref_source(vdd),
        "",
        "* reference and bias",
        "xrefbuf refin ref refb vdd 0 refbuf",
        "xbias ref refb vdd vbn vbp vdd 0 bias",
        "* the pumps' devices on VBN, 4 fins in the CP and 36 in the THCP",
        "nload_p vbnload vbnload vdd vdd pmos_lvt l=40n nfin=20",
        "nload_n vbnload vbn 0 0 nmos_lvt l=40n nfin=40",
        "",
        "* oscillator",
        "xv2i vint iprop iramp vbn en vcp vcn vdd 0 v2i",
        "xring vcp vcn b3 b2 b1 b0 en p0 p1 p2 p3 n0 n1 n2 n3 vdd 0 ring",
        "cprop iprop 0 {2f*cap_scale}",
        "* div2 and outbuf as their input inverters, which keeps 1 us of ring affordable",
        "nck_p ck p3 vdd vdd pmos_lvt l=20n nfin=2",
        "nck_n ck p3 0 0 nmos_lvt l=20n nfin=2",
        "nout_p out n3 vdd vdd pmos_lvt l=20n nfin=2",
        "nout_n out n3 0 0 nmos_lvt l=20n nfin=2",
        "cck ck 0 {1f*wire_scale}",
        "cout out 0 {1f*wire_scale}",
        f"vramp iramp_s 0 {vdd / 2:g}",
        "rramp iramp_s iramp 1k",
        "",
        "* VINT held on CINT by the preset source",
        f"vvint vint_s 0 {vint:.6f}",
        "rvint vint_s vint {300*res_scale}",
        "cint vint 0 {10p*cap_scale}",
        "",
        "* wire loads",
        *(f"cw_{node} {node} 0 {{0.15f*wire_scale}}" for node in ("vbnload", "en", "vint", "iprop", "iramp")),
    ]

    initial = {"vdd": vdd, "vint": vint, "vint_s": vint}
    for name, bit in zip(["b3", "b2", "b1", "b0"], bits(band, 4)):
        lines.append(f"v{name} {name}_s 0 {vdd * bit:g}")
        lines.append(f"r{name} {name}_s {name} 1k")
        initial[name] = initial[f"{name}_s"] = vdd * bit
    lines.append(f"ven en_s 0 pwl(0 0 {T_ENABLE:.9g} 0 {T_ENABLE + 20e-12:.9g} {vdd:g})")
    lines.append("ren en_s en 1k")
    initial |= ics

    # No uic. The kit's devices have internal drain nodes that take no .ic, so with uic they
    # start at 0 V and their gate-drain charge kicks VBN by about 0.2 mV on the first step,
    # which then takes hundreds of ns to decay. The operating point with the .ic nodes held
    # starts every node where the bias run left it.
    lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in initial.items()))
    lines.append(".options method=trap")
    lines.append(f".tran 0.5p {t_stop:.9g} 0 {STEP:g}")
    lines.append(".control")
    lines.append("run")
    lines.append(f"wrdata {output} {' '.join(saves)}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def window_frequency(edges, start, width):
    """Mean frequency of the edges inside [start, start + width), from the first to the last."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise measure.MeasureError("edges must be a 1-D array of finite times")
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("edges are not strictly increasing")
    inside = edges[(edges >= start) & (edges < start + width)]
    if inside.size < 3:
        raise measure.MeasureError(f"only {inside.size} edges in the window at {start * 1e9:.3f} ns")
    if inside[-1] < start + width - 2 * (inside[-1] - inside[0]) / (inside.size - 1):
        raise measure.MeasureError(f"the edges stop inside the window at {start * 1e9:.3f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def drift_pct(first, last):
    """Signed change from first to last, in percent of first."""
    if not (np.isfinite(first) and np.isfinite(last)) or first <= 0:
        raise measure.MeasureError(f"frequencies {first!r} and {last!r} give no drift")
    return 100 * (last / first - 1)


def main():
    where = spice.corner()
    folder = where["dir"]
    vdd = where["vdd"]
    cpu = spice.CpuLog()

    # settled bias nodes
    _, seconds = spice.run(bias_deck(where, "bias.raw"), "bias", folder, outputs=["bias.raw"])
    cpu.add(seconds)
    ics = loopruns.settled_nodes(folder / "bias.raw", prefix="")

    measured = {}

    def frequency(band, vint):
        if (band, vint) not in measured:
            t_stop = T_FALL + SEARCH_TIME + TREF
            deck = enable_deck(where, f"enable search, band {band}, vint {vint:.4f}", band, vint, t_stop, ics,
                               ["v(p0)"], "search.txt")
            _, seconds = spice.run(deck, "search", folder, outputs=["search.txt"], tstop=t_stop)
            cpu.add(seconds)
            t, p0 = spice.read_wrdata(folder / "search.txt")
            edges = measure.crossings(t, p0, vdd / 2)
            measured[band, vint] = window_frequency(edges, T_FALL + SEARCH_TIME, TREF)
        return measured[band, vint]

    # band and VINT near 4 GHz, chosen as the loop bench does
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
    points = [(middle, frequency(band, middle)), (VINT_WINDOW[1], frequency(band, VINT_WINDOW[1]))]
    for _ in range(4):
        (v0, f0), (v1, f1) = points[-2:]
        if abs(f1 / TARGET - 1) < SEARCH_TOLERANCE:
            break
        vint = v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0)
        if not VINT_WINDOW[0] - 0.05 < vint < VINT_WINDOW[1] + 0.05:
            raise spice.SimulationError(f"band {band}: 4 GHz needs VINT = {vint:.3f} V, outside the window")
        points.append((vint, frequency(band, vint)))
    vint, f_search = points[-1]
    if abs(f_search / TARGET - 1) >= SEARCH_TOLERANCE:
        raise spice.SimulationError(f"band {band}: no VINT within 1% of 4 GHz")

    # one microsecond after the enable
    t_stop = T_FALL + TIMES[-1] + WINDOW
    deck = enable_deck(where, f"ring enable, band {band}, vint {vint:.4f}", band, vint, t_stop, ics,
                       ["v(p0)", "v(vbn)"], "enable.txt")
    _, seconds = spice.run(deck, "enable", folder, outputs=["enable.txt"], tstop=t_stop)
    cpu.add(seconds)
    t, p0, vbn = spice.read_wrdata(folder / "enable.txt")
    edges = measure.crossings(t, p0, vdd / 2)
    frequencies = {after: window_frequency(edges, T_FALL + after, WINDOW) for after in TIMES}
    vbn_means = {}
    for after in (TIMES[1], TIMES[-1]):
        inside = (t >= T_FALL + after) & (t < T_FALL + after + WINDOW)
        vbn_means[after] = np.trapezoid(vbn[inside], t[inside]) / (t[inside][-1] - t[inside][0])

    print(f"band = {band}")
    print(f"vint_v = {vint:.4f}")
    for after, value in frequencies.items():
        print(f"f_{after * 1e9:.0f}ns_ghz = {value / 1e9:.6f}")
    print(f"drift_20ns_1us_pct = {drift_pct(frequencies[TIMES[1]], frequencies[TIMES[-1]]):.4f}")
    print(f"drift_4ns_20ns_pct = {drift_pct(frequencies[TIMES[0]], frequencies[TIMES[1]]):.4f}")
    print(f"vbn_change_uv = {(vbn_means[TIMES[-1]] - vbn_means[TIMES[1]]) * 1e6:.2f}")
    print(cpu.line())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"enable bench failed: {error}", file=sys.stderr)
        sys.exit(1)
