"""Icarus reset test of the logic top: how many outputs are unknown after reset, and whether the
logic locks again when it is enabled after a reset in the middle of a calibration."""

import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "rtl" / "logic_reset_tb.sv"
ENVIRONMENT = ROOT / "tests" / "rtl" / "loop_environment.sv"
COUNT = re.compile(r"^unknown outputs (\d+)$", re.MULTILINE)
RELOCK = re.compile(r"^lock after the second reset (-?\d+)$", re.MULTILINE)


@dataclass
class ResetResult:
    unknown: int            # outputs that were unknown at any check
    relock_cycle: int       # cycles from the second enable to lock, -1 for no lock


class ResetTestError(RuntimeError):
    """The reset test could not be built or run, or printed no count."""


def logic_sources():
    """Every module of the logic, one a file under rtl/."""
    return sorted((ROOT / "rtl").glob("*.sv"))


def unknown_outputs(sources=None, bench=BENCH, folder=None, timeout=300):
    """The number of unknown outputs of the reset test."""
    return reset_test(sources, bench, folder, timeout).unknown


def reset_test(sources=None, bench=BENCH, folder=None, timeout=300):
    """Build and run the reset bench in Icarus Verilog around the behavioural loop.

    Raises ResetTestError when a tool is missing, the build or the run fails, or the bench prints
    no count or no lock line, so that a test that cannot run never reads as zero unknown outputs.
    """
    sources = [Path(source) for source in (sources or logic_sources())]
    files = sources + [ENVIRONMENT, Path(bench)]
    for path in files:
        if not path.is_file():
            raise ResetTestError(f"missing source {path}")
    folder = Path(folder or tempfile.mkdtemp(prefix="logic_reset_"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "logic_reset.vvp"
    try:
        build = subprocess.run(["iverilog", "-g2012", "-s", "logic_reset_tb", "-o", str(image)]
                               + [str(path) for path in files],
                               capture_output=True, text=True, timeout=timeout)
        if build.returncode != 0:
            raise ResetTestError(f"iverilog failed:\n{(build.stdout + build.stderr)[-3000:]}")
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=timeout, cwd=folder)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ResetTestError(f"reset test did not run: {error}") from error
    output = run.stdout + run.stderr
    (folder / "logic_reset.log").write_text(output)
    if run.returncode != 0:
        raise ResetTestError(f"vvp exited with {run.returncode}:\n{output[-3000:]}")
    counts = COUNT.findall(output)
    relocks = RELOCK.findall(output)
    if len(counts) != 1 or len(relocks) != 1:
        raise ResetTestError(f"reset test printed no single count and lock line:\n{output[-3000:]}")
    return ResetResult(unknown=int(counts[0]), relock_cycle=int(relocks[0]))
