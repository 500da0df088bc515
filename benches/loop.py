#!/usr/bin/env python3
"""Closed loop of oliphase at one corner (bench `loop`), in the specification's two-run form."""

import json
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from oliphase import spice  # noqa: E402
from oliphase.agreement import AgreementError, fitted_gain, gain_error_pct  # noqa: E402
from oliphase.bench import BenchError, Corner, cpu_seconds, fail, figure, note  # noqa: E402
from oliphase.edges import crossings, event_rising, frequency  # noqa: E402
from oliphase.lock import correction_right, cycle_counts, lock, phase_errors  # noqa: E402
from oliphase.loop_model import (REFERENCE_FREQUENCY as F_REF, gain_word, integral_gain,  # noqa: E402
                                 ki_word, kp_word, proportional_gain)
from oliphase.model_fits import tdc_words  # noqa: E402
from oliphase.power import average_power  # noqa: E402
from oliphase.ringsweep import RingSweep, SweepError  # noqa: E402
from oliphase.spur import reference_spur_dbc  # noqa: E402
from oliphase.tdc import word_agreement  # noqa: E402
from oliphase.tuning import code_for, local_gain, pick_band  # noqa: E402

N = 16
F_TARGET = N * F_REF
T_REF = 1 / F_REF
# Largest step wherever the ring runs on transistors, 50 steps a ring cycle, for 56% of the Newton
# iterations of a 2 ps step. Against 1 ps it reads the ring 0.15% slow and adds 0.02 ps rms to its
# periods. The probe that anchors the settling run's line runs at the same step, so the locked code
# carries the same offset.
STEP = 4e-12
# At ff the transistor run stopped 86 ps after its sixth reference edge with the time step at 5e-24 s
# and no cause given, where 3 ps ran through. An aborted transistor run is repeated once at 3 ps.
RETRY_STEP = 3e-12
ABORTED = "Timestep too small"
# Where only the TDC is on transistors it idles between reference edges, so the step follows the
# truncation error instead. Its charge tolerance is set below a node's charge (fF at 0.1 V), since
# the default of 10 fC leaves the error control blind. On the TDC fit at tt trtol=3 read the same
# eleven words as trtol=1 in 40% fewer iterations, and the default of 7 did not. ngspice lowers
# trtol to 1 wherever XSPICE devices are present, so the settling run keeps 1.
TRUNCATION = (100e-12, ".option trtol=3 chgtol=1e-16")
# At ff the settling run stopped 31.9 ns in, with the time step at 1.25e-22 s and no cause given,
# at the same time with a 3 ps print step, with gear integration and with the reference 10 fs
# later; with the largest step at 50 ps it ran through. An aborted settling run is repeated once
# with that largest step.
SETTLE_RETRY_LARGEST = 50e-12
# At ff both runs stopped so at their first settings again in the second CI run of release 0.5 (the
# settling run after 63 s of CPU, the transistor run after 20 s), so there they start with the
# settings of their repeat.
REPEAT_FIRST = ("ff",)


def starts_at_repeat(corner):
    return corner.params.get("process") in REPEAT_FIRST


# The settling run's TDC spends nine tenths of its time points within 0.3 ns of the reference
# edges. With reltol at 3e-3 the 176-cycle run at tt took 555 s of CPU against 805 s at the
# default 1e-3; its words matched for the first 60 cycles, after which the two closed loops part
# by one step now and then where the edge sits on a step's threshold.
SETTLE_OPTIONS = ".option reltol=3e-3"
TOP = ROOT / "circuits/oliphase_analog.sp"
COSIM = ROOT / "build/cosim/loop_cosim.so"
LOGIC_DELAY = 10e-12

# Supply grid from the bumps to the IP, and the IP's own decoupling
GRID_RESISTANCE = 1.0
DECOUPLING = 20e-12

RING_RELEASE = 0.1e-9
EDGE = 20e-12
# From its operating point the ring runs 0.2% fast in its first nanosecond and then slows with a
# time constant of about 3 ns: at tt, band 1, code 402 it read 5.0002 GHz at 2 ns, 4.9978 GHz at
# 7 ns and 4.9972 GHz from 9 ns on. A short probe reads the ring from 1.5 ns to 3.2 ns, only to
# steer the code. The full probe releases the divider at 3.1 ns, reads the ring from 7 ns and runs
# to the second divided edge, 2N + 1 ring cycles after the release (near 9.7 ns), because the
# first one comes one ring cycle after a whole period. Its node voltages are kept from the release
# on, for the transistor run.
SHORT_PROBE = (1.5e-9, 3.2e-9)
PROBE_RELEASE = 3.1e-9
RING_SETTLED = 7e-9
PROBE_ATTEMPTS = 4          # short probes, and as many full ones at most
PROBE_SPAN = 16             # least code distance between probes for a slope
PROBE_NEAR = 4              # largest distance of the locked code from the snapshot's
PROBE_DRIFT = 2e-4          # largest change of the settled ring's frequency across the probe
# The transistor run's TDC starts from its idle state at the end of the TDC fit, half a nanosecond
# before the first reference edge. The filter is in reset at that edge and ignores its word.
TDC_SETTLE = 0.5e-9
TDC_OUTPUTS = frozenset([f"q{k}" for k in range(16)] + ["lead", "sat"])
# The product's default order (the logic's CONTROL register resets to it)
SIGMA_DELTA_ORDER = 2

