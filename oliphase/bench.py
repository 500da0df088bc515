"""What a command bench needs from the sign-off tool's environment, and the figures it prints."""

import math
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    params: dict

    @classmethod
    def from_environment(cls):
        needed = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                  "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not run by the sign-off tool: {', '.join(missing)} unset")
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        params = {key[len("SIGNOFF_"):].lower(): value for key, value in os.environ.items()
                  if key.startswith("SIGNOFF_")}
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]), header, netlist,
                   Path(os.environ["SIGNOFF_DIR"]), params)


def cpu_seconds():
    """CPU time of this process and every simulation it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figure(name, value, unit_scale=1.0):
    """Print one 'name = number' line; a figure that is not finite is a failure, never printed."""
    value = float(value) * unit_scale
    if not math.isfinite(value):
        raise BenchError(f"figure {name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"# {text}", flush=True)


def fail(text):
    print(f"bench failed: {text}", file=sys.stderr, flush=True)
    sys.exit(1)
