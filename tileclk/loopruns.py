"""Deck writers and runs of the loop bench: transistor tile decks, the settling deck and its fit."""

import csv
import os
import re
import subprocess
import threading
import time
from concurrent import futures
from pathlib import Path

import numpy as np

from . import blocks, measure, model, spice

TARGET = 4e9
TREF = 4e-9
N = 16
BIAS_SETTLE = blocks.BIAS_SETTLE
STEP = 2e-12
PHASE_STEP = 100e-12

# A shunt on every node lets the operating point of the transistor tile converge. 10 Gohm puts
# 40 pA on VINT.
TILE_SHUNT = 1e10
# priority of the runs that the settling run does not wait on
BACKGROUND = 5

# Start timeline, seconds. Every tile deck starts from .ic on VDD, VINT and the bias nodes,
# either with uic or from an operating point solved with those nodes held.
T_ENABLE = 0.3e-9
T_COUNT = 4e-9

# Every deck runs REF with its first rise at 1 ns, as the bias settling run does at the end of
# its last period, so the switched-capacitor bias starts exactly where that run left it. A REF
# held low for longer at time zero upsets the bias for hundreds of ns. The phase of a
# transistor deck is set by delaying the ring start and the counter release instead.
REF_DELAY = 1e-9

# Ki calibration by the logic's rule
CAL_CODE = model.ICP_CAL
CAL_PERIODS = model.M_CAL

# The pump's bias lines and the mid and sw nodes of its reference and mirror legs are held in
# every tile deck from an operating point of the pump alone, because source stepping through the
# whole tile did not find them. The source and sink legs are left to the solver: their bleeds tie
# them to VINT, and holding them, at the pump deck's VINT or at the deck's own, stopped source
# stepping in the ring deck at ss or in the open-loop deck at tt.
PUMP_VINT = 0.325
PUMP_HELD = re.compile(r"^(pbias|nbias|(pref|pmir|nref)_(mid|sw))$")

WHOLE_SAVES = ["v(clk)", "v(ref)", "v(div)", "v(vint)", "i(vdd)"]

# Wall seconds between looks at a streamed run's rawfile. It sets only how far the run goes
# past the point where it may end, about 1 ns of the whole tile on a loaded machine.
POLL = 5.0

ROOT = spice.ROOT
RINGDIV = ROOT / "benches" / "behavioural" / "ringdiv.sp"


