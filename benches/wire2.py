#!/usr/bin/env python3
"""Ring, phases, TDC, model and loop benches at doubled wire load (make wire2).

usage: python3 benches/wire2.py run|report
"""

import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oliphase.wire2 import (BENCHES, CORNERS, CWIRE, Wire2Error, document, read_run,  # noqa: E402
                            stretch_rows)

CONFIG = Path("signoff/oliphase.toml")
TREE = Path("build/wire2")
DOC = Path("doc/wire2.rst")

# Longest first, so that the loop runs do not start last
ORDER = ("loop", "model", "ring", "phases", "tdc")


def selected(variable, known):
    names = os.environ.get(variable, "").split() or list(known)
    if unknown := [name for name in names if name not in known]:
        raise Wire2Error(f"{variable}: unknown {', '.join(unknown)} "
                         f"(choose from {', '.join(known)})")
    return names


def job_count():
    try:
        jobs = int(os.environ.get("WIRE2_JOBS", "4"))
    except ValueError:
        raise Wire2Error(f"WIRE2_JOBS={os.environ['WIRE2_JOBS']!r} is not a count") from None
    if jobs < 1:
        raise Wire2Error(f"WIRE2_JOBS={jobs}")
    return min(jobs, os.cpu_count() or 1)


def simulate(bench, corner):
    """One signoff sim run into TREE/BENCH_CORNER, its log ending with exit status and wall time."""
    name = f"{bench}_{corner}"
    # One core a run, so that WIRE2_JOBS bounds the load
    line = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--at", f"cwire={CWIRE:g}",
            "--out", str(TREE / name), "-j", "1"]
    log = TREE / f"{name}.log"
    print(f"start {name}", flush=True)
    start = time.monotonic()
    with open(log, "w") as output:
        output.write(f"$ {' '.join(line)}\n")
        output.flush()
        try:
            status = subprocess.run(line, stdout=output, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            output.write(f"{error}\n")
            status = 127
        wall = time.monotonic() - start
        output.write(f"exit {status} after {wall:.1f} s\n")
    print(f"done {name}: exit {status} after {wall:.0f} s", flush=True)
    return name


def run_all():
    benches = selected("WIRE2_BENCHES", BENCHES)
    corners = selected("WIRE2_CORNERS", CORNERS)
    pairs = [(bench, corner) for bench in ORDER if bench in benches for corner in corners]
    TREE.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=job_count()) as pool:
        list(pool.map(lambda pair: simulate(*pair), pairs))


def report():
    """Write DOC from TREE and the nominal run, and return 1 when a run failed or could not be
    read, or anything the document needs is missing."""
    nominal = Path(os.environ.get("NOMINAL", "build/signoff/oliphase"))
    stretch = stretch_rows(CONFIG)
    runs = {(bench, corner): read_run(TREE, bench, corner, stretch)
            for bench in BENCHES for corner in CORNERS}
    text, problems = document(nominal, TREE, runs)
    DOC.write_text(text)
    print(f"wrote {DOC}")
    for run in runs.values():
        for verdict in run.verdicts:
            if verdict.verdict == "missed":
                kind = "stretch row missed" if verdict.stretch else "missed"
                print(f"{kind}: {verdict.row} = {verdict.value} {verdict.unit} in {run.name}")
    for problem in problems:
        print(f"problem: {problem}")
    return 1 if problems else 0


def main(argv):
    if len(argv) != 2 or argv[1] not in ("run", "report"):
        raise Wire2Error(__doc__.strip().splitlines()[-1])
    if argv[1] == "run":
        run_all()
    return report()


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (Wire2Error, OSError, tomllib.TOMLDecodeError) as error:
        print(f"wire2: {error}", file=sys.stderr)
        sys.exit(2)
