"""Small-signal noise decks of the pump, V2I, THCP and bias at the loop's operating point."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tileclk import model
from tileclk import measure
from tileclk.blocks import EDGE, capacitance, edge_drivers, pwl, ring_load, wire
from tileclk.spice import SimulationError, preamble, read_wrdata, run

TREF = model.TREF

# .noise sweep, and the span a spectrum must cover
SWEEP = "dec 20 1k 10g"
EDGE_SWEEP = "dec 20 1k 100g"
SPAN = (1e4, 1e9)

# pulse state of the THCP for its operating point, and the cycle after it for the ramp slope
PULSE_END = 0.2e-9
RAMP_WINDOW = 40e-12


class NoiseRunError(SimulationError):
    pass


@dataclass(frozen=True)
class Spectrum:
    """One-sided PSDs on the deck's own frequencies."""

    frequencies: np.ndarray
    values: dict

    def on(self, frequencies, name):
        """A PSD moved onto other frequencies, log-log between the deck's points."""
        psd = self.values[name]
        return np.exp(np.interp(np.log(frequencies), np.log(self.frequencies), np.log(psd)))


def spectrum(path, names):
    """Named noise densities (per root hertz, as ngspice writes them) squared into PSDs."""
    columns = read_wrdata(path)
    frequencies, densities = columns[0], columns[1:]
    if len(densities) != len(names):
        raise NoiseRunError(f"{path}: {len(densities)} spectra, {len(names)} expected")
    values = {}
    for name, density in zip(names, densities):
        if np.any(density <= 0):
            raise NoiseRunError(f"{path}: {name} holds a zero or negative density")
        values[name] = density ** 2
    if frequencies[0] > SPAN[0] or frequencies[-1] < SPAN[1]:
        raise NoiseRunError(f"{path}: spectrum spans {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz")
    return Spectrum(frequencies, values)


def printed(text, names):
    """Values that the deck printed as name = value; a missing one raises."""
    values = {}
    for name in names:
        found = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not found:
            raise NoiseRunError(f"the noise deck printed no {name}")
        values[name] = float(found.group(1))
    return values


def bias_lines(vbn, vbp=None):
    """VBN and VBP as a held level behind a noiseless filter, so only the block's own devices are heard."""
    lines = [f"vbn vbn_src 0 dc {vbn:.6f} ac 1", "rbn vbn_src vbn 1k noisy=0", "cbn vbn 0 1p"]
    if vbp is not None:
        lines += [f"vbp vbp_src 0 {vbp:.6f}", "rbp vbp_src vbp 1k noisy=0", "cbp vbp 0 1p"]
    return "\n".join(lines)


def noise_block(output, source, stem, index, sweep=SWEEP):
    """Control lines of the deck's index-th .noise run (from 1) and the wrdata of its spectra."""
    return [f"noise v({output}) {source} {sweep}", f"setplot noise{2 * index - 1}",
            f"wrdata {stem}.txt onoise_spectrum inoise_spectrum"]


def pump_deck(where, code, vint, vbn, vbp):
    """Pump with UP and DN both on, as in the PFD's reset overlap, then with both off."""
    vdd = where["vdd"]
    bits = "\n".join(f"vicp{bit} icp{bit} 0 {vdd * (code >> bit & 1):g}" for bit in range(4))
    off = ["alter vup dc=0", f"alter vupb dc={vdd:g}", "alter vdn dc=0", f"alter vdnb dc={vdd:g}"]
    control = noise_block("probe", "vbn", "pump_on", 1) + off + noise_block("probe", "vbn", "pump_off", 2)
    return f"""* pump noise at code {code}, vint {vint:.4f}, {where['name']}
{preamble(where)}
vdd vdd 0 {vdd}
vup up 0 dc {vdd:g}
vupb upb 0 dc 0
vdn dn 0 dc {vdd:g}
vdnb dnb 0 dc 0
{bits}
{bias_lines(vbn, vbp)}
vpre pre 0 0
vvpre vpre 0 {vint:.6f}
xcp up upb dn dnb icp3 icp2 icp1 icp0 vbn vbp pre vpre vint_cp vdd 0 cp
vsense vint_cp vint 0
vvint vint 0 {vint:.6f}
* the current into VINT as a voltage, because .noise reads node voltages only
hprobe probe 0 vsense 1
{wire("up", "upb", "dn", "dnb", "pre", "vint")}
.control
{chr(10).join(control)}
.endc
.end
"""


