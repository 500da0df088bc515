"""Phase error and lock, from the reference and divided edges of a run."""

from dataclasses import dataclass

import numpy as np

from oliphase.edges import WaveformError


def phase_errors(ref_edges, fb_edges):
    """Divided edge minus reference edge for each reference edge, in seconds (> 0: divided late).

    Each reference edge is paired with the nearest divided edge within half the reference period.
    A reference edge without one gets NaN, so a missing or slipped edge is never read as locked.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(ref_edges) < 2:
        raise WaveformError("fewer than two reference edges")
    half_period = 0.5 * np.median(np.diff(ref_edges))
    errors = np.full(len(ref_edges), np.nan)
    if len(fb_edges) == 0:
        return errors
    nearest = np.clip(np.searchsorted(fb_edges, ref_edges), 1, len(fb_edges) - 1)
    for k, t_ref in enumerate(ref_edges):
        candidates = fb_edges[max(nearest[k] - 1, 0):nearest[k] + 1]
        best = candidates[np.argmin(np.abs(candidates - t_ref))]
        if abs(best - t_ref) < half_period:
            errors[k] = best - t_ref
    return errors


def cycle_counts(ref_edges, ring_edges):
    """Ring edges in each reference period [ref_k, ref_k+1)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    ring_edges = np.asarray(ring_edges, dtype=float)
    return np.diff(np.searchsorted(ring_edges, ref_edges))


@dataclass
class Lock:
    locked: bool
    lock_time: float        # from the first reference edge to the start of the lasting lock, s
    rms_error: float        # about the mean, over the hold window, s
    mean_error: float       # static offset over the same cycles, s
    window: int             # reference cycles that must hold lock at the end of the run
    hold_start: int         # first reference cycle of the hold window, -1 without one
    hold_cycles: int        # reference cycles in the hold window
    hold_problem: str = ""  # why a locked run has no hold window


def hold_start(errors, least=32, floor=0.0):
    """First cycle of the hold window: from there on every error stays settled.

    Settled means within three standard deviations of the mean of the last LEAST errors, or within
    FLOOR of it where that is wider, so that a quiet tail does not shut the window. The two halves
    of that tail must not differ in mean by more than its standard deviation or FLOOR, else it is
    still drifting. The window must hold LEAST cycles or more, else the run has not settled long
    enough and this fails.
    """
    errors = np.asarray(errors, dtype=float)
    if len(errors) < least or least < 2:
        raise WaveformError(f"{len(errors)} phase errors, a hold window of {least} needed")
    if not np.all(np.isfinite(errors[-least:])):
        raise WaveformError("a phase error is missing at the end of the run")
    tail = errors[-least:]
    spread = np.std(tail)
    drift = abs(np.mean(tail[:least // 2]) - np.mean(tail[least // 2:]))
    if drift > max(spread, floor):
        raise WaveformError(f"the error still drifts by {drift:.3g} over the last {least} cycles")
    band = max(3 * spread, floor)
    outside = np.flatnonzero(~(np.abs(errors - np.mean(tail)) <= band))
    start = 0 if len(outside) == 0 else int(outside[-1]) + 1
    if len(errors) - start < least:
        raise WaveformError(f"the error settles only {len(errors) - start} cycles before the end, "
                            f"{least} needed")
    return start


def lock(ref_edges, fb_edges, ring_edges, n, step, window=64, limit_steps=3.0, hold_least=32):
    """Lock as the plan defines it, and the phase error over the hold window.

    The last WINDOW reference cycles each have a phase error of at most LIMIT_STEPS TDC steps and
    exactly N ring cycles. The lock time is taken from the first reference edge to the first cycle
    from which that holds to the end of the run. The rms and mean come from the hold window
    (hold_start), never from cycles that still carry the settling tail. A locked run without a
    hold window has them NaN and says why in hold_problem.
    """
    if step <= 0 or n < 1 or window < 1:
        raise ValueError("step, n and window must be positive")
    ref_edges = np.asarray(ref_edges, dtype=float)
    errors = phase_errors(ref_edges, fb_edges)[:-1]
    counts = cycle_counts(ref_edges, ring_edges)
    good = np.abs(np.nan_to_num(errors, nan=np.inf)) <= limit_steps * step
    good &= counts == n

    if len(good) < window:
        raise WaveformError(f"only {len(good)} reference cycles, {window} needed")
    locked = bool(np.all(good[-window:]))
    if not locked:
        return Lock(False, np.nan, np.nan, np.nan, window, -1, 0)

    bad = np.flatnonzero(~good)
    first = 0 if len(bad) == 0 else bad[-1] + 1
    lock_time = float(ref_edges[first] - ref_edges[0])
    # The noiseless loop keeps wandering by about a tenth of a step over tens of cycles, as the
    # integrator's fraction walks the sigma-delta's duty, so a quarter step counts as settled.
    try:
        start = hold_start(errors, hold_least, floor=0.25 * step)
    except WaveformError as problem:
        return Lock(True, lock_time, np.nan, np.nan, window, -1, 0, str(problem))
    held = errors[start:]
    return Lock(True, lock_time, float(np.std(held)), float(np.mean(held)), window, start,
                len(held))


def correction_right(errors, codes, start_code, first):
    """The code's first answer to a phase error has that error's sign.

    ERRORS are phase errors (positive: divided edge late) at each reference edge and CODES the DAC
    code sampled in each cycle. With one cycle of latency codes[k] answers errors[k - 1], and
    codes[FIRST] is the first code that answers a word. A late divided edge needs a higher code. A
    zero error or move, or too few samples, is not a correction.
    """
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if first < 1 or len(errors) < first or len(codes) <= first:
        raise WaveformError("too few samples to see the first correction")
    error = errors[first - 1]
    if not np.isfinite(error):
        raise WaveformError("the first answered phase error is missing")
    move = codes[first] - start_code
    return bool(error != 0 and move != 0 and np.sign(move) == np.sign(error))
