#!/usr/bin/env python3
"""Phase spacing of the ring and its buffers at 5 GHz over 16 fixed mismatch seeds (bench `phases`)."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from oliphase import mismatch, spice  # noqa: E402
from oliphase.bench import BenchError, Corner, cpu_seconds, fail, figure, note  # noqa: E402
from oliphase.edges import crossings, frequency  # noqa: E402
from oliphase.spacing import PHASES, SpacingError, spacing_errors, worst_and_rms  # noqa: E402
from oliphase.tuning import TuningError, code_for  # noqa: E402

F_TARGET = 5e9
FREQUENCY_TOLERANCE = 0.0025
BANDS = 16
START_BAND = 2
SEEDS = range(1, 17)
TOP = ROOT / "circuits/oliphase_analog.sp"
EDGE = 20e-12
RELEASE = 0.1e-9

# Fixed 1 ps steps gave the same spacings within 0.05 ps at three times the cost, so the step is
# left to the truncation error below 4 ps. The kit's models now and then abort on one step (one
# run in 17 at ff, and far more often at 8 ps), so a run that aborts is run once more below
# RETRY_STEP and counted.
STEP = 1e-12
MAX_STEP = 4e-12
RETRY_STEP = 2e-12

# Every measured run starts from the nominal ring's state 1 ns after its release, and with 1 ps
# steps its spacings then hold within 0.03 ps from the first cycle on. At 4 ps they scatter by
# about 0.07 ps from cycle to cycle, so three cycles are averaged.
SNAPSHOT_TIME = 1.0e-9
SNAPSHOT_POINTS = 5
WINDOW_START = 0.05e-9
CYCLES = 3
STOP = WINDOW_START + (CYCLES + 1.5) / F_TARGET
SEARCH_STOP = 1.0e-9
SEARCH_START = 0.4e-9

PHASE_VECTORS = [f"v(ph{k})" for k in range(PHASES)]
TOP_NODE = "v(xbench.xtop.iring)"
VECTORS = PHASE_VECTORS + [TOP_NODE]

# sensitivity table: one instance of each class on node 1, and how many the phase generator holds
CLASSES = [
    ("main inverter NMOS", "xtop.xring.nn1", 8),
    ("main inverter PMOS", "xtop.xring.np1", 8),
    ("keeper NMOS", "xtop.xring.nkn1", 8),
    ("keeper PMOS", "xtop.xring.nkp1", 8),
    ("reset NMOS on p0", "xtop.xring.nrn0", 1),
    ("reset NMOS dummy", "xtop.xring.nrn1", 7),
    ("reset PMOS on p4", "xtop.xring.nrp4", 1),
    ("reset PMOS dummy", "xtop.xring.nrp1", 7),
    ("reset inverter NMOS", "xtop.xring.nin", 1),
    ("reset inverter PMOS", "xtop.xring.nip", 1),
    ("bank switch, bit 0", "xtop.xbank1.n0", 8),
    ("bank switch, bit 1", "xtop.xbank1.n1", 8),
    ("bank switch, bit 2", "xtop.xbank1.n2", 8),
    ("bank switch, bit 3", "xtop.xbank1.n3", 8),
    ("phase buffer input NMOS", "xtop.xphase1.nn1", 8),
    ("phase buffer input PMOS", "xtop.xphase1.np1", 8),
    ("phase buffer output NMOS", "xtop.xphase1.nn2", 8),
    ("phase buffer output PMOS", "xtop.xphase1.np2", 8),
    ("tap buffer input NMOS", "xtop.xtap1.nn1", 8),
    ("tap buffer input PMOS", "xtop.xtap1.np1", 8),
    ("tap buffer output NMOS", "xtop.xtap1.nn2", 8),
    ("tap buffer output PMOS", "xtop.xtap1.np2", 8),
    ("tap dummy NMOS", "xtop.ndummy1n", 7),
    ("tap dummy PMOS", "xtop.ndummy1p", 7),
]
SENSITIVITY_STEP = 0.010


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def generator(folder, top=TOP, drop=("Xtdc ",), name="phase_generator"):
    """The analog top without its TDC (and whatever else DROP lists), as subcircuit NAME."""
    lines = [line for line in Path(top).read_text().splitlines() if not line.startswith(drop)]
    text = "\n".join(lines).replace("oliphase_analog", name)
    if "Xring " not in text or f".ends {name}" not in text:
        raise BenchError(f"{top} does not hold the expected top")
    path = Path(folder) / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + "\n")
    return path


def bench_circuit(vdd, band, code, part="phase_generator", release=True):
    """Every logic input through its output cell, the divider held in reset, and a lane load on
    every phase. The ring's reset is released at RELEASE, or held low from the start for a run that
    starts from a running ring. The TDC's nets are tied to ground."""
    lines = [".subckt phase_bench vdd vss " + " ".join(f"ph{k}" for k in range(PHASES))]

    def driven(node, level):
        # the output cell inverts, so the source gives the complement
        if isinstance(level, (int, float)):
            source = f"{(1 - level) * vdd:g}"
        else:
            source = "PWL(" + " ".join(f"{t:.6g} {(1 - v) * vdd:g}" for t, v in level) + ")"
        lines.extend([f"V{node} {node}_n vss {source}",
                      f"X{node}_cell vdd vss {node}_n {node} logic_driver"])

    for k, bit in enumerate(bits(code, 10)):
        driven(f"d{k}", bit)
    for k, bit in enumerate(bits(band, 4)):
        driven(f"b{k}", bit)
    for k, bit in enumerate(bits(16, 5)):
        driven(f"n{k}", bit)
    driven("settle", 0)
    driven("div_rst", 1)
    driven("ring_rst", [(0, 1), (RELEASE, 1), (RELEASE + EDGE, 0)] if release else 0)

    ports = (["vdd", "vss", "vss", "settle", "ring_rst", "div_rst"]
             + [f"d{k}" for k in range(10)] + [f"b{k}" for k in range(4)]
             + [f"n{k}" for k in range(5)] + [f"ph{k}" for k in range(PHASES)]
             + ["vss"] * 18 + ["fb"])
    lines.append(f"Xtop {' '.join(ports)} {part}")
    lines.extend(f"Clane{k} ph{k} vss {{clane}}" for k in range(PHASES))
    lines.append(".ends phase_bench")
    return "\n".join(lines) + "\n"


