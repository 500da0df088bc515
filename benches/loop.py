#!/usr/bin/env python3
"""Closed loop of oliphase on transistors at one corner (bench `loop`)."""

import json
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from oliphase import spice  # noqa: E402
from oliphase.bench import BenchError, Corner, cpu_seconds, fail, figure, note  # noqa: E402
from oliphase.edges import crossings, frequency  # noqa: E402
from oliphase.lock import lock, phase_errors  # noqa: E402
from oliphase.loop_model import (REFERENCE_FREQUENCY as F_REF, gain_word, integral_gain,  # noqa: E402
                                 ki_word, kp_word, proportional_gain)
from oliphase.power import average_power  # noqa: E402
from oliphase.spur import reference_spur_dbc  # noqa: E402
from oliphase.tuning import code_for, local_gain, pick_band  # noqa: E402

N = 16
F_TARGET = N * F_REF
T_REF = 1 / F_REF
PHASE_STEP_STEPS = 14
CYCLES = 100
STEP_SETTLE = 2e-12
TOP = ROOT / "circuits/oliphase_analog.sp"
COSIM = ROOT / "build/cosim/loop_cosim.so"

RING_RELEASE = 0.1e-9
DIVIDER_RELEASE = 2.0e-9
EDGE = 20e-12


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


class Deck:
    """A deck around the analog top, its logic output cells and the lane and logic loads."""

    def __init__(self, corner, title):
        self.corner = corner
        self.vdd = corner.vdd
        self.lines = [title, f".include {corner.header}", f".include {corner.netlist}",
                      f".include {TOP}", ".option method=trap",
                      "Vsupply vdd 0 {vdd}"]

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

    def reference(self, first_edge):
        """312.5 MHz from a 100 ohm source with 20 ps edges, through a two-inverter receiver."""
        if first_edge is None:
            self.add("Vref ref_src 0 0")
        else:
            high = T_REF / 2 - EDGE
            self.add(f"Vref ref_src 0 PULSE(0 {self.vdd:g} {first_edge - EDGE / 2:.6g} "
                     f"{EDGE:g} {EDGE:g} {high:.6g} {T_REF:.6g})")
        self.add("Rref ref_src ref_pad 100",
                 "Xref_in vdd 0 ref_pad ref_mid logic_driver",
                 "Xref_buf vdd 0 ref_mid ref logic_driver")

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

    def top(self, ring_release=RING_RELEASE, divider_release=DIVIDER_RELEASE):
        self.driven("settle", 0)
        self.driven("ring_rst", [(0, 1), (ring_release, 1), (ring_release + EDGE, 0)])
        self.driven("div_rst", [(0, 1), (divider_release, 1), (divider_release + EDGE, 0)])
        ports = (["vdd", "0", "ref", "settle", "ring_rst", "div_rst"]
                 + [f"d{k}" for k in range(10)] + [f"b{k}" for k in range(4)]
                 + [f"n{k}" for k in range(5)] + [f"ph{k}" for k in range(8)]
                 + [f"q{k}" for k in range(16)] + ["lead", "sat", "fb"])
        self.add(f"Xtop {' '.join(ports)} oliphase_analog")
        self.add(*[f"Clane{k} ph{k} 0 {{clane}}" for k in range(8)])
        self.add(*[f"X{x}_pin vdd 0 {x} {x}_pin logic_driver"
                   for x in [f"q{k}" for k in range(16)] + ["lead", "sat"]])

    def transient(self, stop, step, vectors, table="wave.txt"):
        self.add(f".save {' '.join(vectors)}",
                 f".tran {step:g} {stop:.6g} 0 {step:g}",
                 ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
                 f"wrdata {table} {' '.join(vectors)}", ".endc", ".end")
        return "\n".join(self.lines) + "\n"


def run_table(deck, folder, name, vectors, stop):
    spice.run(deck, folder, name)
    table = spice.read_table(Path(folder) / "wave.txt", vectors)
    spice.check_end(table, stop)
    return table


# Ring frequency against code, in the band that holds the target

