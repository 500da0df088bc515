"""Known answers for the band and code search of the loop bench."""

import pytest

from oliphase.tuning import TuningError, code_for, local_gain, pick_band


def ring(band, code, base=5.04e9):
    """Plan-like ring: code 0..1023 spans 40% of current, each band adds 15% of the fixed load."""
    return base * (1 + 0.4 * code / 1023) / (1 + 0.15 * band)


def test_band_holding_five_gigahertz():
    band = pick_band(lambda b: ring(b, 512), 5e9)
    assert band == 1
    assert abs(ring(band, 512) - 5e9) < abs(ring(band + 1, 512) - 5e9)
    assert abs(ring(band, 512) - 5e9) < abs(ring(band - 1, 512) - 5e9)


def test_nearer_neighbour_wins_in_either_order():
    # 5 GHz sits between band 1 and band 2 at mid-code; move the target to each side
    assert pick_band(lambda b: ring(b, 512), 5.15e9) == 1
    assert pick_band(lambda b: ring(b, 512), 4.75e9) == 2


def test_band_search_refuses_bands_that_rise():
    with pytest.raises(TuningError):
        pick_band(lambda b: ring(15 - b, 512), 5e9)


def test_code_and_gain_of_a_known_band():
    target = 5e9
    code = code_for(lambda c: ring(1, c), target)
    exact = (target * 1.15 / 5.04e9 - 1) * 1023 / 0.4
    assert abs(code - exact) <= 1
    gain, code = local_gain(lambda c: ring(1, c), code, target)
    assert gain == pytest.approx(5.04e9 * 0.4 / 1023 / 1.15, rel=1e-6)
    assert abs(code - exact) <= 0.5


def test_gain_is_not_off_by_two_for_a_steeper_band():
    steep = lambda c: 4e9 + 2 * 1.7e6 * c
    gain, _ = local_gain(steep, 512, 5e9)
    assert gain == pytest.approx(3.4e6, rel=1e-9)


def test_out_of_reach_and_falling_codes():
    assert code_for(lambda c: ring(8, c), 5e9) is None
    with pytest.raises(TuningError):
        code_for(lambda c: ring(1, 1023 - c), 5e9)
    with pytest.raises(TuningError):
        local_gain(lambda c: ring(1, 1023 - c), 400, 5e9)
