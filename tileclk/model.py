"""Sampled model of the tile clock loop, one REF cycle at a time."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from tileclk import measure

TREF = 4e-9
POINTS = (8, 10, 12, 14, 16)
BANDS = 16
DAC_CODES = 64

# calibration rule shared with the control logic
# Ki that the calibration's DC count aims at. The PFD's gain near its zero puts the loop's
# own Ki 12 to 26% above it, and the model's Ki at 0.0087 to 0.0106.
KI_TARGET = 0.008
# errors either side of the pump's zero over which its charge grows at the measured pump gain
PUMP_SPAN = 20e-12
ICP_CAL = 8
M_CAL = 4
ICP_MAX = 15
BAND_WINDOW = 256
FINE_WINDOW = 1024
PRESET_WAIT = 8
INNER_MARGIN = 8

# lock detection and settling
SETTLE_PPM = 100

# Hop sweep: the first DIV edge after the divider restarts, late by a share of a DIV2 period,
# and the new point's preset off its code by a share of a code step. The counter starts on the
# first CK rise after DIV_RST falls, so that edge lands within one DIV2 period that ends at the
# delay from REF through DIV_RST and the divider (0.2 of a DIV2 period on transistors at ss).
# The sweep reaches half a period late to cover that delay at every corner.
RESTART_PHASES = tuple(k / 4 for k in range(-4, 3))
PRESET_ERRORS = (-0.5, 0.0, 0.5)


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Band:
    """Ring of one band: the V2I current and the frequency at a few VINT points."""

    vint: np.ndarray
    iring: np.ndarray
    freq: np.ndarray


@dataclass(frozen=True)
class Blocks:
    """Block figures at one corner, as the block benches measure them."""

    bands: tuple
    k_prop: object                # dIRING/dIPROP, one figure or one for each band
    thcp_gain: dict               # N -> OTA output current per second of REF to DIV error (A/s)
    thcp_limit: float             # A, OTA output limit
    thcp_offset: float            # s, error at which the OTA output is zero
    t_reset: float                # s, PFD reset delay after the later edge
    ref_high: float               # s, REF high time, the end of the THCP pulse
    pump_up: float                # A per ICP code unit
    pump_dn: float
    cint: float                   # F
    dac: np.ndarray               # V for each VPRE code
    dac_tau: float                # s, VINT settling through the preset switch
    cint_leak: float = 0.0        # A drawn out of CINT while the preset is off and the PFD cleared
    # N -> s, error at which a PFD cycle leaves no charge on CINT, at the point's ICP code and lock VINT
    pump_offset: dict = field(default_factory=lambda: {n: 0.0 for n in POINTS})
    # N -> A per ICP code unit, the PFD and pump's charge per second of error within PUMP_SPAN of
    # the zero, at the point's ICP code and lock VINT. A point without one takes the DC units.
    pump_gain: dict = field(default_factory=dict)
    corner: str = "nominal"

    def __post_init__(self):
        check(self)

    @staticmethod
    def nominal():
        """Figures near the plan's budget, for tests and first runs."""
        vint = np.array([0.2, 0.325, 0.45])
        iring = np.array([3.4e-3, 4.0e-3, 4.6e-3])
        bands = []
        for band in range(BANDS):
            top = 5.9e9 / (1 + 0.14 * band)
            bands.append(Band(vint, iring, top * (iring - 0.7e-3) / (iring[-1] - 0.7e-3)))
        return Blocks(
            bands=tuple(bands),
            k_prop=4.0,
            thcp_gain={n: 6.85e4 for n in POINTS},
            thcp_limit=30e-6,
            thcp_offset=0.0,
            t_reset=25e-12,
            ref_high=TREF / 2,
            pump_up=2e-6,
            pump_dn=2e-6,
            cint=10e-12,
            dac=0.2 + np.arange(DAC_CODES) * 0.25 / (DAC_CODES - 1),
            dac_tau=5e-9,
            pump_gain={n: 1.15 * 2e-6 for n in POINTS},
        )


