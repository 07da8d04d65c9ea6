#!/usr/bin/env python3
"""Hop bench: the open-loop tile on transistors through the logic's hops, every CLK period read."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import blocks, measure, model, spice  # noqa: E402
from tileclk import hopruns as hops  # noqa: E402
from tileclk import loopruns as runs  # noqa: E402

TREF = model.TREF


def codes(bench):
    """The points' settings and ring tables, with the DAC runs beside the bias run."""
    tally = runs.Tally(bench, "codes")
    with ThreadPoolExecutor(max_workers=1) as pool:
        dac = pool.submit(blocks.dac, bench.where, bench.folder / "codes", tally)
        bench.settle_bias()
        dac = dac.result()
    points = sorted({n for hop in hops.HOPS.values() for n in hop}, reverse=True)
    return hops.point_codes(bench.where, bench.folder / "codes", tally, bench.levels["vbn"], points, dac)


def run_hop(bench, name, settings, figures):
    n_old, n_new = hops.HOPS[name]
    text, times, t_stop = hops.hop_deck(bench.where, bench.ics, figures.dac, settings[n_old], settings[n_new],
                                        n_old, n_new, f"hop_{name}.txt")
    return bench.run(text, f"hop_{name}", f"hop_{name}.txt", t_stop), times


def figures_of(bench, name, waves, settings, figures):
    """The hop's figures as lines, the shortest period first."""
    (t, clk, vint, div, ref, rst, ck), times = waves
    n_old, n_new = hops.HOPS[name]
    old, new = settings[n_old], settings[n_new]
    edges = bench.edges(t, clk)
    shortest, at = hops.shortest_period(edges, times, TREF / max(n_old, n_new))
    against_new, at_new = hops.shortest_period(edges, times, TREF / n_new, after=times["band"])
    mixed = model.mixed_change(old.band, new.band)
    lines = [f"hop_{name}_band_mixed = {int(mixed)}",
             f"hop_{name}_min_period_pct = {shortest:.3f}",
             f"hop_{name}_min_period_at_ns = {(at - times['begin']) * 1e9:.3f}",
             f"hop_{name}_min_period_new_pct = {against_new:.3f}",
             f"hop_{name}_min_period_new_at_ns = {(at_new - times['begin']) * 1e9:.3f}"]

    # VINT when the band changes, against the new code's DAC voltage
    step = model.code_step(figures, new.vpre)
    offset = np.interp(times["band"], t, vint) - figures.dac[new.vpre]
    lines.append(f"hop_{name}_vint_at_band_codes = {offset / step:.3f}")

    # the ring at the new point just before the release
    last = edges[(edges > times["release"] - 1e-9) & (edges <= times["release"])]
    if last.size >= 3:
        lines.append(f"hop_{name}_new_point_pct = {measure.frequency(last) * TREF / n_new * 100:.3f}")
    lines.append(f"hop_{name}_periods = {int(np.sum((edges[1:] > times['begin']) & (edges[1:] <= times['release'])))}")

    # the divider's first DIV edge after its release
    falls = measure.crossings(t, rst, bench.vdd / 2, rising=False)
    falls = falls[falls > times["release"] - TREF / 4]
    if falls.size < 1:
        raise measure.MeasureError("no DIV_RST fall at the release")
    error, wait, period, latest = hops.restart(bench.edges(t, div), bench.edges(t, ref), bench.edges(t, ck), falls[0],
                                               times["first_ref"], n_new // 2)
    lines += [f"hop_{name}_restart_error_ps = {error * 1e12:.1f}",
              f"hop_{name}_restart_wait_ps = {wait * 1e12:.1f}",
              f"hop_{name}_restart_latest_div2 = {latest / period:.3f}"]
    return (shortest, latest / period), lines


def main():
    bench = runs.Bench(spice.corner())
    settings, figures = codes(bench)
    for n, setting in sorted(settings.items()):
        print(f"n{n}_band = {setting.band}")
        print(f"n{n}_vpre = {setting.vpre}")
        print(f"n{n}_vint_v = {figures.dac[setting.vpre]:.5f}")

    # the new band at the old preset, on the ring tables, for the upward hop
    n_old, n_new = hops.HOPS["up"]
    early = model.ring_frequency(figures, settings[n_new].band, figures.dac[settings[n_old].vpre])
    print(f"hop_up_new_band_at_old_preset_pct = {early * TREF / n_new * 100:.3f}")

    failed = False
    results = {}
    # two ngspice at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs_by_name = {name: pool.submit(run_hop, bench, name, settings, figures) for name in hops.HOPS}
        for name, future in runs_by_name.items():
            try:
                results[name], lines = figures_of(bench, name, future.result(), settings, figures)
            except spice.SimulationError as error:
                print(f"hop {name} failed: {error}", file=sys.stderr)
                failed = True
                continue
            except measure.MeasureError as error:
                print(f"hop {name}: {error}", file=sys.stderr)
                continue
            print("\n".join(lines))
    if len(results) == len(hops.HOPS):
        shortest, latest = hops.worst(results)
        print(f"hop_min_period_pct = {shortest:.3f}")
        print(f"hop_restart_latest_div2 = {latest:.3f}")
    for name, seconds in bench.times.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(bench.cpu.line())
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, model.ModelError) as error:
        print(f"hop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
