#!/usr/bin/env python3
"""Draw the lock transient of a loop bench run from its loop_summary.json.

usage: python3 benches/plots.py LOOP_RUN [PNG]
"""

import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.plot_png import PlotError, command, save, stamp  # noqa: E402

LOCK_STEPS = 3


def read_settling(run):
    """The corner, the TDC step and the settling run's record of a loop bench run."""
    path = Path(run) / "loop_summary.json"
    if not path.is_file():
        raise PlotError(f"no loop summary at {path}")
    try:
        summary = json.loads(path.read_text())
        corner, step, settle = summary["corner"], float(summary["tdc_step_s"]), summary["settle"]
        fitted = int(summary["preset_code"])
        edges = np.asarray(settle["ref_edges"], dtype=float)
        errors = np.asarray(settle["phase_error_s"], dtype=float)
        codes = np.asarray(settle["code"], dtype=float)
        hold = int(settle.get("hold_start", -1))
        locked = bool(settle["locked"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from error
    if not math.isfinite(step) or step <= 0:
        raise PlotError(f"{path}: TDC step {step}")
    if len(edges) < 2 or len(errors) != len(edges) or len(codes) != len(edges):
        raise PlotError(f"{path}: {len(edges)} reference edges, {len(errors)} errors and "
                        f"{len(codes)} codes")
    if not (np.isfinite(edges).all() and np.isfinite(errors).all() and np.isfinite(codes).all()):
        raise PlotError(f"{path}: the settling record holds values that are not numbers")
    return corner, step, edges, errors, codes, hold if hold < len(edges) else -1, locked, fitted


def draw(run, out):
    corner, step, edges, errors, codes, hold, locked, fitted = read_settling(run)
    time = (edges - edges[0]) * 1e9
    error = errors / step

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.6, 4.4), dpi=90, sharex=True)
    upper.plot(time, error, ".-", markersize=3, linewidth=0.8)
    upper.axhspan(-LOCK_STEPS, LOCK_STEPS, color="tab:green", alpha=0.15, lw=0,
                  label=f"lock bound, {LOCK_STEPS} TDC steps")
    if hold >= 0:
        for axis in (upper, lower):
            axis.axvline(time[hold], color="0.3", linestyle=":", linewidth=0.9)
        upper.plot([], [], color="0.3", linestyle=":", label=f"hold window from cycle {hold}")
    upper.set_ylabel("phase error (TDC steps)")
    upper.legend(fontsize=7)
    upper.grid(linewidth=0.3)
    lower.step(time, codes, where="post", color="tab:orange")
    lower.yaxis.set_major_locator(MaxNLocator(integer=True))
    lower.set_ylabel("DAC code")
    lower.set_xlabel("time from the first reference edge (ns)")
    lower.grid(linewidth=0.3)

    outcome = "Lock" if locked else "No lock"
    offset = int(codes[0]) - fitted
    start = (f"code {abs(offset)} LSB {'fast' if offset > 0 else 'slow'} of the fitted one and a "
             if offset else "")
    upper.set_title(f"{outcome} from a {start}{error[0]:.0f}-step phase error\nsettling run of the "
                    f"loop bench, corner {corner}, behavioural oscillator and divider,\nTDC on "
                    f"transistors, TDC step {step * 1e12:.2f} ps", fontsize=8)
    stamp(figure, "benches/plots.py", Path(run) / "loop_summary.json")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out)


if __name__ == "__main__":
    command("plots", __doc__, ROOT / "doc" / "lock_transient.png", draw, sys.argv)
