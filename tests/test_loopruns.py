"""Tests of the loop bench's deck writers and calibration rule."""

import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import loopruns, model  # noqa: E402
from tileclk.spice import SimulationError  # noqa: E402

WHERE = {"name": "tt", "vdd": 0.7, "temp": 25.0, "header": "/h.spice", "netlist": "/n.spice", "dir": Path("."),
         "seed": ""}
RING = {"f0": 4e9, "kvi": 2.7e11, "i0": 14.7e-3, "n": 16, "vhalf": 0.35}


# ICP calibration rule

def test_icp_code_rule():
    # Ki = 0.008 at code 8 needs f1 - f0 = 32 * 0.008 * f0 / 8 * 8
    assert loopruns.icp_code(4e9, 4e9 * 1.032) == 8
    assert loopruns.icp_code(4e9, 4e9 * 1.064) == 4
    assert loopruns.icp_code(4e9, 4e9 * 1.02) == 13
    assert loopruns.icp_code(4e9, 4e9 * 1.016) == 15
    assert loopruns.icp_code(4e9, 4e9 * 1.001) == 15
    assert loopruns.icp_code(4e9, 4e9 * 2.0) == 1


def test_icp_code_rejects_wrong_way_or_garbled():
    with pytest.raises(SimulationError):
        loopruns.icp_code(4e9, 3.9e9)
    with pytest.raises(SimulationError):
        loopruns.icp_code(4e9, 4e9)
    with pytest.raises(SimulationError):
        loopruns.icp_code(float("nan"), 4.1e9)


def test_icp_code_is_the_models_rule():
    for f0, f1 in ((4e9, 4.137e9), (2e9, 2.0705e9), (3.5e9, 3.6e9)):
        assert loopruns.icp_code(f0, f1) == model.icp_code(f0, f1)


def pump_waves(pumped, f0, f1, t_end, vdd=0.7):
    """CLK and VINT of a calibration run: the ring settles from its enable, and the pumped run
    moves to f1 and 10 mV up at the end of the pulse."""
    t = np.arange(0, t_end + 3.5e-9 + 1e-12, 1e-12)
    frequency = f0 * (1 - 0.05 * np.exp(-t / 2e-9))
    vint = 0.36 - 1e-9 / 10e-12 * t
    if pumped:
        frequency = np.where(t > t_end, frequency * f1 / f0, frequency)
        vint = vint + np.where(t > t_end, 0.010, 0.0)
    phase = np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(t))])
    return t, vdd / 2 * (1 - np.cos(2 * np.pi * phase)), vint


def test_pump_up_reads_both_runs_over_one_window(tmp_path):
    bench = loopruns.Bench(WHERE | {"dir": tmp_path})
    t_end = loopruns.ref_rise(1) + loopruns.CAL_PERIODS * loopruns.TREF
    decks = {}

    def run(text, name, output, t_stop, nice=0):
        decks[name] = text
        pumped = bool(re.search(r"^vpfd_clr pfd_clr_s 0 pwl\(", text, re.M))
        return pump_waves(pumped, 4e9, 4.14e9, t_end)

    bench.run = run
    f0, f1, step = bench.pump_up(3, 0.36)
    assert sorted(decks) == ["pump", "pump_idle"]
    assert "pwl(" not in re.search(r"^vpfd_clr .*$", decks["pump_idle"], re.M).group(0)
    assert f0 == pytest.approx(4e9, rel=2e-4)
    assert f1 == pytest.approx(4.14e9, rel=2e-4)
    assert step == pytest.approx(0.010, rel=1e-6)
    assert loopruns.icp_code(f0, f1) == 7


# Settling top level

def test_settling_top_swaps_ring_dividers_and_buffer():
    text = loopruns.settling_top(RING)
    assert re.search(r"^\.subckt tileclk_settle ", text, re.M)
    assert re.search(r"^\.ends tileclk_settle$", text, re.M)
    for name in loopruns.SWAPPED:
        assert not re.search(rf"^{name}\s", text, re.M | re.I)
    instance = re.search(r"^xringdiv .*$", text, re.M).group(0)
    assert instance.split()[1:9] == ["VCP", "VCN", "EN_RING", "DIV_RST", "DIV", "DIVE", "VDD", "VSS"]
    assert "kvi=2.7e+11" in instance and "i0=0.0147" in instance
    for block in ("xrefbuf", "xbias", "xpfd", "xcp", "xthcp", "xv2i"):
        assert re.search(rf"^{block}\s", text, re.M)


