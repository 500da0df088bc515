"""What the logic bench reads from the model: true codes and gains, and the jump's residual."""

import math

import numpy as np

from oliphase.loop_model import REFERENCE_FREQUENCY
from oliphase.model_run import CODES


class CheckError(ValueError):
    pass


def frequencies(parameters, band, draw=0, gain=1.0):
    """Ring frequency at every code of a band, with the bias settled. GAIN scales the DAC current
    about code 512, as the model's gain_factor does when it is forced while the code is 512."""
    if gain == 1.0:
        return parameters.curve(band, draw)
    a, b, c, floor, exponent = parameters.band_coefficients()[band]
    currents = np.asarray(parameters.dac_currents[draw], dtype=float)
    current = currents / float(parameters.dac_currents[0][512])
    pivot = current[512]
    current = pivot + gain * (current - pivot)
    at_floor = a + b * (floor - 1) + c * (floor - 1) ** 2
    above = a + b * (current - 1) + c * (current - 1) ** 2
    return np.where(current < floor, at_floor * (np.maximum(current, 0) / floor) ** exponent, above)


def lock_code(parameters, band, n, draw=0, speed=1.0, gain=1.0):
    """Code, as a real number, at which the ring runs at N times the reference; None out of reach.
    SPEED scales the ring's frequency, as the model's speed does."""
    values = frequencies(parameters, band, draw, gain) * speed
    target = n * REFERENCE_FREQUENCY
    if not values[0] <= target <= values[-1]:
        return None
    above = int(np.argmax(values >= target))
    if above == 0:
        return 0.0
    low, high = values[above - 1], values[above]
    return above - 1 + (target - low) / (high - low)


def true_gain(parameters, band, code, n, draw=0, span=64, gain=1.0):
    """Loop gain g about CODE, from the draw's mean slope over SPAN codes either way, which leaves
    one carry's step as a small part of it."""
    values = frequencies(parameters, band, draw, gain)
    low, high = max(int(code) - span, 0), min(int(code) + span, CODES - 1)
    if high - low < span:
        raise CheckError(f"code {code} leaves too few codes to read a slope")
    kdco = (values[high] - values[low]) / (high - low)
    return kdco / (n * REFERENCE_FREQUENCY ** 2 * parameters.tdc_step)


def code_after_lock(trajectory, start, cycles=128):
    """Mean code over the CYCLES that follow cycle START, the start of the lasting lock, which
    must hold lock over all of them. The bias drifts on for some microseconds after settle falls,
    so the code right after lock is the lock code of the moment that acquisition aimed at."""
    codes = np.asarray(trajectory["code"], dtype=float)
    locked = np.asarray(trajectory["locked"], dtype=float)
    index = np.flatnonzero(np.asarray(trajectory["cycle"]) == start)
    if start < 0 or len(index) == 0 or index[0] + cycles > len(codes):
        raise CheckError(f"the trajectory holds no {cycles} cycles from cycle {start}")
    window = slice(int(index[0]), int(index[0]) + cycles)
    if not np.all(locked[window] == 1):
        raise CheckError(f"lock does not hold over the {cycles} cycles from cycle {start}")
    return float(np.mean(codes[window]))


def decoded(error, parameters):
    """The logic's mid-rise value of the TDC word for a phase error in s (> 0: divided edge late)."""
    error = np.asarray(error, dtype=float)
    shifted = error - parameters.tdc_offset
    count = np.minimum(np.floor(np.abs(shifted) / parameters.tdc_step), 16)
    return np.where(shifted > 0, 1.0, -1.0) * (count + 0.5)


def jump_residual(trajectory, target):
    """The loop filter's integrator just before and just after its computed jump, less TARGET, in
    LSB. The jump is the first cycle whose jump flag is set."""
    integrator = np.asarray(trajectory["integrator"], dtype=float)
    jumped = np.asarray(trajectory["jumped"], dtype=float)
    if len(integrator) != len(jumped) or not np.all(np.isfinite(integrator)):
        raise CheckError("the trajectory's integrator record is missing or garbled")
    after = np.flatnonzero(jumped > 0.5)
    if len(after) == 0:
        raise CheckError("the filter never made its jump")
    index = int(after[0])
    if index == 0:
        raise CheckError("the record starts after the jump")
    return float(integrator[index - 1] - target), float(integrator[index] - target)


# LOCK_TIME counts from the start command, which the model's harness gives at most this many cycles
# into a case.
START_LATENCY = 16


def lock_time_held(lock_time, cycle):
    """True when the LOCK_TIME word stopped counting at CYCLE of the case (its first lock or
    failure): it must read less than CYCLE, by no more than the start latency."""
    return cycle >= 0 and 0 < cycle - lock_time <= START_LATENCY
