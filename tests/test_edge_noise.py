"""Known answers of the divider and TDC edge noise."""

import math

import numpy as np
import pytest

from oliphase import edge_noise, loop_model, noise
from oliphase.edge_noise import Decision, Edge, EdgeNoise, EdgeNoiseError
from oliphase.mismatch import subcircuits

F_REF = loop_model.REFERENCE_FREQUENCY


def loop(g=0.1, step=6.5e-12):
    return {"g": g, "kp": loop_model.proportional_gain(g), "ki": loop_model.integral_gain(g),
            "n": 16, "tdc_step": step, "kdco": g * 16 * F_REF ** 2 * step}


def edge(path="divider", white=1e-24, weight=1.0, flicker=0.0):
    # 0.35 V from the rail at 0.1 V/ps: a 3.5 ps window
    return Edge(path, "x", True, 1e-9, 0.35, 0.0, 1e11, 1e-15, white, flicker, weight)


# One edge

def test_white_noise_over_a_known_slew():
    # sqrt(1e-24 * 4e-12 / 2) / (1e-15 * 1e11)
    assert edge_noise.edge_jitter(1e-24, 1e-15, 1e11, 4e-12) == pytest.approx(1.41421e-14, rel=1e-5)


def test_edge_jitter_matches_noisy_ramps():
    density, capacitance, slew, window, step = 1e-21, 1e-15, 1e11, 4e-12, 10e-15
    count, runs = int(2 * window / step), 4000
    rng = np.random.default_rng(7)
    current = rng.normal(0, math.sqrt(density / (2 * step)), (runs, count))
    time = np.arange(1, count + 1) * step
    voltage = slew * time + np.cumsum(current, axis=1) * step / capacitance
    level = slew * window
    after = np.argmax(voltage >= level, axis=1)
    rows = np.arange(runs)
    below, above = voltage[rows, after - 1], voltage[rows, after]
    crossings = time[after - 1] + (level - below) / (above - below) * step
    expected = edge_noise.edge_jitter(density, capacitance, slew, window)
    assert np.std(crossings) == pytest.approx(expected, rel=0.04)


def test_slow_current_moves_the_crossing_by_window_over_current():
    capacitance, slew, window = 1e-15, 1e11, 4e-12
    offset = 1e-6
    current = capacitance * slew
    shift = window - capacitance * slew * window / (current + offset)
    coefficient = edge_noise.flicker_time(1.0, capacitance, slew, window)
    assert shift / offset == pytest.approx(math.sqrt(coefficient), rel=0.02)


def test_window_runs_from_the_starting_level():
    part = Edge("tdc", "x", False, 1e-9, 0.35, 0.70, 0.05e12, 1e-15, 1e-24, 0.0)
    assert part.window == pytest.approx(7e-12)


def test_weight_scales_the_time_error():
    assert edge(weight=0.5).variance() == pytest.approx(edge().variance() / 4)


def test_sense_amplifier_noise_over_its_input_slope():
    decision = Decision("tdc", 0, 1e-9, 20e-12, 2e11, 1e-14, 0.0)
    # 1e-14 / (2 * 20 ps) = 2.5e-4 V^2, over 2e11 V/s
    assert math.sqrt(decision.variance()) == pytest.approx(7.9057e-14, rel=1e-4)


@pytest.mark.parametrize("values", [(-1e-24, 1e-15, 1e11, 1e-12), (1e-24, 0.0, 1e11, 1e-12),
                                    (1e-24, 1e-15, float("nan"), 1e-12), (1e-24, 1e-15, 1e11, 0)])
def test_bad_edge_figures_fail(values):
    with pytest.raises(EdgeNoiseError):
        edge_noise.edge_jitter(*values)


# Into the loop

def record(*parts):
    return EdgeNoise("tt", 2, 671, [p for p in parts if isinstance(p, Edge)],
                     [p for p in parts if isinstance(p, Decision)])


def test_white_sequence_density_holds_its_variance():
    sigma = 300e-15
    white = (sigma * 1e-15 * 1e11) ** 2 * 2 / 3.5e-12
    frequency = np.linspace(1.0, F_REF / 2, 20001)
    density = edge_noise.time_psd(record(edge(white=white)), frequency)
    assert np.trapezoid(density, frequency) == pytest.approx(sigma ** 2, rel=1e-3)


