#!/usr/bin/env python3
"""Tuning range and band overlap of the ring on transistors at one corner (bench `ring`)."""

import csv
import math
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from oliphase.bench import BenchError, Corner, cpu_seconds, fail, figure, note  # noqa: E402
from oliphase.ringsweep import RingSweep, SweepError  # noqa: E402
from oliphase.spice import SimulationError  # noqa: E402

BANDS = 16
CODES = (0, 512, 1023)
POINTS = [(band, code) for band in range(BANDS) for code in CODES]


class TableError(ValueError):
    pass


def check_table(table):
    """Every band at codes 0, 512 and 1023, each a finite frequency above zero, and nothing else."""
    missing = [point for point in POINTS if point not in table]
    if missing:
        raise TableError(f"{len(missing)} points missing, first band {missing[0][0]} code {missing[0][1]}")
    extra = sorted(set(table) - set(POINTS))
    if extra:
        raise TableError(f"unexpected points such as band {extra[0][0]} code {extra[0][1]}")
    for (band, code), value in table.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TableError(f"band {band} code {code}: {value!r} is not a frequency")


def overlaps(table):
    """Overlap of bands b and b + 1 as a share of their step at mid-code, in %, for b = 0 to 14.

    Band b + 1 is the slower one. A pair in the wrong order has a negative step, so its overlap
    reads negative."""
    check_table(table)
    shares = []
    for band in range(BANDS - 1):
        common = table[band + 1, 1023] - table[band, 0]
        step = table[band, 512] - table[band + 1, 512]
        if step == 0:
            raise TableError(f"bands {band} and {band + 1} are equal at code 512")
        shares.append(100 * common / step)
    return shares


def figures(table):
    check_table(table)
    shares = overlaps(table)
    worst = min(range(len(shares)), key=shares.__getitem__)
    monotonic = all(table[b, 512] > table[b + 1, 512] for b in range(BANDS - 1))
    return {
        "fmin_ghz": min(table.values()) / 1e9,
        "fmax_ghz": max(table.values()) / 1e9,
        "overlap_min_pct": shares[worst],
        "overlap_worst_band": worst,
        "bands_monotonic": int(monotonic),
    }


def write_csv(path, readings, corner):
    cwire = float(corner.params.get("cwire", "nan")) * 1e15
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "code", "frequency_ghz", "top_v", "corner", "temp_c", "cwire_ff"])
        for band, code in POINTS:
            reading = readings[band, code]
            writer.writerow([band, code, f"{reading.frequency / 1e9:.6f}", f"{reading.top_voltage:.5f}",
                             corner.name, f"{corner.temp:g}", f"{cwire:g}"])


def main():
    corner = Corner.from_environment()
    sweep = RingSweep(corner, corner.folder / "ring")
    readings = sweep.measure(POINTS)
    write_csv(corner.folder / "ring.csv", readings, corner)
    note(f"{sweep.runs} runs for {len(POINTS)} points, corner {corner.name}, {corner.temp:g} C")
    for run, reason in sweep.repeats:
        note(f"run {run} repeated: {reason}")

    for name, value in figures({p: r.frequency for p, r in readings.items()}).items():
        figure(name, value)
    figure("top_v", readings[0, 1023].top_voltage)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SweepError, SimulationError, TableError) as error:
        fail(str(error))
