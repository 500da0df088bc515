"""Known answers of the jitter budget."""

import math
from dataclasses import asdict

import numpy as np
import pytest

from oliphase import loop_model
from oliphase import noise
from oliphase.noise import NoiseError

F_REF = loop_model.REFERENCE_FREQUENCY
T = 200e-12


def real_loop(g=0.1, step=6.5e-12):
    kp = loop_model.proportional_gain(g)
    return {"g": g, "kp": kp, "ki": loop_model.integral_gain(g), "n": 16, "tdc_step": step,
            "kdco": g * 16 * F_REF ** 2 * step}


# integration

def test_flat_minus_110_dbc_gives_1p779_ps():
    frequency = np.geomspace(1e4, 1e9, 50)
    phase = np.full_like(frequency, 2 * 10 ** -11)
    assert noise.jitter_from_phase(frequency, phase) * 1e12 == pytest.approx(1.7788, rel=1e-3)


def test_one_over_f2_of_minus_90_dbc_at_1_mhz_gives_4p50_ps():
    frequency = np.geomspace(1e4, 1e9, 30)
    phase = 2e3 / frequency ** 2
    assert noise.jitter_from_phase(frequency, phase) * 1e12 == pytest.approx(4.5001, rel=1e-3)


def test_timing_and_phase_forms_agree():
    frequency = np.geomspace(1e4, 1e9, 30)
    time = 1e-30 / frequency
    phase = (2 * math.pi * 5e9) ** 2 * time
    assert noise.jitter_from_time(frequency, time) == pytest.approx(
        noise.jitter_from_phase(frequency, phase), rel=1e-9)
    assert noise.phase_noise_dbc(np.array([2e-11 / (2 * math.pi * 5e9) ** 2]))[0] == \
        pytest.approx(-110, abs=1e-9)


def test_spectrum_must_cover_the_band_and_be_clean():
    frequency = np.geomspace(1e6, 1e9, 30)
    with pytest.raises(NoiseError):
        noise.jitter_from_phase(frequency, np.ones(30))
    frequency = np.geomspace(1e4, 1e9, 30)
    with pytest.raises(NoiseError):
        noise.jitter_from_phase(frequency, np.full(30, np.nan))
    with pytest.raises(NoiseError):
        noise.jitter_from_phase(frequency[::-1], np.ones(30))
    with pytest.raises(NoiseError):
        noise.jitter_from_phase(frequency, -np.ones(30))


def test_sequence_psd_keeps_the_variance():
    values = np.random.default_rng(3).normal(0, 2.0, 8192)
    frequency, density = noise.sequence_psd(values)
    total = noise.band_sum(frequency, density, (frequency[0], frequency[-1]))
    assert total == pytest.approx(4.0, rel=0.05)


# loop shaping

def test_a_loop_that_is_a_pure_delay():
    # g Kp = 1 and no latency make H = z^-1, so the TDC passes unchanged and the ring sees 1 - z^-1
    loop = noise.Loop.from_mapping({"g": 0.5, "kp": 2.0, "ki": 2e-9, "n": 16, "tdc_step": 6.5e-12,
                                    "kdco": 1e6, "latency": 0})
    frequency = np.geomspace(1e5, F_REF / 2, 50)
    expected = 4 * np.sin(np.pi * frequency / F_REF) ** 2
    assert np.allclose(loop.tdc_gain(frequency), 1.0, rtol=1e-5)
    assert np.allclose(loop.ring_gain(frequency), expected, rtol=1e-4)
    assert np.allclose(loop.code_gain(frequency), loop.seconds_per_lsb ** 2, rtol=1e-4)


def test_real_loop_shapes_as_the_loop_model():
    values = real_loop()
    loop = noise.Loop.from_mapping(values)
    bandwidth = loop_model.bandwidth(values["g"], values["kp"], values["ki"])
    assert loop.tdc_gain([bandwidth])[0] == pytest.approx(10 ** -0.3, rel=1e-4)
    assert loop.tdc_gain([1e5])[0] == pytest.approx(1.0, abs=0.01)
    assert loop.ring_gain([1e5])[0] < 0.01
    assert loop.ring_gain([F_REF / 2])[0] == pytest.approx(1.0, abs=0.2)


def test_seconds_per_lsb():
    loop = noise.Loop.from_mapping(real_loop(g=0.1, step=6.5e-12))
    assert loop.seconds_per_lsb == pytest.approx(0.65e-12, rel=1e-9)


@pytest.mark.parametrize("change", [{"g": None}, {"kp": "fast"}, {"n": 17}, {"tdc_step": 6.5},
                                    {"ki": -1.0}, {"kp": 40.0}])
