"""Running the real-number model: its parameter and case files, the binary, and what it writes."""

import fcntl
import json
import math
import subprocess
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from oliphase.loop_model import REFERENCE_FREQUENCY

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "model"
LOGIC_BINARY = BUILD / "logic" / "Vmodel_bench"
FILTER_BINARY = BUILD / "filter" / "Vmodel_bench"

BANDS = 16
CODES = 1024
DRAWS = 17
BIAS_POINTS = 64
FIT_CODES = (0, 512, 1023)
MARK = 777
MISSING = 1.0                 # the model's phase error of a cycle without a divided edge, s
T_REF = 1 / REFERENCE_FREQUENCY

MODE_COLD, MODE_PRESET = 0, 1
RECORD_TRAJECTORY, RECORD_EDGES = 1, 2


class ModelError(RuntimeError):
    pass


@dataclass
class Parameters:
    """Block figures of one corner, as the model bench measured them on transistors."""
    corner: str
    tdc_step: float                     # s
    tdc_offset: float                   # s, divided edge late by this reads zero
    tdc_timeout: float                  # steps from the first edge to the sample clock's timeout
    pfd_reset: float                    # s
    band_frequencies: list              # [band][0, 512, 1023] in Hz, nominal DAC
    dac_currents: list                  # [draw][code] in A, draw 0 nominal
    dac_seeds: list                     # mismatch seed of each draw, None for nominal
    ring_start: float                   # s from reset release to the first edge
    code_delay: float                   # s from a logic edge to the DAC current
    divider_delay: float                # s from ring edge to divided edge
    divider_first: int                  # ring edges to the first divided edge, less N + 1
    divider_high: float                 # s
    bias_interval: float                # s between bias_levels
    bias_levels: list                   # DAC current over its final value with settle held
    bias_injection: float               # relative current step when settle falls
    bias_slow: float                    # s, filter time constant once settle is low
    ring_jitter_cycle: float = 0.0      # cycles rms of phase a ring cycle (white FM)
    current_noise: float = 0.0          # DAC and bias, relative frequency rms a reference cycle
    bias_drift: float = 0.0             # current shortfall once settle is low and vbp has settled
    sources: dict = field(default_factory=dict)

    def check(self):
        bands = np.asarray(self.band_frequencies, dtype=float)
        currents = np.asarray(self.dac_currents, dtype=float)
        if bands.shape != (BANDS, len(FIT_CODES)):
            raise ModelError(f"band_frequencies has shape {bands.shape}")
        if currents.ndim != 2 or currents.shape[1] != CODES or not 1 <= len(currents) <= DRAWS:
            raise ModelError(f"dac_currents has shape {currents.shape}")
        if len(self.dac_seeds) != len(currents):
            raise ModelError("one mismatch seed is needed for each DAC draw")
        if len(self.bias_levels) != BIAS_POINTS:
            raise ModelError(f"{len(self.bias_levels)} bias levels, {BIAS_POINTS} expected")
        scalars = [self.tdc_step, self.tdc_timeout, self.pfd_reset, self.ring_start,
                   self.divider_delay, self.divider_high, self.bias_interval, self.bias_slow]
        if not all(math.isfinite(x) and x > 0 for x in scalars):
            raise ModelError("a step, delay or time constant is missing or not positive")
        if not (math.isfinite(self.bias_drift) and abs(self.bias_drift) < 0.1):
            raise ModelError(f"a bias drift of {self.bias_drift} is not a small share of the current")
        if not (np.all(np.isfinite(bands)) and np.all(bands > 0)
                and np.all(np.isfinite(currents)) and np.all(currents > 0)):
            raise ModelError("a band frequency or DAC current is missing or not positive")
        if np.any(np.diff(bands, axis=1) <= 0):
            raise ModelError("a band's frequency does not rise with code")

    def to_json(self):
        return json.dumps(asdict(self))

    @classmethod
    def from_json(cls, text):
        try:
            values = json.loads(text)
            values.pop("generated", None)
            parameters = cls(**values)
        except (ValueError, TypeError) as error:
            raise ModelError(f"model parameters unreadable: {error}") from error
        parameters.check()
        return parameters

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"no model parameters at {path}")
        return cls.from_json(path.read_text())

    def relative_currents(self):
        """DAC current of every draw over the nominal current at code 512."""
        currents = np.asarray(self.dac_currents, dtype=float)
        return currents / currents[0, 512]

    def band_coefficients(self):
        """Per band a, b, c of f = a + b (u - 1) + c (u - 1)^2 through the three fitted codes, and
        below code 0 the power law that meets it with the same slope."""
        nominal = self.relative_currents()[0]
        points = np.array([nominal[c] for c in FIT_CODES]) - 1.0
        rows = []
        for frequencies in np.asarray(self.band_frequencies, dtype=float):
            c, b, a = np.polyfit(points, frequencies, 2)
            floor = nominal[0]
            at_floor = a + b * (floor - 1) + c * (floor - 1) ** 2
            slope = b + 2 * c * (floor - 1)
            rows.append((a, b, c, floor, floor * slope / at_floor))
        return rows

    def curve(self, band, draw=0):
        """Ring frequency of the model at every code of a band, in Hz, with the bias settled."""
        a, b, c, floor, exponent = self.band_coefficients()[band]
        currents = np.asarray(self.dac_currents[draw], dtype=float)
        u = currents / float(self.dac_currents[0][512])
        at_floor = a + b * (floor - 1) + c * (floor - 1) ** 2
        above = a + b * (u - 1) + c * (u - 1) ** 2
        return np.where(u < floor, at_floor * (np.maximum(u, 0) / floor) ** exponent, above)

    def frequency(self, band, code, draw=0):
        """Ring frequency of the model at a band and code, in Hz, with the bias settled."""
        return float(self.curve(band, draw)[code])

    def write(self, path):
        self.check()
        numbers = [self.tdc_step, self.tdc_offset, self.tdc_timeout, self.pfd_reset]
        for row in self.band_coefficients():
            numbers += list(row)
        numbers += [self.ring_start, self.code_delay, self.divider_delay, self.divider_first,
                    self.divider_high, self.bias_interval, self.bias_injection, self.bias_slow,
                    self.bias_drift]
        numbers += list(self.bias_levels)
        numbers += [self.ring_jitter_cycle, self.current_noise]
        currents = self.relative_currents()
        numbers.append(len(currents))
        lines = [" ".join(f"{x:.12g}" for x in numbers)]
        lines += [" ".join(f"{x:.12g}" for x in row) for row in currents]
        lines.append(str(MARK))
        Path(path).write_text("\n".join(lines) + "\n")