PHASE_STEP_STEPS = 14       # both runs: divided edge late by this at the first reference edge
# The settling run starts this far on the fast side of the fitted code, so that the divided edge
# comes into the TDC window with a frequency error (about 3.7 steps a cycle at tt) and the filter's
# computed jump has a ramp to cancel.
SETTLE_OFFSET = 24
# The filter's jump comes while the edge is still pulled in from up to 25 steps. KI rests from the
# ramp's reading until the phase is back within 2.5 steps, so the integrator does not wind up on
# the pull-in. Before it did, the phase peaked 4 steps late and lock came only at cycle 87 at tt and
# cycle 100 at ff. With the rest, in the settling runs at tt, ss and ff (schematic) lock came at
# cycles 34, 25 and 46, and the hold window opened at cycles 135, 93 and 65 of 176. 144 cycles
# leave the 64-cycle lock window and a 32-cycle hold window after the slowest lock.
SETTLE_CYCLES = 144
LOCK_WINDOW = 64
HOLD_LEAST = 32
CHECK_CYCLES = 10           # transistor run, at the locked code
SPUR_CYCLES = 8
# The code sampled in cycle k answers the word of cycle k - 1. The filter leaves reset at the first
# reference edge and idle at the second, so the code of cycle 2 is the first answer.
FIRST_ANSWER = 2
SELF_GAIN = 1.05
SELF_LIMIT_PCT = 10


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def rising(table, node, vdd):
    return crossings(table["time"], table[f"v({node})"], vdd / 2, hysteresis=0.05)


