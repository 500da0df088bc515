"""Block figures that the real-number model takes from transistor runs at one corner."""

import re
from pathlib import Path

import numpy as np

from oliphase import spice
from oliphase.bench import BenchError
from oliphase.edges import crossings, frequency

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "oliphase_analog.sp"
EDGE = 20e-12
STEP = 2e-12

# The TDC idles between edges, so its runs take their step from the truncation error, with a
# charge tolerance below a node's charge (the default 10 fC leaves the error control blind).
TRUNCATION = ".option trtol=1 chgtol=1e-16"
TDC_LARGEST_STEP = 20e-12


class Deck:
    """A deck of the kit's devices and the project's cells, with logic inputs through output cells."""

    def __init__(self, corner, title):
        self.corner = corner
        self.vdd = corner.vdd
        self.lines = [title, f".include {corner.header}", f".include {corner.netlist}",
                      ".option method=trap", "Vsupply vdd 0 {vdd}"]

    def add(self, *lines):
        self.lines.extend(lines)

    def driven(self, node, level_or_points):
        """A logic level, or (time, level) points, through an output cell, which inverts."""
        if isinstance(level_or_points, (int, float)):
            source = f"{(1 - level_or_points) * self.vdd:g}"
        else:
            points = " ".join(f"{t:.6g} {(1 - v) * self.vdd:g}" for t, v in level_or_points)
            source = f"PWL({points})"
        self.add(f"V{node} {node}_n 0 {source}", f"X{node}_cell vdd 0 {node}_n {node} logic_driver")

    def clock(self, name, edges, width):
        """Rising edges at EDGES (50% at the source) from 100 ohm, through a two-inverter receiver."""
        points = ["0 0"]
        for t in edges:
            points += [f"{t - EDGE / 2:.6g} 0", f"{t + EDGE / 2:.6g} {self.vdd:g}",
                       f"{t + width - EDGE / 2:.6g} {self.vdd:g}", f"{t + width + EDGE / 2:.6g} 0"]
        self.add(f"V{name} {name}_src 0 PWL({' '.join(points)})", f"R{name} {name}_src {name}_pad 100",
                 f"X{name}_in vdd 0 {name}_pad {name}_mid logic_driver",
                 f"X{name}_buf vdd 0 {name}_mid {name} logic_driver")

    def codes(self, band, code, n):
        for k in range(10):
            self.driven(f"d{k}", (code >> k) & 1)
        for k in range(4):
            self.driven(f"b{k}", (band >> k) & 1)
        for k in range(5):
            self.driven(f"n{k}", (n >> k) & 1)

    def transient(self, stop, vectors, largest=STEP, options=()):
        """From the .ic values given, every other node from zero."""
        self.add(*options, f".save {' '.join(vectors)}", f".tran {STEP:g} {stop:.6g} 0 {largest:g} uic",
                 ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
                 f"wrdata wave.txt {' '.join(vectors)}", ".endc", ".end")
        return "\n".join(self.lines) + "\n"


def run_table(text, folder, name, vectors, stop):
    spice.run(text, folder, name)
    table = spice.read_table(Path(folder) / "wave.txt", vectors)
    spice.check_end(table, stop)
    return table


def rising(table, node, vdd):
    return crossings(table["time"], table[f"v({node})"], vdd / 2, hysteresis=0.05)


def falling(table, node, vdd):
    return crossings(table["time"], table[f"v({node})"], vdd / 2, rising=False, hysteresis=0.05)


# TDC

TDC_OFFSETS = np.array([-60, -35, -15, 5, 25, 50, 75]) * 1e-12
TDC_SATURATED = np.array([-250, 250]) * 1e-12
TDC_SPACING = 1.6e-9        # the word settles within 1 ns and the PFD resets well inside this


def tdc_words(table, sample, vdd):
    outputs = [f"q{k}" for k in range(16)] + ["lead", "sat"]
    level = {x: np.interp(sample, table["time"], table[f"v({x})"]) > vdd / 2 for x in outputs}
    count = sum(level[f"q{k}"].astype(int) for k in range(16))
    return count, level["lead"], level["sat"]


