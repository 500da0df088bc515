"""Threshold offsets drawn by the project's one mismatch convention.

Every transistor instance gets its own BSIM-CMG delvtrand from a Gaussian of 15 mV / sqrt(m). An
instance with multiplier m stands for m devices, so its offset averages over them. Its fin count does
not reduce the offset, because a many-fin transistor is one device.
"""

import math
import re
from pathlib import Path

import numpy as np

SIGMA_V = 0.015


class NetlistError(ValueError):
    pass


def sigma(multiplier):
    if not multiplier >= 1:
        raise ValueError(f"multiplier {multiplier} is below 1")
    return SIGMA_V / math.sqrt(multiplier)


def _logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]\s|\s[;$]$|^[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: '{raw}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def subcircuits(text):
    """Each subcircuit of a netlist as (ports, body lines, nested); nested definitions are taken out
    and marked, because ngspice names their devices differently."""
    found = {}
    stack = []
    for line in _logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"unnamed subcircuit: '{line}'")
            ports = [f for f in fields[2:] if "=" not in f]
            stack.append((fields[1], ports, []))
        elif fields[0] == ".ends":
            if not stack:
                raise NetlistError(".ends without .subckt")
            name, ports, body = stack.pop()
            found[name] = (ports, body, bool(stack))
        elif stack:
            stack[-1][2].append(line)
    if stack:
        raise NetlistError(f"subcircuit {stack[-1][0]} has no .ends")
    return found


def _multiplier(fields, line):
    for field in fields:
        if field.startswith("m="):
            try:
                value = float(field[2:])
            except ValueError as error:
                raise NetlistError(f"multiplier not a number: '{line}'") from error
            if value < 1 or value != int(value):
                raise NetlistError(f"multiplier not a whole number of devices: '{line}'")
            return int(value)
    return 1


def transistors(text, top):
    """Every transistor below subcircuit TOP as (path, m), in netlist order.

    The path is the name that ngspice's alter takes below an instance of TOP, such as
    'xphase0.nn1' for device Nn1 in instance Xphase0: the caller puts 'n.' and the instance path of
    TOP in front.
    """
    cells = subcircuits(text)
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")

    def walk(name, prefix, depth):
        if depth > 20:
            raise NetlistError(f"subcircuits nest too deep at {name}")
        result = []
        for line in cells[name][1]:
            fields = line.split()
            kind = fields[0][0]
            if kind == "n":
                result.append((prefix + fields[0], _multiplier(fields, line)))
            elif kind == "x":
                positional = [f for f in fields[1:] if "=" not in f]
                if not positional:
                    raise NetlistError(f"instance without a subcircuit: '{line}'")
                child = positional[-1]
                if child not in cells:
                    raise NetlistError(f"instance of unknown subcircuit {child}: '{line}'")
                # ngspice names the devices of a definition nested inside another in its own way,
                # so an alter line written here would miss them
                if cells[child][2]:
                    raise NetlistError(f"{child} is defined inside another subcircuit: '{line}'")
                result += walk(child, f"{prefix}{fields[0]}.", depth + 1)
        return result

    return walk(top, "", 0)


def draw(devices, seed):
    """delvtrand of each (path, m) for one sample; the same seed gives the same offsets."""
    rng = np.random.default_rng(seed)
    return {path: float(rng.normal(0.0, sigma(m))) for path, m in devices}


def alter_lines(offsets, prefix):
    """ngspice control lines that set each offset below the instance path PREFIX (such as 'xtop.')."""
    return [f"alter n.{prefix}{path} delvtrand = {value:.6e}" for path, value in offsets.items()]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    return path.read_text()