class Deck:
    """A deck of the analog top or its parts, with logic output cells and logic input loads."""

    def __init__(self, corner, title):
        self.corner = corner
        self.vdd = corner.vdd
        self.lines = [title, f".include {corner.header}", f".include {corner.netlist}",
                      f".include {TOP}", ".option method=trap", "Vsupply supply 0 {vdd}",
                      f"Rgrid supply vdd {{{GRID_RESISTANCE:g}*res_scale}}",
                      f"Cdecoupling vdd 0 {{{DECOUPLING:g}*cap_scale}}"]

    def add(self, *lines):
        self.lines.extend(lines)

    def driven(self, node, level_or_pwl):
        """A logic input through its output cell. The cell inverts, so the source gives the complement."""
        if isinstance(level_or_pwl, (int, float)):
            source = f"{(1 - level_or_pwl) * self.vdd:g}"
        else:
            points = " ".join(f"{t:.6g} {(1 - v) * self.vdd:g}" for t, v in level_or_pwl)
            source = f"PWL({points})"
        self.add(f"V{node} {node}_n 0 {source}",
                 f"X{node}_cell vdd 0 {node}_n {node} logic_driver")

    def clock(self, name, width, edges=(), first=None):
        """A clock from a 100 ohm source with 20 ps edges, through a two-inverter receiver.

        Periodic at the reference from FIRST on, or rising at each of EDGES, or held low. Times are
        the 50% points at the source."""
        if first is not None:
            source = (f"PULSE(0 {self.vdd:g} {first - EDGE / 2:.6g} {EDGE:g} {EDGE:g} "
                      f"{width - EDGE:.6g} {T_REF:.6g})")
        elif len(edges):
            points = ["0 0"]
            for t in edges:
                points += [f"{t - EDGE / 2:.6g} 0", f"{t + EDGE / 2:.6g} {self.vdd:g}",
                           f"{t + width - EDGE / 2:.6g} {self.vdd:g}",
                           f"{t + width + EDGE / 2:.6g} 0"]
            source = f"PWL({' '.join(points)})"
        else:
            source = "0"
        self.add(f"V{name} {name}_src 0 {source}",
                 f"R{name} {name}_src {name}_pad 100",
                 f"X{name}_in vdd 0 {name}_pad {name}_mid logic_driver",
                 f"X{name}_buf vdd 0 {name}_mid {name} logic_driver")

    def static_codes(self, band, code=None, n=N):
        """Band, divider value and, unless it is None, the DAC code, each held through its cell."""
        if code is not None:
            for k, bit in enumerate(bits(code, 10)):
                self.driven(f"d{k}", bit)
        for k, bit in enumerate(bits(band, 4)):
            self.driven(f"b{k}", bit)
        for k, bit in enumerate(bits(n, 5)):
            self.driven(f"n{k}", bit)

    def cosim_codes(self, cells=True):
        """The DAC code from the loop filter, cosimulated through Verilator, each bit through its
        output cell. Without CELLS the code reaches nodes d0 to d9 directly, for a behavioural DAC.

        The filter's band and divider outputs stay digital: the deck holds them with
        static_codes. d_cosim drives its outputs only from the first time step, so a band bit
        taken from it would pulse for 20 ps at the start and share charge onto the bank's floating
        plates."""
        if not COSIM.is_file():
            raise BenchError(f"{COSIM} is missing: run make cosim")
        inputs = ["ref"] + [f"q{k}" for k in range(15, -1, -1)] + ["lead", "sat"]
        outputs = ([f"d{k}" for k in range(9, -1, -1)] + [f"b{k}" for k in range(3, -1, -1)]
                   + [f"n{k}" for k in range(4, -1, -1)])
        code = [f"d{k}" for k in range(9, -1, -1)]
        half = self.vdd / 2
        # Bridge and filter delays of 10 ps: with 1 ps the breakpoints that they set fell within
        # one step of each other, and at ff the transistor run stopped at its first reference edge.
        self.add(
            f"Alogic_in [{' '.join(inputs)}] [{' '.join('l_' + x for x in inputs)}] logic_in",
            f".model logic_in adc_bridge(in_low={half:g} in_high={half:g} "
            f"rise_delay={LOGIC_DELAY:g} fall_delay={LOGIC_DELAY:g})",
            f"Alogic [{' '.join('l_' + x for x in inputs)}] "
            f"[{' '.join('l_' + x + '_n' for x in outputs)}] loop_filter",
            f'.model loop_filter d_cosim(simulation="{COSIM}" delay={LOGIC_DELAY:g})',
            f".model logic_out dac_bridge(out_low=0 out_high={self.vdd:g} out_undef={half:g} "
            "t_rise=15e-12 t_fall=15e-12)")
        if cells:
            self.add(f"Alogic_out [{' '.join('l_' + x + '_n' for x in code)}] "
                     f"[{' '.join(x + '_n' for x in code)}] logic_out",
                     *[f"X{node}_cell vdd 0 {node}_n {node} logic_driver" for node in code])
            return
        self.add(*[f"Alogic_{x}_inv l_{x}_n l_{x} logic_inv" for x in code],
                 ".model logic_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
                 f"Alogic_out [{' '.join('l_' + x for x in code)}] [{' '.join(code)}] logic_out")

    def controls(self, divider_release):
        """Ring released at RING_RELEASE and divider at divider_release, or both already released
        when that is None. A release after the run's end holds the divider in reset."""
        self.driven("settle", 0)
        if divider_release is None:
            self.driven("ring_rst", 0)
            self.driven("div_rst", 0)
            return
        self.driven("ring_rst", [(0, 1), (RING_RELEASE, 1), (RING_RELEASE + EDGE, 0)])
        self.driven("div_rst", [(0, 1), (divider_release, 1), (divider_release + EDGE, 0)])

    def top(self, part="oliphase_analog"):
        ports = (["vdd", "0", "ref", "settle", "ring_rst", "div_rst"]
                 + [f"d{k}" for k in range(10)] + [f"b{k}" for k in range(4)]
                 + [f"n{k}" for k in range(5)] + [f"ph{k}" for k in range(8)]
                 + [f"q{k}" for k in range(16)] + ["lead", "sat", "fb"])
        self.add(f"Xtop {' '.join(ports)} {part}")
        self.add(*[f"Clane{k} ph{k} 0 {{clane}}" for k in range(8)])
        self.logic_pins()

    def tdc(self):
        self.add(f"Xtdc vdd 0 ref fb {' '.join(f'q{k}' for k in range(16))} lead sat tdc")
        self.logic_pins()

    def logic_pins(self):
        self.add(*[f"X{x}_pin vdd 0 {x} {x}_pin logic_driver"
                   for x in [f"q{k}" for k in range(16)] + ["lead", "sat"]])

    def behavioural_oscillator(self, line, divider_delay):
        """DAC, ring and bank as a code-controlled oscillator on the fitted line, and the divider as
        a digital counter with the measured delay. Their edges are events, exact in time; the
        divided clock reaches the TDC through two inverters, as from the divider's output stage.
        The ring stays an event node (ring_d), listed after the run, because an analog copy of
        it at 5 GHz took four fifths of the time points."""
        f_at_0, f_at_1023 = line
        weights = " + ".join(f"{2 ** k}*(v(d{k}) > {self.vdd / 2:g} ? 1 : 0)" for k in range(10))
        self.add(f"Bcode code 0 V = {weights}",
                 "Aoscillator code ring_d oscillator",
                 f".model oscillator d_osc(cntl_array=[0 1023] freq_array=[{f_at_0:.9g} "
                 f"{f_at_1023:.9g}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
                 "Adivider ring_d fb_d divider",
                 f".model divider d_fdiv(div_factor={N} high_cycles=1 i_count=0 "
                 f"rise_delay={divider_delay:.6g} fall_delay={divider_delay:.6g})",
                 "Abehavioural [fb_d] [fb_early] behavioural_out",
                 f".model behavioural_out dac_bridge(out_low=0 out_high={self.vdd:g} "
                 "t_rise=15e-12 t_fall=15e-12)",
                 "Xfb_stage1 vdd 0 fb_early fb_mid logic_driver",
                 "Xfb_stage2 vdd 0 fb_mid fb logic_driver")

    def transient(self, stop, vectors, start=None, table="wave.txt", truncation=False, events=(),
                  raw=None, step=STEP, largest=None):
        """A transient at the fixed step or, with TRUNCATION, at a step set by the truncation error.
        Each event node in EVENTS is listed into NODE.txt, and with RAW every vector goes into that
        binary rawfile as well. LARGEST, with TRUNCATION, replaces its largest step.

        Without START every node but vdd starts from zero. With START the operating point is solved
        with those node voltages held, and they are let go at time zero. Starting them with uic
        instead leaves the BSIM-CMG charges at zero for the first step: the ring's top node fell
        from 0.41 V to 0.05 V in 20 fs, charge landed on the bank's floating plates, and the ring
        then ran 2% slow for as long as we looked."""
        start_lines = self.start(start)
        if truncation:
            limit, options = TRUNCATION
            largest = limit if largest is None else largest
            self.add(options)
        else:
            largest = step
        self.add(*start_lines, *([] if raw else [f".save {' '.join(vectors)}"]),
                 f".tran {step:g} {stop:.6g} 0 {largest:g}{'' if start is not None else ' uic'}",
                 ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
                 f"wrdata {table} {' '.join(vectors)}",
                 *[f"eprint {node} > {node}.txt" for node in events],
                 *(["set filetype=binary", f"write {raw}"] if raw else []), ".endc", ".end")
        return "\n".join(self.lines) + "\n"

    def snapshot(self, stop, window, raw="snapshot.raw"):
        """A transient from the operating point that keeps every vector from WINDOW on, in a
        binary rawfile."""
        self.add(*self.start({}), f".tran {STEP:g} {stop:.6g} {window:.6g} {STEP:g}",
                 ".control", "set filetype=binary", "run", f"write {raw}", ".endc", ".end")
        return "\n".join(self.lines) + "\n"

    def start(self, voltages):
        """Lines that start a transient: from zero with vdd up (None), or from the operating point
        with VOLTAGES held. The divider's and TDC's dynamic nodes get their DC path from a 1 Gohm
        shunt on every node. Over a 35 ns run that leaks under 0.5% of the charge on the bank's
        floating plates (7 fF and up), and the dynamic nodes are driven again every cycle."""
        if voltages is None:
            return [f".ic v(vdd)={self.vdd:g}"]
        return [*[f".ic v({node})={value:.9g}" for node, value in sorted(voltages.items())],
                ".option rshunt=1e9"]