def check(blocks):
    """Raise ModelError for a missing, garbled or implausible block figure."""
    if len(blocks.bands) != BANDS:
        raise ModelError(f"{len(blocks.bands)} bands, not {BANDS}")
    if all(band is None for band in blocks.bands):
        raise ModelError("no band was characterised")
    for number, band in enumerate(blocks.bands):
        if band is None:
            continue
        arrays = [np.asarray(a, dtype=float) for a in (band.vint, band.iring, band.freq)]
        if len({a.shape for a in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 2:
            raise ModelError(f"band {number}: VINT, IRING and frequency tables differ in shape")
        if not all(np.all(np.isfinite(a)) for a in arrays):
            raise ModelError(f"band {number}: table holds NaN or Inf")
        if np.any(np.diff(arrays[0]) <= 0) or np.any(np.diff(arrays[1]) <= 0) or np.any(np.diff(arrays[2]) <= 0):
            raise ModelError(f"band {number}: VINT, IRING and frequency must all rise together")
        if np.any(arrays[2] <= 0) or np.any(arrays[1] <= 0):
            raise ModelError(f"band {number}: non-positive current or frequency")
    shares = blocks.k_prop.values() if isinstance(blocks.k_prop, dict) else [blocks.k_prop]
    if not all(isinstance(k, (int, float)) and math.isfinite(k) and k > 0 for k in shares):
        raise ModelError(f"k_prop = {blocks.k_prop!r} is missing or not positive")
    scalars = {name: getattr(blocks, name) for name in
               ("thcp_limit", "t_reset", "ref_high", "pump_up", "pump_dn", "cint", "dac_tau")}
    for name, value in scalars.items():
        if value is None or not math.isfinite(value) or value <= 0:
            raise ModelError(f"{name} = {value!r} is missing or not positive")
    if not math.isfinite(blocks.thcp_offset):
        raise ModelError("thcp_offset is not finite")
    offsets = blocks.pump_offset
    if not isinstance(offsets, dict) or not offsets:
        raise ModelError(f"pump_offset = {offsets!r} is missing")
    for n, offset in offsets.items():
        if n not in POINTS or not isinstance(offset, (int, float)) or not math.isfinite(offset):
            raise ModelError(f"pump offset {offset!r} at N = {n!r} is garbled")
        # a nanosecond or more is a unit slip, not a pump
        if abs(offset) >= 1e-9:
            raise ModelError(f"pump offset {offset:.3g} s at N = {n} is implausible")
    for n, gain in blocks.pump_gain.items():
        if n not in POINTS or not isinstance(gain, (int, float)) or not math.isfinite(gain) or gain <= 0:
            raise ModelError(f"pump gain {gain!r} at N = {n!r} is garbled")
        # the PFD can stretch its pulses near the zero, not double them
        if not 0.5 < gain / blocks.pump_up < 2:
            raise ModelError(f"pump gain {gain:.3g} A at N = {n} is implausible against the {blocks.pump_up:.3g} A unit")
    leak = blocks.cint_leak
    if not isinstance(leak, (int, float)) or not math.isfinite(leak):
        raise ModelError(f"cint_leak = {leak!r} is missing or not finite")
    # A leak that the whole pump cannot hold is a broken figure, not a tile.
    if abs(leak) >= ICP_MAX * blocks.pump_up:
        raise ModelError(f"cint_leak = {leak:.3g} A is beyond the pump's full current")
    if not blocks.ref_high < TREF:
        raise ModelError("REF high time must be shorter than its period")
    for n in POINTS:
        gain = blocks.thcp_gain.get(n)
        if gain is None or not math.isfinite(gain) or gain <= 0:
            raise ModelError(f"THCP gain at N = {n} is missing or not positive")
    dac = np.asarray(blocks.dac, dtype=float)
    if dac.shape != (DAC_CODES,) or not np.all(np.isfinite(dac)) or np.any(np.diff(dac) <= 0):
        raise ModelError("the DAC table must hold 64 rising voltages")


def scaled(blocks, factor):
    """The same blocks with every ring frequency times factor (a supply or temperature move)."""
    bands = tuple(None if b is None else Band(b.vint, b.iring, b.freq * factor) for b in blocks.bands)
    return replace(blocks, bands=bands)


# ring and V2I

def table(blocks, band):
    found = blocks.bands[band]
    if found is None:
        raise ModelError(f"band {band} was not characterised")
    return found


def share(blocks, band):
    """dIRING/dIPROP of a band, or of the nearest band that was measured."""
    if not isinstance(blocks.k_prop, dict):
        return blocks.k_prop
    nearest = min(blocks.k_prop, key=lambda measured: (abs(measured - band), measured))
    return blocks.k_prop[nearest]


def ring_current(blocks, band, vint, iprop=0.0):
    found = table(blocks, band)
    return _linear(vint, found.vint, found.iring) + share(blocks, band) * iprop


def ring_frequency(blocks, band, vint, iprop=0.0):
    """f = f0 + Kvi*(IRING - I(f0)) on the band's measured table, extended by its end slopes."""
    found = table(blocks, band)
    return _linear(ring_current(blocks, band, vint, iprop), found.iring, found.freq)


def ring_slopes(blocks, band, vint):
    """Local df/dIRING and df/dVINT at vint."""
    found = table(blocks, band)
    iring = ring_current(blocks, band, vint)
    return _slope(iring, found.iring, found.freq), _slope(vint, found.vint, found.freq)


def _segment(x, xs):
    return int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))


def _linear(x, xs, ys):
    j = _segment(x, xs)
    return ys[j] + (ys[j + 1] - ys[j]) * (x - xs[j]) / (xs[j + 1] - xs[j])


def _slope(x, xs, ys):
    j = _segment(x, xs)
    return (ys[j + 1] - ys[j]) / (xs[j + 1] - xs[j])


def vint_for(blocks, band, frequency):
    """VINT at which the band runs at frequency, by bisection on the table."""
    low, high = table(blocks, band).vint[0] - 0.2, table(blocks, band).vint[-1] + 0.2
    if not ring_frequency(blocks, band, low) < frequency < ring_frequency(blocks, band, high):
        raise ModelError(f"band {band} cannot run at {frequency / 1e9:.3f} GHz")
    for _ in range(60):
        middle = (low + high) / 2
        if ring_frequency(blocks, band, middle) < frequency:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# tile, one REF cycle at a time

