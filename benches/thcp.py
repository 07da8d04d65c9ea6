"""Track-and-hold charge pump: held slope, charge gain, zero offset with and without mismatch, output limit."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from osc import bias_unit  # noqa: E402
from tileclk import mismatch  # noqa: E402
from tileclk.spice import CpuLog, SimulationError, corner, preamble, read_wrdata, run  # noqa: E402

PERIOD = 4e-9
START = 2e-9
EDGE = 20e-12
CYCLES_EACH = 2
RST_DELAY = 15e-12
RST_WIDTH = 25e-12
ERRORS_PS = [-600, -300, -100, 0, 100, 300, 600]
MISMATCH_ERRORS_PS = [-100, -30, 30, 100]
GAIN_SPAN_PS = 100
SLOPE_SPAN_PS = 300
LIMIT_FROM_PS = 300
POINTS = {16: 0.5e-9, 8: 1.0e-9}
SEEDS = (1, 2, 3, 4, 5)
SIGMA = 0.015
WORKERS = 3


def pwl(edges, vdd):
    """PWL text for a logic wave from (time, level) switching points, 20 ps edges."""
    points = [(0.0, 0.0)]
    for time, level in edges:
        points.append((time, points[-1][1]))
        points.append((time + EDGE, level * vdd))
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def schedule(half, sweep=ERRORS_PS):
    """Switching points of REF, DIVE, DIV and RST for every cycle, and the error of each cycle."""
    ref, dive, div, rst, errors = [], [], [], [], []
    for error_ps in sweep:
        for _ in range(CYCLES_EACH):
            k = len(errors)
            t_ref = START + k * PERIOD
            t_div = t_ref + error_ps * 1e-12
            ref += [(t_ref, 1), (t_ref + PERIOD / 2, 0)]
            dive += [(t_div - half, 1), (t_div, 0)]
            div += [(t_div, 1), (t_div + half, 0)]
            t_rst = max(t_ref, t_div) + RST_DELAY
            rst += [(t_rst, 1), (t_rst + RST_WIDTH, 0)]
            errors.append(error_ps)
    return ref, dive, div, rst, errors


def deck(where, half, sweep=ERRORS_PS):
    vdd = where["vdd"]
    ref, dive, div, rst, errors = schedule(half, sweep)
    tstop = START + len(errors) * PERIOD
    buffers = []
    for name in ("dive", "div", "rst"):
        buffers.append(f"nbuf_{name}_p1 {name}_b {name}_src VDD VDD pmos_lvt l=20n nfin=2\n"
                       f"nbuf_{name}_n1 {name}_b {name}_src 0 0 nmos_lvt l=20n nfin=2\n"
                       f"nbuf_{name}_p2 {name} {name}_b VDD VDD pmos_lvt l=20n nfin=4\n"
                       f"nbuf_{name}_n2 {name} {name}_b 0 0 nmos_lvt l=20n nfin=4\n"
                       f"cw_{name}_b {name}_b 0 {{0.15f*wire_scale}}\n"
                       f"cw_{name} {name} 0 {{0.15f*wire_scale}}")
    text = f"""* thcp bench, DIV2 period {half * 1e9:g} ns
{preamble(where)}
.options method=trap
vdd VDD 0 {vdd}
ven en 0 {vdd}
cw_en en 0 {{0.15f*wire_scale}}

* reference through refbuf from 200 ohm
vrefin refin_src 0 pwl({pwl(ref, vdd)})
rrefin refin_src refin 200
cw_refin refin 0 {{0.15f*wire_scale}}
xrefbuf refin ref refb VDD 0 refbuf

* divider edges and PFD reset through kit inverters
vdive dive_src 0 pwl({pwl(dive, vdd)})
vdiv div_src 0 pwl({pwl(div, vdd)})
vrst rst_src 0 pwl({pwl(rst, vdd)})
{chr(10).join(buffers)}

