"""Code steps of the DAC from its bit currents, and the files that ngspice prints them into."""

from types import SimpleNamespace

import numpy as np
import pytest

from oliphase import dac_steps
from oliphase.dac_steps import Draw, Steps, StepsError

UNIT = 0.3e-6
BASE = 0.77e-3


def draw(seed=None, errors=None, base=BASE):
    """Binary bits of exactly 2^k units, each scaled by 1 + errors[k] in LSB of that bit."""
    cells = UNIT * dac_steps.cell_units().astype(float)
    if errors:
        for bit, lsb in errors.items():
            cells[bit] += lsb * UNIT
    return Draw(seed, base, cells)


def test_switch_matrix_is_the_code_in_binary():
    switches = dac_steps.switch_matrix()
    assert switches.shape == (1024, 10)
    assert list(np.flatnonzero(switches[5])) == [0, 2]
    assert switches[1023].all() and not switches[0].any()
    assert list(np.flatnonzero(switches[512])) == [9]


def test_ideal_bits_give_one_lsb_a_code():
    steps = Steps("nokit", draw())
    assert steps.lsb == pytest.approx(UNIT)
    assert steps.base == pytest.approx(BASE)
    assert steps.currents()[700] == pytest.approx(BASE + 700 * UNIT)
    assert np.allclose(steps.steps(), 1.0)


def test_bit_error_lands_on_its_carry_with_its_sign():
    # bit 9 three LSB high: the step from 511 to 512 is 4 LSB and every other step stays near 1
    steps = Steps("nokit", draw(), {1: draw(1, {9: 3.0}), 2: draw(2, {9: -2.0})})
    assert steps.steps(1)[511] == pytest.approx(4.0, abs=1e-9)
    assert steps.steps(2)[511] == pytest.approx(-1.0, abs=1e-9)
    assert steps.steps(1)[510] == pytest.approx(1.0, abs=1e-9)
    # bit 8 low by one LSB: the carries into bit 8 shrink, not the major one
    low = Steps("nokit", draw(), {1: draw(1, {8: -1.0})})
    assert low.steps(1)[255] == pytest.approx(0.0, abs=1e-9)
    assert low.steps(1)[767] == pytest.approx(0.0, abs=1e-9)
    assert low.steps(1)[511] == pytest.approx(2.0, abs=1e-9)


def test_lsb_follows_the_nominal_bits_not_the_base():
    double = Steps("nokit", Draw(None, BASE, 2 * draw().cells))
    assert double.lsb == pytest.approx(2 * UNIT)
    assert np.allclose(double.steps(), 1.0)
    assert Steps("nokit", draw(base=2 * BASE)).lsb == pytest.approx(UNIT)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_figures_pick_the_worst_seed_in_either_order(order):
    by_seed = {1: draw(1, {9: 2.5, 7: -0.5}), 2: draw(2, {9: -1.5, 3: 0.25})}
    steps = Steps("nokit", draw(), {seed: by_seed[seed] for seed in order})
    found = dac_steps.figures(steps)
    # seed 1 steps by 514.5 - 510.5 at the major carry, seed 2 by 510.5 - 511.25
    assert found["max"][511] == pytest.approx(4.0, abs=1e-9)
    assert found["min"][511] == pytest.approx(-0.75, abs=1e-9)
    assert found["nominal"][511] == pytest.approx(1.0, abs=1e-9)
    assert found["step_max"] == pytest.approx(4.0, abs=1e-9)
    assert found["step_min"] == pytest.approx(-0.75, abs=1e-9)
    assert found["max"][767] == pytest.approx(1.5, abs=1e-9)
    assert found["min"][767] == pytest.approx(0.75, abs=1e-9)


def test_unit_sigma_scales_each_bit_to_one_unit():
    # every bit 2% high in one seed and 2% low in the other, so one unit is 2% sqrt(units) off
    cells = draw().cells
    high = Draw(1, BASE, cells * (1 + 0.02 / np.sqrt(dac_steps.cell_units())))
    low = Draw(2, BASE, cells * (1 - 0.02 / np.sqrt(dac_steps.cell_units())))
    found = dac_steps.figures(Steps("nokit", draw(), {1: high, 2: low}))
    assert found["unit_sigma"] == pytest.approx(0.02 * np.sqrt(20 / 19), rel=1e-6)


