"""Wire capacitances of an extracted SPEF (IEEE 1481), scaled in a copy."""

import re
from decimal import Decimal, InvalidOperation

NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?|-?\.\d+(?:[eE][-+]?\d+)?")


class SpefError(ValueError):
    pass


def _decimal(text, where):
    if not NUMBER.fullmatch(text):
        raise SpefError(f"{where}: '{text}' is not a number")
    try:
        return Decimal(text)
    except InvalidOperation:
        raise SpefError(f"{where}: '{text}' is not a number") from None


def _scaled(text, factor, where):
    return format(_decimal(text, where) * factor, "f")


def _replace_last(line, value):
    """line with its last word replaced by value, spacing and line end kept."""
    body = line.rstrip()
    start = body.rfind(body.split()[-1])
    return body[:start] + value + line[len(body):]


def scale_capacitance(text, factor):
    """The SPEF text with every net's total and every ground and coupling capacitance times factor.

    Resistances and the pin loads of *CONN are left as they are. Only detailed nets (*D_NET) are
    read, as OpenRCX writes them, and any other net form fails.
    """
    factor = Decimal(str(factor))
    if not text.startswith("*SPEF"):
        raise SpefError("no *SPEF header")
    if not re.search(r"^\*C_UNIT\s", text, re.M):
        raise SpefError("no *C_UNIT line")

    lines = text.splitlines(keepends=True)
    net = None
    section = None
    nets = 0
    for index, line in enumerate(lines):
        words = line.split()
        where = f"line {index + 1}"
        if not words or words[0].startswith("//"):
            continue
        keyword = words[0]

        if keyword in ("*R_NET", "*D_PNET", "*R_PNET"):
            raise SpefError(f"{where}: {keyword} nets are not read")

        if keyword == "*D_NET":
            if net is not None:
                raise SpefError(f"{where}: *D_NET inside net {net}")
            if len(words) != 3:
                raise SpefError(f"{where}: *D_NET line not read: {line.strip()}")
            net, section = words[1], None
            lines[index] = _replace_last(line, _scaled(words[2], factor, where))
            nets += 1
            continue

        if net is None:
            continue
        if keyword == "*END":
            net = None
        elif keyword in ("*CONN", "*CAP", "*RES", "*INDUC"):
            section = keyword
        elif section == "*CAP":
            if len(words) not in (3, 4) or not words[0].isdigit():
                raise SpefError(f"{where}: capacitance line not read: {line.strip()}")
            lines[index] = _replace_last(line, _scaled(words[-1], factor, where))

    if net is not None:
        raise SpefError(f"net {net} has no *END")
    if not nets:
        raise SpefError("no *D_NET")
    return "".join(lines)
