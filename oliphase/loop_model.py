"""Discrete-time transfer model of the oliphase loop, sampled at the reference."""

import math

import numpy as np
from scipy import optimize

REFERENCE_FREQUENCY = 312.5e6
KP_TIMES_G = 0.084
KI_OVER_KP = 0.0075
LATENCY = 1

KP_FRACTION_BITS, KP_WIDTH = 10, 14       # Q4.10
KI_FRACTION_BITS, KI_WIDTH = 18, 18       # Q0.18
GAIN_FRACTION_BITS, GAIN_WIDTH = 15, 16   # Q1.15


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    return value


# Gains from g, the loop gain in TDC codes of phase ramp per reference cycle per DAC LSB

def proportional_gain(g):
    """Kp = 0.084 / g."""
    return KP_TIMES_G / _positive("g", g)


def integral_gain(g):
    """KI = 0.0075 Kp."""
    return KI_OVER_KP * proportional_gain(g)


def _word(name, value, fraction_bits, width):
    word = round(_positive(name, value) * 2 ** fraction_bits)
    if not 0 < word < 2 ** width:
        raise ValueError(f"{name} = {value} does not fit {width} bits with {fraction_bits} "
                         "fraction bits")
    return word


def kp_word(kp):
    """Kp as the filter's Q4.10 input."""
    return _word("Kp", kp, KP_FRACTION_BITS, KP_WIDTH)


def ki_word(ki):
    """KI as the filter's Q0.18 input."""
    return _word("KI", ki, KI_FRACTION_BITS, KI_WIDTH)


def gain_word(g):
    """g as the filter's Q1.15 gain input."""
    return _word("g", g, GAIN_FRACTION_BITS, GAIN_WIDTH)


# Transfer functions

def loop_filter(z, kp, ki):
    """D(z) = Kp + KI (1 + z^-1) / (1 - z^-1)."""
    return kp + ki * (1 + 1 / z) / (1 - 1 / z)


def open_loop(z, g, kp, ki, latency=LATENCY):
    """L(z) = g D(z) z^-(1 + latency) / (1 - z^-1): filter, code latency, and the ring's phase."""
    return g * loop_filter(z, kp, ki) * z ** -(1 + latency) / (1 - 1 / z)


def closed_loop(frequency, g, kp, ki, latency=LATENCY):
    """H = L / (1 + L) at frequencies in Hz."""
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / REFERENCE_FREQUENCY)
    loop = open_loop(z, g, kp, ki, latency)
    return loop / (1 + loop)


def closed_loop_poles(g, kp, ki, latency=LATENCY):
    """Roots of (1 - z^-1)^2 + g z^-(1 + latency) [(Kp + KI) + (KI - Kp) z^-1]."""
    characteristic = np.zeros(latency + 3)
    characteristic[:3] += [1.0, -2.0, 1.0]
    characteristic[latency + 1] += g * (kp + ki)
    characteristic[latency + 2] += g * (ki - kp)
    return np.roots(characteristic)


def is_stable(g, kp, ki, latency=LATENCY):
    return bool(np.all(np.abs(closed_loop_poles(g, kp, ki, latency)) < 1.0))


# Figures of the closed loop

def _magnitude(frequency, g, kp, ki, latency):
    return np.abs(closed_loop(frequency, g, kp, ki, latency))


def _checked(g, kp, ki, latency):
    for name, value in (("g", g), ("Kp", kp), ("KI", ki)):
        _positive(name, value)
    if not is_stable(g, kp, ki, latency):
        raise ValueError(f"the loop is unstable for g = {g}, Kp = {kp}, KI = {ki}")


_GRID = np.geomspace(1e3, REFERENCE_FREQUENCY / 2, 20001)


def peaking_db(g, kp, ki, latency=LATENCY):
    """Largest closed-loop gain in dB up to half the reference."""
    _checked(g, kp, ki, latency)
    magnitude = _magnitude(_GRID, g, kp, ki, latency)
    top = int(np.argmax(magnitude))
    low, high = _GRID[max(top - 1, 0)], _GRID[min(top + 1, len(_GRID) - 1)]
    best = optimize.minimize_scalar(lambda f: -_magnitude(f, g, kp, ki, latency),
                                    bounds=(low, high), method="bounded",
                                    options={"xatol": 1.0})
    return 20 * math.log10(max(-best.fun, magnitude[top]))


def bandwidth(g, kp, ki, latency=LATENCY):
    """Frequency in Hz where the closed loop has fallen 3 dB, the first one above the peak."""
    _checked(g, kp, ki, latency)
    level = 10 ** (-3 / 20)
    magnitude = _magnitude(_GRID, g, kp, ki, latency)
    top = int(np.argmax(magnitude))
    below = np.nonzero(magnitude[top:] < level)[0]
    if below.size == 0:
        raise ValueError("the closed loop does not fall to -3 dB below half the reference")
    index = top + int(below[0])
    return optimize.brentq(lambda f: _magnitude(f, g, kp, ki, latency) - level,
                           _GRID[index - 1], _GRID[index], xtol=1.0)