def test_figures_need_two_seeds():
    with pytest.raises(StepsError):
        dac_steps.figures(Steps("nokit", draw(), {1: draw(1)}))


def test_nested_device_takes_the_letter_at_every_level():
    assert dac_steps.device_name("npass3") == "n.xdac.npass3"
    assert dac_steps.device_name("xs1.npass") == "n.xdac.n.xs1.npass"


def test_code_sources_are_low_for_set_bits():
    lines = dac_steps.code_lines(0b1000000101, 0.7)
    assert lines[0] == "alter vc0 dc = 0"
    assert lines[1] == "alter vc1 dc = 0.7"
    assert lines[9] == "alter vc9 dc = 0"


def test_start_deck_takes_hints_at_its_own_tolerance():
    corner = SimpleNamespace(name="nokit", header="header.spice", netlist="cells.spice")
    seeded = dac_steps.deck(corner, ["op"], 0.41, {"vbp": 0.3612}, reltol=1e-4)
    assert ".nodeset v(vbp)=0.3612" in seeded
    assert "option klu reltol=0.0001" in seeded
    fresh = dac_steps.deck(corner, ["op"], 0.41, None, reltol=1e-4)
    assert ".nodeset" not in fresh
    assert "option klu reltol=1e-06" in dac_steps.deck(corner, ["op"], 0.41, {"vbp": 0.36})


def write_points(path, count, drop=None, extra=""):
    lines = []
    for number in range(count):
        lines.append(f"@point {number}")
        for bit, name in enumerate(dac_steps.probes()):
            if (number, name) != drop:
                lines.append(f"{name} = {-(bit + 1) * 1e-7 if name != 'i(vring)' else 1e-3:e}")
    path.write_text("\n".join(lines) + "\n" + extra)


def test_records_read_every_point_in_probe_order(tmp_path):
    path = tmp_path / "cells.txt"
    write_points(path, 2)
    values = dac_steps.records(path, 2)
    assert len(values) == 2
    assert values[1][0] == pytest.approx(-1e-7)
    assert values[1][-1] == pytest.approx(1e-3)
    draws = dac_steps.draws_of(values, {path: 1 for path in dac_steps.PASSES}, [None, 4])
    assert draws[1].seed == 4
    assert draws[1].cells[2] == pytest.approx(3e-7)
    assert draws[1].base == pytest.approx(1e-3 - 55e-7)


def test_missing_garbled_or_short_records_fail(tmp_path):
    path = tmp_path / "cells.txt"
    with pytest.raises(StepsError):
        dac_steps.records(path, 1)
    write_points(path, 2, drop=(1, "i(vring)"))
    with pytest.raises(StepsError, match="lacks"):
        dac_steps.records(path, 2)
    write_points(path, 1)
    with pytest.raises(StepsError, match="1 of 2"):
        dac_steps.records(path, 2)
    write_points(path, 1, extra="@n.xdac.npass0[ids] = nan-ish\n")
    with pytest.raises(StepsError, match="unparsed"):
        dac_steps.records(path, 1)
    path.write_text("@point 1\ni(vring) = 1e-3\n")
    with pytest.raises(StepsError, match="order"):
        dac_steps.records(path, 1)


def test_node_voltages_need_the_bias_and_ring_nodes(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("vbp = 3.6e-01\nring = 4.1e-01\nxdac.x9 = 4.1e-01\nvsup#branch = -1e-3\n"
                    "n.xdac.nbase#di = 4.1e-01\n")
    assert dac_steps.node_voltages(path) == {"vbp": 0.36, "ring": 0.41, "xdac.x9": 0.41}
    path.write_text("ring = 4.1e-01\n")
    with pytest.raises(StepsError):
        dac_steps.node_voltages(path)
