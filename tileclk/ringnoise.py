"""Phase noise of the free-running ring, from its impulse sensitivity and the device noise of its cycle."""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tileclk import blocks, measure
from tileclk.spice import CpuLog, SimulationError, preamble, read_wrdata, run

OUTPUTS = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")
KICKED = "p1"

# charge kicks
KICKS = 32
MIN_KICKS = 20
KICK_CHARGE = 1e-15
KICK_WIDTH = 2e-12
STEPS_PER_CYCLE = 200
SETTLE = 3e-9

# A kick's lasting shift is read over one period that starts 1.25 periods after it, when the
# amplitude has recovered to within about 1 fs, and the next kick comes 0.1 period after that
# window. The phases go round in steps of 13/32 of a period, so a kick can follow the one before
# 2.4 periods later, and phases next to each other are five kicks apart. A period error then
# moves neighbours by five kicks' drift, not by the whole run's.
RECOVERY = 1.25
WINDOW = 1.0
SPACING = RECOVERY + WINDOW + 0.1
STEP = 13

# The ring's period still lengthens by about 0.03% over the first 30 ns, so the kicks are placed
# on the period of a short probe run that ends near the kicks' start.
PROBE = 1.5e-9
GUESS = 4e9

# A linearity kick follows the ISF kick of the same phase, at -q or q/2 by turns. Eight of them
# an eighth of a period apart hit both lobes of the ISF whatever its phase. The floor kicks are
# breakpoints of zero charge that the reference run does not have.
CHECK_PHASES = tuple((k + 0.5) / 8 for k in range(8))
CHECK_CHARGES = (-1.0, 0.5)
FLOOR_KICKS = 3
LINEARITY = 0.05
FLOOR_SHARE = 0.05

# device noise
INSTANTS = 16
NOISE_START = 1e4
NOISE_STOP = 1e9
NOISE_PER_DECADE = 3
GRID = 1024

GROUPS = (("nsp_", "inverter"), ("nsn_", "inverter"), ("nhd_", "header"), ("nft_", "footer"),
          ("nk_", "keeper"), ("nhold_", "hold"), ("nen_", "enable"), ("nb", "band switch"))


class RingNoiseError(measure.MeasureError):
    pass


@dataclass(frozen=True)
class RingNoise:
    white: float        # one-sided PSD of y = df/f, white part (1/Hz)
    flicker: float      # S_y(f) = white + flicker / f
    frequency: float    # Hz
    power: float        # W drawn by ring and V2I (div2 and the two load inverters included)
    isf: tuple          # (times over one period in s, timing shift per coulomb in s/C) of the kicked node
    shares: dict        # device group -> (white, flicker)
    cpu: float          # CPU seconds of the ngspice runs
    checks: dict = field(default_factory=dict)


def phase_noise(noise, offset):
    """L(offset) in dBc/Hz of a ring with fractional frequency noise S_y = white + flicker / f."""
    if not offset > 0:
        raise RingNoiseError(f"offset {offset:g} Hz")
    s_y = noise.white + noise.flicker / offset
    return float(10 * np.log10(noise.frequency ** 2 * s_y / (2 * offset ** 2)))


def figure_of_merit(noise, offset):
    """FoM = L(offset) + 10 log10(P / 1 mW) - 20 log10(f0 / offset), in dB."""
    if not noise.power > 0:
        raise RingNoiseError(f"power {noise.power:g} W")
    return phase_noise(noise, offset) + 10 * np.log10(noise.power / 1e-3) - 20 * np.log10(noise.frequency / offset)


# kick plan

