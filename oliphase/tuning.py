"""Band and code that put the ring on a target frequency, from measured points."""

BANDS = 16
CODES = 1024
MID = 512


class TuningError(ValueError):
    pass


def pick_band(frequency_at_mid, target):
    """Binary search over bands at mid-code (frequency falls with band), then the nearer neighbour."""
    low, high = 0, BANDS - 1
    while low < high:
        band = (low + high) // 2
        if frequency_at_mid(band) > target:
            low = band + 1
        else:
            high = band
    around = [b for b in (low - 1, low, low + 1) if 0 <= b < BANDS]
    for faster, slower in zip(around, around[1:]):
        if not frequency_at_mid(faster) > frequency_at_mid(slower):
            raise TuningError(f"band {slower} is not slower than band {faster}")
    candidates = [b for b in (low - 1, low) if 0 <= b < BANDS]
    return min(candidates, key=lambda b: abs(frequency_at_mid(b) - target))


def code_for(frequency_at, target, first=(256, 768), rounds=2):
    """Code at which the band reaches TARGET, by secant steps from two codes; None if out of reach."""
    a, b = first
    fa, fb = frequency_at(a), frequency_at(b)
    for _ in range(rounds):
        if fb == fa:
            raise TuningError(f"codes {a} and {b} give the same frequency")
        if fb < fa if b > a else fb > fa:
            raise TuningError("frequency falls with code")
        guess = round(b + (target - fb) * (b - a) / (fb - fa))
        if not 0 <= guess < CODES:
            return None
        if guess in (a, b):
            return guess
        a, fa, b, fb = b, fb, guess, frequency_at(guess)
    return b


def local_gain(frequency_at, code, target, span=16):
    """Hz per LSB around CODE, and the code moved onto TARGET with that slope."""
    low, high = max(code - span, 0), min(code + span, CODES - 1)
    gain = (frequency_at(high) - frequency_at(low)) / (high - low)
    if gain <= 0:
        raise TuningError(f"frequency does not rise with code around {code}")
    moved = round(code + (target - frequency_at(code)) / gain)
    return gain, min(max(moved, 0), CODES - 1)