* VBN from the corner's bias cell current
ibn VDD vbn {where['iunit']:.6g}
nbn vbn vbn 0 0 nmos_lvt l=40n nfin=4
cw_vbn vbn 0 {{0.15f*wire_scale}}

* ramp current from a PMOS mirror, near the V2I's IRAMP at 4 GHz and tt
iramp_ref ramp_gate 0 24u
nramp_ref ramp_gate ramp_gate VDD VDD pmos_lvt l=40n nfin=8
nramp ramp_drain ramp_gate VDD VDD pmos_lvt l=40n nfin=8
vramp ramp_drain iramp 0
cw_ramp_gate ramp_gate 0 {{0.15f*wire_scale}}
cw_ramp_drain ramp_drain 0 {{0.15f*wire_scale}}
cw_iramp iramp 0 {{0.15f*wire_scale}}

* V2I master stand-in on IPROP
vprop iprop master 0
nmaster master master VDD VDD pmos_lvt l=40n nfin=139
imaster master 0 0.45m
cw_master master 0 {{0.15f*wire_scale}}

xthcp dive div ref rst en iramp vbn iprop VDD 0 thcp

.control
tran 1p {tstop:.5e} 0 1p
wrdata thcp.dat v(ref) v(div) i(vprop) v(xthcp.hm) v(xthcp.hr) v(xthcp.steer) v(iramp) i(vramp) v(xthcp.cmz) v(xthcp.azg) v(xthcp.mirror) v(xthcp.ota) v(iprop)
.endc
.end
"""
    return text, errors, tstop


def crossings(time, wave, level, rising=True):
    """Times where wave crosses level in one direction, linearly interpolated."""
    above = wave > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def at(time, wave, when):
    return float(np.interp(when, time, wave))


def cycles(path, errors, vdd):
    """Per measured cycle: error at the pins, charge out of IPROP, held difference, droop, pulse current,
    and the autozero's stored voltage, its drift while held, and the output levels."""
    (time, ref, div, current, main, replica, steer, ramp, ramp_current, zeroing, gate, mirror, output,
     iprop) = read_wrdata(path)
    ref_rise = crossings(time, ref, vdd / 2)
    ref_fall = crossings(time, ref, vdd / 2, rising=False)
    div_rise = crossings(time, div, vdd / 2)
    steer_rise = crossings(time, steer, vdd / 2)
    zero_end = crossings(time, zeroing, vdd / 2, rising=False)
    if len(ref_rise) != len(errors) or len(div_rise) != len(errors):
        raise SimulationError(f"{path}: {len(ref_rise)} REF and {len(div_rise)} DIV edges for {len(errors)} cycles")
    if len(steer_rise) != len(errors):
        raise SimulationError(f"{path}: the output gate opened {len(steer_rise)} times in {len(errors)} cycles")
    stored = gate - mirror

    rows = []
    for k in range(len(errors)):
        if k % CYCLES_EACH == 0:
            continue
        start = ref_rise[k] - PERIOD / 4
        window = (time >= start) & (time <= start + PERIOD)
        charge = -np.trapezoid(current[window], time[window])
        fall = ref_fall[ref_fall > ref_rise[k]][0]
        opened = steer_rise[k]
        difference = main - replica
        first = at(time, difference, opened + 50e-12)
        last = at(time, difference, fall - 10e-12)
        middle = (time > opened + 0.3 * (fall - opened)) & (time < fall - 0.3 * (fall - opened))
        rising = window & (time < ref_rise[k]) & (ramp > 0.05) & (ramp < 0.2)

        # autozero that ends at this cycle's first edge, and the stored voltage up to the pulse's end
        ended = zero_end[(zero_end > ref_rise[k] - PERIOD / 4) & (zero_end < ref_rise[k] + PERIOD / 4)]
        if len(ended) != 1:
            raise SimulationError(f"{path}: cycle {k} has {len(ended)} autozero ends near its REF edge")
        held_from, held_to = ended[0] + 30e-12, fall - 10e-12
        rows.append({
            "error_ps": (div_rise[k] - ref_rise[k]) * 1e12,
            "set_ps": errors[k],
            "charge_fc": charge * 1e15,
            "held_mv": first * 1e3,
            "droop_mv": (last - first) * 1e3,
            "pulse_ua": float(np.median(-current[middle])) * 1e6 if middle.any() else 0.0,
            "level_v": at(time, main, opened + 50e-12),
            "ramp_ua": float(np.median(ramp_current[rising])) * 1e6 if rising.any() else 0.0,
            "stored_mv": at(time, stored, held_from) * 1e3,
            "stored_drift_mv_per_ns": (at(time, stored, held_to) - at(time, stored, held_from)) * 1e3
            / ((held_to - held_from) * 1e9),
            "zero_level_v": at(time, output, ended[0] - 10e-12),
            "iprop_v": float(np.median(iprop[middle])) if middle.any() else 0.0,
        })
    return rows


