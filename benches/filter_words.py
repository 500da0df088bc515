#!/usr/bin/env python3
"""TDC words of the model's locked loop at every corner, for the filter's cycle-exact test
(writes tests/cases/filter_words_<corner>.json; make filter-words)."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oliphase import model_run  # noqa: E402
from oliphase.model_run import RECORD_TRAJECTORY, case  # noqa: E402

CORNERS = ("tt", "ss", "ff")
WORDS = 4096
CYCLES = 2000 + WORDS


def record(corner, folder):
    parameters = model_run.Parameters.load(ROOT / "tests" / "cases" / f"model_{corner}.json")
    values = case(id=0, n=16, cycles=CYCLES, noise=1, seed=16, record=RECORD_TRAJECTORY)
    results = model_run.run(parameters, [values], folder / corner, trajectory=True)
    summary = results.summaries[0]
    trajectory = results.trajectories[0]
    start = int(summary["locked_from"])
    if summary["locked"] != 1 or start < 0 or start + WORDS > len(trajectory["taps"]):
        raise model_run.ModelError(f"{corner}: the model did not lock in time for {WORDS} words")
    words = [[int(trajectory[name][cycle]) for name in ("taps", "lead", "sat")]
             for cycle in range(start, start + WORDS)]
    return {"corner": corner, "kp": int(summary["kp_reg"]), "ki": int(summary["ki_reg"]),
            "preset": int(trajectory["code"][start]), "words": words}


def main():
    folder = ROOT / "build" / "filter_words"
    for corner in CORNERS:
        data = record(corner, folder)
        data["generated"] = "benches/filter_words.py (make filter-words), from the model's logic in lock"
        path = ROOT / "tests" / "cases" / f"filter_words_{corner}.json"
        path.write_text(json.dumps(data, separators=(",", ":")) + "\n")
        print(f"{path}: {len(data['words'])} words, kp {data['kp']}, ki {data['ki']}")


if __name__ == "__main__":
    main()