def head(corner, folder, band, code, top, part, drop, release=True):
    return [f"* oliphase phases at band {band} code {code}",
            f".include {corner.header}", f".include {corner.netlist}",
            f".include {generator(folder, top, drop, part)}",
            bench_circuit(corner.vdd, band, code, part, release),
            "Vsupply vdd 0 {vdd}",
            f"Xbench vdd 0 {' '.join(f'ph{k}' for k in range(PHASES))} phase_bench",
            ".option method=trap"]


def rest_point(corner, folder, band, code, top=TOP):
    """Node voltages with the ring in reset. The divider is left out because its dynamic nodes have
    no DC solution, so it starts from zero in reset."""
    folder = Path(folder)
    table = folder / "rest.txt"
    table.unlink(missing_ok=True)
    lines = head(corner, folder, band, code, top, "phase_rest", ("Xtdc ", "Xdiv "))
    lines += [".option rshunt=1e12", ".control", "op", f"print all > {table.name}", ".endc", ".end"]
    # a singular matrix on the way is a gmin step that ngspice recovers from
    spice.run("\n".join(lines) + "\n", folder, f"rest_b{band}_c{code}",
              tolerate=r"^Warning: singular matrix")
    if not table.is_file():
        raise BenchError(f"the rest point at band {band} code {code} wrote no table")
    voltages = {}
    for line in table.read_text().splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if not value or "#" in name or "(" in name:
            continue
        voltages[name] = float(value)
    if "xbench.xtop.iring" not in voltages or not np.all(np.isfinite(list(voltages.values()))):
        raise BenchError(f"the rest point at band {band} code {code} lacks the ring's top node")
    return voltages


