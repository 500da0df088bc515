"""Timing noise that the divider and the TDC add to the edges they pass, from .noise at those edges."""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from oliphase import model_fits, noise, spice
from oliphase.bench import cpu_seconds
from oliphase.edges import WaveformError
from oliphase.loop_model import REFERENCE_FREQUENCY
from oliphase.mismatch import subcircuits

TOP = model_fits.TOP
SWEEP = "dec 2 1e3 1e11"
CAPACITANCE_AT = 1e10          # Hz, where the held node's admittance is read for its capacitance
SUM_RESISTANCE = 1e6
LOOKBACK = 60e-12              # how far before a crossing its starting level is looked for
DIVIDER_N = model_fits.DIVIDER_N
DIVIDER_RELEASE = 0.15e-9
DIVIDER_STEP = 2e-12
DIVIDER_PERIODS = 10.5         # ring periods after release by which the first divided edge is out
TDC_START = 1.0e-9             # the PFD and the sense amplifiers settle from zero within 1 ns
TDC_AFTER = 0.2e-9
TAP_OFFSET = 3                 # sense amplifier k reads taps a(k+3) and b(k+3)
MOST_TAPS = 4                  # the first count is decided within the first four sense amplifiers
# The op of a frozen point passes through gmin steps that report a singular matrix. The densities
# that come out are checked instead.
GMIN_STEP = r"^Warning: singular matrix"

# The divided edge, from the ring node through tap 0, the clock gate, the last TSPC stage and the
# output buffer into the TDC
DIVIDER_CHAIN = [("xtop.xtap0.mid", False), ("xtop.tap0", True), ("xtop.xdiv.ckb", False),
                 ("xtop.xdiv.ck", True), ("xtop.xdiv.m0y", False), ("xtop.xdiv.m0", True),
                 ("xtop.xdiv.fbn", False), ("fb", True)]

# The reference comes first: its flop starts the line, and the divided edge fires the sample clock
START_PATH = [("xtdc.up_b", False), ("xtdc.n0", True), ("xtdc.n1", False), ("xtdc.n2", True)]
SAMPLE_PATH = [("xtdc.down_b", False), ("xtdc.down", True), ("xtdc.sample_b", False),
               ("xtdc.sample", True)]


class EdgeNoiseError(ValueError):
    pass


# Jitter of one edge

def edge_jitter(white, capacitance, slew, window):
    """rms time error (s) of a crossing from white current noise WHITE (A^2/Hz, single-sided).

    The noise charges the node's CAPACITANCE over the WINDOW that it takes to reach the crossing,
    and the voltage it leaves there is divided by the SLEW."""
    for name, value in (("white", white), ("capacitance", capacitance), ("slew", slew),
                        ("window", window)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)) or value < 0 or \
                (name != "white" and value == 0):
            raise EdgeNoiseError(f"{name} = {value!r} must be a positive number")
    return math.sqrt(white * window / 2) / (capacitance * slew)


def flicker_time(flicker, capacitance, slew, window):
    """1/f coefficient (s^2 at 1 Hz) of the edge's time error from current noise FLICKER / f.

    Slow noise moves the charging current, so the time error is the noise times WINDOW over the
    current C SR."""
    return flicker * (window / (capacitance * slew)) ** 2


def _positive(part, positive, not_negative):
    for name in positive + not_negative:
        value = getattr(part, name)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0 or \
                (name in positive and value == 0):
            raise EdgeNoiseError(f"{part.path} part: {name} = {value!r}")


@dataclass
class Edge:
    """One switching node at its mid-point crossing, with the noise into it while held there."""
    path: str
    node: str
    rising: bool
    time: float
    level: float
    start: float
    slew: float
    capacitance: float
    white: float
    flicker: float
    weight: float = 1.0

    def check(self):
        _positive(self, ("slew", "capacitance", "weight"), ("white", "flicker"))
        if not self.weight <= 1:
            raise EdgeNoiseError(f"{self.node}: weight {self.weight} above 1")

    @property
    def window(self):
        return abs(self.level - self.start) / self.slew

    def variance(self):
        return (self.weight * edge_jitter(self.white, self.capacitance, self.slew, self.window)) ** 2

    def flicker_coefficient(self):
        return self.weight ** 2 * flicker_time(self.flicker, self.capacitance, self.slew, self.window)


