"""Loop gain fitted from a phase-step trajectory, and the model's agreement with transistors."""

import numpy as np

LEAST_CYCLES = 6


class AgreementError(ValueError):
    pass


def fitted_gain(errors, codes):
    """Loop gain g in TDC steps a reference cycle per DAC LSB, from one trajectory.

    ERRORS[k] is the phase error at reference edge k in TDC steps (> 0: divided edge late) and
    CODES[k] the DAC code that the ring runs on from edge k to edge k + 1. A higher code makes the
    ring faster, so every cycle gives e[k + 1] - e[k] = b - g c[k]. The offset b takes up the
    difference between the locked code and the ring's own 5 GHz code, which the integrator has
    not removed yet.
    """
    if errors is None or codes is None:
        raise AgreementError("a trajectory or its code record is missing")
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if errors.ndim != 1 or codes.ndim != 1:
        raise AgreementError("a trajectory and its code record must be 1-D")
    if len(errors) < LEAST_CYCLES + 1:
        raise AgreementError(f"{len(errors)} phase errors, {LEAST_CYCLES + 1} needed")
    if len(codes) < len(errors) - 1:
        raise AgreementError(f"{len(codes)} codes for {len(errors)} phase errors")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(codes))):
        raise AgreementError("the trajectory holds a missing or non-finite value")

    change = np.diff(errors)
    codes = codes[:len(change)]
    if np.ptp(codes) < 2:
        raise AgreementError("the code record hardly moves, so g cannot be told from the offset")
    terms = np.column_stack([np.ones_like(codes), -codes])
    (_, gain), *_ = np.linalg.lstsq(terms, change, rcond=None)
    if not gain > 0:
        raise AgreementError(f"fitted loop gain {gain:.3g} is not positive")
    return float(gain)


def gain_error_pct(first, second):
    """Difference of the gains fitted from two trajectories, in % of the smaller one.

    Each argument is a pair (errors, codes) as fitted_gain takes them. Taking the smaller gain as
    the base makes a ratio of 1.25 read 25% whichever side is larger.
    """
    if first is None or second is None:
        raise AgreementError("a trajectory is missing")
    gains = sorted([fitted_gain(*first), fitted_gain(*second)])
    return 100 * (gains[1] - gains[0]) / gains[0]
