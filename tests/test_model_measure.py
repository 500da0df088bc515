import math

import numpy as np
import pytest

from oliphase import model_measure as mm
from oliphase import model_noise
from oliphase.loop_model import bandwidth, closed_loop, peaking_db

T_REF = mm.T_REF
RECORD = 4096


def tone_on_bin(target):
    return mm.tone_cycles(target, RECORD) / (RECORD * T_REF)


def sums(response, frequency, amplitude=2e-12, phase=0.4, first=3000, drift=5e-12):
    """Lock-in sums over a record of a loop whose divided edges follow the reference by RESPONSE
    at one tone, with a constant offset of DRIFT that the sums must ignore."""
    cycle = np.arange(first, first + RECORD)
    angle = 2 * np.pi * frequency * cycle * T_REF
    divided = drift + amplitude * abs(response) * np.sin(angle + phase + np.angle(response))
    return float(np.sum(divided * np.cos(angle))), float(np.sum(divided * np.sin(angle)))


def test_lock_in_reads_known_gain_and_phase():
    frequency = tone_on_bin(3e6)
    cos_sum, sin_sum = sums(1.2 * np.exp(-0.7j), frequency)
    response = mm.lock_in(cos_sum, sin_sum, RECORD, 0, frequency, 2e-12, 0.4)
    assert abs(response) == pytest.approx(1.2, rel=1e-6)
    assert np.angle(response) == pytest.approx(-0.7, abs=1e-6)


def test_lock_in_tells_a_lag_from_a_lead_and_scales_with_amplitude():
    frequency = tone_on_bin(3e6)
    lag = mm.lock_in(*sums(np.exp(-0.5j), frequency), RECORD, 0, frequency, 2e-12, 0.4)
    lead = mm.lock_in(*sums(np.exp(0.5j), frequency), RECORD, 0, frequency, 2e-12, 0.4)
    assert np.angle(lag) < 0 < np.angle(lead)
    double = mm.lock_in(*sums(1.0, frequency, amplitude=4e-12), RECORD, 0, frequency, 2e-12, 0.4)
    assert abs(double) == pytest.approx(2.0, rel=1e-6)


def test_lock_in_fails_on_missing_edge_or_tone_off_bin():
    frequency = tone_on_bin(3e6)
    cos_sum, sin_sum = sums(1.0, frequency)
    with pytest.raises(mm.MeasureError):
        mm.lock_in(cos_sum, sin_sum, RECORD, 1, frequency, 2e-12, 0.4)
    with pytest.raises(mm.MeasureError):
        mm.lock_in(cos_sum, sin_sum, RECORD, 0, frequency * 1.001, 2e-12, 0.4)
    with pytest.raises(mm.MeasureError):
        mm.lock_in(float("nan"), sin_sum, RECORD, 0, frequency, 2e-12, 0.4)
    with pytest.raises(mm.MeasureError):
        mm.lock_in(cos_sum, sin_sum, RECORD, 0, frequency, 0.0, 0.4)


# Bandwidth and peaking from tones

FIRST_ORDER_TONES = np.geomspace(0.5e6, 40e6, 24)


def first_order(corner):
    return 1 / (1 + 1j * FIRST_ORDER_TONES / corner)


def test_bandwidth_of_a_first_order_response():
    assert mm.bandwidth(FIRST_ORDER_TONES, first_order(5e6)) == pytest.approx(5e6, rel=0.02)
    assert mm.bandwidth(FIRST_ORDER_TONES, first_order(10e6)) == pytest.approx(10e6, rel=0.02)


def test_bandwidth_does_not_depend_on_tone_order():
    order = np.random.default_rng(3).permutation(len(FIRST_ORDER_TONES))
    shuffled = mm.bandwidth(FIRST_ORDER_TONES[order], first_order(5e6)[order])
    assert shuffled == pytest.approx(mm.bandwidth(FIRST_ORDER_TONES, first_order(5e6)))


def test_bandwidth_fails_without_a_crossing_or_with_garbled_input():
    with pytest.raises(mm.MeasureError):
        mm.bandwidth(FIRST_ORDER_TONES, first_order(100e6))
    garbled = first_order(5e6)
    garbled[3] = np.nan
    with pytest.raises(mm.MeasureError):
        mm.bandwidth(FIRST_ORDER_TONES, garbled)
    with pytest.raises(mm.MeasureError):
        mm.bandwidth(FIRST_ORDER_TONES[:-1], first_order(5e6))


