"""Loop gain fitted from phase-step trajectories of a quantized reference-rate loop."""

import numpy as np
import pytest

from oliphase.agreement import AgreementError, fitted_gain, gain_error_pct
from oliphase.loop_model import integral_gain, proportional_gain

G = 0.097
LOCKED_CODE = 783


def trajectory(g, designed_g=G, step=14.0, cycles=12, offset_lsb=0.4, dither=False):
    """Phase errors in TDC steps and codes of a loop whose filter was set up for DESIGNED_G.

    The TDC is mid-rise with its range of 16 steps, the code lands one cycle after the word that
    it answers, and the ring's own 5 GHz code sits OFFSET_LSB above the locked code.
    """
    kp, ki = proportional_gain(designed_g), integral_gain(designed_g)
    errors, codes = [step], []
    integrator, fraction, last_word = 0.0, 0.0, 0.0
    code = LOCKED_CODE
    for _ in range(cycles):
        codes.append(code)
        e = errors[-1]
        word = np.sign(e) * min(np.floor(abs(e)) + 0.5, 16.5)
        integrator += ki * (word + last_word)
        last_word = word
        value = kp * word + integrator
        if dither:
            fraction += value - np.floor(value)
            value, fraction = np.floor(value) + np.floor(fraction), fraction - np.floor(fraction)
        code = LOCKED_CODE + int(round(value))
        errors.append(e - g * (codes[-1] - LOCKED_CODE - offset_lsb))
    return np.array(errors), np.array(codes)


@pytest.mark.parametrize("dither", [False, True])
def test_gain_of_a_known_loop(dither):
    assert fitted_gain(*trajectory(G, dither=dither)) == pytest.approx(G, rel=0.01)


def test_twice_the_gain_reads_twice():
    assert fitted_gain(*trajectory(2 * G)) == pytest.approx(2 * G, rel=0.01)


@pytest.mark.parametrize("ratio", [1.25, 1 / 1.25])
def test_a_quarter_more_gain_reads_above_twenty_percent_either_way(ratio):
    assert gain_error_pct(trajectory(G), trajectory(ratio * G)) > 20
    assert gain_error_pct(trajectory(ratio * G), trajectory(G)) > 20


def test_self_comparison_at_five_percent_reads_under_ten():
    error = gain_error_pct(trajectory(G), trajectory(1.05 * G))
    assert 3 < error < 10


def test_same_loop_reads_zero():
    assert gain_error_pct(trajectory(G), trajectory(G)) == pytest.approx(0, abs=1e-9)


def test_swapped_sign_fails():
    errors, codes = trajectory(G)
    with pytest.raises(AgreementError):
        fitted_gain(-errors, codes)


@pytest.mark.parametrize("mangle", [
    lambda e, c: (None, c),
    lambda e, c: (e, None),
    lambda e, c: (e[:4], c[:4]),
    lambda e, c: (e, c[:3]),
    lambda e, c: (np.where(np.arange(len(e)) == 5, np.nan, e), c),
    lambda e, c: (e, np.full_like(c, LOCKED_CODE)),
])
def test_missing_or_garbled_trajectory_fails(mangle):
    with pytest.raises(AgreementError):
        fitted_gain(*mangle(*trajectory(G)))


def test_missing_trajectory_in_the_comparison_fails():
    with pytest.raises(AgreementError):
        gain_error_pct(trajectory(G), None)
