"""Output current of the DAC at every code, on transistors, for the nominal draw and seeds."""

from dataclasses import dataclass, field

import numpy as np

from oliphase import mismatch, spice

BITS = 10
CODES = 1 << BITS
SEEDS = range(1, 17)
RING_TOP = 0.41             # V, ring top at 5 GHz, typical corner
DAC = "xdac"

# pass switch of each bit, below the DAC instance
PASSES = [f"npass{bit}" for bit in range(BITS)]


class StepsError(RuntimeError):
    pass


def switch_matrix():
    """Which bit steers its cell into iring at each code, as a 1024 by 10 array."""
    return ((np.arange(CODES)[:, None] >> np.arange(BITS)) & 1).astype(bool)


def cell_units():
    return 1 << np.arange(BITS)


@dataclass
class Draw:
    seed: object            # None for the nominal draw
    base: float             # A, the output with every bit clear
    cells: np.ndarray       # A, each bit's current with the bit set
    ring: float = 0.0       # A, what the ring source took at the solved code

    def currents(self):
        """Output current at every code 0 to 1023 by superposition of the cells, A."""
        return self.base + switch_matrix() @ self.cells


@dataclass
class Steps:
    corner: str
    nominal: Draw
    draws: dict = field(default_factory=dict)
    ring_top: float = RING_TOP
    nodes: dict = field(default_factory=dict)      # nominal solution at code 1023, V

    @property
    def base(self):
        return self.nominal.base

    @property
    def lsb(self):
        return float(np.sum(self.nominal.cells)) / (CODES - 1)

    def currents(self, seed=None):
        return (self.nominal if seed is None else self.draws[seed]).currents()

    def steps(self, seed=None):
        """Step from each code to the next in nominal LSB; entry k is the step from k to k + 1."""
        return np.diff(self.currents(seed)) / self.lsb


def device_name(path):
    """ngspice's name of a device below the DAC: every subcircuit level takes the device letter."""
    parts = [DAC] + path.split(".")
    return "n." + ".n.".join(parts[:-1]) + "." + parts[-1]


def circuit(ring_top):
    lines = ["vsup vdd 0 {vdd}", f"vring ring 0 {ring_top}",
             "vsettle settlein 0 0",
             "Xsettle vdd 0 settlein settle logic_driver",
             "Xbias vdd 0 settle vbp bias",
             f"{DAC} vdd 0 vbp {' '.join(f'd{bit}' for bit in range(BITS))} ring dac"]
    for bit in range(BITS):
        lines += [f"vc{bit} c{bit} 0 0", f"Xd{bit} vdd 0 c{bit} d{bit} logic_driver"]
    return lines


def code_lines(code, vdd):
    # the logic drivers invert, so a set bit is a low source
    return [f"alter vc{bit} dc = {0 if (code >> bit) & 1 else vdd:g}" for bit in range(BITS)]


def offset_lines(devices, seed):
    if seed is None:
        values = {path: 0.0 for path, _ in devices}
    else:
        values = mismatch.draw(devices, seed)
    return [f"alter {device_name(path)} delvtrand = {value:.6e}" for path, value in values.items()]


def deck(corner, body, ring_top, nodesets=None, reltol=1e-6, ramp=False):
    """Control BODY on the bench circuit, from NODESETS where given.

    One LSB is 0.03% of the output, so points are solved to a reltol of 1e-6. A fresh operating
    point at that tolerance fails now and then, so the start is solved to 1e-4 and every point
    then starts from its node voltages. The transient fallback of the operating point is off,
    because its source currents were once seen to be no solution. RAMP turns it on for a start
    that gmin and source stepping could not solve, since a start only seeds the points.
    """
    lines = [f"* oliphase DAC output currents at {corner.name}",
             f".include {corner.header}", f".include {corner.netlist}"] + circuit(ring_top)
    lines += [f".nodeset v({node})={value:.9g}" for node, value in (nodesets or {}).items()]
    fallback = "optran 1 1 1 10p 20n 5n" if ramp else "optran 1 1 1 0 1u 0"
    lines += [".control", f"option klu reltol={reltol:g}", fallback]
    return "\n".join(lines + body + [".endc", ".end", ""])


def run(text, folder, name, outputs):
    """Run a deck that prints into OUTPUTS in FOLDER, after removing old ones.

    On a fresh operating point KLU's gmin stepping now and then warns of a singular matrix at an
    internal node and goes on to a solution, so that warning alone is let through. A point that
    never solves still ends the run with an error.
    """
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    spice.run(text, folder, name, tolerate=r"Warning: singular matrix:\s+check node")


def table(path):
    """'name = number' and '@point N' lines of a file that ngspice printed into, in order."""
    if not path.is_file():
        raise StepsError(f"no {path}")
    found = []
    for line in path.read_text().splitlines():
        fields = line.split(" = ") if not line.startswith("@point ") else ["@point", line[7:]]
        try:
            found.append((fields[0].strip().lower(), float(fields[1])))
        except (IndexError, ValueError) as error:
            raise StepsError(f"{path}: unparsed line '{line}'") from error
    return found


def node_voltages(path):
    found = {name: value for name, value in table(path)
             if "#" not in name and not name.startswith(("@", "i("))}
    if "vbp" not in found or "ring" not in found:
        raise StepsError(f"{path} holds no node voltages")
    return found


def probes():
    return [f"@{device_name(path)}[ids]" for path in PASSES] + ["i(vring)"]


