"""Results tables of the datasheet, from the report and values of one signoff run."""

import json
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from oliphase.wire2 import (BENCHES, CORNERS, NOT_RUN, RUN_FAILED, comparison, config_rows,
                            list_table, read_run, read_values, wrapped)

# Where each bench's figures come from
SOURCE = {
    "ring": "ring bench, schematic",
    "phases": "phases bench, schematic",
    "model": "model fitted to the schematic",
    "loop": "loop bench, schematic",
    "logic": "logic bench, RTL around the model",
    "driver": "driver bench, C driver and RTL around the model",
    "flow": "flow bench, routed logic",
    "bias": "bias bench, schematic",
    "dac": "dac bench, schematic",
    "divider": "divider bench, schematic",
    "tdc": "tdc bench, schematic",
    "startup": "startup bench, schematic",
    "startup_latched": "startup_latched bench, schematic",
}

NOT_MEASURED = "not measured"

# Corner-free benches, tabled apart from the corners
SINGLE = ("logic", "driver", "flow")


class DatasheetError(ValueError):
    pass


@dataclass
class Row:
    name: str
    about: str
    bench: str
    low: float
    high: float
    unit: str
    stretch: bool
    own: bool


def read_rows(config):
    """Rows of a configuration and the files it includes, the locked ones first."""
    result = []
    for row, own in config_rows(config):
        try:
            bench = row["figure"].split(".")[0]
            result.append(Row(row["name"], row["about"], bench, row.get("min"), row.get("max"),
                              row.get("unit", ""), bool(row.get("stretch")), own))
        except (KeyError, AttributeError) as error:
            raise DatasheetError(f"row {row.get('name')!r} lacks {error}") from error
    return result


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    if row.low is not None:
        return f"at least {row.low:g}"
    if row.high is not None:
        return f"at most {row.high:g}"
    raise DatasheetError(f"row {row.name} has no limit")


def worst(row, values):
    """The value of VALUES that the row's limit judges worst: the highest under a maximum, the
    lowest over a minimum, and between two limits the one farthest from their middle."""
    if not values:
        raise DatasheetError(f"row {row.name}: no value")
    if row.low is not None and row.high is not None:
        middle = 0.5 * (row.low + row.high)
        return max(values, key=lambda value: abs(value - middle))
    if row.high is not None:
        return max(values)
    return min(values)


def number(value):
    return f"{value:.4g}"


def split_where(where):
    """Corner and the rest of a values.csv 'where' (such as 'ss cwire=3e-16 temp=125')."""
    corner, _, rest = where.partition(" ")
    if corner not in CORNERS:
        raise DatasheetError(f"unknown corner in {where!r}")
    return corner, rest


def conditions(rest_texts):
    """The parameters every value of a row shares, and those that vary, as a short text."""
    parts = [set(text.split()) for text in rest_texts]
    shared = set.intersection(*parts) if parts else set()
    varied = sorted(set.union(*parts) - shared) if parts else []
    text = ", ".join(sorted(shared))
    if varied:
        text = (text + ", " if text else "") + "worst of " + ", ".join(varied)
    return text


STRETCH_NOTE = re.compile(r"^stretch row (\S+), (met|missed)\b")


def read_verdicts(report_path):
    """Status and pending reason of every row; stretch rows are judged in the check's notes."""
    try:
        report = json.loads(Path(report_path).read_text())
        check = report["checks"]["spec"]
        verdicts = {item["name"]: (item["status"], item.get("pending")) for item in check["items"]}
        for note in check["notes"]:
            if match := STRETCH_NOTE.match(note):
                verdicts[match.group(1)] = ("pass" if match.group(2) == "met" else "fail", None)
        return report["verdict"], verdicts
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report_path}: unreadable report ({error})") from error


def status_text(row, verdict):
    if verdict is None:
        raise DatasheetError(f"row {row.name} has no verdict in the report")
    status, pending = verdict
    if status == "pass":
        return "met (stretch)" if row.stretch else "met"
    if row.stretch:
        return "missed (stretch)"
    return "missed, listed as open" if pending else "missed"


