#!/usr/bin/env python3
"""Closed loop of oliphase at one corner (bench `loop`), in the specification's two-run form."""

import json
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from oliphase import spice  # noqa: E402
from oliphase.bench import BenchError, Corner, cpu_seconds, fail, figure, note  # noqa: E402
from oliphase.edges import crossings, event_rising, frequency  # noqa: E402
from oliphase.lock import correction_right, cycle_counts, lock, phase_errors  # noqa: E402
from oliphase.loop_model import (REFERENCE_FREQUENCY as F_REF, gain_word, integral_gain,  # noqa: E402
                                 ki_word, kp_word, proportional_gain)
from oliphase.power import average_power  # noqa: E402
from oliphase.spur import reference_spur_dbc  # noqa: E402
from oliphase.tuning import code_for, local_gain, pick_band  # noqa: E402

N = 16
F_TARGET = N * F_REF
T_REF = 1 / F_REF
STEP = 2e-12                # fixed step wherever the ring runs on transistors
# Where only the TDC is on transistors it idles between reference edges, so the step follows the
# truncation error instead. Its charge tolerance is set below a node's charge (fF at 0.1 V), since
# the default of 10 fC leaves the error control blind. On the TDC fit this gave the same counts as
# fixed 2 ps steps, within one code at one boundary, with a third of the points.
TRUNCATION = (20e-12, ".option trtol=1 chgtol=1e-16")
TOP = ROOT / "circuits/oliphase_analog.sp"
COSIM = ROOT / "build/cosim/loop_cosim.so"

RING_RELEASE = 0.1e-9
DIVIDER_RELEASE = 2.0e-9
# The ring's top node keeps settling for about 4 ns after release from the rest point, and its
# frequency falls by about 0.1% on the way. So ring points are taken from 4 ns to 6 ns, and the
# transistor run releases the divider only at 6 ns, so that it starts in lock.
RING_STOP = 6e-9
BAND_STOP = 3e-9            # enough to tell the bands apart
CHECK_RELEASE = 6e-9
EDGE = 20e-12

PHASE_STEP_STEPS = 14       # settling run: phase error at the first reference edge
SETTLE_CYCLES = 90
CHECK_CYCLES = 10           # transistor run, started in lock
CHECK_OFFSET_STEPS = 2      # within the lock bound, so that the correction shows its sign
SPUR_CYCLES = 8
# The code sampled in cycle k answers the word of cycle k - 1. The filter leaves reset at the first
# reference edge and idle at the second, so the code of cycle 2 is the first answer.
FIRST_ANSWER = 2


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
                      f".include {TOP}", ".option method=trap", "Vsupply vdd 0 {vdd}"]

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

    def static_codes(self, band, code, n=N):
        for k, bit in enumerate(bits(code, 10)):
            self.driven(f"d{k}", bit)
        for k, bit in enumerate(bits(band, 4)):
            self.driven(f"b{k}", bit)
        for k, bit in enumerate(bits(n, 5)):
            self.driven(f"n{k}", bit)

    def cosim_codes(self):
        """Codes from the loop filter, cosimulated through Verilator, each bit through its output cell."""
        if not COSIM.is_file():
            raise BenchError(f"{COSIM} is missing: run make cosim")
        inputs = ["ref"] + [f"q{k}" for k in range(15, -1, -1)] + ["lead", "sat"]
        outputs = ([f"d{k}" for k in range(9, -1, -1)] + [f"b{k}" for k in range(3, -1, -1)]
                   + [f"n{k}" for k in range(4, -1, -1)])
        half = self.vdd / 2
        self.add(
            f"Alogic_in [{' '.join(inputs)}] [{' '.join('l_' + x for x in inputs)}] logic_in",
            f".model logic_in adc_bridge(in_low={half:g} in_high={half:g} "
            "rise_delay=1e-12 fall_delay=1e-12)",
            f"Alogic [{' '.join('l_' + x for x in inputs)}] "
            f"[{' '.join('l_' + x + '_n' for x in outputs)}] loop_filter",
            f'.model loop_filter d_cosim(simulation="{COSIM}" delay=1e-12)',
            f"Alogic_out [{' '.join('l_' + x + '_n' for x in outputs)}] "
            f"[{' '.join(x + '_n' for x in outputs)}] logic_out",
            f".model logic_out dac_bridge(out_low=0 out_high={self.vdd:g} out_undef={half:g} "
            "t_rise=15e-12 t_fall=15e-12)")
        for node in outputs:
            self.add(f"X{node}_cell vdd 0 {node}_n {node} logic_driver")

    def controls(self, divider_release=DIVIDER_RELEASE):
        self.driven("settle", 0)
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

    def transient(self, stop, vectors, start=None, table="wave.txt", truncation=False, events=()):
        """A transient from START (node voltages of an operating point), or from zero, at the fixed
        step or, with TRUNCATION, at a step set by the truncation error. Each event node in EVENTS
        is listed into NODE.txt."""
        if start:
            self.add(*[f".ic v({node})={value:.9g}" for node, value in sorted(start.items())])
        largest = STEP
        if truncation:
            largest, options = TRUNCATION
            self.add(options)
        self.add(f".save {' '.join(vectors)}",
                 f".tran {STEP:g} {stop:.6g} 0 {largest:g} uic",
                 ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
                 f"wrdata {table} {' '.join(vectors)}",
                 *[f"eprint {node} > {node}.txt" for node in events], ".endc", ".end")
        return "\n".join(self.lines) + "\n"

    def operating_point(self, table="op.txt"):
        """Every node has a path to ground here, since the core leaves the TDC's nets open."""
        self.add(".option rshunt=1e12", ".control", "op", f"print all > {table}", ".endc", ".end")
        return "\n".join(self.lines) + "\n"


