"""Supply power over a window of a transient."""

import numpy as np

from oliphase.edges import WaveformError


def average_power(time, source_current, vdd, start, stop):
    """Mean power that a supply source delivers between START and STOP, in W.

    ngspice gives a source's current flowing into its positive node, so a delivering supply reads
    negative. A window outside the run, or a supply that takes power on average, fails.
    """
    time = np.asarray(time, dtype=float)
    current = -np.asarray(source_current, dtype=float)
    if time.shape != current.shape or len(time) < 2:
        raise WaveformError("time and current must be equal arrays of two points or more")
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveformError(f"window {start:.4e} to {stop:.4e} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]))
    charge = np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))
    power = vdd * charge / (stop - start)
    if not power > 0:
        raise WaveformError(f"supply delivers no power ({power:.3e} W)")
    return power
