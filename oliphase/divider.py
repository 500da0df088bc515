"""Divider bench figures from the clock, reset and divided-clock edges."""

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
