#!/usr/bin/env python3
"""Bias start-up bench: supply ramp from zero with REF running through refbuf."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import spice  # noqa: E402

TREF = 4e-9
EDGE = 20e-12
RAMP = 100e-9
T_STOP = 1.0e-6

# Steps of 10 ps and more end in "Timestep too small" a few tens of ps after
# a REF edge on the kit devices, so we keep 5 ps and a short run.
MAX_STEP = 5e-12
TOLERANCE = 0.05
FINAL_WINDOW = 150e-9
OUTPUT = "bias.dat"


def deck(where):
    lines = [
        f"* bias start-up from a supply ramp, {where['name']}",
        spice.preamble(where).rstrip("\n"),
        "",
        "* supply ramp, separate source for the bias cell",
        f"vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})",
        "vddbias vdd vddbias 0",
        "",
        "* REF source follows the supply, 20 ps edges through 200 ohm",
        f"vrefclk refclk 0 pulse(0 1 {TREF / 4:g} {EDGE:g} {EDGE:g} {TREF / 2 - EDGE:g} {TREF:g})",
        "brefsrc refsrc 0 v=v(vdd)*v(refclk)",
        "rrefin refsrc refin 200",
        "cw_refin refin 0 {0.15f*wire_scale}",
        "cpad_refin refin 0 5f",
        "xrefbuf refin ref refb vdd 0 refbuf",
        "",
        "* other REF and REFB loads (PFD, THCP)",
        "cref_load ref 0 {8f*cap_scale}",
        "crefb_load refb 0 {2f*cap_scale}",
        "",
        "* bias under test, enabled from the supply",
        "xbias ref refb vddbias vbn vbp vddbias 0 bias",
        "cvbn_load vbn 0 {50f*cap_scale}",
        "cvbp_load vbp vdd {50f*cap_scale}",
        "",
        "* mirror devices with their drains at half the supply",
        "emid mid 0 vdd 0 0.5",
        "vsensen mid dn 0",
        "nsensen dn vbn 0 0 nmos_lvt l=40n nfin=4",
        "vsensep dp mid 0",
        "nsensep dp vbp vdd vdd pmos_lvt l=40n nfin=4",
        "",
        ".options method=trap",
        f".tran 10p {T_STOP:g} 0 {MAX_STEP:g}",
        ".control",
        "run",
        f"wrdata {OUTPUT} i(vsensen) i(vsensep) i(vddbias) v(vbn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settle_time(time, current, final):
    """Time of the last sample outside the band, so the current stays inside from there on."""
    outside = np.nonzero(np.abs(current - final) > TOLERANCE * abs(final))[0]
    if len(outside) == 0:
        return time[0]
    if outside[-1] == len(time) - 1:
        raise spice.SimulationError("bias current still outside its 5% band at the end of the run")
    return time[outside[-1] + 1]


def main():
    where = spice.corner()
    cpu = spice.CpuLog()
    folder = where["dir"]

    _, seconds = spice.run(deck(where), "bias_start", folder, outputs=[OUTPUT], tstop=T_STOP)
    cpu.add(seconds)
    time, sense_n, sense_p, supply, vbn = spice.read_wrdata(folder / OUTPUT)

    final = time >= T_STOP - FINAL_WINDOW
    current_n = sense_n[final].mean()
    current_p = sense_p[final].mean()
    if abs(current_n) < 1e-6 or abs(current_p) < 1e-6:
        raise spice.SimulationError(f"bias did not start: {current_n:.3g} A, {current_p:.3g} A")

    start = max(settle_time(time, sense_n, current_n), settle_time(time, sense_p, current_p))
    if start > T_STOP - 2 * FINAL_WINDOW:
        raise spice.SimulationError(f"bias settles at {start * 1e9:.0f} ns, too near the end of the run")

    # supply current is drawn in pulses at the REF edges, so average it over whole REF cycles
    cycles = int(FINAL_WINDOW / TREF)
    window = (time >= T_STOP - cycles * TREF)
    charge = np.sum(0.5 * (supply[window][1:] + supply[window][:-1]) * np.diff(time[window]))
    power = charge / (time[window][-1] - time[window][0]) * where["vdd"]
    ripple = vbn[window].max() - vbn[window].min()

    print(f"start_ns = {start * 1e9:.1f}")
    print(f"iunit_ua = {abs(current_n) * 1e6:.3f}")
    print(f"iunit_p_ua = {abs(current_p) * 1e6:.3f}")
    print(f"power_uw = {power * 1e6:.2f}")
    print(f"ripple_mv = {ripple * 1e3:.3f}")
    print(cpu.line())


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
