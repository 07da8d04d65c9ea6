#!/usr/bin/env python3
"""Divider chain (div2 then divm) at N = 8, 12 and 16, a code change, and a CK sweep of divm."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import measure, spice  # noqa: E402

T_RAMP = 100e-12
T_REF = 4e-9
LOAD = "5f"
SWEEP_GHZ = [4, 8, 12, 16, 20, 24, 28, 32]


def code_of(n):
    return n // 2 - 4


def code_lines(vdd, schedule):
    """M2..M0 sources; schedule is a list of (time, code) with the first at time 0."""
    lines = []
    for bit in range(3):
        name = f"m{bit}"
        level = lambda code: f"{vdd * ((code >> bit) & 1):g}"
        points = [f"0 {level(schedule[0][1])}"]
        for (t_change, code), (_, before) in zip(schedule[1:], schedule[:-1]):
            points.append(f"{t_change:.6g} {level(before)} {t_change + 20e-12:.6g} {level(code)}")
        lines.append(f"v{name} {name}_s 0 pwl({' '.join(points)})")
        lines.append(f"r{name} {name}_s {name} 1k")
    return lines


def release_time(t_edge, t_ck):
    """RST fall after four CK periods, half an input clock period clear of its edges."""
    return (np.ceil((T_RAMP + 4 * t_ck) / t_edge) + 0.5) * t_edge


def deck(where, title, f_clock, schedule, t_rst, t_stop, with_div2):
    """One transient: a bench clock through two kit inverters into div2 (or straight into divm)."""
    vdd = where["vdd"]
    period = 1 / f_clock
    edge = min(20e-12, period / 8)
    lines = [f"* {title}", spice.preamble(where)]
    lines += [
        ".subckt bench_inv a y vdd",
        "nn y a 0 0 nmos_lvt l=20n nfin=2",
        "np y a vdd vdd pmos_lvt l=20n nfin=2",
        ".ends",
        # The TSPC nodes rest on leakage alone with the clock still, and ngspice finds no
        # operating point for them, so the run starts from zero with the supply ramping up.
        f"vdd vdd 0 pwl(0 0 {T_RAMP:g} {vdd:g})",
        f"vclk src 0 pulse(0 {vdd:g} 0 {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} {period:.6g})",
        "rclk src g1 200",
        "xg1 g1 g2 vdd bench_inv",
        "xg2 g2 clk vdd bench_inv",
    ]
    if with_div2:
        lines.append("xdiv2 clk ck ckb vdd 0 div2")
    else:
        lines.append("vck_short clk ck 0")
    lines.append("xdivm ck m2 m1 m0 rst div dive vdd 0 divm")
    lines += code_lines(vdd, schedule)
    lines += [
        f"vrst rst_s 0 pwl(0 {vdd:g} {t_rst - 10e-12:.6g} {vdd:g} {t_rst + 10e-12:.6g} 0)",
        "rrst rst_s rst 1k",
        "* PFD and THCP inputs with wire",
        f"cdiv div 0 {LOAD}",
        f"cdive dive 0 {LOAD}",
        ".options method=trap",
        f".tran 1p {t_stop * 1e12:.0f}p 0 1p uic",
        ".control",
        "run",
        "wrdata wave.txt v(clk) v(ck) v(div) v(dive)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(where, cpu, name, title, f_clock, schedule, t_rst, t_stop, with_div2):
    folder = where["dir"] / name
    t_stop = np.ceil(t_stop * 1e12) * 1e-12
    text = deck(where, title, f_clock, schedule, t_rst, t_stop, with_div2)
    _, seconds = spice.run(text, name, folder, outputs=["wave.txt"], tstop=t_stop)
    cpu.add(seconds)
    t, wave = measure.read_wave(folder / "wave.txt", ["clk", "ck", "div", "dive"])
    half = where["vdd"] / 2
    return {
        "ck": measure.crossings(t, wave["ck"], half),
        "div": measure.crossings(t, wave["div"], half),
        "div_fall": measure.crossings(t, wave["div"], half, rising=False),
        "dive": measure.crossings(t, wave["dive"], half),
        "dive_fall": measure.crossings(t, wave["dive"], half, rising=False),
    }


class CountError(ValueError):
    pass


def timing(edges, t_rst, t_ck, count):
    """Edge figures of the first count DIV rises after reset."""
    if np.any((edges["div"] > t_rst - t_ck) & (edges["div"] < t_rst)):
        raise CountError("DIV rose while RST was held")
    div = edges["div"][edges["div"] > t_rst]
    if div.size < count:
        raise CountError(f"{div.size} DIV rises after reset, expected {count}")
    div = div[:count]
    leads, skews, widths = [], [], []
    for t_div in div:
        dive = edges["dive"][edges["dive"] < t_div]
        dive_fall = edges["dive_fall"][edges["dive_fall"] > t_div - t_ck / 2]
        div_fall = edges["div_fall"][edges["div_fall"] > t_div]
        if not (dive.size and dive_fall.size and div_fall.size):
            raise CountError(f"DIVE or DIV edges missing around {t_div:.4g} s")
        leads.append(t_div - dive[-1])
        skews.append(dive_fall[0] - t_div)
        widths.append(div_fall[0] - t_div)
    return {
        "div": div,
        "periods": np.diff(div),
        "lead": np.array(leads),
        "skew": np.array(skews),
        "width": np.array(widths),
        "first_ck": int(np.count_nonzero((edges["ck"] > t_rst) & (edges["ck"] < div[0]))),
    }


def main():
    where = spice.corner()
    cpu = spice.CpuLog()
    worst = {"period": 0.0, "lead": 0.0, "skew": 0.0, "width": 0.0}
    first = {}

    # chain at three moduli
    # At N = 16 the code goes to 8 halfway between the second and third DIV rise, so the
    # third period must still be 16 ring periods and the ones after it 8.
    for n in (8, 12, 16):
        t_ring = T_REF / n
        t_ck = 2 * t_ring
        m = code_of(n) + 4
        t_rst = release_time(t_ring, t_ck)
        t_second = t_rst + m * t_ck + T_REF
        schedule = [(0.0, code_of(n))]
        t_stop = t_second + 2 * t_ck
        if n == 16:
            t_switch = t_second + T_REF / 2
            schedule.append((t_switch, code_of(8)))
            t_stop = t_second + 2 * T_REF + 2 * t_ck
        edges = simulate(where, cpu, f"n{n}", f"divider chain at N = {n}", 1 / t_ring, schedule, t_rst,
                         t_stop, True)

        found = timing(edges, t_rst, t_ck, 4 if n == 16 else 2)
        worst["period"] = max(worst["period"], abs(found["periods"][0] - n * t_ring))
        worst["lead"] = max(worst["lead"], np.max(np.abs(found["lead"] - t_ck)))
        worst["skew"] = max(worst["skew"], np.max(np.abs(found["skew"])))
        worst["width"] = max(worst["width"], np.max(np.abs(found["width"] - t_ck)))
        first[n] = found["first_ck"]
        if n == 16:
            lead = float(np.mean(found["lead"]))
            after = found["periods"][1:]
            switch_ok = int(np.min(after) > 8 * t_ring - t_ring / 2)
            print(f"switch_min_period_ps = {np.min(after) * 1e12:.1f}")

    # divm alone at rising CK frequency, up to the first wrong count
    m = 8
    fmax = 0.0
    for ghz in SWEEP_GHZ:
        t_ck = 1e-9 / ghz
        t_rst = release_time(t_ck, t_ck)
        t_stop = t_rst + (2 * m + 2) * t_ck
        edges = simulate(where, cpu, f"ck{ghz:g}", f"divm alone at CK = {ghz:g} GHz", 1 / t_ck,
                         [(0.0, code_of(2 * m))], t_rst, t_stop, False)
        try:
            found = timing(edges, t_rst, t_ck, 2)
        except CountError:
            break
        tolerance = t_ck / 4
        right = (abs(found["periods"][0] - m * t_ck) < tolerance
                 and np.all(np.abs(found["lead"] - t_ck) < tolerance)
                 and np.all(np.abs(found["width"] - t_ck) < tolerance)
                 and found["first_ck"] == m)
        if not right:
            break
        fmax = ghz

    print(f"div_period_err_ps = {worst['period'] * 1e12:.2f}")
    print(f"dive_lead_ps = {lead * 1e12:.1f}")
    print(f"dive_lead_err_ps = {worst['lead'] * 1e12:.2f}")
    print(f"dive_fall_skew_ps = {worst['skew'] * 1e12:.2f}")
    print(f"div_width_err_ps = {worst['width'] * 1e12:.2f}")
    print(f"first_div_ck = {first[16]}")
    for n in (8, 12):
        print(f"first_div_ck_n{n} = {first[n]}")
    print(f"switch_ok = {switch_ok}")
    print(f"fmax_ck_ghz = {fmax:g}")
    print(cpu.line())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, CountError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