def part_of_top(folder, name, drop):
    """The analog top without some instances (Xdiv, Xtdc), as subcircuit NAME."""
    lines = [line for line in TOP.read_text().splitlines() if not line.startswith(drop)]
    text = "\n".join(lines).replace("oliphase_analog", name)
    if "Xring " not in text or f".ends {name}" not in text:
        raise BenchError(f"{TOP} does not hold the expected top")
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / f"{name}.sp"
    path.write_text(text + "\n")
    return path


# A singular matrix on the way to an operating point is a gmin step that ngspice recovers from.
# The run must still reach its stop time, which run_table and probe check.
GMIN_STEP = r"^Warning: singular matrix"


def run_table(deck, folder, name, vectors, stop):
    spice.run(deck, folder, name, tolerate=GMIN_STEP)
    table = spice.read_table(Path(folder) / "wave.txt", vectors)
    spice.check_end(table, stop)
    return table


# Ring frequency against code, in the band that holds the target

def fit_ring(corner, folder):
    """Band, code and Kdco at the target from the ring sweep's points, a few per ngspice run."""
    sweep = RingSweep(corner, folder)

    def at(*points):
        new = [point for point in points if point not in sweep.readings]
        readings = sweep.measure(points, F_TARGET)
        for band, code in new:
            note(f"ring band {band} code {code}: {readings[band, code].frequency / 1e9:.4f} GHz")
        return readings[points[0]].frequency

    band = pick_band(lambda b: at((b, 512)), F_TARGET)
    at((band, 256), (band, 768))
    code = code_for(lambda c: at((band, c)), F_TARGET)
    if code is None:
        raise BenchError(f"no code of band {band} reaches {F_TARGET / 1e9:.3f} GHz")
    at(*[(band, c) for c in (code, max(code - 16, 0), min(code + 16, 1023))])
    kdco, code = local_gain(lambda c: at((band, c)), code, F_TARGET)
    tuning = {point: reading.frequency for point, reading in sweep.readings.items()}
    return band, code, kdco, tuning


def ring_deck(corner, band, code, folder, divider_release):
    """Every ring load but the TDC, which the ring does not see."""
    deck = Deck(corner, f"ring at band {band} code {code}")
    deck.add(f".include {part_of_top(folder, 'oliphase_ring', ('Xtdc ',))}")
    deck.clock("ref", T_REF / 2)
    deck.static_codes(band, code)
    deck.controls(divider_release)
    deck.top("oliphase_ring")
    return deck


@dataclass
class Probe:
    frequency: float        # ring, from its edges after RING_SETTLED
    divider_delay: float    # ring edge at ph0 to the divided edge at the TDC's input
    next_divided: float     # second divided edge after the divider's release
    data: dict              # every vector from the divider's release on


def probe(corner, band, code, folder, snapshot=True):
    """The ring deck from its operating point at CODE, with the divider released at PROBE_RELEASE,
    up to its second divided edge. It keeps every node voltage from the release on, for the
    transistor run to start from, and gives the settled ring's frequency and the divider's delay.
    Without SNAPSHOT it reads the ring over SHORT_PROBE alone."""
    name = f"probe_b{band}_c{code}"
    if not snapshot:
        read, stop = SHORT_PROBE
        deck = ring_deck(corner, band, code, folder, 2 * stop)
        table = run_table(deck.transient(stop, ["v(ph0)"], {}), folder, name, ["v(ph0)"], stop)
        ring = rising(table, "ph0", corner.vdd)
        ring = ring[ring > read]
        if len(ring) < 6:
            raise BenchError(f"{len(ring)} ring edges in the short probe at code {code}")
        return Probe(frequency(ring), np.nan, np.nan, {})

    deck = ring_deck(corner, band, code, folder, PROBE_RELEASE)
    stop = PROBE_RELEASE + (2 * N + 3) / F_TARGET + 0.3e-9
    spice.run(deck.snapshot(stop, PROBE_RELEASE), folder, name, tolerate=GMIN_STEP)
    data = spice.read_raw(Path(folder) / "snapshot.raw")
    spice.check_end(data, stop)

    ring = crossings(data["time"], data["v(ph0)"], corner.vdd / 2, hysteresis=0.05)
    ring = ring[ring > RING_SETTLED]
    fb = crossings(data["time"], data["v(fb)"], corner.vdd / 2, hysteresis=0.05)
    if len(ring) < 8:
        raise BenchError(f"{len(ring)} settled ring edges in the probe at code {code}")
    if len(fb) < 2 or not np.any(ring < fb[1]):
        raise BenchError(f"no second divided edge within {stop - PROBE_RELEASE:.3g} s of the "
                         "release")
    if fb[1] - TDC_SETTLE - 0.3e-9 < RING_SETTLED:
        raise BenchError(f"the second divided edge comes at {fb[1]:.3g} s, too early to start "
                         "the transistor run from a settled ring")
    half = len(ring) // 2
    drift = frequency(ring[half:]) / frequency(ring[:half + 1]) - 1
    if abs(drift) > PROBE_DRIFT:
        raise BenchError(f"the ring at code {code} still moves by {drift:.3%} across the probe")
    return Probe(frequency(ring), fb[1] - ring[ring < fb[1]][-1], fb[1], data)


