"""Random jitter of the locked loop: each source's excess time at the output, through the sampled model."""

import math
from dataclasses import dataclass, replace

import numpy as np

from tileclk import model

TREF = model.TREF
BOLTZMANN = 1.380649e-23

# integration band, 10 kHz to half the reference
LOW = 1e4
HIGH = 0.5 / TREF
PER_DECADE = 100

# kicks into the locked tile, small against its static offsets
STEP = 0.2e-12
CYCLES = 3000
KICK = 10

# The ring's FoM cannot beat 7.33 kT/P at any stage count.
FOM_FACTOR = 7.33

SOURCES = ("ring", "v2i", "pump", "thcp_ota", "thcp_holds", "thcp_autozero", "bias", "refbuf")


class NoiseError(model.ModelError):
    pass


def grid(low=LOW, high=HIGH, per_decade=PER_DECADE):
    count = int(round(per_decade * math.log10(high / low))) + 1
    return np.geomspace(low, high, count)


def checked(name, values, frequencies=None):
    """A PSD or transfer as a finite, non-negative array of the grid's length."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 1 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise NoiseError(f"{name}: missing, garbled, negative or not finite")
    if frequencies is not None and values.shape != np.shape(frequencies):
        raise NoiseError(f"{name}: {values.size} points against {np.size(frequencies)} frequencies")
    return values


def integrate(frequencies, psd):
    """Variance of a one-sided PSD over its frequencies, by the trapezoid rule."""
    frequencies = checked("frequencies", frequencies)
    if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise NoiseError("frequencies must rise over two points or more")
    return float(np.trapezoid(checked("PSD", psd, frequencies), frequencies))


# transfers of the sampled loop at one point

@dataclass(frozen=True)
class Transfers:
    """Squared magnitudes of the loop's transfers to the output's excess time, on one grid."""

    frequencies: np.ndarray
    reference: np.ndarray       # per time at the detector's input, both paths
    ring: np.ndarray            # per excess time of the ring
    integral: np.ndarray        # per charge on CINT, (s/C)^2
    proportional: np.ndarray    # per time error seen by the THCP alone


def sampled(impulse, frequencies):
    """sum g[k] z^-k on the unit circle at each frequency."""
    k = np.arange(len(impulse))
    z = np.exp(-2j * np.pi * np.outer(frequencies, k) * TREF)
    return z @ np.asarray(impulse, dtype=float)


def kicked(blocks, n, setting, kick, cycles=CYCLES):
    """e[k] of the locked loop, with kick(tile, True) before cycle KICK and kick(tile, False) before the next."""
    tile = model.locked_tile(blocks, n, setting)
    step = tile.cycle
    count = 0

    def cycle(ctrl):
        nonlocal count
        if count in (KICK, KICK + 1):
            kick(tile, count == KICK)
        count += 1
        return step(ctrl)

    tile.cycle = cycle
    return model.errors(tile, model.closed_loop(n, setting), cycles)


def impulse_response(kicked_errors, rest, amount):
    """Output time per unit of a kick, from the kicked run against the rest run."""
    difference = (np.asarray(kicked_errors) - np.asarray(rest)) / amount
    if not np.all(np.isfinite(difference)) or difference.size <= KICK + 50:
        raise NoiseError("the kicked run is garbled or too short")
    if np.max(np.abs(difference[:KICK])) > 1e-9 * np.max(np.abs(difference)):
        raise NoiseError("the kicked run leaves the rest run before its kick")
    response = difference[KICK:]
    if abs(response[-1]) > 1e-3 * np.max(np.abs(response)):
        raise NoiseError("the kicked run has not settled")
    return response


def integral_transfer(blocks, n, setting, frequencies, rest):
    """Output time per charge on CINT, from one charge put on it."""
    charge = setting.icp * blocks.pump_up * STEP

    def on_cint(tile, first):
        if first:
            tile.vint += charge / blocks.cint

    return sampled(impulse_response(kicked(blocks, n, setting, on_cint), rest, charge), frequencies)


def proportional_transfer(blocks, n, setting, frequencies, rest):
    """Output time per time error that the THCP alone sees, from one cycle of a moved THCP zero."""
    def on_thcp(tile, first):
        tile.blocks = replace(blocks, thcp_offset=blocks.thcp_offset - STEP) if first else blocks

    return sampled(impulse_response(kicked(blocks, n, setting, on_thcp), rest, STEP), frequencies)


def transfers(blocks, n, setting, frequencies=None):
    """The loop's transfers at point N from kicks into the model's own tile, each against a rest run.

    A step of the DIV edge gives the closed loop H, which carries the reference's time, and the
    error transfer 1 - H, which carries the ring's.
    """
    frequencies = grid() if frequencies is None else np.asarray(frequencies, dtype=float)
    rest = model.phase_step(blocks, n, setting, 0.0, CYCLES)
    closed, _ = model.response(model.phase_step(blocks, n, setting, STEP, CYCLES) - rest, STEP, frequencies)
    integral = integral_transfer(blocks, n, setting, frequencies, rest)
    proportional = proportional_transfer(blocks, n, setting, frequencies, rest)
    return Transfers(frequencies, np.abs(closed) ** 2, np.abs(1 - closed) ** 2, np.abs(integral) ** 2,
                     np.abs(proportional) ** 2)


# sources as output excess time, one-sided PSD in s^2/Hz

def free_running(white, flicker, frequencies):
    """S_x = S_y/(2 pi f)^2 of an oscillator whose fractional frequency noise is white + flicker/f."""
    if not (math.isfinite(white) and math.isfinite(flicker)) or white <= 0 or flicker < 0:
        raise NoiseError(f"oscillator noise white {white!r}, flicker {flicker!r}")
    return (white + flicker / frequencies) / (2 * np.pi * frequencies) ** 2


def through_ring(s_y, transfers):
    """A fractional frequency noise of the ring, at the output."""
    f = transfers.frequencies
    return transfers.ring * checked("S_y", s_y, f) / (2 * np.pi * f) ** 2


def vint_referred(s_vint, slope, frequency):
    """S_y of a noise on VINT, through the ring table's df/dVINT."""
    if not (math.isfinite(slope) and math.isfinite(frequency)) or slope <= 0 or frequency <= 0:
        raise NoiseError(f"ring slope {slope!r} Hz/V at {frequency!r} Hz")
    return (slope / frequency) ** 2 * checked("VINT noise", s_vint)


