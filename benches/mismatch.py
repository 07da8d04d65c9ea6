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
from dataclasses import replace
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


def seeded_zeros(where, cpu, extra, vbn, vbp):
    """Pump and THCP zero offsets (s) of every seed, two decks a seed, all side by side."""
    band, vint, _ = extra["operating"][N]
    zero = extra["pump_zeros"][N]
    folder = where["dir"] / "seeds"
    lead = blocks.THCP_LEADS[N]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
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


def main():
    where = corner()
    cpu = CpuLog()
    parts = {}
    levels = blocks.bias(where, where["dir"] / "blocks", cpu)
    parts["bias"] = cpu.seconds
    figures, extra = blocks.characterise(where, where["dir"] / "blocks", cpu, points=(N,), levels=levels)
    parts["blocks"] = cpu.seconds - parts["bias"]
    nominal_pump = extra["pump_zeros"][N]["offset"]
    print(f"# mismatch: delvtrand on every transistor of cp, pfd and thcp, normal with sigma {SIGMA * 1e3:g} mV, "
          f"seeds {SEEDS[0]} to {SEEDS[-1]} (pfd plus {PFD_SEED}, thcp plus {THCP_SEED})")
    print(f"icp_code = {extra['pump_zeros'][N]['icp']}")
    print(f"vint_lock_v = {extra['pump_zeros'][N]['vint']:.4f}")
    settled, spur, dj = ripple(figures, nominal_pump, figures.thcp_offset)
    print(f"nominal_pump_offset_ps = {nominal_pump * 1e12:.2f}")
    print(f"nominal_thcp_offset_ps = {figures.thcp_offset * 1e12:.2f}")
    print(f"nominal_spur_dbc = {spur:.2f}")
    print(f"nominal_dj_ps = {dj * 1e12:.3f}")

    zeros = seeded_zeros(where, cpu, extra, levels["vbn"], levels["vbp"])
    parts["seeds"] = cpu.seconds - parts["bias"] - parts["blocks"]
    spurs, djs = {}, {}
    for seed in SEEDS:
        pump, thcp = zeros[seed]
        settled, spurs[seed], djs[seed] = ripple(figures, pump, thcp)
        print(f"seed{seed}_pump_offset_ps = {pump * 1e12:.2f}")
        print(f"seed{seed}_thcp_offset_ps = {thcp * 1e12:.2f}")
        print(f"seed{seed}_between_ps = {(settled - thcp) * 1e12:.2f}")
        print(f"seed{seed}_spur_dbc = {spurs[seed]:.2f}")
        print(f"seed{seed}_dj_ps = {djs[seed] * 1e12:.3f}")
    spur_seed, worst_spur = mismatch.worst(spurs)
    dj_seed, worst_dj = mismatch.worst(djs)
    print(f"spur_seed = {spur_seed}")
    print(f"spur_dbc = {worst_spur:.2f}")
    print(f"dj_seed = {dj_seed}")
    print(f"dj_pp_ps = {worst_dj * 1e12:.3f}")
    for name, seconds in parts.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(cpu.line())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, model.ModelError, ValueError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