def test_budget_term_is_the_band_of_the_closed_loop():
    part = edge(white=1e-22)
    parameters = noise.Loop.from_mapping(loop())
    frequency = np.linspace(100e3, F_REF / 2, 200001)
    density = 2 * part.variance() / F_REF * parameters.tdc_gain(frequency)
    expected = math.sqrt(np.trapezoid(density, frequency)) * 1e12
    assert edge_noise.budget_term(record(part), loop()) == pytest.approx(expected, rel=2e-3)


def test_paths_add_as_powers():
    both = record(edge("divider", 1e-22), edge("tdc", 3e-22))
    divider = edge_noise.budget_term(both, loop(), "divider")
    tdc = edge_noise.budget_term(both, loop(), "tdc")
    assert tdc == pytest.approx(math.sqrt(3) * divider, rel=1e-6)
    assert edge_noise.budget_term(both, loop()) == pytest.approx(math.hypot(divider, tdc), rel=1e-6)


def test_record_round_trip(tmp_path):
    original = record(edge(), Decision("tdc", 1, 1e-9, 2e-11, 2e11, 1e-14, 1e-8))
    original.save(tmp_path / "edges.json")
    again = EdgeNoise.load(tmp_path / "edges.json")
    assert again.sigma() == pytest.approx(original.sigma())


@pytest.mark.parametrize("change", [lambda v: v.pop("edges"), lambda v: v["edges"].clear(),
                                    lambda v: v["edges"][0].update(slew=0.0),
                                    lambda v: v["edges"][0].update(path="ring")])
def test_garbled_record_fails(tmp_path, change):
    record(edge()).save(tmp_path / "edges.json")
    import json
    values = json.loads((tmp_path / "edges.json").read_text())
    change(values)
    with pytest.raises(EdgeNoiseError):
        EdgeNoise.load(values)


# Waveforms

def ramp(rising=True):
    time = np.linspace(0, 100e-12, 101)
    value = np.clip((time - 40e-12) * 0.05e12, 0, 0.7)
    return time, (value if rising else 0.7 - value)


def test_crossing_time_and_slew_of_a_ramp():
    when, slew = edge_noise.crossing(*ramp(), 0.35, True)
    assert when == pytest.approx(47e-12)
    assert slew == pytest.approx(0.05e12)


def test_crossing_in_the_wrong_direction_fails():
    with pytest.raises(EdgeNoiseError):
        edge_noise.crossing(*ramp(rising=False), 0.35, True)


def test_last_crossing_before_a_time():
    time = np.linspace(0, 200e-12, 201)
    value = np.where((time % 100e-12) < 50e-12, 0.0, 0.7)
    first, _ = edge_noise.crossing(time, value, 0.35, True)
    last, _ = edge_noise.crossing(time, value, 0.35, True, before=190e-12, last=True)
    assert (first, last) == (pytest.approx(49.5e-12), pytest.approx(149.5e-12))


def test_starting_level_of_each_direction():
    time, value = ramp()
    assert edge_noise.starting_level(time, value, 47e-12, True) == pytest.approx(0.0)
    time, value = ramp(rising=False)
    assert edge_noise.starting_level(time, value, 47e-12, False) == pytest.approx(0.7)


@pytest.mark.parametrize("crossings", [{0: 1.0e-9, 1: 1.2e-9, 2: 0.9e-9},
                                       {2: 0.9e-9, 1: 1.2e-9, 0: 1.0e-9}])
def test_deciding_tap_is_the_first_after_the_sample_clock(crossings):
    assert edge_noise.deciding_tap(0.95e-9, crossings) == 0
    assert edge_noise.deciding_tap(1.1e-9, crossings) == 1


def test_no_tap_after_the_sample_clock_fails():
    with pytest.raises(EdgeNoiseError):
        edge_noise.deciding_tap(2e-9, {0: 1e-9})


# Noise tables

def write_table(path, frequency, output, referred, own, header=None):
    header = header or "frequency onoise_spectrum inoise_spectrum onoise_rsum"
    rows = [f"{f:.9e} {o:.9e} {i:.9e} {r:.9e}" for f, o, i, r in zip(frequency, output, referred, own)]
    path.write_text(" " + header + "\n" + "\n".join(rows) + "\n")