def ring_frequency(corner, band, code, folder):
    stop = 4e-9
    deck = Deck(corner, f"ring at band {band} code {code}")
    deck.reference(None)
    deck.static_codes(band, code)
    deck.top()
    table = run_table(deck.transient(stop, STEP_SETTLE, ["v(ph0)"]), folder,
                      f"ring_b{band}_c{code}", ["v(ph0)"], stop)
    rising = crossings(table["time"], table["v(ph0)"], corner.vdd / 2, hysteresis=0.05)
    rising = rising[rising > stop / 2]
    if len(rising) < 5:
        raise BenchError(f"ring at band {band}, code {code}: {len(rising)} edges after start-up")
    return frequency(rising)


def fit_ring(corner, folder):
    measured = {}

    def measure(band, code):
        if (band, code) not in measured:
            measured[band, code] = ring_frequency(corner, band, code, folder)
            note(f"ring band {band} code {code}: {measured[band, code] / 1e9:.4f} GHz")
        return measured[band, code]

    band = pick_band(lambda b: measure(b, 512), F_TARGET)
    code = code_for(lambda c: measure(band, c), F_TARGET)
    if code is None:
        raise BenchError(f"no code of band {band} reaches {F_TARGET / 1e9:.3f} GHz")
    kdco, code = local_gain(lambda c: measure(band, c), code, F_TARGET)
    return band, code, kdco, measured


# TDC step

def fit_tdc(corner, folder):
    """Count against the divided edge's offset over several reference cycles of one run."""
    offsets = np.arange(-90e-12, 91e-12, 15e-12)
    start = 1e-9
    ref_edges = start + T_REF * np.arange(len(offsets))
    fb_edges = ref_edges + offsets
    stop = ref_edges[-1] + T_REF

    deck = Deck(corner, "tdc step")
    deck.add(f"Vref ref_src 0 PULSE(0 {corner.vdd:g} {start - EDGE / 2:.6g} {EDGE:g} {EDGE:g} "
             f"{T_REF / 2 - EDGE:.6g} {T_REF:.6g})")
    points = ["0 0"]
    for t in fb_edges:
        points += [f"{t - EDGE / 2:.6g} 0", f"{t + EDGE / 2:.6g} {corner.vdd:g}",
                   f"{t + 0.4e-9 - EDGE / 2:.6g} {corner.vdd:g}", f"{t + 0.4e-9 + EDGE / 2:.6g} 0"]
    deck.add(f"Vfb fb_src 0 PWL({' '.join(points)})")
    for name in ("ref", "fb"):
        deck.add(f"R{name} {name}_src {name}_pad 100",
                 f"X{name}_in vdd 0 {name}_pad {name}_mid logic_driver",
                 f"X{name}_buf vdd 0 {name}_mid {name} logic_driver")
    outputs = [f"q{k}" for k in range(16)] + ["lead", "sat"]
    deck.add(f"Xtdc vdd 0 ref fb {' '.join(outputs)} tdc")
    deck.add(*[f"X{x}_pin vdd 0 {x} {x}_pin logic_driver" for x in outputs])
    vectors = [f"v({x})" for x in outputs]
    table = run_table(deck.transient(stop, STEP_SETTLE, vectors), folder, "tdc_step", vectors, stop)

    sample = ref_edges + T_REF / 2
    level = {x: np.interp(sample, table["time"], table[f"v({x})"]) > corner.vdd / 2 for x in outputs}
    count = sum(level[f"q{k}"].astype(int) for k in range(16))
    sign = np.where(level["lead"], 1.0, -1.0)
    error = sign * (count + 0.5)
    usable = ~level["sat"] & (count < 15)
    if usable.sum() < 5:
        raise BenchError(f"only {usable.sum()} unsaturated TDC samples")
    # divided edge late (offset > 0) must read as a positive error
    slope, _ = np.polyfit(offsets[usable], error[usable], 1)
    if slope <= 0:
        raise BenchError(f"TDC reads a late divided edge as negative (slope {slope:.3g}/s)")
    return 1 / slope, offsets, error


# Closed loop

LOOP_VECTORS = ["v(ref)", "v(fb)", "v(ph0)", "i(vsupply)"] + [f"v(d{k})" for k in range(10)]


def closed_loop_deck(corner, first_ref_edge, stop):
    deck = Deck(corner, "oliphase closed loop")
    deck.reference(first_ref_edge)
    deck.cosim_codes()
    deck.top()
    vectors = LOOP_VECTORS if first_ref_edge is not None else ["v(fb)"]
    return deck.transient(stop, STEP_SETTLE, vectors), vectors


