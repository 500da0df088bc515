"""Known answers for the edge, lock, spur and power measurements."""

import numpy as np
import pytest

from oliphase.edges import WaveformError, crossings, event_rising, frequency
from oliphase.lock import hold_start, lock, phase_errors
from oliphase.power import average_power
from oliphase.spur import reference_spur_dbc, spur_levels

F_REF = 312.5e6
T_REF = 1 / F_REF


def square(edges_up, edges_down, t_end, dt=1e-12, rise=10e-12, vdd=0.7):
    """Trapezoid clock sampled every dt, rising at EDGES_UP and falling at EDGES_DOWN (50% points)."""
    t = np.arange(0, t_end, dt)
    v = np.zeros_like(t)
    for up, down in zip(edges_up, edges_down):
        v += np.clip((t - up) / rise + 0.5, 0, 1) - np.clip((t - down) / rise + 0.5, 0, 1)
    return t, vdd * v


# edges

def test_crossings_rising_and_falling_are_not_swapped():
    t, v = square([100e-12, 300e-12], [200e-12, 400e-12], 500e-12)
    assert np.allclose(crossings(t, v, 0.35), [100e-12, 300e-12], atol=0.05e-12)
    assert np.allclose(crossings(t, v, 0.35, rising=False), [200e-12, 400e-12], atol=0.05e-12)


def test_crossings_interpolate_between_coarse_samples():
    t, v = square([101.3e-12], [250e-12], 400e-12, dt=2e-12)
    assert crossings(t, v, 0.35)[0] == pytest.approx(101.3e-12, abs=0.01e-12)


def test_hysteresis_counts_a_ringing_edge_once():
    t = np.linspace(0, 10, 11)
    v = np.array([0, 0, 0.36, 0.34, 0.36, 0.7, 0.7, 0.7, 0, 0, 0.7])
    assert len(crossings(t, v, 0.35, hysteresis=0.05)) == 2
    assert len(crossings(t, v, 0.35)) == 3


def test_frequency_of_a_known_clock():
    edges = np.arange(20) * 200e-12
    assert frequency(edges) == pytest.approx(5e9)


