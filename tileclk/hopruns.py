"""Hop bench runs: the points' codes from ring and block runs, the hop deck on transistors, its periods and errors."""

from dataclasses import replace

import numpy as np

from . import blocks, loopruns, measure, model, spice

TREF = model.TREF

STEP = 2e-12

# hops as (old N, new N). The 2.0 to 2.5 GHz hop closes and opens bank bits at every corner on
# the model bench's codes (9 to 6 at tt), so it carries the two-step band change.
HOPS = {"up": (10, 14), "down": (16, 14), "mixed": (8, 10)}

# Timeline. The ring starts at the old point with the divider running, and the hop's first
# cycle starts on REF rise START. The logic's outputs move CLOCK_TO_Q after the REFIN rise.
# The ring runs steady from its second period after the enable, so the hop can begin on the
# first REF rise (1 ns) with the ring enabled just after time zero. The deck runs CLOSING REF
# cycles of the closed loop past the release, up to just after the DIV edge of the last one.
T_ENABLE = 50e-12
T_DIVIDER = 0.6e-9
START = 0
CLOCK_TO_Q = 100e-12
CLOSING = 8
LAST_DIV_MARGIN = 0.6e-9

# runs near each point's lock VINT that refine its ring table before the codes are taken
REFINE_RUNS = 3
REFINE_SPACING = 3e-3

# steps of the model's restart that bring its first DIV edge after the release onto the run's
RESTART_FITS = 4
RESTART_TOLERANCE = 0.05e-12


def ref_rise(k):
    return loopruns.ref_rise(k)


# codes

def point_codes(where, folder, cpu, vbn, points, dac):
    """Band and VPRE code of every point by the logic's rule, on ring and DAC runs at the corner.

    Each band that the search probes is measured at both inner preset limits when it asks for
    it, as the block characterisation does. Then a few runs near the point's lock VINT refine
    the chosen band's table until the code stays put, and every band that a hop passes through
    is measured too. Returns the settings by N and the blocks, whose THCP and pump figures are
    nominal and play no part in the band and VPRE rule. dac is the DAC curve and its settling
    time constant, as blocks.dac gives them.
    """
    volts, tau = dac
    table = {band: [] for band in range(model.BANDS)}
    nominal = model.Blocks.nominal()
    others = {name: getattr(nominal, name) for name in
              ("k_prop", "thcp_gain", "thcp_limit", "thcp_offset", "t_reset", "ref_high", "pump_up", "pump_dn")}

    def figures():
        bands = [model.Band(*(np.array(column) for column in zip(*sorted(table[band])))) if table[band] else None
                 for band in range(model.BANDS)]
        return model.Blocks(bands=tuple(bands), cint=blocks.cint(where), dac=volts, dac_tau=tau,
                            corner=where["name"], **others)

    def measure_band(band):
        table[band] += blocks.band_ends(where, folder, cpu, band, volts, vbn)

    # the search always starts at band 0, and blocks need one band to exist
    measure_band(0)
    settings = {}
    for n in points:
        setting = blocks.calibrated(figures, measure_band, n)
        if setting is None:
            raise spice.SimulationError(f"no band reaches {n / TREF / 1e9:g} GHz at the upper inner preset")
        for _ in range(REFINE_RUNS):
            vint = model.vint_for(figures(), setting.band, n / TREF)
            if any(abs(row[0] - vint) < REFINE_SPACING for row in table[setting.band]):
                break
            found = blocks.ring_point(where, folder, cpu, setting.band, vint, vbn, guess=n / TREF)
            table[setting.band].append((vint, found["iring"], found["freq"]))
            setting = blocks.calibrated(figures, measure_band, n)
        settings[n] = setting

    # the model's hop runs the OR code of a mixed band change for one REF period, so it needs that band too
    for n_old, n_new in HOPS.values():
        if n_old in settings and n_new in settings:
            for band in model.hop_bands(settings[n_old].band, settings[n_new].band, n_new < n_old):
                if not table[band]:
                    measure_band(band)
    return settings, figures()


