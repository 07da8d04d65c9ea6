"""Oscillator bench: ring, V2I and div2 over every band at both ends of the VINT window, and at the logic's inner preset codes."""

import csv
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk.model import DAC_CODES, INNER_MARGIN  # noqa: E402
from tileclk.spice import CpuLog, SimulationError, corner, measures, preamble, read_wrdata, run  # noqa: E402

VINT_LOW = 0.2
VINT_HIGH = 0.45
BANDS = range(16)
EN_RISE = 50e-12
SETTLE = 0.8e-9
DIV2_TOLERANCE = 0.005
SETTLED_TOLERANCE = 0.005
TREF = 4e-9
BIAS_RUN = 1e-6
BIAS_AVERAGE = 25 * TREF
LATCH_PULSE = (1.0e-9, 1.2e-9)

# reach: the fastest band at the upper inner preset code and the slowest at the lower one
REACH_HIGH = (0, DAC_CODES - 1 - INNER_MARGIN)
REACH_LOW = (BANDS[-1], INNER_MARGIN)
ICP_HELD = 8

# Ring runs first try quick solver settings: a maximum step of a 250th of the
# period between 2 and 3 ps, and an operating point found by source stepping
# alone, which is where ngspice ends up at tt after two failed gmin ramps. The
# ring runs at the maximum step throughout, so the step sets both the CPU and
# the error, which grows as the square of step over period (0.03% at 2 ps and
# 4.6 GHz). A run whose step was more than STEP_SLACK times the one its own
# period gives is repeated at that step. Any run that fails with the quick
# settings is made again with the plain settings.
QUICK_STEPS = 250
QUICK_STEP_RANGE = (2e-12, 3e-12)
STEP_SLACK = 1.25
PLAIN = {"step": 1e-12, "options": ""}

# bias run from a conducting start
BIAS_SHORT_RUN = 600e-9
BIAS_SETTLED_TOLERANCE = 5e-4

# Run sizing. A point runs for EN_RISE + SETTLE + PERIODS ring periods, the
# period taken from the points measured before it. The last div2 edge comes
# at most four periods after the settle, so the extra half period and the
# margin absorb an estimate a little short of the real period.
PERIODS = 4.5
PERIOD_MARGIN = 0.03
FIRST_BAND_STEP = 0.25
FIRST_GUESS_HZ = 1.0e9

NAMES = ["ring1", "ring2", "ring3", "div1", "div2", "iring", "iv2i", "iramp", "vprop", "vintavg"]


def period_estimate(periods, band, vint):
    """Ring period to size the run at one band and VINT, from the periods measured before it, in s.

    The low end of the window runs first, band by band. Its estimate is the larger of two: the
    step from the two bands before carried on (never faster than the band before), and the sum
    of the increments that the bank's bits gave alone, a bit not yet seen alone counting twice
    the bit below it. The second holds when the bits are wired out of order. At the high end a
    band is scaled from its own low end by the ratio of the band before. The first band starts
    from FIRST_GUESS_HZ at the low end and from its own low end at the high end.
    """
    if band == 0:
        return 1 / FIRST_GUESS_HZ if vint == VINT_LOW else periods[0, VINT_LOW]
    if vint == VINT_HIGH:
        ratio = periods[band - 1, VINT_HIGH] / periods[band - 1, VINT_LOW]
        return periods[band, VINT_LOW] * ratio * (1 + PERIOD_MARGIN)

    base = periods[0, vint]
    increments = []
    for bit in range(4):
        weight = 1 << bit
        if weight < band:
            increments.append(periods[weight, vint] - base)
        else:
            increments.append(2 * increments[-1] if increments else base * FIRST_BAND_STEP)
    summed = base + sum(increment for bit, increment in enumerate(increments) if band >> bit & 1)
    if band == 1:
        return summed
    before = periods[band - 1, vint]
    carried = max(before, 2 * before - periods[band - 2, vint])
    return max(summed, carried) * (1 + PERIOD_MARGIN)


def reach_estimate(periods, band, code, vdd):
    """Ring period to size the run at one band and preset code, from the band's two window ends, in s.

    The code's VINT is taken as the DAC's nominal curve gives it (0.2 to 0.45 V at 0.7 V, both
    ends scaling with the supply), and the period is interpolated linearly in VINT.
    """
    vint = (0.2 + 0.25 * code / (DAC_CODES - 1)) * vdd / 0.7
    low, high = periods[band, VINT_LOW], periods[band, VINT_HIGH]
    share = (vint - VINT_LOW) / (VINT_HIGH - VINT_LOW)
    return (low + (high - low) * min(max(share, 0.0), 1.0)) * (1 + PERIOD_MARGIN)