def test_settling_top_needs_every_swapped_instance(monkeypatch, tmp_path):
    top = (loopruns.ROOT / "spice" / "tileclk.sp").read_text()
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "tileclk.sp").write_text(re.sub(r"^xdivm .*\n", "", top, flags=re.M))
    monkeypatch.setattr(loopruns, "ROOT", tmp_path)
    with pytest.raises(SimulationError):
        loopruns.settling_top(RING)


# Decks

def test_tile_deck_controls_and_preset():
    timing = {"en_ring": (0, [0.3e-9]), "div_rst": (1, [4e-9]), "pre": (1, [12e-9])}
    body, initial = loopruns.tile_body(WHERE, 5, 0.36, 9, timing, code=41)
    text = loopruns.deck(WHERE, "test deck", body, 20e-9, ["v(div)"], "out.txt", initial)
    assert text.startswith("* test deck\n")
    assert " tileclk\n" in text and "m=" not in text
    # band 5 is 0101 and ICP 9 is 1001
    assert "vb3 b3_s 0 0\n" in text and "vb2 b2_s 0 0.7\n" in text
    assert "vicp3 icp3_s 0 0.7\n" in text and "vicp1 icp1_s 0 0\n" in text
    assert "ven_ring en_ring_s 0 pwl(0 0 3e-10 0 3.2e-10 0.7)" in text
    assert "vpre pre_s 0 pwl(0 0.7 1.2e-08 0.7 1.202e-08 0)" in text
    # VPRE 41 is 101001, MSB first
    assert "vvpre5 vpre5_s 0 {vdd*1}\n" in text and "vvpre4 vpre4_s 0 {vdd*0}\n" in text
    assert "vvpre0 vpre0_s 0 {vdd*1}\n" in text and "rvpre3 vpre3_s vpre3 1k\n" in text
    ic = re.search(r"^\.ic (.*)$", text, re.M).group(1)
    assert "v(vdd)=0.700000" in ic and "v(vint)=0.360000" in ic and "v(div_rst)=0.700000" in ic
    assert "v(xtile.vpre)=0.360000" in ic

    # with PRE low from the start the DAC output rests at 0 V and VINT holds on CINT
    body, initial = loopruns.tile_body(WHERE, 5, 0.36, 9, {"pre": (0, [])}, code=41)
    assert initial["xtile.vpre"] == 0.0 and initial["vint"] == 0.36
    assert re.search(r"^\.tran 0\.5p 2e-08 0 2e-12 uic$", text, re.M)
    solved = loopruns.deck(WHERE, "test deck", body, 20e-9, ["v(div)"], "out.txt", initial, solved=True)
    assert re.search(r"^\.tran 0\.5p 2e-08 0 2e-12$", solved, re.M)
    assert re.search(r"^\.options .*rshunt=", solved, re.M) and " uic" not in solved
    assert ".options method=trap klu" in text



# Whole loop from the preset

def test_closing_lands_the_first_div_edge_the_step_after_ref(tmp_path):
    bench = loopruns.Bench(WHERE | {"dir": tmp_path})
    asked = {}

    def open_loop(band, vint, icp, shift=0.0, code=None):
        asked.update(band=band, code=code, shift=shift)
        return 4e9, np.array([7.03e-9, 11.03e-9, 15.03e-9]), np.array([1.02e-9, 5.02e-9, 9.02e-9])

    bench.open_loop = open_loop
    shift, t_loop = bench.closing(0, 50, 0.398, 10)
    assert asked == {"band": 0, "code": 50, "shift": 0.0}
    t_ref = t_loop + loopruns.TREF / 4
    assert 11.03e-9 + shift - t_ref == pytest.approx(loopruns.PHASE_STEP, abs=1e-16)
    assert (t_ref - 1.02e-9) / loopruns.TREF == pytest.approx(round((t_ref - 1.02e-9) / loopruns.TREF), abs=1e-9)
    assert 0 <= shift < loopruns.TREF

    # an early DIV edge is placed the same way
    shift, t_loop = bench.closing(0, 50, 0.398, 10, error=-40e-12)
    assert 11.03e-9 + shift - (t_loop + loopruns.TREF / 4) == pytest.approx(-40e-12, abs=1e-16)


