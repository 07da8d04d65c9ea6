"""Threshold mismatch for a cell's netlist: one delvtrand a transistor instance, from a seed."""

import re

import numpy as np

# In the kit's BSIM-CMG a positive delvtrand lowers |Vth| of either type by that many volts
# (a one-device run at tt moved the 1 uA threshold by exactly 15 mV for 0.015). The draw is
# symmetric, so the sign convention does not matter here.
PARAMETER = "delvtrand"

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
ASSIGNMENT = re.compile(r"^[A-Za-z_]\w*=\S+$")
MODEL = re.compile(r"^[A-Za-z_]\w*$")


def is_transistor(line):
    """An OSDI device line; on this kit every transistor instance name starts with n."""
    return line[:1] in ("n", "N")


def vary(text, seed, sigma):
    """text with delvtrand=... on every transistor line, drawn from N(0, sigma) in volts.

    The values are drawn in line order from a generator seeded with seed, so the same text,
    seed and sigma always give the same result. Raises ValueError on a transistor line that
    cannot be read, one that already has a delvtrand, a transistor line continued with +, a
    negative sigma, or a text without any transistor.
    """
    if not isinstance(text, str):
        raise ValueError("the netlist must be text")
    if not sigma >= 0:
        raise ValueError(f"sigma of {sigma!r} V")
    lines = text.split("\n")
    devices = [index for index, line in enumerate(lines) if is_transistor(line)]
    if not devices:
        raise ValueError("no transistor line in the netlist")
    rng = np.random.default_rng(seed)
    values = rng.normal(0.0, 1.0, len(devices)) * sigma

    out = list(lines)
    for index, value in zip(devices, values):
        body, comment = split_comment(lines[index])
        check(body, lines[index + 1] if index + 1 < len(lines) else "")
        shift = float(value) + 0.0
        out[index] = f"{body.rstrip()} {PARAMETER}={shift:.6g}" + (f" {comment}" if comment else "")
    return "\n".join(out)


def split_comment(line):
    """The device part of a line and its trailing $ comment, if any."""
    if "$" in line:
        body, comment = line.split("$", 1)
        return body, "$" + comment
    return line, ""


def check(body, following):
    """Refuse a transistor line that is not name, four nodes, model and key=value sizes."""
    fields = body.split()
    if len(fields) < 6:
        raise ValueError(f"transistor line with {len(fields)} fields: {body.strip()!r}")
    if not MODEL.match(fields[5]):
        raise ValueError(f"no model name on transistor line: {body.strip()!r}")
    for field in fields[6:]:
        if not ASSIGNMENT.match(field):
            raise ValueError(f"unreadable parameter {field!r} on transistor line: {body.strip()!r}")
        if field.split("=", 1)[0].lower() == PARAMETER:
            raise ValueError(f"transistor line already has a {PARAMETER}: {body.strip()!r}")
    if following.lstrip().startswith("+"):
        raise ValueError(f"transistor line continued on the next line: {body.strip()!r}")


def vary_cell(netlist, cell, seed, sigma):
    """netlist with the transistors of subcircuit cell varied, and every other line as it was."""
    lines = netlist.split("\n")
    start = end = None
    for index, line in enumerate(lines):
        found = SUBCKT.match(line)
        if found and found.group(1).lower() == cell.lower():
            if start is not None:
                raise ValueError(f"subcircuit {cell} is defined twice")
            start = index
        elif start is not None and end is None and ENDS.match(line):
            end = index
    if start is None or end is None:
        raise ValueError(f"no whole subcircuit {cell} in the netlist")
    inner = vary("\n".join(lines[start + 1:end]), seed, sigma)
    return "\n".join(lines[:start + 1] + [inner] + lines[end:])


def shifts(text):
    """The delvtrand values of a varied text, in line order."""
    return [float(value) for value in re.findall(rf"\b{PARAMETER}=(\S+)", text)]


def worst(by_seed):
    """The seed with the largest figure, and that figure. Refuses an empty or garbled set."""
    if not by_seed:
        raise ValueError("no seed gave a figure")
    for seed, value in by_seed.items():
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ValueError(f"seed {seed} gave {value!r}")
    seed = max(by_seed, key=by_seed.get)
    return seed, by_seed[seed]