def part_of_top(folder, name, drop):
    """The analog top without some instances (Xdiv, Xtdc), as subcircuit NAME."""
    lines = [line for line in TOP.read_text().splitlines() if not line.startswith(drop)]
    text = "\n".join(lines).replace("oliphase_analog", name)
    if "Xring " not in text or f".ends {name}" not in text:
        raise BenchError(f"{TOP} does not hold the expected top")
    path = Path(folder) / f"{name}.sp"
    path.write_text(text + "\n")
    return path


def start_point(corner, band, code, folder):
    """Node voltages at rest, ring and divider in reset, to start a transient from.

    The TDC and the divider are left out: their dynamic nodes have no DC solution, and they start
    from zero in reset."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = Deck(corner, f"rest at band {band} code {code}")
    deck.add(f".include {part_of_top(folder, 'oliphase_core', ('Xdiv ', 'Xtdc '))}")
    deck.clock("ref", T_REF / 2)
    deck.static_codes(band, code)
    deck.controls()
    deck.top("oliphase_core")
    (folder / "op.txt").unlink(missing_ok=True)
    # A singular matrix on the way to the operating point is a gmin step that ngspice recovers
    # from; the point itself is checked below.
    spice.run(deck.operating_point(), folder, f"rest_b{band}_c{code}",
              tolerate=r"^Warning: singular matrix")
    voltages = {}
    for line in (folder / "op.txt").read_text().splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if not value or "#" in name or "(" in name:
            continue
        voltages[name] = float(value)
    if "xtop.vbp" not in voltages or "xtop.iring" not in voltages:
        raise BenchError("the operating point lacks the bias and ring nodes")
    if not all(np.isfinite(list(voltages.values()))):
        raise BenchError("the operating point holds a value that is not finite")
    return voltages


def run_table(deck, folder, name, vectors, stop):
    spice.run(deck, folder, name)
    table = spice.read_table(Path(folder) / "wave.txt", vectors)
    spice.check_end(table, stop)
    return table


# Ring frequency against code, in the band that holds the target

def ring_deck(corner, band, code, folder, divider_release=DIVIDER_RELEASE):
    """Every ring load but the TDC, which the ring does not see."""
    deck = Deck(corner, f"ring at band {band} code {code}")
    deck.add(f".include {part_of_top(folder, 'oliphase_ring', ('Xtdc ',))}")
    deck.clock("ref", T_REF / 2)
    deck.static_codes(band, code)
    deck.controls(divider_release)
    deck.top("oliphase_ring")
    return deck


def ring_frequency(corner, band, code, folder, stop=RING_STOP):
    rest = start_point(corner, band, code, folder)
    deck = ring_deck(corner, band, code, folder)
    table = run_table(deck.transient(stop, ["v(ph0)"], rest), folder, f"ring_b{band}_c{code}",
                      ["v(ph0)"], stop)
    ring = rising(table, "ph0", corner.vdd)
    ring = ring[ring > stop - 2e-9]
    if len(ring) < 3:
        raise BenchError(f"ring at band {band}, code {code}: {len(ring)} edges after start-up")
    return frequency(ring)


def divider_delay(corner, band, code, folder):
    """From a ring edge at the phase output to the divided edge at the TDC's input."""
    release = 0.5e-9
    stop = release + (N + 6) / F_TARGET + 0.5e-9
    rest = start_point(corner, band, code, folder)
    deck = ring_deck(corner, band, code, folder, release)
    vectors = ["v(ph0)", "v(fb)"]
    table = run_table(deck.transient(stop, vectors, rest), folder, f"divider_b{band}_c{code}",
                      vectors, stop)
    ring = rising(table, "ph0", corner.vdd)
    fb = rising(table, "fb", corner.vdd)
    fb = fb[fb > release]
    if len(fb) == 0 or not np.any(ring < fb[0]):
        raise BenchError("the divider gave no edge after its reset")
    return fb[0] - ring[ring < fb[0]][-1]


