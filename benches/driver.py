#!/usr/bin/env python3
"""The C driver over DPI against the real-number model at every corner's fits (bench `driver`)."""

import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from oliphase import driver_map, driver_records, model_run  # noqa: E402
from oliphase.bench import BenchError, cpu_seconds, fail, figure, note  # noqa: E402
from oliphase.loop_model import REFERENCE_FREQUENCY  # noqa: E402
from oliphase.model_run import T_REF, case  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CASES = Path(os.environ.get("OLIPHASE_MODEL_CASES", ROOT / "tests" / "cases"))
FOLDER = ROOT / "build" / "driver_bench"
BINARY = ROOT / "build" / "driver" / "Vmodel_bench"
# Each case must outlast anything the driver does in it, since the harness ends it itself
CASE_CYCLES = 100000
LOCK_BOUND = 4000
SHORT_BOUND = 200
TIMEOUT = 600


def plan_for(parameters):
    """Cases, the harness's plan line of each, and the kind that the checks expect."""
    # the ring of logic.py's failure case, too fast for every band at N = 8
    fast = max(1.15 * 8 * REFERENCE_FREQUENCY / parameters.frequency(model_run.BANDS - 1, 0), 1.0)
    rows = [
        ("bring_up", "bring_up", dict(noise=1, seed=11, start=0.37 * T_REF)),
        ("no_clock", f"power_up 16 {LOCK_BOUND}", dict(silent_divider=1)),
        ("no_band", f"power_up 8 {LOCK_BOUND}", dict(speed=fast)),
        ("timeout", f"power_up 12 {SHORT_BOUND}", dict(noise=1, seed=12)),
    ]
    cases, lines, kinds = [], [], {}
    for identity, (kind, line, fields) in enumerate(rows):
        cases.append(case(id=identity, n=16, cycles=CASE_CYCLES, **fields))
        lines.append(line)
        kinds[identity] = kind
    return cases, lines, kinds


def run_corner(corner, parameters, folder):
    folder.mkdir(parents=True, exist_ok=True)
    cases, lines, kinds = plan_for(parameters)
    parameters.write(folder / "parameters.txt")
    model_run.write_cases(cases, folder / "cases.txt")
    (folder / "plan.txt").write_text("\n".join(lines) + "\n")
    for name in ("summary.txt", "records.txt"):
        (folder / name).unlink(missing_ok=True)
    command = [str(BINARY), "+parameters=parameters.txt", "+cases=cases.txt",
               "+summary=summary.txt", "+plan=plan.txt", "+records=records.txt"]
    model_run.execute(command, folder, TIMEOUT, "harness")
    records = driver_records.read(folder / "records.txt")
    summaries = model_run.read_summaries(folder / "summary.txt", list(kinds))
    return records, summaries, kinds


def main():
    macros = driver_map.read_header()
    problems = driver_map.compare(driver_map.read_doc(), macros)
    model_run.build("driver")
    if not BINARY.is_file():
        raise BenchError(f"no driver harness at {BINARY}")

    outcomes = []
    for corner in CORNERS:
        parameters = model_run.Parameters.load(CASES / f"model_{corner}.json")
        note(f"corner {corner}: model parameters from {CASES / f'model_{corner}.json'}")
        records, summaries, kinds = run_corner(corner, parameters, FOLDER / corner)
        outcome = driver_records.judge(corner, records, kinds, macros)
        for identity, kind in kinds.items():
            asserted = int(summaries[identity]["failures"])
            outcome.expect(asserted == 0, f"{corner}: {kind} case with {asserted} failed "
                                          "assertions of the model")
        for ok, what in outcome.checks:
            if not ok:
                note(f"FAILED: {what}")
        note(f"{corner}: {len(outcome.checks) - outcome.failures} of {len(outcome.checks)} checks "
             f"passed, relocked at N = {sorted(outcome.relocked)}")
        outcomes.append(outcome)

    failures, relocked, reported = driver_records.combine(outcomes)
    for problem in problems:
        note(f"FAILED: register map: {problem}")
    figure("failures", failures + len(problems))
    figure("relocked_dividers", relocked)
    figure("calibration_failure_reported", reported)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_run.ModelError, driver_map.MapError,
            driver_records.RecordError) as error:
        fail(str(error))