# Cases: one line each, in the order that model/model_bench.sv reads

CASE_FIELDS = [
    "id", "mode", "n", "cycles", "start", "draw", "speed", "gain_factor", "gain_cycle", "noise",
    "seed", "silent_divider", "record", "edges_from", "step_cycle", "step_speed", "step_phase",
    "tones",
    "tone0_hz", "tone0_s", "tone0_rad", "tone1_hz", "tone1_s", "tone1_rad",
    "tone2_hz", "tone2_s", "tone2_rad", "tone3_hz", "tone3_s", "tone3_rad",
    "order", "band", "code", "kp", "ki", "gain", "jump", "write_n", "control", "tones_from",
    "record_from", "step_state", "ramp_cycle", "ramp_length", "ramp_change", "mark",
]
# A speed ramp moves the ring's speed from its case value by the relative ramp_change (0.067 ends
# 6.7% faster) in ramp_length equal steps, one a reference cycle, the first in cycle ramp_cycle as
# counted for step_cycle. A ramp_cycle of -1 leaves it off.
DEFAULTS = {name: 0 for name in CASE_FIELDS}
# second order is the logic's reset value, and the loop bench's filter default
DEFAULTS.update(n=16, cycles=2000, speed=1.0, gain_factor=1.0, gain_cycle=-1, step_cycle=-1,
                step_speed=1.0, step_state=-1, ramp_cycle=-1, ramp_length=1, edges_from=0, order=2,
                mode=MODE_COLD, mark=MARK)


def case(**fields):
    unknown = set(fields) - set(CASE_FIELDS)
    if unknown:
        raise ModelError(f"unknown case fields {sorted(unknown)}")
    values = dict(DEFAULTS)
    values.update(fields)
    if values["ramp_cycle"] >= 0 and values["ramp_length"] < 1:
        raise ModelError(f"a speed ramp over {values['ramp_length']} cycles")
    return values


def with_tones(values, tones):
    """Reference phase modulation: a list of (frequency in Hz, amplitude in s, phase in rad)."""
    if len(tones) > 4:
        raise ModelError("at most four tones a case")
    values = dict(values, tones=len(tones))
    for index, (frequency, amplitude, phase) in enumerate(tones):
        values.update({f"tone{index}_hz": frequency, f"tone{index}_s": amplitude,
                       f"tone{index}_rad": phase})
    return values