def second_order(frequencies, natural, damping):
    s = 1j * frequencies / natural
    return (1 + 2 * damping * s) / (s ** 2 + 2 * damping * s + 1)


def test_peaking_of_a_second_order_response():
    # 1 + 2 zeta s over s^2 + 2 zeta s + 1 with zeta = 1/2 peaks at |H|^2 = sqrt 3 / (6 - 3 sqrt 3)
    damping = 0.5
    tones = np.geomspace(0.3e6, 30e6, 40)
    expected = 10 * math.log10(math.sqrt(3) / (6 - 3 * math.sqrt(3)))
    assert expected == pytest.approx(3.334, abs=0.01)
    assert mm.peaking(tones, second_order(tones, 3e6, damping)) == pytest.approx(expected, abs=0.05)
    flatter = mm.peaking(tones, second_order(tones, 3e6, 1.0))
    assert flatter < expected - 1.0


def test_peaking_is_never_below_zero():
    assert mm.peaking(FIRST_ORDER_TONES, first_order(5e6)) == 0.0


def test_fitted_loop_recovers_the_gains_of_a_known_loop():
    tones = np.array([1e6, 1.6e6, 2.5e6, 3.5e6, 5e6, 7e6, 10e6, 14e6])
    a, b = 0.084 * 1.8, 0.084 * 1.8 * 0.0075
    fitted_a, fitted_b, residual = mm.fitted_loop(tones, closed_loop(tones, 1.0, a, b))
    assert fitted_a == pytest.approx(a, rel=1e-3)
    assert fitted_b == pytest.approx(b, rel=1e-2)
    assert residual < 1e-6
    assert bandwidth(1.0, fitted_a, fitted_b) == pytest.approx(bandwidth(1.0, a, b), rel=1e-3)
    assert peaking_db(1.0, fitted_a, fitted_b) == pytest.approx(peaking_db(1.0, a, b), abs=0.01)


def test_fitted_loop_fails_on_garbled_response():
    tones = np.array([1e6, 2e6, 4e6])
    with pytest.raises(mm.MeasureError):
        mm.fitted_loop(tones, np.array([1.0, np.nan, 0.5]))
    with pytest.raises(mm.MeasureError):
        mm.fitted_loop(tones, np.array([1.0, 0.5]))


# Lock from a trajectory

STEP = 6.5e-12


def test_settled_from_a_known_trajectory():
    errors = np.concatenate([np.linspace(14, 4, 40), np.full(80, 1.0)]) * STEP
    counts = np.full(120, 16)
    assert mm.settled_from(errors, counts, 16, STEP) == 40
    counts[50] = 15
    assert mm.settled_from(errors, counts, 16, STEP) == 51
    errors[60] = np.nan
    assert mm.settled_from(errors, counts, 16, STEP) is None
    assert mm.settled_from(errors[:100], counts[:100], 16, STEP, window=64) is None


def test_settled_from_reads_early_and_late_alike():
    errors = np.concatenate([np.full(30, -10.0), np.full(90, -2.0)]) * STEP
    assert mm.settled_from(errors, np.full(120, 12), 12, STEP) == 30
    assert mm.settled_from(-errors, np.full(120, 12), 12, STEP) == 30


def test_settled_from_fails_on_garbled_input():
    with pytest.raises(mm.MeasureError):
        mm.settled_from(np.zeros(10), np.zeros(9), 16, STEP)
    with pytest.raises(mm.MeasureError):
        mm.settled_from(np.zeros(10), np.zeros(10), 16, 0.0)
    with pytest.raises(mm.MeasureError):
        mm.settled_from(["a"] * 10, np.zeros(10), 16, STEP)


# Spurs of the ring

def modulated_edges(beta, offset, cycles=16384, period=200e-12):
    k = np.arange(cycles)
    return k * period + beta / (2 * np.pi) * period * np.sin(2 * np.pi * offset * k * period)


def test_spur_of_a_known_phase_modulation():
    beta = 0.01
    offset, level = mm.spur_lines(modulated_edges(beta, 20e6))
    assert offset == pytest.approx(20e6, rel=0.01)
    assert level == pytest.approx(20 * math.log10(beta / 2), abs=1.5)
    _, weaker = mm.spur_lines(modulated_edges(beta / 2, 20e6))
    assert weaker == pytest.approx(level - 6.02, abs=0.5)


