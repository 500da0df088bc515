"""Jitter budget of oliphase at 5 GHz, an estimate from simulated sensitivities and device noise."""

import json
import math
import numbers
import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from oliphase import spice
from oliphase.bench import cpu_seconds
from oliphase.edges import WaveformError, crossings
from oliphase.loop_model import REFERENCE_FREQUENCY, closed_loop_poles, open_loop
from oliphase.mismatch import subcircuits

CARRIER = 5e9
BAND = (100e3, REFERENCE_FREQUENCY / 2)

# The reference is taken as noise-free, and the TDC and divider devices are not simulated here.
NOT_INCLUDED = ("reference", "tdc_divider_devices")


class NoiseError(ValueError):
    pass


# Spectra and integration

def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise NoiseError("a spectrum needs equal 1-D arrays of frequency and density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("a spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("spectrum frequencies must be positive and rising")
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    return frequency, density


def band_power(frequency, density, band=BAND, points=4001):
    """Integral of a single-sided density over BAND, interpolated log-log where it is positive."""
    frequency, density = _spectrum(frequency, density)
    low, high = band
    if not frequency[0] <= low * (1 + 1e-9) or not frequency[-1] >= high * (1 - 1e-9):
        raise NoiseError(f"spectrum from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover "
                         f"{low:.3g} to {high:.3g} Hz")
    grid = np.geomspace(low, high, points)
    if np.all(density > 0):
        values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    else:
        values = np.interp(grid, frequency, density)
    # trapezoids in log f are exact for a flat density times f and close for power laws
    return float(np.trapezoid(values * grid, np.log(grid)))


def jitter_from_phase(frequency, phase_psd, carrier=CARRIER, band=BAND):
    """rms jitter in seconds of a single-sided phase noise S_phi (rad^2/Hz) of a CARRIER in Hz."""
    return math.sqrt(band_power(frequency, phase_psd, band)) / (2 * math.pi * carrier)


def jitter_from_time(frequency, time_psd, band=BAND):
    """rms jitter in seconds of a single-sided timing noise (s^2/Hz)."""
    return math.sqrt(band_power(frequency, time_psd, band))


def phase_noise_dbc(time_psd, carrier=CARRIER):
    """L(f) in dBc/Hz at CARRIER of a single-sided timing noise density."""
    phase = (2 * math.pi * carrier) ** 2 * np.asarray(time_psd, dtype=float)
    return 10 * np.log10(np.maximum(phase / 2, 1e-300))


def sequence_psd(values, rate=REFERENCE_FREQUENCY):
    """Single-sided PSD of a sampled sequence, mean removed, Hann window, DC bin dropped.

    The density times the bin width sums to about the sequence's variance, so a band sum of it is
    the band power. Returns (frequency, density).
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 64:
        raise NoiseError(f"a sequence of {values.size} samples is too short for a spectrum (64 at least)")
    if not np.all(np.isfinite(values)):
        raise NoiseError("a sequence holds a value that is not finite")
    values = values - values.mean()
    window = np.hanning(len(values))
    spectrum = np.fft.rfft(values * window)
    density = 2 * np.abs(spectrum) ** 2 / (rate * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(len(values), 1 / rate)
    if len(values) % 2 == 0:
        density[-1] /= 2
    return frequency[1:], density[1:]


def band_sum(frequency, density, band=BAND):
    """Band power of a binned density, each bin counted when its centre lies in BAND."""
    frequency = np.asarray(frequency)
    width = frequency[1] - frequency[0]
    inside = (frequency >= band[0]) & (frequency <= band[1] * (1 + 1e-9))
    return float(np.sum(np.asarray(density)[inside]) * width)


# The loop

@dataclass
class Loop:
    """The locked loop at one corner: g in TDC codes per cycle per LSB, TDC step in s, Kdco in Hz/LSB."""
    g: float
    kp: float
    ki: float
    n: int
    tdc_step: float
    kdco: float
    latency: int = 1

    @classmethod
    def from_mapping(cls, values):
        if isinstance(values, cls):
            return values
        names = ("g", "kp", "ki", "n", "tdc_step", "kdco")
        try:
            missing = [name for name in names if name not in values]
        except TypeError as error:
            raise NoiseError(f"loop parameters must be a mapping, got {type(values).__name__}") from error
        if missing:
            raise NoiseError(f"loop parameters lack {', '.join(missing)}")
        loop = cls(**{name: values[name] for name in names}, latency=values.get("latency", 1))
        loop.check()
        return loop

    def check(self):
        for name in ("g", "kp", "tdc_step", "kdco"):
            value = getattr(self, name)
            if not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
                raise NoiseError(f"loop parameter {name} = {value!r} must be a positive number")
        if not isinstance(self.ki, numbers.Real) or not math.isfinite(self.ki) or self.ki < 0:
            raise NoiseError(f"loop parameter ki = {self.ki!r} must be zero or positive")
        if not isinstance(self.n, numbers.Real) or not 8 <= self.n <= 16 or self.n != int(self.n):
            raise NoiseError(f"divider value {self.n} is outside 8 to 16")
        if not self.tdc_step < 50e-12:
            raise NoiseError(f"TDC step {self.tdc_step} s is not in seconds")
        if np.any(np.abs(closed_loop_poles(self.g, self.kp, self.ki, self.latency)) >= 1):
            raise NoiseError(f"the loop is unstable for g = {self.g}, Kp = {self.kp}, KI = {self.ki}")

    @property
    def seconds_per_lsb(self):
        """Ring timing moved in one reference cycle by one LSB of code."""
        return self.kdco / (self.n * REFERENCE_FREQUENCY ** 2)

    def _open(self, frequency):
        z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / REFERENCE_FREQUENCY)
        return z, open_loop(z, self.g, self.kp, self.ki, self.latency)

    def tdc_gain(self, frequency):
        """|H|^2, from a timing error at the TDC to the ring's timing."""
        _, loop = self._open(frequency)
        return np.abs(loop / (1 + loop)) ** 2

    def ring_gain(self, frequency):
        """|1 - H|^2, from the free-running ring's timing to the locked ring's."""
        _, loop = self._open(frequency)
        return np.abs(1 / (1 + loop)) ** 2

    def code_gain(self, frequency):
        """From a code error in LSB, held one cycle, to the locked ring's timing in s."""
        z, loop = self._open(frequency)
        ring = self.seconds_per_lsb / (z * (1 - 1 / z))
        return np.abs(ring / (1 + loop)) ** 2


# Quantization from the model's locked run

ORDERS = {"rounding": 0, "first": 1, "second": 2}


@dataclass
class Locked:
    """A locked run of the model: phase error in s (> 0: divided edge late) and code per cycle."""
    phase_error: np.ndarray
    code: np.ndarray
    order: int
    code_exact: np.ndarray = None
    levels: np.ndarray = None

    @classmethod
    def from_mapping(cls, values):
        if isinstance(values, cls):
            return values
        try:
            error = values["phase_error_s"]
            code = values["code"]
            order = values["order"]
        except (KeyError, TypeError) as missing:
            raise NoiseError(f"the locked run lacks {missing}") from missing
        order = ORDERS.get(order, order)
        if order not in (0, 1, 2):
            raise NoiseError(f"sigma-delta order {values['order']!r} is not rounding, first or second")
        exact, levels = values.get("code_exact"), values.get("levels")
        locked = cls(_series("phase_error_s", error), _series("code", code), order,
                     None if exact is None else _series("code_exact", exact),
                     None if levels is None else _series("levels", levels))
        locked.check()
        return locked

    def check(self):
        if len(self.code) != len(self.phase_error):
            raise NoiseError(f"{len(self.code)} codes for {len(self.phase_error)} phase errors")
        if np.any(self.code != np.round(self.code)) or np.any((self.code < 0) | (self.code > 1023)):
            raise NoiseError("the code record holds a value that is not a 10-bit code")
        if np.max(np.abs(self.phase_error)) > 1e-9:
            raise NoiseError("phase errors above 1 ns: the record is not in seconds or not locked")
        if self.code_exact is not None and len(self.code_exact) != len(self.code):
            raise NoiseError("code_exact and code differ in length")
        if self.levels is not None and self.levels.shape != (1024,):
            raise NoiseError("levels must hold the DAC output of all 1024 codes, in LSB")


def _series(name, values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{name} does not hold numbers") from error
    if values.ndim != 1 or len(values) < 64:
        raise NoiseError(f"{name} needs a 1-D record of 64 cycles at least")
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} holds a value that is not finite")
    return values


def tdc_decode(phase_error, step):
    """Mid-rise TDC value in steps: +/-(count + 1/2), +/-16.5 when saturated."""
    count = np.floor(np.abs(phase_error) / step)
    value = np.where(count >= 16, 16.5, count + 0.5)
    return np.where(phase_error >= 0, value, -value)


def tdc_quantization(locked, loop):
    """TDC quantization term from the locked record: its error sequence through |H|^2.

    Returns (jitter in s, frequency, timing density at the ring)."""
    locked, loop = Locked.from_mapping(locked), Loop.from_mapping(loop)
    error = tdc_decode(locked.phase_error, loop.tdc_step) * loop.tdc_step - locked.phase_error
    frequency, density = sequence_psd(error)
    shaped = density * loop.tdc_gain(frequency)
    return math.sqrt(band_sum(frequency, shaped)), frequency, shaped


def filter_output(decoded, kp, ki):
    """The PI filter's output without its integrator's start value, per cycle, in LSB."""
    integral = np.cumsum(ki * (decoded + np.concatenate(([0.0], decoded[:-1]))))
    return kp * decoded + integral


def code_error(locked, loop):
    """DAC quantization error in LSB per cycle: the level reached minus the filter's exact output.

    Without the model's exact output the filter is run again on the decoded record. The lag and the
    integrator's start value are those that fit the code record best, and the fit must stay inside
    the quantizer's own bound, else the record does not match the filter. With measured DAC levels
    the error is taken from the level that each code reaches."""
    locked, loop = Locked.from_mapping(locked), Loop.from_mapping(loop)
    if locked.code_exact is not None:
        exact, codes = locked.code_exact, locked.code
    else:
        rebuilt = filter_output(tdc_decode(locked.phase_error, loop.tdc_step), loop.kp, loop.ki)
        fits = []
        for lag in range(3):
            codes, exact = locked.code[lag:], rebuilt[:len(rebuilt) - lag]
            exact = exact + np.mean(codes - exact)
            fits.append((float(np.max(np.abs(codes - exact))), lag, codes, exact))
        worst, _, codes, exact = min(fits, key=lambda fit: fit[0])
        if worst > 0.5 * 2 ** locked.order + 0.05:
            raise NoiseError(f"the code record departs {worst:.2f} LSB from the filter's output, so "
                             "it does not match the Kp, KI and TDC step given")
    reached = locked.levels[codes.astype(int)] if locked.levels is not None else codes
    error = reached - exact
    return error - error.mean()


def dac_quantization(locked, loop):
    """DAC quantization term from the locked record. Returns (jitter in s, frequency, density)."""
    loop = Loop.from_mapping(loop)
    frequency, density = sequence_psd(code_error(locked, loop))
    shaped = density * loop.code_gain(frequency)
    return math.sqrt(band_sum(frequency, shaped)), frequency, shaped


def dac_quantization_white(order, loop, frequency=None):
    """DAC quantization of a white 1/12 LSB^2 error shaped by (1 - z^-1)^order, for comparison.

    Rounding in lock is not white, so the order-0 figure is a reference point only. Returns
    (jitter in s, frequency, density)."""
    loop = Loop.from_mapping(loop)
    order = ORDERS.get(order, order)
    if order not in (0, 1, 2):
        raise NoiseError(f"sigma-delta order {order!r} is not rounding, first or second")
    if frequency is None:
        frequency = np.geomspace(BAND[0], BAND[1], 2001)
    shaping = np.abs(2 * np.sin(np.pi * frequency / REFERENCE_FREQUENCY)) ** (2 * order)
    density = (2 / 12 / REFERENCE_FREQUENCY) * shaping * loop.code_gain(frequency)
    return jitter_from_time(frequency, density), frequency, density


# Impulse sensitivity function

@dataclass
class Isf:
    """Phase shift per charge (rad/C) at fractions theta of the cycle from the p0 rising edge."""
    theta: np.ndarray
    h: np.ndarray

    def __post_init__(self):
        self.theta = np.asarray(self.theta, dtype=float)
        self.h = np.asarray(self.h, dtype=float)
        if self.theta.ndim != 1 or self.theta.shape != self.h.shape or len(self.theta) < 3:
            raise NoiseError("an ISF needs three points or more")
        if not (np.all(np.isfinite(self.theta)) and np.all(np.isfinite(self.h))):
            raise NoiseError("an ISF holds a value that is not finite")
        order = np.argsort(np.mod(self.theta, 1))
        self.theta, self.h = np.mod(self.theta, 1)[order], self.h[order]

    def at(self, theta):
        """Periodic linear interpolation."""
        theta = np.mod(np.asarray(theta, dtype=float), 1)
        wrapped_theta = np.concatenate((self.theta[-1:] - 1, self.theta, self.theta[:1] + 1))
        wrapped_h = np.concatenate((self.h[-1:], self.h, self.h[:1]))
        return np.interp(theta, wrapped_theta, wrapped_h)

    def mean(self):
        return float(np.mean(self.at(np.arange(256) / 256)))

    def rms(self):
        return float(np.sqrt(np.mean(self.at(np.arange(256) / 256) ** 2)))


def _pair(reference, kicked, period):
    """Kicked edge minus its reference edge, for every kicked edge within a quarter period."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if len(reference) < 2:
        raise NoiseError("the unkicked run has fewer than two edges")
    index = np.clip(np.searchsorted(reference, kicked), 1, len(reference) - 1)
    before, after = reference[index - 1], reference[index]
    nearest = np.where(np.abs(kicked - before) < np.abs(kicked - after), before, after)
    shift = kicked - nearest
    if np.any(np.abs(shift) > period / 4):
        raise NoiseError("a kicked edge lies a quarter period or more from every unkicked edge")
    return shift


def kick_shifts(reference_edges, kicked_edges, kicks, settle, period):
    """Phase shift in rad of each kick, from the edge shifts of the kicked run against the unkicked.

    REFERENCE_EDGES and KICKED_EDGES hold one array of edge times per node. The shift after each of
    the KICKS is the mean over every edge from SETTLE after it (one value, or one a kick) up to the
    next kick, and each kick's own shift is the step from the one before. An earlier edge is a phase
    lead."""
    if len(reference_edges) != len(kicked_edges) or not len(reference_edges):
        raise NoiseError("edges of the kicked and unkicked runs differ in their nodes")
    kicks = np.asarray(kicks, dtype=float)
    settle = np.broadcast_to(np.asarray(settle, dtype=float), kicks.shape)
    if len(kicks) < 1 or np.any(np.diff(kicks) <= settle[:-1]):
        raise NoiseError("kicks must be in time order and further apart than the settling time")
    times, shifts = [], []
    for reference, kicked in zip(reference_edges, kicked_edges):
        times.append(np.asarray(kicked, dtype=float))
        shifts.append(_pair(reference, kicked, period))
    times, shifts = np.concatenate(times), np.concatenate(shifts)

    before = shifts[times < kicks[0]]
    if len(before) and np.max(np.abs(before)) > 1e-16:
        raise NoiseError("the runs differ before the first kick")
    ends = np.append(kicks[1:], np.inf)
    total = []
    for start, wait, end in zip(kicks, settle, ends):
        inside = (times >= start + wait) & (times < end)
        if not np.any(inside):
            raise NoiseError(f"no edge between {start + wait:.4g} s and the next kick")
        total.append(np.mean(shifts[inside]))
    steps = np.diff(np.concatenate(([0.0], total)))
    return -2 * np.pi * steps / period


def kick_phase(kicks, edges):
    """Fraction of the cycle at each kick, from the p0 rising edges of the unkicked run."""
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(edges, kicks, side="right")
    if np.any(index < 1) or np.any(index >= len(edges)):
        raise NoiseError("a kick lies outside the run's p0 edges")
    return (np.asarray(kicks) - edges[index - 1]) / (edges[index] - edges[index - 1])


# Ring device noise

def fit_flicker(frequency, density):
    """White level and 1/f coefficient (at 1 Hz) of a density, weighted least squares."""
    frequency, density = _spectrum(frequency, density)
    if np.any(density <= 0):
        raise NoiseError("a device density is zero")
    basis = np.stack((np.ones_like(frequency), 1 / frequency), axis=1) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


@dataclass
class Device:
    """A ring device at the frozen points: its nodes and drain noise, white and 1/f at 1 Hz, in A^2/Hz."""
    name: str
    drain: str
    source: str
    white: list
    flicker: list


@dataclass
class DeviceNoise:
    """What the budget needs from the transistor runs at one corner."""
    corner: str
    band: int
    code: int
    given_code: int
    ring_frequency: float
    isf: dict
    isf_iring: dict
    node_delay: list
    frozen_theta: list
    devices: list
    bias_frequency: list
    bias_density: list
    bias_density_unfiltered: list
    lsb_current: float
    current_gain: float
    isf_linearity: float
    cpu_s: float

    def node_isf(self):
        return Isf(self.isf["theta"], self.isf["h"]), Isf(self.isf_iring["theta"], self.isf_iring["h"])

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self)))

    @classmethod
    def load(cls, source):
        if isinstance(source, cls):
            return source
        values = json.loads(Path(source).read_text()) if isinstance(source, (str, Path)) else source
        try:
            values = dict(values)
            values["devices"] = [d if isinstance(d, Device) else Device(**d) for d in values["devices"]]
            device = cls(**values)
        except (TypeError, KeyError) as error:
            raise NoiseError(f"device noise record is incomplete: {error}") from error
        device.check()
        return device

    def check(self):
        self.node_isf()
        if len(self.node_delay) != 8:
            raise NoiseError("the ring needs the delay of all eight nodes")
        points = len(self.frozen_theta)
        if not self.devices or any(len(d.white) != points or len(d.flicker) != points
                                   for d in self.devices):
            raise NoiseError("every device needs its noise at every frozen point")
        _spectrum(self.bias_frequency, self.bias_density)
        _spectrum(self.bias_frequency, self.bias_density_unfiltered)
        if not (self.lsb_current > 0 and self.current_gain > 0 and self.ring_frequency > 0):
            raise NoiseError("LSB current, current gain and ring frequency must be positive")


def ring_coefficients(device):
    """White and flicker coefficients (rad^2) of the free-running ring's phase noise.

    S_phi(f) = white / (2 pi f)^2 + flicker / (f (2 pi f)^2). Each device's noise current runs from
    its drain node to its source node, so it sees the drain's ISF less the source's. The time
    average over the frozen points gives the white term from h^2 S and the flicker term from the
    square of the mean of h sqrt(K)."""
    device = DeviceNoise.load(device)
    node, iring = device.node_isf()
    theta = np.asarray(device.frozen_theta)

    def sensitivity(net):
        if net == "iring":
            return iring.at(theta)
        match = re.fullmatch(r"p([0-7])", net)
        if match:
            return node.at(theta - device.node_delay[int(match.group(1))])
        return np.zeros_like(theta)

    white = flicker = 0.0
    for part in device.devices:
        h = sensitivity(part.drain) - sensitivity(part.source)
        white += np.mean(h ** 2 * np.asarray(part.white))
        flicker += np.mean(h * np.sqrt(part.flicker)) ** 2
    return white, flicker


def ring_time_psd(device, frequency):
    """Single-sided timing noise (s^2/Hz) of the free-running ring."""
    device = DeviceNoise.load(device)
    white, flicker = ring_coefficients(device)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    phase = white / omega ** 2 + flicker * 2 * np.pi / omega ** 3
    return phase / (2 * np.pi * device.ring_frequency) ** 2


def bias_time_psd(device, frequency, filtered=True):
    """Timing noise of the ring from the bias and DAC current noise through its current gain."""
    device = DeviceNoise.load(device)
    density = device.bias_density if filtered else device.bias_density_unfiltered
    current = np.exp(np.interp(np.log(frequency), np.log(device.bias_frequency),
                               np.log(np.maximum(density, 1e-300))))
    phase = device.current_gain ** 2 * current / np.asarray(frequency) ** 2
    return phase / (2 * np.pi * device.ring_frequency) ** 2


# The budget

def budget(device, locked, loop, orders=("rounding", "first", "second"), extra=None):
    """rms jitter in ps of each source at 5 GHz over 100 kHz to 156.25 MHz, and their total.

    DEVICE comes from device_noise, LOCKED is the model's locked run and LOOP its parameters. Terms
    listed in EXTRA (ps) are added as they are. The total is the root-sum-square of the terms. The
    unfiltered bias figure and the white quantization figures are there for comparison."""
    device, loop = DeviceNoise.load(device), Loop.from_mapping(loop)
    locked = Locked.from_mapping(locked)
    frequency = np.geomspace(BAND[0] / 2, BAND[1], 1201)
    ps = 1e12

    ring = ring_time_psd(device, frequency) * loop.ring_gain(frequency)
    bias = bias_time_psd(device, frequency) * loop.ring_gain(frequency)
    bias_open = bias_time_psd(device, frequency, False) * loop.ring_gain(frequency)
    tdc, tdc_frequency, tdc_density = tdc_quantization(locked, loop)
    dac, dac_frequency, dac_density = dac_quantization(locked, loop)
    terms = {
        "ring_devices": jitter_from_time(frequency, ring) * ps,
        "dac_bias": jitter_from_time(frequency, bias) * ps,
        "dac_quantization": dac * ps,
        "tdc_quantization": tdc * ps,
    }
    for name, value in (extra or {}).items():
        if not isinstance(value, numbers.Real) or not math.isfinite(value) or value < 0:
            raise NoiseError(f"extra term {name} = {value!r} ps")
        terms[name] = float(value)
    white, flicker = ring_coefficients(device)
    free = ring_time_psd(device, frequency)
    at_1mhz = float(np.interp(1e6, frequency, phase_noise_dbc(free)))
    comparison = {
        "dac_bias_unfiltered": jitter_from_time(frequency, bias_open) * ps,
        "ring_free_running_1mhz_dbc": at_1mhz,
        "ring_flicker_corner_hz": flicker / white if white > 0 else float("nan"),
        "locked_rms": float(np.std(locked.phase_error)) * ps,
        "locked_band_rms": math.sqrt(band_sum(*sequence_psd(locked.phase_error))) * ps,
        "current_gain_mhz_per_ua": device.current_gain * 1e-12,
        "kdco_over_lsb_current": loop.kdco / device.lsb_current / device.current_gain,
        "isf_iring_over_current_gain": device.node_isf()[1].mean()
        / (2 * np.pi * device.current_gain),
    }
    for order in orders:
        comparison[f"dac_quantization_white_{order}"] = dac_quantization_white(order, loop)[0] * ps
    return {
        "terms_ps": terms,
        "total_ps": math.sqrt(sum(v ** 2 for v in terms.values())),
        "order": locked.order,
        "comparison": comparison,
        "not_included": [name for name in NOT_INCLUDED if name not in terms],
        "spectra": {
            "frequency": frequency.tolist(),
            "ring_free_running": free.tolist(),
            "ring_devices": ring.tolist(),
            "dac_bias": bias.tolist(),
            "dac_bias_unfiltered": bias_open.tolist(),
            "tdc_quantization": _binned(tdc_frequency, tdc_density),
            "dac_quantization": _binned(dac_frequency, dac_density),
        },
    }


def _binned(frequency, density, per_decade=20):
    """A periodogram averaged in log bins, for plots."""
    edges = np.geomspace(BAND[0], BAND[1], int(per_decade * math.log10(BAND[1] / BAND[0])) + 1)
    centres, values = [], []
    for low, high in zip(edges, edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        if np.any(inside):
            centres.append(math.sqrt(low * high))
            values.append(float(np.mean(density[inside])))
    return [centres, values]


# Transistor runs

RING_STEP = 2.5e-12
RING_RELEASE = 0.1e-9
KICK_CHARGE = 0.5e-15          # checked by the opposite pair at the start of each run
KICK_EDGE = 2e-12
KICK_START = 0.4e-9            # the ring's swing is steady from 0.3 ns on
NODE_SETTLE = 0.8              # periods after a kick before its shift is read
IRING_SETTLE = 1.0
SWEEP_KICKS = 18
SWEEP_SPACING = 1 + 7 / 18     # steps the cycle by 7/18, so 18 kicks fall on 18 points
IRING_KICKS = 3
IRING_SPACING = 1 + 2 / 3
FROZEN_POINTS = 16
NOISE_SWEEP = "dec 2 1e3 1e9"
BIAS_SWEEP = "dec 10 1e3 1e9"
GAIN_CODES = 16                # second code of the current gain
CODE_TOLERANCE = 0.002
CODE_REACH = 256
GAIN_WINDOW = (0.35e-9, 1.0e-9)
SUM_RESISTANCE = 1e6           # large, so that its own noise is far below the currents it reads
# Gmin steps on the way to an operating point report a singular matrix and recover. What the run
# then gives is checked: edges, finite densities and a DAC current that rises with code.
GMIN_STEP = r"^Warning: singular matrix"
NODES = [f"p{k}" for k in range(8)]
WAVE = [f"v({node})" for node in NODES] + ["v(iring)"]


def kick_schedule(period=1 / CARRIER):
    """(time, node, charge) of every kick, in nominal periods of the target.

    The run opens with a pair of opposite kicks two periods apart, at nearly the same point of the
    cycle, which checks that the kicks are small. Then p0 is kicked across the cycle in steps of
    7/18 of a period, and iring last."""
    kicks = [(KICK_START, "p0", KICK_CHARGE), (KICK_START + 2 * period, "p0", -KICK_CHARGE)]
    start = KICK_START + 4.025 * period
    for m in range(SWEEP_KICKS):
        kicks.append((start + m * SWEEP_SPACING * period, "p0", KICK_CHARGE))
    start = kicks[-1][0] + SWEEP_SPACING * period
    for m in range(IRING_KICKS):
        kicks.append((start + m * IRING_SPACING * period, "iring", KICK_CHARGE))
    return kicks


def _pwl(kicks, node, scale):
    points = ["0 0"]
    for time, where, charge in kicks:
        peak = scale * charge / KICK_EDGE if where == node else 0.0
        points += [f"{time - KICK_EDGE:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + KICK_EDGE:.6e} 0"]
    return f"PWL({' '.join(points)})"


def _head(corner, title):
    return [title, f".include {corner.header}", f".include {corner.netlist}"]


def _driver(vdd, node, level):
    """A logic input through the logic's output cell, which inverts."""
    if isinstance(level, (int, float)):
        source = f"{(1 - level) * vdd:g}"
    else:
        source = "PWL(" + " ".join(f"{t:.6g} {(1 - v) * vdd:g}" for t, v in level) + ")"
    return [f"V{node} {node}n 0 {source}", f"X{node}cell vdd 0 {node}n {node} logic_driver"]


def levels(value, width):
    return ["high" if value >> k & 1 else "low" for k in range(width)]


def ring_deck(corner, band, code, kicks, scale, stop):
    """Bias, DAC, ring, banks, phase buffers into the lane loads and tap buffers into their loads.

    Tap 0 drives a copy of the divider's clock input like the other seven, since the divider itself
    only adds a kick every N cycles that the two runs share. The codes are static, so one output
    cell for each level drives every code and band input."""
    vdd = corner.vdd
    lines = _head(corner, f"ring ISF at band {band} code {code}")
    lines += [".option method=trap", "Vsupply vdd 0 {vdd}",
              "Xbias vdd 0 settle vbp bias",
              "Xdac vdd 0 vbp " + " ".join(levels(code, 10)) + " iring dac",
              "Xring vdd 0 iring ringrst " + " ".join(NODES) + " ring",
              "Cwvbp vbp 0 {cwire}", "Cwiring iring 0 {cwire}"]
    for k, node in enumerate(NODES):
        lines += [f"Xbank{k} {node} 0 {' '.join(levels(band, 4))} bank",
                  f"Xphase{k} vdd 0 {node} ph{k} phase_buffer",
                  f"Clane{k} ph{k} 0 {{clane}}", f"Cwph{k} ph{k} 0 {{cwire}}",
                  f"Cw{node} {node} 0 {{cwire}}",
                  f"Xtap{k} vdd 0 {node} tap{k} tap_buffer", f"Cwtap{k} tap{k} 0 {{cwire}}",
                  f"Ndummy{k}p dummy{k} tap{k} vdd vdd pmos_rvt nfin=2 l=20n",
                  f"Ndummy{k}n dummy{k} tap{k} 0 0 nmos_rvt nfin=1 l=20n",
                  f"Cwdummy{k} dummy{k} 0 {{cwire}}"]
    lines += _driver(vdd, "high", 1) + _driver(vdd, "low", 0) + _driver(vdd, "settle", 0)
    lines += _driver(vdd, "ringrst", [(0, 1), (RING_RELEASE, 1), (RING_RELEASE + 20e-12, 0)])
    # the unkicked run keeps the same PWL corners, so both runs step through the same time points
    lines += [f"Ikickp0 0 p0 {_pwl(kicks, 'p0', scale)}",
              f"Ikickiring 0 iring {_pwl(kicks, 'iring', scale)}"]
    lines += [f".save {' '.join(WAVE)}",
              f".tran {RING_STEP:g} {stop:.6e} 0 {RING_STEP:g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
              f"wrdata wave.txt {' '.join(WAVE)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _ring_run(corner, folder, band, code, kicks, scale, stop):
    folder = Path(folder)
    spice.run(ring_deck(corner, band, code, kicks, scale, stop), folder, "ring", tolerate=GMIN_STEP)
    table = spice.read_table(folder / "wave.txt", WAVE)
    spice.check_end(table, stop)
    return table


def _edges(table, level, rising=True):
    return [crossings(table["time"], table[f"v({node})"], level, rising, hysteresis=0.02)
            for node in NODES]


def ring_devices(netlist_text):
    """(name, drain, source) of every transistor of the ring subcircuit, in its port names."""
    cells = subcircuits(netlist_text)
    if "ring" not in cells:
        raise NoiseError("the netlist holds no ring subcircuit")
    ports, body, _ = cells["ring"]
    expected = ["vdd", "vss", "iring", "rst"] + NODES
    if ports != expected:
        raise NoiseError(f"ring ports {ports}, expected {expected}")
    devices = []
    for line in body:
        fields = line.split()
        if fields[0].startswith("n"):
            if len(fields) < 6:
                raise NoiseError(f"transistor line too short: '{line}'")
            devices.append((fields[0], fields[1], fields[3]))
    if not devices:
        raise NoiseError("the ring subcircuit holds no transistor")
    return devices


def freeze_deck(corner, points, devices, vdd):
    """The ring alone with its nodes held at each frozen point, its drain currents summed.

    Each node and iring is held by a source, so every device's channel noise flows through the
    sources of its own drain and source. The F sources copy the eight node currents into one
    resistor, whose voltage is the noise output. KLU breaks .noise, so this deck uses Sparse."""
    lines = _head(corner, "ring device noise at frozen points of its cycle")
    lines += [".option sparse", f"Vsupply vdd 0 {vdd:g}", "Vrst rst 0 0",
              "Xring vdd 0 iring rst " + " ".join(NODES) + " ring"]
    first = points[0]
    for node in NODES + ["iring"]:
        lines.append(f"Vf{node} {node} 0 dc {first[node]:.9g}")
    lines += [f"F{node} 0 sum Vf{node} 1" for node in NODES]
    lines += [f"Rsum sum 0 {SUM_RESISTANCE:g}", "Vin in 0 dc 0 ac 1", "Rin in 0 1k"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    names = " ".join(f"onoise_n.xring.{name}" for name, _, _ in devices)
    for j, point in enumerate(points):
        lines += [f"alter vf{node} dc = {point[node]:.9g}" for node in NODES + ["iring"]]
        lines += [f"noise v(sum) vin {NOISE_SWEEP} 1", "setplot previous",
                  f"wrdata frozen{j}.txt {names}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read_columns(path, names):
    """A wrdata table of noise vectors: frequency and one column a name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no table {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    wanted = [name.lower() for name in names]
    if [h.lower() for h in header[1:]] != wanted:
        raise NoiseError(f"{path}: header does not list {', '.join(names)}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise NoiseError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or len(data) < 2:
        raise NoiseError(f"{path}: {data.shape} values for {len(names)} vectors")
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: a value is not finite")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def other_code(code):
    return code + GAIN_CODES if code + GAIN_CODES <= 1023 else code - GAIN_CODES


def bias_deck(corner, code, v_iring, current_codes):
    """Bias and DAC into a source held at the ring's top voltage: the current at each of
    CURRENT_CODES, then the current noise into the ring at CODE with the vbp low-pass and with its
    resistor shorted."""
    vdd = corner.vdd
    lines = _head(corner, f"bias and DAC current noise at code {code}")
    lines += [".option sparse", "Vsupply vdd 0 {vdd}", "Xbias vdd 0 settle vbp bias",
              "Xdac vdd 0 vbp " + " ".join(f"d{k}" for k in range(10)) + " iring dac",
              "Cwvbp vbp 0 {cwire}", "Cwiring iring 0 {cwire}",
              f"Vfiring iring 0 dc {v_iring:.9g}", "Fsense 0 sum Vfiring 1",
              f"Rsum sum 0 {SUM_RESISTANCE:g}", "Vin in 0 dc 0 ac 1", "Rin in 0 1k"]
    lines += _driver(vdd, "settle", 0)
    for k in range(10):
        lines += _driver(vdd, f"d{k}", code >> k & 1)

    def set_code(value):
        return [f"alter vd{k} dc = {(1 - (value >> k & 1)) * vdd:g}" for k in range(10)]

    # each noise run leaves its densities in the plot before the integrated one
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for value in current_codes:
        lines += set_code(value) + ["op", f"echo current_{value} = $&i(vfiring)"]
    lines += set_code(code)
    lines += [f"noise v(sum) vin {BIAS_SWEEP} 1", "setplot previous",
              "wrdata filtered.txt onoise_spectrum onoise_rsum",
              "alter r.xbias.rf = 1",
              f"noise v(sum) vin {BIAS_SWEEP} 1", "setplot previous",
              "wrdata unfiltered.txt onoise_spectrum onoise_rsum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _window_frequency(table, level):
    """Mean frequency of the eight nodes over GAIN_WINDOW."""
    values = []
    for edges in _edges(table, level):
        edges = edges[(edges >= GAIN_WINDOW[0]) & (edges <= GAIN_WINDOW[1])]
        if len(edges) < 3:
            raise NoiseError("fewer than three ring edges in the current gain window")
        values.append((len(edges) - 1) / (edges[-1] - edges[0]))
    return float(np.mean(values))


def _current_density(path):
    frequency, columns = _read_columns(path, ["onoise_spectrum", "onoise_rsum"])
    own = columns["onoise_spectrum"] ** 2 - columns["onoise_rsum"] ** 2
    if np.any(own <= 0):
        raise NoiseError(f"{path}: the current noise is not above the sum resistor's own")
    return frequency, own / SUM_RESISTANCE ** 2


def _mid_level(table, start, stop):
    inside = (table["time"] > start) & (table["time"] < stop)
    if not np.any(inside):
        raise NoiseError("the ring run ends before its swing is read")
    return 0.5 * (table["v(p0)"][inside].max() + table["v(p0)"][inside].min())


def _short_frequency(corner, folder, band, code, kicks):
    table = _ring_run(corner, folder, band, code, kicks, 0.0, GAIN_WINDOW[1])
    try:
        return _window_frequency(table, _mid_level(table, GAIN_WINDOW[0], GAIN_WINDOW[1]))
    except WaveformError as error:
        raise NoiseError(f"ring at code {code}: {error}") from error


def device_noise(corner, folder, band, code):
    """Run the ring's ISF, its devices' noise and the bias and DAC noise at a Corner.

    BAND and CODE should put the ring near 5 GHz at that corner. The code is moved onto 5 GHz in
    this deck first, because its bias starts settled (see the design notes). Returns a DeviceNoise."""
    started = cpu_seconds()
    folder = Path(folder)
    period = 1 / CARRIER
    kicks = kick_schedule(period)

    # the code for 5 GHz, by one secant step from the given code
    given = code
    at_given = _short_frequency(corner, folder / "code", band, code, kicks)
    at_other = _short_frequency(corner, folder / "other", band, other_code(code), kicks)
    slope = (at_other - at_given) / (other_code(code) - code)
    if not slope > 0:
        raise NoiseError(f"ring frequency does not rise with code at band {band}, code {code}")
    if abs(at_given / CARRIER - 1) > CODE_TOLERANCE:
        code = int(round(code + (CARRIER - at_given) / slope))
        if not 0 <= code <= 1023 or abs(code - given) > CODE_REACH:
            raise NoiseError(f"band {band} at code {given} runs at {at_given / 1e9:.4f} GHz, and "
                             f"5 GHz would need code {code}")

    stop = kicks[-1][0] + IRING_SPACING * period
    reference = _ring_run(corner, folder / "unkicked", band, code, kicks, 0.0, stop)
    kicked = _ring_run(corner, folder / "kicked", band, code, kicks, 1.0, stop)

    # the cycle before the first kick sets the level, the node delays and the frozen points
    try:
        level = _mid_level(reference, KICK_START - 2 * period, KICK_START)
        rising = _edges(reference, level)
    except WaveformError as error:
        raise NoiseError(f"unkicked ring: {error}") from error
    p0 = rising[0]
    late = p0[p0 > KICK_START]
    if len(late) < 10:
        raise NoiseError("the ring does not run")
    frequency = (len(late) - 1) / (late[-1] - late[0])
    if abs(frequency / CARRIER - 1) > 0.01:
        raise NoiseError(f"band {band}, code {code} runs the ring at {frequency / 1e9:.4f} GHz")
    measured_period = 1 / frequency
    before = p0[p0 < KICK_START]
    if len(before) < 2:
        raise NoiseError("no whole ring cycle before the first kick")
    start, end = before[-2], before[-1]
    delay = [float(np.mod((edges[edges > start][0] - start) / (end - start), 1)) for edges in rising]

    # ISF from the kicks
    times = np.array([t for t, _, _ in kicks])
    nodes = np.array([node for _, node, _ in kicks])
    charges = np.array([q for _, _, q in kicks])
    settle = np.where(nodes == "p0", NODE_SETTLE, IRING_SETTLE) * measured_period
    try:
        reference_edges = rising + _edges(reference, level, rising=False)
        kicked_edges = _edges(kicked, level) + _edges(kicked, level, rising=False)
        h = kick_shifts(reference_edges, kicked_edges, times, settle, measured_period) / charges
        theta = kick_phase(times, p0)
    except WaveformError as error:
        raise NoiseError(f"kicked ring: {error}") from error
    on_node = (nodes == "p0") & (charges > 0)
    isf = Isf(theta[on_node], h[on_node])
    isf_iring = Isf(theta[nodes == "iring"], h[nodes == "iring"])
    linearity = abs(h[0] - h[1]) / (abs(h[0]) + abs(h[1]))

    # device noise at frozen points of the cycle before the kicks
    frozen_theta = np.arange(FROZEN_POINTS) / FROZEN_POINTS
    points = []
    for fraction in frozen_theta:
        when = start + fraction * (end - start)
        points.append({node: float(np.interp(when, reference["time"], reference[f"v({node})"]))
                       for node in NODES + ["iring"]})
    parts = ring_devices(Path(corner.netlist).read_text())
    freeze = folder / "frozen"
    spice.run(freeze_deck(corner, points, parts, corner.vdd), freeze, "frozen", tolerate=GMIN_STEP)
    names = [f"onoise_n.xring.{name}" for name, _, _ in parts]
    fits = {name: [] for name, _, _ in parts}
    for j in range(FROZEN_POINTS):
        noise_frequency, columns = _read_columns(freeze / f"frozen{j}.txt", names)
        for name, _, _ in parts:
            density = (columns[f"onoise_n.xring.{name}"] / SUM_RESISTANCE) ** 2
            fits[name].append(fit_flicker(noise_frequency, density))
    devices = [Device(name, drain, source, [w for w, _ in fits[name]], [k for _, k in fits[name]])
               for name, drain, source in parts]

    # bias and DAC current noise, the LSB current, and the current gain between the given codes
    v_iring = float(np.mean([point["iring"] for point in points]))
    codes = sorted({given, other_code(given), code, other_code(code)})
    text = spice.run(bias_deck(corner, code, v_iring, codes), folder / "bias", "bias",
                     tolerate=GMIN_STEP)
    found = spice.measures(text)
    if any(f"current_{value}" not in found for value in codes):
        raise NoiseError("the bias deck printed no DAC current")

    def current(value):
        # the held source sinks the DAC current, so its branch current is positive
        return found[f"current_{value}"]

    lsb = (current(other_code(code)) - current(code)) / (other_code(code) - code)
    if not lsb > 0:
        raise NoiseError(f"DAC current does not rise with code ({lsb:.3g} A per LSB)")
    hz_per_amp = (at_other - at_given) / (current(other_code(given)) - current(given))
    if not hz_per_amp > 0:
        raise NoiseError(f"ring frequency does not rise with its current ({hz_per_amp:.3g} Hz/A)")
    bias_frequency, filtered = _current_density(folder / "bias" / "filtered.txt")
    _, unfiltered = _current_density(folder / "bias" / "unfiltered.txt")

    return DeviceNoise(
        corner=corner.name, band=band, code=code, given_code=given,
        ring_frequency=float(frequency),
        isf={"theta": isf.theta.tolist(), "h": isf.h.tolist()},
        isf_iring={"theta": isf_iring.theta.tolist(), "h": isf_iring.h.tolist()},
        node_delay=delay, frozen_theta=frozen_theta.tolist(), devices=devices,
        bias_frequency=bias_frequency.tolist(), bias_density=filtered.tolist(),
        bias_density_unfiltered=unfiltered.tolist(), lsb_current=float(lsb),
        current_gain=float(hz_per_amp), isf_linearity=float(linearity),
        cpu_s=cpu_seconds() - started)
