#!/usr/bin/env python3
"""Divider restart and count at 7.5 and 5 GHz (bench `divider`), and N changed on the fly (bench
`divider_onthefly`), at every N.

usage: python3 benches/divider.py            bench divider, run by signoff
       python3 benches/divider.py onthefly   bench divider_onthefly, run by signoff
       python3 benches/divider.py reads      read times of the modulus bits (make divider-reads)
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from oliphase import spice  # noqa: E402
from oliphase.bench import BenchError, Corner, cpu_seconds, fail, figure, note  # noqa: E402
from oliphase.divider import (Change, DividerError, chain_modulus, count_errors,  # noqa: E402
                              first_edge_count, launch_delay, launching_edges, load_margin,
                              onthefly_errors, step_outcome)
from oliphase.edges import crossings  # noqa: E402

DIVIDERS = tuple(range(8, 17))
FAST = 1 / 7.5e9
SLOW = 1 / 5e9
PERIODS = 2                 # at each rate
EDGE = 15e-12
# The divider never idles, so the step is held by its largest value. Now and then a run stops
# with "timestep too small" on a clock or driver node, at a step that its neighbours run through,
# so such a run is repeated with the next smaller step, and the repeats are counted. The looser
# reltol cuts the Newton iterations by a third and moves the delay by about 1 ps. At tt a largest
# step of 8 ps in place of 4 ps took the bench from 320 s to 144 s of CPU (one run repeated at
# 4 ps) and the on-the-fly run from 197 s to 122 s; every count was the same, the delay moved by
# 0.5 ps and the load margin by 0.4 ps. At ff every run at 8 ps stopped so and was repeated at 4 ps
# in the CI run, which still took the on-the-fly run there from 569 s to 477 s. All nine did so
# again in the second CI run of release 0.5 (the deck of N = 12 stops 0.38 ns in, after 7.8 s of
# CPU). At 6 ps all nine decks of that run ran through at ff, in 184 s against about 255 s at 4 ps,
# so at ff the runs start at 6 ps. The on-the-fly run at ff stopped at 4 ps in the CI run of release
# 0.5 and took 315 s at 2 ps; at 6 and 5 ps it stops 23 ns in on the clock's source node, at 3 ps it
# ran through in 256 s, so it starts there at 3 ps.
OPTIONS = ".option reltol=2e-3 rshunt=1e9"
LARGEST_STEPS = (8e-12, 6e-12, 4e-12, 3e-12, 2e-12, 1e-12)
FIRST_STEP = {"ff": 6e-12}
ONTHEFLY_FIRST_STEP = {"ff": 3e-12}


def largest_steps(process, first_steps=None):
    """The largest steps to try in turn at PROCESS, the first one from FIRST_STEPS (FIRST_STEP
    unless given) where it has one."""
    first = (FIRST_STEP if first_steps is None else first_steps).get(process, LARGEST_STEPS[0])
    return tuple(step for step in LARGEST_STEPS if step <= first)
# The operating point passes a singular matrix on its way through gmin stepping, which then
# completes, so that warning alone does not void the run.
TOLERATED = r"^Warning: singular matrix"
BITS = 5

# Release, as a delay from a rising clock edge at the source, one a run. At the divider's pins
# these release it with clk high and with clk low, and never within 50 ps before a rising edge,
# where the release would count from the next edge.
RELEASES = tuple(25e-12 + k * 60e-12 / (len(DIVIDERS) - 1) for k in range(len(DIVIDERS)))

# On the fly: one run at 7.5 GHz from N = 8, each new value held for HOLD divided periods. The
# changes take every N from 8 to 16 to its neighbour above, and 8 to every N and back, the
# pairs of the clock check and of a DIVIDER write ahead of its restart. The bits of a change
# leave their sources within SPREAD of each other, since a flop, a multiplexer and the port buffer
# of the logic took 248 ps at the slow library before wires.
LEAD = 1
HOLD = 2
CHANGES = (9, 10, 11, 12, 13, 14, 15, 16, 8, 10, 8, 11, 8, 12, 8, 13, 8, 14, 8, 15, 8, 16, 8, 9, 8)
SPREAD = 250e-12
# Nearest bit to the register's load instant in the changes placed just after and just before it
MARGIN = 40e-12
PHASES = 9


def moduli(n, changes):
    """N of every divided period after release, by the plan: the count's periods at both rates, or
    the lead and the changes on the fly."""
    if not changes:
        return [n] * (2 * PERIODS)
    values = [n] * LEAD
    for value in changes:
        values += [value] * HOLD
    return values


def source_of(levels):
    """PWL text of (time, level) pairs, one edge of EDGE at each change of level."""
    time, level = levels[0]
    points = [f"0 {level}"]
    for time, new in levels[1:]:
        if new == level:
            continue
        points += [f"{time - EDGE / 2:.12g} {level}", f"{time + EDGE / 2:.12g} {new}"]
        level = new
    return f"pwl({' '.join(points)})"


def clock_source(edges):
    """Each rising edge, and a falling edge halfway to the next (or half a 5 GHz clock later)."""
    falls = np.append((edges[:-1] + edges[1:]) / 2, edges[-1] + SLOW / 2)
    points = ["0 0"]
    for rise, fall in zip(edges, falls):
        points += [f"{rise - EDGE / 2:.12g} 0", f"{rise + EDGE / 2:.12g} {{vdd}}",
                   f"{fall - EDGE / 2:.12g} {{vdd}}", f"{fall + EDGE / 2:.12g} 0"]
    return f"pwl({' '.join(points)})"


def bit_sources(initial, steps):
    """PWL text of each bit's source from N and its (time of each bit, new N) steps.

    The logic's output cells invert, so each source carries the complement of its bit.
    """
    sources = []
    for bit in range(BITS):
        levels = [(0.0, "0" if (initial >> bit) & 1 else "{vdd}")]
        for times, value in steps:
            levels.append((times[bit], "0" if (value >> bit) & 1 else "{vdd}"))
        sources.append(source_of(levels))
    return sources


def case_lines(corner, clock, release, bits, saves, stop, largest, netlist=None):
    """One divider with its own drivers, as the tap buffer pair and the logic feed it."""
    lines = ["* oliphase divider bench", f".include {corner.header}",
             f".include {netlist or corner.netlist}",
             "* The kit's OSDI transistors add no gmin, so a node between two off transistors",
             "* leaves the operating point singular at -40 C. A 1 Gohm shunt on every node settles",
             "* it.",
             OPTIONS,
             "Vdd vdd 0 {vdd}",
             "* sources through 100 ohm, without which the first driver's output stopped the run",
             f"Vclk clk_ideal 0 {clock}",
             "Rclk clk_ideal clk_source {100*res_scale}",
             f"Vrst rst_ideal 0 {source_of([(0.0, '0'), (release, '{vdd}')])}",
             "Rrst rst_ideal rst_source {100*res_scale}"]
    for bit, source in enumerate(bits):
        lines += [f"Vb{bit} b{bit}_ideal 0 {source}",
                  f"Rb{bit} b{bit}_ideal b{bit}_source {{100*res_scale}}"]
    lines += [".subckt divider_case vdd clk_source rst_source b0 b1 b2 b3 b4 clk fb",
              "Xclk1 vdd 0 clk_source clk_mid logic_driver", "Xclk2 vdd 0 clk_mid clk logic_driver",
              "Xrst vdd 0 rst_source rst logic_driver",
              *[f"Xn{bit} vdd 0 b{bit} n{bit} logic_driver" for bit in range(BITS)],
              "Xdivider vdd 0 clk n0 n1 n2 n3 n4 rst fb divider",
              "* the TDC's input, and the next stage's load on its output. Unloaded, its 3 ps edge",
              "* stopped the run at the first divided edge at ff.",
              "Xtdc_input vdd 0 fb fb_load logic_driver",
              "Cfb_load fb_load 0 {1f*cap_scale}",
              ".ends divider_case",
              "Xcase vdd clk_source rst_source "
              + " ".join(f"b{bit}_source" for bit in range(BITS)) + " clk fb divider_case",
              f".save {' '.join(saves)}",
              ".control",
              f"tran 0.5p {stop:.12g} 0 {largest:g}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"wrdata wave.txt {' '.join(saves)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, build, saves, stop, first_steps=None):
    """Waveforms of one deck, built by BUILD(largest step), and how many times the step shrank."""
    steps = largest_steps(os.environ.get("SIGNOFF_PROCESS", ""), first_steps)
    for retries, largest in enumerate(steps):
        try:
            spice.run(build(largest), folder, "divider", tolerate=TOLERATED)
        except spice.SimulationError:
            log = (folder / "divider.log").read_text(errors="replace").lower()
            if "timestep too small" in log and retries + 1 < len(steps):
                continue
            raise
        table = spice.read_table(folder / "wave.txt", saves)
        spice.check_end(table, stop)
        return table, retries


def first_after(time, value, level, after, rising):
    """The first crossing of LEVEL after AFTER, which must exist."""
    found = crossings(time, value, level, rising=rising)
    found = found[found > after]
    if len(found) == 0:
        raise DividerError(f"no {'rising' if rising else 'falling'} crossing after "
                           f"{after * 1e9:.4f} ns")
    return found[0]


# Timing of the load and of the bits

def timing(corner):
    """Delay from a source clock edge to the rise of ld, and from a bit's source edge to its pin.

    A short run at N = 8 and 5 GHz up to the first divided edge, with n4 (which the divider does not
    use) stepped up and down.
    """
    n = 8
    edges = 0.5 * FAST + SLOW * np.arange(n + 4)
    toggles = (edges[3] + 0.3 * SLOW, edges[5] + 0.3 * SLOW)
    steps = [((toggles[0],) * BITS, n | 16), ((toggles[1],) * BITS, n)]
    saves = ["v(clk)", "v(fb)", "v(xcase.n4)", "v(xcase.xdivider.ld)"]
    stop = edges[-1]
    folder = corner.folder / "timing"
    table, _ = simulate(folder, lambda largest: case_lines(
        corner, clock_source(edges), 0.5 * FAST + RELEASES[0], bit_sources(n, steps), saves, stop,
        largest), saves, stop)
    time = table["time"]
    half = corner.vdd / 2
    fb = crossings(time, table["v(fb)"], half)
    clock = crossings(time, table["v(clk)"], half)
    if len(fb) == 0:
        raise DividerError("no divided edge in the timing run")
    launch = launching_edges(fb[:1], clock)[0]
    # clock edges at the pins map one to one onto the source edges
    load = first_after(time, table["v(xcase.xdivider.ld)"], half, clock[launch - 4], True)
    if load > fb[0]:
        raise DividerError("ld does not rise before the first divided edge")
    load_delay = load - edges[launch - 3]
    pin = table["v(xcase.n4)"]
    bit_delay = np.mean([first_after(time, pin, half, toggles[0], True) - toggles[0],
                         first_after(time, pin, half, toggles[1], False) - toggles[1]])
    return load_delay, bit_delay


# The bench

def plan(n, run, load_delay=None, bit_delay=None, changes=()):
    """Clock source edges, release and bit steps of one run, which changes N on the fly to each of
    CHANGES in turn, given the delays of the load and of the bits.

    Returns the edges, the release, the steps as (time of each bit at its source, new N) and the
    planned launching edge of every divided edge.
    """
    changing = bool(changes)
    release = 0.5 * FAST + RELEASES[run]
    values = moduli(n, changes)
    launch = [1 + n]
    for value in values:
        launch.append(launch[-1] + value)
    # 7.5 GHz, and for the count 5 GHz from the third divided edge to the fifth
    spacing = np.full(launch[-1] + 2, FAST)
    if not changing:
        spacing[launch[PERIODS]:launch[2 * PERIODS]] = SLOW
    edges = 0.5 * FAST + np.concatenate([[0.0], np.cumsum(spacing)])

    steps = []
    old = n
    for index, value in enumerate(changes):
        # the change governs periods from GOVERNS on, so it must land between the loads before
        # periods GOVERNS - 1 and GOVERNS, which come three clock edges before them
        governs = LEAD + HOLD * index
        opens = edges[launch[governs - 1] - 3] + load_delay
        closes = edges[launch[governs] - 3] + load_delay
        moving = [bit for bit in range(4) if ((old ^ value) >> bit) & 1]
        offsets = np.array([SPREAD * ((bit + run + index) % 4) / 3 for bit in range(BITS)])
        span = offsets[moving].max() - offsets[moving].min()
        phase = ((4 * run + 3 * index) % PHASES) / (PHASES - 1)
        first = opens + MARGIN + phase * (closes - opens - span - 2 * MARGIN)
        times = first - offsets[moving].min() + offsets - bit_delay
        steps.append((tuple(times), value))
        old = value
    return edges, release, steps, launch


def measure_changes(time, table, half, n, steps):
    """Each change with the times at which its changing bits reached the pins."""
    changes = []
    old = n
    for times, value in steps:
        arrivals = []
        for bit in range(4):
            if ((old ^ value) >> bit) & 1:
                rising = bool((value >> bit) & 1)
                arrivals.append(first_after(time, table[f"v(xcase.n{bit})"], half, times[bit],
                                            rising))
        changes.append(Change(value, tuple(arrivals)))
        old = value
    return changes


def run_case(corner, folder, n, edges, release, steps, saves, first_steps=None):
    """One run's waveforms, clock and divided edges, release and launching edges."""
    half = corner.vdd / 2
    stop = edges[-1] + FAST / 2
    table, retries = simulate(folder, lambda largest: case_lines(
        corner, clock_source(edges), release, bit_sources(n, steps), saves, stop, largest),
        saves, stop, first_steps)
    time = table["time"]
    fb = crossings(time, table["v(fb)"], half)
    clock = crossings(time, table["v(clk)"], half)
    if len(clock) < len(edges):
        raise DividerError(f"N = {n}: {len(clock)} clock edges at the divider, "
                           f"{len(edges)} driven")
    released = crossings(time, table["v(xcase.rst)"], half, rising=False)
    if len(released) == 0:
        raise DividerError("reset is never released")
    return table, fb, clock, released[0], launching_edges(fb, clock), retries