def fit_ring(corner, folder):
    measured = {}
    at_mid = {}

    def measure_mid(band):
        if band not in at_mid:
            at_mid[band] = ring_frequency(corner, band, 512, folder, BAND_STOP)
            note(f"ring band {band} code 512, short run: {at_mid[band] / 1e9:.4f} GHz")
        return at_mid[band]

    def measure(band, code):
        if (band, code) not in measured:
            measured[band, code] = ring_frequency(corner, band, code, folder)
            note(f"ring band {band} code {code}: {measured[band, code] / 1e9:.4f} GHz")
        return measured[band, code]

    band = pick_band(measure_mid, F_TARGET)
    code = code_for(lambda c: measure(band, c), F_TARGET)
    if code is None:
        raise BenchError(f"no code of band {band} reaches {F_TARGET / 1e9:.3f} GHz")
    kdco, code = local_gain(lambda c: measure(band, c), code, F_TARGET)
    return band, code, kdco, measured


# TDC step

def fit_tdc(corner, folder):
    """Count against the divided edge's offset over several reference cycles of one run."""
    offsets = np.arange(-75e-12, 76e-12, 15e-12)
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
    table = run_table(deck.transient(stop, vectors, truncation=True), folder, "tdc_step", vectors,
                      stop)

    sample = ref_edges + T_REF / 2
    level = {x: np.interp(sample, table["time"], table[f"v({x})"]) > corner.vdd / 2 for x in outputs}
    count = sum(level[f"q{k}"].astype(int) for k in range(16))
    error = np.where(level["lead"], 1.0, -1.0) * (count + 0.5)
    usable = ~level["sat"] & (count < 15)
    if usable.sum() < 5:
        raise BenchError(f"only {usable.sum()} unsaturated TDC samples")
    # a late divided edge (offset > 0) must read as a positive error
    slope, _ = np.polyfit(offsets[usable], error[usable], 1)
    if slope <= 0:
        raise BenchError(f"TDC reads a late divided edge as negative (slope {slope:.3g}/s)")

    # the reference's delay from its source to the TDC, which the loop decks share
    arrivals = rising(table, "ref", corner.vdd)
    delay = arrivals[0] - start
    if not 0 < delay < T_REF / 4:
        raise BenchError(f"reference receiver delay of {delay:.3g} s")
    return 1 / slope, delay, offsets, error


# The two runs