@dataclass
class Decision:
    """The deciding sense amplifier: its input-referred noise (V^2/Hz), averaged over its aperture,
    over the slope of its differential input."""
    path: str
    tap: int
    time: float
    aperture: float
    slope: float
    white: float
    flicker: float

    def check(self):
        _positive(self, ("aperture", "slope"), ("white", "flicker"))

    def variance(self):
        return self.white / (2 * self.aperture) / self.slope ** 2

    def flicker_coefficient(self):
        return self.flicker / self.slope ** 2


@dataclass
class EdgeNoise:
    """What the budget needs from the transistor runs at one corner."""
    corner: str
    band: int
    code: int
    edges: list
    decisions: list = field(default_factory=list)
    cpu_s: float = 0.0

    def parts(self):
        return list(self.edges) + list(self.decisions)

    def check(self):
        if not self.edges:
            raise EdgeNoiseError("no edge was measured")
        for part in self.parts():
            part.check()
            variance, flicker = part.variance(), part.flicker_coefficient()
            if not (math.isfinite(variance) and variance >= 0 and math.isfinite(flicker)
                    and flicker >= 0):
                raise EdgeNoiseError(f"{part.path} gives a variance of {variance!r}")
        for path in {part.path for part in self.parts()}:
            if path not in ("divider", "tdc"):
                raise EdgeNoiseError(f"part of unknown path {path!r}")

    def sigma(self, path=None):
        """rms time error (s) that PATH adds to one reference cycle, white part only."""
        return math.sqrt(sum(p.variance() for p in self.parts() if path in (None, p.path)))

    def flicker(self, path=None):
        return sum(p.flicker_coefficient() for p in self.parts() if path in (None, p.path))

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self)))

    @classmethod
    def load(cls, source):
        if isinstance(source, cls):
            return source
        try:
            values = json.loads(Path(source).read_text()) if isinstance(source, (str, Path)) \
                else dict(source)
            values["edges"] = [Edge(**e) for e in values["edges"]]
            values["decisions"] = [Decision(**d) for d in values.get("decisions", [])]
            record = cls(**values)
        except (TypeError, KeyError, ValueError) as error:
            raise EdgeNoiseError(f"edge noise record is incomplete: {error}") from error
        record.check()
        return record


# Into the loop

def time_psd(record, frequency, path=None):
    """Single-sided density (s^2/Hz) of the time error that PATH adds, sampled once a reference
    cycle: the white part spread up to half the reference, and the 1/f part."""
    record = EdgeNoise.load(record)
    frequency = np.asarray(frequency, dtype=float)
    return 2 * record.sigma(path) ** 2 / REFERENCE_FREQUENCY + record.flicker(path) / frequency


def budget_term(record, loop, path=None):
    """rms jitter (ps) at the ring over the specification's band, through the closed loop |H|^2."""
    loop = noise.Loop.from_mapping(loop)
    frequency = np.geomspace(noise.BAND[0], noise.BAND[1], 1201)
    density = time_psd(record, frequency, path) * loop.tdc_gain(frequency)
    return noise.jitter_from_time(frequency, density) * 1e12


# Waveforms

def crossing(time, value, level, rising, after=-np.inf, before=np.inf, last=False):
    """(time, slew) of the first (or LAST) crossing of LEVEL in the direction asked, by linear
    interpolation, with the slope of the step that holds it."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    above = value >= level
    steps = np.flatnonzero(above[1:] != above[:-1])
    steps = steps[above[steps + 1] == rising]
    steps = steps[(time[steps + 1] > after) & (time[steps] < before)]
    if not len(steps):
        raise EdgeNoiseError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V "
                             f"between {after:.4g} and {before:.4g} s")
    k = steps[-1] if last else steps[0]
    slope = (value[k + 1] - value[k]) / (time[k + 1] - time[k])
    return float(time[k] + (level - value[k]) / slope), float(abs(slope))


def starting_level(time, value, when, rising):
    """The level that a node leaves before the crossing at WHEN: its lowest (or highest) value
    over LOOKBACK."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    inside = (time >= when - LOOKBACK) & (time <= when)
    if inside.sum() < 2:
        raise EdgeNoiseError(f"too few points before the crossing at {when:.4g} s")
    return float(value[inside].min() if rising else value[inside].max())


