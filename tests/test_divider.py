"""Known answers for the divider bench: count, delay, first edge, changes on the fly, read times."""

import numpy as np
import pytest

from oliphase.divider import (Change, DividerError, chain_modulus, count_errors,
                              expected_moduli, first_edge_count, launch_delay, launching_edges,
                              load_margin, onthefly_errors, register_value, step_outcome)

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


def test_chain_modulus_follows_the_bits():
    assert [chain_modulus(n) for n in range(8, 17)] == list(range(8, 17))
    assert chain_modulus(12 ^ 8) == 20
    assert chain_modulus(16 ^ 1) == 17
    assert chain_modulus(9 ^ 1) == 8


# On the fly: N = 12 at 5 GHz, loads 120 ps after the clock edge 3 before each divided edge, and
# a change to 8 whose two bits arrive 100 ps apart

def onthefly_case(change_at, late=0):
    """Launching edges, divided edges, loads and the change of a divider that obeys its register."""
    clock = 0.1e-9 + SLOW * np.arange(200)
    changes = [Change(8, (change_at, change_at + 100e-12))]
    launch = [13]
    loads = []
    for k in range(5):
        loads.append(clock[launch[-1] - 3] + 120e-12)
        value = register_value(loads[-1], changes, 12) + (late if k == 3 else 0)
        launch.append(launch[-1] + value)
    return launch, clock[np.array(launch)] + 50e-12, np.array(loads), changes


def test_change_before_a_load_takes_the_next_period():
    launch, fb, loads, changes = onthefly_case(change_at=3.0e-9)
    assert loads[0] < 3.0e-9 < loads[1]
    assert np.diff(launch).tolist() == [12, 8, 8, 8, 8]
    assert expected_moduli(fb, loads, changes, 12, 1, 4) == [8, 8, 8, 8]
    assert onthefly_errors(launch, fb, loads, changes, 12, 1, 4) == 0


def test_change_after_a_load_waits_a_period():
    load = onthefly_case(change_at=1.0)[2][1]
    launch, fb, loads, changes = onthefly_case(change_at=load + 10e-12)
    assert np.diff(launch).tolist() == [12, 12, 8, 8, 8]
    assert expected_moduli(fb, loads, changes, 12, 1, 4) == [12, 8, 8, 8]
    assert onthefly_errors(launch, fb, loads, changes, 12, 1, 4) == 0
    # the same edges judged as if the change had come before that load
    early = [Change(8, (load - 200e-12, load - 100e-12))]
    assert onthefly_errors(launch, fb, loads, early, 12, 1, 4) == 1


def test_wrong_or_missing_periods_are_counted():
    launch, fb, loads, changes = onthefly_case(change_at=3.0e-9, late=1)
    assert np.diff(launch).tolist() == [12, 8, 8, 9, 8]
    assert onthefly_errors(launch, fb, loads, changes, 12, 1, 4) == 1
    assert onthefly_errors(launch[:4], fb[:4], loads, changes, 12, 1, 4) == 2
    # a period with no load before it, or two, has no modulus
    assert expected_moduli(fb, np.delete(loads, 2), changes, 12, 1, 4)[1] is None
    doubled = np.sort(np.append(loads, loads[2] + 1e-12))
    assert expected_moduli(fb, doubled, changes, 12, 1, 4)[1] is None
    assert onthefly_errors(launch, fb, doubled, changes, 12, 1, 4) == 2
    with pytest.raises(DividerError):
        expected_moduli(fb, loads, changes, 12, 0, 4)


def test_register_value_takes_changes_in_time_order():
    first = Change(8, (1e-9, 1.1e-9))
    second = Change(16, (2e-9, 2.2e-9))
    for order in ([first, second], [second, first]):
        assert register_value(0.5e-9, order, 12) == 12
        assert register_value(1.5e-9, order, 12) == 8
        assert register_value(2.5e-9, order, 12) == 16


def test_a_change_across_the_load_has_no_value():
    assert register_value(1.05e-9, [Change(8, (1e-9, 1.1e-9))], 12) is None
    assert register_value(1.15e-9, [Change(8, (1e-9, 1.1e-9))], 12) == 8
    launch, fb, loads, changes = onthefly_case(change_at=3.0e-9)
    across = [Change(8, (loads[1] - 10e-12, loads[1] + 10e-12))]
    assert expected_moduli(fb, loads, across, 12, 1, 2) == [None, 8]
    assert onthefly_errors(launch, fb, loads, across, 12, 1, 2) == 1
    with pytest.raises(DividerError):
        register_value(1e-9, [Change(8, ())], 12)


def test_load_margin_is_the_nearest_bit():
    changes = [Change(8, (1.0e-9, 1.3e-9)), Change(12, (2.95e-9,))]
    assert load_margin([1.2e-9, 3.0e-9], changes) == pytest.approx(50e-12)
    assert load_margin([3.0e-9, 1.2e-9], changes[::-1]) == pytest.approx(50e-12)
    with pytest.raises(DividerError):
        load_margin([], changes)
    with pytest.raises(DividerError):
        load_margin([1e-9], [])


def test_step_outcome_names_the_period_that_took_it():
    assert step_outcome([7, 16, 26, 36], 9, 10) == 1
    assert step_outcome([7, 17, 27, 37], 9, 10) == 0
    assert step_outcome([7, 16, 25, 35], 9, 10) == 2
    assert step_outcome([7, 17, 26], 9, 10) == -1
    assert step_outcome([7, 16, 25], 9, 10) == -1
    assert step_outcome([7, 19, 27, 35], 16, 8) == -1
    with pytest.raises(DividerError):
        step_outcome([7, 16], 9, 10)
    with pytest.raises(DividerError):
        step_outcome([7, 16, 25], 9, 9)


def test_largest_steps_start_smaller_only_where_asked():
    from benches.divider import LARGEST_STEPS, largest_steps

    assert largest_steps("tt") == LARGEST_STEPS
    assert largest_steps("") == LARGEST_STEPS
    assert largest_steps("ff") == (6e-12, 4e-12, 3e-12, 2e-12, 1e-12)
    assert largest_steps("ff")[-1] == LARGEST_STEPS[-1]
    on_the_fly = {"ff": 3e-12}
    assert largest_steps("ff", on_the_fly) == (3e-12, 2e-12, 1e-12)
    assert largest_steps("ss", on_the_fly) == LARGEST_STEPS