@dataclass
class Controls:
    band: int = 0
    m_sel: int = 4
    icp: int = ICP_CAL
    vpre: int = 0
    en_bias: int = 1
    en_ring: int = 0
    en_loop: int = 0
    preset: int = 1
    div_rst: int = 1
    pfd_clr: int = 1


@dataclass
class Tile:
    """The analog tile seen by the logic: ring, dividers, PFD, pumps, THCP and DAC.

    Each REF period runs as a few segments of constant ring frequency. VINT moves by the
    pump charge when a PFD pulse ends, and the THCP adds its kick from the PFD reset to
    the REF fall.
    """

    blocks: Blocks
    vint: float = 0.0
    freq_scale: float = 1.0       # multiplies the ring frequency (slip and drift cases)
    stuck: bool = False           # ring enabled but not running
    band: int = 0
    n: int = 16
    icp: int = ICP_CAL
    count: float = 0.0            # ring cycles since the last DIV edge
    held: bool = True
    pfd: int = 0                  # +1 UP on, -1 DN on
    pulse_start: float = 0.0      # where the running PFD pulse started, in this cycle's time
    pulse_age: int = 0            # REF periods the running UP pulse has crossed
    clear: bool = True            # PFD clear as the last REF edge saw it
    early_error: float = 0.0      # DIV minus REF of a DIV edge that came before its REF edge
    ramp_ready: bool = True       # the THCP ramp has seen a DIV edge since the divider restarted
    early_void: bool = False      # the early DIV edge's THCP sample is void
    freq: float = 0.0
    min_period: float = math.inf
    carried: list = field(default_factory=list)
    restart_lag: float = 0.0      # ring cycles by which the first DIV edge after a release comes late
    preset_offset: float = 0.0    # V added to the DAC voltage while PRE is high
    trace: list = None            # (time, ring frequency) at each segment's start, where a list is given

    def frequency(self, iprop=0.0):
        if self.stuck:
            return 0.0
        return max(self.freq_scale * ring_frequency(self.blocks, self.band, self.vint, iprop), 0.0)

    def lock(self, band, n, icp, vint, error, restarted=False):
        """Closed-loop state with the next DIV edge at error after the next REF edge.

        With restarted, the divider has just been released, so the THCP's first sample is void.
        """
        self.band, self.n, self.icp, self.vint = band, n, icp, vint
        self.held, self.stuck, self.carried, self.clear, self.pulse_age = False, False, [], False, 0
        self.ramp_ready, self.early_void = not restarted, restarted
        frequency = self.frequency()
        if error >= 0:
            self.count, self.pfd = n - frequency * error, 0
        else:
            self.count, self.pfd = -frequency * error, -1
            self.pulse_start = self.early_error = error
        self.freq = frequency

    def _charge(self, start, end, current):
        self.vint += self.icp * current * (end - start) / self.blocks.cint

    def _near_zero(self, error):
        """Charge per ICP code that the PFD adds to a cycle of the given error near the zero.

        Within PUMP_SPAN of the zero the charge grows at the measured pump gain, and beyond it
        at the DC units, so the charge stays continuous.
        """
        blocks = self.blocks
        gain = blocks.pump_gain.get(self.n)
        if gain is None:
            return 0.0
        zero = blocks.pump_offset[self.n]
        slope = blocks.pump_up if zero >= 0 else blocks.pump_dn
        return (gain - slope) * min(max(error - zero, -PUMP_SPAN), PUMP_SPAN)

    def _zero_trim(self):
        """Charge per ICP code that a whole PFD cycle adds, so that the pump's zero sits at its measured offset.

        The reset overlap alone would put the zero at t_reset*(I_dn/I_up - 1). The measured offset
        already holds that overlap, so the trim takes it out before it adds the offset.
        """
        blocks = self.blocks
        offset = blocks.pump_offset.get(self.n)
        if offset is None:
            raise ModelError(f"no pump offset at N = {self.n}")
        slope = blocks.pump_up if offset >= 0 else blocks.pump_dn
        return -(blocks.pump_up - blocks.pump_dn) * blocks.t_reset - slope * offset

    def cycle(self, ctrl):
        """One REF period from its rising edge. Returns the DIV rising edges, seconds after it."""
        blocks = self.blocks
        self.band, self.icp = ctrl.band, ctrl.icp
        if ctrl.div_rst:
            self.held, self.count = True, 0.0
            self.n = 2 * (ctrl.m_sel + 4)
            self.ramp_ready = False
        elif self.held:
            self.held, self.count = False, -self.restart_lag
        running = bool(ctrl.en_ring and ctrl.en_bias) and not self.stuck
        pumping = not ctrl.pfd_clr
        if ctrl.preset:
            target = blocks.dac[ctrl.vpre] + self.preset_offset
            self.vint = target + (self.vint - target) * math.exp(-TREF / blocks.dac_tau)
        elif not pumping:
            # While the PFD runs, what leaks in lock is part of the pump's charge at zero error,
            # which its measured offset holds, so the idle leak drains CINT only here.
            self.vint -= blocks.cint_leak * TREF / blocks.cint

        # events in this period: (time, kind, value)
        events = [(t - TREF, kind, value) for t, kind, value in self.carried]
        self.carried = []
        iprop = 0.0

        # While DIV is held the ramp sits at the rail, so the first sample after a divider
        # restart drives no pulse.
        def pair(error, t_reset_end, void=False):
            if ctrl.en_loop and t_reset_end < blocks.ref_high and not void:
                gain = blocks.thcp_gain[self.n]
                current = float(np.clip(gain * (error - blocks.thcp_offset), -blocks.thcp_limit, blocks.thcp_limit))
                events.append((t_reset_end, "pulse", current))
                events.append((blocks.ref_high, "pulse", 0.0))

        # REF edge, which still sees the clear of the last period because the logic
        # changes its outputs just after the edge
        seen_clear, self.clear = self.clear, not pumping
        if seen_clear:
            if self.pfd == 1:
                self._charge(self.pulse_start, 0.0, blocks.pump_up)
            elif self.pfd == -1:
                self._charge(self.pulse_start, 0.0, -blocks.pump_dn)
            self.pfd = 0
        elif self.pfd == -1:
            end = blocks.t_reset
            charge = (blocks.pump_up * end - blocks.pump_dn * (end - self.pulse_start) + self._zero_trim()
                      + self._near_zero(self.early_error))
            events.append((end, "charge", self.icp * charge))
            pair(self.early_error, end, self.early_void)
            self.pfd = 0
        elif self.pfd == 0:
            self.pfd, self.pulse_start, self.pulse_age = 1, 0.0, 0
        if not pumping and self.pfd:
            self._charge(self.pulse_start, 0.0, blocks.pump_up if self.pfd == 1 else -blocks.pump_dn)
            self.pfd = 0

        edges = []
        time = 0.0
        top = 0.0
        while True:
            events.sort(key=lambda event: event[0])
            fixed = events[0][0] if events and events[0][0] < TREF else TREF
            frequency = self.frequency(iprop) if running else 0.0
            top = max(top, frequency)
            if self.trace is not None:
                self.trace.append((time, frequency))
            if frequency > 0 and not self.held:
                t_div = time + (self.n - self.count) / frequency
            else:
                t_div = math.inf
            if t_div < fixed:
                time, self.count = t_div, 0.0
                edges.append(time)
                self.n = 2 * (ctrl.m_sel + 4)
                void, self.ramp_ready = not self.ramp_ready, True
                if pumping:
                    if self.pfd == 1:
                        end = time + blocks.t_reset
                        charge = blocks.pump_up * (end - self.pulse_start) - blocks.pump_dn * blocks.t_reset
                        error = time - self.pulse_start + self.pulse_age * TREF
                        events.append((end, "charge", self.icp * (charge + self._zero_trim() + self._near_zero(error))))
                        pair(error, end, void)
                        self.pfd = 0
                    elif self.pfd == 0:
                        self.pfd, self.pulse_start, self.early_error = -1, time, time - TREF
                        self.early_void = void
                continue
            if frequency > 0 and not self.held:
                self.count += frequency * (fixed - time)
            time = fixed
            if time >= TREF:
                break
            _, kind, value = events.pop(0)
            if kind == "charge":
                self.vint += value / blocks.cint
            else:
                iprop = value

        # pulses that run on into the next period
        if self.pfd == 1:
            self._charge(self.pulse_start, TREF, blocks.pump_up)
            self.pulse_start, self.pulse_age = 0.0, self.pulse_age + 1
        elif self.pfd == -1:
            self._charge(self.pulse_start, TREF, -blocks.pump_dn)
            self.pulse_start = 0.0
        self.carried = [event for event in events if event[0] >= TREF]
        self.freq = self.frequency() if running else 0.0
        self.min_period = 1 / top if top > 0 else math.inf
        return edges