def table(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def icp_code(f0, f1):
    """ICP code by the logic's rule from the frequencies without and with the pump-up at code 8."""
    code = model.icp_code(f0, f1)
    if code is None:
        raise spice.SimulationError(f"pump-up calibration gave f0 = {f0:.6g} Hz and f1 = {f1:.6g} Hz")
    return code


def ref_source(vdd):
    """REFIN from a pulse source with 20 ps edges through 200 ohm, first rise at REF_DELAY."""
    return [
        f"vrefin refsrc 0 pulse(0 {vdd:g} {REF_DELAY:g} 20p 20p {TREF / 2 - 20e-12:.6g} {TREF:g})",
        "rrefin refsrc refin 200",
    ]


def ref_rise(k):
    return REF_DELAY + k * TREF


def preset(code):
    """The VPRE code on the DAC inputs, each bit through 1 kohm like the other codes."""
    lines = []
    for bit, level in zip(range(5, -1, -1), bits(code, 6)):
        lines += [f"vvpre{bit} vpre{bit}_s 0 {{vdd*{level}}}", f"rvpre{bit} vpre{bit}_s vpre{bit} 1k"]
    return lines


def drive(name, level, changes, vdd):
    """A control input through 1 kohm, starting at level and toggling at each time in changes."""
    points = [f"0 {vdd * level:g}"]
    for t in changes:
        points.append(f"{t:.6g} {vdd * level:g}")
        level ^= 1
        points.append(f"{t + 20e-12:.6g} {vdd * level:g}")
    source = f"pwl({' '.join(points)})" if changes else f"{vdd * level:g}"
    return [f"v{name} {name}_s 0 {source}", f"r{name} {name}_s {name} 1k"]


def controls(vdd, band, icp, timing, n=N):
    """Control inputs and their start values. timing maps an input to (start level, changes)."""
    levels = dict(zip(["b3", "b2", "b1", "b0"], bits(band, 4)))
    levels |= dict(zip(["m2", "m1", "m0"], bits(n // 2 - 4, 3)))
    levels |= dict(zip(["icp3", "icp2", "icp1", "icp0"], bits(icp, 4)))
    levels["en_bias"] = 1
    lines, starts = [], {}
    for name in [*levels, "en_ring", "div_rst", "pre", "pfd_clr", "en_loop"]:
        start, changes = timing.get(name, (levels.get(name, 0), []))
        lines += drive(name, start, changes, vdd)
        starts[name] = starts[f"{name}_s"] = vdd * start
    return lines, starts


TILE_PORTS = ("refin clk b3 b2 b1 b0 m2 m1 m0 icp3 icp2 icp1 icp0 vpre5 vpre4 vpre3 vpre2 vpre1 vpre0 pre en_bias"
              " en_ring en_loop pfd_clr div_rst vint ref div vdd 0")


def deck(where, title, body, t_stop, saves, output, initial, step=STEP, top=True, extra=(), solved=False,
         streamed=False):
    """A tile deck: title, includes, supply, REF, body lines, .ic, trap .tran and wrdata.

    With solved, the run starts from an operating point with the .ic nodes held and
    TILE_SHUNT on every node, otherwise from uic. A streamed deck has no control block and
    saves only saves, so that ngspice in batch mode writes them to its rawfile as it goes
    (Bench.stream), and output is not used.
    """
    vdd = where["vdd"]
    lines = [f"* {title}", spice.preamble(where, top=top), *extra]
    lines += ["vdd vdd 0 {vdd}", *ref_source(vdd), "cpad_refin refin 0 5f", *body]
    values = {"vdd": vdd} | initial
    lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in values.items()))
    if solved:
        # The internal drain nodes of the devices start where they belong, so VBN takes no kick
        # at the first step. The operating point of the whole tile is reached only by source
        # stepping with a shunt on every node, so the gmin steps that always fail are skipped.
        lines.append(f".options method=trap klu rshunt={TILE_SHUNT:g} gminsteps=0")
        lines.append(f".tran 0.5p {t_stop:.9g} 0 {step:g}")
    else:
        lines.append(".options method=trap klu")
        lines.append(f".tran 0.5p {t_stop:.9g} 0 {step:g} uic")
    if streamed:
        lines += [f".save {' '.join(saves)}", ".end"]
    else:
        lines += [".control", "run", f"wrdata {output} {' '.join(saves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tile_body(where, band, vint, icp, timing, code=0, n=N):
    """The transistor top level with its clock load, control inputs and preset code.

    VINT starts at vint. Where PRE starts high the DAC output starts there too, so vint must
    then be the code's own DAC voltage. Where PRE starts low the preset switch is off and
    VINT holds its start value on CINT, which is how a VINT between codes is set.
    """
    control, starts = controls(where["vdd"], band, icp, timing, n)
    body = [f"xtile {TILE_PORTS} tileclk", "* clock tree load", "cload clk 0 30f", *control, *preset(code)]
    return body, {"vint": vint, "xtile.vpre": vint if starts["pre"] else 0.0} | starts


# Settling deck

SWAPPED = ("xring", "xdiv2", "xdivm", "xoutbuf")


def top_without(name, instances):
    """The text of spice/tileclk.sp as subcircuit name, with each of instances taken out."""
    text = (ROOT / "spice" / "tileclk.sp").read_text()
    text, renamed = re.subn(r"^\.subckt tileclk\b", f".subckt {name}", text, flags=re.M | re.I)
    if renamed != 1:
        raise spice.SimulationError("spice/tileclk.sp: no '.subckt tileclk' line")
    for instance in instances:
        text, count = re.subn(rf"^{instance}\s.*\n", "", text, flags=re.M | re.I)
        if count != 1:
            raise spice.SimulationError(f"spice/tileclk.sp: expected one {instance} instance, found {count}")
    return text


def settling_top(ring):
    """The top level with the ring, dividers and output buffer swapped for the behavioural ringdiv.

    The text of spice/tileclk.sp is taken as it stands, so every transistor block and port
    that lands there is in the settling deck too. ring holds the ringdiv parameters.
    """
    text = top_without("tileclk_settle", SWAPPED)
    params = " ".join(f"{key}={value:.9g}" for key, value in ring.items())
    instance = f"xringdiv VCP VCN EN_RING DIV_RST DIV DIVE VDD VSS ringdiv {params}\n"
    text, count = re.subn(r"^\.ends tileclk\b.*$", instance + ".ends tileclk_settle", text, flags=re.M | re.I)
    if count != 1:
        raise spice.SimulationError("spice/tileclk.sp: no '.ends tileclk' line")
    return text


def settling_body(where, band, vint, icp, timing, ring, code=0):
    control, starts = controls(where["vdd"], band, icp, timing)
    body = [f"xtile {TILE_PORTS} tileclk_settle", "cload clk 0 30f", *control, *preset(code)]
    return body, {"vint": vint, "xtile.vpre": vint if starts["pre"] else 0.0} | starts


def settling_extra(ring):
    return [f".include {RINGDIV}", settling_top(ring)]


def bias_deck(where, output):
    """refbuf and bias alone, long enough to settle, so the loop decks start from settled bias nodes."""
    lines = [f"* bias settling for the loop decks, {where['name']}", spice.preamble(where)]
    lines += [
        "vdd vdd 0 {vdd}",
        *ref_source(where["vdd"]),
        "cw_refin refin 0 {0.15f*wire_scale}",
        "cpad_refin refin 0 5f",
        "xrefbuf refin ref refb vdd 0 refbuf",
        "xbias ref refb vdd vbn vbp vdd 0 bias",
        ".options method=trap klu",
        f".tran 10p {BIAS_SETTLE:g} {BIAS_SETTLE - 2 * TREF:g} 5p",
        ".control",
        "run",
        "set filetype=ascii",
        f"write {output}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_raw(raw_path, least=2):
    """Vector names and the table of an ASCII raw file, one row a point, the scale first.

    An operating point has one point and no scale, so its caller asks for at least one.
    """
    text = Path(raw_path).read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in text if line.startswith("No. Variables")))
        start = text.index("Variables:") + 1
        names = [line.split()[1] for line in text[start:start + count]]
        numbers = np.array(" ".join(text[text.index("Values:") + 1:]).split(), dtype=float)
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.SimulationError(f"{raw_path}: unreadable raw file ({error})") from None
    points = len(numbers) // (count + 1)
    if points < least:
        raise spice.SimulationError(f"{raw_path}: {points} points")
    table = numbers[:points * (count + 1)].reshape(points, count + 1)[:, 1:]
    return names, table


def read_stream(raw_path, saves):
    """Time and each vector of saves from a binary raw file that ngspice may still be writing.

    Returns None while the header is incomplete. The header says "No. Points: 0" until the
    run ends, so the points are counted from the file's length, and a point that the writer
    has only partly flushed is left for the next read.
    """
    path = Path(raw_path)
    if not path.is_file():
        return None
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        return None
    lines = data[:mark].decode(errors="replace").splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables")))
        flags = next(line.split(":")[1].split() for line in lines if line.startswith("Flags"))
        start = lines.index("Variables:") + 1
        names = [line.split()[1].lower() for line in lines[start:start + count]]
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.SimulationError(f"{raw_path}: unreadable raw header ({error})") from None
    if "real" not in flags or len(names) != count or names[:1] != ["time"]:
        raise spice.SimulationError(f"{raw_path}: not a real transient raw file ({names[:1]}, {flags})")
    missing = [name for name in saves if name.lower() not in names]
    if missing:
        raise spice.SimulationError(f"{raw_path}: no {', '.join(missing)}")

    body = mark + len("Binary:\n")
    points = (len(data) - body) // (8 * count)
    table = np.frombuffer(data, dtype="<f8", count=points * count, offset=body).reshape(points, count)
    if points < 2:
        return None
    if not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{raw_path}: raw table holds NaN or Inf")
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise spice.SimulationError(f"{raw_path}: time goes backwards")
    table = table[np.append(step > 0, True)]
    return [table[:, 0]] + [table[:, names.index(name.lower())] for name in saves]


def cut(waves, t_end):
    """The waves up to t_end, ending with a point at t_end interpolated from its neighbours."""
    t = waves[0]
    if t_end > t[-1] or t_end <= t[0]:
        raise spice.SimulationError(f"no point at {t_end * 1e9:.3f} ns in a run from {t[0] * 1e9:.3f} to "
                                    f"{t[-1] * 1e9:.3f} ns")
    keep = t < t_end
    return [np.append(wave[keep], np.interp(t_end, t, wave)) for wave in waves]


def settled_nodes(raw_path, prefix="xtile."):
    """Final values of the reference buffer and bias nodes, from an ASCII raw file.

    The bias run ends a whole number of REF periods after its start, so its last point
    has the REF phase of time zero in the tile decks, and the clock phases of the
    switched-capacitor resistor are set from it too. prefix names the tile instance, and
    REF keeps its own name.
    """
    names, table = read_raw(raw_path)
    nodes = {}
    for name, value in zip(names, table[-1]):
        node = name[2:-1] if name.startswith("v(") else name
        if "#" in node or "(" in node:
            continue
        if node.startswith(("xbias.", "xrefbuf.")) or node in ("vbn", "vbp", "refb"):
            nodes[prefix + node] = value
        elif node == "ref":
            nodes["ref"] = value
    if prefix + "vbn" not in nodes or prefix + "vbp" not in nodes:
        raise spice.SimulationError(f"{raw_path}: no VBN or VBP")
    return nodes


def pump_deck(where, vbn, vbp, output):
    """The pump alone at mid-window and the calibration code, UP and DN off and PRE low, on the bias
    run's VBN and VBP, solved with the tile decks' shunt."""
    vdd = where["vdd"]
    lines = [f"* pump levels for the tile decks, {where['name']}", spice.preamble(where)]
    lines += [
        "vdd vdd 0 {vdd}",
        f"vvbn vbn 0 {vbn:.6f}",
        f"vvbp vbp 0 {vbp:.6f}",
        "vup up 0 0",
        f"vupb upb 0 {vdd:g}",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd:g}",
        "vpre pre 0 0",
        "vvpre vpre 0 0",
        f"vvint vint 0 {PUMP_VINT:g}",
    ]
    for name, level in zip(["icp3", "icp2", "icp1", "icp0"], bits(CAL_CODE, 4)):
        lines.append(f"v{name} {name} 0 {vdd * level:g}")
    lines += [
        "xcp up upb dn dnb icp3 icp2 icp1 icp0 vbn vbp pre vpre vint vdd 0 cp",
        f".options klu rshunt={TILE_SHUNT:g}",
        ".control",
        "op",
        "set filetype=ascii",
        f"write {output}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pump_nodes(raw_path, prefix="xtile.xcp."):
    """The held pump nodes from the pump deck's operating point, named inside the tile instance."""
    names, table = read_raw(raw_path, least=1)
    nodes = {}
    for name, value in zip(names, table[0]):
        node = name[2:-1] if name.startswith("v(") else name
        inner = node[4:] if node.startswith("xcp.") else None
        if inner and PUMP_HELD.match(inner):
            nodes[prefix + inner] = float(value)
    if prefix + "pbias" not in nodes or prefix + "nbias" not in nodes:
        raise spice.SimulationError(f"{raw_path}: no pbias or nbias of the pump")
    if not any(node.endswith(("_mid", "_sw")) for node in nodes):
        raise spice.SimulationError(f"{raw_path}: no leg nodes of the pump")
    return nodes


def raw_levels(raw_path, vdd):
    """The bias levels that the block characterisation reads, from the same raw file."""
    names, table = read_raw(raw_path)
    try:
        columns = [table[:, names.index(name)] for name in ("time", "v(vbn)", "v(vbp)", "v(ref)")]
    except ValueError as error:
        raise spice.SimulationError(f"{raw_path}: {error}") from None
    return blocks.bias_levels(*columns, vdd)


class Tally:
    """Counts the CPU of runs made elsewhere under one of a bench's names; nice as in CpuLog."""

    def __init__(self, bench, name):
        self.bench = bench
        self.name = name
        self.nice = 0

    def add(self, seconds):
        self.bench.count(self.name, seconds)


class Bench:
    """One corner's runs, with the settled bias nodes and the CPU log they share."""

    def __init__(self, where, n=N):
        self.where = where
        self.n = n
        self.folder = where["dir"]
        self.vdd = where["vdd"]
        self.cpu = spice.CpuLog()
        self.times = {}
        self.ics = {}
        self.levels = None
        self.lock = threading.Lock()

    def simulate(self, text, name, output, t_stop=None, nice=0):
        """One ngspice run in the bench's folder, its CPU counted under name even when it fails."""
        try:
            _, seconds = spice.run(text, name, self.folder, outputs=[output], tstop=t_stop, nice=nice)
        except spice.SimulationError as error:
            self.count(name, error.cpu)
            raise
        self.count(name, seconds)

    def run(self, text, name, output, t_stop, nice=0):
        self.simulate(text, name, output, t_stop, nice)
        return spice.read_wrdata(self.folder / output)

    def stream(self, text, name, output, saves, t_cap, end, nice=0):
        """One ngspice run, stopped as soon as its waves hold what the bench needs.

        In batch mode ngspice writes the saved vectors to its rawfile (output) as it goes. At
        every look, end is handed the waves so far and returns the time at which the run may
        end, or None. The run is then stopped and its waves are cut at that time, which gives
        the waves of a run planned to end there, because a transient never looks ahead of its
        own step. Otherwise the run goes on to t_cap. Returns the waves and their end time.
        """
        path = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        raw = self.folder / output
        self.folder.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        raw.unlink(missing_ok=True)

        stopped = None
        with open(log, "wb") as handle, spice.slot():
            process = subprocess.Popen(["ngspice", "-b", "-r", output, path.name], cwd=self.folder, stdout=handle,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                       preexec_fn=(lambda: os.nice(nice)) if nice > 0 else None)
            reaped = False
            try:
                while True:
                    pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                    if pid:
                        reaped = True
                        break
                    waves = read_stream(raw, saves)
                    stopped = end(waves) if waves is not None else None
                    if stopped is not None:
                        break
                    time.sleep(POLL)
            finally:
                if not reaped:
                    process.kill()
                    _, status, usage = os.wait4(process.pid, 0)
                process.returncode = os.waitstatus_to_exitcode(status)
                cpu = usage.ru_utime + usage.ru_stime
                self.count(name, cpu)

        text = log.read_text(errors="replace")
        found = spice.ERROR.search(text)
        if found:
            raise spice.SimulationError(f"{path}: '{found.group(0).strip()}'; see {log}")
        if stopped is None and process.returncode != 0:
            raise spice.SimulationError(f"{path}: ngspice exit {process.returncode}; see {log}")
        waves = read_stream(raw, saves)
        if waves is None:
            raise spice.SimulationError(f"{path}: no points in {output}; see {log}")
        if stopped is not None:
            return cut(waves, stopped), stopped
        if waves[0][-1] < t_cap * (1 - 1e-5):
            raise spice.SimulationError(f"{path}: {output} ends at {waves[0][-1]:.4g} s, short of {t_cap:.4g} s; "
                                        f"see {log}")
        return waves, t_cap

    def spent(self, prefix):
        """CPU seconds of the runs whose names start with prefix."""
        with self.lock:
            return sum(seconds for name, seconds in self.times.items() if name.startswith(prefix))

    def count(self, name, seconds):
        with self.lock:
            self.cpu.add(seconds)
            self.times[name] = self.times.get(name, 0.0) + seconds

    def settle_bias(self):
        _, seconds = spice.run(bias_deck(self.where, "bias.raw"), "bias", self.folder, outputs=["bias.raw"])
        self.count("bias", seconds)
        ics = settled_nodes(self.folder / "bias.raw")
        self.levels = raw_levels(self.folder / "bias.raw", self.vdd)

        # pump levels on the settled bias lines
        self.simulate(pump_deck(self.where, ics["xtile.vbn"], ics["xtile.vbp"], "pump.raw"), "pump_levels", "pump.raw")
        self.ics = ics | pump_nodes(self.folder / "pump.raw")

    def logic_codes(self):
        """The band and preset code that the logic's rule gives at the point, on blocks measured at the corner.

        The codes need only the DAC and ring runs, so they are returned while the THCP and pump
        runs of the characterisation go on in the background. Returns the band, the VPRE code,
        that code's DAC voltage and a function that waits for the whole blocks, which must give
        the same codes.
        """
        rings = futures.Future()
        tally = Tally(self, "blocks")

        # the THCP and pump runs are needed only at the end, so they yield to the runs before it
        def ringed(figures):
            tally.nice = BACKGROUND
            rings.set_result(figures)

        pool = futures.ThreadPoolExecutor(max_workers=1)
        characterised = pool.submit(blocks.characterise, self.where, self.folder / "blocks", tally,
                                    points=(self.n,), levels=self.levels, on_rings=ringed)
        pool.shutdown(wait=False)
        futures.wait([rings, characterised], return_when=futures.FIRST_COMPLETED)
        if not rings.done():
            characterised.result()
            raise spice.SimulationError("the characterisation ended before its ring tables were complete")
        setting = model.calibrate(rings.result(), self.n)
        if setting is None:
            raise spice.SimulationError(f"no band reaches {self.n / TREF / 1e9:g} GHz at the upper inner preset")

        def figures():
            whole, _ = characterised.result()
            again = model.calibrate(whole, self.n)
            if again is None or (again.band, again.vpre) != (setting.band, setting.vpre):
                raise spice.SimulationError("the whole blocks give other codes than their ring tables")
            return whole

        return setting.band, setting.vpre, float(rings.result().dac[setting.vpre]), figures

    def edges(self, t, v, after=0.0):
        found = measure.crossings(t, v, self.vdd / 2)
        return found[found > after]

    # transistor ring characterisation

    def frequency(self, band, vint, icp=CAL_CODE, t_stop=3e-9, t_from=1.5e-9):
        """Open-loop ring frequency at a band and preset, from a short run of the whole tile."""
        timing = {"en_ring": (0, [T_ENABLE]), "div_rst": (1, []), "pre": (0, []), "pfd_clr": (1, [])}
        body, initial = tile_body(self.where, band, vint, icp, timing, n=self.n)
        text = deck(self.where, f"ring characterisation band {band} vint {vint:.5f}", body, t_stop,
                    ["v(xtile.p0)"], "char.txt", initial | self.ics, solved=True)
        t, p0 = self.run(text, "char", "char.txt", t_stop)
        edges = self.edges(t, p0, t_from)
        if len(edges) < 4:
            raise spice.SimulationError(f"band {band}, vint {vint}: the ring did not run ({len(edges)} edges)")
        return measure.frequency(edges)

    def open_loop(self, band, vint, icp, shift=0.0, code=None):
        """The start of the transistor run with the loop left open: ring frequency and DIV edges.

        The frequency is read over the REF periods just before the loop would close, because
        the ring is still settling from its enable. With code, the DAC holds VINT at that code
        as it does in the whole loop before the close, and vint must be the code's voltage.
        """
        t_stop = T_COUNT + 2.25 * TREF + shift
        timing = {"en_ring": (0, [T_ENABLE + shift]), "div_rst": (1, [T_COUNT + shift]),
                  "pre": (0 if code is None else 1, []), "pfd_clr": (1, [])}
        body, initial = tile_body(self.where, band, vint, icp, timing, code or 0, n=self.n)
        text = deck(self.where, f"open loop band {band} vint {vint:.6f}", body, t_stop,
                    ["v(clk)", "v(ref)", "v(div)"], "open.txt", initial | self.ics, solved=True)
        t, clk, ref, div = self.run(text, "open", "open.txt", t_stop, nice=BACKGROUND)
        edges = self.edges(t, clk, t_stop - 4.5e-9)
        return measure.frequency(edges), self.edges(t, div, T_COUNT + shift), self.edges(t, ref)

    def pump_up(self, band, vint):
        """Ki calibration by the logic's rule: the ring frequency without and with the pump-up.

        Two runs share one timeline with the preset off from the start and the divider in
        reset, so DN never comes. In the second, UP is high for CAL_PERIODS REF periods from
        the first REF rise after PFD_CLR falls. Both frequencies are read over the same window
        after the pump, so the CINT leak and the ring's settling from its enable cancel in
        their difference. Returns both frequencies and the VINT step between the runs.
        """
        t_up = ref_rise(1)
        t_end = t_up + CAL_PERIODS * TREF
        t_stop = t_end + 3.5e-9

        def calibration_run(pumped):
            changes = [t_up - TREF / 2, t_end] if pumped else []
            timing = {"en_ring": (0, [T_ENABLE]), "div_rst": (1, []), "pre": (0, []), "pfd_clr": (1, changes)}
            body, initial = tile_body(self.where, band, vint, CAL_CODE, timing, n=self.n)
            name = "pump" if pumped else "pump_idle"
            text = deck(self.where, f"pump-up calibration band {band} vint {vint:.6f}, "
                        f"{'pumped' if pumped else 'idle'}", body, t_stop, ["v(clk)", "v(vint)"],
                        f"{name}.txt", initial | self.ics, solved=True)
            t, clk, vint_wave = self.run(text, name, f"{name}.txt", t_stop)
            edges = self.edges(t, clk, t_end + 0.3e-9)
            if len(edges) < 4:
                raise spice.SimulationError(f"pump-up calibration: {len(edges)} ring edges after the pump")
            return measure.frequency(edges), float(np.interp(t_end + 0.2e-9, t, vint_wave))

        # the two runs share nothing, so they go side by side
        with futures.ThreadPoolExecutor(max_workers=2) as pool:
            idle, pumped = pool.map(calibration_run, (False, True))
        return idle[0], pumped[0], pumped[1] - idle[1]

    # behavioural ring fit

    def sense_currents(self, band, vints, ring):
        """Sense current of the behavioural ring at each VINT, with VINT forced and the loop open.

        Also returns the delay from the start of a REFIN rise to the REF crossing, which the
        settling run needs to place its first DIV edge.
        """
        hold = 2e-9
        points, level = [], vints[0]
        for index, vint in enumerate(vints):
            start = T_COUNT + index * hold
            points += [f"{start:.6g} {level:.6f}", f"{start + 20e-12:.6g} {vint:.6f}"]
            level = vint
        t_stop = T_COUNT + len(vints) * hold
        force = [f"vforce force 0 pwl(0 {vints[0]:.6f} {' '.join(points)})", "rforce force vint 10"]
        timing = {"en_ring": (0, [T_ENABLE]), "div_rst": (1, []), "pre": (0, []), "pfd_clr": (1, [])}
        body, initial = settling_body(self.where, band, vints[0], CAL_CODE, timing, ring)
        initial["force"] = vints[0]
        text = deck(self.where, f"behavioural ring sense currents, band {band}", body + force, t_stop,
                    ["v(xtile.xringdiv.sense)", "v(ref)"], "sense.txt", initial | self.ics,
                    extra=settling_extra(ring))
        t, sense, ref = self.run(text, "sense", "sense.txt", t_stop)
        rises = self.edges(t, ref)
        if rises.size < 2:
            raise spice.SimulationError("sense run: no REF edges")
        ref_delay = float(np.median(rises - ref_rise(np.round((rises - REF_DELAY) / TREF))))
        currents = []
        for index in range(len(vints)):
            end = T_COUNT + (index + 1) * hold
            keep = (t > end - 0.8e-9) & (t <= end)
            if keep.sum() < 2:
                raise spice.SimulationError("sense run: no samples in a VINT step")
            currents.append(float(np.trapezoid(sense[keep], t[keep]) / (t[keep][-1] - t[keep][0])))
        return np.array(currents), ref_delay

    # settling run

    def settle(self, band, vint, icp, ring, f_preset, ref_delay, error, t_settle, t_after, step, code):
        """The loop closed on the behavioural ring and dividers from a preset and a phase error.

        The divider phase stands at half a DIV period until DIV_RST falls, so the first DIV
        rise after the loop closes lands error after a REF rise. The phase starts to move in
        the middle of the 20 ps DIV_RST edge. ring["tstep"] sets the
        frequency step, after t_settle.
        """
        k_first = 3
        t_ref = ref_rise(k_first)
        t_loop = t_ref - TREF / 4
        t_release = t_ref + ref_delay + error - 0.5 * self.n / f_preset - 10e-12
        params = ring | {"psi0": 0.5, "tstep": t_loop + t_settle}
        t_stop = t_loop + t_settle + t_after
        timing = {"en_ring": (0, [T_ENABLE]), "div_rst": (1, [t_release]), "pre": (1, [t_loop]),
                  "pfd_clr": (1, [t_loop]), "en_loop": (0, [t_loop])}
        body, initial = settling_body(self.where, band, vint, icp, timing, params, code)
        text = deck(self.where, f"settling run, behavioural ring and dividers, band {band}, icp {icp}", body,
                    t_stop, ["v(ref)", "v(div)", "v(vint)"], "settle.txt", initial | self.ics, step=step,
                    extra=settling_extra(params))
        name = f"settle_{step * 1e12:g}ps"
        t, ref, div, vint_wave = self.run(text, name, "settle.txt", t_stop)
        return t_loop, t_stop, t, ref, div, vint_wave

    # transistor run started in lock

    def locked(self, band, vint, icp, shift, t_loop, t_stop):
        text = self.locked_deck(band, vint, icp, shift, t_loop, t_stop)
        return self.run(text, "locked", "locked.txt", t_stop, nice=BACKGROUND)

    def locked_deck(self, band, vint, icp, shift, t_loop, t_stop, streamed=False):
        """The whole transistor deck with VINT held at vint on CINT until the loop closes at t_loop."""
        timing = {"en_ring": (0, [T_ENABLE + shift]), "div_rst": (1, [T_COUNT + shift]), "pre": (0, []),
                  "pfd_clr": (1, [t_loop]), "en_loop": (0, [t_loop])}
        body, initial = tile_body(self.where, band, vint, icp, timing, n=self.n)
        return deck(self.where, f"transistor run started in lock, band {band}, icp {icp}", body, t_stop,
                    WHOLE_SAVES, "locked.txt", initial | self.ics, solved=True, streamed=streamed)

    # whole transistor loop from the preset

    def closing(self, band, code, vint, icp, error=PHASE_STEP):
        """Shift of the ring start and the loop's close, so that the first DIV edge lands error after REF.

        The open-loop run is the whole deck up to the close with no shift, and a shift moves its
        DIV edges with it.
        """
        _, div_edges, ref_edges = self.open_loop(band, vint, icp, code=code)
        if len(div_edges) < 2 or len(ref_edges) < 1:
            raise spice.SimulationError("the divider gave no second DIV edge after release")
        shift = (ref_edges[0] + error - div_edges[1]) % TREF
        t_ref = div_edges[1] + shift - error
        return shift, t_ref - TREF / 4

    def restart_shift(self, band, code, vint, icp, t_release, error):
        """Shift of the ring start that puts the first DIV edge after the counter's release error
        after its REF edge.

        The open run is the deck up to that edge with the loop left open. The counter starts on
        the first DIV2 edge after its release, so the first DIV edge moves with the ring's start,
        and a target a little after REF puts the DIV2 edge that the counter takes well clear of
        the release.
        """
        t_stop = t_release + TREF + 0.6e-9
        text = self.restarted(band, code, vint, icp, t_release, t_stop, closed=False)
        t, ref, div = self.run(text, "open", "open.txt", t_stop, nice=BACKGROUND)
        ref_edges, div_edges = self.edges(t, ref, t_release), self.edges(t, div, t_release)
        if len(ref_edges) < 1 or len(div_edges) < 1:
            raise spice.SimulationError("the divider gave no DIV edge after its release")
        shift = ref_edges[0] + error - div_edges[0]
        if not -T_ENABLE < shift < TREF / 2:
            raise spice.SimulationError(f"the first DIV edge after the release came {div_edges[0] - ref_edges[0]:.4g} s "
                                        "from its REF edge, beyond what the ring's start can move")
        return shift

    def restarted(self, band, code, vint, icp, t_release, t_stop, shift=0.0, closed=True, streamed=False):
        """The whole transistor deck closed as the logic closes it: the preset, the counter's
        reset and the PFD's clear all fall and EN_LOOP rises at t_release, one REF edge. With
        closed off, the counter alone is released and the deck writes REF and DIV to open.txt."""
        timing = {"en_ring": (0, [T_ENABLE + shift]), "div_rst": (1, [t_release])}
        if closed:
            timing |= {"pre": (1, [t_release]), "pfd_clr": (1, [t_release]), "en_loop": (0, [t_release])}
        else:
            timing |= {"pre": (1, []), "pfd_clr": (1, []), "en_loop": (0, [])}
        body, initial = tile_body(self.where, band, vint, icp, timing, code, n=self.n)
        title = f"whole transistor loop {'closed' if closed else 'open'} on one REF edge, band {band}, vpre {code}"
        saves = WHOLE_SAVES if closed else ["v(ref)", "v(div)"]
        return deck(self.where, f"{title}, icp {icp}", body, t_stop, saves, "open.txt", initial | self.ics,
                    solved=True, streamed=streamed)

    def whole(self, band, code, vint, icp, shift, t_loop, t_stop, step=STEP, streamed=False):
        """The whole transistor deck, preset at code until the loop closes at t_loop."""
        timing = {"en_ring": (0, [T_ENABLE + shift]), "div_rst": (1, [T_COUNT + shift]), "pre": (1, [t_loop]),
                  "pfd_clr": (1, [t_loop]), "en_loop": (0, [t_loop])}
        body, initial = tile_body(self.where, band, vint, icp, timing, code, n=self.n)
        return deck(self.where, f"whole transistor loop, band {band}, vpre {code}, icp {icp}", body, t_stop,
                    WHOLE_SAVES, "loop.txt", initial | self.ics, step=step, solved=True, streamed=streamed)


def path_readings(t, vint, clk_edges, t_ref, errors, t_stop):
    """Ring cycles in each DIV period, and each path's correction against the phase error.

    The integral path is the VINT change over each cycle, read at REF falls when both pumps
    are idle, and it must rise for a late DIV. The proportional path is the ring period while
    the pulse is on less the period for the rest of the same cycle, and it must fall for a late
    DIV. Returns the counts and the two slopes (V/s and s/s).
    """
    counts = measure.cycle_counts(clk_edges, t_ref + errors)

    marks = np.concatenate(([t_ref[0] - 0.1e-9], t_ref + TREF / 2))
    rise = np.diff(np.interp(marks, t, vint))
    integral = measure.slope(errors, rise)

    difference = []
    whole = t_ref + TREF < t_stop
    for t_edge in t_ref[whole]:
        on = clk_edges[(clk_edges > t_edge + 0.15e-9) & (clk_edges < t_edge + TREF / 2)]
        off = clk_edges[(clk_edges > t_edge + TREF / 2 + 0.15e-9) & (clk_edges < t_edge + TREF - 0.05e-9)]
        difference.append(1 / measure.frequency(on) - 1 / measure.frequency(off))
    proportional = measure.slope(errors[whole], difference)
    return counts, integral, proportional


def say_paths(say, counts, integral, proportional):
    say(f"div_cycles = {counts.size}")
    say(f"div_count_min = {counts.min()}")
    say(f"div_count_max = {counts.max()}")
    say(f"integral_uv_per_ps = {integral * 1e-6:.4f}")
    say(f"proportional_fs_per_ps = {proportional * 1e3:.4f}")
    say(f"integral_sign_ok = {int(integral > 0)}")
    say(f"proportional_sign_ok = {int(proportional < 0)}")


def supply_power(t, supply, window, vdd):
    keep = (t >= window[0]) & (t <= window[1])
    return -np.trapezoid(supply[keep], t[keep]) / (t[keep][-1] - t[keep][0]) * vdd
