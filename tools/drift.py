#!/usr/bin/env python3
"""Drift of every locked point between 0 and 100 C, on transistors at one process corner (outside CI).

Run through signoff so the corner's header and netlist are given, for example
`signoff sim signoff/tileclk.toml drift --corner ss`. The temperature of the header is replaced
by each end in turn. At each end the logic's search is run on the model over band tables
measured at the inner preset codes, and the band and code it picks are then run on transistors,
VINT from the preset DAC in the deck, at both ends.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import osc  # noqa: E402
from tileclk import blocks as characterise  # noqa: E402
from tileclk import model  # noqa: E402
from tileclk.spice import CpuLog, SimulationError, corner  # noqa: E402

TEMPERATURES = (0.0, 100.0)
LOW_CODE = model.INNER_MARGIN
HIGH_CODE = model.DAC_CODES - 1 - model.INNER_MARGIN


def at_temperature(where, temp):
    """The corner moved to temp, with its own header and run folder."""
    folder = Path(where["dir"]) / f"t{temp:g}"
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(where["header"]).read_text()
    moved, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M)
    if count != 1:
        raise SimulationError(f"the header holds {count} .temp lines, one expected")
    header = folder / "header.spice"
    header.write_text(moved)
    return dict(where, header=str(header), dir=folder, temp=temp)


def ring_at(where, cpu, band, code, period):
    point = osc.measure_point(where, where["dir"], band, None, period, period / 1.2, code=code)
    cpu.add(point["cpu"])
    return point


def locked_points(where, cpu):
    """Band and code of every point as the logic finds them at this temperature."""
    unit, seconds = osc.bias_unit(where, where["dir"], conducting=True)
    cpu.add(seconds)
    where = dict(where, iunit=unit)
    volts, tau = characterise.dac(where, where["dir"], cpu)
    table = {}

    def measure_band(band):
        guess = 1 / 5e9 * (1 + 0.2 * band)
        upper = ring_at(where, cpu, band, HIGH_CODE, guess)
        lower = ring_at(where, cpu, band, LOW_CODE, 1.6 / upper["f_ring"])
        table[band] = [(lower["vint"], lower["iring"], lower["f_ring"]), (upper["vint"], upper["iring"], upper["f_ring"])]

    def blocks():
        bands = tuple(model.Band(*(np.array(column) for column in zip(*table[band]))) if band in table else None
                      for band in range(model.BANDS))
        nominal = model.Blocks.nominal()
        return model.Blocks(bands=bands, k_prop=4.0, thcp_gain=nominal.thcp_gain, thcp_limit=nominal.thcp_limit,
                            thcp_offset=0.0, t_reset=nominal.t_reset, ref_high=nominal.ref_high,
                            pump_up=nominal.pump_up, pump_dn=nominal.pump_dn, cint=nominal.cint, dac=volts,
                            dac_tau=tau, corner=where["name"])

    found = {}
    measure_band(0)
    for n in model.POINTS:
        setting = characterise.calibrated(blocks, measure_band, n)
        found[n] = None if setting is None else (setting.band, setting.vpre)
    return where, found


def main():
    where = corner()
    cpu = CpuLog()
    ends = [at_temperature(where, temp) for temp in TEMPERATURES]

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda end: locked_points(end, cpu), ends))
    runs = {end["temp"]: end for end, _ in results}
    settings = {end["temp"]: found for end, found in results}

    # every setting on transistors at both ends
    jobs = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for temp, found in settings.items():
            for n, setting in found.items():
                if setting is None:
                    print(f"N {n}: no band reaches the target at {temp:g} C")
                    continue
                for other in TEMPERATURES:
                    jobs[temp, n, other] = pool.submit(ring_at, runs[other], cpu, *setting, model.TREF / n)
        frequencies = {key: job.result()["f_ring"] for key, job in jobs.items()}

    worst = {}
    for temp, found in settings.items():
        other = [t for t in TEMPERATURES if t != temp][0]
        for n, setting in found.items():
            if setting is None:
                continue
            here, there = frequencies[temp, n, temp], frequencies[temp, n, other]
            drift = 100 * (there / here - 1)
            print(f"N {n:2d}, found at {temp:3g} C: band {setting[0]:2d} code {setting[1]:2d}, "
                  f"{here / 1e9:.4f} GHz there, {there / 1e9:.4f} GHz at {other:g} C, {drift:+.2f}%")
            key = "cooled" if other < temp else "warmed"
            worst[key] = drift if key not in worst else (min if key == "cooled" else max)(worst[key], drift)
    for key, value in worst.items():
        print(f"drift_{key}_pct = {value:.3f}")
    print(cpu.line())


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
