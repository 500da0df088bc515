"""Doubled-wire runs against the nominal sign-off run, and the tables of doc/wire2.rst."""

import csv
import json
import math
import re
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

BENCHES = ("ring", "phases", "tdc", "model", "loop")
CORNERS = ("tt", "ss", "ff")
CWIRE = 0.3e-15
CWIRE_NOMINAL = 0.15e-15
TAG = f"cwire_{CWIRE:g}"

NOT_RUN = "not run"
RUN_FAILED = "run failed"
NOT_PRINTED = "not printed"

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
ROW_LINE = re.compile(r"^row (\S+), (met|missed|not measured)([^:]*): (.*)$")
JUDGED = re.compile(r"^(\S+)(?: ([^(]*?))? \(([^)]*)\) at (.+?)(?:; .*)?$")
EXIT_LINE = re.compile(r"^exit (-?\d+) after (\d+(?:\.\d+)?) s$")
SUMMARY_END = "Not a sign-off."


class Wire2Error(ValueError):
    pass


# Bench logs

def read_log(path):
    """Figures and notes of one command.log; a line that is neither is an error, never a zero."""
    path = Path(path)
    if not path.is_file():
        raise Wire2Error(f"no bench log at {path}")
    figures, notes = {}, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("#"):
            notes.append(line[1:].strip())
            continue
        match = FIGURE_LINE.match(line)
        try:
            value = float(match.group(2)) if match else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            raise Wire2Error(f"{path}, line {number}: garbled figure {line!r}")
        figures[match.group(1)] = value
    return figures, notes


def folder_name(corner, doubled):
    return f"{corner}_{TAG}" if doubled else corner


def ring_ends(bench_folder, corner, doubled):
    """The ring's two temperature-end folders of one corner, as {temp: folder}."""
    pattern = re.compile(re.escape(folder_name(corner, doubled)) + r"_temp_(-?\d+(?:\.\d*)?)$")
    ends = {}
    if bench_folder.is_dir():
        for folder in bench_folder.iterdir():
            match = pattern.match(folder.name)
            if match:
                ends[float(match.group(1))] = folder
    if len(ends) != 2:
        raise Wire2Error(f"{len(ends)} temperature ends of {corner} in {bench_folder}, "
                         "two expected")
    return ends


def bench_folders(tree, bench, corner, doubled):
    """The where-folders of a bench at one corner under a run tree's spec/ (two for the ring)."""
    spec = Path(tree) / "spec" / bench
    if bench == "ring":
        return [folder for _, folder in sorted(ring_ends(spec, corner, doubled).items())]
    folder = spec / folder_name(corner, doubled)
    if not folder.is_dir():
        raise Wire2Error(f"no {bench} run at {folder}")
    return [folder]


# Picking across the ring's temperature ends

def highest(values):
    return max(values)


def lowest(values):
    return min(values)


def worst_end(logs, name, pick):
    """PICK of figure NAME over the temperature ends; None when an end did not print it."""
    values = [figures.get(name) for figures in logs]
    if not values or any(value is None for value in values):
        return None
    return pick(values)


# Noise budget

def budget_files(model_folder):
    folder = Path(model_folder)
    return sorted(folder.glob("order_*/budget.json")) + sorted(folder.glob("draw_*/budget.json"))


def read_budget(path):
    try:
        budget = json.loads(Path(path).read_text())
        terms = {name: float(value) for name, value in budget["terms_ps"].items()}
        total = float(budget["total_ps"])
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise Wire2Error(f"{path}: unreadable budget ({error})") from error
    if not terms or not all(math.isfinite(value) for value in [total, *terms.values()]):
        raise Wire2Error(f"{path}: no usable terms")
    return terms, total


def largest_term(terms):
    name = max(terms, key=lambda term: terms[term])
    return name, terms[name]


def jitter_source(model_folder, jitter_ps):
    """The largest term of the budget whose total is the printed jitter, with that file's name.

    The model bench prints the worst of its default sigma-delta order and the DAC's worst mismatch
    draws, and leaves one budget file for each, so the file is found by its total."""
    files = budget_files(model_folder)
    if not files:
        raise Wire2Error(f"no budget files in {model_folder}")
    for path in files:
        terms, total = read_budget(path)
        if math.isclose(total, jitter_ps, rel_tol=2e-5):
            name, value = largest_term(terms)
            return name, value, path.parent.name
    raise Wire2Error(f"no budget in {model_folder} totals the printed {jitter_ps:g} ps")


