#!/usr/bin/env python3
"""Hop bench: the whole tile on transistors through the logic's hops and the closing, every CLK period read."""

import csv
import pickle
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import blocks, measure, model, spice  # noqa: E402
from tileclk import hopruns as hops  # noqa: E402
from tileclk import loopruns as runs  # noqa: E402

TREF = model.TREF


def codes(bench, pool):
    """The points' settings with their ICP codes, and the blocks measured at the corner.

    The DAC runs go beside the bias run, the band and VPRE codes come from ring runs, and the
    ICP codes from the logic's rule on the pump measured at the corner.
    """
    tally = runs.Tally(bench, "codes")
    dac = pool.submit(blocks.dac, bench.where, bench.folder / "codes", tally)
    bench.settle_bias()
    dac = dac.result()
    points = sorted({n for hop in hops.HOPS.values() for n in hop}, reverse=True)
    settings, figures = hops.point_codes(bench.where, bench.folder / "codes", tally, bench.levels["vbn"], points, dac)
    figures = hops.closing_blocks(bench.where, bench.folder / "blocks", runs.Tally(bench, "blocks"), bench.levels,
                                  figures, settings, pool)
    return hops.icp_codes(figures, settings), figures


def run_hop(bench, name, settings, figures):
    n_old, n_new = hops.HOPS[name]
    text, times, t_stop = hops.hop_deck(bench.where, bench.ics, figures.dac, settings[n_old], settings[n_new],
                                        n_old, n_new, f"hop_{name}.txt")
    return bench.run(text, f"hop_{name}", f"hop_{name}.txt", t_stop), times


def figures_of(bench, name, waves, settings, figures):
    """The hop's figures as lines, and its shortest period and latest restart."""
    (t, clk, vint, div, ref, rst, ck), times = waves
    n_old, n_new = hops.HOPS[name]
    old, new = settings[n_old], settings[n_new]
    edges = bench.edges(t, clk)
    shortest, at = hops.shortest_period(edges, times, TREF / max(n_old, n_new))
    against_new, at_new = hops.shortest_period(edges, times, TREF / n_new, after=times["band"])
    closing, at_closing = hops.shortest_period(edges, times, TREF / n_new, after=times["release"])
    mixed = model.mixed_change(old.band, new.band)
    lines = [f"hop_{name}_band_mixed = {int(mixed)}",
             f"hop_{name}_icp = {new.icp}",
             f"hop_{name}_min_period_pct = {shortest:.3f}",
             f"hop_{name}_min_period_at_ns = {(at - times['begin']) * 1e9:.3f}",
             f"hop_{name}_min_period_new_pct = {against_new:.3f}",
             f"hop_{name}_min_period_new_at_ns = {(at_new - times['begin']) * 1e9:.3f}",
             f"hop_{name}_min_period_closing_pct = {closing:.3f}",
             f"hop_{name}_min_period_closing_at_ns = {(at_closing - times['begin']) * 1e9:.3f}"]

    # VINT when the band changes, against the new code's DAC voltage
    step = model.code_step(figures, new.vpre)
    offset = np.interp(times["band"], t, vint) - figures.dac[new.vpre]
    lines.append(f"hop_{name}_vint_at_band_codes = {offset / step:.3f}")

    # the ring at the new point just before the release
    last = edges[(edges > times["release"] - 1e-9) & (edges <= times["release"])]
    if last.size >= 3:
        lines.append(f"hop_{name}_new_point_pct = {measure.frequency(last) * TREF / n_new * 100:.3f}")
    lines.append(f"hop_{name}_periods = {int(np.sum(edges[1:] > times['begin']))}")

    # the divider's first DIV edge after its release
    falls = measure.crossings(t, rst, bench.vdd / 2, rising=False)
    falls = falls[falls > times["release"] - TREF / 4]
    if falls.size < 1:
        raise measure.MeasureError("no DIV_RST fall at the release")
    div_edges, ref_edges = bench.edges(t, div), bench.edges(t, ref)
    error, wait, period, latest = hops.restart(div_edges, ref_edges, bench.edges(t, ck), falls[0],
                                               times["first_ref"], n_new // 2)
    lines += [f"hop_{name}_restart_error_ps = {error * 1e12:.1f}",
              f"hop_{name}_restart_wait_ps = {wait * 1e12:.1f}",
              f"hop_{name}_restart_latest_div2 = {latest / period:.3f}"]
    return (shortest, latest / period), lines, hops.closing_errors(div_edges, ref_edges, times["first_ref"],
                                                                   hops.CLOSING)


def against_model(bench, name, measured, settings, figures):
    """e[k] of the run beside the model's at the run's restart, as lines and a table in the run folder."""
    modelled, restart = hops.model_errors(figures, settings, name, measured)
    share = model.agreement(modelled, measured, measured[0])

    # the whole closing at that restart, which goes on well past the end of the deck
    n_old, n_new = hops.HOPS[name]
    points = [settings.get(n) for n in model.POINTS]
    settle, shortest, _ = model.hop(figures, points, model.POINTS.index(n_old), model.POINTS.index(n_new),
                                    restart=restart)
    with open(bench.folder / f"hop_{name}_errors.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["cycle", "run_ps", "model_ps"])
        for k, (run, fit) in enumerate(zip(measured, modelled)):
            writer.writerow([k, f"{run * 1e12:.2f}", f"{fit * 1e12:.2f}"])
    lines = []
    for k, (run, fit) in enumerate(zip(measured, modelled)):
        lines += [f"hop_{name}_e{k}_ps = {run * 1e12:.2f}", f"hop_{name}_model_e{k}_ps = {fit * 1e12:.2f}"]
    return lines + [f"hop_{name}_model_restart_div2 = {restart:.3f}",
                    f"hop_{name}_model_error_pct = {share:.1f}",
                    f"hop_{name}_model_min_period_pct = {shortest:.3f}",
                    f"hop_{name}_model_settle_us = {settle * 1e6:.3f}"]


def main():
    bench = runs.Bench(spice.corner())
    failed = False
    results = {}
    # two ngspice at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        settings, figures = codes(bench, pool)
        # the measured blocks and codes stay in the run folder, so the model can be run on them again
        with open(bench.folder / "hop_blocks.pickle", "wb") as kept:
            pickle.dump((settings, figures), kept)
        for n, setting in sorted(settings.items()):
            print(f"n{n}_band = {setting.band}")
            print(f"n{n}_vpre = {setting.vpre}")
            print(f"n{n}_icp = {setting.icp}")
            print(f"n{n}_vint_v = {figures.dac[setting.vpre]:.5f}")

        # the new band at the old preset, on the ring tables, for the upward hop
        n_old, n_new = hops.HOPS["up"]
        early = model.ring_frequency(figures, settings[n_new].band, figures.dac[settings[n_old].vpre])
        print(f"hop_up_new_band_at_old_preset_pct = {early * TREF / n_new * 100:.3f}")

        runs_by_name = {name: pool.submit(run_hop, bench, name, settings, figures) for name in hops.HOPS}
        for name, future in runs_by_name.items():
            try:
                results[name], lines, measured = figures_of(bench, name, future.result(), settings, figures)
            except spice.SimulationError as error:
                print(f"hop {name} failed: {error}", file=sys.stderr)
                failed = True
                continue
            except measure.MeasureError as error:
                print(f"hop {name}: {error}", file=sys.stderr)
                continue
            print("\n".join(lines))
            try:
                print("\n".join(against_model(bench, name, measured, settings, figures)))
            except (measure.MeasureError, model.ModelError) as error:
                print(f"hop {name} against the model: {error}", file=sys.stderr)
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