def write_cases(cases, path):
    ids = [c["id"] for c in cases]
    if len(set(ids)) != len(ids):
        raise ModelError("case ids repeat")
    lines = [" ".join(f"{float(c[name]):.12g}" for name in CASE_FIELDS) for c in cases]
    Path(path).write_text("\n".join(lines) + "\n")


REGISTERS = ["control_reg", "divider_reg", "status_reg", "band_reg", "code_reg", "gain_reg",
             "kp_reg", "ki_reg", "band_set", "code_set", "gain_set", "kp_set", "ki_set",
             "lock_time_reg", "lock_gain_reg", "count_reg"]
SUMMARY_FIELDS = ["id", "cycles", "locked", "locked_from", "held", "held_from", "cal_fail",
                  "cause", "band", "code", "failures", "divided_edges", "worst_locked",
                  "state"] + REGISTERS + ["div_n", "tone_cos", "tone_sin", "tone_cycles",
                                          "tone_missing"]


@dataclass
class Results:
    summaries: dict
    trajectories: dict
    edges: np.ndarray
    log: str


def read_summaries(path, expected):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the model wrote no summary at {path}")
    summaries = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != len(SUMMARY_FIELDS):
            raise ModelError(f"summary line with {len(words)} fields: '{line}'")
        values = dict(zip(SUMMARY_FIELDS, (float(w) for w in words)))
        summaries[int(values["id"])] = values
    missing = sorted(set(expected) - set(summaries))
    if missing:
        raise ModelError(f"the model gave no summary for cases {missing[:5]}")
    return summaries


TRAJECTORY_FIELDS = ["id", "cycle", "time", "error", "code", "band", "locked", "cal_fail", "cause",
                     "state", "count", "taps", "lead", "sat", "integrator", "jumped"]