def quick_solver(period):
    low, high = QUICK_STEP_RANGE
    return {"step": min(max(period / QUICK_STEPS, low), high), "options": " gminsteps=0"}


def band_sources(band, vdd):
    return "\n".join(f"vb{bit} b{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(3, -1, -1))


def bias_deck(where, output, length=BIAS_RUN, conducting=False):
    """refbuf and the bias cell from REF for long enough to settle, with a copy of the VBN diode as a sense."""
    vdd = where["vdd"]
    start = ""
    if conducting:
        # Gates at mid-rail and the core source low put the beta multiplier into
        # conduction at once, which skips the start-up. The values are only a
        # start, and the run settles to the cell's own current from there.
        start = f".ic v(xbias.gatep)={vdd / 2:.6g} v(xbias.gaten)={vdd / 2:.6g} v(xbias.src)=0\n"
    return f"""* bias unit current for the osc bench, {where['name']}
{preamble(where)}
vdd vdd 0 {vdd}
vrefin refsrc 0 pulse(0 {vdd} 1n 20p 20p {TREF / 2 - 20e-12:.6g} {TREF:g})
rrefin refsrc refin 200
cw_refin refin 0 {{0.15f*wire_scale}}
xrefbuf refin ref refb vdd 0 refbuf
cref_load ref 0 {{8f*cap_scale}}
xbias ref refb vdd vbn vbp vdd 0 bias
vsense sense 0 {vdd / 2:.6g}
nsense sense vbn 0 0 nmos_lvt l=40n nfin=4
{start}.options method=trap
.tran 10p {length:g} {length - BIAS_AVERAGE:g} 5p
.control
run
wrdata {output} i(vsense)
.endc
.end
"""


def window_mean(time, value, start, stop):
    """Time average of a sampled signal from start to stop, with linear interpolation at both ends."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(v, t) / (stop - start))


def delivered_current(path):
    """Time average of the current that a sense source delivers to the circuit, from its wrdata file, in A."""
    time, current = read_wrdata(path)
    return -float(np.trapezoid(current, time) / (time[-1] - time[0]))


def current_drift(path, cycles=12):
    """Relative change of the delivered current between the last two spans of that many REF cycles."""
    time, current = read_wrdata(path)
    end = time[-1]
    if end - 2 * cycles * TREF < time[0]:
        raise SimulationError(f"{path}: shorter than {2 * cycles} REF cycles")
    first = window_mean(time, current, end - 2 * cycles * TREF, end - cycles * TREF)
    second = window_mean(time, current, end - cycles * TREF, end)
    if first == 0:
        raise SimulationError(f"{path}: no sense current")
    return second / first - 1


def bias_unit(where, folder, conducting=False):
    """Unit current that the corner's bias cell settles to, and the CPU seconds it took.

    With conducting, the cell starts in conduction and runs for BIAS_SHORT_RUN. When the sense
    current of the last 12 REF cycles differs from that of the 12 before by BIAS_SETTLED_TOLERANCE
    or more, the full run from power-up is made instead.
    """
    output = Path(folder) / "bias.dat"
    seconds = 0.0
    if conducting:
        deck_text = bias_deck(where, output.name, BIAS_SHORT_RUN, conducting=True)
        _, seconds = run(deck_text, "osc_bias_start", folder, outputs=[output.name], tstop=BIAS_SHORT_RUN)
        drift = current_drift(output)
        if abs(drift) < BIAS_SETTLED_TOLERANCE:
            return checked_unit(delivered_current(output)), seconds
        print(f"osc: bias still moving by {100 * drift:+.3f}% after {BIAS_SHORT_RUN * 1e9:.0f} ns, "
              "running from power-up", file=sys.stderr)
    _, more = run(bias_deck(where, output.name), "osc_bias", folder, outputs=[output.name], tstop=BIAS_RUN)
    return checked_unit(delivered_current(output)), seconds + more


def checked_unit(unit):
    if not 1e-6 < unit < 100e-6:
        raise SimulationError(f"bias unit current of {unit:.3g} A, the bias did not start")
    return unit


def preset_path(where, code):
    """VINT from the preset DAC at a code through the pump's preset switch, the pump held off.

    Every control input comes through 1 kohm, as the loop decks drive them.
    """
    vdd = where["vdd"]
    levels = {f"vpre{bit}": code >> bit & 1 for bit in range(5, -1, -1)}
    levels |= {f"icp{bit}": ICP_HELD >> bit & 1 for bit in range(3, -1, -1)}
    levels |= {"pre": 1, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    lines = []
    for name, level in levels.items():
        lines += [f"v{name} {name}_s 0 {vdd * level:g}", f"r{name} {name}_s {name} 1k",
                  f"cw_{name} {name} 0 {{0.15f*wire_scale}}"]
    return "\n".join(lines + [
        f"ibp vbp 0 {where['iunit']:.6g}",
        "nbp vbp vbp vdd vdd pmos_lvt l=40n nfin=4",
        "xdac vpre5 vpre4 vpre3 vpre2 vpre1 vpre0 pre vpre vdd 0 vpre",
        "xcp up upb dn dnb icp3 icp2 icp1 icp0 vbn vbp pre vpre vint vdd 0 cp",
    ])


def deck(where, band, vint, tstop, settle=SETTLE, pull=0.0, solver=PLAIN, code=None):
    vdd = where["vdd"]
    half = vdd / 2
    after = EN_RISE + settle
    source = preset_path(where, code) if code is not None else f"vvint vint 0 {vint:.6g}"
    title = f"preset code {code}" if code is not None else f"vint {vint:.6g}"
    return f"""* osc bench, band {band}, {title}
{preamble(where)}
* supplies, and VBN from the bias cell's own unit current
vdd vdd 0 {vdd}
vring vdd_ring 0 {vdd}
vv2i vdd_v2i 0 {vdd}
ibias vdd vbn {where['iunit']:.6g}
nbias vbn vbn 0 0 nmos_lvt l=40n nfin=4
{source}
vramp iramp 0 0.2
ipull iprop 0 {pull:.6g}
ven en_source 0 pulse(0 {vdd} {EN_RISE} 20p 20p 1 2)
ren en_source en 200
{band_sources(band, vdd)}

* blocks
xv2i vint iprop iramp vbn en vcp vcn vdd_v2i 0 v2i
xring vcp vcn b3 b2 b1 b0 en p0 p1 p2 p3 n0 n1 n2 n3 vdd_ring 0 ring
xdiv2 p3 q qb vdd 0 div2

* next-stage loads
nbuf_p buf n3 vdd vdd pmos_lvt l=20n nfin=2
nbuf_n buf n3 0 0 nmos_lvt l=20n nfin=2
nq_p qload q vdd vdd pmos_lvt l=20n nfin=2
nq_n qload q 0 0 nmos_lvt l=20n nfin=2
cw_en en 0 {{0.15f*wire_scale}}
cw_iprop iprop 0 {{0.15f*wire_scale}}
cw_buf buf 0 {{1f*wire_scale}}
cw_qload qload 0 {{1f*wire_scale}}

.options method=trap{solver['options']}
.tran 1p {tstop:.4g} 0 {solver['step']:.3g}

.control
run
meas tran ring1 when v(p3)={half} rise=1 td={after:.4g}
meas tran ring2 when v(p3)={half} rise=2 td={after:.4g}
meas tran ring3 when v(p3)={half} rise=3 td={after:.4g}
meas tran div1 when v(q)={half} rise=1 td={after:.4g}
meas tran div2 when v(q)={half} rise=2 td={after:.4g}
meas tran iring avg i(vring) from=$&ring1 to=$&ring3
meas tran iv2i avg i(vv2i) from=$&ring1 to=$&ring3
meas tran iramp avg i(vramp) from=$&ring1 to=$&ring3
meas tran vprop avg v(iprop) from=$&ring1 to=$&ring3
meas tran vintavg avg v(vint) from=$&ring1 to=$&ring3
.endc
.end
"""


def latch_deck(where, tstop, hold=".ic"):
    vdd = where["vdd"]
    full = 0.8 * vdd
    levels = [vdd, 0, vdd, 0]
    start = " ".join(f"v(p{i})={level} v(n{i})={level}" for i, level in enumerate(levels))
    body = deck(where, 15, VINT_LOW, tstop, solver=PLAIN).split("\n.control")[0]
    low, release = LATCH_PULSE
    pulse = f"pwl(0 {vdd} {low:.4g} {vdd} {low + 20e-12:.4g} 0 {release - 20e-12:.4g} 0 {release:.4g} {vdd})"
    body = body.replace(f"pulse(0 {vdd} {EN_RISE} 20p 20p 1 2)", pulse)
    return f"""{body}
* Both rails start in the common-mode latch with the enable high. The latch
* holds until the enable pulse parts the stages.
{hold} {start}

.control
run
let split = v(p3) - v(n3)
meas tran apart when split=-{full:.4g} cross=1
meas tran recover when split={full:.4g} rise=1 td=$&apart
.endc
.end
"""


def latch_recovery(where, folder, tstop):
    """Time from the end of the enable pulse until the ring runs again, and the CPU seconds.

    The latch levels go to the operating point as initial conditions. At tt and 0 C that
    operating point fails in every stepping mode, so a failed one is tried again with the same
    levels as node sets, from which the solver settles into the latch by itself. Either way a
    ring that parts before the pulse never started in the latch, and the run fails.
    """
    cpu = 0.0
    log = Path(folder) / "osc_latch.log"
    for hold in (".ic", ".nodeset"):
        try:
            text, seconds = run(latch_deck(where, tstop, hold), "osc_latch", folder)
        except SimulationError as error:
            cpu += error.cpu
            failed_start = log.exists() and "operating point could not be simulated" in log.read_text()
            if hold == ".ic" and failed_start:
                continue
            raise SimulationError(str(error), cpu) from None
        cpu += seconds
        m = measures(text, ["apart", "recover"])
        if m["apart"] < LATCH_PULSE[0]:
            raise SimulationError(f"the ring parted at {m['apart'] * 1e9:.3f} ns, before the enable pulse", cpu)
        return m["recover"] - LATCH_PULSE[1], cpu
    raise SimulationError("no latch run", cpu)


def short_run_period(log):
    """Ring period from the first two edges of a run that ended too early, or None."""
    try:
        m = measures(log.read_text(), ["ring1", "ring2"])
    except (OSError, SimulationError):
        return None
    period = m["ring2"] - m["ring1"]
    return period if period > 0 else None


def measure_point(where, folder, band, vint, period, step_period=0.0, code=None):
    """Ring and div2 frequencies, supply currents and IPROP voltage at one band and VINT.

    With code, VINT comes from the preset DAC at that code instead, and vint only names the run.

    period only sizes the run, and step_period (a period expected to be no longer) sets the
    quick step. A run that ends before its last edge is repeated, sized from the edges it did
    reach or else twice as long. A ring that has not settled is run again with twice the
    settling time, and one measured at a step too coarse for its own period at the right step.
    """
    name = f"osc_b{band:02d}_code{code:02d}" if code is not None else f"osc_b{band:02d}_v{round(vint * 1e5):05d}"
    log = Path(folder) / f"{name}.log"
    cpu = 0.0
    settle = SETTLE
    solver = quick_solver(step_period)
    stretched = False
    for attempt in range(5):
        tstop = EN_RISE + settle + PERIODS * period
        try:
            text, seconds = run(deck(where, band, vint, tstop, settle, solver=solver, code=code), name, folder)
        except SimulationError as error:
            cpu += error.cpu
            text = log.read_text() if log.exists() else ""
            short = "Error: measure" in text and "Timestep" not in text
            if attempt < 4 and short:
                seen = short_run_period(log)
                period = max(2 * period if seen is None else seen * (1 + PERIOD_MARGIN), 1.1 * period)
                continue
            # A quick run now and then stops with "Timestep too small": mid-run on a
            # BSIM-CMG charge (seen at 4 ps), and at 2 ps on its very last step, where
            # ngspice cuts the step to land on tstop. It is made again at 2 ps and 3% longer, and
            # with the plain settings after that.
            if solver is not PLAIN and not stretched and "Timestep too small" in text:
                stretched = True
                period *= 1 + PERIOD_MARGIN
                solver = quick_solver(0.0)
                continue
            if solver is not PLAIN:
                solver = PLAIN
                continue
            raise
        cpu += seconds
        m = measures(text, NAMES)
        periods = (m["ring2"] - m["ring1"], m["ring3"] - m["ring2"])
        fitting = quick_solver(sum(periods) / 2)
        if solver is not PLAIN and solver["step"] > STEP_SLACK * fitting["step"]:
            solver = fitting
            continue
        if abs(periods[1] - periods[0]) / periods[1] < SETTLED_TOLERANCE:
            break
        settle *= 2
    else:
        raise SimulationError(f"{name}: the ring did not reach a steady frequency")
    return {
        "band": band,
        "vint": vint if code is None else m["vintavg"],
        "f_ring": 2 / (m["ring3"] - m["ring1"]),
        "f_div2": 2 / (m["div2"] - m["div1"]),
        "iring": -m["iring"],
        "iv2i": -m["iv2i"],
        "iramp": m["iramp"],
        "vprop": m["vprop"],
        "cpu": cpu,
    }


def overlap_pct(ends):
    """Least overlap of adjacent bands as a share of the narrower band's span, in %."""
    spans = []
    for band in BANDS:
        pair = (ends[band, VINT_LOW], ends[band, VINT_HIGH])
        spans.append((min(pair), max(pair)))
    least = None
    for band in BANDS[:-1]:
        (bottom_a, top_a), (bottom_b, top_b) = spans[band], spans[band + 1]
        narrower = min(top_a - bottom_a, top_b - bottom_b)
        if narrower <= 0:
            raise SimulationError(f"band {band} or {band + 1} does not tune with VINT")
        share = 100 * (min(top_a, top_b) - max(bottom_a, bottom_b)) / narrower
        least = share if least is None else min(least, share)
    return least


def main():
    where = corner()
    folder = where["dir"]
    cpu = CpuLog()

    # VBN as the corner's bias cell makes it
    unit, seconds = bias_unit(where, folder, conducting=True)
    cpu.add(seconds)
    where = dict(where, iunit=unit)

    # Every band at both window ends, each run sized from the points before it. The high end
    # of a band needs only its own low end and the band before, so the two ends run as two
    # sweeps side by side, the high one a band behind.
    periods = {}
    measured = threading.Condition()

    def sweep(vint):
        found = []
        for band in BANDS:
            with measured:
                measured.wait_for(lambda: vint == VINT_LOW or (band, VINT_LOW) in periods)
                if periods.get((band, VINT_LOW), 0.0) is None:
                    raise SimulationError(f"band {band} was not measured at the low end")
                estimate = period_estimate(periods, band, vint)
                before = [periods[other, vint] for other in (band - 1, band - 2) if other >= 0]
            # the step from the shortest of the estimate and the two bands before, 2 ps for band 0
            step_period = min([estimate] + before) if before else 0.0
            try:
                point = measure_point(where, folder, band, vint, estimate, step_period)
            except BaseException:
                # a failed point wakes the other sweep, which then stops
                with measured:
                    periods[band, vint] = None
                    measured.notify_all()
                raise
            cpu.add(point["cpu"])
            with measured:
                periods[band, vint] = 1 / point["f_ring"]
                measured.notify_all()
            found.append(point)
        return found

    # The low sweep ends a band ahead of the high one, so the latch run and the two reach runs
    # follow it while the high sweep measures its last bands.
    tstop = LATCH_PULSE[1] + 2.5e-9
    with ThreadPoolExecutor(max_workers=1) as pool:
        high = pool.submit(sweep, VINT_HIGH)
        points = sweep(VINT_LOW)
        recover, seconds = latch_recovery(where, folder, tstop)
        cpu.add(seconds)
        reach = {}
        for band, code in (REACH_HIGH, REACH_LOW):
            with measured:
                measured.wait_for(lambda: (band, VINT_HIGH) in periods)
                if periods[band, VINT_HIGH] is None:
                    raise SimulationError(f"band {band} was not measured at the high end")
                estimate = reach_estimate(periods, band, code, where["vdd"])
                shortest = periods[band, VINT_HIGH]
            reach[band, code] = measure_point(where, folder, band, None, estimate, shortest, code=code)
            cpu.add(reach[band, code]["cpu"])
        points += high.result()
    points.sort(key=lambda point: (point["band"], point["vint"]))

    with open(folder / f"osc_{where['name']}.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["band", "vint", "f_ghz", "iring_ma"])
        for point in points:
            table.writerow([point["band"], point["vint"], f"{point['f_ring'] / 1e9:.5f}", f"{point['iring'] * 1e3:.4f}"])

    ends = {(point["band"], point["vint"]): point["f_ring"] for point in points}
    frequencies = [point["f_ring"] for point in points]
    div2_error = max(abs(point["f_div2"] / point["f_ring"] - 1) for point in points)

    print(f"bias_unit_ua = {unit * 1e6:.3f}")
    print(f"f_low_ghz = {min(frequencies) / 1e9:.4f}")
    print(f"f_high_ghz = {max(frequencies) / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap_pct(ends):.2f}")
    print(f"div2_error_pct = {100 * div2_error:.3f}")
    print(f"latch_recover_ns = {recover * 1e9:.4f}")
    for label, (band, code) in (("high", REACH_HIGH), ("low", REACH_LOW)):
        print(f"reach_{label}_ghz = {reach[band, code]['f_ring'] / 1e9:.4f}")
        print(f"reach_{label}_vint_v = {reach[band, code]['vint']:.4f}")
    print(cpu.line())

    if div2_error > DIV2_TOLERANCE:
        print(f"div2 disagrees with the ring by {100 * div2_error:.2f}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
