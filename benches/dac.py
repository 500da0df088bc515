#!/usr/bin/env python3
"""DAC code steps over 16 fixed mismatch seeds (bench `dac`)."""

import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from oliphase import dac_steps, mismatch, spice  # noqa: E402
from oliphase.bench import BenchError, Corner, cpu_seconds, fail, figure  # noqa: E402

# codes solved as they stand to check the superposition, around every carry of the upper bits
CHECKED = (0, 255, 256, 511, 512, 767, 768, 1023)
HEADROOM_TOP = 0.45         # V, top of the ring's range at 5 GHz


def main():
    corner = Corner.from_environment()
    steps = dac_steps.measure(corner)
    found = dac_steps.figures(steps)
    nominal = steps.currents()

    figure("base_ua", steps.base, 1e6)
    figure("lsb_na", steps.lsb, 1e9)
    figure("full_scale_ratio", (nominal[-1] - nominal[0]) / nominal[0])
    figure("nominal_carry_step_lsb", found["nominal"][511])
    figure("carry_step_max_lsb", found["max"][511])
    figure("carry_step_min_lsb", found["min"][511])
    figure("carry_step_sigma_lsb", found["sigma"][511])
    figure("carry255_step_max_lsb", found["max"][255])
    figure("carry255_step_min_lsb", found["min"][255])
    figure("carry767_step_max_lsb", found["max"][767])
    figure("carry767_step_min_lsb", found["min"][767])
    figure("step_max_lsb", found["step_max"])
    figure("step_min_lsb", found["step_min"])
    figure("unit_sigma_pct", found["unit_sigma"], 100)

    # superposition at the nominal draw and at the seed with the largest carry error
    worst = max(steps.draws, key=lambda seed: abs(steps.steps(seed)[511] - 1))
    error = max(dac_steps.superposition_error(steps, corner, CHECKED),
                dac_steps.superposition_error(steps, corner, CHECKED, worst))
    figure("superposition_error_lsb", error)

    top = dac_steps.measure(corner, seeds=(), ring_top=HEADROOM_TOP)
    figure("headroom_loss_pct", 100 * (1 - top.currents()[-1] / nominal[-1]))
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, dac_steps.StepsError,
            mismatch.NetlistError) as error:
        fail(str(error))