# Quantities of the comparison table

@dataclass(frozen=True)
class Quantity:
    label: str
    unit: str
    bench: str
    figures: tuple
    pick: object = None


QUANTITIES = (
    Quantity("fmin, higher end", "GHz", "ring", ("fmin_ghz",), highest),
    Quantity("fmax, lower end", "GHz", "ring", ("fmax_ghz",), lowest),
    Quantity("worst band overlap, lower end", "%", "ring", ("overlap_min_pct",), lowest),
    Quantity("worst phase spacing error", "ps", "phases", ("spacing_error_max_ps",)),
    Quantity("rms phase spacing error", "ps", "phases", ("spacing_error_rms_ps",)),
    Quantity("jitter estimate", "ps", "model", ("jitter_rms_ps",)),
    Quantity("largest jitter source", "ps", "model", ("jitter_rms_ps",), "budget"),
    Quantity("TDC step", "ps", "tdc", ("step_ps",)),
    Quantity("TDC range", "steps", "tdc", ("range_steps",)),
    Quantity("Kdco at 5 GHz", "MHz/LSB", "loop", ("kdco_mhz_per_lsb",)),
    Quantity("loop lock", "", "loop", ("locked",), "flag"),
    Quantity("lock time", "ns", "loop", ("lock_time_ns",)),
    Quantity("locked rms phase error", "ps", "loop", ("phase_error_rms_ps",)),
    Quantity("reference spur", "dBc", "loop", ("spur_dbc",)),
    Quantity("power", "mW", "loop", ("power_mw",)),
    Quantity("model agreement", "%", "loop", ("model_error_pct",)),
    Quantity("cold lock, worst", "us", "model", ("cold_lock_max_us",)),
    Quantity("bandwidth range", "MHz", "model", ("bandwidth_min_mhz", "bandwidth_max_mhz"),
             "range"),
    Quantity("peaking, worst", "dB", "model", ("peaking_max_db",)),
)


def number(value):
    return f"{value:.4g}"


@dataclass
class BenchRun:
    """The logs of one bench at one corner and wire load, or why there are none."""
    folders: list = field(default_factory=list)
    logs: list = field(default_factory=list)
    state: str = ""          # "", NOT_RUN or RUN_FAILED
    reason: str = ""


def load_bench(tree, bench, corner, doubled, state=""):
    """A bench's logs at one corner; STATE is that of the doubled-wire run, whose folders are not
    read when it has no log, to avoid showing figures of an older run."""
    result = BenchRun()
    if state == NOT_RUN:
        result.state, result.reason = NOT_RUN, "no run log"
        return result
    try:
        result.folders = bench_folders(tree, bench, corner, doubled)
        result.logs = [read_log(folder / "command.log")[0] for folder in result.folders]
    except Wire2Error as error:
        result.state, result.reason = (state or NOT_RUN), str(error)
        return result
    result.state = state
    return result


def cell(quantity, run):
    """The table text of a quantity in one bench run, and a problem when a finished run lacks it."""
    if run.state:
        return run.state, None
    missing = [name for name in quantity.figures
               if any(name not in figures for figures in run.logs)]
    if missing:
        return NOT_PRINTED, f"{quantity.bench} printed no {', '.join(missing)} in {run.folders[0]}"
    values = [worst_end(run.logs, name, quantity.pick if callable(quantity.pick) else highest)
              for name in quantity.figures]
    if quantity.pick == "range":
        return f"{number(values[0])} to {number(values[1])}", None
    if quantity.pick == "flag":
        return {1.0: "yes", 0.0: "no"}.get(values[0], number(values[0])), None
    if quantity.pick == "budget":
        try:
            name, value, source = jitter_source(run.folders[0], values[0])
        except Wire2Error as error:
            return NOT_PRINTED, str(error)
        return f"{name} {number(value)} ({source})", None
    return number(values[0]), None


# Runner logs

@dataclass
class RowVerdict:
    row: str
    verdict: str             # met, missed or not measured
    stretch: bool
    value: str
    unit: str
    limit: str
    where: str
    detail: str


@dataclass
class Run:
    bench: str
    corner: str
    exit: int = None
    wall_s: float = None
    cpu_s: float = None
    verdicts: list = field(default_factory=list)
    values: list = field(default_factory=list)      # (row, where, value, unit)
    failures: list = field(default_factory=list)
    state: str = ""          # "", NOT_RUN or RUN_FAILED

    @property
    def name(self):
        return f"{self.bench}_{self.corner}"


