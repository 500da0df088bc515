"""Build and run the SystemVerilog testbenches under tests/rtl."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "tests"
FILTER = [ROOT / "rtl" / f"{name}.sv"
          for name in ("tdc_decode", "arithmetic_unit", "loop_filter")]
FILTER_ALONE = [*FILTER, ROOT / "benches" / "filter_alone.sv"]
LOGIC = sorted((ROOT / "rtl").glob("*.sv"))


def _run(command, cwd, timeout):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    return result.returncode, result.stdout + result.stderr


def build_verilator(top, sources, folder=None, timing=False):
    """Compile a testbench with Verilator into build/tests/<folder> and return the executable."""
    folder = BUILD / (folder or top)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = str(min(4, os.cpu_count() or 1))
    command = (["verilator", "--binary", "-j", jobs, "--top-module", top, "-Mdir", str(folder),
                "-o", top] + (["--timing"] if timing else [])
               + [str(source) for source in sources])
    code, output = _run(command, ROOT, 900)
    (folder / "build.log").write_text(output)
    if code != 0:
        raise AssertionError(f"Verilator build of {top} failed:\n{output[-4000:]}")
    return folder / top


def build_icarus(top, sources, folder=None):
    """Compile a testbench with Icarus Verilog (-g2012) and return the vvp image."""
    folder = BUILD / (folder or top)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(s) for s in sources]
    code, output = _run(command, ROOT, 300)
    (folder / "build.log").write_text(output)
    if code != 0:
        raise AssertionError(f"Icarus build of {top} failed:\n{output[-4000:]}")
    return image


def run_bench(command, pass_line, cwd=None, timeout=600):
    """Run a bench and return its output; fail on a non-zero exit or a missing pass line."""
    code, output = _run([str(part) for part in command], cwd or ROOT, timeout)
    print(output)
    if code != 0:
        raise AssertionError(f"bench exited with {code}:\n{output[-4000:]}")
    if pass_line not in output.splitlines():
        raise AssertionError(f"bench did not print '{pass_line}':\n{output[-4000:]}")
    return output
