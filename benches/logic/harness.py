"""The control logic closed around the loop model, one REF cycle at a time."""

import math
import os
import pickle
from dataclasses import dataclass

from cocotb.triggers import ReadOnly, Timer

from tileclk import model

PERIOD_PS = round(model.TREF * 1e12)
HALF_PS = PERIOD_PS // 2
DIV_HIGH_PS = 100
OUTPUTS = ("band", "m_sel", "icp", "vpre", "en_bias", "en_ring", "en_loop", "preset", "div_rst", "pfd_clr")


@dataclass
class Sample:
    """What one REF cycle left behind: the logic's outputs and the tile's state."""

    controls: model.Controls
    locked: int
    cal_fail: int
    edges: list
    freq: float
    vint: float
    min_period: float


class Bench:
    """Drives REF and DIV into the logic and steps the tile with the logic's outputs.

    A plant fault has two optional parts: before(bench, controls) returns the controls the
    tile gets, and after(bench, controls, edges) the DIV edges the logic sees. Either may also
    change the tile.
    """

    def __init__(self, dut, blocks, before=None, after=None):
        self.dut = dut
        self.tile = model.Tile(blocks)
        self.before = before
        self.after = after
        self.samples = []
        self.pending = {}
        self.outputs = [getattr(dut, name) for name in OUTPUTS]
        self.status = (dut.locked, dut.cal_fail)

    @property
    def cycle(self):
        return len(self.samples)

    async def reset(self, hop_point):
        dut = self.dut
        dut.rst_n.value = 0
        dut.ref_clk.value = 0
        dut.div_clk.value = 0
        dut.hop_req.value = 0
        dut.hop_point.value = hop_point
        await Timer(HALF_PS, "ps")
        await self.run(4)
        dut.rst_n.value = 1

    def read(self):
        controls = model.Controls(**{name: int(handle.value) for name, handle in zip(OUTPUTS, self.outputs)})
        return controls, int(self.status[0].value), int(self.status[1].value)

    async def step(self):
        """One REF period from its rising edge."""
        dut = self.dut
        ref_clk, div_clk = dut.ref_clk, dut.div_clk
        ref_clk.value = 1
        await ReadOnly()
        controls, locked, cal_fail = self.read()
        edges = self.tile.cycle(controls if self.before is None else self.before(self, controls))
        if self.after is not None:
            edges = self.after(self, controls, edges)
        self.samples.append(Sample(controls, locked, cal_fail, edges, self.tile.freq, self.tile.vint,
                                   self.tile.min_period))

        # DIV falls with the REF fall, or before the next rise or REF edge. Two writes in one
        # time step would merge, so rises keep clear of the REF edges by a picosecond or two.
        events = []
        rises = sorted(min(max(round(t * 1e12), 1), PERIOD_PS - 2) for t in edges)
        for j, rise in enumerate(rises):
            events.append((rise, 1))
            if j + 1 < len(rises):
                events.append(((rise + rises[j + 1]) // 2, 0))
            elif rise < HALF_PS - DIV_HIGH_PS:
                events.append((HALF_PS, 0))
            else:
                events.append((min(rise + DIV_HIGH_PS, PERIOD_PS - 1), 0))
        events.append((HALF_PS, None))
        events.sort(key=lambda event: event[0])

        now = 0
        for time, level in events:
            if time > now:
                await Timer(time - now, "ps")
                now = time
            if level is None:
                ref_clk.value = 0
                for name, value in self.pending.items():
                    getattr(dut, name).value = value
                self.pending = {}
            else:
                div_clk.value = level
        await Timer(PERIOD_PS - now, "ps")

    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def run_until(self, condition, limit):
        """Step until condition(sample) holds; False if it never did within limit cycles."""
        for _ in range(limit):
            await self.step()
            if condition(self.samples[-1]):
                return True
        return False

    async def hop(self, point, limit=200):
        """Request a point and wait for the logic to close the loop there."""
        self.request(point)
        start = self.cycle
        done = await self.run_until(lambda s: s.controls.m_sel == point and s.controls.en_loop == 1, limit)
        self.request(None)
        return start, done

    def request(self, point):
        """Raise hop_req for point, or drop it for None, at the next REF fall."""
        if point is None:
            self.pending["hop_req"] = 0
        else:
            self.pending.update(hop_point=point, hop_req=1)

    def stored(self):
        """Band, VPRE, ICP and a valid flag for every point, from the register block."""
        dut = self.dut
        band, vpre, icp, ok = (int(dut.store_band.value), int(dut.store_vpre.value),
                               int(dut.store_icp.value), int(dut.store_ok.value))
        return [((band >> 4 * p) & 15, (vpre >> 6 * p) & 63, (icp >> 4 * p) & 15, (ok >> p) & 1)
                for p in range(len(model.POINTS))]


def case_blocks():
    """Block figures that the bench measured for this run, or the model's nominal ones when the
    cases run on their own."""
    path = os.environ.get("LOGIC_BLOCKS")
    if not path:
        return model.Blocks.nominal()
    with open(path, "rb") as file:
        figures = pickle.load(file)
    model.check(figures)
    return figures


def edge_times(samples, first=0):
    """DIV edge times in seconds from the REF edge of cycle first."""
    return [(k - first) * model.TREF + t for k, sample in enumerate(samples) if k >= first for t in sample.edges]


def frequency(samples, n):
    """Mean ring frequency from the DIV edges of samples, or nan with fewer than two edges."""
    times = [k * model.TREF + t for k, sample in enumerate(samples) for t in sample.edges]
    if len(times) < 2:
        return math.nan
    return n * (len(times) - 1) / (times[-1] - times[0])