def zero_offset(rows):
    """Error at which the charge is zero, from a line through the points within GAIN_SPAN_PS."""
    slope, intercept = fit(rows, "error_ps", "charge_fc", GAIN_SPAN_PS)
    if slope <= 0:
        raise SimulationError(f"charge gain of {slope:.3g} fC/ps is not positive")
    return -intercept / slope


def fit(rows, x, y, span):
    chosen = [r for r in rows if abs(r["set_ps"]) <= span]
    if len(chosen) < 3:
        raise SimulationError(f"only {len(chosen)} points within {span} ps")
    slope, intercept = np.polyfit([r[x] for r in chosen], [r[y] for r in chosen], 1)
    return slope, intercept


def simulate(where, n, half, sweep, name, netlist=None):
    """One THCP run at one DIV2 period; its measured cycles and CPU seconds."""
    if netlist is not None:
        where = dict(where, netlist=str(netlist))
    text, errors, tstop = deck(where, half, sweep)
    folder = where["dir"] / name
    try:
        _, seconds = run(text, f"thcp_{name}", folder, outputs=["thcp.dat"], tstop=tstop)
    except SimulationError as error:
        raise SimulationError(f"N={n}, {name}: {error}", error.cpu) from None
    return cycles(folder / "thcp.dat", errors, where["vdd"]), seconds


def varied_netlist(where, seed):
    """The corner's netlist with delvtrand on every transistor of the thcp cell."""
    text = Path(where["netlist"]).read_text()
    path = where["dir"] / f"cells_seed{seed}.spice"
    path.write_text(mismatch.vary_cell(text, "thcp", seed, SIGMA))
    return path