# counting and calibration, as the control logic does them

def run(tile, ctrl, cycles):
    """Run cycles REF periods with fixed controls and return the DIV edge count."""
    return sum(len(tile.cycle(ctrl)) for _ in range(cycles))


def icp_code(c0, c1):
    """ICP code from the counts without and with the calibration pulse, or None if implausible.

    The pulse moves VINT by ICP_CAL * pump_up * M_CAL * TREF / CINT, so (c1 - c0) / c0 is
    M_CAL * ICP_CAL times the Ki that one code gives, and the code for KI_TARGET is
    KI_TARGET * ICP_CAL * M_CAL * c0 / (c1 - c0), rounded half up.
    """
    if not (math.isfinite(c0) and math.isfinite(c1)):
        return None
    step = c1 - c0
    if c0 <= 0 or step <= 0:
        return None
    code = math.floor(KI_TARGET * ICP_CAL * M_CAL * c0 / step + 0.5)
    return min(max(code, 1), ICP_MAX)


def ki_count(tile, band, m_sel, vpre, pump):
    """One count of the Ki calibration, as the logic runs it.

    VINT is preset, then the preset opens with the divider held for M_CAL + 1 periods, during
    which UP runs for M_CAL periods only where pump is set. Both counts follow the same
    timeline from the preset's release, so the droop of a leaking CINT cancels in their
    difference.
    """
    ctrl = Controls(band=band, m_sel=m_sel, icp=ICP_CAL, vpre=vpre, en_ring=1, preset=1, div_rst=1)
    run(tile, ctrl, PRESET_WAIT)
    ctrl.preset = 0
    ctrl.pfd_clr = 0 if pump else 1
    run(tile, ctrl, M_CAL + 1)
    ctrl.pfd_clr = 1
    run(tile, ctrl, 1)
    ctrl.div_rst = 0
    run(tile, ctrl, PRESET_WAIT)
    return run(tile, ctrl, FINE_WINDOW)