def deck(corner, folder, band, code, start, offsets, stop, top=TOP, max_step=MAX_STEP,
         release=True, snapshot=False):
    """A transient from the node voltages START with OFFSETS set. It writes the phases and the top
    node to wave.txt, or with SNAPSHOT every node at the last step to snapshot.raw."""
    lines = head(corner, folder, band, code, top, "phase_generator", ("Xtdc ",), release)
    lines += [f".ic v({node})={value:.9g}" for node, value in sorted(start.items())]
    # From the rest point the divider's nodes have no DC solution, so that run starts as it is
    # (uic), and the device's internal nodes follow within the first steps. From a running ring
    # every node is set, and the operating point through the .ic values fills in the internal
    # nodes, which uic would start at zero and so pull the top node down to 0.06 V.
    uic = " uic" if release else ""
    if snapshot:
        lines += [f".tran {STEP:g} {stop:.6g} {stop - SNAPSHOT_POINTS * STEP:.6g} {max_step:g}{uic}",
                  ".control", "set filetype=ascii"]
    else:
        lines += [f".save {' '.join(VECTORS)}", f".tran {STEP:g} {stop:.6g} 0 {max_step:g}{uic}",
                  ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    lines += mismatch.alter_lines(offsets, "xbench.")
    lines += ["run", "write snapshot.raw" if snapshot else f"wrdata wave.txt {' '.join(VECTORS)}",
              "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_snapshot(path, stop):
    """Node voltages at the last point of an ngspice ASCII raw file. Internal device nodes (with a
    '#') are left out, as .ic cannot name them."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no snapshot {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[first:first + count]]
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
        if not tokens or len(tokens) % (count + 1):
            raise ValueError(f"{len(tokens)} numbers for {count} variables")
        values = [float(token) for token in tokens[-count:]]
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path} is not an ASCII raw file ({error})") from error
    if names[0] != "time" or abs(values[0] - stop) > MAX_STEP:
        raise BenchError(f"{path} ends at {values[0]:.4g} s, not at {stop:.4g} s")
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path} holds a value that is not finite")
    return {name[2:-1]: value for name, value in zip(names, values)
            if name.startswith("v(") and "#" not in name}


def devices(corner, folder, top=TOP):
    """Every transistor of the bench, with its multiplier."""
    text = "\n".join([Path(corner.netlist).read_text(), generator(folder, top).read_text(),
                      bench_circuit(corner.vdd, 0, 0)])
    return mismatch.transistors(text, "phase_bench")


def run_one(corner, folder, name, band, code, start, offsets, stop, top, **options):
    """One ngspice process. A run that aborts on a step is run once more below RETRY_STEP;
    the result says whether it was."""
    try:
        spice.run(deck(corner, folder, band, code, start, offsets, stop, top, **options), folder,
                  name)
        return False
    except spice.SimulationError:
        log = Path(folder) / f"{name}.log"
        if "timestep too small" not in log.read_text(errors="replace").lower():
            raise
    note(f"{name} aborted on a step, run again below {RETRY_STEP * 1e12:g} ps")
    spice.run(deck(corner, folder, band, code, start, offsets, stop, top, RETRY_STEP, **options),
              folder, f"{name}_retry")
    return True


def simulate(corner, folder, band, code, samples=(), stop=STOP, name="phases", top=TOP):
    """Tables of the nominal run and of each sample, in that order, and the number of runs that
    were retried. The ring is released from its rest point and left to settle for SNAPSHOT_TIME,
    and every run starts from that running state with its own offsets. Each run is an ngspice
    process of its own, so that one sample can be rerun alone."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rest = rest_point(corner, folder, band, code, top)
    raw = folder / "snapshot.raw"
    raw.unlink(missing_ok=True)
    retried = run_one(corner, folder, f"{name}_settle", band, code, rest, {}, SNAPSHOT_TIME, top,
                      snapshot=True)
    running = read_snapshot(raw, SNAPSHOT_TIME)

    tables = []
    wave = folder / "wave.txt"
    for k, offsets in enumerate([{}] + list(samples)):
        wave.unlink(missing_ok=True)
        retried += run_one(corner, folder, f"{name}{k}", band, code, running, offsets, stop, top,
                           release=False)
        table = spice.read_table(wave, VECTORS)
        spice.check_end(table, stop)
        tables.append(table)
    return tables, retried


def released_run(corner, folder, band, code, stop, name, top=TOP):
    """One nominal run released from the rest point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rest = rest_point(corner, folder, band, code, top)
    wave = folder / "wave.txt"
    wave.unlink(missing_ok=True)
    run_one(corner, folder, name, band, code, rest, {}, stop, top)
    table = spice.read_table(wave, VECTORS)
    spice.check_end(table, stop)
    return table


def phase_edges(table, vdd):
    return [crossings(table["time"], table[vector], vdd / 2, hysteresis=0.05)
            for vector in PHASE_VECTORS]


def errors_of(tables, vdd):
    """Spacing errors (runs by spacings) and the period of each run, in seconds."""
    found = [spacing_errors(phase_edges(table, vdd), WINDOW_START, CYCLES) for table in tables]
    return np.array([errors for errors, _ in found]), np.array([period for _, period in found])


def ring_frequency(corner, folder, band, code, top=TOP):
    """Frequency from the edges of all eight phases together, since a slow band gives only one or
    two edges of each in the short run."""
    table = released_run(corner, folder, band, code, SEARCH_STOP, f"search_b{band}_c{code}", top)
    edges = np.sort(np.concatenate(phase_edges(table, corner.vdd)))
    edges = edges[edges > SEARCH_START]
    if len(edges) < PHASES + 1:
        raise BenchError(f"ring at band {band}, code {code}: {len(edges)} edges after start-up")
    return frequency(edges) / PHASES


def tune(frequency_at):
    """Band and code that put the nominal ring within a quarter of a percent of 5 GHz, from
    FREQUENCY_AT(band, code).

    The band walks one step at a time from the typical one at code 512 until 5 GHz lies between two
    neighbours, and the nearer is kept. Secant steps on the code follow, at most three."""
    measured = {}

    def at(band, code):
        if (band, code) not in measured:
            measured[band, code] = frequency_at(band, code)
            note(f"band {band} code {code}: {measured[band, code] / 1e9:.4f} GHz")
        return measured[band, code]

    band = START_BAND
    direction = 1 if at(band, 512) > F_TARGET else -1
    while 0 <= band + direction < BANDS:
        step = band + direction
        if (at(step, 512) - at(band, 512)) * direction >= 0:
            raise BenchError(f"bands {band} and {step} are out of order at code 512")
        band = step
        if (at(band, 512) > F_TARGET) == (direction < 0):
            break
    pair = [b for b in (band, band - direction) if (b, 512) in measured]
    band = min(pair, key=lambda b: abs(at(b, 512) - F_TARGET))

    code, previous = 512, 768
    for _ in range(3):
        guess = code_for(lambda c: at(band, c), F_TARGET, first=(previous, code), rounds=1)
        if guess is None:
            raise BenchError(f"no code of band {band} reaches {F_TARGET / 1e9:.3f} GHz")
        previous, code = code, guess
        if abs(at(band, code) / F_TARGET - 1) <= FREQUENCY_TOLERANCE:
            return band, code
    raise BenchError(f"band {band} code {code} runs {(at(band, code) / F_TARGET - 1) * 100:.2f}% "
                     "from the target")


def sensitivity(corner, folder, band, code, listed):
    """ps of each spacing per mV of one device's offset, by central differences, and the rms per
    spacing that the whole phase generator gives under the convention."""
    multiplier = dict(listed)
    for _, path, _ in CLASSES:
        if path not in multiplier:
            raise BenchError(f"no device {path} in the bench")
    samples = []
    for _, path, _ in CLASSES:
        for sign in (1, -1):
            offsets = {other: 0.0 for _, other, _ in CLASSES}
            offsets[path] = sign * SENSITIVITY_STEP
            samples.append(offsets)
    tables, _ = simulate(corner, folder, band, code, samples, name="sensitivity")
    errors, _ = errors_of(tables, corner.vdd)

    spacings = " | ".join(f"ph{k}-ph{(k + 1) % PHASES}" for k in range(PHASES))
    rows = [f"| Device class | m | Count | {spacings} | rms ps |", "|---" * (PHASES + 4) + "|"]
    total = 0.0
    for k, (label, path, count) in enumerate(CLASSES):
        slope = (errors[1 + 2 * k] - errors[2 + 2 * k]) / (2 * SENSITIVITY_STEP * 1e3) * 1e12
        share = mismatch.sigma(multiplier[path]) ** 2 * 1e6 * np.sum(slope ** 2) * count / PHASES
        total += share
        rows.append(f"| {label} | {multiplier[path]} | {count} | "
                    + " | ".join(f"{value:+.4f}" for value in slope) + f" | {np.sqrt(share):.3f} |")
    return rows, float(np.sqrt(total))


def main():
    corner = Corner.from_environment()
    folder = corner.folder / "phases"
    band, code = tune(lambda b, c: ring_frequency(corner, folder / "search", b, c))

    listed = devices(corner, folder)
    samples = [mismatch.draw(listed, seed) for seed in SEEDS]
    tables, retried = simulate(corner, folder, band, code, samples)
    errors, periods = errors_of(tables, corner.vdd)
    nominal, seeded = errors[0], errors[1:]
    time = tables[0]["time"]
    top_node = np.trapezoid(tables[0][TOP_NODE], time) / (time[-1] - time[0])

    for seed, row in zip(SEEDS, seeded):
        note(f"seed {seed}: " + " ".join(f"{value * 1e12:+.2f}" for value in row) + " ps")
    figure("band", band)
    figure("code", code)
    figure("devices", len(listed))
    figure("retried", retried)
    figure("ring_ghz", 1 / periods[0], 1e-9)
    figure("top_node_v", top_node)
    worst, rms = worst_and_rms(seeded)
    figure("nominal_spacing_error_ps", worst_and_rms(nominal)[0], 1e12)
    figure("spacing_error_max_ps", worst, 1e12)
    figure("spacing_error_rms_ps", rms, 1e12)

    # the table is a design aid run by make, never in CI
    if os.environ.get("PHASES_SENSITIVITY"):
        rows, predicted = sensitivity(corner, folder / "sensitivity", band, code, listed)
        table = folder / "sensitivity.md"
        table.write_text("\n".join(rows) + f"\n\nPredicted rms per spacing: {predicted:.3f} ps\n")
        for row in rows:
            note(row)
        figure("predicted_rms_ps", predicted)

    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpacingError, TuningError, mismatch.NetlistError,
            spice.SimulationError) as error:
        fail(str(error))
