#!/usr/bin/env python3
"""Draw the ring's sixteen bands from a ring bench run's ring.csv.

usage: python3 benches/plot_tuning.py RUN_FOLDER_OR_CSV [PNG]
"""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.plot_png import PlotError, command, save, stamp  # noqa: E402

COLUMNS = ["band", "code", "frequency_ghz", "top_v", "corner", "temp_c", "cwire_ff"]


def read_bands(path):
    """Bands as {band: [(code, GHz), ...]} and the run's (corner, temp_c, cwire_ff)."""
    path = Path(path)
    if path.is_dir():
        path = path / "ring.csv"
    if not path.is_file():
        raise PlotError(f"no ring table at {path}")
    with open(path, newline="") as source:
        rows = list(csv.reader(source))
    if not rows or rows[0] != COLUMNS:
        raise PlotError(f"{path}: header {rows[0] if rows else None}, expected {COLUMNS}")
    bands, runs = {}, set()
    for number, row in enumerate(rows[1:], start=2):
        try:
            band, code, ghz = int(row[0]), int(row[1]), float(row[2])
            run = (row[4], float(row[5]), float(row[6]))
        except (ValueError, IndexError) as error:
            raise PlotError(f"{path}, line {number}: {row} ({error})") from error
        if not math.isfinite(ghz) or ghz <= 0:
            raise PlotError(f"{path}, line {number}: {ghz} is not a frequency")
        bands.setdefault(band, []).append((code, ghz))
        runs.add(run)
    if sorted(bands) != list(range(16)) or any(len(points) != 3 for points in bands.values()):
        raise PlotError(f"{path}: expected 16 bands at three codes each")
    if len(runs) != 1:
        raise PlotError(f"{path}: rows from {len(runs)} runs")
    return {band: sorted(points) for band, points in bands.items()}, runs.pop()


def draw(bands, run, source, out):
    corner, temp, cwire = run
    figure, axes = plt.subplots(figsize=(6, 4.2), dpi=90)
    colours = plt.get_cmap("viridis")
    for band, points in sorted(bands.items()):
        codes, ghz = zip(*points)
        axes.plot(codes, ghz, marker="o", markersize=3, linewidth=1, color=colours(band / 15),
                  label=str(band))
    for limit in (2.5, 5.0):
        axes.axhline(limit, color="0.5", linewidth=0.8, linestyle="--")
        axes.text(1023, limit, f"{limit:g} GHz ", fontsize=6, color="0.3", ha="right",
                  va="bottom")
    axes.set_xlabel("DAC code")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_xticks([0, 512, 1023])
    axes.set_title(f"Ring bands, bench ring on the transistor schematic\n"
                   f"corner {corner}, {temp:g} C, cwire {cwire:g} fF", fontsize=10)
    axes.legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="upper left",
                bbox_to_anchor=(1.01, 1.0))
    axes.grid(linewidth=0.3)
    stamp(figure, "benches/plot_tuning.py", source)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out)


def read_and_draw(source, out):
    bands, run = read_bands(source)
    draw(bands, run, source, out)


if __name__ == "__main__":
    command("plot_tuning", __doc__, "doc/tuning_bands.png", read_and_draw, sys.argv)
