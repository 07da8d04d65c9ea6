#!/usr/bin/env python3
"""Buffer bench: REF duty and delay through refbuf, outbuf delay, edge and power into the clock tree."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import spice  # noqa: E402

TREF = 4e-9
REF_EDGE = 20e-12
TCLK = 250e-12
CLK_EDGE = 15e-12
T_STOP = 14e-9
MAX_STEP = 1e-12

# outbuf figures over whole clock cycles, well after start
POWER_FROM = 4e-9
POWER_CYCLES = 36
EDGE_INDEX = 20

NAMES = ["ref_rise", "ref_fall", "ref_next", "refbuf_rise", "refbuf_fall",
         "outbuf_rise", "outbuf_fall", "outbuf_edge", "outbuf_current"]


def deck(where):
    power_to = POWER_FROM + POWER_CYCLES * TCLK
    lines = [
        f"* refbuf and outbuf, {where['name']}",
        spice.preamble(where).rstrip("\n"),
        "",
        "vdd vdd 0 {vdd}",
        "vddout vdd vddout 0",
        "",
        "* REF through a 200 ohm source into refbuf",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {TREF / 4:g} {REF_EDGE:g} {REF_EDGE:g} {TREF / 2 - REF_EDGE:g} {TREF:g})",
        "rrefin refsrc refin 200",
        "cw_refin refin 0 {0.15f*wire_scale}",
        "xrefbuf refin ref refb vdd 0 refbuf",
        "cref_load ref 0 {10f*cap_scale}",
        "crefb_load refb 0 {3f*cap_scale}",
        "",
        "* 4 GHz ring-like clock from a kit inverter",
        f"vclksrc clksrc 0 pulse({{vdd}} 0 {TCLK:g} {CLK_EDGE:g} {CLK_EDGE:g} {TCLK / 2 - CLK_EDGE:g} {TCLK:g})",
        "rclksrc clksrc clkb 200",
        "cw_clkb clkb 0 {0.15f*wire_scale}",
        "nclkp ring clkb vdd vdd pmos_lvt l=20n nfin=2",
        "nclkn ring clkb 0 0 nmos_lvt l=20n nfin=2",
        "cw_ring ring 0 {0.15f*wire_scale}",
        "cring_load ring 0 {1f*cap_scale}",
        "xoutbuf ring clk vddout 0 outbuf",
        "cclk_load clk 0 {30f*cap_scale}",
        "",
        ".options method=trap",
        f".tran {MAX_STEP:g} {T_STOP:g} 0 {MAX_STEP:g}",
        ".meas tran ref_rise when v(ref)='vdd/2' rise=2",
        ".meas tran ref_fall when v(ref)='vdd/2' fall=2",
        ".meas tran ref_next when v(ref)='vdd/2' rise=3",
        ".meas tran refbuf_rise trig v(refin) val='vdd/2' rise=2 targ v(ref) val='vdd/2' rise=2",
        ".meas tran refbuf_fall trig v(refin) val='vdd/2' fall=2 targ v(ref) val='vdd/2' fall=2",
        f".meas tran outbuf_rise trig v(ring) val='vdd/2' rise={EDGE_INDEX} targ v(clk) val='vdd/2' rise={EDGE_INDEX}",
        f".meas tran outbuf_fall trig v(ring) val='vdd/2' fall={EDGE_INDEX} targ v(clk) val='vdd/2' fall={EDGE_INDEX}",
        f".meas tran outbuf_edge trig v(clk) val='0.1*vdd' rise={EDGE_INDEX} targ v(clk) val='0.9*vdd' rise={EDGE_INDEX}",
        f".meas tran outbuf_current avg i(vddout) from={POWER_FROM:g} to={power_to:g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    where = spice.corner()
    cpu = spice.CpuLog()

    text, seconds = spice.run(deck(where), "buffers", where["dir"])
    cpu.add(seconds)
    values = spice.measures(text, NAMES)

    period = values["ref_next"] - values["ref_rise"]
    duty = (values["ref_fall"] - values["ref_rise"]) / period
    if abs(period - TREF) > 0.01 * TREF:
        raise spice.SimulationError(f"REF period {period:.4g} s, expected {TREF:g} s")

    print(f"ref_duty_err_pct = {abs(duty - 0.5) * 100:.3f}")
    print(f"refbuf_delay_ps = {(values['refbuf_rise'] + values['refbuf_fall']) / 2 * 1e12:.2f}")
    print(f"outbuf_delay_ps = {(values['outbuf_rise'] + values['outbuf_fall']) / 2 * 1e12:.2f}")
    print(f"outbuf_power_uw = {values['outbuf_current'] * where['vdd'] * 1e6:.1f}")
    print(f"outbuf_edge_ps = {values['outbuf_edge'] * 1e12:.2f}")
    print(cpu.line())


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"buffers bench failed: {error}", file=sys.stderr)
        sys.exit(1)