def settled_code(corner, band, code, kdco, folder):
    """Code of the settled ring at the target: short probes by secant steps, then full ones.

    The sweep reads each point soon after the ring's release, with an ideal supply and its divider
    in reset, so its code can be tens of LSB off, and its slope only serves until two short probes
    lie PROBE_SPAN or more apart. The full probe at the code found keeps its snapshot, and the
    returned code must lie within PROBE_NEAR of the full probe's own, so that the transistor run
    starts close to the code it is given."""
    points = []
    slope = kdco
    target = code
    for attempt in range(PROBE_ATTEMPTS):
        value = probe(corner, band, target, folder, snapshot=False).frequency
        note(f"short probe band {band} code {target}: {value / 1e9:.4f} GHz")
        points.append((target, value))
        if len(points) > 1:
            (low, f_low), (high, f_high) = sorted(points[-2:])
            if high - low >= PROBE_SPAN:
                slope = (f_high - f_low) / (high - low)
                if slope <= 0:
                    raise BenchError(f"the ring does not speed up from code {low} to {high}")
        step = round((F_TARGET - value) / slope)
        target = int(np.clip(target + step, 0, 1023))
        if abs(step) <= PROBE_NEAR:
            break
    else:
        raise BenchError(f"{PROBE_ATTEMPTS} short probes did not bring the ring within "
                         f"{PROBE_NEAR} LSB of {F_TARGET / 1e9:.3f} GHz: {points}")

    for attempt in range(PROBE_ATTEMPTS):
        probed = probe(corner, band, target, folder)
        note(f"probe band {band} code {target}: {probed.frequency / 1e9:.4f} GHz")
        points.append((target, probed.frequency))
        preset = int(np.clip(round(target + (F_TARGET - probed.frequency) / slope), 0, 1023))
        if abs(preset - target) <= PROBE_NEAR:
            return target, preset, slope, probed, points
        target = preset
    raise BenchError(f"{PROBE_ATTEMPTS} full probes did not bring the ring within {PROBE_NEAR} "
                     f"LSB of {F_TARGET / 1e9:.3f} GHz: {points}")


def snapshot_at(data, time):
    """Node voltages at the last saved point at or before TIME, and that point's time.

    The TDC's outputs and their pin loads are left out: the probe has no TDC, and in the
    transistor run the TDC drives them from its own start."""
    times = data["time"]
    index = int(np.searchsorted(times, time, side="right")) - 1
    if index < 0:
        raise BenchError(f"the snapshot window starts after {time:.4g} s")
    voltages = {node: float(values[index]) for node, values in node_voltages(data)
                if node not in TDC_OUTPUTS and not node.endswith("_pin")}
    return voltages, float(times[index])


def node_voltages(data):
    """Each node of a rawfile's vectors with its voltages, leaving out currents and branches."""
    for name, values in data.items():
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            yield name[2:-1], values


# TDC step

def fit_tdc(corner, folder):
    """Count against the divided edge's offset over several reference cycles of one run."""
    offsets = np.arange(-75e-12, 76e-12, 25e-12)
    start = 1e-9
    ref_edges = start + T_REF * np.arange(len(offsets))
    stop = ref_edges[-1] + T_REF

    deck = Deck(corner, "tdc step")
    deck.clock("ref", T_REF / 2, first=start)
    deck.clock("fb", 0.2e-9, edges=ref_edges + offsets)
    deck.tdc()
    outputs = [f"q{k}" for k in range(16)] + ["lead", "sat"]
    vectors = [f"v({x})" for x in outputs] + ["v(ref)"]
    # from zero volts: the PFD and sense amplifiers have no DC solution, and settle within 1 ns
    table = run_table(deck.transient(stop, vectors, truncation=True, raw="tdc.raw"), folder,
                      "tdc_step", vectors, stop)
    idle = tdc_state(spice.read_raw(Path(folder) / "tdc.raw"))

    count, lead, sat = tdc_words(table, ref_edges + T_REF / 2, corner.vdd)
    error = np.where(lead, 1.0, -1.0) * (count + 0.5)
    usable = ~sat & (count < 15)
    if usable.sum() < 5:
        raise BenchError(f"only {usable.sum()} unsaturated TDC samples")
    # a late divided edge (offset > 0) must read as a positive error
    slope, intercept = np.polyfit(offsets[usable], error[usable], 1)
    if slope <= 0:
        raise BenchError(f"TDC reads a late divided edge as negative (slope {slope:.3g}/s)")

    # the reference's delay from its source to the TDC, which the loop decks share
    arrivals = rising(table, "ref", corner.vdd)
    delay = arrivals[0] - start
    if not 0 < delay < T_REF / 4:
        raise BenchError(f"reference receiver delay of {delay:.3g} s")
    return 1 / slope, -intercept / slope, delay, offsets, error, idle


def tdc_state(data):
    """The TDC's node voltages at the end of its fit, with reference and divided clock low for
    1.6 ns and more, named as inside the analog top.

    The transistor run starts its TDC from these. Solved as an operating point instead, its
    sense amplifiers sat at their balance point with the outputs at half the supply, and at ff the
    filter's input bridges then stopped the run at the first reference edge."""
    state = {}
    for node, values in node_voltages(data):
        if node.startswith("xtdc."):
            state["xtop." + node] = float(values[-1])
        elif node in TDC_OUTPUTS or (node.endswith("_pin") and node[:-4] in TDC_OUTPUTS):
            state[node] = float(values[-1])
    if len(state) < len(TDC_OUTPUTS) * 2:
        raise BenchError(f"the TDC fit kept {len(state)} TDC nodes")
    return state