def pump(where, folder, cpu, code, vint, vbn, vbp):
    """Current noise into VINT with UP and DN on and off (A^2/Hz), and its gain from VBN (A^2/V^2)."""
    _, seconds = run(pump_deck(where, code, vint, vbn, vbp), "pump_noise", folder,
                     outputs=["pump_on.txt", "pump_off.txt"], nice=cpu.nice)
    cpu.add(seconds)
    on = spectrum(Path(folder) / "pump_on.txt", ("current", "vbn"))
    off = spectrum(Path(folder) / "pump_off.txt", ("current", "vbn"))
    return Spectrum(on.frequencies, {"on": on.values["current"], "off": off.on(on.frequencies, "current"),
                                     "vbn_gain": on.values["current"] / on.values["vbn"]})


def v2i_deck(where, vint, vbn, gains=None):
    """V2I at the point's VINT into the ring's headers and footers.

    The ring's current is read as the headers' and footers' gm times their gate voltages, so the
    noise of those devices, which belongs to the ring, stays out. Without gains the deck prints
    the gm of both at the operating point.
    """
    vdd = where["vdd"]
    if gains is None:
        control = ["op", "print @nhead[gm] @nfoot[gm]"]
        probe = ""
    else:
        control = noise_block("probe", "vvint", "v2i_vint", 1) + noise_block("probe", "vbn", "v2i_vbn", 2)
        probe = f"eprobe probe 0 poly(2) vcp 0 vcn 0 0 {-gains[0]:.6g} {gains[1]:.6g}"
    return f"""* v2i noise at vint {vint:.4f}, {where['name']}
{preamble(where)}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vvint vint 0 dc {vint:.6f} ac 1
{bias_lines(vbn)}
vramp iramp 0 0.2
xv2i vint iprop iramp vbn en vcp vcn vdd 0 v2i
{ring_load(vdd)}
{probe}
{wire("en", "iprop")}
.control
{chr(10).join(control)}
.endc
.end
"""


def v2i(where, folder, cpu, vint, vbn):
    """The V2I's own noise referred to VINT (V^2/Hz), and the VBN noise that moves the ring as much, per V^2."""
    text, seconds = run(v2i_deck(where, vint, vbn), "v2i_gm", folder, nice=cpu.nice)
    cpu.add(seconds)
    gains = tuple(printed(text, ["@nhead[gm]", "@nfoot[gm]"]).values())
    if not min(gains) > 0:
        raise NoiseRunError(f"the ring's headers and footers show gm {gains}")
    _, seconds = run(v2i_deck(where, vint, vbn, gains), "v2i_noise", folder,
                     outputs=["v2i_vint.txt", "v2i_vbn.txt"], nice=cpu.nice)
    cpu.add(seconds)
    own = spectrum(Path(folder) / "v2i_vint.txt", ("output", "vint"))
    base = spectrum(Path(folder) / "v2i_vbn.txt", ("output", "vbn"))
    # the two input-referred spectra share one output, so their ratio is the VBN-to-VINT gain squared
    return Spectrum(own.frequencies, {"vint": own.values["vint"],
                                      "vbn_gain": own.values["vint"] / base.on(own.frequencies, "vbn")})


THCP_CHECKS = {"steer": 1, "cmz": 0, "dmp": 0}
LOADS = ("nload_r1", "nload_r2", "nload_r3")


# floating nodes of the THCP in its pulse and the node whose level each takes
FLOATING_LEVELS = (("gm", "xthcp.vcm"), ("gr", "xthcp.vcm"), ("azg", "xthcp.ota"), ("hm", "iramp"), ("hr", "iramp"))


