"""Figures of the logic's OpenROAD flow: the router's violations and our own STA at each corner."""

import math
import re
from pathlib import Path

VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ROUTING_DONE = re.compile(r"^\[INFO DRT-\d+\] Complete detail routing\.\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
STA_LINE = re.compile(r"^oliphase_sta (\w+) (\S+)\s*$")

STA_FIGURES = ("check_setup_lines", "setup_slack_ns", "hold_slack_ns", "cell_count",
               "cell_area_um2", "die_area_um2")


class FlowError(ValueError):
    pass


# Detailed routing

def route_violations(log_path, drc_path):
    """The detailed router's final violation count, checked against its own DRC report.

    The last count in the log is the one that stands, because the router logs one count for each
    iteration and starts again after an antenna repair."""
    log_path, drc_path = Path(log_path), Path(drc_path)
    if not log_path.is_file():
        raise FlowError(f"no detailed routing log at {log_path}")
    if not drc_path.is_file():
        raise FlowError(f"no DRC report of the detailed router at {drc_path}")
    counts = []
    finished = False
    for line in log_path.read_text(errors="replace").splitlines():
        match = VIOLATIONS_LINE.search(line)
        if match:
            counts.append(int(match.group(1)))
        elif "Number of violations" in line:
            raise FlowError(f"unread violation count in {log_path}: {line.strip()}")
        if ROUTING_DONE.match(line):
            finished = True
    if not counts:
        raise FlowError(f"no violation count in {log_path}")
    if not finished:
        raise FlowError(f"detailed routing did not complete in {log_path}")
    entries = sum(1 for line in drc_path.read_text(errors="replace").splitlines()
                  if DRC_ENTRY.match(line))
    if entries != counts[-1]:
        raise FlowError(f"{drc_path} lists {entries} violations, the router's last count is "
                        f"{counts[-1]}")
    return counts[-1]


# Timing

def read_sta(path, power=False):
    """Figures printed by flow/sta.tcl at one corner, each exactly once and finite."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no STA log at {path}")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.startswith("oliphase_sta"):
            continue
        match = STA_LINE.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FlowError(f"{path} line {number}: unread figure: {line.strip()}")
        name = match.group(1)
        if name in figures:
            raise FlowError(f"{path} line {number}: {name} printed twice")
        figures[name] = value
    needed = STA_FIGURES + (("power_mw",) if power else ())
    missing = [name for name in needed if name not in figures]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    if figures["check_setup_lines"] != 0:
        raise FlowError(f"{path}: check_setup found paths that are not timed")
    return figures


def worst(figures_by_corner, name):
    """Lowest value of one figure over the corners, and the corner that gave it."""
    if not figures_by_corner:
        raise FlowError("no corner to compare")
    corner = min(figures_by_corner, key=lambda key: figures_by_corner[key][name])
    return figures_by_corner[corner][name], corner