def test_closing_without_a_second_div_edge_fails(tmp_path):
    bench = loopruns.Bench(WHERE | {"dir": tmp_path})
    bench.open_loop = lambda *args, **kwargs: (4e9, np.array([7.03e-9]), np.array([1.02e-9]))
    with pytest.raises(SimulationError):
        bench.closing(0, 50, 0.398, 10)


def test_whole_deck_holds_the_preset_until_the_close(tmp_path):
    bench = loopruns.Bench(WHERE | {"dir": tmp_path})
    text = bench.whole(0, 50, 0.398, 10, 0.4e-9, 9e-9, 200e-9, step=4e-12)
    assert "vpre pre_s 0 pwl(0 0.7 9e-09 0.7 9.02e-09 0)" in text
    assert "ven_loop en_loop_s 0 pwl(0 0 9e-09 0 9.02e-09 0.7)" in text
    assert "ven_ring en_ring_s 0 pwl(0 0 7e-10 0 7.2e-10 0.7)" in text
    # VPRE 50 is 110010
    assert "vvpre5 vpre5_s 0 {vdd*1}\n" in text and "vvpre0 vpre0_s 0 {vdd*0}\n" in text
    assert "v(xtile.vpre)=0.398000" in text
    assert re.search(r"^\.tran 0\.5p 2e-07 0 4e-12$", text, re.M) and " uic" not in text
    assert "wrdata loop.txt v(clk) v(ref) v(div) v(vint) i(vdd)" in text

def test_restart_shift_lands_the_first_div_edge_the_error_after_ref(tmp_path):
    bench = loopruns.Bench(WHERE | {"dir": tmp_path}, n=14)
    decks = []

    def run(text, name, output, t_stop, nice=0):
        decks.append(text)
        t = np.arange(0, t_stop, 1e-12)
        ref = np.where((t % loopruns.TREF > 1.03e-9) & (t % loopruns.TREF < 3.03e-9), 0.7, 0.0)
        div = np.where((t > 16.69e-9) & (t < 17.2e-9), 0.7, 0.0)
        return t, ref, div

    bench.run = run
    shift = bench.restart_shift(1, 45, 0.355, 12, 13.1e-9, 40e-12)
    assert 16.69e-9 + shift - 17.03e-9 == pytest.approx(40e-12, abs=2e-12)
    # the open run releases the counter alone
    assert "vdiv_rst div_rst_s 0 pwl(0 0.7 1.31e-08 0.7 1.312e-08 0)" in decks[0]
    assert "vpfd_clr pfd_clr_s 0 0.7\n" in decks[0] and "ven_loop en_loop_s 0 0\n" in decks[0]
    assert "wrdata open.txt v(ref) v(div)" in decks[0]
    # M = 7 for N = 14
    assert "vm2 m2_s 0 0\n" in decks[0] and "vm1 m1_s 0 0.7\n" in decks[0] and "vm0 m0_s 0 0.7\n" in decks[0]


def test_restart_shift_refuses_a_missing_or_far_div_edge(tmp_path):
    bench = loopruns.Bench(WHERE | {"dir": tmp_path}, n=14)
    t = np.arange(0, 20e-9, 1e-12)
    ref = np.where((t % loopruns.TREF > 1.03e-9) & (t % loopruns.TREF < 3.03e-9), 0.7, 0.0)
    bench.run = lambda *args, **kwargs: (t, ref, np.zeros_like(t))
    with pytest.raises(SimulationError):
        bench.restart_shift(1, 45, 0.355, 12, 13.1e-9, 40e-12)
    bench.run = lambda *args, **kwargs: (t, ref, np.where(t > 14.5e-9, 0.7, 0.0))
    with pytest.raises(SimulationError):
        bench.restart_shift(1, 45, 0.355, 12, 13.1e-9, 40e-12)