def config_rows(config):
    """Rows of a configuration's included files, then its own, each as (row, own)."""
    settings = tomllib.loads(Path(config).read_text())
    included = settings.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += [(row, False) for row in tomllib.loads(Path(name).read_text()).get("spec", [])]
    rows += [(row, True) for row in settings.get("spec", [])]
    if not rows:
        raise Wire2Error(f"{config} and its includes hold no rows")
    return rows


def stretch_rows(config):
    """Names of the stretch rows of a configuration and the files it includes."""
    return {row["name"] for row, _ in config_rows(config) if row.get("stretch")}


def read_verdicts(text, stretch=()):
    """Row lines of a signoff sim log. It does not mark stretch rows, so they come from STRETCH."""
    verdicts = []
    for line in text.splitlines():
        match = ROW_LINE.match(line)
        if not match:
            continue
        row, verdict, _, detail = match.groups()
        if verdict == "not measured":
            verdicts.append(RowVerdict(row, verdict, row in stretch, "", "", "", "", detail))
            continue
        judged = JUDGED.match(detail)
        if not judged:
            raise Wire2Error(f"unparsed row line {line!r}")
        value, unit, limit, where = judged.groups()
        try:
            float(value)
        except ValueError:
            raise Wire2Error(f"row {row}: no value in {line!r}") from None
        verdicts.append(RowVerdict(row, verdict, row in stretch, value, unit or "", limit, where,
                                   detail))
    return verdicts


def bench_failures(text, bench):
    """Lines in which signoff sim reports that the bench itself failed at one of its wheres."""
    failures = []
    for line in text.splitlines():
        if not line.startswith(f"{bench} ") or ": " not in line:
            continue
        where, _, rest = line[len(bench) + 1:].partition(": ")
        # a long summary ends "... name=value and 13 more"
        shown = re.sub(r" and \d+ more$", "", rest)
        figures = [part.partition("=") for part in shown.split(", ")]
        if not all(sep and FIGURE_LINE.match(f"{name} = {value}") for name, sep, value in figures):
            failures.append(f"{where}: {rest}")
    return failures


def read_values(path):
    if not Path(path).is_file():
        raise Wire2Error(f"no values.csv at {path}")
    with open(path, newline="") as source:
        rows = list(csv.reader(source))
    if not rows or rows[0][:4] != ["row", "where", "value", "unit"]:
        raise Wire2Error(f"{path}: unexpected header {rows[0] if rows else None}")
    values = []
    for number_, row in enumerate(rows[1:], start=2):
        try:
            values.append((row[0], row[1], float(row[2]), row[3]))
        except (IndexError, ValueError) as error:
            raise Wire2Error(f"{path}, line {number_}: {row} ({error})") from error
    return values


def read_run(tree, bench, corner, stretch=()):
    """Exit status, wall time, verdicts and values of one doubled-wire run; what cannot be read
    makes the run failed, and a run with no log was not run."""
    run = Run(bench, corner)
    log = Path(tree) / f"{run.name}.log"
    if not log.is_file():
        run.state = NOT_RUN
        return run
    text = log.read_text(errors="replace")
    ending = [EXIT_LINE.match(line) for line in text.splitlines()]
    ending = [match for match in ending if match]
    if ending:
        run.exit, run.wall_s = int(ending[-1].group(1)), float(ending[-1].group(2))
    else:
        run.failures.append("the log has no exit line, so the run did not finish")

    try:
        run.verdicts = read_verdicts(text, stretch)
    except Wire2Error as error:
        run.failures.append(str(error))
    run.failures += [f"bench failed at {line}" for line in bench_failures(text, bench)]
    run.failures += [f"row {verdict.row} not measured" for verdict in run.verdicts
                     if verdict.verdict == "not measured"]
    if run.exit is not None:
        if SUMMARY_END not in text:
            run.failures.append("signoff sim printed no summary")
        if run.exit not in (0, 1):
            run.failures.append(f"signoff sim exited with {run.exit}")
        elif run.exit == 1 and not run.failures and not any(
                verdict.verdict == "missed" and not verdict.stretch for verdict in run.verdicts):
            run.failures.append("signoff sim exited with 1 and no row was missed")
        elif run.exit == 0 and not run.verdicts:
            run.failures.append("signoff sim judged no row")

    try:
        run.values = read_values(Path(tree) / run.name / "spec" / "values.csv")
    except Wire2Error as error:
        if run.exit is not None:
            run.failures.append(str(error))
    run.cpu_s = cpu_total(Path(tree) / run.name / "spec" / bench)
    if run.failures:
        run.state = RUN_FAILED
    return run