def read_trajectories(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the model wrote no trajectory at {path}")
    lines = path.read_text().splitlines()
    if not lines:
        return {}
    if any(len(line.split()) != len(TRAJECTORY_FIELDS) for line in (lines[0], lines[-1])):
        raise ModelError(f"trajectory rows of the wrong length in {path}")
    try:
        table = np.array(" ".join(lines).split(), dtype=float)
    except ValueError as error:
        raise ModelError(f"unparsed trajectory value in {path}: {error}") from error
    if table.size != len(lines) * len(TRAJECTORY_FIELDS):
        raise ModelError(f"a trajectory row of {path} has the wrong length")
    table = table.reshape(len(lines), len(TRAJECTORY_FIELDS))
    trajectories = {}
    for identity in np.unique(table[:, 0]).astype(int):
        rows = table[table[:, 0] == identity]
        record = {name: rows[:, column] for column, name in enumerate(TRAJECTORY_FIELDS)}
        record["error"] = np.where(record["error"] >= MISSING, np.nan, record["error"])
        trajectories[int(identity)] = record
    return trajectories


def build(target):
    """Build one model binary through make, one build at a time, since benches run side by side."""
    BUILD.mkdir(parents=True, exist_ok=True)
    with open(BUILD / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run(["make", "-s", "-C", str(ROOT), target], capture_output=True,
                                text=True)
    if result.returncode != 0:
        raise ModelError(f"make {target} failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")


def execute(command, folder, timeout, what):
    """Run a Verilated binary in FOLDER, keep its output in WHAT.log and return it; a time-out or
    a non-zero exit is an error."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"the {what} ran past {timeout} s in {folder}") from error
    log = result.stdout + result.stderr
    (Path(folder) / f"{what}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"the {what} exited with {result.returncode}: {log[-1500:]}")
    return log


def run(parameters, cases, folder, binary=LOGIC_BINARY, trajectory=False, edges=False,
        timeout=900):
    """Run CASES through the model in one process and read back what it wrote."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = Path(binary)
    build("model-filter" if binary == FILTER_BINARY else "model")
    if not binary.is_file():
        raise ModelError(f"no model binary at {binary}")
    parameters.write(folder / "parameters.txt")
    write_cases(cases, folder / "cases.txt")
    for name in ("summary.txt", "trajectory.txt", "edges.txt"):
        (folder / name).unlink(missing_ok=True)
    command = [str(binary), "+parameters=parameters.txt", "+cases=cases.txt",
               "+summary=summary.txt"]
    if trajectory:
        command.append("+trajectory=trajectory.txt")
    if edges:
        command.append("+edges=edges.txt")
    log = execute(command, folder, timeout, "model")
    summaries = read_summaries(folder / "summary.txt", [c["id"] for c in cases])
    trajectories = read_trajectories(folder / "trajectory.txt") if trajectory else {}
    ring_edges = np.zeros(0)
    if edges:
        path = folder / "edges.txt"
        if not path.is_file():
            raise ModelError("the model wrote no ring edges")
        ring_edges = np.loadtxt(path, ndmin=1)
    return Results(summaries, trajectories, ring_edges, log)


# For the loop bench: the model at its own fits, from a locked code with a phase step

DAC_BASE_LSB = 2112         # the DAC's fixed base in units of its LSB


def loop_bench_parameters(tdc_step, line, divider_delay, tdc_offset=0.0):
    """Model parameters from the loop bench's fits: the ring on a straight line, LINE being its
    frequency at codes 0 and 1023, in every band, a DAC with equal steps and a settled bias. The
    TDC's timeout, the PFD's reset and the ring's start do not act on a run that starts in lock, so
    they take typical values."""
    low, high = (float(x) for x in line)
    codes = np.arange(CODES)
    currents = (DAC_BASE_LSB + codes) / (DAC_BASE_LSB + 512)
    frequencies = [low + (high - low) * c / 1023 for c in FIT_CODES]
    return Parameters(
        corner="loop", tdc_step=float(tdc_step), tdc_offset=float(tdc_offset), tdc_timeout=30.0,
        pfd_reset=70e-12, band_frequencies=[frequencies] * BANDS,
        dac_currents=[currents.tolist()], dac_seeds=[None], ring_start=40e-12, code_delay=50e-12,
        divider_delay=float(divider_delay), divider_first=0, divider_high=0.19e-9,
        bias_interval=10e-9, bias_levels=[1.0] * BIAS_POINTS, bias_injection=0.0, bias_slow=20e-6,
        sources={"all": "loop bench fits"})


def step_response(parameters, band, code, n, kp, ki, gain, phase_step, cycles, folder, order=1,
                  jump=False):
    """The loop filter alone around the model, as in the loop bench's transistor run: from CODE in
    BAND with the settings words KP, KI and GAIN, the divided edge PHASE_STEP (s) late at the first
    reference edge, noise off. Returns the phase error (s, > 0: divided edge late, NaN for a cycle
    without a divided edge) and the DAC code in effect over each reference cycle."""
    if not 8 <= n <= 16:
        raise ModelError(f"N = {n} is outside 8 to 16")
    if not (0 <= code < CODES and 0 <= band < BANDS and cycles >= 2):
        raise ModelError("band, code or cycle count out of range")
    values = case(id=1, mode=MODE_PRESET, n=n, cycles=cycles, start=phase_step, band=band,
                  code=code, kp=kp, ki=ki, gain=gain, jump=int(jump), order=order,
                  record=RECORD_TRAJECTORY)
    results = run(parameters, [values], folder, binary=FILTER_BINARY, trajectory=True)
    trajectory = results.trajectories.get(1)
    if trajectory is None or len(trajectory["error"]) != cycles:
        raise ModelError("the model gave no trajectory of the expected length")
    return trajectory["error"], trajectory["code"].astype(int)


# Committed parameters of each corner, for the logic bench

def worst_draws(currents):
    """The nominal draw, then the mismatch draws with the largest and the smallest code step."""
    currents = np.asarray(currents, dtype=float)
    lsb = (currents[0, -1] - currents[0, 0]) / (CODES - 1)
    steps = np.diff(currents, axis=1) / lsb
    if len(steps) == 1:
        return [0]
    picked = [0, int(np.argmax(steps[1:].max(axis=1))) + 1,
              int(np.argmin(steps[1:].min(axis=1))) + 1]
    return list(dict.fromkeys(picked))


def export(source, destination):
    """Parameters of a model bench run with the nominal and the two worst DAC draws only."""
    parameters = Parameters.load(source)
    keep = worst_draws(parameters.dac_currents)
    parameters.dac_currents = [[round(x, 12) for x in parameters.dac_currents[k]] for k in keep]
    parameters.dac_seeds = [parameters.dac_seeds[k] for k in keep]
    values = json.loads(parameters.to_json())
    text = json.dumps(dict({"generated": "by make model-cases from the model bench's fits on the "
                                         f"schematic at corner {parameters.corner}; not edited"},
                           **values), indent=1)
    Path(destination).parent.mkdir(parents=True, exist_ok=True)
    Path(destination).write_text(text + "\n")


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 4 or sys.argv[1] != "export":
        sys.exit("usage: python3 -m oliphase.model_run export SOURCE DESTINATION")
    export(sys.argv[2], sys.argv[3])
