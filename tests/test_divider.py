"""Known answers for the divider bench's period count, delay and first edge."""

import numpy as np
import pytest

from oliphase.divider import (DividerError, count_errors, first_edge_count, launch_delay,
                              launching_edges)

FAST = 1 / 7.5e9
SLOW = 1 / 5e9


def clock(switch, total, start=0.5 * FAST):
    """Rising edges at 7.5 GHz up to index SWITCH, then at 5 GHz."""
    edges = [start + k * FAST for k in range(switch + 1)]
    edges += [edges[-1] + k * SLOW for k in range(1, total - switch)]
    return np.array(edges)


def divided(clock_edges, launches, delay=50e-12):
    return clock_edges[np.asarray(launches)] + delay


@pytest.mark.parametrize("n", [8, 12, 15, 16])
def test_right_count_at_both_rates(n):
    edges = clock(7 + 2 * n, 8 + 4 * n)
    launch = launching_edges(divided(edges, [7 + k * n for k in range(5)]), edges)
    assert count_errors(launch, n, 0, 2) == 0
    assert count_errors(launch, n, 2, 2) == 0


def test_one_clock_more_or_less_is_caught():
    edges = clock(31, 72)
    launch = launching_edges(divided(edges, [7, 23, 40, 55, 71]), edges)
    assert count_errors(launch, 16, 0, 2) == 1
    assert count_errors(launch, 16, 2, 2) == 1
    assert count_errors(launch, 8, 0, 2) == 2


def test_missing_edges_count_as_errors():
    edges = clock(31, 72)
    launch = launching_edges(divided(edges, [7, 23, 39]), edges)
    assert count_errors(launch, 16, 0, 2) == 0
    assert count_errors(launch, 16, 2, 2) == 2
    assert count_errors([], 16, 0, 2) == 2


def test_delay_is_taken_from_the_launching_edge():
    edges = clock(10, 20)
    assert launch_delay(edges[7] + 50e-12, edges) == pytest.approx(50e-12)
    assert launch_delay(edges[12] + 150e-12, edges) == pytest.approx(150e-12)
    with pytest.raises(DividerError):
        launch_delay(0.01e-9, edges)
    with pytest.raises(DividerError):
        launching_edges([0.01e-9], edges)


def test_first_edge_counts_clocks_after_release():
    edges = clock(20, 30)
    release = edges[2] + 0.3 * FAST
    assert first_edge_count(release, edges, divided(edges, [10])) == 8
    with pytest.raises(DividerError):
        first_edge_count(release, edges, [edges[1]])
