#!/usr/bin/env python3
"""Draw one model cold start at N = 16 from a model bench run folder.

usage: python3 benches/plot_cold_start.py MODEL_RUN [PNG]
"""

import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.plot_png import PlotError, command, save, stamp  # noqa: E402
from oliphase import model_run  # noqa: E402

DIVIDER = 16
LOCK_STEPS = 3
LOCK_LIMIT_US = 6.0
TICKS = [-100, -10, -3, 0, 3, 10, 100]
T_REF_US = 1e6 / 312.5e6
STATES = {0: "IDLE", 1: "BIAS", 2: "CLOCK", 3: "BAND", 4: "CODE", 5: "GAIN", 6: "SCALE",
          7: "ACQUIRE", 8: "LOCKED", 9: "FAIL", 10: "OPEN"}


def read_run(run):
    """The corner, the TDC step and the cold-start cases with their summaries and trajectories."""
    run = Path(run)
    parameters_path = run / "model_parameters.json"
    if not parameters_path.is_file():
        raise PlotError(f"no model parameters at {parameters_path}")
    try:
        parameters = json.loads(parameters_path.read_text())
        corner, step = parameters["corner"], float(parameters["tdc_step"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise PlotError(f"{parameters_path}: {error}") from error
    if not math.isfinite(step) or step <= 0:
        raise PlotError(f"{parameters_path}: TDC step {step}")

    cold = run / "cold"
    cases_path = cold / "cases.txt"
    if not cases_path.is_file():
        raise PlotError(f"no cold-start cases at {cases_path}")
    cases = []
    for number, line in enumerate(cases_path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != len(model_run.CASE_FIELDS):
            raise PlotError(f"{cases_path}, line {number}: {len(words)} fields")
        try:
            cases.append(dict(zip(model_run.CASE_FIELDS, map(float, words))))
        except ValueError as error:
            raise PlotError(f"{cases_path}, line {number}: {error}") from error
    try:
        summaries = model_run.read_summaries(cold / "summary.txt", [int(c["id"]) for c in cases])
        trajectories = model_run.read_trajectories(cold / "trajectory.txt")
    except model_run.ModelError as error:
        raise PlotError(str(error)) from error
    return corner, step, cases, summaries, trajectories


def pick(cases, summaries, trajectories):
    """The N = 16 start of the nominal DAC that locks last, or one that never locks."""
    chosen = [c for c in cases if c["n"] == DIVIDER and c["draw"] == 0]
    if not chosen:
        raise PlotError(f"no cold start at N = {DIVIDER} with the nominal DAC")
    for values in chosen:
        if int(values["id"]) not in trajectories:
            raise PlotError(f"cold start {int(values['id'])} has no trajectory")

    def lateness(values):
        summary = summaries[int(values["id"])]
        return summary["locked_from"] if summary["locked"] else math.inf

    return max(chosen, key=lateness), len(chosen)


def draw(run, out):
    corner, step, cases, summaries, trajectories = read_run(run)
    values, count = pick(cases, summaries, trajectories)
    summary = summaries[int(values["id"])]
    trajectory = trajectories[int(values["id"])]
    time = trajectory["cycle"] * T_REF_US
    error = trajectory["error"] / step
    states = trajectory["state"].astype(int)
    if len(time) < 2 or not np.isfinite(error).any():
        raise PlotError(f"cold start {int(values['id'])}: no phase error in its trajectory")
    unknown = sorted(set(states) - set(STATES))
    if unknown:
        raise PlotError(f"cold start {int(values['id'])}: unknown states {unknown}")

    figure, (upper, middle, lower) = plt.subplots(
        3, 1, figsize=(6.4, 5.8), dpi=90, sharex=True, gridspec_kw={"height_ratios": [2.2, 1, 1.4]})

    # state spans
    starts = np.r_[0, np.flatnonzero(np.diff(states)) + 1]
    ends = np.r_[starts[1:], len(states) - 1]
    for index, (first, last) in enumerate(zip(starts, ends)):
        for axis in (upper, middle, lower):
            axis.axvspan(time[first], time[last], color="0.85" if index % 2 else "0.94", lw=0)
        if time[last] - time[first] > 0.05:
            upper.text((time[first] + time[last]) / 2, 1.02 + 0.09 * (index % 2),
                       STATES[states[first]], fontsize=6, ha="center", va="bottom",
                       transform=upper.get_xaxis_transform())

    upper.plot(time, error, color="tab:blue", linewidth=0.8)
    upper.axhspan(-LOCK_STEPS, LOCK_STEPS, color="tab:green", alpha=0.25, lw=0,
                  label=f"lock bound, {LOCK_STEPS} TDC steps")
    upper.set_yscale("symlog", linthresh=4, linscale=0.6)
    upper.set_yticks(TICKS, [f"{tick:g}" for tick in TICKS])
    upper.minorticks_off()
    upper.set_ylabel("phase error\n(TDC steps)")
    middle.step(time, trajectory["band"], where="post", color="tab:purple")
    middle.set_ylabel("band")
    middle.set_ylim(-1, 16)
    middle.set_yticks([0, 8, 15])
    lower.step(time, trajectory["code"], where="post", color="tab:orange")
    lower.set_ylabel("DAC code")
    lower.set_ylim(-30, 1053)
    lower.set_yticks([0, 512, 1023])
    lower.set_xlabel("time from enable (us)")

    if summary["locked"] and summary["locked_from"] >= 0:
        locked = (summary["locked_from"] + 1) * T_REF_US
        label = f"lock at {locked:.2f} us"
    else:
        locked, label = None, "no lock"
    for axis in (upper, middle, lower):
        if locked is not None:
            axis.axvline(locked, color="tab:red", linewidth=1)
        axis.axvline(LOCK_LIMIT_US, color="0.3", linestyle="--", linewidth=0.8)
        axis.grid(linewidth=0.3)
    upper.plot([], [], color="tab:red", label=label)
    upper.plot([], [], color="0.3", linestyle="--", label=f"{LOCK_LIMIT_US:g} us limit")
    upper.legend(fontsize=6, loc="lower right")
    lower.set_xlim(0, time[-1])

    start_ps = values["start"] * 1e12
    figure.suptitle(f"Cold start at N = {DIVIDER}, model, corner {corner}, start phase "
                    f"{start_ps:.0f} ps\n(last to lock of the {count} starting phases with the "
                    f"nominal DAC; TDC step {step * 1e12:.2f} ps)", fontsize=8)
    stamp(figure, "benches/plot_cold_start.py", Path(run) / "cold" / "trajectory.txt")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out)


if __name__ == "__main__":
    command("plot_cold_start", __doc__, ROOT / "doc" / "cold_start.png", draw, sys.argv)