@pytest.mark.parametrize("time, value", [
    ([0.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0], [0.0, np.nan]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_crossings_refuse_garbled_input(time, value):
    with pytest.raises(WaveformError):
        crossings(time, value, 0.5)


# lock

def locked_edges(n=16, cycles=100, error=lambda k: 10e-12):
    ref = np.arange(cycles) * T_REF + 1e-9
    fb = np.array([t + error(k) for k, t in enumerate(ref)])
    ring = np.arange(cycles * n) * T_REF / n + 1e-9 - 30e-12
    return ref, fb, ring


def test_phase_error_sign_follows_the_late_divided_edge():
    ref, fb, _ = locked_edges(cycles=5, error=lambda k: 20e-12)
    assert np.allclose(phase_errors(ref, fb), 20e-12)
    ref, fb, _ = locked_edges(cycles=5, error=lambda k: -20e-12)
    assert np.allclose(phase_errors(ref, fb), -20e-12)


def test_missing_divided_edge_is_not_locked():
    ref, fb, ring = locked_edges()
    fb = np.delete(fb, 90)
    assert np.isnan(phase_errors(ref, fb)[90])
    assert not lock(ref, fb, ring, 16, 6e-12).locked


def test_lock_time_and_rms_of_a_decaying_error():
    step = 6e-12
    ref, fb, ring = locked_edges(error=lambda k: 84e-12 * 0.8 ** k + (1e-12 if k % 2 else -1e-12))
    result = lock(ref, fb, ring, 16, step)
    assert result.locked
    first_good = next(k for k in range(100) if 84e-12 * 0.8 ** k + 1e-12 <= 3 * step)
    assert result.lock_time == pytest.approx(first_good * T_REF, rel=1e-9)
    # settled once the decay is within 3 ps (three times the alternation) of the mean
    assert result.hold_start == 16
    assert result.hold_cycles == 99 - 16
    assert result.rms_error == pytest.approx(1e-12, rel=0.1, abs=0)


def test_hold_window_leaves_out_the_settling_tail():
    k = np.arange(150)
    cycle = 0.1 * np.sin(2.1 * k)
    errors = 14 * np.exp(-k / 13) + cycle
    start = hold_start(errors)
    assert start == 59
    assert np.std(errors[start:]) == pytest.approx(np.std(cycle[start:]), rel=0.15)
    assert np.std(errors[start:]) < 0.5 * np.std(errors[-120:])


def test_first_release_slide_has_no_window():
    k = np.arange(90)
    errors = 1.46 - 2.62 * (1 - np.exp(-(k - 26).clip(0) / 20)) + 0.05 * np.sin(2.1 * k)
    with pytest.raises(WaveformError):
        hold_start(errors)


def test_locked_run_still_sliding_has_no_hold_window():
    step = 6e-12
    ref, fb, ring = locked_edges(cycles=90, error=lambda k: (1.46 - 2.62 * k / 89) * step)
    result = lock(ref, fb, ring, 16, step)
    assert result.locked
    assert result.hold_start == -1 and "drifts" in result.hold_problem
    assert np.isnan(result.rms_error)


def test_hold_window_needs_its_last_errors():
    errors = 0.1 * np.sin(2.1 * np.arange(100))
    assert hold_start(errors) == 0
    with pytest.raises(WaveformError):
        hold_start(np.where(np.arange(100) == 95, np.nan, errors))
    with pytest.raises(WaveformError):
        hold_start(errors[:20])


def test_error_just_over_three_steps_is_not_locked():
    ref, fb, ring = locked_edges(error=lambda k: 18.2e-12)
    assert not lock(ref, fb, ring, 16, 6e-12).locked
    ref, fb, ring = locked_edges(error=lambda k: 17.8e-12)
    assert lock(ref, fb, ring, 16, 6e-12).locked


def test_wrong_ring_count_is_not_locked():
    ref, fb, ring = locked_edges(n=16)
    assert not lock(ref, fb, ring, 15, 6e-12).locked
    assert not lock(ref, fb, ring, 17, 6e-12).locked


def test_short_run_fails():
    ref, fb, ring = locked_edges(cycles=40)
    with pytest.raises(WaveformError):
        lock(ref, fb, ring, 16, 6e-12)


# spur

def modulated_edges(f_clk, n, beta, harmonic=1, cycles=64):
    """Rising edges of a clock phase-modulated at harmonic x f_clk / n with peak BETA radians."""
    period = 1 / f_clk
    k = np.arange(cycles * n + 1)
    ideal = k * period
    return ideal + beta / (2 * np.pi) * period * np.sin(2 * np.pi * harmonic * ideal * f_clk / n)


def test_spur_of_a_known_modulation():
    edges = modulated_edges(5e9, 16, beta=0.02)
    assert reference_spur_dbc(edges, 16) == pytest.approx(-40.0, abs=0.1)


def test_spur_doubles_with_beta():
    low = reference_spur_dbc(modulated_edges(5e9, 16, beta=0.01), 16)
    high = reference_spur_dbc(modulated_edges(5e9, 16, beta=0.02), 16)
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_spur_picks_the_worst_harmonic_in_either_order():
    first = modulated_edges(5e9, 16, beta=0.02, harmonic=1)
    second = modulated_edges(5e9, 16, beta=0.05, harmonic=2)
    both = first + second - np.arange(len(first)) * 200e-12
    levels = spur_levels(both, 16)
    assert levels[2] > levels[1]
    assert reference_spur_dbc(both, 16) == pytest.approx(levels[2])
    first = modulated_edges(5e9, 16, beta=0.05, harmonic=1)
    second = modulated_edges(5e9, 16, beta=0.02, harmonic=2)
    both = first + second - np.arange(len(first)) * 200e-12
    assert reference_spur_dbc(both, 16) == pytest.approx(spur_levels(both, 16)[1])


def test_clean_clock_has_no_spur_and_offset_frequency_does_not_make_one():
    edges = np.arange(16 * 64 + 1) / 5.01e9
    assert reference_spur_dbc(edges, 16) < -150


def test_spur_refuses_too_short_or_garbled_edges():
    with pytest.raises(WaveformError):
        reference_spur_dbc(np.arange(30) * 200e-12, 16)
    with pytest.raises(WaveformError):
        reference_spur_dbc(np.array([0, 2, 1, 3] * 100) * 1e-10, 16)


# power

def test_power_of_a_known_current():
    t = np.linspace(0, 10e-9, 10001)
    current = -np.where((t % 2e-9) < 1e-9, 3e-3, 1e-3)
    assert average_power(t, current, 0.7, 2e-9, 8e-9) == pytest.approx(0.7 * 2e-3, rel=1e-3)


def test_power_window_counts_only_its_own_time():
    t = np.linspace(0, 10e-9, 10001)
    current = -np.where(t < 5e-9, 1e-3, 4e-3)
    assert average_power(t, current, 0.7, 6e-9, 9e-9) == pytest.approx(2.8e-3, rel=1e-3)
    assert average_power(t, current, 0.7, 1e-9, 4e-9) == pytest.approx(0.7e-3, rel=1e-3)


def test_power_refuses_a_supply_that_takes_power_or_a_window_outside():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(WaveformError):
        average_power(t, np.full(11, 1e-3), 0.7, 0, 1e-9)
    with pytest.raises(WaveformError):
        average_power(t, np.full(11, -1e-3), 0.7, 0, 2e-9)


EVENTS = """
**** Results Data ****

Time or Step
ring_d


0.000000000e+00    0u
1.0e-10    1s
2.0e-10    0s
3.0e-10    1s
4.5e-10    0s
5.0e-10    1s
"""


def test_event_rises_of_a_known_listing(tmp_path):
    path = tmp_path / "ring.txt"
    path.write_text(EVENTS)
    assert list(event_rising(path)) == [1.0e-10, 3.0e-10, 5.0e-10]
    path.write_text(EVENTS.replace("1s", "Q").replace("0s", "1s").replace("Q", "0s"))
    assert list(event_rising(path)) == [2.0e-10, 4.5e-10]


@pytest.mark.parametrize("text", [
    "",
    EVENTS.replace("3.0e-10    1s", "3.0e-10    Xu"),
    EVENTS.replace("4.5e-10", "2.5e-10"),
    EVENTS.replace("5.0e-10    1s", "5.0e-10x   1s"),
])
def test_event_listing_garbled_fails(tmp_path, text):
    path = tmp_path / "ring.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        event_rising(path)


def test_event_listing_missing_fails(tmp_path):
    with pytest.raises(WaveformError):
        event_rising(tmp_path / "none.txt")


def test_correction_sign_follows_the_error():
    from oliphase.lock import correction_right
    assert correction_right([7e-12, 8e-12, 9e-12], [781, 781, 782], 781, 2)
    assert not correction_right([7e-12, 8e-12, 9e-12], [781, 781, 780], 781, 2)
    assert correction_right([-7e-12, -8e-12, -9e-12], [781, 781, 779], 781, 2)
    assert not correction_right([-7e-12, -8e-12, -9e-12], [781, 781, 782], 781, 2)
    assert not correction_right([7e-12, 8e-12, 9e-12], [781, 783, 781], 781, 2)
    # the answered error is the one a cycle before the code, not the first
    assert correction_right([-7e-12, 8e-12, 9e-12], [781, 781, 782], 781, 2)
    assert not correction_right([7e-12, -8e-12, 9e-12], [781, 781, 782], 781, 2)


def test_correction_needs_its_samples():
    from oliphase.lock import correction_right
    with pytest.raises(WaveformError):
        correction_right([7e-12], [781, 782], 781, 2)
    with pytest.raises(WaveformError):
        correction_right([1e-12, float("nan"), 1e-12], [781, 781, 782], 781, 2)
