"""Block characterisation at one corner, for the loop model."""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from tileclk import dac as preset
from tileclk import measure, model
from tileclk.spice import SimulationError, preamble, read_wrdata, run

TREF = model.TREF
EDGE = 20e-12
BIAS_SETTLE = 0.7e-6
RING_SETTLE = 0.8e-9
RING_CYCLES = 3
PULL = 10e-6
LOW_END_RATIO = 0.42
LOCK_SPAN = 0.012
ROW_SPACING = 0.001
THCP_ERRORS_PS = (-400, -60, -20, 20, 60, 400)
THCP_GAIN_SPAN_PS = 100
THCP_LEADS = {16: 0.5e-9, 8: 1.0e-9}
THCP_ZERO_ERRORS_PS = (-50, 50)
PFD_ERRORS_PS = (-40, 40)
ZERO_ERRORS_PS = (-40, 0, 40)
# Around its zero the PFD's reset moves with the two edges' separation, so the pump's charge
# grows 12 to 26% faster with the error than its DC current gives. The loop's integral gain
# in lock is the chord over these errors, run after the zero's cycles.
GAIN_ERRORS_PS = (-round(model.PUMP_SPAN * 1e12), round(model.PUMP_SPAN * 1e12))

# CINT leak, VINT held at each level until the pump's off legs have settled
# The nodes behind the pump's off switches move on picoamps and take microseconds to settle.
LEAK_HOLD = 10e-6
LEAK_RAMP = 1e-9
LEAK_MAX_STEP = 20e-9
LEAK_SETTLED = 10e-12

# CINT leak in lock, the PFD driving the pump at zero error with VINT held
# The legs' nodes reach their levels in lock within about 16 cycles, and the leak then moves by
# well under 1% from one 8-cycle mean to the next.
LOCKED_CYCLES = 32
LOCKED_SHOWN = 8
LOCKED_FIRST = 1e-9
LOCKED_MAX_STEP = 100e-12


def clear_span(rows, vint):
    """Band table rows outside the lock span around vint, kept one spacing clear of its ends.

    The span's own runs at vint and vint +- LOCK_SPAN/2 take the place of what is dropped. A
    row from a run of another length that sat just outside an end would stand a fraction of a
    millivolt from that end's run, a few microamps off, and could make IRING fall between them.
    """
    return [row for row in rows if abs(row[0] - vint) > LOCK_SPAN / 2 + ROW_SPACING]