def kick_plan(first_rise, period, kicks=KICKS, charge=KICK_CHARGE):
    """Kick centres, charges and kinds ("isf", "check" or "floor"), and the windows that read the shifts.

    Phases count from first_rise, a rising edge of the kicked node. The windows are rows of (start, end): the first comes before the first kick, and window k + 1
    reads the shift after kick k.
    """
    if np.gcd(STEP, kicks) != 1:
        raise RingNoiseError(f"a phase step of {STEP} does not visit all of {kicks} phases")
    checked = {round(phase * kicks) % kicks: CHECK_CHARGES[index % len(CHECK_CHARGES)]
               for index, phase in enumerate(CHECK_PHASES)}
    sequence = []
    for k in range(kicks):
        j = k * STEP % kicks
        sequence.append((j / kicks, charge, "isf"))
        if j in checked:
            sequence.append((j / kicks, checked[j] * charge, "check"))
    sequence += [(0.5, 0.0, "floor")] * FLOOR_KICKS

    cursor = first_rise + (WINDOW + 0.1) * period
    centres = []
    for phase, _, _ in sequence:
        offset = first_rise + phase * period
        centre = offset + np.ceil((cursor - offset) / period) * period
        centres.append(centre)
        cursor = centre + SPACING * period
    centres = np.array(centres)
    starts = np.concatenate([[centres[0] - (WINDOW + 0.1) * period], centres + RECOVERY * period])
    windows = np.column_stack([starts, starts + WINDOW * period])
    charges = np.array([value for _, value, _ in sequence])
    kinds = np.array([kind for _, _, kind in sequence])
    return centres, charges, kinds, windows


def kick_source(centres, charges, kinds, reference=False):
    """The kick PWL current into the kicked node.

    The reference run keeps every ISF and linearity corner at 0 A and leaves the floor kicks'
    corners out, so those breakpoints are the kicked run's alone.
    """
    points = [(0.0, 0.0)]
    for centre, charge, kind in zip(centres, charges, kinds):
        if kind == "floor" and reference:
            continue
        peak = 0.0 if reference else 2 * charge / KICK_WIDTH
        points += [(centre - KICK_WIDTH / 2, 0.0), (centre, peak), (centre + KICK_WIDTH / 2, 0.0)]
    times = np.array([t for t, _ in points])
    if np.any(np.diff(times) <= 0):
        raise RingNoiseError("kick corners overlap")
    body = " ".join(f"{t:.6e} {i:.6e}" for t, i in points)
    return f"ikick 0 {KICKED} pwl({body})"


# edges and shifts

def window_shifts(reference, kicked, windows, period):
    """Mean shift of the kicked run's edges against the reference's in each window.

    reference and kicked map a name to an edge train. Each reference edge in a window is paired
    with the nearest kicked edge of its train, which must lie within a quarter period.
    """
    if set(reference) != set(kicked):
        raise RingNoiseError("the runs hold different edge trains")
    windows = np.asarray(windows, dtype=float)
    if windows.ndim != 2 or windows.shape[1] != 2 or not np.all(np.isfinite(windows)):
        raise RingNoiseError("windows must be rows of (start, end)")
    trains = {name: (measure._series(f"{name} reference edges", reference[name]), measure._series(f"{name} kicked edges", kicked[name]))
              for name in reference}
    shifts = []
    for start, end in windows:
        found = []
        for name, (ref, kick) in trains.items():
            inside = ref[(ref >= start) & (ref < end)]
            if inside.size == 0:
                continue
            nearest = np.clip(np.searchsorted(kick, inside), 1, max(kick.size - 1, 1))
            candidates = np.stack([kick[nearest - 1], kick[np.minimum(nearest, kick.size - 1)]])
            best = candidates[np.argmin(np.abs(candidates - inside), axis=0), np.arange(inside.size)]
            difference = best - inside
            if np.any(np.abs(difference) > period / 4):
                raise RingNoiseError(f"{name}: an edge near {inside[np.argmax(np.abs(difference))] * 1e9:.4f} ns "
                                     "has no partner in the kicked run")
            found.append(difference)
        if not found:
            raise RingNoiseError(f"no edge in the window {start * 1e9:.4f} to {end * 1e9:.4f} ns")
        shifts.append(float(np.mean(np.concatenate(found))))
    return np.array(shifts)