def gated(white, excess, duty, cancel=1.0):
    """Mean current PSD of a current noise that flows only for duty of each REF period.

    The white part is sampled for the on time, so its PSD falls with the duty; the slow
    excess above it is chopped, so it falls with the duty squared, times what a correlated
    double sampling leaves of it (cancel).
    """
    if not 0 < duty <= 1:
        raise NoiseError(f"duty {duty!r} outside (0, 1]")
    return duty * white + duty ** 2 * excess * cancel


def double_sampled(frequencies, interval):
    """What an autozero interval seconds before use leaves of a slow noise, |1 - exp(-j w interval)|^2."""
    return 4 * np.sin(np.pi * frequencies * interval) ** 2


def per_cycle(variance):
    """One-sided PSD of a white sequence, one value each REF period, of the given variance."""
    if not (math.isfinite(variance) and variance >= 0):
        raise NoiseError(f"variance {variance!r}")
    return 2 * variance * TREF


def ktc(capacitance, temperature):
    """Sampled voltage variance kT/C of one switch opening on capacitance."""
    if not (capacitance > 0 and temperature > 0):
        raise NoiseError(f"kT/C of {capacitance!r} F at {temperature!r} K")
    return BOLTZMANN * temperature / capacitance


def hold_time(capacitance, slope, temperature):
    """Time variance of the difference of two holds, each sampling kT/C of the ramp of slope V/s."""
    if not slope > 0:
        raise NoiseError(f"ramp slope {slope!r} V/s")
    return 2 * ktc(capacitance, temperature) / slope ** 2


def autozero_time(capacitance, gm, gain, temperature):
    """Time variance of the kT/C left on the autozero capacitor, as load current gm*v over the OTA's A/s."""
    if not (gm > 0 and gain > 0):
        raise NoiseError(f"autozero load gm {gm!r} S, OTA gain {gain!r} A/s")
    return ktc(capacitance, temperature) * (gm / gain) ** 2


# the estimate

@dataclass(frozen=True)
class Estimate:
    """Output excess-time PSD of each source at one point."""

    frequencies: np.ndarray
    sources: dict
    carrier: float

    def __post_init__(self):
        if set(self.sources) != set(SOURCES):
            raise NoiseError(f"sources {sorted(self.sources)}, expected {sorted(SOURCES)}")
        for name, psd in self.sources.items():
            checked(name, psd, self.frequencies)

    def jitter(self, name):
        return math.sqrt(integrate(self.frequencies, self.sources[name]))

    @property
    def total(self):
        return sum(self.sources.values())

    @property
    def rj(self):
        return math.sqrt(integrate(self.frequencies, self.total))

    def shares(self):
        """Each source's part of the output variance."""
        variances = {name: integrate(self.frequencies, psd) for name, psd in self.sources.items()}
        whole = sum(variances.values())
        if not whole > 0:
            raise NoiseError("the estimate holds no noise")
        return {name: variance / whole for name, variance in variances.items()}

    def phase_noise(self, psd):
        """L(f) in dBc/Hz of an excess-time PSD at the carrier."""
        return single_sideband(psd, self.carrier)


