#!/usr/bin/env python3
"""DAC carry steps over 16 fixed mismatch seeds of 15 mV threshold offset (bench `dac`).

ASAP7 has no mismatch models, so every transistor of the DAC gets its own BSIM-CMG delvtrand,
drawn here from a Gaussian of 15 mV with seed s for sample s. A cell instance with multiplier m
stands for m unit devices, each with its own offset, so it gets 15 mV / sqrt(m); the base
(nfin=10 m=256) is 2560 units and gets 15 mV / sqrt(2560). The bias stays nominal because it scales
every cell alike, and settle = 1 bypasses its filter resistor, whose leakage drop would do the same.
The output is held at the ring top voltage at 5 GHz. One ngspice run solves the nominal DAC and
the 16 samples at 16 codes each; the figures are the worst over the samples.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from oliphase import spice  # noqa: E402
from oliphase.bench import BenchError, Corner, cpu_seconds, fail, figure  # noqa: E402

SEEDS = 16
SIGMA = 0.015               # V, threshold offset of one unit transistor
RING_TOP = 0.41             # V, ring top at 5 GHz, typical corner
BITS = 10
CODES = (0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 255, 511, 767, 768, 1023)
# Failed operating points are solved again by the deck itself, which ends with an "error:" line of
# its own when one never solves. ngspice words such a failure in several ways (a singular matrix, too
# many iterations, an aborted op, a missing v(ring) after it), so only the deck's line is fatal here.
RETRIED = r"^(?!error:)"
FIGURES = ("base_ua", "lsb_na", "full_scale_ratio", "nominal_carry_step_lsb",
           "carry_step_max_lsb", "carry_step_min_lsb", "carry_step_sigma_lsb",
           "carry255_step_max_lsb", "carry255_step_min_lsb", "carry767_step_max_lsb",
           "carry767_step_min_lsb", "unit_sigma_pct", "retried")

CIRCUIT = f"""
vsup vdd 0 {{vdd}}
vring ring 0 {RING_TOP}
vsettle settlein 0 0
Xsettle vdd 0 settlein settle logic_driver
Xbias vdd 0 settle vbp bias
Xdac vdd 0 vbp {' '.join(f'd{k}' for k in range(BITS))} ring dac

* code inputs through the logic's output cells (inverting)
""" + "".join(f"vc{k} c{k} 0 {{vdd}}\nXd{k} vdd 0 c{k} d{k} logic_driver\n" for k in range(BITS))


def offsets(seed):
    """delvtrand of every DAC device for one sample, in a fixed order."""
    rng = np.random.default_rng(seed)
    values = {"nbase": rng.normal(0, SIGMA / np.sqrt(2560))}
    for bit in range(BITS):
        values[f"ncell{bit}"] = rng.normal(0, SIGMA / np.sqrt(2 ** bit))
        for device in ("ninvn", "ninvp", "npass", "ndump"):
            values[f"{device}{bit}"] = rng.normal(0, SIGMA)
    return values


SOLVE = """
foreach code {codes}
  let const.k = 0
  while const.k < 10
    let bit = floor($code/2^const.k) - 2*floor($code/2^(const.k+1))
    let level = (1 - bit)*const.supply
    set lv = "$&level"
    set kk = "$&const.k"
    alter vc$kk dc = $lv
    let const.k = const.k + 1
  end
  * Now and then an operating point fails, or converges with a wrong branch current in the ring
  * source while every node voltage is right. So the output is summed from the drain currents of
  * the base (ids is per unit of m) and of the pass switches, and each point is solved until two
  * solutions agree within 10 nA, at most five times. Points that needed more than two tries are
  * counted.
  let const.last = -1
  let const.tries = 0
  while const.tries < 5
    destroy all
    op
    let const.solved = -1
    let const.solved = v(ring)
    let const.tries = const.tries + 1
    if const.solved > 0
      let const.now = -(256*@n.xdac.nbase[ids] + {passes})
      if abs(const.now - const.last) < 10n
        let const.cur[{row}*1024 + $code] = const.now
        if const.tries > 2
          let const.retried = const.retried + 1
        end
        let const.tries = 5
      end
      let const.last = const.now
    end
  end