def kick_phases(centres, rises, period):
    """Time of each kick after the last rising edge of the kicked node before it."""
    centres = measure._series("kick times", centres)
    rises = measure._series("rising edges", rises, 2)
    index = np.searchsorted(rises, centres) - 1
    if np.any(index < 0):
        raise RingNoiseError("a kick comes before the first rising edge")
    span = rises[:index.max() + 2]
    if np.any(np.diff(span) > 1.5 * period):
        raise RingNoiseError("a rising edge is missing among the kicks")
    return np.mod(centres - rises[index], period)


def isf_samples(phases, shifts, charges, period, minimum=MIN_KICKS):
    """ISF samples (phase, shift per coulomb) sorted by phase.

    The kicks must cover the period with no gap wider than three times the even spacing.
    """
    phases = measure._series("phases", phases, minimum)
    shifts = measure._series("shifts", shifts, minimum)
    charges = measure._series("charges", charges, minimum)
    if not (phases.shape == shifts.shape == charges.shape):
        raise RingNoiseError(f"{phases.size} phases, {shifts.size} shifts and {charges.size} charges")
    if np.any(charges == 0):
        raise RingNoiseError("a kick of zero charge in the ISF")
    if np.any(phases < 0) or np.any(phases >= period):
        raise RingNoiseError("a phase outside the period")
    order = np.argsort(phases)
    phases, values = phases[order], (shifts / charges)[order]
    gaps = np.diff(np.append(phases, phases[0] + period))
    if gaps.max() > 3 * period / phases.size:
        raise RingNoiseError(f"the kicks leave a gap of {gaps.max() / period:.3f} of the period")
    return phases, values


def kick_checks(phases, shifts, before, charges, kinds, isf_phases, isf_values, period):
    """Worst linearity error and the numerical floor of the kicks, raising where either is too large.

    A linearity kick's error is taken on the ISF's peak at its own charge, because a kick on the
    steep side of a lobe reads a few percent of even order there that the integral hardly sees.
    The floor is the largest shift of a floor kick or of the window before the first kick.
    """
    shifts = measure._series("shifts", shifts, 1)
    if not (shifts.shape == np.shape(phases) == np.shape(charges) == np.shape(kinds)):
        raise RingNoiseError("kick phases, shifts, charges and kinds differ in length")
    checks = kinds == "check"
    floors = kinds == "floor"
    if np.count_nonzero(checks) < 2 or np.count_nonzero(floors) < 1:
        raise RingNoiseError("the run holds too few linearity or floor kicks")
    predicted = np.interp(phases[checks], isf_phases, isf_values, period=period) * charges[checks]
    scale = np.max(np.abs(isf_values)) * np.abs(charges[checks])
    worst = float(np.max(np.abs(shifts[checks] - predicted) / scale))
    if not worst <= LINEARITY:
        raise RingNoiseError(f"a kick of another size or sign is {worst:.1%} of the ISF's peak off its ISF")
    floor = float(np.max(np.abs(np.append(shifts[floors], before))))
    if not floor <= FLOOR_SHARE * np.sqrt(np.mean(shifts[kinds == "isf"] ** 2)):
        raise RingNoiseError(f"the numerical floor of {floor * 1e15:.2f} fs is not well under the kicks' shifts")
    return worst, floor


def node_delay(rises, kicked_rises, period):
    """Delay of a node's rising edges after the kicked node's, within one period (circular mean)."""
    rises = measure._series("node edges", rises)
    kicked_rises = measure._series("kicked node edges", kicked_rises, 2)
    index = np.clip(np.searchsorted(kicked_rises, rises) - 1, 0, None)
    angle = 2 * np.pi * (rises - kicked_rises[index]) / period
    return float(np.mod(np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * period, period))


# device noise