@dataclass(frozen=True)
class Setting:
    band: int
    vpre: int
    icp: int


def calibrate(blocks, n, freq_scale=1.0):
    """Band, VPRE and ICP codes for point N, found by counting as the logic does.

    The band is the slowest one that reaches the target at the upper inner VPRE code. The VPRE
    search brackets the target between two neighbouring codes on 256-cycle counts and keeps
    the nearer of the two on 1024-cycle counts. The ICP code comes from two Ki counts
    (ki_count) without and with the pulse. Returns None where no band reaches the target.
    """
    tile = Tile(blocks, freq_scale=freq_scale)
    m_sel = n // 2 - 4
    low, high = INNER_MARGIN, DAC_CODES - 1 - INNER_MARGIN

    def count(band, vpre, cycles):
        ctrl = Controls(band=band, m_sel=m_sel, vpre=vpre, en_ring=1, preset=1, div_rst=1)
        run(tile, ctrl, PRESET_WAIT)
        ctrl.div_rst = 0
        return run(tile, ctrl, cycles)

    # bands slow down as their code rises, so the slowest band that reaches is found by halving
    def reaches(band):
        return count(band, high, BAND_WINDOW) >= BAND_WINDOW

    if not reaches(0):
        return None
    fast, slow = 0, BANDS
    while slow - fast > 1:
        middle = (fast + slow) // 2
        if reaches(middle):
            fast = middle
        else:
            slow = middle
    band = fast

    # smallest code at or above the target
    below, above = low, high
    if count(band, low, BAND_WINDOW) >= BAND_WINDOW:
        above = low
    else:
        while above - below > 1:
            middle = (below + above) // 2
            if count(band, middle, BAND_WINDOW) >= BAND_WINDOW:
                above = middle
            else:
                below = middle
    candidates = [above] if above == low else [above - 1, above]
    vpre = min(candidates, key=lambda code: abs(count(band, code, FINE_WINDOW) - FINE_WINDOW))

    c0, c1 = (ki_count(tile, band, m_sel, vpre, pump) for pump in (False, True))
    icp = icp_code(c0, c1)
    if icp is None:
        return None
    return Setting(band, vpre, icp)


# loop figures

def gains(blocks, n, setting):
    """Kp and Ki at lock from the block figures, with the ICP code of the setting and the pump's gain near its zero."""
    target = n / TREF
    vint = vint_for(blocks, setting.band, target)
    df_di, df_dv = ring_slopes(blocks, setting.band, vint)
    pulse = blocks.ref_high - blocks.t_reset
    kp = share(blocks, setting.band) * df_di * blocks.thcp_gain[n] * pulse / target
    pump = blocks.pump_gain.get(n, blocks.pump_up)
    ki = TREF * setting.icp * pump * df_dv / (blocks.cint * target)
    return kp, ki


def locked_tile(blocks, n, setting, error=0.0):
    tile = Tile(blocks)
    vint = vint_for(blocks, setting.band, n / TREF)
    tile.lock(setting.band, n, setting.icp, vint, error)
    return tile


def closed_loop(n, setting):
    return Controls(band=setting.band, m_sel=n // 2 - 4, icp=setting.icp, vpre=setting.vpre, en_ring=1,
                    en_loop=1, preset=0, div_rst=0, pfd_clr=0)


def errors(tile, ctrl, cycles):
    """e[k] = tDIV - tREF for each REF edge, pairing each with its nearest DIV edge.

    A tile whose DN pulse runs across the first REF edge had its DIV edge just before it, at
    early_error, so that edge is paired too.
    """
    ref, div = [], [tile.early_error] if tile.pfd < 0 else []
    for k in range(cycles + 1):
        ref.append(k * TREF)
        div += [k * TREF + t for t in tile.cycle(ctrl)]
    div = np.array(div)
    if div.size < cycles:
        raise ModelError("the loop lost DIV edges")
    ref = np.array(ref[:cycles])
    nearest = np.abs(div[None, :] - ref[:, None]).argmin(axis=1)
    return div[nearest] - ref


def phase_step(blocks, n, setting, step, cycles=120):
    """e[k] after the loop is started in lock with its DIV edge step late."""
    tile = locked_tile(blocks, n, setting, step)
    return errors(tile, closed_loop(n, setting), cycles)