def write_settings(folder, words, band, code):
    folder.mkdir(parents=True, exist_ok=True)
    values = [words["kp"], words["ki"], words["gain"], code, band, N, 1]
    (folder / "loop_settings.hex").write_text("".join(f"{v:x}\n" for v in values))


def main():
    started = time.time()
    corner = Corner.from_environment()
    folder = corner.folder
    note(f"corner {corner.name}: {corner.vdd} V, {corner.temp} C")

    band, code, kdco, tuning = fit_ring(corner, folder / "ring")
    step, offsets, errors = fit_tdc(corner, folder / "tdc")
    g = kdco / (N * F_REF ** 2 * step)
    kp, ki = proportional_gain(g), integral_gain(g)
    words = {"kp": kp_word(kp), "ki": ki_word(ki), "gain": gain_word(g)}
    figure("kdco_mhz_per_lsb", kdco / 1e6)
    figure("tdc_step_ps", step * 1e12)
    figure("loop_gain", g)
    figure("kp", kp)
    figure("ki", ki)
    figure("preset_band", band)
    figure("preset_code", code)

    # the divided clock's first edge, with the reference held low
    loop = folder / "closed"
    write_settings(loop, words, band, code)
    probe_stop = DIVIDER_RELEASE + 8e-9
    deck, vectors = closed_loop_deck(corner, None, probe_stop)
    probe = run_table(deck, loop, "first_edge", vectors, probe_stop)
    fb = crossings(probe["time"], probe["v(fb)"], corner.vdd / 2, hysteresis=0.05)
    fb = fb[fb > DIVIDER_RELEASE]
    if len(fb) == 0:
        raise BenchError("no divided edge after the divider's reset")
    first_ref = fb[0] - PHASE_STEP_STEPS * step

    stop = first_ref + CYCLES * T_REF + 0.2e-9
    deck, vectors = closed_loop_deck(corner, first_ref, stop)
    wave = run_table(deck, loop, "loop", vectors, stop)

    t = wave["time"]
    half = corner.vdd / 2
    ref_edges = crossings(t, wave["v(ref)"], half, hysteresis=0.05)
    fb_edges = crossings(t, wave["v(fb)"], half, hysteresis=0.05)
    ring_edges = crossings(t, wave["v(ph0)"], half, hysteresis=0.05)
    ref_edges = ref_edges[ref_edges > first_ref - T_REF / 4]
    result = lock(ref_edges, fb_edges, ring_edges, N, step)
    errors = phase_errors(ref_edges, fb_edges)
    figure("phase_step_steps", errors[0] / step)
    figure("locked", int(result.locked))
    if result.locked:
        figure("lock_time_ns", result.lock_time * 1e9)
    figure("phase_error_rms_ps", result.rms_error * 1e12)
    figure("phase_error_mean_ps", result.mean_error * 1e12)

    window_start = ref_edges[-result.window - 1]
    window_stop = ref_edges[-1]
    locked_ring = ring_edges[(ring_edges >= window_start) & (ring_edges < window_stop)]
    figure("spur_dbc", reference_spur_dbc(locked_ring, N))
    figure("ring_ghz", frequency(locked_ring) / 1e9)
    figure("power_mw", average_power(t, wave["i(vsupply)"], corner.vdd, window_start,
                                     window_stop) * 1e3)

    code_trace = sum((np.interp(ref_edges, t, wave[f"v(d{k})"]) > half).astype(int) << k
                     for k in range(10))
    summary = {
        "corner": corner.name, "band": band, "preset_code": code, "kdco_hz_per_lsb": kdco,
        "tdc_step_s": step, "loop_gain": g, "kp": kp, "ki": ki,
        "tuning": [[b, c, f] for (b, c), f in sorted(tuning.items())],
        "tdc": [[float(o), float(e)] for o, e in zip(offsets, errors)],
        "ref_edges": ref_edges.tolist(), "phase_error_s": np.nan_to_num(errors).tolist(),
        "code": code_trace.tolist(), "locked": result.locked,
    }
    (folder / "loop_summary.json").write_text(json.dumps(summary))
    note(f"wall time {time.time() - started:.0f} s")
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, ValueError) as error:
        fail(str(error))