def main():
    """Restart at every N, with its first edge, and the count at 7.5 and 5 GHz."""
    corner = Corner.from_environment()
    errors = {"7g5": 0, "5ghz": 0, "first": 0}
    delays = {}
    repeated = 0
    saves = ["v(clk)", "v(fb)", "v(xcase.rst)"]
    for run, n in enumerate(DIVIDERS):
        edges, release, steps, _ = plan(n, run)
        _, fb, clock, released, launch, retries = run_case(corner, corner.folder / f"n{n}", n,
                                                           edges, release, steps, saves)
        repeated += retries

        # restart
        first = first_edge_count(released, clock, fb) if len(fb) else 0
        figure(f"first_edge_clk_n{n}", first)
        errors["first"] += int(first != n + 1)
        if n == 16:
            figure("first_edge_clk", first)

        # count at both rates
        wrong_here = 0
        for name, start in (("7g5", 0), ("5ghz", PERIODS)):
            wrong = count_errors(launch, n, start, PERIODS)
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

    # delay at 5 GHz, from the clock edge that launches the fifth divided edge
    if 16 in delays:
        figure("fb_delay_ps", delays[16] * 1e12)
    if delays:
        figure("fb_delay_spread_ps", (max(delays.values()) - min(delays.values())) * 1e12)
    figure("first_edge_errors", errors["first"])
    figure("count_errors", sum(errors.values()))
    figure("smaller_step_runs", repeated)
    figure("cpu_s", cpu_seconds())