def records(path, count):
    """Probe values of each point in a file, checked for order and for every probe."""
    result = []
    for name, value in table(path):
        if name == "@point":
            if value != len(result):
                raise StepsError(f"{path}: point {value:g} out of order")
            result.append({})
        elif result:
            result[-1][name] = value
        else:
            raise StepsError(f"{path}: a value before the first point")
    if len(result) != count:
        raise StepsError(f"{path}: {len(result)} of {count} operating points were printed")
    for number, record in enumerate(result):
        missing = [name for name in probes() if name not in record]
        if missing:
            raise StepsError(f"{path}: point {number} lacks {missing[0]}")
    return [[record[name] for name in probes()] for record in result]


def point_lines(number, output):
    return ["op", f'echo "@point {number}" >> {output}', f"print {' '.join(probes())} >> {output}"]


def dac_devices(corner):
    devices = mismatch.transistors(mismatch.read(corner.netlist), "dac")
    multipliers = dict(devices)
    missing = [path for path in PASSES if path not in multipliers]
    if missing:
        raise StepsError(f"the DAC has no device {missing[0]}")
    return devices, multipliers


def draws_of(values, multipliers, seeds):
    """Draws from probe records at code 1023.

    PMOS drain currents are negative into iring, and ids is per unit of m. The base is what the ring
    source takes beyond the bits, so it holds the gate leakage into iring too.
    """
    result = []
    for seed, record in zip(seeds, values):
        cells = -np.array(record[:-1]) * np.array([multipliers[path] for path in PASSES])
        result.append(Draw(seed, record[-1] - float(np.sum(cells)), cells, record[-1]))
    return result


def solve(corner, code, seeds, ring_top, name, hints=None):
    """Draws of SEEDS (None is the nominal draw) with CODE set, each from the nominal solution,
    and that solution's node voltages.

    A fresh start at ff once failed at code 768 through gmin and source stepping, so a start
    after the first one is seeded with HINTS, the node voltages of an earlier solution."""
    devices, multipliers = dac_devices(corner)
    folder = corner.folder / "dac_steps"
    folder.mkdir(parents=True, exist_ok=True)

    # At ff, -40 C with the passives 20% high, gmin and source stepping both failed on the start
    # at code 511 (singular at the bias's settle inverter), so a second try ramps the supplies.
    start = f"{name}_nodes.txt"
    start_body = code_lines(code, corner.vdd) + ["op", f"print all > {start}"]
    try:
        run(deck(corner, start_body, ring_top, hints, reltol=1e-4), folder, f"{name}_start", [start])
    except spice.SimulationError:
        run(deck(corner, start_body, ring_top, hints, reltol=1e-4, ramp=True), folder,
            f"{name}_start_ramped", [start])
    nodesets = node_voltages(folder / start)

    output = f"{name}.txt"
    body = code_lines(code, corner.vdd)
    for number, seed in enumerate(seeds):
        body += offset_lines(devices, seed) + point_lines(number, output)
    run(deck(corner, body, ring_top, nodesets), folder, name, [output])
    return draws_of(records(folder / output, len(seeds)), multipliers, seeds), nodesets


def measure(corner, seeds=SEEDS, ring_top=RING_TOP):
    """Base and bit currents of the nominal draw and of each seed at CORNER.

    Every bit is read from the drain current of its pass switch at code 1023. iring is held at
    ring_top, so the cells share only vdd and vbp, and superposition_error gives what that leaves
    out.
    """
    name = "cells" if ring_top == RING_TOP else f"cells_{round(ring_top * 1000)}mv"
    found, nodes = solve(corner, CODES - 1, [None] + list(seeds), ring_top, name)
    return Steps(corner.name, found[0], {draw.seed: draw for draw in found[1:]}, ring_top, nodes)


def direct(corner, codes, seed=None, ring_top=RING_TOP, hints=None):
    """Output current at each of CODES solved with the code set (the ring source's current), A."""
    solved = [solve(corner, code, [seed], ring_top, f"direct{code}", hints)[0][0]
              for code in codes]
    return np.array([draw.ring for draw in solved])


def superposition_error(steps, corner, codes, seed=None):
    """Largest distance between solved and superposed output currents at CODES, in LSB."""
    solved = direct(corner, codes, seed, steps.ring_top, steps.nodes or None)
    superposed = steps.currents(seed)[np.asarray(codes)]
    return float(np.max(np.abs(solved - superposed)) / steps.lsb)


def figures(steps, carries=(255, 511, 767)):
    """Step figures over the seeds, in LSB: at each carry k (the step from k to k + 1), every code.

    Needs at least two seeds. unit_sigma is the spread of each bit's error over the nominal bit,
    scaled by the square root of its units to one unit's.
    """
    seeds = sorted(steps.draws)
    if len(seeds) < 2:
        raise StepsError(f"{len(seeds)} seeds, at least two are needed for a spread")
    rows = np.array([steps.steps(seed) for seed in seeds])
    found = {"nominal": {carry: float(steps.steps()[carry]) for carry in carries},
             "max": {carry: float(np.max(rows[:, carry])) for carry in carries},
             "min": {carry: float(np.min(rows[:, carry])) for carry in carries},
             "sigma": {carry: float(np.std(rows[:, carry], ddof=1)) for carry in carries},
             "step_max": float(np.max(rows)), "step_min": float(np.min(rows))}
    nominal = steps.nominal.cells
    errors = np.array([(steps.draws[seed].cells / nominal - 1) * np.sqrt(cell_units())
                       for seed in seeds])
    found["unit_sigma"] = float(np.std(errors, ddof=1))
    return found
