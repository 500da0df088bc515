"""Noise of the real-number model, sized so that the locked loop meets the budget's device terms."""

import math

from scipy import integrate

from oliphase.loop_model import REFERENCE_FREQUENCY, closed_loop

BAND = (100e3, REFERENCE_FREQUENCY / 2)
T_REF = 1 / REFERENCE_FREQUENCY


class NoiseSizeError(ValueError):
    pass


def _high_pass_integral(g, kp, ki):
    """Integral over the band of |1 - H|^2 / (2 pi^2 f^2), in 1/Hz.

    A random walk of timing with variance D a second has the one-sided density D / (2 pi^2 f^2),
    and the loop passes it through 1 - H."""
    for name, value in (("g", g), ("Kp", kp), ("KI", ki)):
        if not (math.isfinite(value) and value > 0):
            raise NoiseSizeError(f"{name} = {value!r} must be positive")

    def density(log_f):
        f = math.exp(log_f)
        rejection = abs(1 - closed_loop(f, g, kp, ki)) ** 2
        return rejection / (2 * math.pi ** 2 * f ** 2) * f

    value, _ = integrate.quad(density, math.log(BAND[0]), math.log(BAND[1]), limit=200)
    return value


def ring_cycle_sigma(jitter, ring_frequency, g, kp, ki):
    """Phase step a ring cycle, in cycles rms, of white FM that gives JITTER (s rms) in lock."""
    if not (jitter >= 0 and ring_frequency > 0):
        raise NoiseSizeError("jitter and ring frequency must be given")
    period = 1 / ring_frequency
    diffusion = jitter ** 2 / _high_pass_integral(g, kp, ki)
    return math.sqrt(diffusion * period) / period


def current_sigma(jitter, g, kp, ki):
    """Relative frequency error a reference cycle, rms and white, that gives JITTER (s rms)."""
    if not jitter >= 0:
        raise NoiseSizeError("jitter must be given")
    diffusion = jitter ** 2 / _high_pass_integral(g, kp, ki)
    return math.sqrt(diffusion / T_REF)