def onthefly_main():
    """N changed on the fly after a restart at every N, with the logic's own output timing."""
    corner = Corner.from_environment()
    half = corner.vdd / 2
    load_delay, bit_delay = timing(corner)
    note(f"ld rises {load_delay * 1e12:.1f} ps after the clock edge at the source, and a bit "
         f"reaches its pin {bit_delay * 1e12:.1f} ps after its source edge")

    saves = ["v(clk)", "v(fb)", "v(xcase.rst)", "v(xcase.xdivider.ld)",
             *[f"v(xcase.n{bit})" for bit in range(4)]]
    n = 8
    edges, release, steps, planned = plan(n, 0, load_delay, bit_delay, CHANGES)
    table, fb, _, _, launch, retries = run_case(corner, corner.folder / "changes", n, edges,
                                                release, steps, saves, ONTHEFLY_FIRST_STEP)
    time = table["time"]
    changes = measure_changes(time, table, half, n, steps)
    loads = crossings(time, table["v(xcase.xdivider.ld)"], half)
    figure("onthefly_changes", len(changes))
    figure("onthefly_errors", onthefly_errors(launch, fb, loads, changes, n, LEAD,
                                              len(planned) - 2))
    figure("onthefly_load_margin_ps", load_margin(loads, changes) * 1e12)
    figure("smaller_step_runs", retries)
    figure("cpu_s", cpu_seconds())