def fit_noise(frequencies, spectra):
    """A and B of A + B/f fitted to PSDs (last axis over frequency), with relative weights, both kept >= 0."""
    f = measure._series("frequencies", frequencies, 3)
    spectra = np.asarray(spectra, dtype=float)
    if spectra.shape[-1] != f.size:
        raise RingNoiseError(f"{spectra.shape[-1]} PSD points for {f.size} frequencies")
    if not np.all(np.isfinite(spectra)) or np.any(spectra < 0):
        raise RingNoiseError("a PSD holds NaN, Inf or a negative value")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise RingNoiseError("frequencies must rise from above zero")
    flat = spectra.reshape(-1, f.size)
    quiet = np.count_nonzero(flat > 0, axis=1) < 2
    weight = 1 / np.where(flat > 0, flat, np.inf)
    columns = np.stack([np.ones_like(f), 1 / f])

    # relative least squares: (A + B/f) / S close to 1 at every point
    m = np.einsum("if,jf,nf->nij", columns, columns, weight ** 2)
    v = np.einsum("if,nf->ni", columns, weight)
    m[quiet] = np.eye(2)
    v[quiet] = 0
    both = np.linalg.solve(m, v[..., None])[..., 0]
    alone = v / np.maximum(np.diagonal(m, axis1=1, axis2=2), 1e-300)
    white_only, flicker_only = alone[:, 0], alone[:, 1]
    residual_white = np.sum((white_only[:, None] * weight - 1) ** 2 * (flat > 0), axis=1)
    residual_flicker = np.sum((flicker_only[:, None] / f * weight - 1) ** 2 * (flat > 0), axis=1)
    single = np.where((residual_white <= residual_flicker)[:, None],
                      np.stack([white_only, np.zeros_like(white_only)], axis=1),
                      np.stack([np.zeros_like(flicker_only), flicker_only], axis=1))
    fitted = np.where(np.all(both >= 0, axis=1)[:, None], both, single)
    fitted[quiet] = 0
    return fitted[:, 0].reshape(spectra.shape[:-1]), fitted[:, 1].reshape(spectra.shape[:-1])


def cycle_noise(period, isf_phases, isf_values, delay, instants, white, flicker, grid=GRID):
    """S_y white level and flicker coefficient from one noise source into one output.

    The node's ISF is the kicked node's delayed by delay, and the source's one-sided current PSD
    is white(t) + flicker(t)/f at the instants, both taken as periodic and linear between samples.
    A one-sided PSD A puts a charge variance of A/2 a second on the node, so its timing walks with
    a diffusion of <h^2 A>/2, whose rate dx/dt has the one-sided PSD <h^2 A>, which is S_y. The
    flicker term is a slow current scaled by sqrt(B(t)) over the cycle, so only the mean
    <h sqrt(B)> turns it into frequency, and S_y = <h sqrt(B)>^2 / f.
    """
    if not period > 0:
        raise RingNoiseError(f"period {period:g} s")
    isf_phases = measure._series("ISF phases", isf_phases, 2)
    isf_values = measure._series("ISF values", isf_values, 2)
    instants = measure._series("instants", instants, 2)
    white = measure._series("white levels", white, 2)
    flicker = measure._series("flicker levels", flicker, 2)
    if isf_phases.shape != isf_values.shape:
        raise RingNoiseError(f"{isf_phases.size} ISF phases for {isf_values.size} values")
    if not (instants.shape == white.shape == flicker.shape):
        raise RingNoiseError(f"{instants.size} instants, {white.size} white and {flicker.size} flicker levels")
    if np.any(white < 0) or np.any(flicker < 0):
        raise RingNoiseError("a negative noise level")
    if not np.isfinite(delay):
        raise RingNoiseError("the node delay is NaN")
    t = (np.arange(grid) + 0.5) * period / grid
    h = np.interp(np.mod(t - delay, period), isf_phases, isf_values, period=period)
    a = np.interp(t, instants, white, period=period)
    b = np.interp(t, instants, flicker, period=period)
    return float(np.mean(h ** 2 * a)), float(np.mean(h * np.sqrt(b)) ** 2)