def test_spur_fails_on_short_or_disordered_edges():
    with pytest.raises(mm.MeasureError):
        mm.spur_lines(np.arange(100) * 200e-12)
    edges = modulated_edges(0.01, 20e6)
    edges[500], edges[501] = edges[501], edges[500]
    with pytest.raises(Exception):
        mm.spur_lines(edges)


# Noise of the model

def test_high_pass_integral_without_a_loop_is_the_plain_random_walk():
    low, high = model_noise.BAND
    expected = (1 / low - 1 / high) / (2 * math.pi ** 2)
    assert model_noise._high_pass_integral(1e-9, 1e-3, 1e-6) == pytest.approx(expected, rel=1e-3)


def test_noise_sizes_scale_with_jitter_and_loop():
    g, kp = 0.1, 0.84
    ki = 0.0075 * kp
    one = model_noise.ring_cycle_sigma(1e-12, 5e9, g, kp, ki)
    assert model_noise.ring_cycle_sigma(2e-12, 5e9, g, kp, ki) == pytest.approx(2 * one)
    current = model_noise.current_sigma(1e-12, g, kp, ki)
    assert model_noise.current_sigma(2e-12, g, kp, ki) == pytest.approx(2 * current)
    # a wider loop rejects more, so the same jitter needs more noise
    assert model_noise.ring_cycle_sigma(1e-12, 5e9, 2 * g, kp, ki) > one
    with pytest.raises(model_noise.NoiseSizeError):
        model_noise.ring_cycle_sigma(1e-12, 5e9, g, float("nan"), ki)


def trajectory(cycles=40, first_cycle=100):
    """A recorded trajectory as the model runner returns it, a missing divided edge included."""
    cycle = np.arange(first_cycle, first_cycle + cycles, dtype=float)
    error = np.where(cycle == first_cycle + 5, np.nan, 1e-12 * np.sin(cycle))
    return {"id": np.full(cycles, 3.0), "cycle": cycle, "time": cycle * T_REF, "error": error,
            "code": 500 + cycle % 7, "count": np.full(cycles, 16.0)}


def test_identical_trajectories_do_not_differ():
    assert mm.trajectory_difference(trajectory(), trajectory()) == 0


def test_trajectories_of_other_ids_compare_their_rows():
    later = trajectory()
    later["id"] = np.full(40, 9.0)
    assert mm.trajectory_difference(trajectory(), later) == 0


@pytest.mark.parametrize("name, row, value", [("code", 12, 501.0), ("error", 20, 0.5e-12),
                                              ("error", 5, 0.0), ("count", 39, 15.0)])
def test_one_differing_cycle_counts_one_in_both_orders(name, row, value):
    later = trajectory()
    later[name] = later[name].copy()
    later[name][row] = value
    assert mm.trajectory_difference(trajectory(), later) == 1
    assert mm.trajectory_difference(later, trajectory()) == 1


def test_several_fields_of_one_cycle_count_once_and_two_cycles_twice():
    later = trajectory()
    later["code"] = later["code"] + np.where(np.arange(40) == 3, 1.0, 0.0)
    later["count"] = later["count"] + np.where(np.isin(np.arange(40), (3, 30)), 1.0, 0.0)
    assert mm.trajectory_difference(trajectory(), later) == 2


def test_missing_or_garbled_trajectories_fail():
    with pytest.raises(mm.MeasureError):
        mm.trajectory_difference(trajectory(), None)
    with pytest.raises(mm.MeasureError):
        mm.trajectory_difference(None, trajectory())
    shorter = {name: values[:-1] for name, values in trajectory().items()}
    with pytest.raises(mm.MeasureError):
        mm.trajectory_difference(trajectory(), shorter)
    lacking = trajectory()
    del lacking["code"]
    with pytest.raises(mm.MeasureError):
        mm.trajectory_difference(trajectory(), lacking)
    shifted = trajectory(first_cycle=101)
    with pytest.raises(mm.MeasureError):
        mm.trajectory_difference(trajectory(), shifted)
    words = trajectory()
    words["code"] = ["500"] * 39 + ["five"]
    with pytest.raises(mm.MeasureError):
        mm.trajectory_difference(trajectory(), words)
    empty = trajectory(cycles=0)
    with pytest.raises(mm.MeasureError):
        mm.trajectory_difference(empty, empty)
