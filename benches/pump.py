#!/usr/bin/env python3
"""Integral path bench: PFD reset width, pump current, up/down mismatch, gain, dead zone, zero offset over
mismatch seeds and VINT preset."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from osc import bias_unit  # noqa: E402
from tileclk import mismatch, spice  # noqa: E402
from tileclk.measure import MeasureError, zero_crossing  # noqa: E402

TREF = 4e-9
EDGE = 20e-12
DIV_HIGH = 0.5e-9
VINT_WINDOW = (0.2, 0.45)
VINT_MID = 0.325
GAIN_CODE = 8
MAX_STEP = 1e-12

# phase errors in ps, DIV later than REF is positive
GAIN_ERRORS = [0, 3, 10, 100, 200, -3, -10, -100, -200]
MISMATCH_ERROR = 100
RANGE_ERRORS = {VINT_WINDOW[0]: [3700, 1800], VINT_WINDOW[1]: [-1500, -3700]}

# first REF rise, with CLR held over the first REF and DIV edges
T_FIRST = 1.5e-9
CLEAR_UNTIL = T_FIRST + 1e-9

# charge window around each REF rise, kept clear of the VINT steps and of the
# full-range cycles next to a measured one
WINDOW_BEFORE = 1.5e-9
WINDOW_AFTER = 2.0e-9
STEP_AT = 2.2e-9
STEP_TIME = 50e-12

PRESET_START = 0.1e-9
PRESET_RUN = 8 * TREF
SENSE_RESISTOR = 2
PRESET_TOLERANCE = 5e-3

# zero offset under mismatch, seeds 1 to 10 on the pump and PFD
SIGMA = 0.015
SEEDS = range(1, 11)
PFD_SEED_OFFSET = 100
OFFSET_ERRORS = [-150, -50, 0, 50, 150]
WORKERS = 2


def bias_diodes(where):
    """Bias lines from the corner's bias cell current into the contract diodes."""
    return [
        f"ibn vdd vbn {where['iunit']:.6g}",
        "nbn vbn vbn 0 0 nmos_lvt l=40n nfin=4",
        f"ibp vbp 0 {where['iunit']:.6g}",
        "nbp vbp vbp vdd vdd pmos_lvt l=40n nfin=4",
    ]


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def front_end(where, div_edges, t_stop):
    """Sources, bias diodes, REF and DIV paths and the PFD, shared by the transient decks."""
    vdd = where["vdd"]
    lines = [
        "vdd vdd 0 {vdd}",
        "* bias lines",
        *bias_diodes(where),
        "* REF through a 200 ohm source",
        f"vrefin refsrc 0 pulse(0 {vdd:g} {T_FIRST - EDGE / 2:.6g} {EDGE:g} {EDGE:g} {TREF / 2 - EDGE:.6g} {TREF:g})",
        "rrefin refsrc refin 200",
        "cw_refin refin 0 {0.15f*wire_scale}",
    ]
    lines.append("xrefbuf refin ref refb vdd 0 refbuf")
    lines += [
        "* THCP and bias switches on REF and DIV, THCP on RST",
        "cref_load ref 0 {8f*cap_scale}",
        "cdiv_load div 0 {8f*cap_scale}",
        "crst_load rst 0 {2f*cap_scale}",
    ]

    # DIV edges from a PWL source through two kit inverters sized like refbuf
    points = [(0.0, 0.0)]
    for edge in div_edges:
        for time, level in ((edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd),
                            (edge + DIV_HIGH - EDGE / 2, vdd), (edge + DIV_HIGH + EDGE / 2, 0.0)):
            if time <= points[-1][0]:
                raise ValueError(f"DIV edges too close near {edge:.4g} s")
            points.append((time, level))
    points.append((t_stop, 0.0))
    pwl = " ".join(f"{time:.9g} {level:g}" for time, level in points)
    lines += [
        f"vdivsrc divsrc 0 pwl({pwl})",
        "rdivsrc divsrc divin 200",
        "ndivp1 divb divin vdd vdd pmos_lvt l=20n nfin=3",
        "ndivn1 divb divin 0 0 nmos_lvt l=20n nfin=3",
        "ndivp2 div divb vdd vdd pmos_lvt l=20n nfin=8",
        "ndivn2 div divb 0 0 nmos_lvt l=20n nfin=8",
        "cw_divin divin 0 {0.15f*wire_scale}",
        "cw_divb divb 0 {0.15f*wire_scale}",
        "cw_div div 0 {0.15f*wire_scale}",
        "cw_clr clr 0 {0.15f*wire_scale}",
        "xpfd ref div clr up upb dn dnb rst vdd 0 pfd",
    ]
    return lines