# The two runs

def write_settings(folder, words, band, code, jump):
    folder.mkdir(parents=True, exist_ok=True)
    values = [words["kp"], words["ki"], words["gain"], code, band, N, int(jump), SIGMA_DELTA_ORDER]
    (folder / "loop_settings.hex").write_text("".join(f"{v:x}\n" for v in values))


def codes_at(table, times, vdd):
    return sum((np.interp(times, table["time"], table[f"v(d{k})"]) > vdd / 2).astype(int) << k
               for k in range(10))


CODE_VECTORS = [f"v(d{k})" for k in range(10)]
WORD_VECTORS = [f"v({x})" for x in sorted(TDC_OUTPUTS)]
# just ahead of the reference's falling edge, on which the filter captures the word
WORD_CAPTURE = T_REF / 2 - 50e-12


def settling_run(corner, folder, line, divider_delay, step, receiver_delay):
    """Behavioural oscillator and divider, transistor TDC, the filter in Verilator."""

    def deck(first_ref, with_tdc):
        deck = Deck(corner, "oliphase settling run, behavioural oscillator and divider")
        deck.clock("ref", T_REF / 2, first=first_ref)
        deck.cosim_codes(cells=False)
        deck.behavioural_oscillator(line, divider_delay)
        if with_tdc:
            deck.tdc()
            deck.add(SETTLE_OPTIONS)
        else:
            deck.add(*[f"R{x}_hold {x} 0 1k" for x in [f"q{k}" for k in range(16)] + ["lead", "sat"]])
        return deck

    # the divided clock's first edge, with the reference held low and no TDC, which it does not see
    probe_stop = 8e-9
    table = run_table(deck(None, False).transient(probe_stop, ["v(fb)"], truncation=True),
                      folder, "first_edge", ["v(fb)"], probe_stop)
    fb = rising(table, "fb", corner.vdd)
    fb = fb[fb > 1e-9]
    if len(fb) == 0:
        raise BenchError("no divided edge in the settling run's probe")
    first_ref = fb[0] - PHASE_STEP_STEPS * step - receiver_delay

    stop = first_ref + SETTLE_CYCLES * T_REF + 0.2e-9
    vectors = ["v(ref)", "v(fb)"] + CODE_VECTORS + WORD_VECTORS

    def attempt(name, largest=None):
        extra = {} if largest is None else {"largest": largest}
        return run_table(deck(first_ref, True).transient(stop, vectors, truncation=True,
                                                         events=["ring_d"], **extra),
                         folder, name, vectors, stop)

    if starts_at_repeat(corner):
        note(f"at {corner.params.get('process')} the settling run starts with its largest step at "
             f"{SETTLE_RETRY_LARGEST * 1e12:.0f} ps")
        table = attempt("settle_retry", SETTLE_RETRY_LARGEST)
    else:
        try:
            table = attempt("settle")
        except spice.SimulationError:
            log = Path(folder) / "settle.log"
            if not (log.is_file() and ABORTED in log.read_text(errors="replace")):
                raise
            note(f"the settling run stopped on a time step too small, repeated with its largest "
                 f"step at {SETTLE_RETRY_LARGEST * 1e12:.0f} ps")
            table = attempt("settle_retry", SETTLE_RETRY_LARGEST)
    ref = rising(table, "ref", corner.vdd)
    ref = ref[ref > first_ref - T_REF / 4]
    fb = rising(table, "fb", corner.vdd)
    ring = event_rising(Path(folder) / "ring_d.txt")
    # the filter captures the word on the reference's falling edge
    count, lead, sat = tdc_words(table, ref + WORD_CAPTURE, corner.vdd)
    words = (count, lead.astype(int), sat.astype(int))
    return ref, fb, ring, codes_at(table, ref + 0.9 * T_REF, corner.vdd), words


def transistor_run(corner, folder, band, probed, tdc_idle, first_error, receiver_delay):
    """The whole transistor deck from the probe's node voltages, with the divided edge FIRST_ERROR
    late at the first reference edge, for CHECK_CYCLES reference cycles. The code comes from the
    filter, the band and divider value from static sources through the same cells."""
    first_ref = probed.next_divided - first_error - receiver_delay
    start, origin = snapshot_at(probed.data, first_ref - TDC_SETTLE)
    start.update(tdc_idle)
    if first_ref - origin < TDC_SETTLE:
        raise BenchError("the probe kept no node voltages early enough for the transistor run")

    def deck_at(step):
        deck = Deck(corner, "oliphase transistor run, from the locked code")
        deck.clock("ref", T_REF / 2, first=first_ref - origin)
        deck.cosim_codes()
        deck.static_codes(band)
        deck.controls(None)
        deck.top()
        return deck.transient(stop, vectors, start, step=step)

    stop = first_ref - origin + CHECK_CYCLES * T_REF + 0.2e-9
    vectors = ["v(ref)", "v(fb)", "v(ph0)", "v(vdd)", "i(vsupply)"] + CODE_VECTORS
    spent = cpu_seconds()
    if starts_at_repeat(corner):
        note(f"at {corner.params.get('process')} the transistor run starts at "
             f"{RETRY_STEP * 1e12:.0f} ps")
        table = run_table(deck_at(RETRY_STEP), folder, "check_retry", vectors, stop)
    else:
        try:
            table = run_table(deck_at(STEP), folder, "check", vectors, stop)
        except spice.SimulationError:
            log = Path(folder) / "check.log"
            if not (log.is_file() and ABORTED in log.read_text(errors="replace")):
                raise
            note(f"the transistor run stopped on a time step too small, repeated at "
                 f"{RETRY_STEP * 1e12:.0f} ps")
            spent = cpu_seconds()
            table = run_table(deck_at(RETRY_STEP), folder, "check_retry", vectors, stop)
    cpu_per_second = (cpu_seconds() - spent) / stop
    ref = rising(table, "ref", corner.vdd)
    return table, ref, cpu_per_second