def group_of(device):
    """The share a device's noise is booked to, or None for a V2I device."""
    parts = device.split(".")
    if len(parts) == 3 and parts[1] == "xring":
        for prefix, group in GROUPS:
            if parts[2].startswith(prefix):
                return group
        raise RingNoiseError(f"ring device {device} belongs to no group")
    if device in ("nbuf_p", "nbuf_n"):
        return "load"
    return None


# decks

def _subckt_devices(netlist, name, instance):
    text = Path(netlist).read_text()
    found = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise SimulationError(f"no subcircuit {name} in the netlist")
    devices = []
    for line in found.group(0).splitlines()[1:]:
        words = line.split()
        if words and words[0][0].lower() in "nr":
            devices.append(f"{words[0][0].lower()}.{instance}.{words[0].lower()}")
    return devices


def noise_devices(netlist):
    """Names of every device whose noise the noise runs write, as ngspice names them."""
    return _subckt_devices(netlist, "ring", "xring") + _subckt_devices(netlist, "v2i", "xv2i") + ["nbuf_p", "nbuf_n"]


def kick_deck(where, band, vint, vbn, source, tstop, step, output):
    return f"""* ring kicks band {band} vint {vint:.5f}
{preamble(where)}
{blocks.ring_bench(where, band, vint, vbn)}
{source}
.options method=trap gminsteps=0
.tran 1p {tstop:.6g} {SETTLE - 0.2e-9:.4g} {step:.4g}
.control
run
wrdata {output} {" ".join(f"v({node})" for node in OUTPUTS)} i(vring) i(vdd)
.endc
.end
"""


def noise_deck(where, band, vint, vbn, levels, devices, name):
    """.noise of each output's forcing current at each row of levels (volts of OUTPUTS).

    ngspice must reset before each operating point, because source stepping started from the
    last solution fails and falls back to a transient operating point that costs about 30 times
    as much. The reset undoes every alter, so the levels are set again for each run.
    """
    vdd = where["vdd"]
    forcing = "\n".join(f"vf_{node} {node} 0 0\nhs_{node} s_{node} 0 vf_{node} 1" for node in OUTPUTS)
    vectors = " ".join(f"onoise_{device}" for device in devices)
    control = []
    for index, row in enumerate(levels):
        for node in OUTPUTS:
            control += ["reset", *(f"alter vf_{forced} dc = {level:.6f}" for forced, level in zip(OUTPUTS, row)),
                        f"noise v(s_{node}) vnoise dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1",
                        "setplot noise1", f"wrdata {name}_{index:02d}_{node}.txt onoise_spectrum {vectors}",
                        "destroy all"]
    body = "\n".join(control)

    # The divider and its load are left out. With P3 held between the rails the TSPC stage has no
    # single operating point, and source stepping fails into a transient operating point that can
    # take minutes. Its noise reaches P3 only through a gate, and P3 is held.
    bench = "\n".join(line for line in blocks.ring_bench(where, band, vint, vbn, enable=f"{vdd}").splitlines()
                      if not re.match(r"(xdiv2|nq_[pn]|cw_qload)\s", line))
    return f"""* ring device noise band {band} vint {vint:.5f}
{preamble(where)}
{bench}
{forcing}
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k
.options gminsteps=0
.control
{body}
.endc
.end
"""


# the measurement

def _edges(t, waves, vdd):
    trains = {}
    for node, wave in zip(OUTPUTS, waves):
        trains[f"{node} rise"] = measure.crossings(t, wave, vdd / 2)
        trains[f"{node} fall"] = measure.crossings(t, wave, vdd / 2, rising=False)
    return trains


