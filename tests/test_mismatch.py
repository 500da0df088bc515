"""The mismatch convention and the netlist walk that applies it."""

import numpy as np
import pytest

from oliphase.mismatch import NetlistError, alter_lines, draw, sigma, transistors

NETLIST = """* two levels
.subckt leaf a b
Nn1 a b 0 0 nmos_lvt nfin=120 l=40n    ; many fins, still one device
Np1 a b vdd vdd pmos_lvt nfin=2
+ l=20n m=16
.ends leaf
.subckt top a b
Xone a b leaf
Nsw a 0 0 0 nmos_rvt nfin=1 l=20n m=4 $ a switch
Xtwo b a leaf
.ends top
"""


def test_sigma_falls_as_root_of_devices_not_fins():
    assert sigma(1) == pytest.approx(0.015)
    assert sigma(16) == pytest.approx(0.00375)
    assert sigma(4) == pytest.approx(2 * sigma(16))


def test_walk_lists_every_device_with_its_multiplier():
    assert transistors(NETLIST, "top") == [
        ("xone.nn1", 1), ("xone.np1", 16), ("nsw", 4), ("xtwo.nn1", 1), ("xtwo.np1", 16)]


def test_draws_are_fixed_by_seed_and_scaled_by_multiplier():
    devices = [(f"d{k}", 1) for k in range(2000)] + [(f"e{k}", 16) for k in range(2000)]
    first, again, other = draw(devices, 3), draw(devices, 3), draw(devices, 4)
    assert first == again
    assert first != other
    ones = np.array([first[f"d{k}"] for k in range(2000)])
    sixteens = np.array([first[f"e{k}"] for k in range(2000)])
    assert np.std(ones) == pytest.approx(0.015, rel=0.06)
    assert np.std(sixteens) == pytest.approx(0.00375, rel=0.06)


def test_alter_lines_name_the_flattened_device():
    assert alter_lines({"xring.nn0": 0.001}, "xtop.") == ["alter n.xtop.xring.nn0 delvtrand = 1.000000e-03"]


@pytest.mark.parametrize("text, top", [
    (NETLIST, "missing"),
    (".subckt top a\nXone a nowhere\n.ends top\n", "top"),
    (".subckt top a\nNn1 a a 0 0 nmos_lvt m=2.5\n.ends top\n", "top"),
    (".subckt top a\nNn1 a a 0 0 nmos_lvt m=x\n.ends top\n", "top"),
    (".subckt top a\nNn1 a a 0 0 nmos_lvt\n", "top"),
    (".subckt top a\n.subckt leaf a\nNn1 a a 0 0 nmos_lvt\n.ends leaf\nXone a leaf\n.ends top\n", "top"),
    ("+ l=20n\n.subckt top a\n.ends top\n", "top"),
])
def test_garbled_netlists_fail(text, top):
    with pytest.raises(NetlistError):
        transistors(text, top)


def test_multiplier_below_one_fails():
    with pytest.raises(ValueError):
        sigma(0)
