"""Decks for the preset DAC, shared by its bench and the block characterisation."""

import numpy as np

from tileclk import spice

CODES = 64
BITS = 6
ICP_CODE = 8

# PRE rises at T_PRE in a settling deck
T_PRE = 1e-9
EDGE = 20e-12
MAX_STEP = 10e-12

BIAS_DIODES = [
    "ibn vdd vbn 10u",
    "nbn vbn vbn 0 0 nmos_lvt l=40n nfin=4",
    "ibp vbp 0 10u",
    "nbp vbp vbp vdd vdd pmos_lvt l=40n nfin=4",
]

def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]
def code_name(bit):
    return f"vpre{BITS - 1 - bit}"
def fixture(where, pump=True):
    """Supplies and the DAC, with the pump held off behind its preset switch unless pump is False."""
    vdd = where["vdd"]
    lines = ["vdd vdd 0 {vdd}", "vddpre vddpre 0 {vdd}"]
    for bit in range(BITS):
        name = code_name(bit)
        lines.append(f"cw_{name} {name} 0 {{0.15f*wire_scale}}")
    lines += [
        "cw_pre pre 0 {0.15f*wire_scale}",
        "xdac vpre5 vpre4 vpre3 vpre2 vpre1 vpre0 pre vpre vddpre 0 vpre",
    ]
    if not pump:
        return lines

    lines += [*BIAS_DIODES, "vup up 0 0", f"vupb upb 0 {vdd:g}", "vdn dn 0 0", f"vdnb dnb 0 {vdd:g}"]
    for name, bit in zip(["icp3", "icp2", "icp1", "icp0"], bits(ICP_CODE, 4)):
        lines.append(f"v{name} {name}_s 0 {vdd * bit:g}")
        lines.append(f"r{name} {name}_s {name} 1k")
        lines.append(f"cw_{name} {name} 0 {{0.15f*wire_scale}}")
    lines.append("xcp up upb dn dnb icp3 icp2 icp1 icp0 vbn vbp pre vpre vint vdd 0 cp")
    return lines
def code_sources(vdd, code):
    lines = []
    for bit, level in enumerate(bits(code, BITS)):
        name = code_name(bit)
        lines.append(f"v{name} {name}_s 0 {vdd * level:g}")
        lines.append(f"r{name} {name}_s {name} 1k")
    return lines
def static_deck(where, codes, pump, output, off_output=None):
    """Operating points at the given codes with PRE high, and with off_output one more with PRE low.

    Each operating point appends one row to a file, because ngspice can write its
    convergence notes into the middle of a printed number in the log.
    """
    vdd = where["vdd"]
    node = "vint" if pump else "vpre"
    lines = [f"* preset DAC operating points, {where['name']}", spice.preamble(where)]
    lines += fixture(where, pump)
    lines += code_sources(vdd, 0)
    lines += [f"vpre_in pre_s 0 {vdd:g}", "rpre pre_s pre 1k"]
    lines += [".control", "set appendwrite"]
    for code in codes:
        for bit, level in enumerate(bits(code, BITS)):
            lines.append(f"alter v{code_name(bit)} {vdd * level:g}")
        lines += ["op", f"wrdata {output} v({node}) i(vddpre)"]
    if off_output:
        lines += ["alter vpre_in 0", "op", f"wrdata {off_output} v({node}) i(vddpre)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
def read_rows(path, rows):
    """The vector columns of a file of appended operating points, one row an operating point."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"{path}: unreadable ({error})") from None
    if table.shape[0] != rows or table.shape[1] % 2 or not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{path}: table of shape {table.shape}, {rows} finite rows expected")
    return [table[:, column] for column in range(1, table.shape[1], 2)]
def settle_deck(where, code, start, t_stop, output, t_release=None):
    """PRE rising with VINT held at start until then; the code is already on the bits.

    With t_release PRE falls again there, so the deck also shows what the release does to VINT.
    """
    vdd = where["vdd"]
    lines = [f"* preset settling to code {code} from {start:.4f} V, {where['name']}", spice.preamble(where)]
    lines += fixture(where)
    lines += code_sources(vdd, code)
    fall = ""
    if t_release is not None:
        if not (T_PRE + EDGE < t_release - EDGE / 2 and t_release + EDGE / 2 < t_stop):
            raise ValueError(f"release at {t_release:.4g} s is not between PRE's rise and {t_stop:.4g} s")
        fall = f" {t_release - EDGE / 2:.6g} {vdd:g} {t_release + EDGE / 2:.6g} 0"
    lines += [
        f"vpre_in pre_s 0 pwl(0 0 {T_PRE - EDGE / 2:.6g} 0 {T_PRE + EDGE / 2:.6g} {vdd:g}{fall})",
        "rpre pre_s pre 1k",
        # without uic the operating point is found with VINT held at its start value
        f".ic v(vint)={start:.6f}",
        # At ff transistors with slow passives the default trtol stalls on the bit inputs as
        # EN rises, with a time step of 1e-23 s. A tighter reltol cures that too, but then
        # the operating point at ss and 0 C falls back to a transient one, which drops the .ic.
        # With the late DAC release, and at PRE's fall at ff, the step still fell to 1e-23 s on
        # the bit inputs; a tighter charge tolerance cures both and moves VINT by 2 uV against
        # a 2 ps step.
        ".options method=trap trtol=1 itl1=2000 chgtol=1e-16",
        f".tran 1p {t_stop:.6g} 0 {MAX_STEP:g}",
        ".control",
        "run",
        f"wrdata {output} v(pre) v(vint)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
