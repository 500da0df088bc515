"""Ring frequency at (band, code) points of the transistor phase generator, at one corner."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from oliphase import spice
from oliphase.edges import WaveformError, crossings, frequency

TOP = Path(__file__).resolve().parent.parent / "circuits/oliphase_analog.sp"
NAME = "phase_generator"
BANDS = 16
CODES = 1024
DIVIDE = 16

# Every run starts from the rest point at these bits, so one operating point serves every run as
# its nodeset. The bits move to the first point while the ring is still held in reset.
REFERENCE = (8, 512)
SWITCH = 20e-12
RELEASE = 60e-12
EDGE = 20e-12

# After release the floating plates of the bank's open switches take a few hundred ps to find
# their level, and the period grows by up to 0.45% on the way (band 0).
CREEP = 0.3e-9

STEPS_PER_CYCLE = 50
LEAST_STEPS_PER_CYCLE = 40
# The tap buffers switch within about 5 ps, and a step of 10 ps across such an edge ends the run
# with a time step too small (tt, band 15), so slow bands get more steps a cycle. At -40 C even
# 6.5 ps stops two runs in eight while 5 ps runs through, so a run that stops that way is
# repeated at a shorter step, which the rest of the sweep keeps as its longest.
LONGEST_STEP = 6.5e-12
SHORTER = 0.75

# After a code or band step, cycles that start 60 ps or more after the bits move are within 0.15%
# of the settled period (tt, band 0, code 512 to 0), and those that start at 40 ps are 1% off.
LAG = 70e-12
PHASES = 8
PHASE_VECTORS = [f"v(ph{k})" for k in range(PHASES)]
READ_CYCLES = 2             # whole cycles, counted over all eight phases
SPARE = 0.1                 # of a period, on top of the window that holds READ_CYCLES
SPREAD = 0.01               # largest spread of the single periods, as a share of their mean
ATTEMPTS = 3
STEP_REPEATS = 2
# Looser current and voltage tolerances save about a tenth of the Newton iterations and left the
# periods of a band 0 run at tt unchanged to 0.001 ps.
OPTIONS = "abstol=1e-9 vntol=1e-5"
FIRST_GUESS = 1.5e9


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Reading:
    band: int
    code: int
    frequency: float        # Hz
    top_voltage: float      # V, mean of the ring's top node over one whole cycle
    cycles: int
    steps_per_cycle: float


@dataclass
class Window:
    band: int
    code: int
    switch: float
    read: float
    end: float


def read_phases(time, phases, top, start, stop, vdd, cycles=READ_CYCLES, spread=SPREAD):
    """Frequency, mean top voltage and whole cycles from the rising edges in [START, STOP].

    Every phase adds the whole cycles between its first and last edge in the window, so a window
    only a little longer than a period still holds whole cycles of some phases. Fewer than
    CYCLES in all, or single periods that differ by more than SPREAD of their mean, raise
    SweepError."""
    count, length, periods, first = 0, 0.0, [], None
    for phase in phases:
        edges = crossings(time, phase, vdd / 2, hysteresis=0.1 * vdd)
        edges = edges[(edges >= start) & (edges <= stop)]
        if len(edges) < 2:
            continue
        count += len(edges) - 1
        length += (len(edges) - 1) / frequency(edges)
        periods.extend(np.diff(edges))
        if first is None or edges[0] < first[0]:
            first = edges[:2]
    if count < cycles:
        raise SweepError(f"{count} whole cycles between {start:.4g} s and {stop:.4g} s, "
                         f"{cycles} needed")
    periods = np.array(periods)
    if periods.max() - periods.min() > spread * periods.mean():
        raise SweepError(f"periods from {periods.min():.5g} to {periods.max():.5g} s between "
                         f"{start:.4g} s and {stop:.4g} s have not settled")
    inside = (time > first[0]) & (time < first[1])
    span = np.concatenate(([first[0]], time[inside], [first[1]]))
    level = np.interp(span, time, top)
    mean_top = np.sum((level[1:] + level[:-1]) / 2 * np.diff(span)) / (first[1] - first[0])
    return count / length, mean_top, count


def check_point(band, code):
    if not (isinstance(band, (int, np.integer)) and isinstance(code, (int, np.integer))):
        raise SweepError(f"band {band!r} and code {code!r} must be integers")
    if not (0 <= band < BANDS and 0 <= code < CODES):
        raise SweepError(f"band {band} or code {code} out of range")


def bits(value, width):
    return [(int(value) >> k) & 1 for k in range(width)]


def phase_generator(folder):
    """The analog top without the TDC, as subcircuit NAME; returns its path and the divider's
    node prefix. The ring does not see the TDC, whose ports are left unconnected inside."""
    lines = TOP.read_text().splitlines()
    instances = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("X")}
    kept = [line for line in lines if instances.get(line.split()[0] if line.strip() else "") != "tdc"]
    divider = [name for name, cell in instances.items() if cell == "divider"]
    text = "\n".join(kept).replace("oliphase_analog", NAME)
    if len(kept) != len(lines) - 1 or len(divider) != 1 or f".ends {NAME}" not in text:
        raise SweepError(f"{TOP} does not hold the expected top (one TDC, one divider)")
    path = Path(folder) / f"{NAME}.sp"
    path.write_text(text + "\n")
    return path, f"xtop.{divider[0].lower()}."


class Deck:
    """The phase generator with its code, band and control inputs, each through a logic output cell."""

    def __init__(self, corner, title, top_path):
        self.vdd = corner.vdd
        self.lines = [title, f".include {corner.header}", f".include {corner.netlist}",
                      f".include {top_path}", f".option method=trap {OPTIONS}", "Vsupply vdd 0 {vdd}"]

    def add(self, *lines):
        self.lines.extend(lines)

    def driven(self, node, levels):
        """LEVELS is a list of (time, logic level); the cell inverts, so the source gives the
        complement, moving over EDGE centred on each time after the first."""
        value = (1 - levels[0][1]) * self.vdd
        points = [f"0 {value:g}"]
        for t, level in levels[1:]:
            new = (1 - level) * self.vdd
            if new != value:
                points += [f"{t - EDGE / 2:.6g} {value:g}", f"{t + EDGE / 2:.6g} {new:g}"]
                value = new
        source = f"PWL({' '.join(points)})" if len(points) > 1 else f"{value:g}"
        self.add(f"V{node} {node}_n 0 {source}", f"X{node}_cell vdd 0 {node}_n {node} logic_driver")

    def inputs(self, schedule, release):
        """SCHEDULE is a list of (time, band, code) after the reference bits at time 0."""
        band, code = REFERENCE
        for k in range(10):
            self.driven(f"d{k}", [(0, bits(code, 10)[k])] + [(t, bits(c, 10)[k]) for t, _, c in schedule])
        for k in range(4):
            self.driven(f"b{k}", [(0, bits(band, 4)[k])] + [(t, bits(b, 4)[k]) for t, b, _ in schedule])
        for k, bit in enumerate(bits(DIVIDE, 5)):
            self.driven(f"n{k}", [(0, bit)])
        self.driven("settle", [(0, 0)])
        self.driven("div_rst", [(0, 1)])
        self.driven("ring_rst", [(0, 1)] + ([(release, 0)] if release else []))

        # reference input held low through its receiver
        self.add("Vref ref_src 0 0", "Rref ref_src ref_pad 100",
                 "Xref_in vdd 0 ref_pad ref_mid logic_driver",
                 "Xref_buf vdd 0 ref_mid ref logic_driver")

        ports = (["vdd", "0", "ref", "settle", "ring_rst", "div_rst"]
                 + [f"d{k}" for k in range(10)] + [f"b{k}" for k in range(4)]
                 + [f"n{k}" for k in range(5)] + [f"ph{k}" for k in range(8)]
                 + ["0"] * 18 + ["fb"])
        self.add(f"Xtop {' '.join(ports)} {NAME}", *[f"Clane{k} ph{k} 0 {{clane}}" for k in range(8)])

    def text(self, *tail):
        return "\n".join(self.lines + list(tail) + [".end"]) + "\n"


def rest_point(corner, folder, top_path):
    """Node voltages at the reference bits with ring and divider in reset.

    A 1 Gohm shunt on every node gives the divider's dynamic nodes a DC solution. It moves vbp
    by about 2 mV, so these values only pin the divider and seed the other nodes of each run."""
    deck = Deck(corner, "ring sweep rest point", top_path)
    deck.inputs([], 0)
    table = Path(folder) / "rest.txt"
    table.unlink(missing_ok=True)
    spice.run(deck.text(".option rshunt=1e9", ".control", "op", f"print all > {table.name}",
                        ".endc"), folder, "rest", tolerate=r"^Warning: singular matrix")
    if not table.is_file():
        raise SweepError("the rest point wrote no node voltages")
    voltages = {}
    for line in table.read_text().splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if not value or "#" in name or "(" in name:
            continue
        try:
            voltages[name] = float(value)
        except ValueError as error:
            raise SweepError(f"rest point: unparsed line '{line}'") from error
    if "xtop.iring" not in voltages or not all(np.isfinite(list(voltages.values()))):
        raise SweepError("the rest point lacks the ring's top node or holds a value that is not finite")
    return voltages


def plan(group, guesses, longest=LONGEST_STEP):
    """Switch, read and end times of each point of one run, from guessed frequencies.

    Each guess is a frequency and a factor by which it may be off either way. The dwell is planned
    at the slow end and the step at the fast end."""
    windows, t = [], SWITCH
    for k, point in enumerate(group):
        expected, spread = guesses[point]
        period = spread / expected
        read = RELEASE + EDGE / 2 + CREEP if k == 0 else t + LAG
        end = read + (1 + READ_CYCLES / PHASES + SPARE) * period
        windows.append(Window(point[0], point[1], t, read, end))
        t = end
    step = min(1 / (f * spread) for f, spread in (guesses[p] for p in group)) / STEPS_PER_CYCLE
    return windows, min(step, longest)


def guess(point, measured, expected=None):
    """Frequency expected at POINT and how far off it may be, from what was measured nearby.

    The nearest measured band at the same code, slower ones first, is scaled by the band ratio of
    the two nearest, else the nearest codes of the same band are drawn through."""
    band, code = point
    same_code = {b: f for (b, c), f in measured.items() if c == code}
    slower = sorted(b for b in same_code if b > band)
    faster = sorted((b for b in same_code if b < band), reverse=True)
    for side in (slower, faster):
        if len(side) >= 2:
            near, far = side[:2]
            ratio = (same_code[near] / same_code[far]) ** (1 / (far - near))
            return same_code[near] * ratio ** (near - band), 1.0
        if side:
            return same_code[side[0]], 1.1
    same_band = sorted((c, f) for (b, c), f in measured.items() if b == band)
    if len(same_band) >= 2:
        codes, values = zip(*same_band)
        low = max(0, min(np.searchsorted(codes, code) - 1, len(codes) - 2))
        slope = (values[low + 1] - values[low]) / (codes[low + 1] - codes[low])
        return max(values[low] + slope * (code - codes[low]), min(values)), 1.1
    if same_band:
        return same_band[0][1], 1.35
    return expected or FIRST_GUESS, 1.35


def runs_of(points):
    """Points grouped into runs: bands from slow to fast, each odd band with the even band below
    it, so that the band step inside a run opens bit 0 alone. Codes rise through the first band
    and fall through the second, so the band steps at an unchanged code."""
    bands = sorted({b for b, _ in points}, reverse=True)
    runs, k = [], 0
    while k < len(bands):
        pair = bands[k:k + 2] if bands[k] % 2 and bands[k + 1:k + 2] == [bands[k] - 1] else bands[k:k + 1]
        k += len(pair)
        run = []
        for n, band in enumerate(pair):
            run += [(band, c) for c in sorted((c for b, c in points if b == band), reverse=n == 1)]
        runs.append(run)
    return runs


class RingSweep:
    """Measures the ring at one corner in FOLDER. The rest point is solved once and serves every
    call, so a search that asks for one point at a time pays for it once."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.top_path, self.divider = phase_generator(self.folder)
        self.pins = None
        self.seeds = None
        self.runs = 0
        self.readings = {}
        self.repeats = []           # (run, reason) of every run that had to be repeated
        self.longest = LONGEST_STEP
        self.step = None

    def prepare(self):
        if self.pins is not None:
            return
        rest = rest_point(self.corner, self.folder, self.top_path)
        self.pins = {node: v for node, v in rest.items() if node.startswith(self.divider)}
        self.seeds = {node: v for node, v in rest.items() if not node.startswith(self.divider)}
        if not self.pins:
            raise SweepError(f"the rest point holds no node of the divider ({self.divider}*)")

    def measure(self, points, expected=None):
        """Readings at every (band, code) of POINTS, keyed by point.

        One ngspice run holds the points of two bands one after the other, at a fixed step set
        from the fastest guess. Runs go from slow bands to fast ones so that each guess leans on
        bands measured before. A run whose guesses missed is repeated with the frequencies it
        saw, up to ATTEMPTS times."""
        points = list(points or ())
        if not points:
            raise SweepError("no points to measure")
        for band, code in points:
            check_point(band, code)
        points = list(dict.fromkeys((int(b), int(c)) for b, c in points))
        self.prepare()
        known = {p: r.frequency for p, r in self.readings.items()}
        wanted = [p for p in points if p not in self.readings]
        for group in runs_of(wanted):
            guesses = {p: guess(p, known, expected) for p in group}
            # A run stopped by its step says nothing of the guesses, so it does not use up one
            # of their attempts; it has a count of its own.
            attempts = step_repeats = 0
            while attempts < ATTEMPTS:
                try:
                    readings, missed = self.run(group, guesses)
                except spice.SimulationError as error:
                    log = self.folder / f"{self.name(group)}.log"
                    text = log.read_text(errors="replace") if log.is_file() else ""
                    if "timestep too small" not in text.lower() or step_repeats == STEP_REPEATS:
                        raise
                    readings, missed = {}, {p: (str(error), None) for p in group}
                    self.repeats.append((self.runs, "time step too small"))
                    self.longest = SHORTER * self.step
                    step_repeats += 1
                    continue
                attempts += 1
                if not missed:
                    break
                self.repeats.append((self.runs, "; ".join(f"band {b} code {c}: {why}"
                                                          for (b, c), (why, _) in missed.items())))
                for point, (_, seen) in missed.items():
                    f, spread = guesses[point]
                    guesses[point] = (seen, 1.1) if seen else (f / 2, 2.0)
                for point, reading in readings.items():
                    guesses[point] = (reading.frequency, 1.0)
            if missed:
                reasons = "; ".join(f"band {b} code {c}: {why}" for (b, c), (why, _) in missed.items())
                raise SweepError(f"after {ATTEMPTS} runs: {reasons}")
            self.readings.update(readings)
            known.update({p: r.frequency for p, r in readings.items()})
        return {point: self.readings[point] for point in points}

    def name(self, group):
        return f"run{self.runs}_band{group[0][0]}_{group[-1][0]}"

    def run(self, group, guesses):
        windows, step = plan(group, guesses, self.longest)
        self.step = step
        self.runs += 1
        data = run_group(self.corner, self.folder, self.top_path, self.pins, self.seeds, windows,
                         step, self.name(group))
        vdd = self.corner.vdd
        readings, missed = {}, {}
        for window in windows:
            point = (window.band, window.code)
            try:
                f, top, cycles = read_phases(data["time"], [data[v] for v in PHASE_VECTORS],
                                             data["v(xtop.iring)"], window.read, window.end, vdd)
            except (SweepError, WaveformError) as error:
                missed[point] = (str(error), observed(data, window, vdd))
                continue
            steps = 1 / (f * step)
            if steps < LEAST_STEPS_PER_CYCLE:
                missed[point] = (f"{steps:.1f} steps a cycle", f)
                continue
            readings[point] = Reading(window.band, window.code, f, top, cycles, steps)
        return readings, missed


