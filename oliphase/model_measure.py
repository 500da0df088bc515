"""Figures read from the model's runs: loop response to phase modulation, lock times, spurs."""

import math

import numpy as np

from scipy import optimize

from oliphase.edges import WaveformError, periods
from oliphase.loop_model import (KI_OVER_KP, KP_TIMES_G, REFERENCE_FREQUENCY, closed_loop,
                                 is_stable)

T_REF = 1 / REFERENCE_FREQUENCY


class MeasureError(ValueError):
    pass


def _series(name, values, least=2):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} does not hold numbers") from error
    if values.ndim != 1 or len(values) < least:
        raise MeasureError(f"{name} needs a 1-D record of {least} values at least")
    return values


# Closed-loop response

def tone_cycles(frequency, cycles):
    """Whole tone periods in CYCLES reference cycles, so that the tone sits on a DFT bin."""
    return max(1, round(frequency * cycles * T_REF))


def lock_in(cos_sum, sin_sum, cycles, missing, frequency, amplitude, phase):
    """Closed-loop response at one tone from the model's lock-in sums.

    The model adds up the divided edges' time modulation (phase error plus the reference's own
    modulation, in s) times cos and sin of 2 pi f k T over the CYCLES of a record that holds whole
    tone periods. The reference edges move by AMPLITUDE sin(2 pi f k T + PHASE), which puts
    AMPLITUDE / 2j e^(j PHASE) on the positive frequency, and H is the divided edges' share of
    it. A cycle without a divided edge, or a tone off its bin, fails."""
    values = [cos_sum, sin_sum, cycles, frequency, amplitude, phase]
    if not all(isinstance(v, (int, float, np.floating, np.integer)) and math.isfinite(v)
               for v in values):
        raise MeasureError("a lock-in sum or tone is missing or not finite")
    if missing:
        raise MeasureError(f"{int(missing)} cycles of the record have no divided edge")
    if cycles < 16 or not amplitude > 0:
        raise MeasureError("the record is too short or the tone has no amplitude")
    periods_in_record = frequency * cycles * T_REF
    if abs(periods_in_record - round(periods_in_record)) > 1e-6 or round(periods_in_record) < 1:
        raise MeasureError(f"a tone at {frequency:.6g} Hz does not fill whole periods")
    applied = amplitude / 2j * np.exp(1j * phase)
    return complex((cos_sum - 1j * sin_sum) / cycles / applied)


def _in_db(response):
    return 20 * np.log10(np.abs(np.asarray(response)))


def _ordered(frequencies, response):
    frequencies = _series("tone frequencies", frequencies, 3)
    response = np.asarray(response)
    if response.shape != frequencies.shape:
        raise MeasureError(f"{len(response)} responses for {len(frequencies)} tones")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(response))):
        raise MeasureError("a tone or its response is not finite")
    order = np.argsort(frequencies)
    frequencies, response = frequencies[order], response[order]
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise MeasureError("tone frequencies must differ and be positive")
    return frequencies, _in_db(response)


def bandwidth(frequencies, response):
    """Where |H| falls through -3 dB above its peak, interpolated in dB over log frequency."""
    frequencies, level = _ordered(frequencies, response)
    top = int(np.argmax(level))
    below = np.flatnonzero(level[top:] < -3.0)
    if below.size == 0:
        raise MeasureError("the response does not fall to -3 dB within the tones")
    index = top + int(below[0])
    if index == 0:
        raise MeasureError("the response is already below -3 dB at the lowest tone")
    low, high = np.log(frequencies[index - 1]), np.log(frequencies[index])
    share = (level[index - 1] + 3.0) / (level[index - 1] - level[index])
    return float(np.exp(low + share * (high - low)))


def peaking(frequencies, response):
    """Largest |H| in dB, from a parabola over log frequency through the top tone and its two
    neighbours; 0 dB at least, since the response starts at 1."""
    frequencies, level = _ordered(frequencies, response)
    top = int(np.argmax(level))
    best = level[top]
    if 0 < top < len(level) - 1:
        x = np.log(frequencies[top - 1:top + 2])
        curve = np.polyfit(x, level[top - 1:top + 2], 2)
        if curve[0] < 0:
            vertex = -curve[1] / (2 * curve[0])
            if x[0] <= vertex <= x[2]:
                best = max(best, float(np.polyval(curve, vertex)))
    return max(float(best), 0.0)