def test_bad_loop_parameters_fail(change):
    values = real_loop()
    values.update(change)
    if change.get("g", 0) is None:
        del values["g"]
    with pytest.raises(NoiseError):
        noise.Loop.from_mapping(values)


def test_numpy_scalars_are_numbers():
    values = {name: np.float32(value) for name, value in real_loop().items()}
    values["n"] = np.int64(16)
    assert noise.Loop.from_mapping(values).n == 16


def test_loop_parameters_that_are_no_mapping_fail():
    with pytest.raises(NoiseError):
        noise.Loop.from_mapping(0.1)


# impulse sensitivity

def edge_pair(shifts_after, kick_times, nodes=2, settle_wobble=0.0):
    """Unkicked edges every T on each node, and kicked ones moved by the cumulative shift."""
    reference, kicked = [], []
    for node in range(nodes):
        edges = 10e-12 + node * T / nodes + T * np.arange(60)
        moved = edges.copy()
        for time, shift in zip(kick_times, shifts_after):
            moved[edges > time] = edges[edges > time] + shift
            # the first edge after a kick has not settled yet
            first = np.argmax(edges > time)
            moved[first] += settle_wobble
        reference.append(edges)
        kicked.append(moved)
    return reference, kicked


def test_isf_from_a_known_shift():
    kicks = [1.0e-9, 3.0e-9, 6.0e-9]
    reference, kicked = edge_pair([-0.3e-12, -0.2e-12, -0.5e-12], kicks, settle_wobble=0.05e-12)
    shifts = noise.kick_shifts(reference, kicked, kicks, 1.2 * T, T)
    expected = 2 * np.pi * np.array([0.3e-12, -0.1e-12, 0.3e-12]) / T
    assert np.allclose(shifts, expected, rtol=1e-9)


def test_swapped_runs_swap_the_sign():
    kicks = [1.0e-9, 3.0e-9]
    reference, kicked = edge_pair([-0.3e-12, -0.2e-12], kicks)
    ahead = noise.kick_shifts(reference, kicked, kicks, T, T)
    behind = noise.kick_shifts(kicked, reference, kicks, T, T)
    assert ahead[0] > 0
    assert np.allclose(behind, -ahead)


def test_runs_that_differ_before_the_first_kick_fail():
    kicks = [1.0e-9, 3.0e-9]
    reference, kicked = edge_pair([-0.3e-12, -0.2e-12], kicks)
    kicked[0] = kicked[0] + 1e-15
    with pytest.raises(NoiseError):
        noise.kick_shifts(reference, kicked, kicks, T, T)


def test_kicks_without_edges_between_fail():
    kicks = [1.0e-9, 1.25e-9]
    reference, kicked = edge_pair([-0.3e-12, -0.2e-12], kicks)
    with pytest.raises(NoiseError):
        noise.kick_shifts(reference, kicked, kicks, 1.2 * T, T)


def test_kick_phase():
    edges = 10e-12 + T * np.arange(10)
    assert np.allclose(noise.kick_phase([60e-12, 450e-12], edges), [0.25, 0.2])
    with pytest.raises(NoiseError):
        noise.kick_phase([5e-12], edges)


def test_isf_interpolates_around_the_cycle():
    isf = noise.Isf([0.9, 0.1, 0.5], [1.0, 3.0, -1.0])
    assert isf.at(0.0) == pytest.approx(2.0)
    assert isf.at(1.3) == pytest.approx(1.0)
    assert isf.at(-0.7) == pytest.approx(1.0)
    with pytest.raises(NoiseError):
        noise.Isf([0.1, 0.2], [1.0, 2.0])


# device noise

def test_flicker_fit():
    frequency = np.geomspace(1e3, 1e9, 13)
    white, flicker = noise.fit_flicker(frequency, 1e-22 + 1e-18 / frequency)
    assert white == pytest.approx(1e-22, rel=1e-6)
    assert flicker == pytest.approx(1e-18, rel=1e-6)


def synthetic_device(h_node, h_iring, devices, theta=None, points=16):
    theta = np.arange(32) / 32 if theta is None else theta
    frozen = (np.arange(points) / points).tolist()
    return noise.DeviceNoise(
        corner="nokit", band=2, code=600, given_code=610, ring_frequency=5e9,
        isf={"theta": theta.tolist(), "h": [h_node(x) for x in theta]},
        isf_iring={"theta": theta.tolist(), "h": [h_iring(x) for x in theta]},
        node_delay=[k / 8 for k in range(8)], frozen_theta=frozen,
        devices=[noise.Device(name, drain, source, [white] * points, [flicker] * points)
                 for name, drain, source, white, flicker in devices],
        bias_frequency=[1e3, 1e9], bias_density=[1e-22, 1e-24],
        bias_density_unfiltered=[1e-20, 1e-22], lsb_current=0.3e-6, current_gain=3.3e12,
        isf_linearity=0.01, cpu_s=1.0)