# blocks of the closing

def closing_blocks(where, folder, cpu, levels, figures, settings, pool):
    """The points' blocks with the pump, PFD, THCP, IPROP share and leak measured at the corner.

    The THCP and the share are measured at the new points of the hops only, because the model
    holds its old point in lock until the hop begins. figures are the blocks of point_codes,
    whose ring tables and DAC are kept, and settings their codes by N. Every run goes through
    pool, which holds two ngspice at a time.
    """
    vbn, vbp = levels["vbn"], levels["vbp"]
    news = sorted({n_new for _, n_new in HOPS.values()}, reverse=True)
    operating = {n: (settings[n].band, model.vint_for(figures, settings[n].band, n / TREF)) for n in news}
    pumped = pool.submit(blocks.pump, where, folder, cpu, operating[news[0]][1], vbn, vbp)
    leaked = pool.submit(blocks.leak, where, folder, cpu, figures.dac, vbn, vbp)
    pairs = {n: [pool.submit(blocks.ring_point, where, folder, cpu, band, vint, vbn, pull, n / TREF)
                 for pull in (0.0, blocks.PULL)] for n, (band, vint) in operating.items()}

    pump = pumped.result()
    shares, ramps = {}, {}
    for n, (base, pulled) in pairs.items():
        base, pulled = base.result(), pulled.result()
        if base["tstop"] != pulled["tstop"]:
            raise spice.SimulationError(f"the pulled ring run at {n / TREF / 1e9:g} GHz had another length")
        shares[settings[n].band] = (pulled["iring"] - base["iring"]) / blocks.PULL
        ramps[n] = base["iramp"]
    cint_leak = leaked.result()

    # thcp_gain runs its two decks side by side, so it waits for the pool and takes one lead at a time
    sampled = {n: blocks.thcp_gain(where, folder, cpu, 2 * TREF / n, band, vint, vbn)
               for n, (band, vint) in operating.items()}

    # the THCP's charge gain per ramp amp by DIV2 lead, as the block characterisation takes it
    pulse = levels["ref_high"] - pump["t_reset"]
    by_lead = sorted((2 * TREF / n, n) for n in news)
    per_amp = [sampled[n]["charge_gain"] / pulse / ramps[n] for _, n in by_lead]
    gain = {n: float(np.interp(2 * TREF / n, [lead for lead, _ in by_lead], per_amp))
            * ramps[min(news, key=lambda m: abs(m - n))] for n in model.POINTS}
    limit = min(result["charge_limit"] for result in sampled.values()) / (pulse - 0.4e-9)
    return replace(figures, k_prop=shares, thcp_gain=gain, thcp_limit=limit,
                   thcp_offset=sampled[news[0]]["offset"], t_reset=pump["t_reset"], ref_high=levels["ref_high"],
                   pump_up=pump["pump_up"], pump_dn=pump["pump_dn"], cint_leak=cint_leak)


def icp_codes(figures, settings):
    """Every point's setting with the ICP code of the logic's rule on figures.

    The rule must give the same band and VPRE code as the ring tables alone did.
    """
    coded = {}
    for n, setting in settings.items():
        again = model.calibrate(figures, n)
        if again is None or (again.band, again.vpre) != (setting.band, setting.vpre):
            raise spice.SimulationError(f"the measured blocks give other codes at N = {n} than the ring tables")
        coded[n] = again
    return coded


# hop deck