def deciding_tap(sample_time, crossings):
    """The tap whose a/b crossing comes first after the sample clock. A sense amplifier integrates
    its input from the clock edge on, so that pair is the one still in the balance."""
    later = {tap: when for tap, when in crossings.items() if when > sample_time}
    if not later:
        raise EdgeNoiseError("no tap pair crosses after the sample clock")
    return min(later, key=later.get)


# Netlists

def flatten(cells, cell, path, nets, keep=None):
    """Element lines of CELL instance PATH with its ports on NETS, every level expanded.

    Nodes take ngspice's own hierarchical names (xtop.xdiv.ck), so a transient's vectors hold
    them. KEEP names the instances of CELL itself to expand; its other elements stay when all their
    nodes are among those kept."""
    if cell not in cells:
        raise EdgeNoiseError(f"the netlist holds no {cell} subcircuit")
    ports, body, _ = cells[cell]
    if len(ports) != len(nets):
        raise EdgeNoiseError(f"{cell} has {len(ports)} ports, {len(nets)} nets given")
    mapping = dict(zip(ports, nets))

    def net(name):
        return "0" if name in ("0", "gnd") else mapping.get(name, f"{path}.{name}")

    name_prefix = path.replace(".", "_")
    expanded, local = [], []
    for line in body:
        fields = line.split()
        kind = fields[0][0]
        if kind == "x":
            nodes = [f for f in fields[1:-1] if "=" not in f]
            if keep is not None and fields[0] not in keep:
                continue
            expanded += flatten(cells, fields[-1], f"{path}.{fields[0]}", [net(n) for n in nodes])
        elif kind in "nm":
            local.append((f"n{name_prefix}_{fields[0]}", [net(n) for n in fields[1:5]], fields[5:]))
        elif kind in "cr":
            local.append((f"{kind}{name_prefix}_{fields[0]}", [net(n) for n in fields[1:3]],
                          fields[3:]))
        else:
            raise EdgeNoiseError(f"element '{line}' of {cell} is not a transistor, R, C or X")
    if keep is not None:
        _, present = device_nodes(expanded)
        local = [part for part in local if all(n in present or n == "0" for n in part[1])]
    return expanded + [" ".join([name] + nodes + rest) for name, nodes, rest in local]


def device_nodes(lines):
    """Gate nodes and every node of the transistors and passives in flat LINES."""
    gates, nodes = set(), set()
    for line in lines:
        fields = line.split()
        if fields[0][0] == "n":
            gates.add(fields[2])
            nodes.update(fields[1:5])
        else:
            nodes.update(fields[1:3])
    return gates, nodes


def frozen_part(lines, measured, gates, supply="vdd"):
    """The devices of flat LINES that a frozen point of the MEASURED nodes needs, and the nodes to
    hold there.

    Stack nodes reached from a measured node through drains and sources stay free, so that a lower
    device's noise reaches the node through the one above it. Every other node of the devices kept
    is held, which leaves a gate load's own stack out of the deck. GATES holds every gate node of
    the whole flat circuit."""
    devices = [line.split() for line in lines if line[0] == "n"]
    rails = {"0", supply}
    free, frontier = set(), list(measured)
    while frontier:
        node = frontier.pop()
        for fields in devices:
            drain, source = fields[1], fields[3]
            if node in (drain, source):
                for other in (drain, source):
                    if other not in gates | rails | free | set(measured):
                        free.add(other)
                        frontier.append(other)
    touched = set(measured) | free
    chosen = [" ".join(fields) for fields in devices if touched & set(fields[1:4])]
    _, nodes = device_nodes(chosen)
    passives = [line for line in lines if line[0] in "cr" and
                all(node in nodes or node == "0" for node in line.split()[1:3])]
    return chosen + passives, sorted(nodes - free - rails)


# Frozen points