def transient(blocks, n, setting, vint, error, cycles, restarted=True):
    """e[k] of the closed loop started from VINT and its first DIV edge error late, as a run is.

    With restarted, the divider was released just before the first DIV edge, so the THCP's
    first sample is void. A run that closes the loop a DIV edge later has its first kick.
    """
    tile = Tile(blocks)
    tile.lock(setting.band, n, setting.icp, vint, error, restarted=restarted)
    return errors(tile, closed_loop(n, setting), cycles)


def frequency_step(blocks, n, setting, fraction, cycles=60):
    """VINT correction, per REF cycle, after every ring frequency moves by fraction in lock."""
    tile = locked_tile(blocks, n, setting)
    start = tile.vint
    tile.freq_scale = 1 + fraction
    ctrl = closed_loop(n, setting)
    trace = []
    for _ in range(cycles):
        tile.cycle(ctrl)
        trace.append(tile.vint - start)
    return np.array(trace)


def response(error, step, frequencies):
    """Closed-loop and open-loop responses from a small phase-step response.

    The error transfer of the sampled loop is E(z) = (1 - 1/z) * sum e[k] z^-k / step, so
    H = 1 - E is the closed loop and L = 1/E - 1 the open loop.
    """
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < 50 or not np.all(np.isfinite(error)) or step == 0:
        raise ModelError("phase-step response too short or garbled")
    if abs(error[-1]) > 1e-3 * abs(step):
        raise ModelError("phase-step response has not settled")
    omega = 2 * np.pi * np.asarray(frequencies) * TREF
    z = np.exp(1j * omega)
    k = np.arange(error.size)
    transform = (z[:, None] ** -k[None, :] * error[None, :]).sum(axis=1)
    error_transfer = (1 - 1 / z) * transform / step
    return 1 - error_transfer, 1 / error_transfer - 1


FREQUENCIES = np.geomspace(1e4, 0.5 / TREF, 4000)


def bandwidth_and_margin(error, step):
    """Closed-loop -3 dB bandwidth (Hz) and phase margin (degrees) from e[k] of a phase step."""
    return response_figures(FREQUENCIES, *response(error, step, FREQUENCIES))


def textbook_figures(kp, ki):
    """Bandwidth (Hz) and phase margin (degrees) of the dual-path sampled loop with gains Kp and Ki."""
    if not (math.isfinite(kp) and math.isfinite(ki)) or kp <= 0 or ki < 0:
        raise ModelError(f"no loop at Kp = {kp} and Ki = {ki}")
    return response_figures(FREQUENCIES, *closed_form(kp, ki, FREQUENCIES))


def response_figures(frequencies, closed, open_loop):
    """The -3 dB point of the closed loop and the phase margin at the open loop's unity gain."""
    magnitude = np.abs(closed)
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("no -3 dB point in the closed-loop response")
    j = below[0]
    bandwidth = np.interp(1 / math.sqrt(2), [magnitude[j], magnitude[j - 1]], [frequencies[j], frequencies[j - 1]])
    gain = np.abs(open_loop)
    crossing = np.nonzero(gain < 1)[0]
    if crossing.size == 0 or crossing[0] == 0:
        raise ModelError("no unity-gain crossing in the open-loop response")
    j = crossing[0]
    phase = np.unwrap(np.angle(open_loop))
    at = np.interp(0.0, [np.log(gain[j]), np.log(gain[j - 1])], [phase[j], phase[j - 1]])
    return bandwidth, margin(at)


def margin(phase):
    """Phase margin in degrees from the open-loop phase at crossover, in radians.

    The unwrapped phase starts near -180 degrees from either side, so it is wrapped back
    into one turn first.
    """
    return 180 + math.degrees((phase + math.pi) % (2 * math.pi) - math.pi)


def small_signal(blocks, n, setting, step=0.2e-12, cycles=3000):
    """Bandwidth and phase margin at point N from a small phase step.

    The run from no step is taken off, so the static offset between the paths, which the
    loop settles to, does not enter the response.
    """
    rest = phase_step(blocks, n, setting, 0.0, cycles)
    return bandwidth_and_margin(phase_step(blocks, n, setting, step, cycles) - rest, step)


def closed_form(kp, ki, frequencies):
    """L(z) = (Kp + Ki z/(z - 1))/(z - 1) of the textbook dual-path sampled loop."""
    z = np.exp(2j * np.pi * np.asarray(frequencies) * TREF)
    open_loop = (kp + ki * z / (z - 1)) / (z - 1)
    return open_loop / (1 + open_loop), open_loop


def agreement(model, measured, scale):
    """Largest difference of two responses as a percentage of scale."""
    model, measured = np.asarray(model, dtype=float), np.asarray(measured, dtype=float)
    if model.shape != measured.shape or model.size == 0 or scale == 0:
        raise ModelError("responses of different length, empty, or a zero scale")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise ModelError("response holds NaN or Inf")
    return float(np.max(np.abs(model - measured)) / abs(scale) * 100)


# ripple of the settled loop

RIPPLE_CYCLES = 3000
RIPPLE_PERIODS = 32
RIPPLE_FIRST = 0.25


