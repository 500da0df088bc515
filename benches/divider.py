#!/usr/bin/env python3
"""Divider count at 5 and 7.5 GHz for every N from 8 to 16, and its clock-to-output delay (bench `divider`)."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from oliphase import spice  # noqa: E402
from oliphase.bench import BenchError, Corner, cpu_seconds, fail, figure, note  # noqa: E402
from oliphase.divider import (DividerError, count_errors, first_edge_count, launch_delay,  # noqa: E402
                              launching_edges)
from oliphase.edges import crossings  # noqa: E402

DIVIDERS = tuple(range(8, 17))
FAST = 1 / 7.5e9
SLOW = 1 / 5e9
PERIODS = 2                 # at each rate
FIRST = 7                   # index of the clock edge that launches the first divided edge, for every N
EDGE = 15e-12
# The divider never idles, so the step is held by its largest value. Now and then a run stops
# with "timestep too small" on a clock or driver node, at a step that its neighbours run through,
# so such a run is repeated with the next smaller step, and the repeats are counted. The looser
# reltol cuts the Newton iterations by a third and moves the delay by about 1 ps.
OPTIONS = ".option reltol=2e-3 rshunt=1e9"
LARGEST_STEPS = (4e-12, 2e-12, 1e-12)
# The operating point passes a singular matrix on its way through gmin stepping, which then
# completes, so that warning alone does not void the run.
TOLERATED = r"^Warning: singular matrix"
VECTORS = ["v(fb)", "v(clk)", "v(xcase.rst)"]


def clock_edges(n):
    """Rising edges at the source: 7.5 GHz until the third divided edge is launched, then 5 GHz.

    Each rate thus gets PERIODS whole divided periods after the first edge, which every N makes
    eight clocks after release. One run a divider pays for that first edge once.
    """
    switch = FIRST + PERIODS * n
    fast = 0.5 * FAST + FAST * np.arange(switch + 1)
    slow = fast[-1] + SLOW * np.arange(1, PERIODS * n + 1)
    return np.concatenate([fast, slow])


def clock_source(edges):
    """Each rising edge, and a falling edge halfway to the next (or half a 5 GHz clock later)."""
    falls = np.append((edges[:-1] + edges[1:]) / 2, edges[-1] + SLOW / 2)
    points = ["0 0"]
    for rise, fall in zip(edges, falls):
        points += [f"{rise - EDGE / 2:.12g} 0", f"{rise + EDGE / 2:.12g} {{vdd}}",
                   f"{fall - EDGE / 2:.12g} {{vdd}}", f"{fall + EDGE / 2:.12g} 0"]
    return f"pwl({' '.join(points)})"


def deck(corner, n, stop, largest):
    """One divider set to N, with its own drivers, as the tap buffer pair and the logic feed it."""
    release = 0.25 * FAST
    bits = " ".join("set" if (n >> bit) & 1 else "clear" for bit in range(5))
    lines = ["* oliphase divider bench", f".include {corner.header}", f".include {corner.netlist}",
             "* The kit's OSDI transistors add no gmin, so a node between two off transistors leaves",
             "* the operating point singular at -40 C. A 1 Gohm shunt on every node settles it.",
             OPTIONS,
             "Vdd vdd 0 {vdd}",
             "* sources through 100 ohm, without which the first driver's output stopped the run",
             f"Vclk clk_ideal 0 {clock_source(clock_edges(n))}",
             "Rclk clk_ideal clk_source {100*res_scale}",
             f"Vrst rst_ideal 0 pulse(0 {{vdd}} {release - EDGE / 2:.12g} {EDGE:g} {EDGE:g} 1 2)",
             "Rrst rst_ideal rst_source {100*res_scale}",
             "* N is held, so its bits come through 1 kohm rather than ten more transistors",
             "Vset set 0 {vdd}", "Vclear clear 0 0",
             ".subckt divider_case vdd clk_source rst_source b0 b1 b2 b3 b4 clk fb",
             "Xclk1 vdd 0 clk_source clk_mid logic_driver", "Xclk2 vdd 0 clk_mid clk logic_driver",
             "Xrst vdd 0 rst_source rst logic_driver",
             *[f"Rn{bit} b{bit} n{bit} {{1k*res_scale}}" for bit in range(5)],
             *[f"Cwn{bit} n{bit} 0 {{cwire}}" for bit in range(5)],
             "Xdivider vdd 0 clk n0 n1 n2 n3 n4 rst fb divider",
             "Xtdc_input vdd 0 fb fb_load logic_driver",
             ".ends divider_case",
             f"Xcase vdd clk_source rst_source {bits} clk fb divider_case",
             f".save {' '.join(VECTORS)}",
             ".control",
             f"tran 0.5p {stop:.12g} 0 {largest:g}",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             f"wrdata wave.txt {' '.join(VECTORS)}",
             ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(corner, n, stop, folder):
    """Waveforms of one divider, and how many times the step had to shrink."""
    for retries, largest in enumerate(LARGEST_STEPS):
        try:
            spice.run(deck(corner, n, stop, largest), folder, "divider", tolerate=TOLERATED)
        except spice.SimulationError:
            log = (folder / "divider.log").read_text(errors="replace").lower()
            if "timestep too small" in log and retries + 1 < len(LARGEST_STEPS):
                continue
            raise
        table = spice.read_table(folder / "wave.txt", VECTORS)
        spice.check_end(table, stop)
        return table, retries


def main():
    corner = Corner.from_environment()
    half = corner.vdd / 2
    errors = {"7g5": 0, "5ghz": 0}
    delays = {}
    repeated = 0
    for n in DIVIDERS:
        stop = clock_edges(n)[-1] + SLOW / 2
        table, retries = simulate(corner, n, stop, corner.folder / f"n{n}")
        repeated += retries
        time = table["time"]
        fb = crossings(time, table["v(fb)"], half)
        clock = crossings(time, table["v(clk)"], half)
        if len(clock) < len(clock_edges(n)):
            raise DividerError(f"N = {n}: {len(clock)} clock edges at the divider, "
                               f"{len(clock_edges(n))} driven")
        launch = launching_edges(fb, clock)
        wrong_here = 0
        for name, first in (("7g5", 0), ("5ghz", PERIODS)):
            wrong = count_errors(launch, n, first, PERIODS)
            figure(f"count_errors_{name}_n{n}", wrong)
            errors[name] += wrong
            wrong_here += wrong

        # A divider that drops edges has already counted them as wrong periods, and has no delay
        if len(fb) < 2 * PERIODS + 1:
            if wrong_here == 0:
                raise DividerError(f"N = {n} gave {len(fb)} divided edges and no wrong period")
            note(f"N = {n} gave {len(fb)} divided edges, so its delay is not measured")
            continue
        delays[n] = launch_delay(fb[2 * PERIODS], clock)
        if n == 16:
            release = crossings(time, table["v(xcase.rst)"], half, rising=False)
            if len(release) == 0:
                raise DividerError("reset is never released")
            figure("first_edge_clk", first_edge_count(release[0], clock, fb))

    # delay at 5 GHz, from the clock edge that launches the last divided edge
    if 16 in delays:
        figure("fb_delay_ps", delays[16] * 1e12)
    if delays:
        figure("fb_delay_spread_ps", (max(delays.values()) - min(delays.values())) * 1e12)
    figure("count_errors", sum(errors.values()))
    figure("smaller_step_runs", repeated)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DividerError, spice.SimulationError) as error:
        fail(str(error))
