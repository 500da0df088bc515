"""Reference spurs from the period pattern of a locked clock."""

import numpy as np

from oliphase.edges import WaveformError, periods


def spur_levels(edge_times, n):
    """Spur levels in dBc at m x f_ref, m = 1 .. n // 2, from the rising edges of a clock locked at N.

    The periods' deviations from their mean add up to the edges' time error x_k. Over a whole number
    M of reference periods (M x N clock cycles) the reference and its harmonics fall on DFT bins
    M, 2M, ..., so a pattern that repeats every reference period is read without leakage. A
    sinusoidal phase modulation of peak beta radians puts beta / 2 into each sideband.
    """
    edge_times = np.asarray(edge_times, dtype=float)
    if n < 2:
        raise ValueError("n must be 2 or more")
    if np.any(np.diff(edge_times) <= 0):
        raise WaveformError("edge times do not increase")
    deviation = periods(edge_times)
    reference_periods = len(deviation) // n
    if reference_periods < 4:
        raise WaveformError(f"{len(deviation)} periods give fewer than 4 reference periods at N = {n}")
    deviation = deviation[:reference_periods * n]
    mean_period = deviation.mean()
    time_error = np.concatenate(([0.0], np.cumsum(deviation - mean_period)))[:-1]
    phase = 2 * np.pi * (time_error - time_error.mean()) / mean_period

    spectrum = np.fft.rfft(phase) / len(phase)
    levels = {}
    for m in range(1, n // 2 + 1):
        beta = 2 * abs(spectrum[m * reference_periods])
        levels[m] = 20 * np.log10(max(beta / 2, 1e-30))
    return levels


def reference_spur_dbc(edge_times, n):
    """The worst reference spur (any harmonic of f_ref up to half the clock), in dBc."""
    return max(spur_levels(edge_times, n).values())
