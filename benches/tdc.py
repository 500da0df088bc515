#!/usr/bin/env python3
"""TDC step, range, sign and word window, and its sign under a frequency offset (bench `tdc`)."""

import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from oliphase import spice  # noqa: E402
from oliphase.bench import BenchError, Corner, cpu_seconds, fail, figure  # noqa: E402
from oliphase.tdc import TAPS, TdcError, measure  # noqa: E402

EDGE = 20e-12
FB_WIDTH = 150e-12
# The TDC idles for most of each cycle. The step follows the truncation error there, with the
# charge tolerance set below a node's charge, because at the default the error control sees
# nothing and lets steps run through the 6 ps inverter transitions.
OPTIONS = ".option trtol=3 chgtol=1e-16"
LARGEST_STEP = 100e-12

VECTORS = {"ref": "v(ref)", "fb": "v(fb)", "sample": "v(xdut.sample)",
           "ref_current": "i(vref_probe)", "fb_current": "i(vfb_probe)",
           **{f"q{k}": f"v(q{k})" for k in range(TAPS)}, "lead": "v(lead)", "sat": "v(sat)",
           **{f"a{k}": f"v(xdut.a{k})" for k in range(3, 4 + TAPS)},
           **{f"b{k}": f"v(xdut.b{k})" for k in range(3, 4 + TAPS)}}


def driver(name):
    """A cell-like inverter pair between the source and the TDC pin, with a current probe."""
    return [f"N{name}1_p {name}_mid {name}_source vdd vdd pmos_rvt nfin=2 l=20n",
            f"N{name}1_n {name}_mid {name}_source 0 0 nmos_rvt nfin=2 l=20n",
            f"N{name}2_p {name}_drive {name}_mid vdd vdd pmos_rvt nfin=4 l=20n",
            f"N{name}2_n {name}_drive {name}_mid 0 0 nmos_rvt nfin=4 l=20n",
            f"V{name}_probe {name}_drive {name} 0",
            f"Cw_{name}_mid {name}_mid 0 {{cwire}}", f"Cw_{name} {name} 0 {{cwire}}"]


def deck(corner, schedule):
    period = schedule.ref[1] - schedule.ref[0]
    points = ["0 0"]
    for t in schedule.fb:
        points += [f"{t - EDGE / 2:.12g} 0", f"{t + EDGE / 2:.12g} {{vdd}}",
                   f"{t + FB_WIDTH - EDGE / 2:.12g} {{vdd}}", f"{t + FB_WIDTH + EDGE / 2:.12g} 0"]
    outputs = [f"q{k}" for k in range(TAPS)] + ["lead", "sat"]
    lines = ["* oliphase TDC bench", f".include {corner.header}", f".include {corner.netlist}",
             "Vsupply vdd 0 {vdd}",
             f"Vref_source ref_source 0 pulse(0 {{vdd}} {schedule.ref[0] - EDGE / 2:.12g} {EDGE:g} {EDGE:g} "
             f"{period / 2 - EDGE:.12g} {period:.12g})",
             f"Vfb_source fb_source 0 pwl({' '.join(points)})",
             *driver("ref"), *driver("fb"),
             "Xdut vdd 0 ref fb " + " ".join(outputs) + " tdc",
             *[f"Cpin_{name} {name} 0 {{0.5e-15+cwire}}" for name in outputs],
             "* the PFD flops and output latches are bistable, so the run starts them cleared",
             ".ic v(xdut.up_b)={vdd} v(xdut.down_b)={vdd}",
             *[f".ic v({name})=0 v(xdut.{name}_b)={{vdd}}" for name in outputs if name != "sat"],
             ".ic v(xdut.q16)=0 v(xdut.q16_b)={vdd}",
             OPTIONS,
             f".save {' '.join(VECTORS.values())}",
             ".control",
             f"tran 2p {schedule.stop:.12g} 0 {LARGEST_STEP:g} uic",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             f"wrdata wave.txt {' '.join(VECTORS.values())}",
             ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    corner = Corner.from_environment()

    def simulate(schedule, name):
        folder = corner.folder / name
        spice.run(deck(corner, schedule), folder, "tdc")
        table = spice.read_table(folder / "wave.txt", list(VECTORS.values()))
        return {key: table[vector] for key, vector in {"time": "time", **VECTORS}.items()}

    for name, value in measure(simulate, corner.vdd).items():
        figure(name, value)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TdcError, spice.SimulationError) as error:
        fail(str(error))