def write_settings(folder, words, band, code, jump):
    folder.mkdir(parents=True, exist_ok=True)
    values = [words["kp"], words["ki"], words["gain"], code, band, N, int(jump)]
    (folder / "loop_settings.hex").write_text("".join(f"{v:x}\n" for v in values))


def codes_at(table, times, vdd):
    return sum((np.interp(times, table["time"], table[f"v(d{k})"]) > vdd / 2).astype(int) << k
               for k in range(10))


CODE_VECTORS = [f"v(d{k})" for k in range(10)]


def settling_run(corner, folder, line, divider_delay, step, receiver_delay):
    """Behavioural oscillator and divider, transistor TDC, the filter in Verilator."""

    def deck(first_ref, with_tdc):
        deck = Deck(corner, "oliphase settling run, behavioural oscillator and divider")
        deck.clock("ref", T_REF / 2, first=first_ref)
        deck.cosim_codes()
        deck.behavioural_oscillator(line, divider_delay)
        if with_tdc:
            deck.tdc()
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
    vectors = ["v(ref)", "v(fb)"] + CODE_VECTORS
    table = run_table(deck(first_ref, True).transient(stop, vectors, truncation=True,
                                                      events=["ring_d"]),
                      folder, "settle", vectors, stop)
    ref = rising(table, "ref", corner.vdd)
    ref = ref[ref > first_ref - T_REF / 4]
    fb = rising(table, "fb", corner.vdd)
    ring = event_rising(Path(folder) / "ring_d.txt")
    return ref, fb, ring, codes_at(table, ref + 0.9 * T_REF, corner.vdd)


def transistor_run(corner, folder, band, code, offset, receiver_delay):
    """The whole transistor deck, started in lock with a phase error OFFSET, for a few cycles."""
    rest = start_point(corner, band, code, folder / "rest")

    def deck(first_ref):
        deck = Deck(corner, "oliphase transistor run, started in lock")
        deck.clock("ref", T_REF / 2, first=first_ref)
        deck.cosim_codes()
        deck.controls(CHECK_RELEASE)
        deck.top()
        return deck

    # The first divided edge is found without the TDC and the filter, which it does not wait for,
    # so this probe costs about half of the same stretch of the whole deck.
    probe_stop = CHECK_RELEASE + 5e-9
    probe = ring_deck(corner, band, code, folder, CHECK_RELEASE)
    table = run_table(probe.transient(probe_stop, ["v(fb)"], rest), folder, "first_edge",
                      ["v(fb)"], probe_stop)
    fb = rising(table, "fb", corner.vdd)
    fb = fb[fb > CHECK_RELEASE]
    if len(fb) == 0:
        raise BenchError("no divided edge after the divider's reset")
    first_ref = fb[0] - offset - receiver_delay

    stop = first_ref + CHECK_CYCLES * T_REF + 0.2e-9
    vectors = ["v(ref)", "v(fb)", "v(ph0)", "i(vsupply)"] + CODE_VECTORS
    spent = cpu_seconds()
    table = run_table(deck(first_ref).transient(stop, vectors, rest), folder, "check", vectors,
                      stop)
    cpu_per_second = (cpu_seconds() - spent) / stop
    ref = rising(table, "ref", corner.vdd)
    ref = ref[ref > first_ref - T_REF / 4]
    return table, ref, cpu_per_second