def tdc_line(offsets, count, lead, sat):
    """Step and offset of the TDC from words at known offsets (> 0: divided edge late).

    The mid-rise value +/-(count + 1/2) is fitted against the offset over the unsaturated words
    clear of the last tap. The offset is where the fitted line crosses zero."""
    offsets = np.asarray(offsets, dtype=float)
    error = np.where(lead, 1.0, -1.0) * (np.asarray(count) + 0.5)
    usable = ~np.asarray(sat, dtype=bool) & (np.asarray(count) < 15)
    if usable.sum() < 4:
        raise BenchError(f"only {usable.sum()} unsaturated TDC words")
    slope, intercept = np.polyfit(offsets[usable], error[usable], 1)
    if not slope > 0:
        raise BenchError(f"the TDC reads a late divided edge as early (slope {slope:.3g}/s)")
    residual = error[usable] - (slope * offsets[usable] + intercept)
    if np.max(np.abs(residual)) > 1.5:
        raise BenchError(f"TDC words stray {np.max(np.abs(residual)):.2f} steps from their line")
    return 1 / slope, -intercept / slope


def fit_tdc(corner, folder):
    """Step, offset, sample clock timeout and PFD reset time of the TDC on transistors."""
    offsets = np.concatenate([TDC_OFFSETS, TDC_SATURATED])
    start = 1e-9
    ref_edges = start + TDC_SPACING * np.arange(len(offsets))
    stop = ref_edges[-1] + TDC_SPACING
    deck = Deck(corner, "model fit: TDC step, offset, timeout and reset")
    deck.clock("ref", ref_edges, TDC_SPACING / 2)
    deck.clock("fb", ref_edges + offsets, 0.2e-9)
    deck.add(f"Xtdc vdd 0 ref fb {' '.join(f'q{k}' for k in range(16))} lead sat tdc")
    pins = [f"q{k}" for k in range(16)] + ["lead", "sat"]
    deck.add(*[f"X{x}_pin vdd 0 {x} {x}_pin logic_driver" for x in pins])
    vectors = ([f"v({x})" for x in pins] + ["v(ref)", "v(fb)", "v(xtdc.sample)", "v(xtdc.up)",
                                              "v(xtdc.down)"])
    # from zero volts: the PFD and the sense amplifiers have no DC solution and settle within 1 ns
    table = run_table(deck.transient(stop, vectors, TDC_LARGEST_STEP, [TRUNCATION]), folder,
                      "tdc_fit", vectors, stop)
    vdd = corner.vdd

    count, lead, sat = tdc_words(table, ref_edges + 0.45 * TDC_SPACING, vdd)
    linear = slice(0, len(TDC_OFFSETS))
    step, offset = tdc_line(offsets[linear], count[linear], lead[linear], sat[linear])
    if not (np.all(sat[len(TDC_OFFSETS):]) and lead[-1] and not lead[-2]):
        raise BenchError("the TDC does not saturate with the right sign 250 ps either way")

    # Edges at the TDC's pins, and the sample clock that fires the sense amplifiers
    ref_pin = rising(table, "ref", vdd)
    fb_pin = rising(table, "fb", vdd)
    sample = rising(table, "xtdc.sample", vdd)
    up_fall = falling(table, "xtdc.up", vdd)
    down_fall = falling(table, "xtdc.down", vdd)

    def first_after(times, t):
        later = times[times > t - 1e-15]
        if len(later) == 0:
            raise BenchError(f"no TDC edge after {t:.4g} s")
        return later[0]

    fire_after_later = []
    resets = []
    line_ends = []
    for k, (t_ref, t_offset) in enumerate(zip(ref_edges, offsets)):
        t_r = first_after(ref_pin, t_ref - 0.2e-9)
        t_f = first_after(fb_pin, t_ref + t_offset - 0.2e-9)
        early, late = min(t_r, t_f), max(t_r, t_f)
        t_sample = first_after(sample, early)
        if k < len(TDC_OFFSETS):
            if not sat[k]:
                fire_after_later.append(t_sample - late)
            resets.append(max(first_after(up_fall, late), first_after(down_fall, late)) - late)
        else:
            line_ends.append(t_sample - early)
    if not fire_after_later:
        raise BenchError("no unsaturated TDC word to time the sample clock from")
    # A later edge at timeout x step would fire the sense amplifiers with the timeout
    timeout = (np.mean(line_ends) - np.median(fire_after_later)) / step
    pfd_reset = float(np.median(resets))
    check_timeout(timeout, step, pfd_reset)
    return {"tdc_step": float(step), "tdc_offset": float(offset), "tdc_timeout": float(timeout),
            "pfd_reset": pfd_reset,
            "words": [[float(o), int(c), bool(l), bool(s)] for o, c, l, s
                      in zip(offsets, count, lead, sat)]}


