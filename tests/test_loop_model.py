"""Known answers of the discrete loop model."""

import math

import numpy as np
import pytest

from oliphase import loop_model as model

MHZ = 1e6


def test_gains_from_g():
    assert model.proportional_gain(0.16) == pytest.approx(0.525, rel=1e-12)
    assert model.integral_gain(0.16) == pytest.approx(0.0039375, rel=1e-12)
    assert model.proportional_gain(0.5) == pytest.approx(0.168, rel=1e-12)


def test_word_forms():
    assert model.kp_word(0.525) == 538          # 537.6 in units of 2^-10
    assert model.ki_word(0.0039375) == 1032     # 1032.2 in units of 2^-18
    assert model.gain_word(0.16) == 5243        # 5242.9 in units of 2^-15
    assert model.kp_word(15.99) == 16374


@pytest.mark.parametrize("g", [0.03, 0.16, 1.0])
def test_chosen_gains_give_5p64_mhz_and_1p05_db_for_any_g(g):
    kp, ki = model.proportional_gain(g), model.integral_gain(g)
    assert model.bandwidth(g, kp, ki) / MHZ == pytest.approx(5.64, abs=0.02)
    assert model.peaking_db(g, kp, ki) == pytest.approx(1.05, abs=0.01)


def test_earlier_gains_with_latency_give_10_mhz_and_2p59_db():
    g = 0.16
    kp = 0.115 / g
    ki = 0.0287 * kp
    assert model.bandwidth(g, kp, ki) / MHZ == pytest.approx(10.0, abs=0.05)
    assert model.peaking_db(g, kp, ki) == pytest.approx(2.59, abs=0.01)
    # The latency matters: without it the same gains give 8.8 MHz and 2.2 dB
    assert model.bandwidth(g, kp, ki, latency=0) / MHZ == pytest.approx(8.8, abs=0.05)
    assert model.peaking_db(g, kp, ki, latency=0) == pytest.approx(2.23, abs=0.02)


@pytest.mark.parametrize("error", [-0.28, 0.37])
def test_error_in_g_keeps_the_rows(error):
    # The gains are set for g while the ring has g (1 + error)
    g = 0.16
    kp, ki = model.proportional_gain(g), model.integral_gain(g)
    bandwidth = model.bandwidth(g * (1 + error), kp, ki) / MHZ
    peaking = model.peaking_db(g * (1 + error), kp, ki)
    assert 4.0 < bandwidth < 8.0
    assert peaking < 1.4
    # A slower loop has the narrower bandwidth and the larger peaking
    if error < 0:
        assert bandwidth < 5.6 and peaking > 1.05
    else:
        assert bandwidth > 5.7 and peaking < 1.05


def test_closed_loop_passes_low_frequencies():
    g = 0.16
    response = model.closed_loop([1e3, 10e3], g, model.proportional_gain(g),
                                 model.integral_gain(g))
    assert np.abs(response) == pytest.approx([1.0, 1.0], abs=1e-3)


def test_swapped_sign_is_unstable():
    g = 0.16
    kp, ki = model.proportional_gain(g), model.integral_gain(g)
    assert model.is_stable(g, kp, ki)
    assert not model.is_stable(-g, kp, ki)
    assert not model.is_stable(g, -kp, -ki)
    with pytest.raises(ValueError):
        model.bandwidth(-g, kp, ki)
    with pytest.raises(ValueError):
        model.peaking_db(g, -kp, ki)


def test_poles_match_the_transfer_function():
    g = 0.16
    kp, ki = model.proportional_gain(g), model.integral_gain(g)
    for pole in model.closed_loop_poles(g, kp, ki):
        loop = model.open_loop(pole, g, kp, ki)
        assert abs(1 + loop) < 1e-6 * abs(loop)


@pytest.mark.parametrize("bad", [0.0, -0.16, math.nan, math.inf, "garbled"])
def test_bad_g_is_refused(bad):
    with pytest.raises((ValueError, TypeError)):
        model.proportional_gain(bad)


def test_words_out_of_range_are_refused():
    with pytest.raises(ValueError):
        model.kp_word(16.0)                 # needs a fifth integer bit
    with pytest.raises(ValueError):
        model.ki_word(1.0)                  # Q0.18 stops below 1
    with pytest.raises(ValueError):
        model.ki_word(1e-7)                 # rounds to zero


def test_only_ff_starts_with_the_repeat_settings():
    from types import SimpleNamespace

    from benches.loop import starts_at_repeat

    assert starts_at_repeat(SimpleNamespace(params={"process": "ff"}))
    assert not starts_at_repeat(SimpleNamespace(params={"process": "tt"}))
    assert not starts_at_repeat(SimpleNamespace(params={"process": "ss"}))
    assert not starts_at_repeat(SimpleNamespace(params={}))