def fitted_loop(frequencies, response):
    """Proportional and integral gains of the loop, each times g, whose closed loop is nearest the
    measured complex response. The loop's form and latency are the filter's own, so the two
    products are all that the response leaves free."""
    frequencies = _series("tone frequencies", frequencies, 3)
    response = np.asarray(response, dtype=complex)
    if response.shape != frequencies.shape or not np.all(np.isfinite(response)):
        raise MeasureError("each tone needs one finite response")

    def misfit(logs):
        a, b = np.exp(logs)
        difference = closed_loop(frequencies, 1.0, a, b) - response
        return np.concatenate([difference.real, difference.imag])

    start = np.log([KP_TIMES_G, KP_TIMES_G * KI_OVER_KP])
    best = None
    for scale in (0.5, 1.0, 2.0, 4.0):
        result = optimize.least_squares(misfit, start + math.log(scale), method="lm")
        if best is None or result.cost < best.cost:
            best = result
    a, b = np.exp(best.x)
    if not is_stable(1.0, a, b):
        raise MeasureError("the fitted loop is unstable")
    residual = math.sqrt(2 * best.cost / len(frequencies))
    return float(a), float(b), residual


# Lock

def settled_from(errors, counts, n, step, window=64, limit_steps=3.0, start=0):
    """First cycle, from START on, of the run of good cycles that reaches the end of the record, if
    it is WINDOW cycles long: phase error within LIMIT_STEPS TDC steps and N ring cycles. None when
    the record does not end in lock."""
    errors = _series("phase errors", errors)
    counts = _series("ring counts", counts)
    if len(errors) != len(counts):
        raise MeasureError(f"{len(errors)} phase errors for {len(counts)} ring counts")
    if not step > 0 or n < 1 or window < 1:
        raise MeasureError("step, N and window must be positive")
    good = (np.abs(np.nan_to_num(errors, nan=np.inf)) <= limit_steps * step) & (counts == n)
    good[:start] = False
    bad = np.flatnonzero(~good)
    first = 0 if len(bad) == 0 else int(bad[-1]) + 1
    if len(good) - first < window:
        return None
    return first


# Case order

def trajectory_difference(first, later):
    """Reference cycles in which two recorded trajectories of one case differ in any field but the
    case id. A cycle without a divided edge (NaN error) matches only another such cycle. A missing
    record, a field that one record lacks, records of different cycles or a value that is not a
    number fail."""
    if first is None or later is None:
        raise MeasureError("a trajectory of the repeated case is missing")
    fields = set(first) - {"id"}
    if "cycle" not in fields or fields != set(later) - {"id"}:
        raise MeasureError("the two trajectories do not hold the same fields")
    columns = []
    for name in sorted(fields):
        try:
            pair = [np.asarray(record[name], dtype=float) for record in (first, later)]
        except (TypeError, ValueError) as error:
            raise MeasureError(f"the trajectory field {name} does not hold numbers") from error
        if any(column.ndim != 1 for column in pair) or len(pair[0]) != len(pair[1]):
            raise MeasureError(f"the trajectories' {name} records differ in length")
        columns.append(pair)
    cycles = columns[sorted(fields).index("cycle")]
    if len(cycles[0]) == 0:
        raise MeasureError("the trajectories are empty")
    if not np.array_equal(cycles[0], cycles[1]) or np.any(np.diff(cycles[0]) != 1):
        raise MeasureError("the trajectories do not hold the same consecutive cycles")
    differs = np.zeros(len(cycles[0]), dtype=bool)
    for one, other in columns:
        differs |= ~((one == other) | (np.isnan(one) & np.isnan(other)))
    return int(np.count_nonzero(differs))


# Spurs of the locked ring

def spur_lines(edge_times, least_offset=REFERENCE_FREQUENCY / 1000):
    """The strongest line of the ring's phase spectrum, at least LEAST_OFFSET from the carrier:
    its offset in Hz and level in dBc. A sinusoidal phase modulation of peak beta radians gives
    beta / 2 in each sideband. A Hann window keeps a line between bins from leaking away."""
    edge_times = _series("ring edges", edge_times, 256)
    if np.any(np.diff(edge_times) <= 0):
        raise WaveformError("ring edge times do not increase")
    deviation = periods(edge_times)
    mean_period = deviation.mean()
    time_error = np.concatenate(([0.0], np.cumsum(deviation - mean_period)))[:-1]
    phase = 2 * np.pi * (time_error - time_error.mean()) / mean_period
    window = np.hanning(len(phase))
    spectrum = np.abs(np.fft.rfft(phase * window)) * 2 / window.sum()
    offsets = np.fft.rfftfreq(len(phase), mean_period)
    usable = offsets >= least_offset
    if not np.any(usable):
        raise MeasureError("the record is too short to reach the least offset")
    index = np.flatnonzero(usable)[np.argmax(spectrum[usable])]
    return float(offsets[index]), 20 * math.log10(max(spectrum[index] / 2, 1e-30))
