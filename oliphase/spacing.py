"""Spacing of the eight ring phases from their rising edges."""

import numpy as np

PHASES = 8


class SpacingError(ValueError):
    pass


def spacings(edges, start=0.0, cycles=None):
    """Mean spacing of ph_k to ph_k+1 (ph7 to the next ph0) and the mean period, in seconds.

    EDGES holds the rising-edge times of ph0 to ph7. A cycle runs from one ph0 edge after START to
    the next, and in it every other phase must rise exactly once and in order, so a missing, extra
    or swapped edge fails. CYCLES bounds how many cycles are averaged, from the first on.
    """
    if len(edges) != PHASES:
        raise SpacingError(f"{len(edges)} phases, expected {PHASES}")
    edges = [np.asarray(times, dtype=float) for times in edges]
    for k, times in enumerate(edges):
        if times.ndim != 1:
            raise SpacingError(f"edges of ph{k} are not a list of times")
        if not np.all(np.isfinite(times)):
            raise SpacingError(f"an edge of ph{k} is not finite")
        if np.any(np.diff(times) <= 0):
            raise SpacingError(f"edges of ph{k} do not increase")

    first = edges[0][edges[0] > start]
    if cycles is not None:
        first = first[:cycles + 1]
    if len(first) < 2:
        raise SpacingError("fewer than two ph0 edges after the start")

    # one row per cycle: ph0 to ph7, then the next ph0
    rows = []
    for begin, end in zip(first, first[1:]):
        row = [begin]
        for k in range(1, PHASES):
            inside = edges[k][(edges[k] > begin) & (edges[k] < end)]
            if len(inside) != 1:
                raise SpacingError(f"ph{k} rises {len(inside)} times in the cycle from "
                                   f"{begin * 1e9:.4f} ns")
            row.append(inside[0])
        row.append(end)
        if np.any(np.diff(row) <= 0):
            raise SpacingError(f"phases out of order in the cycle from {begin * 1e9:.4f} ns")
        rows.append(row)

    gaps = np.diff(np.array(rows), axis=1)
    return gaps.mean(axis=0), float(np.mean(first[1:] - first[:-1]))


def spacing_errors(edges, start=0.0, cycles=None):
    """Each spacing less one eighth of the same run's own period, in seconds."""
    gaps, period = spacings(edges, start, cycles)
    return gaps - period / PHASES, period


def worst_and_rms(errors):
    """Largest distance from zero and rms over every seed and spacing."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise SpacingError("no spacing errors, or one that is not finite")
    return float(np.max(np.abs(errors))), float(np.sqrt(np.mean(errors ** 2)))
