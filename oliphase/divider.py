"""Divider bench figures from the clock, reset, load and divided-clock edges."""

from dataclasses import dataclass

import numpy as np


class DividerError(ValueError):
    pass


def launching_edges(fb_edges, clock_edges):
    """Index of the last rising clock edge before each divided edge."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    index = np.searchsorted(clock_edges, np.asarray(fb_edges, dtype=float)) - 1
    if np.any(index < 0):
        raise DividerError("a divided edge comes before any clock edge")
    return index


def count_errors(launch, n, first, periods):
    """Divided periods FIRST to FIRST + PERIODS - 1 that are not N clocks long.

    Periods are counted between launching clock edges; a period whose edge is missing is wrong.
    """
    lengths = np.diff(np.asarray(launch))[first:first + periods]
    return periods - int(np.sum(lengths == n))


def launch_delay(fb_edge, clock_edges):
    """From the last rising clock edge before a divided edge to that edge."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    before = clock_edges[clock_edges < fb_edge]
    if len(before) == 0:
        raise DividerError(f"no clock edge before the divided edge at {fb_edge * 1e9:.4f} ns")
    return fb_edge - before[-1]


def first_edge_count(release, clock_edges, fb_edges):
    """Which clock edge after reset is released launches the first divided edge (1 for the first)."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    fb_edges = fb_edges[fb_edges > release]
    after = np.nonzero(clock_edges > release)[0]
    if len(after) == 0 or len(fb_edges) == 0:
        raise DividerError("no clock or divided edge after reset is released")
    return int(launching_edges(fb_edges[:1], clock_edges)[0] - after[0]) + 1


def chain_modulus(value):
    """N that the 2/3 chain divides by for the bits n0 to n3 of VALUE (n4 is not used)."""
    return (8 if value & 8 else 16) + (value & 7)


# On-the-fly changes of N

@dataclass(frozen=True)
class Change:
    """A new N, and the times at which its changing bits reached the divider's pins."""
    value: int
    arrivals: tuple


def register_value(load, changes, initial):
    """N held by the program register after a load at time LOAD.

    A change counts once every one of its bits has arrived before the load. A change whose bits
    arrive on both sides of the load may leave a mix of old and new bits, so the value is then
    None.
    """
    if any(not change.arrivals for change in changes):
        raise DividerError("a change has no bit arrival")
    value = initial
    for change in sorted(changes, key=lambda change: min(change.arrivals)):
        if max(change.arrivals) < load:
            value = change.value
        elif min(change.arrivals) < load:
            return None
    return value


def expected_moduli(fb_edges, loads, changes, initial, first, last):
    """Modulus of each divided period FIRST to LAST, or None where it is not defined.

    Period k runs from divided edge k to k + 1 and takes the value that the register loaded between
    divided edges k - 1 and k. Exactly one load must fall there, and no change may straddle it,
    else the period has no defined modulus and counts as wrong.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    loads = np.asarray(loads, dtype=float)
    if first < 1:
        raise DividerError("the first period after release has no load before it to judge by")
    moduli = []
    for k in range(first, last + 1):
        if k >= len(fb_edges):
            moduli.append(None)
            continue
        inside = loads[(loads > fb_edges[k - 1]) & (loads < fb_edges[k])]
        moduli.append(register_value(inside[0], changes, initial) if len(inside) == 1 else None)
    return moduli


def onthefly_errors(launch, fb_edges, loads, changes, initial, first, last):
    """Divided periods FIRST to LAST whose length in clock edges is not the modulus loaded for them.

    A period whose closing edge is missing, or whose modulus is not defined, is wrong.
    """
    launch = np.asarray(launch)
    wrong = 0
    for k, modulus in zip(range(first, last + 1),
                          expected_moduli(fb_edges, loads, changes, initial, first, last)):
        if modulus is None or k + 1 >= len(launch) or launch[k + 1] - launch[k] != modulus:
            wrong += 1
    return wrong


def load_margin(loads, changes):
    """Smallest time between a changing bit's arrival and the nearest load."""
    loads = np.asarray(loads, dtype=float)
    arrivals = np.array([time for change in changes for time in change.arrivals], dtype=float)
    if len(loads) == 0 or len(arrivals) == 0:
        raise DividerError("no load or no bit arrival to measure a margin from")
    return float(np.min(np.abs(arrivals[:, None] - loads[None, :])))


# Read times

def step_outcome(launch, n, stepped):
    """Which period after a divided edge first took a modulus step, from the periods after it.

    LAUNCH holds the launching clock edges of the divided edge before the step and of the two or
    more after it. The step changed N to STEPPED. Returns 0 when the period that the step fell into
    took the new value, 1 when the next one did, and so on, or -1 for any other pattern (a period
    with neither value, a value that comes and goes, or no period with the new value).
    """
    lengths = np.diff(np.asarray(launch))
    if len(lengths) < 2:
        raise DividerError(f"{len(lengths)} periods after the step, expected two or more")
    if stepped == n:
        raise DividerError(f"the step leaves N at {n}")
    for taken in range(len(lengths)):
        if (all(length == n for length in lengths[:taken])
                and all(length == stepped for length in lengths[taken:])):
            return taken
    return -1