def segments(trace):
    """Start times and frequencies of a traced REF period, one entry a segment of non-zero length."""
    if not trace:
        raise ModelError("empty frequency trace")
    times, freqs = (np.array(column, dtype=float) for column in zip(*trace))
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(freqs))):
        raise ModelError("frequency trace holds NaN or Inf")
    if np.any(np.diff(times) < 0):
        raise ModelError("frequency trace goes back in time")
    keep = np.append(np.diff(times) > 0, True)
    times, freqs = times[keep], freqs[keep]
    if times[0] != 0.0 or times[-1] >= TREF or np.any(freqs <= 0):
        raise ModelError("frequency trace must start at the REF edge, end inside the period and run throughout")
    return times, freqs


def settled_period(blocks, n, setting, cycles=RIPPLE_CYCLES):
    """Ring frequency over one REF period of the loop settled in lock at point N, as segments.

    Raises ModelError where the next period does not repeat it, as a loop still settling would.
    """
    tile = locked_tile(blocks, n, setting)
    ctrl = closed_loop(n, setting)
    run(tile, ctrl, cycles)
    traced = []
    for _ in range(2):
        tile.trace = []
        tile.cycle(ctrl)
        traced.append(segments(tile.trace))
    tile.trace = None
    (t0, f0), (t1, f1) = traced
    if t0.shape != t1.shape or np.max(np.abs(t0 - t1)) > 1e-14 or np.max(np.abs(f0 - f1)) > 1e-7 * np.max(f1):
        raise ModelError(f"the loop at N = {n} does not repeat from one REF period to the next")
    return t1, f1


def clock_edges(starts, freqs, periods, first=RIPPLE_FIRST, period=TREF):
    """Rising and falling edges of the ring over periods repeats of one period's frequency segments.

    The ring's phase in cycles is the integral of its frequency, first at the period's start; it
    rises at each whole cycle and falls at each half. A locked period holds a whole number of
    cycles, and one that does not is refused.
    """
    starts, freqs = segments(list(zip(starts, freqs)))
    ends = np.append(starts[1:], period)
    if ends[-1] <= starts[-1]:
        raise ModelError("the last segment starts after the period ends")
    phase = first + np.concatenate(([0.0], np.cumsum(freqs * (ends - starts))))
    cycles = phase[-1] - first
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise ModelError(f"one period holds {cycles:.7f} ring cycles, not a whole number")
    cycles = round(cycles)

    def crossings(shift):
        found = []
        for start, f, p0, p1 in zip(starts, freqs, phase[:-1], phase[1:]):
            marks = np.arange(math.floor(p0 - shift) + 1, math.floor(p1 - shift) + 1) + shift
            found.append(start + (marks - p0) / f)
        one = np.concatenate(found)
        return (one[None, :] + period * np.arange(periods)[:, None]).ravel()

    return crossings(0.0), crossings(0.5)


def square_wave(rises, falls, edge=1e-12):
    """PWL points (t, v) of a 0-to-1 clock with a ramp of edge seconds centred on each given edge."""
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    times = np.concatenate((rises, falls))
    levels = np.concatenate((np.ones(rises.size), np.zeros(falls.size)))
    order = np.argsort(times)
    times, levels = times[order], levels[order]
    if times.size < 2 or np.any(np.diff(times) <= edge) or np.any(levels[1:] == levels[:-1]):
        raise ModelError("clock edges must alternate and lie more than one ramp apart")
    t = np.column_stack((times - edge / 2, times + edge / 2)).ravel()
    v = np.column_stack((1 - levels, levels)).ravel()
    return t, v


def ripple_figures(starts, freqs, n, periods=RIPPLE_PERIODS, first=RIPPLE_FIRST):
    """Reference spur (dBc) and periodic jitter pk-pk (s) of a ring that repeats one period's segments.

    Both are read as the loop bench reads a transistor run: the spur from the windowed FFT of
    the clock, the jitter from the edges' REF-periodic pattern.
    """
    rises, falls = clock_edges(starts, freqs, periods, first)
    t, v = square_wave(rises, falls)
    window = (TREF, (periods - 1) * TREF)
    spur = measure.spur_dbc(t, v, n / TREF, 1 / TREF, window=window)
    inside = rises[(rises >= window[0] - TREF / n / 2) & (rises < window[1] - TREF / n / 2)]
    dj = measure.periodic_jitter(inside, np.arange(1, periods - 1) * TREF, per_cycle=n)[0]
    return spur, dj


def locked_ripple(blocks, n, setting):
    """Reference spur and periodic jitter of the loop settled at point N, from the static offset it holds."""
    return ripple_figures(*settled_period(blocks, n, setting), n)


# hops

def code_step(blocks, code):
    """Local DAC step at a code, from its two neighbours where it has them."""
    low, high = max(code - 1, 0), min(code + 1, DAC_CODES - 1)
    return (blocks.dac[high] - blocks.dac[low]) / (high - low)


def mixed_change(old, new):
    """True where a band change both closes and opens bank bits."""
    return bool(new & ~old and old & ~new)


def band_steps(old, new):
    """Band codes of a change as the logic makes it: bits that close go a REF period before
    bits that open, so a change that does both passes through the OR of the two codes."""
    if mixed_change(old, new):
        return [old | new, new]
    return [new]