def check_timeout(timeout, step, pfd_reset):
    """Stop on a timeout (steps) or PFD reset (s) that the TDC fit cannot have measured.

    The timeout must lie past the line's 17 steps, and before the saturated probes, because from
    there on the later edge and not the timeout fires the sample clock.
    """
    if not 17 < timeout or not timeout * step < TDC_SATURATED[-1] or not 0 < pfd_reset < 1e-9:
        raise BenchError(f"TDC timeout {timeout:.3g} steps or reset {pfd_reset:.3g} s is implausible")


# Ring start and divider

def part_of_top(folder, name, drop):
    """The analog top without some instances, as subcircuit NAME."""
    lines = [line for line in TOP.read_text().splitlines() if not line.startswith(drop)]
    text = "\n".join(lines).replace("oliphase_analog", name)
    if "Xring " not in text or f".ends {name}" not in text:
        raise BenchError(f"{TOP} does not hold the expected top")
    path = Path(folder) / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + "\n")
    return path


PORTS = (["vdd", "0", "ref", "settle", "ring_rst", "div_rst"] + [f"d{k}" for k in range(10)]
         + [f"b{k}" for k in range(4)] + [f"n{k}" for k in range(5)] + [f"ph{k}" for k in range(8)]
         + [f"q{k}" for k in range(16)] + ["lead", "sat", "fb"])

RING_RELEASE = 0.1e-9
DIVIDER_RELEASE = 1.0e-9
DIVIDER_N = 8               # the shortest count, so that the first period (N + 1) and one more fit a short run


def rest_point(corner, folder, band, code):
    """Node voltages with the ring in reset and settle held. The divider and the TDC are left out,
    because their dynamic nodes have no DC solution, and they start from zero in reset."""
    folder = Path(folder)
    part = part_of_top(folder, "oliphase_rest", ("Xtdc ", "Xdiv "))
    deck = Deck(corner, f"model fit: rest point at band {band} code {code}")
    deck.add(f".include {part}", "Vref ref 0 0")
    deck.codes(band, code, DIVIDER_N)
    deck.driven("settle", 1)
    deck.driven("ring_rst", 1)
    deck.driven("div_rst", 1)
    deck.add(f"Xtop {' '.join(PORTS)} oliphase_rest", *[f"Clane{k} ph{k} 0 {{clane}}" for k in range(8)])
    deck.add(".option rshunt=1e12", ".control", "op", "print all > op.txt", ".endc", ".end")
    (folder / "op.txt").unlink(missing_ok=True)
    # a singular matrix on the way is a gmin step that ngspice recovers from; the point is checked
    spice.run("\n".join(deck.lines) + "\n", folder, "rest", tolerate=r"^Warning: singular matrix")
    if not (folder / "op.txt").is_file():
        raise BenchError("the rest point was not written")
    voltages = {}
    for line in (folder / "op.txt").read_text().splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if value and "#" not in name and "(" not in name:
            voltages[name] = float(value)
    if "xtop.vbp" not in voltages or not all(np.isfinite(list(voltages.values()))):
        raise BenchError("the rest point lacks vbp or holds a value that is not finite")
    return voltages