def _probe(where, folder, cpu, band, vint, vbn):
    """The period over the probe run's last half, and its first rising edge of the kicked node after SETTLE."""
    tstop = np.ceil((SETTLE + PROBE) / 10e-12) * 10e-12
    deck = kick_deck(where, band, vint, vbn, "", tstop, 1 / GUESS / STEPS_PER_CYCLE, "probe.txt")
    _, seconds = run(deck, "probe", folder, outputs=["probe.txt"], tstop=tstop, nice=cpu.nice)
    cpu.add(seconds)
    t, *columns = read_wrdata(Path(folder) / "probe.txt")
    rises = measure.crossings(t, columns[OUTPUTS.index(KICKED)], where["vdd"] / 2)
    rises = rises[rises > SETTLE]
    late = rises[rises > SETTLE + PROBE / 2]
    if late.size < 3:
        raise SimulationError(f"the probe run gave {late.size} rising edges in its last {PROBE / 2 * 1e9:g} ns")
    return seconds, float((late[-1] - late[0]) / (late.size - 1)), float(rises[0])


def _kick_runs(where, folder, cpu, band, vint, vbn, period, first_rise):
    centres, charges, kinds, windows = kick_plan(first_rise, period)
    tstop = np.ceil((windows[-1, 1] + 0.2 * period) / 10e-12) * 10e-12
    step = period / STEPS_PER_CYCLE
    runs = {"kicked": kick_source(centres, charges, kinds),
            "reference": kick_source(centres, charges, kinds, reference=True)}

    def one(name):
        deck = kick_deck(where, band, vint, vbn, runs[name], tstop, step, f"{name}.txt")
        _, seconds = run(deck, name, folder, outputs=[f"{name}.txt"], tstop=tstop, nice=cpu.nice)
        cpu.add(seconds)
        return seconds, read_wrdata(Path(folder) / f"{name}.txt")

    with ThreadPoolExecutor(max_workers=2) as pool:
        kicked, reference = pool.map(one, ("kicked", "reference"))
    return centres, charges, kinds, windows, kicked, reference


def ring_noise(where, folder, cpu, band, vint, vbn):
    """The free-running ring's fractional frequency noise at one band, VINT and VBN.

    An estimate from a simulated ISF and the .noise of the ring's devices at instants of its
    cycle, because ngspice has no periodic noise analysis. The ISF is kicked on one node only,
    and every other output takes it delayed by its own edge delay from the reference run, which
    relies on the stages and the two sides being alike (checks["mismatch"] gives each output's
    rms distance from the kicked node's waveform so delayed, as a share of VDD). Every run's CPU
    goes to cpu, failed runs too, and any failure raises SimulationError.
    """
    own = CpuLog()
    own.nice = cpu.nice
    try:
        return _ring_noise(where, Path(folder), own, band, vint, vbn)
    except SimulationError as error:
        own.add(error.cpu)
        raise
    except measure.MeasureError as error:
        raise SimulationError(f"ring noise: {error}") from None
    finally:
        cpu.add(own.seconds)