# Read times (make divider-reads)

READS = Path("build/divider_reads")
CONFIG = Path("signoff/oliphase.toml")


def reads_netlist(corner):
    """The cells to simulate: the divider of DIVIDER_REV when that is set, with today's drivers."""
    text = corner.netlist.read_text()
    revision = os.environ.get("DIVIDER_REV", "")
    if not revision:
        return corner.netlist, text
    driver = re.search(r"^\.subckt logic_driver .*?^\.ends\b.*$", text, re.S | re.M)
    if not driver:
        raise DividerError(f"no logic_driver in {corner.netlist}")
    shown = subprocess.run(["git", "show", f"{revision}:circuits/divider.sp"], capture_output=True,
                           text=True)
    if shown.returncode != 0:
        raise DividerError(f"git show {revision}:circuits/divider.sp: {shown.stderr.strip()}")
    path = corner.folder / "cells.spice"
    path.write_text(f"{shown.stdout}\n{driver.group(0)}\n")
    return path, shown.stdout


def reads_timing(corner, netlist, has_load, n):
    """First divided edge, clock and bit delays to the pins and the load after the first edge, from
    a run without steps."""
    edges = 0.5 * FAST + SLOW * np.arange(2 * n + 4)
    toggles = (edges[1] + 0.3 * SLOW, edges[3] + 0.3 * SLOW)
    steps = [((toggles[0],) * BITS, n ^ 16), ((toggles[1],) * BITS, n)]
    saves = ["v(clk)", "v(fb)", "v(xcase.n4)"] + (["v(xcase.xdivider.ld)"] if has_load else [])
    stop = edges[-1] + SLOW / 2
    table, _ = simulate(corner.folder / f"timing_n{n}", lambda largest: case_lines(
        corner, clock_source(edges), 0.5 * FAST + RELEASES[0], bit_sources(n, steps), saves, stop,
        largest, netlist), saves, stop)
    time = table["time"]
    half = corner.vdd / 2
    fb = crossings(time, table["v(fb)"], half)
    clock = crossings(time, table["v(clk)"], half)
    if len(fb) < 2 or len(clock) != len(edges):
        raise DividerError(f"N = {n}: {len(fb)} divided and {len(clock)} clock edges in the "
                           "timing run")
    first = int(launching_edges(fb[:1], clock)[0])
    bit_delay = np.mean([
        first_after(time, table["v(xcase.n4)"], half, toggles[0], not n & 16) - toggles[0],
        first_after(time, table["v(xcase.n4)"], half, toggles[1], bool(n & 16)) - toggles[1]])
    load = None
    if has_load:
        load = first_after(time, table["v(xcase.xdivider.ld)"], half, fb[0], True)
    return first, float(np.mean(clock - edges)), bit_delay, load