def thcp_deck(where, lead, band, vint, vbn):
    """THCP into the loaded V2I, held in its pulse with both samples taken, then run into the next sample.

    At the operating point every input is high. REF high with RST, DIVE and DIV high sets the
    output gate, the ramp's run latch, REF seen and the replica's hold each to one state, which
    is the pulse, and those inputs reach nothing else in the cell. The transient then drops them,
    ends the pulse and runs to the next REF and DIV edges at zero error, for the ramp's slope
    while the holds track.
    """
    vdd = where["vdd"]
    release = PULSE_END / 4
    t_ref = PULSE_END + TREF / 2
    ref = [(PULSE_END, 0), (t_ref, 1)]
    dive = [(release, 0), (t_ref - lead, 1), (t_ref, 0)]
    div = [(release, 0), (t_ref, 1), (t_ref + lead, 0)]
    rst = [(release, 0), (t_ref + 15e-12, 1), (t_ref + 40e-12, 0)]
    tstop = t_ref + 0.3e-9
    checks = " ".join(f"v(xthcp.{node})" for node in THCP_CHECKS)
    gms = " ".join(f"@n.xthcp.{device}[gm]" for device in LOADS)
    control = (["op", f"print {checks}", f"print {gms}"]
               + noise_block("probe", "vbn", "thcp_ota", 1)
               + [f"tran 1p {tstop:.5e} 0 2p", "wrdata thcp_ramp.txt v(iramp) v(ref)"])
    # The OTA's inputs, its load gate and the holds float behind off switches in the pulse, so
    # they get the levels that the autozero and the tracking leave, through noiseless 1 GOhm
    # resistors. Their corners (5 to 8 kHz) lie under the band, and without them the operating
    # point has no unique solution and ngspice finds none with a 15 fF CRAMP.
    levels = "\n".join(f"rlevel_{node} xthcp.{node} {level} 1e9 noisy=0" for node, level in FLOATING_LEVELS)
    return f"""* thcp noise in the pulse, DIV2 lead {lead * 1e12:.0f} ps, band {band}, vint {vint:.5f}, {where['name']}
{preamble(where)}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrefin refin_src 0 pwl({pwl(ref, vdd, start=1)})
rrefin refin_src refin 200
xrefbuf refin ref refb vdd 0 refbuf
vdive dive_src 0 pwl({pwl(dive, vdd, start=1)})
vdiv div_src 0 pwl({pwl(div, vdd, start=1)})
vrst rst_src 0 pwl({pwl(rst, vdd, start=1)})
{edge_drivers(("dive", "div", "rst"))}
{bias_lines(vbn)}
xthcp dive div ref rst en iramp vbn iprop_thcp vdd 0 thcp
vprop iprop_thcp iprop 0
hprobe probe 0 vprop 1
vvint vint 0 {vint:.6f}
ven_ring en_ring 0 {vdd}
xv2i vint iprop iramp vbn en_ring vcp vcn vdd 0 v2i
{ring_load(vdd)}
{wire("en", "refin", "iprop_thcp", "iprop", "en_ring")}
{levels}
.options method=trap
.control
{chr(10).join(control)}
.endc
.end
"""


def thcp(where, folder, cpu, lead, band, vint, vbn):
    """OTA output current noise in the pulse (A^2/Hz), its gain from VBN, the ramp slope and the loads' gm."""
    text, seconds = run(thcp_deck(where, lead, band, vint, vbn), "thcp_noise", folder, outputs=["thcp_ota.txt", "thcp_ramp.txt"], nice=cpu.nice)
    cpu.add(seconds)
    vdd = where["vdd"]
    levels = printed(text, [f"v(xthcp.{node})" for node in THCP_CHECKS])
    for node, level in THCP_CHECKS.items():
        if (levels[f"v(xthcp.{node})"] > vdd / 2) != bool(level):
            raise NoiseRunError(f"the THCP's operating point is not in the pulse: {node} at "
                                f"{levels[f'v(xthcp.{node})']:.3f} V")
    gm = sum(printed(text, [f"@n.xthcp.{device}[gm]" for device in LOADS]).values())
    if not gm > 0:
        raise NoiseRunError(f"the autozero loads' gm is {gm:.3g} S")
    ota = spectrum(Path(folder) / "thcp_ota.txt", ("current", "vbn"))
    t, ramp, ref = read_wrdata(Path(folder) / "thcp_ramp.txt")
    return Spectrum(ota.frequencies, {"ota": ota.values["current"],
                                      "vbn_gain": ota.values["current"] / ota.values["vbn"]}), \
        ramp_slope(t, ramp, ref, vdd), gm


def ramp_slope(t, ramp, ref, vdd, window=RAMP_WINDOW):
    """Mean slope of the ramp (V/s) over the window that ends where REF crosses mid-supply."""
    t, ramp, ref = (np.asarray(column, dtype=float) for column in (t, ramp, ref))
    if t.ndim != 1 or t.size < 3 or ramp.shape != t.shape or ref.shape != t.shape:
        raise NoiseRunError("the ramp wave is empty or its columns differ in length")
    below = ref < vdd / 2
    rising = np.flatnonzero(below[:-1] & ~below[1:])
    if rising.size != 1:
        raise NoiseRunError(f"REF rose {rising.size} times in the ramp run, once expected")
    j = rising[0]
    edge = t[j] + (vdd / 2 - ref[j]) * (t[j + 1] - t[j]) / (ref[j + 1] - ref[j])
    if edge - window < t[0]:
        raise NoiseRunError("the ramp run starts too late for its window")
    slope = (np.interp(edge, t, ramp) - np.interp(edge - window, t, ramp)) / window
    if not slope > 0:
        raise NoiseRunError(f"the ramp falls or stands at the sample ({slope:.3g} V/s)")
    return float(slope)