def _ring_noise(where, folder, cpu, band, vint, vbn):
    folder.mkdir(parents=True, exist_ok=True)
    vdd = where["vdd"]
    probe_cpu, guess, first_rise = _probe(where, folder, cpu, band, vint, vbn)
    centres, charges, kinds, windows, kicked, reference = _kick_runs(where, folder, cpu, band, vint, vbn, guess,
                                                                     first_rise)
    (kick_cpu, (t_kick, *kick_columns)), (reference_cpu, (t, *columns)) = kicked, reference
    waves, supply = columns[:len(OUTPUTS)], columns[len(OUTPUTS):]
    reference_edges = _edges(t, waves, vdd)
    kicked_edges = _edges(t_kick, kick_columns[:len(OUTPUTS)], vdd)

    # period and power over whole periods of the reference run
    # vdd feeds the V2I, div2 and the two load inverters, so the power holds those too
    rises = reference_edges[f"{KICKED} rise"]
    rises = rises[rises > SETTLE]
    if rises.size < 4:
        raise SimulationError("the ring gave too few edges after settling")
    period = float((rises[-1] - rises[0]) / (rises.size - 1))
    keep = (t >= rises[0]) & (t <= rises[-1])
    current = -(supply[0] + supply[1])
    power = float(vdd * np.trapezoid(current[keep], t[keep]) / (t[keep][-1] - t[keep][0]))

    # lasting shift of every kick
    levels = window_shifts(reference_edges, kicked_edges, windows, period)
    shifts = np.diff(levels)
    phases = kick_phases(centres, rises, period)
    main = kinds == "isf"
    checks = kinds == "check"
    isf_phases, isf_values = isf_samples(phases[main], shifts[main], charges[main], period)

    worst, floor = kick_checks(phases, shifts, levels[0], charges, kinds, isf_phases, isf_values, period)

    # every output's delay on the kicked node, and how far its waveform is from the kicked one's
    kicked_wave = waves[OUTPUTS.index(KICKED)]
    span = (t >= rises[1]) & (t <= rises[-2])
    delays, mismatch = {}, {}
    for node, wave in zip(OUTPUTS, waves):
        node_rises = reference_edges[f"{node} rise"]
        delays[node] = node_delay(node_rises[node_rises > rises[0]], rises, period)
        copied = np.interp(t[span] - delays[node], t, kicked_wave)
        mismatch[node] = float(np.sqrt(np.mean((wave[span] - copied) ** 2)) / vdd)

    # device noise at instants of one reference period
    start = rises[len(rises) // 2]
    instants = np.arange(INSTANTS) * period / INSTANTS
    forced = np.array([[np.interp(start + instant, t, wave) for wave in waves] for instant in instants])
    devices = noise_devices(where["netlist"])
    _, noise_cpu = run(noise_deck(where, band, vint, vbn, forced, devices, "nz"), "nz", folder,
                       outputs=[f"nz_{index:02d}_{node}.txt" for index in range(INSTANTS) for node in OUTPUTS],
                       nice=cpu.nice)
    cpu.add(noise_cpu)
    spectra = []
    for index in range(INSTANTS):
        row = []
        for node in OUTPUTS:
            frequencies, _, *per_device = read_wrdata(folder / f"nz_{index:02d}_{node}.txt")
            if len(per_device) != len(devices):
                raise SimulationError(f"nz_{index:02d}_{node}.txt holds {len(per_device)} devices, "
                                      f"{len(devices)} expected")
            row.append(np.array(per_device) ** 2)
        spectra.append(row)
    white_levels, flicker_levels = fit_noise(frequencies, np.array(spectra))

    # combine every output's devices through that output's ISF
    # The V2I's noise reaches every stage at once through VCP and VCN, so it is summed here only to
    # show its size, and it is counted on the loop side from the V2I's own .noise.
    shares = {}
    v2i_seen = [0.0, 0.0]
    for k, node in enumerate(OUTPUTS):
        for d, device in enumerate(devices):
            white, flicker = cycle_noise(period, isf_phases, isf_values, delays[node], instants,
                                         white_levels[:, k, d], flicker_levels[:, k, d])
            group = group_of(device)
            if group is None:
                v2i_seen[0] += white
                v2i_seen[1] += flicker
                continue
            total = shares.get(group, (0.0, 0.0))
            shares[group] = (total[0] + white, total[1] + flicker)
    white = sum(value[0] for value in shares.values())
    flicker = sum(value[1] for value in shares.values())

    return RingNoise(
        white=white, flicker=flicker, frequency=1 / period, power=power, isf=(isf_phases, isf_values),
        shares=shares, cpu=cpu.seconds,
        checks={"floor_s": floor, "rms_shift_s": float(np.sqrt(np.mean(shifts[main] ** 2))), "linearity": worst,
                "check_charges": charges[checks], "check_shifts_s": shifts[checks],
                "check_predicted_s": np.interp(phases[checks], isf_phases, isf_values, period=period) * charges[checks],
                "delays_s": delays, "mismatch": mismatch, "v2i_seen": tuple(v2i_seen),
                "cpu_s": {"probe": probe_cpu, "kicked": kick_cpu, "reference": reference_cpu, "noise": noise_cpu}})
