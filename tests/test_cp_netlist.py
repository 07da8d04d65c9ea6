"""Tests of the pump netlist's unit legs."""

import re
from pathlib import Path

import pytest

CP = Path(__file__).resolve().parent.parent / "spice" / "cp.sp"
DEVICE = re.compile(r"^(n\w+) (\S+) (\S+) (\S+) (\S+) (\w+) l=(\d+n) nfin=(\d+)", re.M)


def devices():
    return {found[0]: found for found in DEVICE.findall(CP.read_text())}


@pytest.mark.parametrize("bit", range(4))
@pytest.mark.parametrize("leg", ["u", "d"])
def test_bit_bottoms_are_units(bit, leg):
    bottoms = [d for name, d in devices().items() if re.fullmatch(rf"n{leg}{bit}b\d+", name)]
    assert len(bottoms) == 2 ** bit
    assert all(d[6] == "40n" and d[7] == "2" for d in bottoms)
    # every unit of a bit shares its leg's mid and sw nodes
    assert len({(d[1], d[3]) for d in bottoms}) == 1


@pytest.mark.parametrize("prefix, fins", [("nrpb", [2, 2, 2, 2, 2, 2]), ("nmpb", [1, 2, 2, 2, 2, 2]),
                                           ("nrnb", [1, 2, 2, 2, 2, 2])])
def test_shared_legs_are_units(prefix, fins):
    # six units in the reference leg against five and a half in the mirror and diode legs
    bottoms = [d for name, d in devices().items() if re.fullmatch(rf"{prefix}\d+", name)]
    assert sorted(int(d[7]) for d in bottoms) == fins
    assert all(d[6] == "40n" for d in bottoms)


def test_tops_stay_one_a_leg():
    names = devices()
    for bit in range(4):
        for leg in ("u", "d"):
            assert f"n{leg}{bit}t" in names
            assert not any(re.fullmatch(rf"n{leg}{bit}t\d+", name) for name in names)