def single_sideband(s_x, carrier):
    """L = S_phi/2 with S_phi = (2 pi f0)^2 S_x, in dBc/Hz."""
    s_x = checked("S_x", s_x)
    if np.any(s_x <= 0):
        raise NoiseError("a zero PSD has no phase noise in dB")
    return 10 * np.log10((2 * np.pi * carrier) ** 2 * s_x / 2)


def fom_bound(temperature):
    """The best FoM an inverter ring can have at this temperature, in dB."""
    return 10 * math.log10(FOM_FACTOR * BOLTZMANN * temperature / 1e-3)


@dataclass(frozen=True)
class Point:
    """Figures of the locked point that the referrals need."""

    carrier: float              # Hz
    ring_slope: float           # df/dVINT of the ring table at lock, Hz/V
    pump_on: float              # s, UP and DN on each REF period
    pulse: float                # s, THCP pulse length
    thcp_gain: float            # A/s, OTA output current per second of error
    ramp_slope: float           # V/s at the sample
    hold: float                 # F, one hold
    autozero: float             # F
    autozero_gm: float          # S, the OTA's output loads
    autozero_interval: float    # s from the autozero's end to the pulse's middle
    temperature: float          # K
    reference_edge: float       # s^2, time variance of one REF edge from the reference buffer


def estimate(point, transfers, ring, pump, v2i, thcp, bias):
    """Output excess-time PSD of every source.

    ring is the ring's own noise (white and flicker of S_y); pump, v2i, thcp and bias are the
    noise decks' spectra, each read onto the transfers' frequencies by its on() method:
    pump "on", "off" (A^2/Hz into VINT) and "vbn_gain" (A^2/V^2); v2i "vint" (V^2/Hz) and
    "vbn_gain" (V^2 on VINT per V^2 on VBN); thcp "ota" (A^2/Hz into IPROP) and "vbn_gain";
    bias "vbn" (V^2/Hz).
    """
    f = transfers.frequencies
    period = TREF
    sources = {}

    sources["ring"] = transfers.ring * free_running(ring.white, ring.flicker, f)
    sources["v2i"] = through_ring(vint_referred(v2i.on(f, "vint"), point.ring_slope, point.carrier), transfers)

    # integral pump: UP and DN in the reset overlap, off for the rest
    duty = point.pump_on / period
    on = pump.on(f, "on")
    white = float(np.min(on))
    current = gated(white, on - white, duty) + (1 - duty) * pump.on(f, "off")
    sources["pump"] = transfers.integral * current * period ** 2

    # THCP: the OTA in its pulse, then the holds and the autozero capacitor, all as time on the proportional path
    duty = point.pulse / period
    cancel = double_sampled(f, point.autozero_interval)
    ota = thcp.on(f, "ota")
    white = float(np.min(ota))
    charge = gated(white, ota - white, duty, cancel) * period ** 2
    sources["thcp_ota"] = transfers.proportional * charge / (point.thcp_gain * point.pulse) ** 2
    sources["thcp_holds"] = transfers.proportional * per_cycle(
        hold_time(point.hold, point.ramp_slope, point.temperature))
    sources["thcp_autozero"] = transfers.proportional * per_cycle(
        autozero_time(point.autozero, point.autozero_gm, point.thcp_gain, point.temperature))

    # bias: VBN into the pump's legs, the OTA's tail and the V2I's base
    vbn = bias.on(f, "vbn")
    pump_part = transfers.integral * gated(0.0, pump.on(f, "vbn_gain") * vbn, point.pump_on / period) * period ** 2
    ota_part = transfers.proportional * gated(0.0, thcp.on(f, "vbn_gain") * vbn, duty, cancel) * period ** 2 \
        / (point.thcp_gain * point.pulse) ** 2
    base_part = through_ring(vint_referred(v2i.on(f, "vbn_gain") * vbn, point.ring_slope, point.carrier), transfers)
    sources["bias"] = pump_part + ota_part + base_part

    sources["refbuf"] = transfers.reference * per_cycle(point.reference_edge)
    return Estimate(f, sources, point.carrier)