def test_a_device_at_a_flat_isf():
    device = synthetic_device(lambda x: 2e13, lambda x: 0.0,
                              [("nn0", "p0", "vss", 1e-22, 1e-18)])
    white, flicker = noise.ring_coefficients(device)
    assert white == pytest.approx(4e26 * 1e-22)
    assert flicker == pytest.approx(4e26 * 1e-18)


def test_a_device_between_nodes_of_equal_isf_is_silent():
    device = synthetic_device(lambda x: 2e13, lambda x: 2e13,
                              [("np0", "p0", "iring", 1e-22, 1e-18)])
    assert noise.ring_coefficients(device) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_a_sine_isf_has_half_its_square_and_no_flicker():
    theta = np.arange(256) / 256
    device = synthetic_device(lambda x: 1e13 * math.sin(2 * math.pi * x), lambda x: 0.0,
                              [("nn2", "p2", "vss", 1e-22, 1e-18)], theta=theta, points=64)
    white, flicker = noise.ring_coefficients(device)
    assert white == pytest.approx(0.5e26 * 1e-22, rel=1e-3)
    assert flicker == pytest.approx(0.0, abs=1e-6 * 1e26 * 1e-18)


def test_incomplete_device_record_fails():
    device = synthetic_device(lambda x: 1.0, lambda x: 0.0, [("nn0", "p0", "vss", 1e-22, 1e-18)])
    values = asdict(device)
    del values["lsb_current"]
    with pytest.raises(NoiseError):
        noise.DeviceNoise.load(values)
    values = asdict(device)
    values["devices"][0]["white"] = [1e-22]
    with pytest.raises(NoiseError):
        noise.DeviceNoise.load(values)


def test_ring_devices_from_a_netlist():
    text = """* nokit ring
.subckt ring vdd vss iring rst p0 p1 p2 p3 p4 p5 p6 p7
Nn0 p0 p3 vss vss nmos_lvt nfin=120 l=40n   ; main
Np0 p0 p3 iring iring pmos_lvt nfin=150 l=40n
C0 p0 vss 1f
.ends ring
"""
    assert noise.ring_devices(text) == [("nn0", "p0", "vss"), ("np0", "p0", "iring")]
    with pytest.raises(NoiseError):
        noise.ring_devices(text.replace("subckt ring ", "subckt loop "))


# quantization

def test_tdc_term_of_a_loop_that_never_leaves_its_bin_is_zero():
    step = 6.5e-12
    locked = {"phase_error_s": np.full(1024, 0.2 * step), "code": np.full(1024, 600), "order": 1}
    jitter, _, _ = noise.tdc_quantization(locked, real_loop(step=step))
    assert jitter == pytest.approx(0.0, abs=1e-18)


def expected_white_tdc(step, loop):
    frequency = np.linspace(noise.BAND[0], noise.BAND[1], 200001)
    gain = np.abs(loop_model.closed_loop(frequency, loop["g"], loop["kp"], loop["ki"])) ** 2
    return math.sqrt(step ** 2 / 12 * 2 / F_REF * np.trapezoid(gain, frequency))


def test_tdc_term_of_a_dithered_quantizer():
    step = 6.5e-12
    loop = real_loop(step=step)
    error = np.random.default_rng(7).uniform(-5 * step, 5 * step, 65536)
    locked = {"phase_error_s": error, "code": np.full(len(error), 600), "order": 1}
    jitter, _, _ = noise.tdc_quantization(locked, loop)
    assert jitter == pytest.approx(expected_white_tdc(step, loop), rel=0.05)


def test_tdc_decode_is_mid_rise_and_saturates():
    step = 5e-12
    values = noise.tdc_decode(np.array([0.1, -0.1, 1.2, -2.7, 40.0, -40.0]) * step, step)
    assert np.allclose(values, [0.5, -0.5, 1.5, -2.5, 16.5, -16.5])


def test_dac_term_of_white_rounding_matches_the_white_form():
    loop = real_loop()
    rng = np.random.default_rng(11)
    exact = 600 + rng.uniform(-3, 3, 65536)
    locked = {"phase_error_s": np.zeros(len(exact)), "code": np.round(exact),
              "code_exact": exact, "order": "rounding"}
    jitter, _, _ = noise.dac_quantization(locked, loop)
    white, _, _ = noise.dac_quantization_white("rounding", loop)
    assert jitter == pytest.approx(white, rel=0.05)


def test_sigma_delta_orders_rank():
    loop = real_loop()
    figures = [noise.dac_quantization_white(order, loop)[0] for order in ("rounding", "first", "second")]
    assert figures[0] > figures[1]
    assert figures[1] != figures[2]
    with pytest.raises(NoiseError):
        noise.dac_quantization_white("third", loop)