def held_node_table(path, white=2e-24, flicker=1e-17, capacitance=0.5e-15, conductance=2e-6):
    frequency = np.geomspace(1e3, 1e11, 17)
    own = np.full_like(frequency, math.sqrt(4 * 1.380649e-23 * 300 * edge_noise.SUM_RESISTANCE))
    current = white + flicker / frequency
    output = np.sqrt(edge_noise.SUM_RESISTANCE ** 2 * current + own ** 2)
    admittance = np.abs(conductance + 2j * np.pi * frequency * capacitance)
    write_table(path, frequency, output, output / (edge_noise.SUM_RESISTANCE * admittance), own)


def test_held_node_noise_and_capacitance(tmp_path):
    held_node_table(tmp_path / "point.txt")
    white, flicker, capacitance = edge_noise.node_noise(tmp_path / "point.txt")
    assert white == pytest.approx(2e-24, rel=0.01)
    assert flicker == pytest.approx(1e-17, rel=0.01)
    assert capacitance == pytest.approx(0.5e-15, rel=0.01)


def test_missing_noise_table_fails(tmp_path):
    with pytest.raises(EdgeNoiseError):
        edge_noise.node_noise(tmp_path / "point.txt")


def test_garbled_noise_table_fails(tmp_path):
    held_node_table(tmp_path / "point.txt")
    text = (tmp_path / "point.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "point.txt").write_text("\n".join(text))
    with pytest.raises(EdgeNoiseError):
        edge_noise.node_noise(tmp_path / "point.txt")


def test_noise_table_with_another_header_fails(tmp_path):
    frequency = np.geomspace(1e3, 1e11, 17)
    ones = np.ones_like(frequency)
    write_table(tmp_path / "point.txt", frequency, ones, ones, ones,
                header="frequency onoise_spectrum inoise_spectrum onoise_rsum0")
    with pytest.raises(EdgeNoiseError):
        edge_noise.node_noise(tmp_path / "point.txt")


def test_noise_at_the_sum_resistor_floor_fails(tmp_path):
    frequency = np.geomspace(1e3, 1e11, 17)
    own = np.full_like(frequency, 1.3e-7)
    write_table(tmp_path / "point.txt", frequency, own, own, own)
    with pytest.raises(EdgeNoiseError):
        edge_noise.node_noise(tmp_path / "point.txt")


# Netlists

NETLIST = """
.subckt nand vdd vss a b y
Npa y a vdd vdd pmos_rvt nfin=1 l=20n
Npb y b vdd vdd pmos_rvt nfin=1 l=20n
Nna y a mid vss nmos_rvt nfin=1 l=20n
Nnb mid b vss vss nmos_rvt nfin=1 l=20n
Cw y vss {cwire}
.ends nand
.subckt inv vdd vss a y
Np y a vdd vdd pmos_rvt nfin=1 l=20n
Nn y a low vss nmos_rvt nfin=1 l=20n
Nfoot low en vss vss nmos_rvt nfin=1 l=20n
.ends inv
.subckt pair vdd vss a b out
Xgate vdd vss a b y nand
Xload vdd vss y out inv
Xother vdd vss a spare inv
.ends pair
"""


def test_flatten_names_nodes_as_ngspice_does():
    lines = edge_noise.flatten(subcircuits(NETLIST), "pair", "xtop", ["vdd", "0", "in1", "in2", "o"])
    assert "nxtop_xgate_nna xtop.y in1 xtop.xgate.mid 0 nmos_rvt nfin=1 l=20n" in lines
    assert "cxtop_xgate_cw xtop.y 0 {cwire}" in lines
    assert len([line for line in lines if line.startswith("n")]) == 10


def test_flatten_keeps_only_the_instances_named():
    lines = edge_noise.flatten(subcircuits(NETLIST), "pair", "xtop", ["vdd", "0", "in1", "in2", "o"],
                               keep={"xgate"})
    assert not any("xother" in line or "xload" in line for line in lines)


def test_frozen_part_frees_the_stack_and_holds_a_load():
    lines = edge_noise.flatten(subcircuits(NETLIST), "pair", "xtop", ["vdd", "0", "in1", "in2", "o"])
    gates, _ = edge_noise.device_nodes(lines)
    part, held = edge_noise.frozen_part(lines, ["xtop.y"], gates)
    names = {line.split()[0] for line in part}
    # the lower NAND device reaches y through its stack node; the load's foot does not
    assert "nxtop_xgate_nnb" in names and "nxtop_xload_nfoot" not in names
    assert "xtop.xgate.mid" not in held
    assert {"xtop.y", "in1", "in2", "o", "xtop.xload.low"} <= set(held)