def main():
    started = time.time()
    corner = Corner.from_environment()
    folder = corner.folder
    note(f"corner {corner.name}: {corner.vdd} V, {corner.temp} C")

    # fits at this corner
    band, code, kdco, tuning = fit_ring(corner, folder / "ring")
    delay = divider_delay(corner, band, code, folder / "ring")
    step, receiver_delay, offsets, tdc_errors = fit_tdc(corner, folder / "tdc")
    g = kdco / (N * F_REF ** 2 * step)
    kp, ki = proportional_gain(g), integral_gain(g)
    words = {"kp": kp_word(kp), "ki": ki_word(ki), "gain": gain_word(g)}
    line = (F_TARGET - kdco * code, F_TARGET + kdco * (1023 - code))
    figure("kdco_mhz_per_lsb", kdco / 1e6)
    figure("tdc_step_ps", step * 1e12)
    figure("loop_gain", g)
    figure("preset_band", band)
    figure("preset_code", code)
    figure("divider_delay_ps", delay * 1e12)

    # settling run: behavioural oscillator and divider, from the preset code with a phase error
    note("settling run: behavioural oscillator and divider fitted above, TDC on transistors")
    settle = folder / "settle"
    write_settings(settle, words, band, code, jump=True)
    ref, fb, ring, codes = settling_run(corner, settle, line, delay, step, receiver_delay)
    settled = lock(ref, fb, ring, N, step)
    errors = phase_errors(ref, fb)
    figure("phase_step_steps", errors[0] / step)
    figure("settle_locked", int(settled.locked))
    if settled.locked:
        figure("lock_time_ns", settled.lock_time * 1e9)
    figure("phase_error_rms_ps", settled.rms_error * 1e12)
    figure("phase_error_mean_ps", settled.mean_error * 1e12)
    locked_code = int(round(np.mean(codes[-settled.window:])))
    figure("locked_code", locked_code)

    summary = {
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "band": band,
        "preset_code": code, "kdco_hz_per_lsb": kdco,
        "tdc_step_s": step, "loop_gain": g, "kp": kp, "ki": ki, "divider_delay_s": delay,
        "tuning": [[b, c, f] for (b, c), f in sorted(tuning.items())],
        "tdc": [[float(o), float(e)] for o, e in zip(offsets, tdc_errors)],
        "settle": {"ref_edges": ref.tolist(), "phase_error_s": np.nan_to_num(errors).tolist(),
                   "code": codes.tolist(), "locked": settled.locked},
    }
    if not settled.locked:
        note("the settling run did not lock, so the transistor run has no lock to start from")
        figure("locked", 0)
        finish(folder, summary, started)
        return

    # transistor run: every block on transistors, started in lock
    note(f"transistor run: {CHECK_CYCLES} reference cycles started in lock, "
         f"phase error {CHECK_OFFSET_STEPS} steps above the settled mean")
    check = folder / "check"
    write_settings(check, words, band, locked_code, jump=False)
    offset = settled.mean_error + CHECK_OFFSET_STEPS * step
    table, check_ref, cpu_per_second = transistor_run(corner, check, band, locked_code, offset,
                                                      receiver_delay)
    # the settling run's length on transistors, priced at the transistor run's CPU per simulated ns
    figure("full_run_estimate_min", cpu_per_second * (SETTLE_CYCLES * T_REF + 2e-9) / 60)
    check_fb = rising(table, "fb", corner.vdd)
    check_ring = rising(table, "ph0", corner.vdd)
    counts = cycle_counts(check_ref, check_ring)
    check_errors = phase_errors(check_ref, check_fb)
    check_codes = codes_at(table, check_ref + 0.9 * T_REF, corner.vdd)
    count_right = len(counts) >= CHECK_CYCLES - 1 and bool(np.all(counts == N))
    first, last = check_errors[0], check_errors[-1]
    # The phase is not expected to come back within ten cycles: the integrator needs about a hundred
    # to take up what is left between the fitted line and the transistor ring.
    correction_ok = correction_right(check_errors, check_codes, locked_code, FIRST_ANSWER)
    figure("check_count_right", int(count_right))
    figure("check_correction_right", int(correction_ok))
    for name, value in (("check_first_error_steps", first), ("check_last_error_steps", last)):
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
    figure("locked", int(settled.locked and count_right and correction_ok))

    summary["check"] = {"ref_edges": check_ref.tolist(),
                        "phase_error_s": np.nan_to_num(check_errors).tolist(),
                        "code": check_codes.tolist(), "counts": counts.tolist()}
    finish(folder, summary, started)


def finish(folder, summary, started):
    (folder / "loop_summary.json").write_text(json.dumps(summary))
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
    except (BenchError, spice.SimulationError, ValueError) as error:
        fail(str(error))