def fit_divider(corner, folder, band, code, expected):
    """Ring start after reset, and the divider's first count, delay and high time, on transistors.

    The whole top but the TDC starts from rest with settle held, as after the bias step. The ring
    is released at 0.1 ns and the divider at 1 ns, and the run holds two divided periods at 10%
    below the EXPECTED ring frequency. Ring edges are read at ph0."""
    folder = Path(folder)
    rest = rest_point(corner, folder, band, code)
    part = part_of_top(folder, "oliphase_fit", ("Xtdc ",))
    stop = DIVIDER_RELEASE + (2 * DIVIDER_N + 3) / (0.9 * expected)
    deck = Deck(corner, f"model fit: ring start and divider at band {band} code {code}")
    deck.add(f".include {part}")
    deck.add("Vref ref 0 0")
    deck.codes(band, code, DIVIDER_N)
    deck.driven("settle", 1)
    deck.driven("ring_rst", [(0, 1), (RING_RELEASE, 1), (RING_RELEASE + EDGE, 0)])
    deck.driven("div_rst", [(0, 1), (DIVIDER_RELEASE, 1), (DIVIDER_RELEASE + EDGE, 0)])
    deck.add(f"Xtop {' '.join(PORTS)} oliphase_fit", *[f"Clane{k} ph{k} 0 {{clane}}" for k in range(8)])
    deck.add(*[f"R{x}_open {x} 0 1g" for x in [f"q{k}" for k in range(16)] + ["lead", "sat"]])
    deck.add(*[f".ic v({node})={value:.9g}" for node, value in sorted(rest.items())])
    vectors = ["v(ph0)", "v(fb)", "v(ring_rst)", "v(div_rst)"]
    table = run_table(deck.transient(stop, vectors), folder, "divider_fit", vectors, stop)
    vdd = corner.vdd
    return divider_counts(rising(table, "ph0", vdd), rising(table, "fb", vdd),
                          falling(table, "fb", vdd), falling(table, "ring_rst", vdd),
                          falling(table, "div_rst", vdd), DIVIDER_N)


def divider_counts(ring, fb, fb_fall, ring_releases, divider_releases, n):
    """The divider fit from its edge times (s): RING rising at ph0, FB rising and falling, and the
    falls of ring_rst and div_rst, with N held. divider_first is the count of ring edges from the
    divider's release to the one that makes its first divided edge, less N + 1."""
    ring, fb, fb_fall = (np.asarray(x, dtype=float) for x in (ring, fb, fb_fall))
    if len(ring_releases) == 0 or len(divider_releases) == 0:
        raise BenchError("the reset inputs never fell")
    release, divider_release = ring_releases[0], divider_releases[0]
    ring = ring[ring > release]
    fb = fb[fb > divider_release]
    if len(ring) < 8 or len(fb) < 2:
        raise BenchError(f"{len(ring)} ring edges and {len(fb)} divided edges after release")
    ring_start = ring[0] - release

    before_first = ring[(ring > divider_release) & (ring < fb[0])]
    between = ring[(ring >= fb[0]) & (ring < fb[1])]
    if len(before_first) == 0:
        raise BenchError("no ring edge between the divider's release and its first edge")
    if len(between) != n:
        raise BenchError(f"{len(between)} ring edges in the divided period, {n} expected")
    delay = fb[0] - before_first[-1]
    delays = [t - ring[ring < t][-1] for t in fb[:2]]
    highs = [f - r for r in fb for f in fb_fall[fb_fall > r][:1]]
    if not highs:
        raise BenchError("the divided clock never fell")
    return {"ring_start": float(ring_start), "divider_first": int(len(before_first) - (n + 1)),
            "divider_delay": float(np.mean(delays)), "divider_high": float(np.mean(highs)),
            "first_delay": float(delay), "ring_frequency": float(frequency(ring[-6:]))}


# Bias