# Model against transistors

def model_trajectories(folder, step, line, locked_code, delay, tdc_offset, band, words, phase_step,
                       cycles):
    """The real-number model around the loop filter, from the locked code with the transistor
    run's phase step, at the fitted line and at a line SELF_GAIN times as steep."""
    from oliphase import model_run

    at_lock = np.interp(locked_code, [0, 1023], line)
    steeper = [at_lock + (f - at_lock) * SELF_GAIN for f in line]
    runs = {}
    for name, ring_line in (("model", line), ("self", steeper)):
        parameters = model_run.loop_bench_parameters(step, ring_line, delay, tdc_offset)
        errors, codes = model_run.step_response(
            parameters, band, locked_code, N, words["kp"], words["ki"], words["gain"],
            phase_step, cycles, Path(folder) / name, order=SIGMA_DELTA_ORDER, jump=False)
        runs[name] = (np.asarray(errors, dtype=float) / step, codes)
    return runs


class Stages:
    """CPU seconds of each stage of the bench, this process and its simulations together."""

    def __init__(self):
        self.last = cpu_seconds()

    def done(self, name):
        now = cpu_seconds()
        figure(f"cpu_{name}_s", now - self.last)
        self.last = now


def main():
    started = time.time()
    stages = Stages()
    corner = Corner.from_environment()
    folder = corner.folder
    note(f"corner {corner.name}: {corner.vdd} V, {corner.temp} C, supply through "
         f"{GRID_RESISTANCE:g} ohm with {DECOUPLING * 1e12:g} pF of decoupling, both at their "
         "corner's spread")

    # fits at this corner
    band, swept_code, swept_kdco, tuning = fit_ring(corner, folder / "ring")
    stages.done("ring_fit")
    code, preset, kdco, probed, probes = settled_code(corner, band, swept_code, swept_kdco,
                                                      folder / "probe")
    stages.done("probe")
    step, tdc_offset, receiver_delay, offsets, tdc_errors, tdc_idle = fit_tdc(corner,
                                                                            folder / "tdc")
    stages.done("tdc_fit")

    # The settling run's line goes through the last probe's point, so that the locked code is the
    # transistor ring's own.
    line = (probed.frequency - kdco * code, probed.frequency + kdco * (1023 - code))
    g = kdco / (N * F_REF ** 2 * step)
    kp, ki = proportional_gain(g), integral_gain(g)
    words = {"kp": kp_word(kp), "ki": ki_word(ki), "gain": gain_word(g)}
    figure("sweep_code", swept_code)
    figure("sweep_kdco_mhz_per_lsb", swept_kdco / 1e6)
    figure("kdco_mhz_per_lsb", kdco / 1e6)
    figure("tdc_step_ps", step * 1e12)
    figure("loop_gain", g)
    figure("preset_band", band)
    figure("probe_code", code)
    figure("probe_ghz", probed.frequency / 1e9)
    figure("preset_code", preset)
    figure("divider_delay_ps", probed.divider_delay * 1e12)

    # settling run: behavioural oscillator and divider, from the preset code moved to the fast side,
    # with a phase error
    note("settling run: behavioural oscillator and divider fitted above, TDC on transistors")
    settle = folder / "settle"
    figure("settle_preset_code", preset + SETTLE_OFFSET)
    write_settings(settle, words, band, preset + SETTLE_OFFSET, jump=True)
    ref, fb, ring, codes, tdc_words = settling_run(corner, settle, line, probed.divider_delay,
                                                   step, receiver_delay)
    stages.done("settling_run")
    settled = lock(ref, fb, ring, N, step, LOCK_WINDOW, hold_least=HOLD_LEAST)
    errors = phase_errors(ref, fb)
    figure("phase_step_steps", errors[0] / step)
    # The first word pairs the reference edge with a divided edge from before the reference
    # started, so the comparison begins with the second.
    wrong_lead, unpaired, word_gap = word_agreement(errors[1:], *(w[1:] for w in tdc_words), step)
    figure("tdc_word_wrong_lead", wrong_lead)
    figure("tdc_word_unpaired", unpaired)
    if np.isfinite(word_gap):
        figure("tdc_word_gap_steps", word_gap)
    else:
        note("no unsaturated TDC word in the settling run, so the words were not compared")
    figure("settle_locked", int(settled.locked))
    if settled.locked:
        figure("lock_time_ns", settled.lock_time * 1e9)
    window = HOLD_LEAST
    mean_error = np.nanmean(errors[-HOLD_LEAST:])
    if settled.hold_problem:
        note(f"no locked rms: no hold window in the settling run, {settled.hold_problem}")
    elif settled.locked:
        figure("hold_start_cycle", settled.hold_start)
        figure("hold_cycles", settled.hold_cycles)
        figure("phase_error_rms_ps", settled.rms_error * 1e12)
        figure("phase_error_mean_ps", settled.mean_error * 1e12)
        window, mean_error = settled.hold_cycles, settled.mean_error
    locked_code = int(round(np.mean(codes[-window:])))
    figure("locked_code", locked_code)

    summary = {
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "band": band,
        "preset_code": preset, "kdco_hz_per_lsb": kdco, "probes": probes,
        "tdc_step_s": step, "loop_gain": g, "kp": kp, "ki": ki,
        "divider_delay_s": probed.divider_delay,
        "tuning": [[b, c, f] for (b, c), f in sorted(tuning.items())],
        "tdc": [[float(o), float(e)] for o, e in zip(offsets, tdc_errors)],
        "settle": {"ref_edges": ref.tolist(), "phase_error_s": np.nan_to_num(errors).tolist(),
                   "code": codes.tolist(), "locked": settled.locked,
                   "hold_start": settled.hold_start,
                   "tdc_count": tdc_words[0].tolist(), "tdc_lead": tdc_words[1].tolist(),
                   "tdc_sat": tdc_words[2].tolist()},
    }
    if not settled.locked:
        note("the settling run did not lock, so the transistor run has no lock to start from")
        figure("locked", 0)
        finish(folder, summary, started)
        return

    # transistor run: every block on transistors, from the locked code with the same phase step
    note(f"transistor run: {CHECK_CYCLES} reference cycles from the locked code, divided edge "
         f"{PHASE_STEP_STEPS} steps later than the settled mean")
    check = folder / "check"
    write_settings(check, words, band, locked_code, jump=False)
    first_error = mean_error + PHASE_STEP_STEPS * step
    table, check_ref, cpu_per_second = transistor_run(corner, check, band, probed, tdc_idle,
                                                      first_error, receiver_delay)
    stages.done("transistor_run")
    # the settling run's length on transistors, priced at the transistor run's CPU per simulated ns
    figure("full_run_estimate_min", cpu_per_second * (SETTLE_CYCLES * T_REF + 2e-9) / 60)
    check_fb = rising(table, "fb", corner.vdd)
    check_ring = rising(table, "ph0", corner.vdd)
    # Ring cycles are counted in each divided period. While the loop pulls in the phase step the
    # ring slides against the reference by up to 50 ps, so a ring edge next to a reference edge
    # can pass it, and a count per reference period then reads 17 and 16 without a fault.
    counts = cycle_counts(check_fb, check_ring)
    check_errors = phase_errors(check_ref, check_fb)
    check_codes = codes_at(table, check_ref + 0.9 * T_REF, corner.vdd)
    count_right = len(counts) >= CHECK_CYCLES - 1 and bool(np.all(counts == N))
    correction_ok = correction_right(check_errors, check_codes, locked_code, FIRST_ANSWER)
    figure("check_count_right", int(count_right))
    figure("check_correction_right", int(correction_ok))
    for name, value in (("check_first_error_steps", check_errors[0]),
                        ("check_last_error_steps", check_errors[-1])):
        if np.isfinite(value):
            figure(name, value / step)
        else:
            note(f"{name} not measured: no divided edge next to that reference edge")
    figure("check_first_code_step", check_codes[FIRST_ANSWER] - locked_code)

    window_start, window_stop = check_ref[-SPUR_CYCLES - 1], check_ref[-1]
    locked_ring = check_ring[(check_ring >= window_start) & (check_ring < window_stop)]
    figure("spur_dbc", reference_spur_dbc(locked_ring, N))
    figure("ring_ghz", frequency(locked_ring) / 1e9)
    figure("power_mw", average_power(table["time"], table["i(vsupply)"], corner.vdd, window_start,
                                     window_stop) * 1e3)
    inside = (table["time"] >= window_start) & (table["time"] <= window_stop)
    figure("supply_ripple_mv", np.ptp(table["v(vdd)"][inside]) * 1e3)
    figure("locked", int(settled.locked and count_right and correction_ok))
    summary["check"] = {"ref_edges": check_ref.tolist(),
                        "phase_error_s": np.nan_to_num(check_errors).tolist(),
                        "code": check_codes.tolist(), "counts": counts.tolist()}

    # model against transistors on the same phase step
    transistors = (check_errors / step, check_codes)
    try:
        figure("transistor_gain", fitted_gain(*transistors))
        runs = model_trajectories(folder / "model", step, line, locked_code, probed.divider_delay,
                                  tdc_offset, band, words, check_errors[0], len(check_errors))
        figure("model_gain", fitted_gain(*runs["model"]))
        self_error = gain_error_pct(runs["model"], runs["self"])
        figure("model_self_error_pct", self_error)
        summary["model"] = {name: [np.nan_to_num(e).tolist(), np.asarray(c).tolist()]
                            for name, (e, c) in runs.items()}
        if self_error < SELF_LIMIT_PCT:
            figure("model_error_pct", gain_error_pct(transistors, runs["model"]))
        else:
            note(f"model agreement not measured: the model reads {self_error:.1f}% against itself "
                 f"at {SELF_GAIN:g} g, so the comparison cannot tell 20% apart")
    except (AgreementError, ImportError, RuntimeError) as error:
        # The rows measured above stand; model_agreement goes unmeasured, and so fails.
        note(f"model agreement not measured: {error}")
    stages.done("model")
    finish(folder, summary, started)


def finish(folder, summary, started):
    (folder / "loop_summary.json").write_text(json.dumps(summary))
    for path, seconds in spice.history:
        name = path.relative_to(folder) if path.is_relative_to(folder) else path
        note(f"cpu {seconds:7.1f} s  {name}")
    note(f"wall time {time.time() - started:.0f} s")
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["model"]:
            from oliphase import modelbench
            modelbench.main()
        elif sys.argv[1:]:
            raise BenchError(f"unknown arguments {sys.argv[1:]}")
        else:
            main()
    except (BenchError, SweepError, spice.SimulationError, ValueError) as error:
        fail(str(error))