def test_restarted_deck_closes_on_one_edge(tmp_path):
    bench = loopruns.Bench(WHERE | {"dir": tmp_path}, n=14)
    text = bench.restarted(1, 45, 0.355, 12, 13.1e-9, 260e-9, 0.25e-9)
    for name, level in (("div_rst", 0.7), ("pre", 0.7), ("pfd_clr", 0.7), ("en_loop", 0.0)):
        assert f"v{name} {name}_s 0 pwl(0 {level:g} 1.31e-08 {level:g} 1.312e-08 {0.7 - level:g})" in text
    assert "ven_ring en_ring_s 0 pwl(0 0 5.5e-10 0 5.7e-10 0.7)" in text
    assert "wrdata open.txt v(clk) v(ref) v(div) v(vint) i(vdd)" in text


def test_settling_deck_includes_behavioural_ring():
    body, initial = loopruns.settling_body(WHERE, 5, 0.36, 9, {}, RING)
    text = loopruns.deck(WHERE, "settle", body, 20e-9, ["v(div)"], "out.txt", initial, step=5e-12,
                         extra=loopruns.settling_extra(RING))
    assert f".include {loopruns.RINGDIV}" in text
    assert " tileclk_settle\n" in text
    assert re.search(r"^\.tran 0\.5p 2e-08 0 5e-12 uic$", text, re.M)


def test_settled_nodes_reads_last_point(tmp_path):
    raw = tmp_path / "bias.raw"
    write_raw(raw, ["time", "v(vbn)", "v(xbias.n1)", "v(ref)", "v(vbp)"],
              [[0, 0.1, 0.2, 0.3, 0.35], [1e-9, 0.4, 0.5, 0.6, 0.45]])
    nodes = loopruns.settled_nodes(raw)
    assert nodes == {"xtile.vbn": 0.4, "xtile.xbias.n1": 0.5, "ref": 0.6, "xtile.vbp": 0.45}
    assert loopruns.settled_nodes(raw, prefix="") == {"vbn": 0.4, "xbias.n1": 0.5, "ref": 0.6, "vbp": 0.45}
    write_raw(raw, ["time", "v(vbn)", "v(ref)"], [[0, 0.1, 0.3], [1e-9, 0.4, 0.6]])
    with pytest.raises(SimulationError):
        loopruns.settled_nodes(raw)
    raw.write_text("Title: x\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(vbn)\tvoltage\nValues:\n 0\t0\n\t0.1\n")
    with pytest.raises(SimulationError):
        loopruns.settled_nodes(raw)
    raw.write_text("garbage\n")
    with pytest.raises(SimulationError):
        loopruns.settled_nodes(raw)


