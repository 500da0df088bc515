"""The divider fit's counts from edge times with a known answer."""

import numpy as np
import pytest

from oliphase.bench import BenchError
from oliphase.model_fits import divider_counts

PERIOD = 200e-12
FIRST_RING = 0.13e-9
RING_RELEASE = 0.1e-9
DIVIDER_RELEASE = 1.0e-9
DELAY = 40e-12
HIGH = 180e-12


def edges(n, first_count, periods=2):
    """Ring edges every PERIOD from FIRST_RING, and divided edges DELAY after ring edge
    FIRST_COUNT after the divider's release, then every N ring edges."""
    ring = FIRST_RING + PERIOD * np.arange(80)
    after = ring[ring > DIVIDER_RELEASE]
    fb = np.array([after[first_count - 1 + k * n] + DELAY for k in range(periods)])
    return ring, fb, fb + HIGH


@pytest.mark.parametrize("n, first_count, expected", [(8, 9, 0), (8, 8, -1), (8, 11, 2),
                                                      (12, 13, 0), (16, 16, -1)])
def test_divider_first_is_the_count_less_n_plus_one(n, first_count, expected):
    ring, fb, fall = edges(n, first_count)
    fit = divider_counts(ring, fb, fall, [RING_RELEASE], [DIVIDER_RELEASE], n)
    assert fit["divider_first"] == expected
    assert fit["ring_start"] == pytest.approx(FIRST_RING - RING_RELEASE, abs=1e-15)
    assert fit["divider_delay"] == pytest.approx(DELAY, abs=1e-15)
    assert fit["first_delay"] == pytest.approx(DELAY, abs=1e-15)
    assert fit["divider_high"] == pytest.approx(HIGH, abs=1e-15)
    assert fit["ring_frequency"] == pytest.approx(1 / PERIOD, rel=1e-9)


def test_divider_counts_fail_on_a_wrong_period():
    ring, fb, fall = edges(8, 9)
    with pytest.raises(BenchError):
        divider_counts(ring, fb, fall, [RING_RELEASE], [DIVIDER_RELEASE], 9)


def test_divider_counts_fail_on_missing_edges():
    ring, fb, fall = edges(8, 9)
    with pytest.raises(BenchError):
        divider_counts(ring, fb, fall, [], [DIVIDER_RELEASE], 8)
    with pytest.raises(BenchError):
        divider_counts(ring, fb, fall, [RING_RELEASE], [], 8)
    with pytest.raises(BenchError):
        divider_counts(ring, fb[:1], fall, [RING_RELEASE], [DIVIDER_RELEASE], 8)
    with pytest.raises(BenchError):
        divider_counts(ring, fb, [], [RING_RELEASE], [DIVIDER_RELEASE], 8)
