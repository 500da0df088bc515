#!/usr/bin/env python3
"""Tuning range and band overlap of the ring on transistors at one corner (bench `ring`).

At the three process corners the bench reads every band at codes 0, 512 and 1023. At a corner whose
passives, wire or lane loads or supply differ from its process corner's (the crossings that CI
judges on a single range row) it reads the two outer bands only, which give the range, unless
OLIPHASE_RING_BANDS=all asks for every band, as make crossings and make wire2 do.
"""

import csv
import math
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from oliphase.bench import BenchError, Corner, cpu_seconds, fail, figure, note  # noqa: E402
from oliphase.ringsweep import RingSweep, SweepError  # noqa: E402
from oliphase.spice import SimulationError  # noqa: E402

BANDS = 16
CODES = (0, 512, 1023)
POINTS = [(band, code) for band in range(BANDS) for code in CODES]
OUTER = [(band, code) for band in (BANDS - 1, 0) for code in CODES]
LIMITS = ROOT / "signoff/oliphase.limits.toml"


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


def off_corner(corner, limits=LIMITS):
    """Whether CORNER's parameters or supply differ from those of the corner of its process in
    LIMITS. The temperature is left out, since the range rows set it themselves."""
    corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    process = corner.params.get("process")
    base = [entry for entry in corners if entry.get("process") == process]
    if len(base) != 1:
        raise TableError(f"{limits} has {len(base)} corners of process {process!r}, one needed")
    for key, value in base[0].get("params", {}).items():
        if key not in corner.params:
            raise TableError(f"parameter {key} of corner {base[0]['name']} was not given")
        if not math.isclose(float(corner.params[key]), float(value), rel_tol=1e-9):
            return True
    return not math.isclose(corner.vdd, float(base[0]["vdd"]), rel_tol=1e-9)


def range_figures(table):
    """Lowest and highest frequency from the outer bands at codes 0, 512 and 1023, nothing else."""
    if sorted(table) != sorted(OUTER):
        raise TableError(f"the outer bands at codes {CODES} are needed, {len(table)} points given")
    for (band, code), value in table.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TableError(f"band {band} code {code}: {value!r} is not a frequency")
    return {"fmin_ghz": min(table.values()) / 1e9, "fmax_ghz": max(table.values()) / 1e9}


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
    every_band = os.environ.get("OLIPHASE_RING_BANDS") == "all" or not off_corner(corner)
    points = POINTS if every_band else OUTER
    sweep = RingSweep(corner, corner.folder / "ring")
    readings = sweep.measure(points)
    note(f"{sweep.runs} runs for {len(points)} points, corner {corner.name}, {corner.temp:g} C")
    for run, reason in sweep.repeats:
        note(f"run {run} repeated: {reason}")

    table = {p: r.frequency for p, r in readings.items()}
    if every_band:
        write_csv(corner.folder / "ring.csv", readings, corner)
        for name, value in figures(table).items():
            figure(name, value)
    else:
        note("outside the process corners only bands 0 and 15 are read, for the range; "
             "overlap and order are read at the process corners")
        for name, value in range_figures(table).items():
            figure(name, value)
    figure("top_v", readings[0, 1023].top_voltage)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SweepError, SimulationError, TableError) as error:
        fail(str(error))