BIAS_POINTS = 64
BIAS_HELD = 400e-9          # longer than the slowest settling seen, 276 ns at ss
BIAS_AFTER = 60e-9
RING_TOP = 0.41             # V, the ring's top node at 5 GHz


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise BenchError(f"unreadable value {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def filter_time_constant(corner):
    """R C of the vbp filter from the bias subcircuit in the netlist, with the corner's scales."""
    text = Path(corner.netlist).read_text()
    body = re.search(r"^\.subckt bias .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise BenchError("the netlist holds no bias subcircuit")
    resistor = re.search(r"^Rf\s+\S+\s+vbp\s+\{(\S+?)\*res_scale\}", body.group(0), re.MULTILINE)
    capacitor = re.search(r"^Cf\s+vbp\s+\S+\s+\{(\S+?)\*cap_scale\}", body.group(0), re.MULTILINE)
    if not resistor or not capacitor:
        raise BenchError("the bias subcircuit has no Rf or Cf on vbp")
    scales = float(corner.params.get("res_scale", 1)) * float(corner.params.get("cap_scale", 1))
    return spice_number(resistor.group(1)) * spice_number(capacitor.group(1)) * scales


def operating_current(corner, folder, settle):
    """DAC current at code 512 into the ring's top, at the operating point with SETTLE as given."""
    deck = Deck(corner, "model fit: bias and DAC operating point")
    deck.add(f"Vring ring 0 {RING_TOP}")
    deck.driven("settle", settle)
    deck.codes(0, 512, 16)
    deck.add("Xbias vdd 0 settle vbp bias",
             f"Xdac vdd 0 vbp {' '.join(f'd{k}' for k in range(10))} ring dac",
             ".control", "op", "print i(vring) > final.txt", ".endc", ".end")
    folder = Path(folder)
    (folder / "final.txt").unlink(missing_ok=True)
    spice.run("\n".join(deck.lines) + "\n", folder, f"bias_op_{settle}")
    values = re.findall(r"=\s*([-+0-9.eE]+)", (folder / "final.txt").read_text()) \
        if (folder / "final.txt").is_file() else []
    if len(values) != 1:
        raise BenchError(f"the bias operating point with settle at {settle} wrote no current")
    return float(values[0])


def fit_bias(corner, folder):
    """DAC current at code 512 over its operating point with settle held, from a discharged filter
    with settle held, the step when settle falls, and the drift that follows it. Gate leakage of the
    DAC through the filter's resistor moves vbp once settle is low, so the current then settles a
    little below the value it had with settle held, with the filter's time constant."""
    folder = Path(folder)
    stop = BIAS_HELD + BIAS_AFTER
    deck = Deck(corner, "model fit: bias settling into the DAC")
    deck.add(f"Vring ring 0 {RING_TOP}")
    deck.driven("settle", [(0, 1), (BIAS_HELD, 1), (BIAS_HELD + EDGE, 0)])
    deck.codes(0, 512, 16)
    deck.add("Xbias vdd 0 settle vbp bias",
             f"Xdac vdd 0 vbp {' '.join(f'd{k}' for k in range(10))} ring dac",
             ".ic v(vbp)={vdd}", ".save i(vring)", ".control", "op",
             "print i(vring) > final.txt", "destroy all",
             f"tran {STEP:g} {stop:.6g} 0 0.5n uic", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=12", "wrdata wave.txt i(vring)", ".endc", ".end")
    (folder / "final.txt").unlink(missing_ok=True)
    spice.run("\n".join(deck.lines) + "\n", folder, "bias_fit")
    table = spice.read_table(folder / "wave.txt", ["i(vring)"])
    spice.check_end(table, stop)
    values = re.findall(r"=\s*([-+0-9.eE]+)", (folder / "final.txt").read_text()) \
        if (folder / "final.txt").is_file() else []
    if len(values) != 1:
        raise BenchError("the bias run wrote no operating point current")
    time, current = table["time"], table["i(vring)"]
    final = float(values[0])
    if not final > 0:
        raise BenchError("the DAC gives no current at code 512")
    grid = np.linspace(0, BIAS_HELD - 1e-9, BIAS_POINTS)
    # the discharged filter gives no current at first, and the spike of the zero-volt start is dropped
    levels = np.clip(np.interp(grid, time, current) / final, 0, None)
    levels[0] = 0.0
    if not 0.9 < levels[-1] < 1.1:
        raise BenchError(f"the DAC current reaches {100 * levels[-1]:.1f}% of its operating point "
                         f"when settle falls at {BIAS_HELD * 1e9:.0f} ns")
    after = np.interp(stop, time, current) / final
    drift = 1 - operating_current(corner, folder / "low", 0) / final
    if not -0.1 < drift < 0.1:
        raise BenchError(f"the DAC current moves {100 * drift:.1f}% once settle is low")
    return {"bias_interval": float(grid[1]), "bias_levels": levels.tolist(),
            "bias_injection": float(levels[-1] - after), "bias_slow": filter_time_constant(corner),
            "bias_drift": float(drift), "dac_current_512": float(final)}