def hop_bands(old, new, downward):
    """Band code in each of the hop's PRESET_WAIT + 1 cycles up to the divider's release.

    A downward hop moves the band from its first cycle, before VINT has left the old code, and
    an upward hop ends its change in the cycle with the counter held.
    """
    steps = band_steps(old, new)
    if downward:
        return steps + [new] * (PRESET_WAIT + 1 - len(steps))
    return [old] * (PRESET_WAIT + 1 - len(steps)) + steps


# the REF edge of the hop's divider release, from the REF edge that starts the hop
HOP_RELEASE = (PRESET_WAIT + 1) * TREF


def hop_edges(blocks, settings, start, end, cycles=1000, restart=0.0, preset_error=0.0):
    """DIV edges of a hop from point start to point end (indices of POINTS) with the logic's sequence.

    restart is the share of a DIV2 period by which the first DIV edge after the divider's
    release comes late (negative for early), and preset_error the new point's preset off its
    code, in code steps. The edges are in seconds from the REF edge that starts the hop, and
    only those after the release are returned, with the shortest ring period of the hop (s).
    """
    n_from, n_to = POINTS[start], POINTS[end]
    old, new = settings[start], settings[end]
    tile = locked_tile(blocks, n_from, old)
    ctrl = closed_loop(n_from, old)
    for _ in range(200):
        tile.cycle(ctrl)
    tile.restart_lag = 2 * restart
    tile.preset_offset = preset_error * code_step(blocks, new.vpre)

    # freeze the pump and preset for 8 cycles, then hold the counter for one
    shortest = math.inf
    frozen = replace(ctrl, pfd_clr=1, en_loop=0, preset=1, vpre=new.vpre)
    bands = hop_bands(old.band, new.band, n_to < n_from)
    sequence = [replace(frozen, band=band) for band in bands[:PRESET_WAIT]]
    sequence += [replace(frozen, band=bands[PRESET_WAIT], m_sel=n_to // 2 - 4, icp=new.icp, div_rst=1)]
    sequence += [closed_loop(n_to, new)] * cycles

    edges = []
    for k, step in enumerate(sequence):
        edges += [k * TREF + t for t in tile.cycle(step)]
        shortest = min(shortest, tile.min_period)
    return np.array([t for t in edges if t > HOP_RELEASE]), shortest


def hop(blocks, settings, start, end, cycles=1000, restart=0.0, preset_error=0.0):
    """Hop from point start to point end (indices of POINTS) with the logic's sequence.

    restart and preset_error are as in hop_edges. Returns the settling time to 100 ppm from the
    hop request (s), the shortest ring period against the faster point's period (percent), and
    the per-cycle DIV frequency trace.
    """
    n_from, n_to = POINTS[start], POINTS[end]
    edges, shortest = hop_edges(blocks, settings, start, end, cycles, restart, preset_error)
    if edges.size < 10:
        raise ModelError("no DIV edges after the hop")
    frequency = n_to / np.diff(edges)
    error = np.abs(frequency * TREF / n_to - 1)
    outside = np.nonzero(error > SETTLE_PPM * 1e-6)[0]
    if outside.size and outside[-1] == error.size - 1:
        raise ModelError("the hop has not settled by the end of the run")
    settle = edges[outside[-1] + 1] if outside.size else edges[0]
    return settle, 100 * shortest * max(n_from, n_to) / TREF, frequency


def hop_errors(blocks, settings, start, end, cycles, restart=0.0):
    """e[k], DIV minus REF, of the first cycles REF edges after the hop's release, each with its nearest DIV edge."""
    if cycles < 1:
        raise ModelError(f"{cycles} cycles of e[k] asked for")
    edges, _ = hop_edges(blocks, settings, start, end, cycles + 2, restart)
    ref = HOP_RELEASE + TREF * np.arange(1, cycles + 1)
    if edges.size < cycles:
        raise ModelError(f"{edges.size} DIV edges after the hop's release, {cycles} wanted")
    nearest = np.abs(edges[None, :] - ref[:, None]).argmin(axis=1)
    return edges[nearest] - ref


def worst_hop(cases):
    """The longest settling and the shortest period over hop cases, each with the case that gave it.

    cases maps a case to its (settling time, shortest period) pair.
    """
    if not cases:
        raise ModelError("no hop cases")
    for case, (settle, shortest) in cases.items():
        if not (math.isfinite(settle) and math.isfinite(shortest)):
            raise ModelError(f"hop case {case!r} gave no figure")
    slowest = max(cases, key=lambda case: cases[case][0])
    shortest = min(cases, key=lambda case: cases[case][1])
    return (cases[slowest][0], slowest), (cases[shortest][1], shortest)


def hop_sweep(blocks, settings, start, end, phases=RESTART_PHASES, errors=PRESET_ERRORS):
    """The hop over every divider restart phase and preset error. Returns worst_hop of the cases."""
    cases = {}
    for phase in phases:
        for error in errors:
            settle, shortest, _ = hop(blocks, settings, start, end, restart=phase, preset_error=error)
            cases[(phase, error)] = (settle, shortest)
    return worst_hop(cases)