def wire(*nets):
    return "\n".join(f"cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in nets)


def capacitance(where, name):
    """A capacitor of the netlist (F), times the corner's cap_scale."""
    text = Path(where["netlist"]).read_text()
    found = re.search(rf"^\s*{name}\s+\S+\s+\S+\s+\{{?\s*([0-9.]+)([pf])\s*\*\s*cap_scale\s*\}}?", text,
                      re.M | re.I)
    if not found:
        raise SimulationError(f"no {name} line in the netlist")
    unit = 1e-12 if found.group(2).lower() == "p" else 1e-15
    return float(found.group(1)) * unit * float(where["params"]["cap_scale"])


def cint(where):
    """CINT as the netlist gives it, times the corner's cap_scale."""
    return capacitance(where, "cint")


def ref_pulse(vdd, start=1e-9):
    return [f"vrefin refsrc 0 pulse(0 {vdd:g} {start:g} {EDGE:g} {EDGE:g} {TREF / 2 - EDGE:.6g} {TREF:g})",
            "rrefin refsrc refin 200", "cpad_refin refin 0 5f", wire("refin")]


def bias(where, folder, cpu):
    """Settled VBN and VBP of the switched-capacitor bias, and the REF high time at refbuf's output."""
    vdd = where["vdd"]
    lines = [f"* bias levels at {where['name']}", preamble(where), f"vdd vdd 0 {vdd}", *ref_pulse(vdd),
             "xrefbuf refin ref refb vdd 0 refbuf", "xbias ref refb vdd vbn vbp vdd 0 bias",
             ".options method=trap", f".tran 10p {BIAS_SETTLE:g} {BIAS_SETTLE - 3 * TREF:g} 5p",
             ".control", "run", "wrdata bias.txt v(vbn) v(vbp) v(ref)", ".endc", ".end"]
    _, seconds = run("\n".join(lines) + "\n", "bias", folder, outputs=["bias.txt"], tstop=BIAS_SETTLE,
                     nice=cpu.nice)
    cpu.add(seconds)
    return bias_levels(*read_wrdata(Path(folder) / "bias.txt"), vdd)


def bias_levels(t, vbn, vbp, ref, vdd):
    """VBN and VBP averaged over the last whole REF period, and the REF high time."""
    rises = measure.crossings(t, ref, vdd / 2)
    falls = measure.crossings(t, ref, vdd / 2, rising=False)
    falls = falls[falls > rises[0]] if len(rises) else falls
    if len(rises) < 2 or len(falls) < 1:
        raise SimulationError("the bias run shows no whole REF period")
    keep = (t >= rises[-2]) & (t <= rises[-1])
    span = t[keep][-1] - t[keep][0]
    return {
        "vbn": np.trapezoid(vbn[keep], t[keep]) / span,
        "vbp": np.trapezoid(vbp[keep], t[keep]) / span,
        "ref_high": falls[0] - rises[0],
    }


def loaded_ring(band, vdd, en, ring_supply):
    """Band inputs, V2I, ring and div2 with the next-stage loads, as every ring run has them."""
    bits = "\n".join(f"vb{bit} b{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(4))
    return f"""{bits}
xv2i vint iprop iramp vbn {en} vcp vcn vdd 0 v2i
xring vcp vcn b3 b2 b1 b0 {en} p0 p1 p2 p3 n0 n1 n2 n3 {ring_supply} 0 ring
xdiv2 p3 q qb vdd 0 div2
nbuf_p buf n3 vdd vdd pmos_lvt l=20n nfin=2
nbuf_n buf n3 0 0 nmos_lvt l=20n nfin=2
nq_p qload q vdd vdd pmos_lvt l=20n nfin=2
nq_n qload q 0 0 nmos_lvt l=20n nfin=2"""


def ring_load(vdd):
    """The ring as the V2I sees it: its eight headers and footers as one device each, drains at mid-supply.

    The ring's own swing never reaches IPROP or the ramp mirror, so a THCP run into this load
    reads the same charge as into the whole ring within 0.11% (tt, N = 16) in less than half
    the CPU.
    """
    return f"""nhead hd vcp vdd vdd pmos_lvt l=40n nfin=3168
nfoot fd vcn 0 0 nmos_lvt l=40n nfin=2112
vhead hd 0 {vdd / 2:g}
vfoot vdd fd {vdd / 2:g}
{wire("vcp", "vcn")}"""


def ring_bench(where, band, vint, vbn, pull=0.0, enable=None):
    """The loaded ring with VINT held and VBN through its filter, as the ring points run it.

    EN rises at 50 ps unless enable gives the EN source's own value.
    """
    vdd = where["vdd"]
    enable = enable or f"pwl(0 0 50p 0 70p {vdd})"
    return f"""vdd vdd 0 {vdd}
vring vdd_ring 0 {vdd}
vbn vbn_src 0 {vbn:.6f}
rbn vbn_src vbn 1k
cbn vbn 0 1p
vvint vint 0 {vint:.6f}
vramp iramp 0 0.2
ipull iprop 0 {pull:.6g}
ven en_src 0 {enable}
ren en_src en 200
{loaded_ring(band, vdd, "en", "vdd_ring")}
{wire("en", "iprop", "buf", "qload")}"""


def ring_point(where, folder, cpu, band, vint, vbn, pull=0.0, guess=4e9):
    """Ring frequency, ring current and ramp current at one band and VINT, with div2 and buffer loads."""
    vdd = where["vdd"]
    name = f"ring_b{band:02d}_v{round(vint * 1e5):05d}" + (f"_p{round(pull * 1e7)}" if pull else "")
    for attempt in range(3):
        # a stop time on the 10 ps grid, because ngspice can abort on the last step of an odd one
        tstop = np.ceil((50e-12 + RING_SETTLE + (RING_CYCLES + 1.5) / guess * (1 + attempt)) / 10e-12) * 10e-12
        # gmin stepping never solves the ring, so the operating point goes straight to source stepping
        deck = f"""* ring point band {band} vint {vint:.5f}
{preamble(where)}
{ring_bench(where, band, vint, vbn, pull)}
.options method=trap gminsteps=0
.tran 1p {tstop:.4g} 0 2p
.control
run
wrdata {name}.txt v(p3) i(vring) i(vramp)
.endc
.end
"""
        _, seconds = run(deck, name, folder, outputs=[f"{name}.txt"], tstop=tstop, nice=cpu.nice)
        cpu.add(seconds)
        t, p3, iring, iramp = read_wrdata(Path(folder) / f"{name}.txt")
        edges = measure.crossings(t, p3, vdd / 2)
        edges = edges[edges > 50e-12 + RING_SETTLE]
        if len(edges) >= RING_CYCLES + 1:
            break
    else:
        raise SimulationError(f"{name}: the ring gave {len(edges)} edges")
    edges = edges[-(RING_CYCLES + 1):]
    keep = (t >= edges[0]) & (t <= edges[-1])
    span = edges[-1] - edges[0]
    return {
        "freq": RING_CYCLES / span,
        "iring": -np.trapezoid(iring[keep], t[keep]) / span,
        "iramp": np.trapezoid(iramp[keep], t[keep]) / span,
        "tstop": tstop,
    }


def pwl(edges, vdd, start=0):
    points = [(0.0, start * vdd)]
    for time, level in edges:
        points.append((time, points[-1][1]))
        points.append((time + EDGE, level * vdd))
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def thcp_gain(where, folder, cpu, lead, band, vint, vbn):
    """OTA output charge per second of error, the output limit and the zero offset, at one DIV2 lead.

    The THCP works into the V2I at the point's lock VINT, loaded as the ring loads it, so IPROP
    sits at the master's level of that corner and the ramp comes from the V2I's own mirror. A
    fixed diode on IPROP with an ideal ramp mirror read about 6% more charge gain than the THCP
    gives in the loop. The errors are shared between two decks that run side by side.
    """
    with ThreadPoolExecutor(max_workers=2) as pool:
        halves = [pool.submit(thcp_charges, where, folder, cpu, lead, band, vint, vbn, THCP_ERRORS_PS[part::2], part)
                  for part in (0, 1)]
        measured, charge = (np.concatenate(column) for column in zip(*(half.result() for half in halves)))
    small = np.abs(measured) <= THCP_GAIN_SPAN_PS * 1e-12
    if small.sum() < 3:
        raise SimulationError("too few small-error points for the THCP gain")
    slope, intercept = np.polyfit(measured[small], charge[small], 1)
    if slope <= 0:
        raise SimulationError(f"THCP charge gain {slope:.3g} C/s is not positive")
    return {"charge_gain": slope, "offset": -intercept / slope, "charge_limit": float(np.max(np.abs(charge)))}


def thcp_zero(where, folder, cpu, lead, band, vint, vbn, part):
    """Zero offset of the THCP at one DIV2 lead (s), from one deck of small errors into the loaded V2I.

    The charge is a straight line over a hundred picoseconds either side of zero (thcp bench),
    so the two errors either side give its zero.
    """
    measured, charge = thcp_charges(where, folder, cpu, lead, band, vint, vbn, THCP_ZERO_ERRORS_PS, part)
    slope, intercept = np.polyfit(measured, charge, 1)
    if slope <= 0:
        raise SimulationError(f"THCP charge gain {slope:.3g} C/s is not positive")
    return -intercept / slope


def edge_drivers(names):
    """Two inverters from each NAME_src to NAME, as the divider and PFD drive the THCP's inputs."""
    drivers = []
    for name in names:
        drivers.append(f"nbuf_{name}_p1 {name}_b {name}_src vdd vdd pmos_lvt l=20n nfin=2\n"
                       f"nbuf_{name}_n1 {name}_b {name}_src 0 0 nmos_lvt l=20n nfin=2\n"
                       f"nbuf_{name}_p2 {name} {name}_b vdd vdd pmos_lvt l=20n nfin=4\n"
                       f"nbuf_{name}_n2 {name} {name}_b 0 0 nmos_lvt l=20n nfin=4\n"
                       + wire(f"{name}_b", name))
    return "\n".join(drivers)


def thcp_charges(where, folder, cpu, lead, band, vint, vbn, errors_ps, part):
    """Measured error and OTA output charge of each error in errors_ps, on one deck."""
    vdd = where["vdd"]
    start = 2e-9
    ref, dive, div, rst, errors = [], [], [], [], []
    for error_ps in errors_ps:
        for _ in range(2):
            t_ref = start + len(errors) * TREF
            t_div = t_ref + error_ps * 1e-12
            ref += [(t_ref, 1), (t_ref + TREF / 2, 0)]
            dive += [(t_div - lead, 1), (t_div, 0)]
            div += [(t_div, 1), (t_div + lead, 0)]
            t_rst = max(t_ref, t_div) + 15e-12
            rst += [(t_rst, 1), (t_rst + 25e-12, 0)]
            errors.append(error_ps)
    tstop = start + len(errors) * TREF
    name = f"thcp_{round(lead * 1e12)}_{part}"
    output = f"{name}.txt"
    deck = f"""* thcp charges, DIV2 lead {lead * 1e12:.0f} ps, band {band}, vint {vint:.5f}, errors {errors_ps} ps
{preamble(where)}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrefin refin_src 0 pwl({pwl(ref, vdd)})
rrefin refin_src refin 200
xrefbuf refin ref refb vdd 0 refbuf
vdive dive_src 0 pwl({pwl(dive, vdd)})
vdiv div_src 0 pwl({pwl(div, vdd)})
vrst rst_src 0 pwl({pwl(rst, vdd)})
{edge_drivers(("dive", "div", "rst"))}
vbn vbn_src 0 {vbn:.6f}
rbn vbn_src vbn 1k
cbn vbn 0 1p
xthcp dive div ref rst en iramp vbn iprop_thcp vdd 0 thcp
vprop iprop_thcp iprop 0

* V2I at the lock point, loaded by the ring's headers and footers
vvint vint 0 {vint:.6f}
ven_ring en_ring_src 0 pwl(0 0 50p 0 70p {vdd})
ren_ring en_ring_src en_ring 200
xv2i vint iprop iramp vbn en_ring vcp vcn vdd 0 v2i
{ring_load(vdd)}
{wire("en", "refin", "iprop_thcp", "iprop", "en_ring")}
.options method=trap
.tran 1p {tstop:.5e} 0 2p
.control
run
wrdata {output} v(ref) v(div) i(vprop)
.endc
.end
"""
    _, seconds = run(deck, name, folder, outputs=[output], tstop=tstop, nice=cpu.nice)
    cpu.add(seconds)
    t, ref_wave, div_wave, current = read_wrdata(Path(folder) / output)
    ref_rise = measure.crossings(t, ref_wave, vdd / 2)
    div_rise = measure.crossings(t, div_wave, vdd / 2)
    if len(ref_rise) != len(errors) or len(div_rise) != len(errors):
        raise SimulationError(f"thcp run: {len(ref_rise)} REF and {len(div_rise)} DIV edges for {len(errors)} cycles")
    measured, charge = [], []
    for k in range(1, len(errors), 2):
        begin = ref_rise[k] - TREF / 4
        window = (t >= begin) & (t <= begin + TREF)
        measured.append(div_rise[k] - ref_rise[k])
        charge.append(-np.trapezoid(current[window], t[window]))
    return np.array(measured), np.array(charge)


def pump_deck(where, title, code, vint, vbn, vbp, ref, div, tstop, output):
    """PFD and pump into VINT held by a source, REF and DIV driven by the given PWL edges."""
    vdd = where["vdd"]
    bits = "\n".join(f"vicp{bit} icp{bit} 0 {vdd * (code >> bit & 1):g}" for bit in range(4))
    return f"""* {title}
{preamble(where)}
vdd vdd 0 {vdd}
vrefin refin_src 0 pwl({pwl(ref, vdd)})
rrefin refin_src refin 200
xrefbuf refin ref refb vdd 0 refbuf
vdivin div_src 0 pwl({pwl(div, vdd)})
rdivin div_src div_in 200
ndiv_p divb div_in vdd vdd pmos_lvt l=20n nfin=2
ndiv_n divb div_in 0 0 nmos_lvt l=20n nfin=2
ndiv2_p div divb vdd vdd pmos_lvt l=20n nfin=4
ndiv2_n div divb 0 0 nmos_lvt l=20n nfin=4
vclr clr 0 0
xpfd ref div clr up upb dn dnb rst vdd 0 pfd
vbn vbn_src 0 {vbn:.6f}
rbn vbn_src vbn 1k
cbn vbn 0 1p
vbp vbp_src 0 {vbp:.6f}
rbp vbp_src vbp 1k
cbp vbp 0 1p
{bits}
vpre pre 0 0
vvpre vpre 0 {vint:.6f}
vvint vint 0 {vint:.6f}
xcp up upb dn dnb icp3 icp2 icp1 icp0 vbn vbp pre vpre vint_cp vdd 0 cp
vsense vint_cp vint 0
{wire("refin", "div_in", "divb", "div", "clr")}
.options method=trap
.tran 1p {tstop:.5e} 0 2p
.control
run
wrdata {output} v(ref) v(div) v(rst) i(vsense)
.endc
.end
"""


def error_cycles(errors_ps, first=2e-9):
    """REF and DIV edges of one REF period at each error in turn, DIV high for an eighth of a period."""
    ref, div = [], []
    for k, error_ps in enumerate(errors_ps):
        t_ref = first + k * TREF
        ref += [(t_ref, 1), (t_ref + TREF / 2, 0)]
        div += [(t_ref + error_ps * 1e-12, 1), (t_ref + error_ps * 1e-12 + TREF / 8, 0)]
    return ref, div, list(errors_ps)


def cycle_charges(t, ref_rise, div_rise, current, cycles):
    """Measured error and charge into VINT of each of the given cycles."""
    measured, charge = [], []
    for k in cycles:
        window = (t >= ref_rise[k] - TREF / 4) & (t <= ref_rise[k] + 3 * TREF / 4)
        measured.append(div_rise[k] - ref_rise[k])
        charge.append(np.trapezoid(current[window], t[window]))
    return measured, charge


def pump(where, folder, cpu, vint, vbn, vbp):
    """PFD and pump at vint, code ICP_CAL: unit currents, reset delay and zero offset.

    Two pairs of cycles with DIV 40 ps early and late give the zero offset, then REF
    rises with DIV held back for one and a half periods (UP alone), and DIV rises
    with REF held back likewise (DN alone).
    """
    vdd = where["vdd"]
    ref, div, errors = error_cycles([error for error in PFD_ERRORS_PS for _ in range(2)])
    t_up = 2e-9 + len(errors) * TREF
    ref += [(t_up, 1), (t_up + TREF / 2, 0)]
    div += [(t_up + 1.5 * TREF, 1), (t_up + 1.625 * TREF, 0)]
    t_dn = t_up + 2.5 * TREF
    div += [(t_dn, 1), (t_dn + TREF / 8, 0)]
    ref += [(t_dn + 1.5 * TREF, 1), (t_dn + 2 * TREF, 0)]
    tstop = t_dn + 2.5 * TREF
    code = model.ICP_CAL
    deck = pump_deck(where, f"pump and PFD at vint {vint:.4f}, code {code}", code, vint, vbn, vbp, ref, div, tstop,
                     "pump.txt")
    _, seconds = run(deck, "pump", folder, outputs=["pump.txt"], tstop=tstop, nice=cpu.nice)
    cpu.add(seconds)
    t, ref_wave, div_wave, rst, current = read_wrdata(Path(folder) / "pump.txt")
    ref_rise = measure.crossings(t, ref_wave, vdd / 2)
    div_rise = measure.crossings(t, div_wave, vdd / 2)
    rst_rise = measure.crossings(t, rst, vdd / 2)
    if len(ref_rise) != len(errors) + 2 or len(div_rise) != len(errors) + 2:
        raise SimulationError(f"pump run: {len(ref_rise)} REF and {len(div_rise)} DIV edges")

    def average(begin, end):
        keep = (t >= begin) & (t <= end)
        return np.trapezoid(current[keep], t[keep]) / (t[keep][-1] - t[keep][0])

    up = average(t_up + 0.3 * TREF, t_up + 1.3 * TREF) / code
    dn = -average(t_dn + 0.3 * TREF, t_dn + 1.3 * TREF) / code
    if up <= 0 or dn <= 0:
        raise SimulationError(f"pump currents up {up:.3g} A and down {dn:.3g} A")

    # zero offset and reset delay from the paired cycles
    measured, charge = cycle_charges(t, ref_rise, div_rise, current, range(1, len(errors), 2))
    delays = []
    for k in range(1, len(errors), 2):
        later = max(ref_rise[k], div_rise[k])
        delays.append(rst_rise[rst_rise > later - 5e-12][0] - later)
    if not charge[0] < 0 < charge[1]:
        raise SimulationError("the pump charge does not change sign across the error sweep")
    offset = measure.zero_crossing(measured, charge)
    return {"pump_up": up, "pump_dn": dn, "t_reset": float(np.mean(delays)), "pump_offset": offset}


def pump_zero(where, folder, cpu, name, code, vint, vbn, vbp, gain=False):
    """Zero offset of the PFD and pump at one ICP code and VINT (s), and the run's CPU seconds.

    The charge is piecewise linear with its kink where UP and DN swap, so a cycle at zero
    error lets the zero be read between two points on one side of the kink. Only the first
    cycle after the operating point is left out. A repeat of each later cycle moved the zero
    by 0.03 ps at most (ss and ff, N = 16). With gain, the deck runs on through the cycles of
    GAIN_ERRORS_PS, and their chord per ICP code unit (A) is returned before the CPU seconds.
    """
    vdd = where["vdd"]
    ref, div, errors = error_cycles(ZERO_ERRORS_PS[:1] + ZERO_ERRORS_PS + (GAIN_ERRORS_PS if gain else ()))
    tstop = 2e-9 + len(errors) * TREF
    output = f"{name}.txt"
    deck = pump_deck(where, f"pump zero at vint {vint:.4f}, code {code}", code, vint, vbn, vbp, ref, div, tstop,
                     output)
    _, seconds = run(deck, name, folder, outputs=[output], tstop=tstop, nice=cpu.nice)
    cpu.add(seconds)
    t, ref_wave, div_wave, _, current = read_wrdata(Path(folder) / output)
    ref_rise = measure.crossings(t, ref_wave, vdd / 2)
    div_rise = measure.crossings(t, div_wave, vdd / 2)
    if len(ref_rise) != len(errors) or len(div_rise) != len(errors):
        raise SimulationError(f"{name}: {len(ref_rise)} REF and {len(div_rise)} DIV edges for {len(errors)} cycles")
    zeroed = 1 + len(ZERO_ERRORS_PS)
    measured, charge = cycle_charges(t, ref_rise, div_rise, current, range(1, zeroed))
    try:
        offset = measure.zero_crossing(np.array(measured) * 1e12, charge) * 1e-12
    except measure.MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None
    if not gain:
        return offset, seconds
    (early, late), (q_early, q_late) = cycle_charges(t, ref_rise, div_rise, current, range(zeroed, len(errors)))
    chord = (q_late - q_early) / (late - early) / code
    if not chord > 0:
        raise SimulationError(f"{name}: the charge falls from {early * 1e12:.1f} to {late * 1e12:.1f} ps")
    return offset, float(chord), seconds


def pump_zeros(where, folder, cpu, placed, points, vbn, vbp):
    """Pump zero offset and gain near it at each point's ICP code and lock VINT, two runs side by side.

    placed carries the measured pump currents, which the calibration rule needs to set the code.
    Returns, for each N, the code, the VINT, the offset, the gain per code unit and the run's
    CPU seconds.
    """
    found = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for n in points:
            setting = model.calibrate(placed, n)
            if setting is None:
                raise SimulationError(f"calibration fails at N = {n}")
            vint = model.vint_for(placed, setting.band, n / TREF)
            found[n] = (setting.icp, vint, pool.submit(pump_zero, where, folder, cpu, f"pump_zero_n{n}", setting.icp,
                                                       vint, vbn, vbp, gain=True))
        return {n: dict(zip(("icp", "vint", "offset", "gain", "cpu"), (icp, vint, *future.result())))
                for n, (icp, vint, future) in found.items()}


def staircase(levels, hold, ramp=LEAK_RAMP):
    """PWL corners of a source that holds each level for hold with a ramp between, and each hold's end."""
    if len(levels) < 1 or hold <= 0 or ramp <= 0:
        raise SimulationError(f"a staircase of {len(levels)} levels held {hold:g} s with {ramp:g} s ramps")
    points, ends, time = [(0.0, levels[0])], [], 0.0
    for index, level in enumerate(levels):
        if index:
            time += ramp
            points.append((time, level))
        time += hold
        points.append((time, level))
        ends.append(time)
    return points, ends


def staircase_pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {level:.6g}" for time, level in points) + ")"


def held_currents(t, vint, current, levels, ends, hold, tolerance=LEAK_SETTLED):
    """Current of the forcing source at the end of every hold, each of which must have settled.

    A hold has settled when the current moved by no more than tolerance, or 1% of itself, over
    the hold's second half. VINT must sit at its level at the end.
    """
    t, vint, current = (np.asarray(column, dtype=float) for column in (t, vint, current))
    if t.ndim != 1 or t.size < 2 or vint.shape != t.shape or current.shape != t.shape:
        raise SimulationError("the leak wave is empty or its columns differ in length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vint)) and np.all(np.isfinite(current))):
        raise SimulationError("the leak wave holds NaN or Inf")
    if len(levels) != len(ends) or len(levels) < 1:
        raise SimulationError(f"{len(levels)} levels against {len(ends)} holds")
    if t[-1] < ends[-1] * (1 - 1e-6):
        raise SimulationError(f"the leak wave ends at {t[-1]:.4g} s, short of the last hold at {ends[-1]:.4g} s")
    readings = []
    for level, end in zip(levels, ends):
        held = np.interp(end, t, vint)
        if abs(held - level) > 1e-5:
            raise SimulationError(f"VINT sat at {held:.6f} V at the end of its hold, not at {level:.6f} V")
        last, middle = np.interp(end, t, current), np.interp(end - hold / 2, t, current)
        if abs(last - middle) > max(tolerance, 0.01 * abs(last)):
            raise SimulationError(f"at VINT {level:.4f} V the leak still moved by {abs(last - middle) * 1e9:.4f} nA "
                                  f"over the second half of its hold")
        readings.append(float(last))
    return np.array(readings)


def used_tops(code):
    """The cascode tops of the legs that ICP code turns on, as instances of the pump xcp."""
    return [f"n{side}{bit}t" for side in ("u", "d") for bit in range(4) if code >> bit & 1]


def locked_leak_deck(where, bias_lines, code, vpre_code, vint, output, cycles=LOCKED_CYCLES):
    """PFD and pump at ICP code, VINT held at vint, REF and DIV from one source so the error is zero.

    PRE is low with vpre_code on the resting DAC, and bias_lines set VBN and VBP. The run writes
    the forcing source's current, UP, DN and the channel current of every used leg's top. Returns
    the deck, the REF source's rising edge of every cycle, and the end of the run.
    """
    vdd = where["vdd"]
    edges = [LOCKED_FIRST + k * TREF for k in range(1, cycles + 1)]
    t_stop = edges[-1] + TREF / 2 + EDGE
    icp = "\n".join(f"vicp{bit} icp{bit} 0 {vdd * (code >> bit & 1):g}" for bit in range(4))
    dac_code = "\n".join(f"vvpre{bit} vpre{bit}_s 0 {vdd * (vpre_code >> bit & 1):g}\nrvpre{bit} vpre{bit}_s vpre{bit} 1k"
                          for bit in range(preset.BITS))
    bias_text = "\n".join(bias_lines)
    vectors = " ".join(["i(vforce) v(up) v(dn)"] + [f"@n.xcp.{top}[ids]" for top in used_tops(code)])
    deck = f"""* CINT leak in lock at code {code}, VINT {vint:.4f} V, {where['name']}
{preamble(where)}
vdd vdd 0 {vdd}
{bias_text}
vrefin refsrc 0 pulse(0 {vdd:g} {LOCKED_FIRST - EDGE / 2:.6g} {EDGE:g} {EDGE:g} {TREF / 2 - EDGE:.6g} {TREF:g})
rrefin refsrc refin 200
xrefbuf refin ref refb vdd 0 refbuf
cref_load ref 0 {{8f*cap_scale}}
rdivin refsrc div_in 200
ndiv_p divb div_in vdd vdd pmos_lvt l=20n nfin=3
ndiv_n divb div_in 0 0 nmos_lvt l=20n nfin=3
ndiv2_p div divb vdd vdd pmos_lvt l=20n nfin=8
ndiv2_n div divb 0 0 nmos_lvt l=20n nfin=8
vclr clr 0 pwl(0 {vdd:g} {LOCKED_FIRST + TREF / 2:.6g} {vdd:g} {LOCKED_FIRST + TREF / 2 + EDGE:.6g} 0)
xpfd ref div clr up upb dn dnb rst vdd 0 pfd
crst_load rst 0 {{2f*cap_scale}}
{icp}
{dac_code}
vpre_in pre_s 0 0
rpre pre_s pre 1k
xdac vpre5 vpre4 vpre3 vpre2 vpre1 vpre0 pre vpre vdd 0 vpre
xcp up upb dn dnb icp3 icp2 icp1 icp0 vbn vbp pre vpre vint vdd 0 cp
vforce vint 0 {vint:.6f}
{wire("refin", "div_in", "divb", "div", "clr", "pre", "vpre5", "vpre4", "vpre3", "vpre2", "vpre1", "vpre0", "vpre",
      "icp3", "icp2", "icp1", "icp0", "vint")}
* With the default trtol and charge tolerance the step fell to 1e-23 s at the first PFD edges,
* and a maximum step of 250 ps or more did the same after about 18 cycles.
.options method=trap trtol=1 chgtol=1e-16
.save {vectors}
.tran 1p {t_stop:.6g} 0 {LOCKED_MAX_STEP:g}
.control
run
wrdata {output} {vectors}
.endc
.end
"""
    return deck, edges, t_stop


def cycle_mean(t, wave, start, end):
    """Mean of wave from start to end, by the trapezoid rule on its own points."""
    inside = (t > start) & (t < end)
    times = np.concatenate([[start], t[inside], [end]])
    values = np.concatenate([[np.interp(start, t, wave)], wave[inside], [np.interp(end, t, wave)]])
    return float(np.trapezoid(values, times) / (end - start))


def locked_readings(t, current, up, dn, channels, edges, level):
    """Current into the held VINT by every path but the used legs' channels, one mean a REF cycle.

    current is the forcing source's, which takes what flows into VINT, and channels are the used
    tops' drain-to-source currents, whose drain is VINT. Each cycle runs half a period either side
    of its REF source edge, so its pulse and the used legs' recovery after it, the pump's own
    charge, fall in it whole and leave through the channels, and capacitive currents cancel over
    it. UP and DN must each rise once in every cycle.
    """
    columns = [np.asarray(column, dtype=float) for column in (t, current, up, dn, *channels)]
    t = columns[0]
    if t.ndim != 1 or t.size < 2 or any(column.shape != t.shape for column in columns):
        raise SimulationError("the locked leak wave is empty or its columns differ in length")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise SimulationError("the locked leak wave holds NaN or Inf")
    if not channels:
        raise SimulationError("no used leg's channel current in the locked leak wave")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise SimulationError(f"{edges.size} cycle edges, at least two rising ones needed")
    half = float(np.median(np.diff(edges))) / 2
    if t[0] > edges[0] - half or t[-1] < edges[-1] + half:
        raise SimulationError(f"the locked leak wave spans {t[0]:.4g} to {t[-1]:.4g} s, short of its cycles")
    rest = columns[1] + sum(columns[4:])
    rises = [measure.crossings(t, wave, level) for wave in columns[2:4]]
    readings = []
    for edge in edges:
        start, end = edge - half, edge + half
        for name, times in zip(("UP", "DN"), rises):
            count = np.count_nonzero((times >= start) & (times < end))
            if count != 1:
                raise SimulationError(f"{name} rose {count} times in the cycle of the edge at {edge:.4g} s, "
                                      "once expected")
        readings.append(cycle_mean(t, rest, start, end))
    return np.array(readings)


def settled_leak(readings, shown=LOCKED_SHOWN, tolerance=LEAK_SETTLED):
    """The leak out of CINT from the last shown cycle readings of the current into VINT.

    The leak is their mean with the sign turned. It may differ from the mean of the shown
    readings before them by no more than tolerance, or 1% of itself.
    """
    readings = np.asarray(readings, dtype=float)
    if readings.ndim != 1 or readings.size < 2 * shown or not np.all(np.isfinite(readings)):
        raise SimulationError(f"{readings.size} cycle readings, {2 * shown} finite ones needed")
    last, before = float(np.mean(readings[-shown:])), float(np.mean(readings[-2 * shown:-shown]))
    if abs(last - before) > max(tolerance, 0.01 * abs(last)):
        raise SimulationError(f"the leak in lock still moved by {abs(last - before) * 1e9:.4f} nA "
                              f"over its last {shown} cycles")
    return -last


def locked_leak(where, folder, cpu, bias_lines, code, vpre_code, vint, name):
    """CINT leak in A in lock at ICP code and VINT, positive out of CINT."""
    output = f"{name}.txt"
    deck, edges, t_stop = locked_leak_deck(where, bias_lines, code, vpre_code, vint, output)
    _, seconds = run(deck, name, folder, outputs=[output], tstop=t_stop, nice=cpu.nice)
    cpu.add(seconds)
    t, current, up, dn, *channels = read_wrdata(Path(folder) / output)
    if len(channels) != len(used_tops(code)):
        raise SimulationError(f"{name}: {len(channels)} channel currents for {len(used_tops(code))} used tops")
    return settled_leak(locked_readings(t, current, up, dn, channels, edges, where["vdd"] / 2))


def leak_deck(where, points, vbn, vbp, output):
    """VINT held by a source at each of points, (VPRE code, VINT) pairs, with the pump and preset switch off.

    PRE is low, so the DAC rests as it does in the tile with that code on its inputs, and UP and
    DN are held off. Returns the deck and the end of every hold.
    """
    vdd = where["vdd"]
    steps, ends = staircase([vint for _, vint in points], LEAK_HOLD)
    codes = [code for code, _ in points]
    icp = "\n".join(f"vicp{bit} icp{bit} 0 {vdd * (model.ICP_CAL >> bit & 1):g}" for bit in range(4))
    sources = []
    for bit in range(preset.BITS):
        levels = [vdd * (code >> bit & 1) for code in codes]
        bit_steps, _ = staircase(levels, LEAK_HOLD)
        sources.append(f"vvpre{bit} vpre{bit}_s 0 {staircase_pwl(bit_steps)}\nrvpre{bit} vpre{bit}_s vpre{bit} 1k")
    sources = "\n".join(sources)
    deck = f"""* CINT leak with the preset off, {where['name']}
{preamble(where)}
vdd vdd 0 {vdd}
vpre_in pre_s 0 0
rpre pre_s pre 1k
{sources}
xdac vpre5 vpre4 vpre3 vpre2 vpre1 vpre0 pre vpre vdd 0 vpre
vup up 0 0
vupb upb 0 {vdd:g}
vdn dn 0 0
vdnb dnb 0 {vdd:g}
{icp}
vbn vbn_src 0 {vbn:.6f}
rbn vbn_src vbn 1k
vbp vbp_src 0 {vbp:.6f}
rbp vbp_src vbp 1k
xcp up upb dn dnb icp3 icp2 icp1 icp0 vbn vbp pre vpre vint vdd 0 cp
vforce vint 0 {staircase_pwl(steps)}
{wire("pre", "vpre5", "vpre4", "vpre3", "vpre2", "vpre1", "vpre0", "vpre", "vbn", "vbp", "up", "upb", "dn", "dnb",
       "icp3", "icp2", "icp1", "icp0", "vint")}
* trap rings in CINT's current after every ramp, gear does not
.options method=gear
.tran 1n {ends[-1]:.9g} 0 {LEAK_MAX_STEP:g}
.control
run
wrdata {output} v(vint) i(vforce)
.endc
.end
"""
    return deck, ends


def worst_leak(vints, currents):
    """The largest leak out of CINT over the held levels, from the forcing source's current.

    The source feeds what leaks out of VINT, so its current is the leak with the sign turned.
    A leak into CINT comes out negative, and the one of largest size is kept either way.
    """
    vints = np.asarray(vints, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if vints.ndim != 1 or vints.shape != currents.shape or vints.size < 2:
        raise SimulationError("the leak points are missing or their columns differ in length")
    if not (np.all(np.isfinite(vints)) and np.all(np.isfinite(currents))):
        raise SimulationError("the leak points hold NaN or Inf")
    leaks = -currents
    return float(leaks[np.argmax(np.abs(leaks))])


def leak(where, folder, cpu, dac_volts, vbn, vbp):
    """CINT leak in A, the largest at the inner preset codes' ends and middle, each at its own VINT."""
    low, high = model.INNER_MARGIN, model.DAC_CODES - 1 - model.INNER_MARGIN
    points = [(code, float(dac_volts[code])) for code in (low, (low + high) // 2, high)]
    deck, ends = leak_deck(where, points, vbn, vbp, "leak.txt")
    _, seconds = run(deck, "leak", folder, outputs=["leak.txt"], tstop=ends[-1], nice=cpu.nice)
    cpu.add(seconds)
    t, vint, current = read_wrdata(Path(folder) / "leak.txt")
    levels = [vint_level for _, vint_level in points]
    return worst_leak(levels, held_currents(t, vint, current, levels, ends, LEAK_HOLD))


def dac(where, folder, cpu):
    """VINT of every VPRE code, and the time constant of VINT settling through the preset switch."""
    _, seconds = run(preset.static_deck(where, range(preset.CODES), False, "curve.txt"), "curve", folder,
                     outputs=["curve.txt"])
    cpu.add(seconds)
    volts = preset.read_rows(Path(folder) / "curve.txt", preset.CODES)[0]
    if np.any(np.diff(volts) <= 0):
        raise SimulationError("the preset DAC is not monotonic")

    # full-scale step down, read 8 REF cycles after PRE rises
    start, wait = volts[-1], model.PRESET_WAIT * TREF
    t_stop = preset.T_PRE + wait + 1e-9
    _, seconds = run(preset.settle_deck(where, 0, start, t_stop, "settle.txt"), "settle", folder,
                     outputs=["settle.txt"], tstop=t_stop)
    cpu.add(seconds)
    t, pre, vint = read_wrdata(Path(folder) / "settle.txt")
    rises = measure.crossings(t, pre, where["vdd"] / 2)
    if len(rises) != 1:
        raise SimulationError("PRE did not rise once in the preset settling run")
    left = abs(np.interp(rises[0] + wait, t, vint) - volts[0])
    if left <= 0 or left >= abs(start - volts[0]):
        raise SimulationError("VINT did not settle towards its code in the preset run")
    return volts, wait / np.log(abs(start - volts[0]) / left)


def inner_vint(dac):
    return dac[model.INNER_MARGIN], dac[model.DAC_CODES - 1 - model.INNER_MARGIN]


def band_ends(where, folder, cpu, band, dac, vbn, ratio=LOW_END_RATIO):
    """Ring points of one band at both inner preset limits, the upper one first.

    The lower run is sized from the upper one's frequency times ratio, a low estimate of the
    band's own ratio, so it is long enough the first time. Returns rows of (vint, iring, freq).
    """
    low, high = inner_vint(dac)
    upper = ring_point(where, folder, cpu, band, high, vbn, guess=3.6e9 / (1 + 0.14 * band))
    lower = ring_point(where, folder, cpu, band, low, vbn, guess=upper["freq"] * ratio)
    return [(low, lower["iring"], lower["freq"]), (high, upper["iring"], upper["freq"])]


def pulled_share(base, pulled, slope, pull=PULL):
    """Share of IPROP that reaches the ring, as the model's ring slope dF/dIRING must carry it.

    The model moves the ring along its VINT table by the share times IPROP, so the share is the
    pulled run's frequency gain over that slope rather than its current gain. At the top of band 0
    at ss a ring current moved by IPROP raises the frequency about 11% less than the same current
    moved by VINT, and the current gain put Kp 15% above a THCP kick into the transistor ring.
    """
    gain = (pulled["freq"] - base["freq"]) / pull
    if not (np.isfinite(gain) and np.isfinite(slope)) or gain <= 0 or slope <= 0:
        raise SimulationError(f"ring gain on IPROP {gain:.3g} Hz/A over a table slope of {slope:.3g} Hz/A")
    return float(gain / slope)


def calibrated(figures, measure_band, n):
    """The logic's setting for point n on figures(), measuring each band the search asks for.

    Returns None where no band reaches the target.
    """
    for _ in range(model.BANDS):
        try:
            return model.calibrate(figures(), n)
        except model.ModelError as error:
            missing = re.search(r"band (\d+) was not characterised", str(error))
            if not missing:
                raise
            measure_band(int(missing.group(1)))
    return None


def characterise(where, folder, cpu, points=model.POINTS, levels=None, all_bands=False, on_rings=None):
    """Blocks at the corner: DAC, ring tables, THCP gains, pump and PFD, from transistor runs.

    levels are the settled bias levels where the caller has run the bias already. With
    all_bands, every band is measured up front, four runs at a time, instead of each band
    the search probes as it asks for it. on_rings, where given, is called with the blocks as
    soon as the ring tables are complete, before the THCP and pump runs end and, where every
    point is locked first, before they start; those blocks carry nominal THCP and pump
    figures. Every run takes the priority that cpu.nice holds when it starts.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=1) as pool:
        preset_dac = pool.submit(dac, where, folder, cpu)
        levels = levels or bias(where, folder, cpu)
        volts, tau = preset_dac.result()
    vbn = levels["vbn"]

    # The logic's band search is run on the model, and each band that it probes is measured
    # at both inner preset limits the first time it asks for it.
    table = {band: [] for band in range(model.BANDS)}

    def blocks_from(k_prop, **figures):
        bands = [model.Band(*(np.array(column) for column in zip(*sorted(table[band])))) if table[band] else None
                 for band in range(model.BANDS)]
        nominal = model.Blocks.nominal()
        values = {name: getattr(nominal, name) for name in
                  ("thcp_gain", "thcp_limit", "thcp_offset", "t_reset", "ref_high", "pump_up", "pump_dn",
                   "cint_leak")}
        values.update(figures)
        return model.Blocks(bands=tuple(bands), k_prop=k_prop, cint=cint(where), dac=volts, dac_tau=tau,
                            corner=where["name"], **values)

    def measure_band(band):
        table[band] += band_ends(where, folder, cpu, band, volts, vbn)

    if all_bands:
        with ThreadPoolExecutor(max_workers=4) as pool:
            list(pool.map(measure_band, range(model.BANDS)))
    else:
        measure_band(0)

    operating = {}
    k_prop = {}

    def lock_point(n):
        setting = calibrated(lambda: blocks_from(4.0), measure_band, n)
        if setting is None:
            raise SimulationError(f"no band reaches {n / TREF / 1e9:g} GHz at the upper inner preset")

        # the ring around the lock VINT, and the share of IPROP that reaches it
        # Within the lock span the table holds only the lock runs, which share one length. A
        # probe point from a run of another length sits a few microamps off, and so close to the
        # lock runs that the ring gain between them is lost in it.
        vint = model.vint_for(blocks_from(4.0), setting.band, n / TREF)
        table[setting.band] = clear_span(table[setting.band], vint)

        # The share is a difference of a few tens of megahertz on 4 GHz, so it comes from a pair
        # of runs of the same length at the same VINT, never from the table. The four runs share
        # nothing, so they go side by side.
        with ThreadPoolExecutor(max_workers=4) as pool:
            futures = [pool.submit(ring_point, where, folder, cpu, setting.band, vint + offset, vbn, pull, n / TREF)
                       for offset, pull in ((-LOCK_SPAN / 2, 0.0), (LOCK_SPAN / 2, 0.0), (0.0, 0.0), (0.0, PULL))]
            below, above, base, pulled = (future.result() for future in futures)
        if base["tstop"] != pulled["tstop"]:
            raise SimulationError(f"the pulled ring run at {n / TREF / 1e9:g} GHz had another length")
        table[setting.band] += [(vint - LOCK_SPAN / 2, below["iring"], below["freq"]),
                                (vint + LOCK_SPAN / 2, above["iring"], above["freq"]),
                                (vint, base["iring"], base["freq"])]
        lock = model.vint_for(blocks_from(4.0), setting.band, n / TREF)
        k_prop[n] = pulled_share(base, pulled, model.ring_slopes(blocks_from(4.0), setting.band, lock)[0])
        operating[n] = (setting.band, vint, above["iramp"])

    # pump, PFD and THCP at their points' lock VINT
    # Those points are locked first, so the pump and THCP runs go beside the other points' ring
    # runs, one ngspice each.
    fastest = max(points)
    leads = {n: lead for n, lead in THCP_LEADS.items() if n in points} or {fastest: THCP_LEADS[max(THCP_LEADS)]}
    first = [fastest] + [n for n in leads if n != fastest]
    for n in first:
        lock_point(n)
    if on_rings and all(n in operating for n in points):
        on_rings(blocks_from(4.0))
        on_rings = None
    with ThreadPoolExecutor(max_workers=1 + len(leads)) as pool:
        pumped = pool.submit(pump, where, folder, cpu, operating[fastest][1], vbn, levels["vbp"])
        sampled = {}
        for n, lead in leads.items():
            ring_band, lock_vint, iramp = operating[n]
            sampled[lead] = (iramp, pool.submit(thcp_gain, where, folder, cpu, lead, ring_band, lock_vint, vbn))
        # a few seconds, queued behind the pump
        leaked = pool.submit(leak, where, folder, cpu, volts, vbn, levels["vbp"])
        for n in points:
            if n not in operating:
                lock_point(n)
        if on_rings:
            on_rings(blocks_from(4.0))
        figures = pumped.result() | {"cint_leak": leaked.result()}
        results = {lead: (iramp, future.result()) for lead, (iramp, future) in sampled.items()}
    pulse = levels["ref_high"] - figures["t_reset"]
    per_amp = {}
    limits = []
    offsets = []
    for lead, (iramp, result) in results.items():
        per_amp[lead] = result["charge_gain"] / pulse / iramp
        limits.append(result["charge_limit"] / (pulse - 0.4e-9))
        offsets.append(result["offset"])
    leads = sorted(per_amp)
    if len(leads) == 1:
        leads.append(leads[0] * 2)
        per_amp[leads[1]] = per_amp[leads[0]]
    gain = {}
    for n in model.POINTS:
        lead = 2 * TREF / n
        ramp = operating[n][2] if n in operating else operating[fastest][2]
        gain[n] = float(np.interp(lead, leads, [per_amp[x] for x in leads])) * ramp

    shares = {operating[n][0]: k for n, k in k_prop.items()}
    blocks = blocks_from(shares, thcp_gain=gain, thcp_limit=min(limits), thcp_offset=offsets[0],
                         t_reset=figures["t_reset"], ref_high=levels["ref_high"], pump_up=figures["pump_up"],
                         pump_dn=figures["pump_dn"], cint_leak=figures["cint_leak"])

    # pump zero at every point's own code, once the unit currents have placed the points
    zeros = pump_zeros(where, folder, cpu, blocks, points, vbn, levels["vbp"])
    blocks = replace(blocks, pump_offset={n: zero["offset"] for n, zero in zeros.items()},
                     pump_gain={n: zero["gain"] for n, zero in zeros.items()})
    return blocks, {"k_prop": k_prop, "operating": operating, "pump_offset": figures["pump_offset"],
                    "pump_zeros": zeros, "thcp_offsets": offsets, **levels}