def test_code_error_rebuilt_from_the_filter():
    loop = real_loop()
    step = loop["tdc_step"]
    error = np.random.default_rng(5).normal(0, 0.8 * step, 4096)
    decoded = noise.tdc_decode(error, step)
    exact = 612.3 + noise.filter_output(decoded, loop["kp"], loop["ki"])
    locked = {"phase_error_s": error, "code": np.round(exact), "order": 0}
    rebuilt = noise.code_error(locked, loop)
    wanted = np.round(exact) - exact
    assert np.allclose(rebuilt, wanted - wanted.mean(), atol=1e-9)


def test_code_error_takes_the_measured_levels():
    loop = real_loop()
    exact = 600.25 + np.zeros(256)
    exact[::2] += 0.5
    levels = np.arange(1024, dtype=float)
    levels[601] += 0.4
    locked = {"phase_error_s": np.zeros(256), "code": np.round(exact), "code_exact": exact,
              "order": 0, "levels": levels}
    error = noise.code_error(locked, loop)
    assert np.allclose(error[::2] - error[1::2], 0.9)     # 601.4 - 600.75 against 600 - 600.25
    with pytest.raises(NoiseError):
        noise.code_error(dict(locked, levels=levels[:512]), loop)


def test_code_record_that_does_not_follow_the_filter_fails():
    loop = real_loop()
    error = np.random.default_rng(5).normal(0, 5e-12, 4096)
    codes = np.random.default_rng(6).integers(590, 610, 4096)
    with pytest.raises(NoiseError):
        noise.code_error({"phase_error_s": error, "code": codes, "order": 1}, loop)


@pytest.mark.parametrize("change", [{"phase_error_s": None}, {"code": [600] * 10},
                                    {"phase_error_s": "garbled"}, {"order": 3},
                                    {"phase_error_s": np.full(512, np.nan)},
                                    {"phase_error_s": np.full(512, 2e-9)},
                                    {"code": np.full(512, 1024)}])
def test_bad_locked_records_fail(change):
    locked = {"phase_error_s": np.zeros(512), "code": np.full(512, 600), "order": 1}
    locked.update(change)
    if "phase_error_s" in change and change["phase_error_s"] is None:
        del locked["phase_error_s"]
    with pytest.raises(NoiseError):
        noise.tdc_quantization(locked, real_loop())


# the whole budget

def test_budget_total_is_the_root_sum_square():
    device = synthetic_device(lambda x: 2e13 * math.sin(2 * math.pi * x) + 5e12, lambda x: 1e13,
                              [("nn0", "p0", "vss", 1e-22, 1e-17),
                               ("np0", "p0", "iring", 1e-22, 1e-17)])
    loop = real_loop()
    rng = np.random.default_rng(2)
    error = rng.normal(0, 3e-12, 4096)
    exact = 600 + rng.uniform(-2, 2, 4096)
    locked = {"phase_error_s": error, "code": np.round(exact), "code_exact": exact, "order": 0}
    result = noise.budget(device, locked, loop, extra={"tdc_divider_devices": 0.5})
    terms = result["terms_ps"]
    assert set(terms) == {"ring_devices", "dac_bias", "dac_quantization", "tdc_quantization",
                          "tdc_divider_devices"}
    assert result["total_ps"] == pytest.approx(math.sqrt(sum(v ** 2 for v in terms.values())))
    assert result["comparison"]["dac_bias_unfiltered"] > terms["dac_bias"]
    assert result["not_included"] == ["reference"]
    assert all(value > 0 for value in terms.values())


# the plot

def test_plot_is_a_small_png_and_refuses_a_garbled_result(tmp_path):
    import importlib.util
    from pathlib import Path

    spec = importlib.util.spec_from_file_location(
        "plot_noise", Path(__file__).resolve().parent.parent / "benches" / "plot_noise.py")
    plot = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot)
    device = synthetic_device(lambda x: 2e13 * math.sin(2 * math.pi * x) + 5e12, lambda x: 1e13,
                              [("nn0", "p0", "vss", 1e-22, 1e-17)])
    rng = np.random.default_rng(4)
    exact = 600 + rng.uniform(-2, 2, 4096)
    locked = {"phase_error_s": rng.normal(0, 3e-12, 4096), "code": np.round(exact),
              "code_exact": exact, "order": 1}
    result = noise.budget(device, locked, real_loop())
    path = tmp_path / "noise.png"
    plot.write_png(result, path, "nokit, synthetic inputs")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 60000
    del result["spectra"]["dac_bias"]
    with pytest.raises(NoiseError):
        plot.write_png(result, tmp_path / "bad.png", "nokit")