def read_noise_table(path, names):
    """Frequency and the named vectors of a wrdata table of a noise run."""
    path = Path(path)
    if not path.is_file():
        raise EdgeNoiseError(f"no noise table {path}")
    lines = path.read_text().splitlines()
    if not lines or [h.lower() for h in lines[0].split()] != ["frequency"] + [n.lower() for n in names]:
        raise EdgeNoiseError(f"{path}: header does not list frequency, {', '.join(names)}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise EdgeNoiseError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or len(data) < 4:
        raise EdgeNoiseError(f"{path}: {data.shape} values for {len(names)} vectors")
    if not np.all(np.isfinite(data)) or np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise EdgeNoiseError(f"{path}: a value is not finite or the frequencies do not rise")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def _noise_columns(path):
    frequency, columns = read_noise_table(path, ["onoise_spectrum", "inoise_spectrum", "onoise_rsum"])
    return frequency, columns["onoise_spectrum"], columns["inoise_spectrum"], columns["onoise_rsum"]


def node_noise(path):
    """White and 1/f current noise (A^2/Hz, A^2) into a held node, and its capacitance (F).

    The run's input is the node's own source, so onoise over inoise is the sum resistor times the
    node's admittance."""
    frequency, output, referred, own = _noise_columns(path)
    current = (output ** 2 - own ** 2) / SUM_RESISTANCE ** 2
    if np.any(current <= 0) or np.any(referred <= 0):
        raise EdgeNoiseError(f"{path}: the noise is not above the sum resistor's own")
    admittance = output / referred / SUM_RESISTANCE
    at = int(np.argmin(np.abs(np.log(frequency / CAPACITANCE_AT))))
    reactive = admittance[at] ** 2 - admittance[0] ** 2
    if not reactive > 0:
        raise EdgeNoiseError(f"{path}: the admittance does not rise with frequency")
    white, flicker = noise.fit_flicker(frequency, current)
    if not white > 0:
        raise EdgeNoiseError(f"{path}: no white current noise")
    return white, flicker, math.sqrt(reactive) / (2 * math.pi * frequency[at])


def decision_noise(path):
    """White and 1/f input-referred noise (V^2/Hz, V^2) of a sense amplifier."""
    frequency, output, referred, own = _noise_columns(path)
    if np.any(output <= own):
        raise EdgeNoiseError(f"{path}: the noise is not above the sum resistor's own")
    density = referred ** 2 * (1 - (own / output) ** 2)
    white, flicker = noise.fit_flicker(frequency, density)
    if not white > 0:
        raise EdgeNoiseError(f"{path}: no white input noise")
    return white, flicker


def freeze_deck(corner, lines, values, sources, source):
    """LINES with every node of VALUES held there. The currents of the SOURCES nodes, each with its
    sign, are summed into one resistor, and the SOURCE node's own source is the noise input. KLU
    breaks .noise, so the deck uses Sparse."""
    index = {node: k for k, node in enumerate(sorted(values))}
    deck = [f"frozen point of {sources[0][0]}", f".include {corner.header}",
            f".include {corner.netlist}", ".option sparse", ".option rshunt=1e12",
            f"Vsupply vdd 0 {corner.vdd:g}", *lines]
    deck += [f"Vh{k} {node} 0 dc {values[node]:.9g}" for node, k in index.items()]
    deck += [f"Fsum{k} 0 sum Vh{index[node]} {sign:g}" for k, (node, sign) in enumerate(sources)]
    deck += [f"Rsum sum 0 {SUM_RESISTANCE:g}",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"alter @vh{index[source]}[acmag] = 1",
             f"noise v(sum) vh{index[source]} {SWEEP} 1", "setplot previous",
             "wrdata point.txt onoise_spectrum inoise_spectrum onoise_rsum", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def freeze(corner, folder, lines, gates, table, sources, source, when):
    """One frozen point in its own deck, which keeps the deck to the devices around it. Returns the
    path of its noise table."""
    part, held = frozen_part(lines, [node for node, _ in sources], gates)
    values = {node: float(np.interp(when, table["time"], table[f"v({node})"])) for node in held}
    folder = Path(folder)
    (folder / "point.txt").unlink(missing_ok=True)
    spice.run(freeze_deck(corner, part, values, sources, source), folder, "frozen",
              tolerate=GMIN_STEP)
    return folder / "point.txt"


# Transient decks

PINS = [f"q{k}" for k in range(16)] + ["lead", "sat"]
FB_LOAD = ["vdd", "0", "fb", "fb_reset", "fb_down", "fb_down_b"]


def _cells(corner):
    return subcircuits(Path(corner.netlist).read_text() + "\n" + TOP.read_text())


def saved_nodes(lines, gates, groups):
    """Every node that the frozen points of GROUPS (lists of measured nodes) hold."""
    return sorted(set().union(*(frozen_part(lines, group, gates)[1] for group in groups)))


def _fill(corner, folder, lines, gates, table, edges):
    for j, edge in enumerate(edges):
        path = freeze(corner, Path(folder) / f"point{j}", lines, gates, table, [(edge.node, 1)],
                      edge.node, edge.time)
        edge.white, edge.flicker, edge.capacitance = node_noise(path)


def divider_edges(corner, folder, band, code):
    """The first divided edge after release, frozen at each stage of DIVIDER_CHAIN.

    The whole top runs but for the TDC, whose input flop stands in as the load on fb. The divider
    releases just after the ring and launches its first divided edge on the (N + 1)-th clock edge."""
    folder = Path(folder)
    cells = _cells(corner)
    lines = flatten(cells, "oliphase_analog", "xtop", model_fits.PORTS, keep={"xtap0", "xdiv"})
    lines += flatten(cells, "tdc_flop", "xfb_load", FB_LOAD)
    gates, _ = device_nodes(lines)
    chain = [node for node, _ in DIVIDER_CHAIN]
    if not set(chain) <= gates:
        raise EdgeNoiseError(f"the divider chain's nodes {sorted(set(chain) - gates)} drive no gate")
    held = saved_nodes(lines, gates, [[node] for node in chain])

    rest = model_fits.rest_point(corner, folder, band, code)
    top = model_fits.part_of_top(folder, "oliphase_edges", ("Xtdc ",))
    stop = DIVIDER_RELEASE + DIVIDER_PERIODS / noise.CARRIER
    deck = model_fits.Deck(corner, f"divided edge at band {band} code {code}")
    deck.add(f".include {top}")
    deck.driven("ref", 0)
    deck.driven("fb_reset", 0)
    deck.codes(band, code, DIVIDER_N)
    deck.driven("settle", 1)
    deck.driven("ring_rst", [(0, 1), (model_fits.RING_RELEASE, 1),
                             (model_fits.RING_RELEASE + model_fits.EDGE, 0)])
    deck.driven("div_rst", [(0, 1), (DIVIDER_RELEASE, 1), (DIVIDER_RELEASE + model_fits.EDGE, 0)])
    deck.add(f"Xtop {' '.join(model_fits.PORTS)} oliphase_edges",
             *[f"Clane{k} ph{k} 0 {{clane}}" for k in range(8)],
             f"Xfb_load {' '.join(FB_LOAD)} tdc_flop")
    deck.add(*[f".ic v({node})={value:.9g}" for node, value in sorted(rest.items())])
    vectors = [f"v({node})" for node in held]
    table = model_fits.run_table(deck.transient(stop, vectors, DIVIDER_STEP), folder,
                                 "divided_edge", vectors, stop)
    time, level = table["time"], corner.vdd / 2

    # walk back from the divided edge to the ring
    fb_time, _ = crossing(time, table["v(fb)"], level, True,
                          after=DIVIDER_RELEASE + 4 / noise.CARRIER)
    edges, before = [], fb_time + 1e-15
    for node, rising in reversed(DIVIDER_CHAIN):
        value = table[f"v({node})"]
        when, slew = crossing(time, value, level, rising, after=before - 0.1e-9, before=before,
                              last=True)
        edges.append(Edge("divider", node, rising, when, level,
                          starting_level(time, value, when, rising), slew, 0, 0, 0))
        before = when + 1e-15
    edges.reverse()

    _fill(corner, folder / "frozen", lines, gates, table, edges)
    return edges


def tdc_edges(corner, folder, step, offset):
    """The TDC with the reference first and the divided edge one step past its offset, so that the
    first count is being decided. Returns the start path to the deciding tap, the sample path and
    the deciding sense amplifier."""
    folder = Path(folder)
    cells = _cells(corner)
    lines = flatten(cells, "tdc", "xtdc", ["vdd", "0", "ref", "fb"] + PINS)
    gates, _ = device_nodes(lines)
    taps = range(MOST_TAPS)
    lines_a = [f"xtdc.a{k}" for k in range(MOST_TAPS + TAP_OFFSET)]
    lines_b = [f"xtdc.b{k}" for k in range(MOST_TAPS + TAP_OFFSET)]
    sides = [f"xtdc.xsense{k}.decide_{side}" for k in taps for side in ("p", "n")]
    groups = [[node] for node, _ in START_PATH + SAMPLE_PATH] + [[node] for node in lines_a + lines_b]
    groups += [sides[k:k + 2] for k in range(0, len(sides), 2)]
    held = saved_nodes(lines, gates, groups)

    fb_at = TDC_START + offset + step
    stop = TDC_START + TDC_AFTER
    deck = model_fits.Deck(corner, "TDC edges at the first count")
    deck.clock("ref", [TDC_START], 0.5 / REFERENCE_FREQUENCY)
    deck.clock("fb", [fb_at], 0.2e-9)
    deck.add(f"Xtdc vdd 0 ref fb {' '.join(PINS)} tdc",
             *[f"X{pin}_pin vdd 0 {pin} {pin}_pin logic_driver" for pin in PINS])
    vectors = sorted({f"v({node})" for node in held} | {"v(ref)", "v(fb)"})
    table = model_fits.run_table(
        deck.transient(stop, vectors, model_fits.TDC_LARGEST_STEP, [model_fits.TRUNCATION]),
        folder, "tdc_edges", vectors, stop)
    time, level = table["time"], corner.vdd / 2

    ref_time, _ = crossing(time, table["v(ref)"], level, True, after=TDC_START - 0.2e-9)
    fb_time, _ = crossing(time, table["v(fb)"], level, True, after=fb_at - 0.2e-9)
    if not fb_time > ref_time:
        raise EdgeNoiseError("the divided edge reached the TDC before the reference")
    sample_time, _ = crossing(time, table["v(xtdc.sample)"], level, True, after=fb_time)

    # the tap pair still in the balance when the sample clock fires
    pairs = {}
    for k in taps:
        tap = k + TAP_OFFSET
        difference = table[f"v(xtdc.a{tap})"] - table[f"v(xtdc.b{tap})"]
        try:
            # a rises at even taps and b at odd ones
            pairs[k] = crossing(time, difference, 0.0, tap % 2 == 0, after=ref_time)[0]
        except EdgeNoiseError:
            continue
    decider = deciding_tap(sample_time, pairs)
    last = decider + TAP_OFFSET

    def edge(node, rising, after):
        when, slew = crossing(time, table[f"v({node})"], level, rising, after=after)
        start = starting_level(time, table[f"v({node})"], when, rising)
        return Edge("tdc", node, rising, when, level, start, slew, 0, 0, 0)

    edges = [edge(node, rising, ref_time) for node, rising in START_PATH]
    line_a = [edge(f"xtdc.a{k}", k % 2 == 0, ref_time) for k in range(last + 1)]
    line_b = [edge(f"xtdc.b{k}", k % 2 == 1, ref_time) for k in range(last + 1)]
    slope_a, slope_b = line_a[-1].slew, line_b[-1].slew
    for stage in line_a:
        stage.weight = slope_a / (slope_a + slope_b)
    for stage in line_b:
        stage.weight = slope_b / (slope_a + slope_b)
    edges += line_a + line_b + [edge(node, rising, fb_time) for node, rising in SAMPLE_PATH]

    # the deciding sense amplifier, frozen where its inputs cross; only the losing side falls
    sense = f"xtdc.xsense{decider}"
    decided = []
    for side in ("p", "n"):
        try:
            decided.append(crossing(time, table[f"v({sense}.decide_{side})"], level, False,
                                    after=sample_time)[0])
        except EdgeNoiseError:
            continue
    if not decided:
        raise EdgeNoiseError(f"sense amplifier {decider} never decided")
    positive = "b" if decider % 2 == 0 else "a"
    decision = Decision("tdc", decider, pairs[decider], min(decided) - sample_time,
                        slope_a + slope_b, 0, 0)

    _fill(corner, folder / "frozen", lines, gates, table, edges)
    path = freeze(corner, folder / "frozen" / "decision", lines, gates, table,
                  [(f"{sense}.decide_p", 1), (f"{sense}.decide_n", -1)], f"xtdc.{positive}{last}",
                  decision.time)
    decision.white, decision.flicker = decision_noise(path)
    return edges, decision


def measure(corner, folder, band, code, tdc_step, tdc_offset):
    """Edge noise of the divider and the TDC at a Corner. BAND and CODE put the ring at 5 GHz, and
    TDC_STEP and TDC_OFFSET come from the TDC fit."""
    started = cpu_seconds()
    folder = Path(folder)
    try:
        divider = divider_edges(corner, folder / "divider", band, code)
        tdc, decision = tdc_edges(corner, folder / "tdc", tdc_step, tdc_offset)
    except WaveformError as error:
        raise EdgeNoiseError(str(error)) from error
    record = EdgeNoise(corner.name, band, code, divider + tdc, [decision],
                       cpu_seconds() - started)
    record.check()
    return record