end
"""

RESULT = """
setplot const
let failed = 0
foreach code {codes}
  let r = 0
  while r < {rows}
    if cur[r*1024 + $code] < 0
      let failed = failed + 1
    end
    let r = r + 1
  end
end

print retried
if failed > 0
  echo "error: $&failed operating points did not solve"
else
  let lsb = (cur[1023] - cur[0])/1023
  let step = vector({seeds})
  let step255 = vector({seeds})
  let step767 = vector({seeds})
  let unit = vector({seeds}*10)
  let s = 1
  while s < {rows}
    let step[s-1] = (cur[s*1024+512] - cur[s*1024+511])/lsb
    let step255[s-1] = (cur[s*1024+256] - cur[s*1024+255])/lsb
    let step767[s-1] = (cur[s*1024+768] - cur[s*1024+767])/lsb
    let k = 0
    while k < 10
      let w = 2^k
      let nominal = cur[w] - cur[0]
      let unit[(s-1)*10 + k] = ((cur[s*1024+w] - cur[s*1024]) / nominal - 1)*sqrt(w)
      let k = k + 1
    end
    let s = s + 1
  end
  let unit_mean = mean(unit)
  let unit_sigma = sqrt(mean((unit - unit_mean)^2)*{units}/({units}-1))
  let step_mean = mean(step)
  let step_sigma = sqrt(mean((step - step_mean)^2)*{seeds}/({seeds}-1))
  let base_ua = cur[0]*1e6
  let lsb_na = lsb*1e9
  let full_scale_ratio = (cur[1023] - cur[0])/cur[0]
  let nominal_carry_step_lsb = (cur[512] - cur[511])/lsb
  let carry_step_max_lsb = vecmax(step)
  let carry_step_min_lsb = vecmin(step)
  let carry_step_sigma_lsb = step_sigma
  let carry255_step_max_lsb = vecmax(step255)
  let carry255_step_min_lsb = vecmin(step255)
  let carry767_step_max_lsb = vecmax(step767)
  let carry767_step_min_lsb = vecmin(step767)
  let unit_sigma_pct = unit_sigma*100
  print base_ua lsb_na full_scale_ratio nominal_carry_step_lsb
  print carry_step_max_lsb carry_step_min_lsb carry_step_sigma_lsb
  print carry255_step_max_lsb carry255_step_min_lsb carry767_step_max_lsb carry767_step_min_lsb
  print unit_sigma_pct
end
"""


def deck(corner):
    codes = " ".join(str(code) for code in CODES)
    passes = " + ".join(f"@n.xdac.npass{bit}[ids]" for bit in range(BITS))
    lines = ["* oliphase DAC carry steps under mismatch",
             f".include {corner.header}", f".include {corner.netlist}", CIRCUIT,
             ".control",
             "* One LSB is 0.03% of the output, far below the default reltol, so the solver is",
             "* tightened. The transient fallback of the operating point is off (step 0) because,",
             "* when it takes over here, it returns source currents that are not a solution.",
             "option reltol=1e-6",
             "optran 1 1 1 0 1u 0",
             "* result table: row 0 nominal, row s is sample s, -1 marks a point that did not solve",
             "setplot const",
             f"let cur = vector({SEEDS + 1}*1024)*0 - 1",
             "let supply = -1", "let retried = 0", "let k = 0", "let last = 0", "let now = 0",
             "let tries = 0", "let solved = 0",
             "op", "let const.supply = v(vdd)", "setplot const",
             "if supply < 0", '  echo "error: no operating point for the supply"', "end"]
    for row in range(SEEDS + 1):
        lines.append(f"* sample {row}" if row else "* nominal")
        if row:
            for device, value in offsets(row).items():
                lines.append(f"alter n.xdac.{device} delvtrand = {value:.6e}")
        lines.append(SOLVE.format(codes=codes, passes=passes, row=row))
    lines.append(RESULT.format(codes=codes, rows=SEEDS + 1, seeds=SEEDS, units=SEEDS * 10))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    corner = Corner.from_environment()
    text = spice.run(deck(corner), corner.folder / "dac", "carry", tolerate=RETRIED)
    found = spice.measures(text)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the DAC deck printed no {', '.join(missing)}")
    for name in FIGURES:
        figure(name, found[name])
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError) as error:
        fail(str(error))
