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


@pytest.mark.parametrize("prefix", ["nrpb", "nmpb", "nrnb"])
def test_shared_legs_keep_eleven_fins(prefix):
    bottoms = [d for name, d in devices().items() if re.fullmatch(rf"{prefix}\d+", name)]
    assert sorted(int(d[7]) for d in bottoms) == [1, 2, 2, 2, 2, 2]
    assert all(d[6] == "40n" for d in bottoms)


def test_tops_stay_one_a_leg():
    names = devices()
    for bit in range(4):
        for leg in ("u", "d"):
            assert f"n{leg}{bit}t" in names
            assert not any(re.fullmatch(rf"n{leg}{bit}t\d+", name) for name in names)


@pytest.mark.parametrize("bit", range(4))
@pytest.mark.parametrize("leg, line, rail, off_rail", [("u", "UPB", "VDD", "ICP{bit}"), ("d", "DN", "VSS", "icp{bit}_bar")])
def test_inner_halves_follow_their_code_bit(bit, leg, line, rail, off_rail):
    names = devices()
    side = "up" if leg == "u" else "dn"
    gate = f"{side}{bit}_gate"
    assert names[f"n{leg}{bit}s"][2] == gate

    # pass gate from the PFD line, open while the bit is set
    assert names[f"n{leg}{bit}gn"][1:4] == (line, f"ICP{bit}", gate)
    assert names[f"n{leg}{bit}gp"][1:4] == (line, f"icp{bit}_bar", gate)
    assert names[f"n{leg}{bit}gn"][5] == "nmos_lvt" and names[f"n{leg}{bit}gp"][5] == "pmos_lvt"

    # an unused bit's inner half is held at its off rail
    hold = names[f"n{leg}{bit}go"]
    assert {hold[1], hold[3]} == {gate, rail} and hold[2] == off_rail.format(bit=bit)

    # the outer half and the tee hold stay on the PFD line
    assert names[f"n{leg}{bit}s2"][2] == line
    assert names[f"n{leg}{bit}h"][2] == line


def test_every_leg_node_bleeds_to_vint():
    bleeds = re.findall(r"^rbleed_(\w+) (\S+) (\S+) ", CP.read_text(), re.M)
    assert len(bleeds) == 16
    assert all(node == name and far == "VINT" for name, node, far in bleeds)


def test_new_devices_follow_the_legs():
    # the mismatch bench draws its shifts in line order
    order = [found[0] for found in DEVICE.findall(CP.read_text())]
    last_old = order.index("npre_hp")
    assert all(order.index(f"n{leg}{bit}g{kind}") > last_old
               for leg in "ud" for bit in range(4) for kind in ("n", "p", "o"))