def cpu_total(folder):
    """cpu_s summed over the bench's where-folders; None when any of them printed none."""
    logs = sorted(Path(folder).glob("*/command.log"))
    if not logs:
        return None
    total = 0.0
    for path in logs:
        try:
            figures, _ = read_log(path)
        except Wire2Error:
            return None
        if "cpu_s" not in figures:
            return None
        total += figures["cpu_s"]
    return total


# Document

def list_table(lines, header, body, widths):
    lines += [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {text}" if text != "" else "     -" for text in cells[1:]]
    lines.append("")


def comparison(nominal_tree, wire2_tree, runs):
    """Rows of the comparison table and the problems found while filling it."""
    body, problems = [], []
    loaded = {}
    for bench in BENCHES:
        for corner in CORNERS:
            loaded[bench, corner, False] = load_bench(nominal_tree, bench, corner, False)
            loaded[bench, corner, True] = load_bench(Path(wire2_tree) / f"{bench}_{corner}", bench,
                                                     corner, True, runs[bench, corner].state)
    nominal_missing = not (Path(nominal_tree) / "spec").is_dir()
    if nominal_missing:
        problems.append(f"no nominal run at {nominal_tree} (signoff run leaves one)")
    for (bench, corner, doubled), run in loaded.items():
        if nominal_missing and not doubled:
            continue
        if run.state == NOT_RUN and run.reason != "no run log":
            load = "doubled" if doubled else "nominal"
            problems.append(f"{load} {bench} at {corner}: {run.reason}")
    for quantity in QUANTITIES:
        cells = []
        for corner in CORNERS:
            for doubled in (False, True):
                text, problem = cell(quantity, loaded[quantity.bench, corner, doubled])
                cells.append(text)
                if problem:
                    load = "doubled" if doubled else "nominal"
                    problems.append(f"{quantity.label}, {load} at {corner}: {problem}")
        body.append([quantity.label, quantity.unit] + cells)
    return body, problems


def run_table(runs):
    body = []
    for run in runs.values():
        if run.state == NOT_RUN:
            body.append([run.name, "none", "none", "none", NOT_RUN])
            continue
        status = "finished" if not run.failures else RUN_FAILED
        body.append([run.name, "none" if run.exit is None else str(run.exit),
                     "none" if run.wall_s is None else f"{run.wall_s:.0f}",
                     NOT_PRINTED if run.cpu_s is None else f"{run.cpu_s:.0f}", status])
    return body


def row_table(runs):
    body, misses = [], []
    for run in runs.values():
        verdicts = {verdict.row: verdict for verdict in run.verdicts}
        for row, where, value, unit in run.values:
            verdict = verdicts.get(row)
            text = "no verdict printed" if verdict is None else verdict_text(verdict)
            body.append([run.name, f"``{row}``", where, f"{value:.6g} {unit}".strip(), text])
        for verdict in run.verdicts:
            if verdict.verdict == "not measured":
                body.append([run.name, f"``{verdict.row}``", "", "not measured", verdict.detail])
            elif verdict.verdict == "missed":
                misses.append((run, verdict))
    return body, misses


def verdict_text(verdict):
    return f"{verdict.verdict} ({verdict.limit})" + (", stretch row" if verdict.stretch else "")


def document(nominal_tree, wire2_tree, runs):
    """The text of doc/wire2.rst and the list of problems that make the report fail."""
    body, problems = comparison(nominal_tree, wire2_tree, runs)
    for run in runs.values():
        if run.state == NOT_RUN:
            problems.append(f"{run.name}: not run")
        problems += [f"{run.name}: {failure}" for failure in run.failures]

    nominal_pf = f"{CWIRE_NOMINAL * 1e15:g} fF"
    doubled_pf = f"{CWIRE * 1e15:g} fF"
    lines = [f".. Generated by make wire2 (benches/wire2.py); not edited by hand. Nominal figures: "
             f"schematic, signoff run in {nominal_tree}, cwire {nominal_pf}. Doubled figures: "
             f"schematic, signoff sim in {wire2_tree}/BENCH_CORNER, cwire {doubled_pf}. Benches "
             f"{', '.join(BENCHES)} at {', '.join(CORNERS)}.",
             "",
             "Doubled wire load",
             "=================",
             "",
             "Nothing analog is drawn yet, so we stand in for layout by doubling the load on every "
             f"local net (``cwire`` from {nominal_pf} to {doubled_pf}) and rerunning the ring, "
             "phases, TDC, model and loop benches at each corner on the transistor schematic. "
             f"Every doubled figure below comes from ``signoff sim`` with ``--at cwire={CWIRE:g}``, "
             f"kept in ``{wire2_tree}/BENCH_CORNER``. Every nominal figure comes from the command "
             f"logs of the sign-off run in ``{nominal_tree}``. Both are read from the bench logs "
             "as printed, and no figure is computed here except the pick across the ring's two "
             "temperature ends. Note that the doubled runs simulate the circuits as they stood "
             "when ``make wire2`` ran and the nominal ones those of the sign-off run, so a block "
             "that changed in between moves for that reason too.",
             "",
             "The ring figures take the worse of the two temperature ends (-40 C and 125 C): the "
             "higher fmin, the lower fmax and the lower overlap. The largest jitter source is the "
             "biggest term of the noise budget whose total is the printed jitter estimate. The "
             "model bench prints the worse of its default sigma-delta order (``order_*``) and the "
             "DAC's worst mismatch draws (``draw_*``), so the file is named beside the term. "
             f"\"{NOT_PRINTED}\" marks a figure that a finished run did not print, \"{RUN_FAILED}\" "
             f"a run that did not finish, and \"{NOT_RUN}\" a run that is not in the tree.",
             "",
             "Only the stretch row ``range_high_wire2_slow`` (ring at ss, both temperature ends) is "
             "run at doubled wire load in CI. Everything here is a make target, ``make wire2``, "
             "whose output is committed as it came out, failures included.",
             "",
             "Nominal against doubled",
             "-----------------------",
             ""]
    header = ["Quantity", "Unit"] + [f"{corner} {load}" for corner in CORNERS
                                     for load in ("nominal", "doubled")]
    list_table(lines, header, body, [22, 8] + [10] * 6)

    rows, misses = row_table(runs)
    lines += ["Rows at doubled wire load", "-------------------------", "",
              "Every row value of every doubled-wire run, as ``signoff sim`` wrote it to "
              "``values.csv``. The verdict is the one it printed for the row in that run, which "
              "is taken at the row's worst value. Rows of other corners are judged at the run's "
              "corner because ``--corner`` replaces each row's own corners.", ""]
    list_table(lines, ["Run", "Row", "Where", "Value", "Verdict"], rows, [12, 24, 28, 12, 24])
    if misses:
        lines += ["These rows were missed at doubled wire load:", ""]
        lines += [f"* ``{verdict.row}`` in {run.name}: {verdict.value} {verdict.unit} against "
                  f"{verdict.limit}, at {verdict.where}".replace("  ", " ")
                  + (" (stretch row)" if verdict.stretch else "") for run, verdict in misses]
    else:
        lines.append("No row was missed at doubled wire load.")
    lines.append("")

    lines += ["Runs", "----", "",
              "Exit status and wall time are those of ``signoff sim``, which exits with 1 when a "
              "row is missed. The CPU time is the sum of the ``cpu_s`` that the bench printed at "
              "each of its wheres.", ""]
    list_table(lines, ["Run", "Exit status", "Wall time (s)", "cpu_s", "Result"], run_table(runs),
               [16, 14, 16, 14, 40])
    if problems:
        lines += ["Problems", "--------", "",
                  "The report exits non-zero because of these:", ""]
        lines += [f"* {problem}" for problem in problems]
        lines.append("")
    return "\n".join(wrapped(lines)), problems


def wrapped(lines, width=100):
    """Paragraphs and bullets folded at WIDTH; comments and tables are left as they are."""
    out = []
    for line in lines:
        if len(line) <= width or line.startswith((" ", "..")):
            out.append(line)
        else:
            indent = "  " if line.startswith("* ") else ""
            out += textwrap.wrap(line, width, subsequent_indent=indent, break_long_words=False,
                                 break_on_hyphens=False)
    return out