def corner_tables(rows, values, verdicts):
    """Bodies of the corner table and of the corner-free table."""
    by_row = {}
    for name, where, value, unit in values:
        by_row.setdefault(name, []).append((where, value))
    corners, single = [], []
    for row in rows:
        found = by_row.get(row.name, [])
        status = status_text(row, verdicts.get(row.name))
        if not found and status.startswith("met"):
            raise DatasheetError(f"row {row.name} is met with no value in the run")
        label = row.about[0].upper() + row.about[1:]
        if row.bench in SINGLE:
            if len(found) > 1:
                raise DatasheetError(f"row {row.name}: {len(found)} values, one expected")
            single.append([label, number(found[0][1]) if found else NOT_MEASURED,
                           limit_text(row), row.unit,
                           SOURCE.get(row.bench, f"{row.bench} bench"), status])
            continue
        cells, rests = [], []
        for corner in CORNERS:
            at_corner = [(split_where(where)[1], value) for where, value in found
                         if split_where(where)[0] == corner]
            rests += [rest for rest, _ in at_corner]
            cells.append(number(worst(row, [value for _, value in at_corner]))
                         if at_corner else NOT_MEASURED if not found else "")
        corners.append([label, conditions(rests)] + cells
                       + [limit_text(row), row.unit, SOURCE.get(row.bench, f"{row.bench} bench"),
                          status])
    return corners, single


def wire2_table(nominal_tree, wire2_tree, stretch):
    """Body of the doubled-wire table, the figures that finished runs did not print (notes), and
    the runs that are missing or failed (problems). STRETCH names the stretch rows."""
    runs = {(bench, corner): read_run(wire2_tree, bench, corner, stretch)
            for bench in BENCHES for corner in CORNERS}
    body, notes = comparison(nominal_tree, wire2_tree, runs)
    problems = [f"{run.name}: {failure}" for run in runs.values() for failure in run.failures]
    problems += [f"{run.name}: not run" for run in runs.values() if run.state == NOT_RUN]
    problems += [f"{cells[0]}: {text}" for cells in body for text in cells[2:]
                 if text in (NOT_RUN, RUN_FAILED)]
    return body, notes, problems


def document(run_tree, wire2_tree, config):
    """Text of the generated results file, and the problems that make the generator fail."""
    run_tree = Path(run_tree)
    verdict, verdicts = read_verdicts(run_tree / "report.json")
    rows = read_rows(config)
    values = read_values(run_tree / "spec" / "values.csv")
    corners, single = corner_tables(rows, values, verdicts)
    stretch = {row.name for row in rows if row.stretch}
    doubled, notes, problems = wire2_table(run_tree, wire2_tree, stretch)

    lines = [f".. Generated by make datasheet (benches/datasheet.py) from the signoff run in "
             f"{run_tree} (verdict {verdict}) and the make wire2 runs in {wire2_tree}; not edited "
             "by hand.", ""]
    lines += ["Results at the corners", "~~~~~~~~~~~~~~~~~~~~~~", "",
              f"Every figure is the one that ``signoff run`` recorded for the row (verdict "
              f"{verdict}). Where a row has several values at a corner (the ring at -40 C and "
              "125 C), the table gives the worst of them under the row's limit.", ""]
    list_table(lines, ["Quantity", "Condition", *CORNERS, "Limit", "Unit", "Run", "Status"],
               corners, [30, 12, 7, 7, 7, 10, 5, 14, 10])
    lines += ["Logic, driver and flow", "~~~~~~~~~~~~~~~~~~~~~~", "",
              "These benches take no corner. The logic and driver benches load the model "
              "parameters of tt, ss and ff, and the flow bench times the routed logic at the slow "
              "and fast corners. A row that the run did not measure says so.", ""]
    list_table(lines, ["Quantity", "Value", "Limit", "Unit", "Run", "Status"], single,
               [40, 8, 10, 6, 22, 14])
    lines += ["With every wire load doubled", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
              "Nominal figures from the same signoff run, doubled ones (``cwire`` 0.3 fF) from "
              "``make wire2``, both on the schematic. The ring takes the worse of its two "
              "temperature ends.", ""]
    list_table(lines, ["Quantity", "Unit"] + [f"{corner} {load}" for corner in CORNERS
                                             for load in ("nominal", "doubled")],
               doubled, [22, 8] + [10] * 6)
    if notes:
        lines += ["Figures that a finished run did not print:", ""]
        lines += [f"* {note}" for note in notes]
        lines.append("")
    return "\n".join(wrapped(lines)), problems