def run_group(corner, folder, top_path, pins, seeds, windows, step, name):
    deck = Deck(corner, f"ring sweep {name}", top_path)
    deck.inputs([(w.switch, w.band, w.code) for w in windows], RELEASE)
    deck.add(*[f".ic v({node})={value:.9g}" for node, value in sorted(pins.items())],
             *[f".nodeset v({node})={value:.9g}" for node, value in sorted(seeds.items())])
    stop = windows[-1].end
    vectors = PHASE_VECTORS + ["v(xtop.iring)"]
    table = Path(folder) / f"{name}.txt"
    table.unlink(missing_ok=True)
    spice.run(deck.text(f".save {' '.join(vectors)}", ".control", "set wr_singlescale",
                        "set wr_vecnames", "option numdgt=12",
                        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                        f"wrdata {table.name} {' '.join(vectors)}", ".endc"), folder, name)
    data = spice.read_table(table, vectors)
    spice.check_end(data, stop)
    return data


def observed(data, window, vdd):
    """Frequency seen anywhere in a point's span, to plan the next run; None without two edges."""
    periods = []
    for vector in PHASE_VECTORS:
        try:
            edges = crossings(data["time"], data[vector], vdd / 2, hysteresis=0.1 * vdd)
        except WaveformError:
            return None
        edges = edges[(edges >= window.switch) & (edges <= window.end)]
        periods.extend(np.diff(edges))
    return 1 / np.median(periods) if periods else None


def sweep(corner, points, folder, expected=None):
    """Readings at POINTS, keyed by (band, code), in a sweep of their own."""
    return RingSweep(corner, folder).measure(points, expected)


def frequencies(corner, points, folder, expected=None):
    """Frequency in Hz at each point, keyed by (band, code)."""
    return {point: r.frequency for point, r in sweep(corner, points, folder, expected).items()}