def write_raw(path, names, rows):
    lines = ["Title: x", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        lines.append(f" {k}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


# Pump levels held in the tile decks

def test_pump_deck_solves_the_pump_alone_at_the_calibration_code():
    text = loopruns.pump_deck(WHERE, 0.3227, 0.41, "pump.raw")
    assert text.startswith("* pump levels")
    assert re.search(r"^vvbn vbn 0 0\.322700$", text, re.M) and re.search(r"^vvint vint 0 0\.325$", text, re.M)
    # code 8, UP and DN off, PRE low with the DAC at rest
    assert re.search(r"^vicp3 icp3 0 0\.7$", text, re.M) and re.search(r"^vicp0 icp0 0 0$", text, re.M)
    assert re.search(r"^vupb upb 0 0\.7$", text, re.M) and re.search(r"^vdn dn 0 0$", text, re.M)
    assert re.search(r"^vpre pre 0 0$", text, re.M)
    assert re.search(r"^xcp up upb dn dnb icp3 icp2 icp1 icp0 vbn vbp pre vpre vint vdd 0 cp$", text, re.M)
    assert f"rshunt={loopruns.TILE_SHUNT:g}" in text and "\nop\n" in text


def test_pump_nodes_keep_bias_lines_and_leg_nodes(tmp_path):
    raw = tmp_path / "pump.raw"
    names = ["v(vint)", "v(xcp.pbias)", "v(xcp.nbias)", "v(xcp.pref_mid)", "v(xcp.nref_sw)", "v(xcp.up3_mid)",
             "v(xcp.dn0_sw)", "v(xcp.pre_mid)", "v(xcp.up3_code)", "v(xcp.icp3_bar)", "i(vvint)"]
    write_raw(raw, names, [[0.325, 0.47, 0.25, 0.54, 0.02, 0.37, 0.21, 0.33, 0.73, 0.0, -1e-12]])
    nodes = loopruns.pump_nodes(raw)
    # the source and sink legs and the preset switch are left to the solver
    assert nodes == {"xtile.xcp.pbias": 0.47, "xtile.xcp.nbias": 0.25, "xtile.xcp.pref_mid": 0.54,
                     "xtile.xcp.nref_sw": 0.02}
    assert set(loopruns.pump_nodes(raw, prefix="")) == {"pbias", "nbias", "pref_mid", "nref_sw"}


@pytest.mark.parametrize("names", [["v(xcp.pbias)", "v(xcp.pref_mid)"], ["v(xcp.pbias)", "v(xcp.nbias)"],
                                   ["v(xcp.pbias)", "v(xcp.nbias)", "v(xcp.up3_mid)"],
                                   ["v(pbias)", "v(nbias)", "v(pref_mid)"]])
def test_pump_nodes_missing_fail(tmp_path, names):
    raw = tmp_path / "pump.raw"
    write_raw(raw, names, [[0.4] * len(names)])
    with pytest.raises(SimulationError):
        loopruns.pump_nodes(raw)


def test_pump_nodes_garbled_fail(tmp_path):
    raw = tmp_path / "pump.raw"
    raw.write_text("Title: x\nNo. Variables: 2\nVariables:\n\t0\tv(xcp.pbias)\tvoltage\nValues:\n")
    with pytest.raises(SimulationError):
        loopruns.pump_nodes(raw)


def test_raw_levels_average_a_whole_ref_period(tmp_path):
    raw = tmp_path / "bias.raw"
    t = np.arange(0, 9e-9, 10e-12)
    ref = np.where((t - 0.5e-9) % 4e-9 < 1.5e-9, 0.7, 0.0)
    vbn = 0.3 + 0.01 * np.sin(2 * np.pi * t / 4e-9)
    write_raw(raw, ["time", "v(vbp)", "v(ref)", "v(vbn)"], np.column_stack([t, np.full_like(t, 0.35), ref, vbn]))
    levels = loopruns.raw_levels(raw, 0.7)
    assert levels["vbn"] == pytest.approx(0.3, abs=2e-4)
    assert levels["vbp"] == pytest.approx(0.35)
    assert levels["ref_high"] == pytest.approx(1.5e-9, abs=20e-12)
    write_raw(raw, ["time", "v(vbn)", "v(ref)"], np.column_stack([t, vbn, ref]))
    with pytest.raises(SimulationError):
        loopruns.raw_levels(raw, 0.7)


# streamed runs

STAND_IN = """#!/usr/bin/env python3
import struct, sys, time
raw = sys.argv[sys.argv.index("-r") + 1]
deck = open(sys.argv[-1]).read()
points = int(deck.split("points=")[1].split()[0])
if "say-error" in deck:
    print("Error: no such node")
with open(raw, "wb") as out:
    out.write(b"Title: * stand-in\\nPlotname: Transient Analysis\\nFlags: real\\nNo. Variables: 3\\n"
              b"No. Points: 0       \\nVariables:\\n\\t0\\ttime\\ttime\\n\\t1\\tv(a)\\tvoltage\\n"
              b"\\t2\\ti(vdd)\\tcurrent\\nBinary:\\n")
    for k in range(points):
        out.write(struct.pack("<3d", k * 1e-10, float(k), -float(k)))
        if k % 10 == 9:
            out.flush()
            time.sleep(0.01)
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(STAND_IN)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    monkeypatch.setattr(loopruns, "POLL", 0.02)
    return loopruns.Bench(WHERE | {"dir": tmp_path / "run"})


def test_stream_stops_where_the_run_may_end(stand_in):
    def end(waves):
        return 5e-9 if waves[0][-1] > 6e-9 else None

    waves, t_end = stand_in.stream("* deck points=100000\n", "loop", "loop.raw", ["i(vdd)", "v(a)"], 1e-5, end)
    t, current, a = waves
    assert t_end == 5e-9
    assert t[-1] == 5e-9 and a[-1] == pytest.approx(50.0) and current[-1] == pytest.approx(-50.0)
    assert np.all(np.diff(t) > 0) and t.size == 51
    assert "loop" in stand_in.times


def test_stream_runs_to_its_cap_without_an_end(stand_in):
    waves, t_end = stand_in.stream("* deck points=100\n", "loop", "loop.raw", ["v(a)"], 9.9e-9, lambda waves: None)
    assert t_end == 9.9e-9 and waves[0][-1] == pytest.approx(9.9e-9) and waves[1][-1] == 99.0


def test_stream_short_of_its_cap_fails(stand_in):
    with pytest.raises(SimulationError, match="short of"):
        stand_in.stream("* deck points=100\n", "loop", "loop.raw", ["v(a)"], 20e-9, lambda waves: None)


def test_stream_with_an_error_line_fails(stand_in):
    with pytest.raises(SimulationError, match="Error"):
        stand_in.stream("* deck points=100 say-error\n", "loop", "loop.raw", ["v(a)"], 9.9e-9, lambda waves: None)


def raw_file(path, names, rows, tail=b""):
    header = ("Title: * t\nFlags: real\nNo. Variables: {}\nNo. Points: 0\nVariables:\n".format(len(names))
              + "".join(f"\t{k}\t{name}\tvoltage\n" for k, name in enumerate(names)) + "Binary:\n")
    path.write_bytes(header.encode() + np.asarray(rows, dtype="<f8").tobytes() + tail)


def test_read_stream_leaves_a_partial_point(tmp_path):
    path = tmp_path / "loop.raw"
    raw_file(path, ["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0], [2e-9, 3.0]], tail=b"\x00" * 12)
    t, a = loopruns.read_stream(path, ["v(a)"])
    assert list(t) == [0.0, 1e-9, 2e-9] and list(a) == [1.0, 2.0, 3.0]


def test_read_stream_before_the_header_is_written(tmp_path):
    path = tmp_path / "loop.raw"
    assert loopruns.read_stream(path, ["v(a)"]) is None
    path.write_bytes(b"Title: * t\nFlags: real\n")
    assert loopruns.read_stream(path, ["v(a)"]) is None


def test_read_stream_missing_vector_fails(tmp_path):
    path = tmp_path / "loop.raw"
    raw_file(path, ["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0]])
    with pytest.raises(SimulationError, match="no v\\(b\\)"):
        loopruns.read_stream(path, ["v(b)"])


def test_read_stream_garbled_fails(tmp_path):
    path = tmp_path / "loop.raw"
    path.write_bytes(b"Title: * t\nFlags: real\nNo. Variables: two\nVariables:\nBinary:\n" + b"\x00" * 64)
    with pytest.raises(SimulationError):
        loopruns.read_stream(path, ["v(a)"])
    raw_file(path, ["time", "v(a)"], [[0.0, 1.0], [1e-9, np.nan]])
    with pytest.raises(SimulationError, match="NaN"):
        loopruns.read_stream(path, ["v(a)"])


def test_cut_ends_on_an_interpolated_point():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    cut_t, cut_v = loopruns.cut([t, 10 * t], 2.5)
    assert list(cut_t) == [0.0, 1.0, 2.0, 2.5] and cut_v[-1] == 25.0
    with pytest.raises(SimulationError):
        loopruns.cut([t, t], 3.5)


def test_streamed_deck_saves_only_its_vectors():
    text = loopruns.deck(WHERE, "t", [], 1e-9, ["v(clk)", "i(vdd)"], "loop.txt", {}, solved=True, streamed=True)
    assert ".save v(clk) i(vdd)" in text and ".control" not in text and "wrdata" not in text