def reads_lines(corner, netlist, edges, release, n, bit, step_times, stop, largest, saves):
    """One divider a step time, each with its own drivers, N held through 1 kohm but for BIT."""
    held = [(n >> index) & 1 for index in range(BITS)]
    before, after = ("0", "{vdd}") if held[bit] else ("{vdd}", "0")
    lines = ["* oliphase divider read times", f".include {corner.header}", f".include {netlist}",
             OPTIONS,
             "Vdd vdd 0 {vdd}",
             f"Vclk clk_ideal 0 {clock_source(edges)}",
             "Rclk clk_ideal clk_source {100*res_scale}",
             f"Vrst rst_ideal 0 {source_of([(0.0, '0'), (release, '{vdd}')])}",
             "Rrst rst_ideal rst_source {100*res_scale}",
             "Vset set 0 {vdd}", "Vclear clear 0 0"]
    for copy, time in enumerate(step_times):
        lines += [f"Vs{copy} s{copy}_ideal 0 {source_of([(0.0, before), (time, after)])}",
                  f"Rs{copy} s{copy}_ideal s{copy}_source {{100*res_scale}}"]
    lines += [".subckt reads_case vdd clk_source rst_source step_source set clear clk fb",
              "Xclk1 vdd 0 clk_source clk_mid logic_driver", "Xclk2 vdd 0 clk_mid clk logic_driver",
              "Xrst vdd 0 rst_source rst logic_driver",
              f"Xn{bit} vdd 0 step_source n{bit} logic_driver"]
    for index in range(BITS):
        if index != bit:
            lines += [f"Rn{index} {'set' if held[index] else 'clear'} n{index} {{1k*res_scale}}",
                      f"Cwn{index} n{index} 0 {{cwire}}"]
    lines += ["Xdivider vdd 0 clk n0 n1 n2 n3 n4 rst fb divider",
              "Xtdc_input vdd 0 fb fb_load logic_driver", "Cfb_load fb_load 0 {1f*cap_scale}",
              ".ends reads_case"]
    lines += [f"Xc{copy} vdd clk_source rst_source s{copy}_source set clear clk{copy} fb{copy} "
              "reads_case" for copy in range(len(step_times))]
    lines += [f".save {' '.join(saves)}", ".control", f"tran 0.5p {stop:.12g} 0 {largest:g}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"wrdata wave.txt {' '.join(saves)}", ".endc", ".end", ""]
    return "\n".join(lines)


def reads_case(corner, netlist, n, bit, arrivals, timing_of_n, periods, name):
    """Outcome of a step of BIT reaching the pins at each of ARRIVALS, one divider an arrival."""
    first, _, bit_delay, _ = timing_of_n
    stepped = chain_modulus(n ^ (1 << bit))
    edges = 0.5 * FAST + SLOW * np.arange(first + periods * max(n, stepped) + 3)
    step_times = [arrival - bit_delay for arrival in arrivals]
    saves = ["v(clk0)"] + [f"v(fb{copy})" for copy in range(len(arrivals))]
    stop = edges[-1] + SLOW / 2
    table, _ = simulate(corner.folder / name, lambda largest: reads_lines(
        corner, netlist, edges, 0.5 * FAST + RELEASES[0], n, bit, step_times, stop, largest, saves),
        saves, stop)
    time = table["time"]
    half = corner.vdd / 2
    clock = crossings(time, table["v(clk0)"], half)
    outcomes = []
    for copy in range(len(arrivals)):
        launch = launching_edges(crossings(time, table[f"v(fb{copy})"], half), clock)
        if launch[0] != first:
            raise DividerError(f"N = {n}, bit {bit}: first divided edge at clock {launch[0]}, "
                               f"{first} in the timing run")
        outcomes.append(step_outcome(launch[:periods + 1], n, stepped) if len(launch) > periods
                        else -1)
    return outcomes


def reads_run():
    """Under signoff: the read-time table, and the aperture of a program register if it has one."""
    corner = Corner.from_environment()
    netlist, text = reads_netlist(corner)
    has_load = re.search(r"^N\w+\s+ld\s", text, re.M) is not None
    # with a program register a step reaches the next period or the one after it
    periods = 3 if has_load else 2
    dividers = [int(value) for value in os.environ.get("DIVIDER_READS_N", "").split()] or DIVIDERS
    rows = []
    for n in dividers:
        timing_of_n = reads_timing(corner, netlist, has_load, n)
        first, clock_delay, _, _ = timing_of_n
        positions = list(range(n - 6, n)) if has_load else list(range(n - 4))
        edges = 0.5 * FAST + SLOW * np.arange(first + n + 1)
        # each step reaches the pin halfway between two clock edges there
        arrivals = [edges[first + position] + clock_delay + SLOW / 2 for position in positions]
        cells = []
        for bit in range(4):
            outcomes = reads_case(corner, netlist, n, bit, arrivals, timing_of_n, periods,
                                  f"n{n}_bit{bit}")
            reached = min((outcome for outcome in outcomes if outcome >= 0), default=-1)
            last = max((position for position, outcome in zip(positions, outcomes)
                        if outcome == reached), default=-1)
            figure(f"last_edge_n{n}_bit{bit}", last + 1)
            figure(f"mixed_n{n}_bit{bit}", sum(outcome < 0 for outcome in outcomes))
            cells.append(" ".join("x" if outcome < 0 else str(outcome) for outcome in outcomes))
        rows.append((n, cells))
    lines = ["Steps half a ring cycle after each ring edge that follows a divided edge, from edge "
             f"{'N - 6' if has_load else '0'} on. 0: the period it fell into took the step, 1: the "
             "next one, 2: the one after, x: neither value, or one that comes and goes.", "",
             "| N | n0 | n1 | n2 | n3 |", "|---|---|---|---|---|"]
    lines += [f"| {n} | " + " | ".join(cells) + " |" for n, cells in rows]

    if has_load:
        # n0 of N = 12 stepped to 13 around the load that sets the second period
        n = 12
        timing_of_n = reads_timing(corner, netlist, has_load, n)
        load = timing_of_n[3]
        offsets = np.arange(-50e-12, 51e-12, 10e-12)
        outcomes = reads_case(corner, netlist, n, 0, [load + offset for offset in offsets],
                              timing_of_n, periods, "aperture")
        if any(outcome not in (1, 2) for outcome in outcomes):
            raise DividerError(f"aperture steps gave {outcomes}")
        loaded = [offset for offset, outcome in zip(offsets, outcomes) if outcome == 1]
        missed = [offset for offset, outcome in zip(offsets, outcomes) if outcome == 2]
        figure("aperture_loaded_ps", max(loaded) * 1e12 if loaded else -99)
        figure("aperture_missed_ps", min(missed) * 1e12 if missed else 99)
        arrival = " | ".join(f"{round(offset * 1e12):+d}" for offset in offsets)
        taken = " | ".join("yes" if outcome == 1 else "no" for outcome in outcomes)
        lines += ["", "n0 of N = 12 stepped to 13, reaching its pin this long after ld rises:", "",
                  f"| arrival (ps) | {arrival} |", "|---|" + "---|" * len(offsets),
                  f"| loaded | {taken} |"]
    (corner.folder / "reads.md").write_text("\n".join(lines) + "\n")
    figure("cpu_s", cpu_seconds())


def reads_main():
    """From make: a configuration with the read-time bench, run at tt by signoff sim."""
    if os.environ.get("SIGNOFF_DIR"):
        reads_run()
        return
    label = os.environ.get("DIVIDER_REV", "") or "current"
    if os.environ.get("DIVIDER_READS_N"):
        label += "_n" + "_".join(os.environ["DIVIDER_READS_N"].split())
    READS.mkdir(parents=True, exist_ok=True)
    config = READS / "reads.toml"
    config.write_text("# Generated by benches/divider.py reads: the read-time bench on top of "
                      f"{CONFIG}\n"
                      f'include = "{CONFIG}"\n\n[[bench]]\nname = "divider_reads"\n'
                      'command = "python3 benches/divider.py reads"\n'
                      'cell = ["divider", "logic_driver"]\nminutes = 240\n')
    out = READS / label
    done = subprocess.run(["signoff", "sim", str(config), "divider_reads", "--corner", "tt",
                           "--out", str(out)])
    table = out / "spec" / "divider_reads" / "tt" / "reads.md"
    if done.returncode != 0 or not table.is_file():
        raise DividerError(f"the read-time run failed, see {out}")
    print(table.read_text())


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["reads"]:
            reads_main()
        elif sys.argv[1:] == ["onthefly"]:
            onthefly_main()
        elif sys.argv[1:]:
            raise BenchError(f"unknown arguments {sys.argv[1:]}")
        else:
            main()
    except (BenchError, DividerError, spice.SimulationError) as error:
        fail(str(error))
