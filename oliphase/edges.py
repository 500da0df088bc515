"""Edge times of sampled waveforms."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def crossings(time, value, level, rising=True, hysteresis=0.0):
    """Times at which VALUE crosses LEVEL upward (or downward), by linear interpolation.

    A new edge counts only after the signal has been back beyond LEVEL -/+ HYSTERESIS, so a slow or
    noisy edge gives one time.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise WaveformError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")

    signal = value - level if rising else level - value
    armed = signal[0] < -hysteresis
    edges = []
    for k in range(1, len(signal)):
        if not armed:
            armed = signal[k] < -hysteresis
            continue
        if signal[k - 1] < 0 <= signal[k]:
            fraction = -signal[k - 1] / (signal[k] - signal[k - 1])
            edges.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
            armed = False
    return np.array(edges)


def periods(edge_times):
    edge_times = np.asarray(edge_times, dtype=float)
    if len(edge_times) < 2:
        raise WaveformError("fewer than two edges")
    return np.diff(edge_times)


def frequency(edge_times):
    """Mean frequency over whole cycles between the first and last edge."""
    edge_times = np.asarray(edge_times, dtype=float)
    if len(edge_times) < 2:
        raise WaveformError("fewer than two edges")
    return (len(edge_times) - 1) / (edge_times[-1] - edge_times[0])


def event_rising(path):
    """Rising edges of one digital node from an ngspice 'eprint NODE > PATH' listing.

    Each data line is a time and a state such as 0s, 1s or Xu, and lines of any other shape (the
    header, the row count) are passed over. A rise is a 1 after a 0. A time that does not parse, an
    unknown state after the start, or time running backwards fails.
    """
    lines = Path(path).read_text().splitlines() if Path(path).is_file() else None
    if lines is None:
        raise WaveformError(f"no event listing {path}")
    times, states = [], []
    for line in lines:
        fields = line.split()
        if len(fields) != 2 or not fields[0][:1].isdigit():
            continue
        try:
            times.append(float(fields[0]))
        except ValueError as error:
            raise WaveformError(f"{path}: unparsed line '{line}'") from error
        states.append(fields[1][:1])
    if len(times) < 2:
        raise WaveformError(f"{path}: fewer than two events")
    if np.any(np.diff(times) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    if any(state not in "01" for state in states[1:]):
        raise WaveformError(f"{path}: a state other than 0 or 1 after the start")
    return np.array([t for k, t in enumerate(times) if k and states[k] == "1" and states[k - 1] == "0"])