def bias_deck(where):
    """The bias cell with its switched capacitor in neither phase and its mean conductance in its place.

    The cell has no DC operating point with a frozen switched capacitor, so its mean conductance
    1/(Cs fREF) goes from the core's source node to ground. That resistor's thermal noise equals
    the capacitor's kT/C charge noise, sampled twice a REF cycle, below fREF/2.
    """
    vdd = where["vdd"]
    return f"""* bias noise at VBN, {where['name']}
{preamble(where)}
vdd vdd 0 dc {vdd} ac 1
vphi1 phi1 0 {vdd}
vphi2 phi2 0 {vdd}
xbias phi1 phi2 vdd vbn vbp vdd 0 bias
rsc xbias.src 0 {TREF / capacitance(where, "cs"):.6g}
{wire("phi1", "phi2")}
.control
op
print v(vbn) v(xbias.ph1d) v(xbias.ph2d)
{chr(10).join(noise_block("vbn", "vdd", "bias_vbn", 1))}
.endc
.end
"""


def bias(where, folder, cpu, vbn):
    """Noise on VBN (V^2/Hz). Its level must agree with the running cell's VBN within a percent."""
    text, seconds = run(bias_deck(where), "bias_noise", folder, outputs=["bias_vbn.txt"], nice=cpu.nice)
    cpu.add(seconds)
    levels = printed(text, ["v(vbn)", "v(xbias.ph1d)", "v(xbias.ph2d)"])
    if max(levels["v(xbias.ph1d)"], levels["v(xbias.ph2d)"]) > where["vdd"] / 2:
        raise NoiseRunError("a switch of the bias's switched capacitor is on in its noise deck")
    if abs(levels["v(vbn)"] - vbn) > 0.01 * vbn:
        raise NoiseRunError(f"VBN is {levels['v(vbn)']:.4f} V with the mean conductance and {vbn:.4f} V running")
    found = spectrum(Path(folder) / "bias_vbn.txt", ("vbn", "vdd"))
    return Spectrum(found.frequencies, {"vbn": found.values["vbn"]})


def refbuf_deck(where):
    """The reference buffer at its switching point, then one rising edge into the REF load.

    The reference's source resistance is kept noiseless, because the external reference's own
    noise is outside the IP.
    """
    vdd = where["vdd"]
    pulse = f"pulse(0 {vdd:g} 0.2n {EDGE:g} {EDGE:g} {TREF / 2 - EDGE:.6g} {TREF:g})"
    return f"""* refbuf edge noise, {where['name']}
{preamble(where)}
vdd vdd 0 {vdd}
vrefin refin_src 0 dc 0 ac 1 {pulse}
rrefin refin_src refin 200 noisy=0
cpad_refin refin 0 5f
xrefbuf refin ref refb vdd 0 refbuf
cref_load ref 0 {{8f*cap_scale}}
{wire("refin")}
.options method=trap
.control
dc vrefin 0 {vdd:g} 1m
meas dc trip when v(ref)={vdd / 2:g}
alter vrefin dc=$&trip
{chr(10).join(noise_block("ref", "vrefin", "refbuf_noise", 1, EDGE_SWEEP))}
tran 1p 0.6n 0 1p
wrdata refbuf_edge.txt v(refin) v(ref)
.endc
.end
"""


def refbuf(where, folder, cpu):
    """Time variance of one REF edge (s^2), from the buffer's input-referred noise at its switching point.

    A slow noise at the input moves the edge by itself over the input's slew. Noise faster than
    the input's edge does not act over a whole edge, so the band ends at 1/(2 EDGE).
    """
    text, seconds = run(refbuf_deck(where), "refbuf_noise", folder, outputs=["refbuf_noise.txt", "refbuf_edge.txt"],
                        nice=cpu.nice)
    cpu.add(seconds)
    trip = printed(text, ["trip"])["trip"]
    found = spectrum(Path(folder) / "refbuf_noise.txt", ("output", "input"))
    inside = found.frequencies <= 1 / (2 * EDGE)
    variance = float(np.trapezoid(found.values["input"][inside], found.frequencies[inside]))
    t, refin, _ = read_wrdata(Path(folder) / "refbuf_edge.txt")
    return edge_variance(variance, t, refin, trip)


def edge_variance(variance, t, wave, level):
    """A voltage noise's variance over the squared slew of a wave's one rising edge at level, in s^2."""
    if not variance > 0:
        raise NoiseRunError(f"edge noise variance {variance!r} V^2")
    edges = measure.crossings(t, wave, level)
    if edges.size != 1:
        raise NoiseRunError(f"the edge run crosses {level:.3f} V {edges.size} times rising, once expected")
    slew = float(np.interp(edges[0], t, np.gradient(wave, t)))
    if not slew > 0:
        raise NoiseRunError(f"the edge slews at {slew:.3g} V/s")
    return variance / slew ** 2