def timeline(old, new, n_old, n_new):
    """Start level and change times of every control input through the hop, and the key times.

    old and new are the points' settings. The ICP code moves to the new point's with the
    counter held, as the logic moves it.
    """
    begin = ref_rise(START) + CLOCK_TO_Q
    hold = ref_rise(START + model.PRESET_WAIT) + CLOCK_TO_Q
    release = ref_rise(START + model.PRESET_WAIT + 1) + CLOCK_TO_Q
    timing = {}

    def change(prefix, width, codes, times):
        """Bits of a code that starts at codes[0] and takes codes[k + 1] at times[k]."""
        for bit in reversed(range(width)):
            levels = [code >> bit & 1 for code in codes]
            timing[f"{prefix}{bit}"] = (levels[0], [when for when, a, b in zip(times, levels, levels[1:]) if a != b])

    # band code cycle by cycle, as the logic moves it
    codes = [old.band] + model.hop_bands(old.band, new.band, n_new < n_old)
    cycles = [ref_rise(START + k) + CLOCK_TO_Q for k in range(len(codes) - 1)]
    change("b", 4, codes, cycles)
    moves = [when for when, a, b in zip(cycles, codes, codes[1:]) if a != b]
    band_change = moves[0] if moves else (begin if n_new < n_old else hold)
    band_new = moves[-1] if moves else band_change

    change("m", 3, [n_old // 2 - 4, n_new // 2 - 4], [hold])
    change("icp", 4, [old.icp, new.icp], [hold])
    change("vpre", 6, [old.vpre, new.vpre], [begin])
    timing |= {"en_ring": (0, [T_ENABLE]), "div_rst": (1, [T_DIVIDER, hold, release]), "pre": (0, [begin, release]),
               "pfd_clr": (1, [release]), "en_loop": (0, [release])}
    first_ref = ref_rise(START + model.PRESET_WAIT + 2)
    return timing, {"begin": begin, "band": band_change, "band_new": band_new, "hold": hold, "release": release,
                    "first_ref": first_ref, "end": first_ref + (CLOSING - 1) * TREF + LAST_DIV_MARGIN}


def hop_deck(where, ics, dac, old, new, n_old, n_new, output):
    """The hop deck: the whole tile from its running old point through the logic's hop and the closing."""
    vdd = where["vdd"]
    timing, times = timeline(old, new, n_old, n_new)
    vpre = {name: timing.pop(name) for name in list(timing) if name.startswith("vpre")}
    lines, starts = loopruns.controls(vdd, old.band, old.icp, timing)
    for name, (level, changes) in vpre.items():
        lines += loopruns.drive(name, level, changes, vdd)
    body = [f"xtile {loopruns.TILE_PORTS} tileclk", "* clock tree load", "cload clk 0 30f", *lines]
    vint = float(dac[old.vpre])
    initial = {"vint": vint, "xtile.vpre": 0.0} | starts | ics
    t_stop = times["end"]
    title = (f"hop N = {n_old} to {n_new}, band {old.band} to {new.band}, VPRE {old.vpre} to {new.vpre}, "
             f"ICP {old.icp} to {new.icp}")
    saves = ["v(clk)", "v(vint)", "v(div)", "v(ref)", "v(div_rst)", "v(xtile.q2)"]
    text = loopruns.deck(where, title, body, t_stop, saves, output, initial, step=STEP, solved=True)
    return text, times, t_stop


# periods and errors

def shortest_period(edges, times, reference, after=None):
    """Shortest CLK period of the hop as a percentage of reference, and the time it begins.

    Every period that ends after the hop begins counts, to the end of the run, and with after
    only those that begin at or after that time.
    """
    edges = measure._increasing("CLK edges", edges, 3)
    periods = np.diff(edges)
    starts, ends = edges[:-1], edges[1:]
    keep = ends > times["begin"]
    if after is not None:
        keep &= starts >= after
    if keep.sum() < 2:
        raise measure.MeasureError(f"{keep.sum()} CLK periods inside the hop")
    share = periods[keep] / reference
    at = int(np.argmin(share))
    return float(share[at] * 100), float(starts[keep][at])


def closing_errors(div_edges, ref_edges, first_ref, cycles):
    """e[k], DIV minus REF, for cycles REF edges from the one at first_ref, each with its nearest DIV edge.

    A REF edge with no DIV edge within a quarter of a REF period, or a DIV edge that two REF
    edges share, fails.
    """
    ref_edges = measure._increasing("REF edges", ref_edges, 2)
    div_edges = measure._increasing("DIV edges", div_edges, 1)
    first = int(np.argmin(np.abs(ref_edges - first_ref)))
    if abs(ref_edges[first] - first_ref) > TREF / 4:
        raise measure.MeasureError("no REF edge where the first DIV edge belongs")
    ref = ref_edges[first:first + cycles]
    if ref.size < cycles:
        raise measure.MeasureError(f"{ref.size} REF edges after the release, {cycles} wanted")
    nearest = np.abs(div_edges[None, :] - ref[:, None]).argmin(axis=1)
    errors = div_edges[nearest] - ref
    if np.any(np.abs(errors) > TREF / 4) or np.unique(nearest).size < cycles:
        raise measure.MeasureError("a REF edge after the release has no DIV edge of its own")
    return errors


def model_errors(figures, settings, name, measured):
    """The model's e[k] of the hop with the restart that puts its first error on the run's, and that restart.

    The restart is in DIV2 periods late, as model.hop takes it.
    """
    n_old, n_new = HOPS[name]
    points = [settings.get(n) for n in model.POINTS]
    start, end = model.POINTS.index(n_old), model.POINTS.index(n_new)
    restart = 0.0
    for _ in range(RESTART_FITS):
        errors = model.hop_errors(figures, points, start, end, len(measured), restart)
        miss = measured[0] - errors[0]
        if abs(miss) <= RESTART_TOLERANCE:
            return errors, restart
        # the first edge moves by a DIV2 period for each period of restart
        restart += miss * n_new / TREF / 2
    raise measure.MeasureError(f"the model's first error stays {miss * 1e12:.2f} ps off the run's")


def restart(div_edges, ref_edges, ck_edges, rst_fall, first_ref, modulus):
    """Where the divider's first DIV edge after its release lands, from the run's own edges.

    The counter rises DIV on the modulus-th CK edge after it starts, so the CK edge that starts
    it is found by counting back from the edge that clocked DIV. An edge a few picoseconds
    before the DIV_RST fall can still start it, because divm samples RST behind its own clock
    buffer. Returns the error of the first DIV edge against the REF edge it belongs to, the wait
    from the DIV_RST fall to the CK edge that started the counter, the CK period, and the
    latest the first edge can land, which is the error with that wait taken out and a whole CK
    period put in.
    """
    ref = ref_edges[np.argmin(np.abs(ref_edges - first_ref))]
    if abs(ref - first_ref) > TREF / 4:
        raise measure.MeasureError("no REF edge where the first DIV edge belongs")
    div = div_edges[div_edges > rst_fall]
    if div.size < 1:
        raise measure.MeasureError("no DIV edge after the release")
    clocked = int(np.searchsorted(ck_edges, div[0])) - 1
    first = clocked - (modulus - 1)
    if first < 1 or clocked - first < 2:
        raise measure.MeasureError(f"{clocked + 1} CK edges before the first DIV edge, modulus {modulus}")
    period = float(np.median(np.diff(ck_edges[first - 1:clocked + 1])))
    wait = ck_edges[first] - rst_fall
    if not -period / 4 < wait <= 1.25 * period:
        raise measure.MeasureError(f"the counter started {wait * 1e12:.0f} ps after the release")
    error = div[0] - ref
    if abs(error) > TREF / 2:
        raise measure.MeasureError(f"first DIV edge {error * 1e12:.0f} ps from its REF edge")
    return error, wait, period, error - wait + period


def worst(results):
    """The shortest period and the latest restart over the hops, from (shortest, latest) by hop."""
    if set(results) != set(HOPS):
        raise measure.MeasureError(f"hops measured: {sorted(results)}, expected {sorted(HOPS)}")
    values = np.array(list(results.values()), dtype=float)
    if values.shape != (len(HOPS), 2) or not np.all(np.isfinite(values)):
        raise measure.MeasureError("a hop gave no figure")
    return float(values[:, 0].min()), float(values[:, 1].max())
