#!/usr/bin/env python3
"""cpu_s of a plain deck bench, from the 'rusage time' line that the deck prints last."""

import os
import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)


def analysis_seconds(log_text):
    """CPU seconds of every analysis of the run; ngspice's figure is cumulative, so the last wins."""
    found = ANALYSIS.findall(log_text)
    if not found:
        raise ValueError("the log holds no 'Total analysis time' line: the deck must end with rusage time")
    value = float(found[-1])
    if not value > 0:
        raise ValueError(f"analysis time of {value} s")
    return value


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is unset")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise ValueError(f"no {log}")
    print(f"cpu_s = {analysis_seconds(log.read_text(errors='replace')):.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