def main():
    where = corner()
    cpu = CpuLog()
    unit, seconds = bias_unit(where, where["dir"], conducting=True)
    cpu.add(seconds)
    where = dict(where, iunit=unit)

    # nominal sweeps and the seeded short sweeps, three ngspice runs at a time
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for n, half in POINTS.items():
            jobs[n, None] = pool.submit(simulate, where, n, half, ERRORS_PS, f"n{n}")
        for seed in SEEDS:
            netlist = varied_netlist(where, seed)
            for n, half in POINTS.items():
                jobs[n, seed] = pool.submit(simulate, where, n, half, MISMATCH_ERRORS_PS, f"n{n}_seed{seed}", netlist)
        results = {}
        failed = None
        for key, job in jobs.items():
            try:
                results[key], seconds = job.result()
                cpu.add(seconds)
            except SimulationError as error:
                cpu.add(error.cpu)
                failed = failed or error
    if failed:
        raise failed

    figures = {}
    limit = 0.0
    droop = 0.0
    drift = 0.0
    for n in POINTS:
        rows = results[n, None]
        for r in rows:
            print(f"# N={n} set {r['set_ps']:5d} ps  error {r['error_ps']:7.1f} ps  charge {r['charge_fc']:8.3f} fC  "
                  f"held {r['held_mv']:7.2f} mV  droop {r['droop_mv']:6.3f} mV  pulse {r['pulse_ua']:7.2f} uA  "
                  f"level {r['level_v']:.3f} V  stored {r['stored_mv']:7.2f} mV  "
                  f"drift {r['stored_drift_mv_per_ns']:7.4f} mV/ns  zeroed at {r['zero_level_v']:.4f} V  "
                  f"IPROP {r['iprop_v']:.4f} V")
        gain, _ = fit(rows, "error_ps", "charge_fc", GAIN_SPAN_PS)
        slope, _ = fit(rows, "error_ps", "held_mv", SLOPE_SPAN_PS)
        figures[f"slope_n{n}"] = -slope
        figures[f"gain_n{n}"] = gain
        figures[f"offset_n{n}"] = zero_offset(rows)
        ramp = [r["ramp_ua"] for r in rows if r["ramp_ua"] > 0]
        if len(ramp) < len(rows) // 2:
            raise SimulationError(f"N={n}: the ramp current was read in only {len(ramp)} of {len(rows)} cycles")
        figures[f"ramp_n{n}"] = float(np.median(ramp))
        limit = max([limit] + [abs(r["pulse_ua"]) for r in rows if abs(r["set_ps"]) >= LIMIT_FROM_PS])
        droop = max([droop] + [abs(r["droop_mv"]) for r in rows])
        # The stored voltage is read at zero error only, because a held difference moves the
        # mirror, and caz passes 98% of that to the load's gate.
        drift = max([drift] + [abs(r["stored_drift_mv_per_ns"]) for r in rows if r["set_ps"] == 0])

        # every seed, and the largest offset of them
        seeded = {seed: zero_offset(results[n, seed]) for seed in SEEDS}
        for seed in SEEDS:
            stored = np.mean([r["stored_mv"] for r in results[n, seed]])
            print(f"# N={n} seed {seed}: stored {stored:7.2f} mV")
        figures[f"seeded_n{n}"] = seeded
        figures[f"mismatch_n{n}"] = max(seeded.values(), key=abs)
    print(f"# mismatch: delvtrand on every transistor of thcp, normal with sigma {SIGMA * 1e3:g} mV, "
          f"seeds {', '.join(str(seed) for seed in SEEDS)}")

    print(f"bias_unit_ua = {unit * 1e6:.3f}")
    print(f"slope_v_per_ns = {figures['slope_n16']:.4f}")
    print(f"slope_n8_v_per_ns = {figures['slope_n8']:.4f}")
    print(f"gain_n16_fc_per_ps = {figures['gain_n16']:.4f}")
    print(f"gain_n8_fc_per_ps = {figures['gain_n8']:.4f}")
    print(f"ramp_n16_ua = {figures['ramp_n16']:.3f}")
    print(f"ramp_n8_ua = {figures['ramp_n8']:.3f}")
    print(f"offset_n16_ps = {figures['offset_n16']:.2f}")
    print(f"offset_n8_ps = {figures['offset_n8']:.2f}")
    print(f"mismatch_sigma_mv = {SIGMA * 1e3:g}")
    print(f"mismatch_seeds = {len(SEEDS)}")
    for n in POINTS:
        for seed, offset in figures[f"seeded_n{n}"].items():
            print(f"offset_seed{seed}_n{n}_ps = {offset:.2f}")
    print(f"offset_mismatch_worst_n16_ps = {figures['mismatch_n16']:.2f}")
    print(f"offset_mismatch_worst_n8_ps = {figures['mismatch_n8']:.2f}")
    print(f"limit_ua = {limit:.2f}")
    print(f"held_droop_mv = {droop:.3f}")
    print(f"az_droop_mv_per_ref = {drift * PERIOD * 1e9:.3f}")
    print(cpu.line())


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"thcp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
