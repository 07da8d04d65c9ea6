#!/usr/bin/env python3
"""Mismatch: zero offsets of the PFD with pump and of the THCP over ten seeds, and the spur and DJ at 4 GHz.

The blocks are measured at the corner for the 4 GHz point alone. Each seed draws delvtrand for
every transistor of the PFD, the pump and the THCP, and its two zeros are read on transistors
at the point's ICP code, lock VINT and DIV2 lead. The model, with those zeros in place of the
nominal ones, settles in lock and gives the spur and periodic jitter that its static offset
between the paths leaves.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import blocks, measure, mismatch, model  # noqa: E402
from tileclk.spice import CpuLog, SimulationError, corner  # noqa: E402

N = 16
SIGMA = 0.015
SEEDS = range(1, 11)

# Each cell draws from its own seed, so that no two cells take the same numbers. The pump and
# PFD draws are those of the pump bench.
PFD_SEED = 100
THCP_SEED = 200

# REF reaches both paths from refbuf and DIV from the one divider output, so the buffers and
# dividers move no zero between the paths; the V2I and ring set gains, not zeros.
VARIED = {"cp": 0, "pfd": PFD_SEED, "thcp": THCP_SEED}
WORKERS = 4


def varied(where, seed):
    """The corner with a netlist whose PFD, pump and THCP carry the seed's threshold offsets."""
    text = Path(where["netlist"]).read_text()
    for cell, offset in VARIED.items():
        text = mismatch.vary_cell(text, cell, seed + offset, SIGMA)
    path = where["dir"] / f"cells_seed{seed}.spice"
    path.write_text(text)
    return dict(where, netlist=str(path))


def seeded_zeros(where, cpu, extra, vbn, vbp, workers=WORKERS):
    """Pump and THCP zero offsets (s) of every seed, two decks a seed, all side by side."""
    band, vint, _ = extra["operating"][N]
    zero = extra["pump_zeros"][N]
    folder = where["dir"] / "seeds"
    lead = blocks.THCP_LEADS[N]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {}
        for seed in SEEDS:
            corner_seed = varied(where, seed)
            jobs[seed] = (pool.submit(blocks.pump_zero, corner_seed, folder, cpu, f"pump_zero_seed{seed}",
                                      zero["icp"], zero["vint"], vbn, vbp),
                          pool.submit(blocks.thcp_zero, corner_seed, folder, cpu, lead, band, vint, vbn,
                                      f"seed{seed}"))
        return {seed: (pump.result()[0], thcp.result()) for seed, (pump, thcp) in jobs.items()}


def ripple(figures, pump_offset, thcp_offset):
    """Settled error, spur and DJ of the model with the given zeros, at its own calibrated codes."""
    varied_blocks = replace(figures, thcp_offset=thcp_offset, pump_offset={N: pump_offset})
    setting = model.calibrate(varied_blocks, N)
    if setting is None:
        raise model.ModelError("calibration fails at 4 GHz")
    settled = model.phase_step(varied_blocks, N, setting, 0.0, model.RIPPLE_CYCLES)[-1]
    spur, dj = model.locked_ripple(varied_blocks, N, setting)
    return settled, spur, dj


@dataclass
class Survey:
    """What the bench measures: the blocks, the nominal ripple and each seed's zeros and ripple."""

    figures: model.Blocks
    extra: dict
    levels: dict
    nominal: tuple
    zeros: dict = field(default_factory=dict)
    settled: dict = field(default_factory=dict)
    spurs: dict = field(default_factory=dict)
    djs: dict = field(default_factory=dict)
    parts: dict = field(default_factory=dict)


def survey(where, cpu, workers=WORKERS):
    """Blocks at the corner, then every seed's zeros and the model's settled error, spur and DJ with them."""
    parts = {}
    levels = blocks.bias(where, where["dir"] / "blocks", cpu)
    parts["bias"] = cpu.seconds
    figures, extra = blocks.characterise(where, where["dir"] / "blocks", cpu, points=(N,), levels=levels)
    parts["blocks"] = cpu.seconds - parts["bias"]
    nominal = ripple(figures, extra["pump_zeros"][N]["offset"], figures.thcp_offset)
    found = Survey(figures, extra, levels, nominal, parts=parts)

    found.zeros = seeded_zeros(where, cpu, extra, levels["vbn"], levels["vbp"], workers)
    parts["seeds"] = cpu.seconds - parts["bias"] - parts["blocks"]
    for seed in SEEDS:
        found.settled[seed], found.spurs[seed], found.djs[seed] = ripple(figures, *found.zeros[seed])
    return found


def main():
    where = corner()
    cpu = CpuLog()
    found = survey(where, cpu)
    zero = found.extra["pump_zeros"][N]
    print(f"# mismatch: delvtrand on every transistor of cp, pfd and thcp, normal with sigma {SIGMA * 1e3:g} mV, "
          f"seeds {SEEDS[0]} to {SEEDS[-1]} (pfd plus {PFD_SEED}, thcp plus {THCP_SEED})")
    print(f"icp_code = {zero['icp']}")
    print(f"vint_lock_v = {zero['vint']:.4f}")
    _, spur, dj = found.nominal
    print(f"nominal_pump_offset_ps = {zero['offset'] * 1e12:.2f}")
    print(f"nominal_thcp_offset_ps = {found.figures.thcp_offset * 1e12:.2f}")
    print(f"nominal_spur_dbc = {spur:.2f}")
    print(f"nominal_dj_ps = {dj * 1e12:.3f}")

    for seed in SEEDS:
        pump, thcp = found.zeros[seed]
        print(f"seed{seed}_pump_offset_ps = {pump * 1e12:.2f}")
        print(f"seed{seed}_thcp_offset_ps = {thcp * 1e12:.2f}")
        print(f"seed{seed}_between_ps = {(found.settled[seed] - thcp) * 1e12:.2f}")
        print(f"seed{seed}_spur_dbc = {found.spurs[seed]:.2f}")
        print(f"seed{seed}_dj_ps = {found.djs[seed] * 1e12:.3f}")
    spur_seed, worst_spur = mismatch.worst(found.spurs)
    dj_seed, worst_dj = mismatch.worst(found.djs)
    print(f"spur_seed = {spur_seed}")
    print(f"spur_dbc = {worst_spur:.2f}")
    print(f"dj_seed = {dj_seed}")
    print(f"dj_pp_ps = {worst_dj * 1e12:.3f}")
    for name, seconds in found.parts.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(cpu.line())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, model.ModelError, ValueError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