def code_sources(vdd, code):
    lines = []
    for name, bit in zip(["icp3", "icp2", "icp1", "icp0"], bits(code, 4)):
        lines.append(f"v{name} {name}_s 0 {vdd * bit:g}")
        lines.append(f"r{name} {name}_s {name} 1k")
        lines.append(f"cw_{name} {name} 0 {{0.15f*wire_scale}}")
    return lines


def static_deck(where, output_names):
    """Up and down currents into a forced VINT, one DC sweep per code and direction."""
    vdd = where["vdd"]
    lines = [f"* pump currents into a forced VINT, {where['name']}", spice.preamble(where)]
    lines += [
        "vdd vdd 0 {vdd}",
        *bias_diodes(where),
        "vup up 0 0",
        f"vupb upb 0 {vdd:g}",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd:g}",
        "vpre pre 0 0",
        f"vvpre vpre 0 {VINT_MID:g}",
        f"vvint vint 0 {VINT_MID:g}",
    ]
    lines += code_sources(vdd, 1)
    lines.append("xcp up upb dn dnb icp3 icp2 icp1 icp0 vbn vbp pre vpre vint vdd 0 cp")
    lines.append(".control")
    for (code, direction), output in output_names.items():
        for name, bit in zip(["vicp3", "vicp2", "vicp1", "vicp0"], bits(code, 4)):
            lines.append(f"alter {name} {vdd * bit:g}")
        up = direction == "up"
        lines.append(f"alter vup {vdd if up else 0:g}")
        lines.append(f"alter vupb {0 if up else vdd:g}")
        lines.append(f"alter vdn {0 if up else vdd:g}")
        lines.append(f"alter vdnb {vdd if up else 0:g}")
        lines.append(f"dc vvint {VINT_WINDOW[0]:g} {VINT_WINDOW[1]:g} 0.025")
        lines.append(f"wrdata {output} i(vvint)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def schedule():
    """Cycles of the transient run as (phase error in ps, VINT, kind).

    The full-range cycles follow each VINT step. A settle cycle comes after them,
    because the pump's internal nodes are still leaking their charge into VINT
    for about a nanosecond after a long pulse.
    """
    cycles = [(0, VINT_MID, "settle")] * 2
    cycles += [(error, VINT_MID, "gain") for error in GAIN_ERRORS]
    for vint in VINT_WINDOW:
        cycles += [(error, vint, "range") for error in RANGE_ERRORS[vint]]
        cycles.append((0, vint, "settle"))
        cycles += [(error, vint, "mismatch") for error in (0, MISMATCH_ERROR, -MISMATCH_ERROR)]
    return cycles


def transient_deck(where, title, cycles, output):
    vdd = where["vdd"]
    t_stop = T_FIRST + len(cycles) * TREF - WINDOW_BEFORE
    edges = [T_FIRST + index * TREF + error * 1e-12 for index, (error, _, _) in enumerate(cycles)]

    # VINT steps sit between charge windows
    vint_points = [(0.0, cycles[0][1])]
    for index in range(1, len(cycles)):
        if cycles[index][1] != cycles[index - 1][1]:
            start = T_FIRST + (index - 1) * TREF + STEP_AT
            vint_points += [(start, cycles[index - 1][1]), (start + STEP_TIME, cycles[index][1])]
    vint_points.append((t_stop, cycles[-1][1]))
    vint_pwl = " ".join(f"{time:.9g} {level:g}" for time, level in vint_points)

    lines = [f"* {title}, {where['name']}", spice.preamble(where)]
    lines += front_end(where, edges, t_stop)
    lines += [
        f"vclr clr 0 pwl(0 {vdd:g} {CLEAR_UNTIL:.6g} {vdd:g} {CLEAR_UNTIL + EDGE:.6g} 0)",
        "vpre pre 0 0",
        f"vvpre vpre 0 {VINT_MID:g}",
        "cw_pre pre 0 {0.15f*wire_scale}",
        "cw_vpre vpre 0 {0.15f*wire_scale}",
        "* a few ohms stop trap ringing between the forcing source and CINT",
        f"vvint vint_forced 0 pwl({vint_pwl})",
        f"rvint vint_forced vint {SENSE_RESISTOR:g}",
    ]
    lines += code_sources(vdd, GAIN_CODE)
    lines += [
        "xcp up upb dn dnb icp3 icp2 icp1 icp0 vbn vbp pre vpre vint vdd 0 cp",
        ".options method=trap",
        f".tran 0.5p {t_stop:.9g} 0 {MAX_STEP:g}",
        ".control",
        "run",
        f"wrdata {output} v(ref) v(div) v(up) v(dn) v(rst) i(vvint)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", t_stop


def preset_deck(where, output):
    """VINT preset from the low end of the window to VPRE at the high end, where the switch is weakest.

    UP and DN are held low, as the PFD's CLR holds them during a preset.
    """
    vdd = where["vdd"]
    low, high = VINT_WINDOW
    lines = [f"* VINT preset, {where['name']}", spice.preamble(where)]
    lines += [
        "vdd vdd 0 {vdd}",
        *bias_diodes(where),
        "vup up 0 0",
        f"vupb upb 0 {vdd:g}",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd:g}",
        f"vpre pre_s 0 pwl(0 0 {PRESET_START:.6g} 0 {PRESET_START + EDGE:.6g} {vdd:g})",
        "rpre pre_s pre 1k",
        f"vvpre vpre 0 {high:g}",
        "cw_pre pre 0 {0.15f*wire_scale}",
        "cw_vpre vpre 0 {0.15f*wire_scale}",
    ]
    lines += code_sources(vdd, 15)
    t_stop = PRESET_START + PRESET_RUN
    lines += [
        "xcp up upb dn dnb icp3 icp2 icp1 icp0 vbn vbp pre vpre vint vdd 0 cp",
        f".ic v(vint)={low:g}",
        ".options method=trap",
        f".tran 0.5p {t_stop:.9g} 0 {MAX_STEP:g}",
        ".control",
        "run",
        f"wrdata {output} v(vint) v(vpre)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", t_stop


def crossings(time, wave, level, rising):
    """Interpolated times where wave crosses level in one direction."""
    above = wave > level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def nearest(times, target, limit):
    if len(times) == 0:
        raise spice.SimulationError(f"no edge near {target:.4g} s")
    best = times[np.argmin(np.abs(times - target))]
    if abs(best - target) > limit:
        raise spice.SimulationError(f"no edge within {limit:.2g} s of {target:.4g} s")
    return best


def pulses(time, wave, level):
    rise = crossings(time, wave, level, True)
    fall = crossings(time, wave, level, False)
    fall = fall[fall > rise[0]] if len(rise) else fall
    count = min(len(rise), len(fall))
    return rise[:count], fall[:count]


def cycle_records(time, ref_rise, div_rise, current, cycles):
    """Measured error in ps and charge into VINT in fC of every cycle."""
    records = []
    for index, (error, vint, kind) in enumerate(cycles):
        source = T_FIRST + index * TREF
        ref_edge = nearest(ref_rise, source, 200e-12)
        div_edge = nearest(div_rise, source + error * 1e-12, 200e-12)
        start, end = source - WINDOW_BEFORE, source + WINDOW_AFTER
        inside = (time >= start) & (time <= end)
        charge = np.trapezoid(current[inside], time[inside])
        records.append({"nominal": error, "error": (div_edge - ref_edge) * 1e12, "vint": vint, "kind": kind,
                        "charge": charge * 1e15, "ref": ref_edge, "div": div_edge})
    return records


def spread(offsets):
    """Worst offset (largest magnitude, with its sign), mean and sample sigma of the seeds' offsets."""
    try:
        values = np.asarray(list(offsets), dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"offsets are not numbers ({error})") from None
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(f"{values.size} offsets, at least two needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError("offsets hold NaN or Inf")
    worst = float(values[np.argmax(np.abs(values))])
    return worst, float(np.mean(values)), float(np.std(values, ddof=1))


def varied_netlist(where, seed):
    """The corner's netlist with delvtrand on every transistor of cp and pfd.

    The PFD draws from seed + PFD_SEED_OFFSET, so that its devices do not take the
    pump's values in line order.
    """
    text = Path(where["netlist"]).read_text()
    text = mismatch.vary_cell(text, "cp", seed, SIGMA)
    text = mismatch.vary_cell(text, "pfd", seed + PFD_SEED_OFFSET, SIGMA)
    path = where["dir"] / f"cells_seed{seed}.spice"
    path.write_text(text)
    return path


def offset_run(where, name, netlist=None):
    """Zero offset in ps of the PFD and pump at the middle of the window, and the run's CPU seconds."""
    if netlist is not None:
        where = dict(where, netlist=str(netlist))
    cycles = [(0, VINT_MID, "settle")] + [(error, VINT_MID, "offset") for error in OFFSET_ERRORS]
    output = f"{name}.txt"
    deck, t_stop = transient_deck(where, f"zero offset, {name}", cycles, output)
    folder = where["dir"]
    _, seconds = spice.run(deck, name, folder, outputs=[output], tstop=t_stop)
    time, ref, div, _, _, _, current = spice.read_wrdata(folder / output)
    vdd = where["vdd"]
    records = cycle_records(time, crossings(time, ref, vdd / 2, True), crossings(time, div, vdd / 2, True),
                            current, cycles)
    measured = [record for record in records if record["kind"] == "offset"]
    try:
        offset = zero_crossing([r["error"] for r in measured], [r["charge"] for r in measured])
    except MeasureError as error:
        print(f"pump: {name}: {error}", file=sys.stderr)
        offset = None
    return offset, seconds


def main():
    where = spice.corner()
    folder = where["dir"]
    vdd = where["vdd"]
    cpu = spice.CpuLog()
    unit_bias, seconds = bias_unit(where, folder)
    cpu.add(seconds)
    where = dict(where, iunit=unit_bias)

    # static currents
    outputs = {(code, direction): f"static_{code}_{direction}.txt"
               for code in (1, GAIN_CODE, 15) for direction in ("up", "down")}
    _, seconds = spice.run(static_deck(where, outputs), "static", folder, outputs=list(outputs.values()))
    cpu.add(seconds)
    current = {}
    for key, name in outputs.items():
        sweep, value = spice.read_wrdata(folder / name)
        current[key] = value if key[1] == "up" else -value
        if len(sweep) != 11 or np.any(current[key] <= 0):
            raise spice.SimulationError(f"{name}: pump current missing or of the wrong sign")
    vint_static = np.linspace(*VINT_WINDOW, 11)
    middle = int(np.argmin(np.abs(vint_static - VINT_MID)))
    unit = (current[(1, "up")][middle] + current[(1, "down")][middle]) / 2
    full = (current[(15, "up")][middle] + current[(15, "down")][middle]) / 2
    static_mismatch = max(np.max(np.abs(200 * (current[(code, "up")] - current[(code, "down")])
                                        / (current[(code, "up")] + current[(code, "down")])))
                          for code in (1, GAIN_CODE, 15))

    # PFD-driven run
    cycles = schedule()
    deck, t_stop = transient_deck(where, "PFD-driven pump", cycles, "drive.txt")
    _, seconds = spice.run(deck, "drive", folder, outputs=["drive.txt"], tstop=t_stop)
    cpu.add(seconds)
    time, ref, div, up, dn, rst, current_vint = spice.read_wrdata(folder / "drive.txt")
    cleared = time < CLEAR_UNTIL
    clear_peak = max(np.max(up[cleared]), np.max(dn[cleared]), np.max(rst[cleared]))
    ref_rise = crossings(time, ref, vdd / 2, True)
    div_rise = crossings(time, div, vdd / 2, True)
    rst_rise, rst_fall = pulses(time, rst, vdd / 2)
    up_rise, up_fall = pulses(time, up, vdd / 2)
    dn_rise, dn_fall = pulses(time, dn, vdd / 2)

    records = cycle_records(time, ref_rise, div_rise, current_vint, cycles)

    # reset width and full-range PFD response
    widths = []
    range_errors = []
    for record in records:
        if record["kind"] not in ("gain", "mismatch", "range"):
            continue
        late = max(record["ref"], record["div"])
        rise = nearest(rst_rise, late + 30e-12, 60e-12)
        fall = rst_fall[np.searchsorted(rst_fall, rise)]
        widths.append((fall - rise) * 1e12)
        up_end = nearest(up_fall, rise + 20e-12, 60e-12)
        dn_end = nearest(dn_fall, rise + 20e-12, 60e-12)
        up_start = up_rise[np.searchsorted(up_rise, up_end) - 1]
        dn_start = dn_rise[np.searchsorted(dn_rise, dn_end) - 1]
        if record["kind"] == "range":
            net = ((up_end - up_start) - (dn_end - dn_start)) * 1e12
            range_errors.append(abs(net - record["error"]))
    expected_resets = sum(1 for record in records if record["kind"] != "settle")
    if len(widths) != expected_resets:
        raise spice.SimulationError(f"{len(widths)} reset pulses for {expected_resets} cycles")
    measured = [record for record in records if record["kind"] != "settle"]
    zero_widths = [width for width, record in zip(widths, measured) if record["nominal"] == 0]

    # gain and dead zone at the middle of the window
    gain_points = [record for record in records if record["kind"] == "gain"]
    nominal = np.array([record["nominal"] for record in gain_points])
    errors = np.array([record["error"] for record in gain_points])
    charges = np.array([record["charge"] for record in gain_points])
    zero = nominal == 0
    q0 = float(np.mean(charges[zero]))
    e0 = float(np.mean(errors[zero]))
    wide = np.abs(nominal) >= MISMATCH_ERROR
    gain, intercept = np.polyfit(errors[wide], charges[wide], 1)
    linearity = np.max(np.abs(charges[wide] - (gain * errors[wide] + intercept))) / (gain * 200) * 100

    # dead zone: the largest tested error whose charge is under half the linear value
    dead_zone = 0.0
    for error, charge in zip(errors[~zero], charges[~zero]):
        if (charge - q0) / (gain * (error - e0)) < 0.5:
            dead_zone = max(dead_zone, abs(error - e0))

    # PFD-driven up/down mismatch at both ends and the middle
    dynamic_mismatch = 0.0
    groups = {VINT_MID: [r for r in gain_points if r["nominal"] in (0, MISMATCH_ERROR, -MISMATCH_ERROR)]}
    for vint in VINT_WINDOW:
        groups[vint] = [r for r in records if r["kind"] == "mismatch" and r["vint"] == vint]
    for group in groups.values():
        zero_charge = np.mean([r["charge"] for r in group if r["nominal"] == 0])
        zero_error = np.mean([r["error"] for r in group if r["nominal"] == 0])
        slopes = {sign: np.mean([(r["charge"] - zero_charge) / (r["error"] - zero_error)
                                 for r in group if np.sign(r["nominal"]) == sign]) for sign in (1, -1)}
        dynamic_mismatch = max(dynamic_mismatch, abs(200 * (slopes[1] - slopes[-1]) / (slopes[1] + slopes[-1])))

    # zero offset without mismatch and on every seed, two runs at a time
    runs = {None: None}
    runs.update({seed: varied_netlist(where, seed) for seed in SEEDS})
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {seed: pool.submit(offset_run, where, "offset" if seed is None else f"offset_seed{seed}", netlist)
                for seed, netlist in runs.items()}
        offsets = {}
        failed = None
        for seed, job in jobs.items():
            try:
                offsets[seed], seconds = job.result()
                cpu.add(seconds)
            except spice.SimulationError as error:
                cpu.add(error.cpu)
                failed = failed or error
    if failed:
        raise failed

    # preset across the window
    deck, t_stop = preset_deck(where, "preset.txt")
    _, seconds = spice.run(deck, "preset", folder, outputs=["preset.txt"], tstop=t_stop)
    cpu.add(seconds)
    time, vint, vpre = spice.read_wrdata(folder / "preset.txt")
    outside = np.abs(vint - vpre) > PRESET_TOLERANCE
    if outside[-1]:
        raise spice.SimulationError(f"VINT not within {PRESET_TOLERANCE * 1e3:g} mV of VPRE by {t_stop:.4g} s")
    settle = (time[np.where(outside)[0][-1]] - PRESET_START) * 1e9

    print(f"bias_unit_ua = {unit_bias * 1e6:.3f}")
    print(f"reset_ps = {np.mean(zero_widths):.2f}")
    print(f"reset_min_ps = {min(widths):.2f}")
    print(f"reset_max_ps = {max(widths):.2f}")
    print(f"icp_unit_ua = {unit * 1e6:.3f}")
    print(f"icp15_ratio = {full / unit:.3f}")
    print(f"mismatch_pct = {max(static_mismatch, dynamic_mismatch):.2f}")
    print(f"mismatch_static_pct = {static_mismatch:.2f}")
    print(f"mismatch_pfd_pct = {dynamic_mismatch:.2f}")
    print(f"dead_zone_ps = {dead_zone:.1f}")
    print(f"gain_fc_per_ps = {gain:.5f}")
    print(f"gain_linearity_pct = {linearity:.2f}")
    print(f"zero_offset_ps = {-intercept / gain:.2f}")
    print(f"range_error_ps = {max(range_errors):.2f}")
    print(f"# mismatch: delvtrand on every transistor of cp and pfd, normal with sigma {SIGMA * 1e3:g} mV, "
          f"seeds {SEEDS[0]} to {SEEDS[-1]} (pfd {SEEDS[0] + PFD_SEED_OFFSET} to {SEEDS[-1] + PFD_SEED_OFFSET}), "
          f"code {GAIN_CODE}, VINT {VINT_MID:g} V")
    if offsets[None] is not None:
        print(f"offset_nominal_ps = {offsets[None]:.2f}")
    seeded = [offsets[seed] for seed in SEEDS]
    for seed, offset in zip(SEEDS, seeded):
        if offset is not None:
            print(f"offset_seed{seed}_ps = {offset:.2f}")
    if None not in seeded:
        worst, mean, sigma = spread(seeded)
        print(f"offset_worst_ps = {worst:.2f}")
        print(f"offset_mean_ps = {mean:.2f}")
        print(f"offset_sigma_ps = {sigma:.2f}")
    print(f"preset_settle_ns = {settle:.2f}")
    print(f"clear_peak_mv = {clear_peak * 1e3:.1f}")
    print(cpu.line())


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
