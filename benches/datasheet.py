#!/usr/bin/env python3
"""Results tables of doc/datasheet.rst from one signoff run and the make wire2 runs.

usage: python3 benches/datasheet.py RUN_TREE WIRE2_TREE OUTPUT
"""

import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oliphase.datasheet import DatasheetError, document  # noqa: E402
from oliphase.wire2 import Wire2Error  # noqa: E402

CONFIG = Path("signoff/oliphase.toml")


def main(argv):
    if len(argv) != 4:
        raise DatasheetError(__doc__.strip().splitlines()[-1])
    text, problems = document(Path(argv[1]), Path(argv[2]), CONFIG)
    for problem in problems:
        print(f"problem: {problem}")
    if problems:
        return 1
    Path(argv[3]).write_text(text + "\n")
    print(f"wrote {argv[3]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (DatasheetError, Wire2Error, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(2)
