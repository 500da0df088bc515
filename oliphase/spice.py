"""Running ngspice decks in their own folders and reading what they wrote."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


# (deck path, CPU seconds) of every finished run of this process, for a bench's profile
history = []


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Lines of an ngspice log that void a run even when ngspice exits with 0
FATAL = re.compile(
    r"(^\s*error\b|^\s*fatal|timestep too small|simulation interrupted|"
    r"singular matrix|could not find|unknown subckt|no such vector|"
    r"can't find|cannot open|aborted|too many iterations)",
    re.IGNORECASE,
)


def spiceinit(folder):
    """One thread, and the kit's BSIM-CMG compiled model."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    model = Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
    if not model.is_file():
        raise SimulationError(f"BSIM-CMG model not found at {model}")
    Path(folder, ".spiceinit").write_text(f"set num_threads=1\nosdi {model}\n")


def run(deck, folder, name="run", timeout=None, tolerate=None):
    """Write deck text to FOLDER/NAME.sp, run ngspice there, return the log text.

    Raises SimulationError on a non-zero exit, a time-out or a fatal line in the log. TOLERATE is a
    pattern of fatal-looking lines that a deck checks by itself (a solve that it repeats).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    before = _children_cpu()
    try:
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path} ran past {timeout} s") from error
    history.append((path, _children_cpu() - before))
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exit {result.returncode}, see {log}")
    for line in text.splitlines():
        if FATAL.search(line) and not (tolerate and re.search(tolerate, line)):
            raise SimulationError(f"{path}: '{line.strip()}' in {log}")
    return text


def read_table(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) as a dict of arrays.

    NAMES lists the vectors expected after 'time'; a missing file, header or value fails.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no table {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"empty table {path}")
    header = lines[0].split()
    wanted = ["time"] + [name.lower() for name in names]
    if [h.lower() for h in header] != wanted:
        raise SimulationError(f"{path}: header {header}, expected {wanted}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(wanted) or len(data) < 2:
        raise SimulationError(f"{path}: {data.shape} values, expected {len(wanted)} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SimulationError(f"{path}: time runs backwards")
    # ngspice writes a breakpoint twice at one time: keep the later point
    data = data[np.append(np.diff(data[:, 0]) > 0, True)]
    return {name: data[:, column] for column, name in enumerate(["time"] + list(names))}


def check_end(table, t_end, tolerance=1e-12):
    """A run that stopped early can still exit 0: its last point must reach t_end."""
    last = table["time"][-1]
    if last < t_end - tolerance:
        raise SimulationError(f"run stopped at {last:.4e} s, before {t_end:.4e} s")


def measures(text):
    """Every 'name = number' that a deck printed, the last one winning; 'failed' fails."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)", text, re.MULTILINE):
        name, value = match.group(1).lower(), match.group(2)
        if value.lower() == "failed":
            raise SimulationError(f"measure {name} failed")
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def read_raw(path):
    """Every vector of a real rawfile from ngspice's write, ASCII or binary, as a dict of arrays.

    Names are kept as ngspice wrote them, lowercased. A missing file, a header that does not match
    its values, or a value that is not finite fails.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no rawfile {path}")
    data = path.read_bytes()
    binary = data.find(b"\nBinary:\n")
    ascii_values = data.find(b"\nValues:\n")
    if binary < 0 and ascii_values < 0:
        raise SimulationError(f"{path}: no values")
    end = binary if binary >= 0 else ascii_values
    lines = data[:end].decode(errors="replace").splitlines()
    header = {}
    names = []
    for k, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [entry.split()[1].lower() for entry in lines[k + 1:] if entry.strip()]
            break
        header[key] = value.strip()
    try:
        points = int(header["No. Points"])
        if len(names) != int(header["No. Variables"]) or not names:
            raise ValueError(f"{len(names)} names for {header['No. Variables']} variables")
        if header.get("Flags", "real").split()[0] != "real":
            raise ValueError(f"flags {header['Flags']}")
        if binary >= 0:
            values = np.frombuffer(data[binary + len(b"\nBinary:\n"):], dtype="<f8")
            values = values.reshape(points, len(names))
        else:
            fields = data[ascii_values + len(b"\nValues:\n"):].split()
            # each point is its index followed by one value a variable
            values = np.array(fields, dtype=float).reshape(points, len(names) + 1)[:, 1:]
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path}: values do not match the header ({error})") from error
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path}: a value is not finite")
    return {name: values[:, j] for j, name in enumerate(names)}
