#!/usr/bin/env python3
"""Self-checking bench of the logic top around the real-number model (bench `logic`)."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from oliphase import model_checks, model_run  # noqa: E402
from oliphase.bench import BenchError, cpu_seconds, fail, figure, note  # noqa: E402
from oliphase.loop_model import REFERENCE_FREQUENCY  # noqa: E402
from oliphase.model_run import RECORD_TRAJECTORY, T_REF, case  # noqa: E402

CORNERS = ("tt", "ss", "ff")
# OLIPHASE_MODEL_CASES points the bench at another folder of model_<corner>.json files
CASES = Path(os.environ.get("OLIPHASE_MODEL_CASES", ROOT / "tests" / "cases"))
FOLDER = ROOT / "build" / "logic_bench"
DIVIDERS = range(8, 17)
PHASES = 4
COLD_CYCLES = 2000
LOCK_LIMIT = 6e-6
SPEEDS = (0.75, 0.85, 0.95, 1.05, 1.15, 1.25, 1.35)
GAIN_DIVIDERS = (8, 12, 16)
GAIN_TOLERANCE = 0.2
JUMP_OFFSET = 20
# The jump's step at acquisition, in TDC steps a cycle of ramp. The preset sits 6 steps a cycle
# fast and the filter reads ramps up to 12, so a step in LSB would leave that reach at a large g.
JUMP_RAMP = 2.5
JUMP_SHARE = 0.25
JUMP_GAINS = (0.5, 1.0, 2.0)     # the DAC gain over its own, forced at cycle 1 about code 512
OUT_OF_WINDOW = 30
STATUS_REFUSED = 1 << 5
CAUSE_NO_CLOCK, CAUSE_NO_BAND = 1, 2
ACQUIRE = 7                 # the sequencer's state number while it acquires
# CONTROL at its reset value (second-order sigma-delta, lock gain trim, jump) with enable set
CONTROL = 0x0781
BAND_OVERRIDE = 1 << 2
CODE_OVERRIDE = 1 << 3
GAIN_OVERRIDE = 1 << 4
OPEN_LOOP = 1 << 5
FAR_CODE = 1000
# Edge of reach: band 0 at code 1023 this far above the target at N = 16, and band 15 at code 0
# this far below it at N = 8 (negative: out of reach), for long enough that the bias relaxes after
# settle falls (20 us at tt, 29 us at ss)
REACH_MARGINS = (-0.01, 0.0, 0.004, 0.008, 0.015, 0.03)
REACH_CYCLES = 10000
# Temperature in lock at ss: the ring bench (schematic, release 0.4's CI run) puts band 0 at code
# 1023 at 5.943 GHz at -40 C against 5.569 GHz at 125 C, the ss corner's own temperature.
COOLING_SPEED = 5.943 / 5.569
COOLING_FROM = 2500
COOLING_CYCLES = 20000


class Checks:
    def __init__(self):
        self.failed = []
        self.passed = 0

    def expect(self, ok, what):
        if ok:
            self.passed += 1
        else:
            self.failed.append(what)
            note(f"FAILED: {what}")


def load(corner):
    path = CASES / f"model_{corner}.json"
    return model_run.Parameters.load(path)


def summary_text(summary):
    return (f"locked {int(summary['locked'])} from cycle {int(summary['locked_from'])}, cal_fail "
            f"{int(summary['cal_fail'])} cause {int(summary['cause'])}, band {int(summary['band'])}, "
            f"code {int(summary['code'])}, assertion failures {int(summary['failures'])}")


def locked_in_time(summary):
    return (summary["locked"] == 1 and summary["held"] == 1 and summary["cal_fail"] == 0
            and summary["failures"] == 0 and 0 <= summary["locked_from"]
            and (summary["locked_from"] + 1) * T_REF <= LOCK_LIMIT)


def cold_starts(checks, corner, parameters):
    cases = []
    for n in DIVIDERS:
        for phase in range(PHASES):
            cases.append(case(id=len(cases), n=n, cycles=COLD_CYCLES, start=phase * T_REF / PHASES,
                              noise=1, seed=n * 10 + phase))
    for speed in SPEEDS:
        for n in DIVIDERS:
            cases.append(case(id=len(cases), n=n, cycles=COLD_CYCLES, speed=speed, noise=1,
                              seed=n * 10 + 7, start=0.37 * T_REF))
    results = model_run.run(parameters, cases, FOLDER / corner / "cold")
    for values in cases:
        summary = results.summaries[values["id"]]
        what = (f"{corner}: cold start at N = {values['n']}, speed {values['speed']}, start "
                f"{values['start'] * 1e12:.0f} ps")
        reach = reachable(parameters, values["n"], values["speed"])
        if reach is True:
            checks.expect(locked_in_time(summary),
                          f"{what} locks within 6 us ({summary_text(summary)})")
            checks.expect(model_checks.lock_time_held(summary["lock_time_reg"],
                                                      summary["locked_from"]),
                          f"{what}: LOCK_TIME {int(summary['lock_time_reg'])} holds at the lock in "
                          f"cycle {int(summary['locked_from'])}")
        elif reach is False:
            checks.expect(failed_cleanly(summary, CAUSE_NO_BAND),
                          f"{what} is out of the ring's reach and ends in cal_fail with cause "
                          f"{CAUSE_NO_BAND} ({summary_text(summary)})")
        else:
            checks.expect(locked_in_time(summary) or failed_cleanly(summary, CAUSE_NO_BAND),
                          f"{what} at the end of the ring's reach locks within 6 us or ends in "
                          f"cal_fail with cause {CAUSE_NO_BAND} ({summary_text(summary)})")


def reachable(parameters, n, speed, margin=0.01):
    """True when a band reaches N times the reference with MARGIN to spare at both ends of its
    span, False when no band reaches it at all, and None in between. The sweep's slowest and
    fastest rings leave the range at the slow and fast corners, where a calibration that cannot
    succeed is the right outcome."""
    target = n * REFERENCE_FREQUENCY
    spans = [(speed * parameters.frequency(band, 0), speed * parameters.frequency(band, 1023))
             for band in range(model_run.BANDS)]
    if any(low * (1 + margin) <= target <= high * (1 - margin) for low, high in spans):
        return True
    if not any(low <= target <= high for low, high in spans):
        return False
    return None


def failed_cleanly(summary, cause):
    return (summary["cal_fail"] == 1 and summary["cause"] == cause and summary["locked"] == 0
            and summary["failures"] == 0)


def losses(summary):
    return (int(summary["status_reg"]) >> 10) & 7


def edge_of_reach(checks, corner, parameters):
    """Rings slowed until band 0's top sits at the target or a little either side of it, with
    the bias relaxing in the model for 10,000 cycles. Either the loop locks and keeps lock, or it
    reports that no band holds the target without ever claiming lock; never a lock that is lost
    once the bias has moved."""
    top = parameters.frequency(0, model_run.CODES - 1)
    bottom = parameters.frequency(model_run.BANDS - 1, 0)
    cases, edges = [], []
    for n, edge, sign in ((16, top, 1), (8, bottom, -1)):
        for margin in REACH_MARGINS:
            speed = (1 + sign * margin) * n * REFERENCE_FREQUENCY / edge
            cases.append(case(id=len(cases), n=n, cycles=REACH_CYCLES, speed=speed, noise=1,
                              seed=n + len(cases)))
            edges.append(("band 0's top above", margin) if sign > 0
                         else ("band 15's floor below", margin))
    results = model_run.run(parameters, cases, FOLDER / corner / "reach")
    for values, (which, margin) in zip(cases, edges):
        summary = results.summaries[values["id"]]
        kept = (summary["locked"] == 1 and summary["held"] == 1 and losses(summary) == 0
                and summary["failures"] == 0)
        refused = failed_cleanly(summary, CAUSE_NO_BAND) and summary["locked_from"] < 0
        checks.expect(kept or refused,
                      f"{corner}: {which} N = {values['n']} by {margin * 100:+.1f}% over "
                      f"{REACH_CYCLES} cycles keeps lock or reports no band without a lock "
                      f"({summary_text(summary)}, losses {losses(summary)})")


def cooling_in_lock(checks, parameters):
    """N = 15 at ss, where only band 0 reaches the target, about 6% above its floor: the ring
    speeds up as from 125 C to -40 C over 64 us in lock. The code runs to its floor and the band
    moves once, and the loop must end locked."""
    values = case(id=0, n=15, cycles=COOLING_FROM + COOLING_CYCLES + 2000, noise=1, seed=15,
                  ramp_cycle=COOLING_FROM, ramp_length=COOLING_CYCLES,
                  ramp_change=COOLING_SPEED - 1)
    summary = model_run.run(parameters, [values], FOLDER / "ss" / "cooling").summaries[0]
    checks.expect(summary["locked"] == 1 and summary["held"] == 1 and summary["failures"] == 0
                  and losses(summary) <= 1,
                  f"ss: N = 15 keeps lock while the ring cools from 125 C to -40 C "
                  f"({summary_text(summary)}, losses {losses(summary)})")


def worst_seed_gains(checks, corner, parameters):
    draws = range(1, len(parameters.dac_currents))
    if not draws:
        checks.expect(False, f"{corner}: the case file holds no mismatch draw of the DAC")
        return
    cases = []
    for draw in draws:
        for n in GAIN_DIVIDERS:
            cases.append(case(id=len(cases), n=n, cycles=COLD_CYCLES, draw=draw, seed=draw))
    results = model_run.run(parameters, cases, FOLDER / corner / "gain")
    for values in cases:
        summary = results.summaries[values["id"]]
        measured = summary["gain_reg"] / 2 ** 15
        band, code = int(summary["band"]), int(summary["code"])
        true = model_checks.true_gain(parameters, band, code, values["n"], values["draw"])
        seed = parameters.dac_seeds[values["draw"]]
        checks.expect(summary["locked"] == 1 and abs(measured / true - 1) <= GAIN_TOLERANCE,
                      f"{corner}: DAC seed {seed}, N = {values['n']}: trimmed g {measured:.4f} "
                      f"against {true:.4f} ({summary_text(summary)})")


def band_for(parameters, n, gain=1.0):
    """The band whose code span holds N times the reference nearest its middle."""
    best = None
    for band in range(model_run.BANDS):
        target = model_checks.lock_code(parameters, band, n, gain=gain)
        if target is not None and (best is None or abs(target - 512) < abs(best[1] - 512)):
            best = (band, target)
    if best is None:
        raise BenchError(f"no band reaches N = {n}")
    return best


def jumps(checks, corner, parameters):
    """The ring 2.5 TDC steps a cycle slow and fast with its gain at half, once and twice its own,
    and 30 LSB with the starting phase swept, from the moment that the logic starts acquisition
    after its trim. The ring's speed is stepped then, so the jump must take up the step as well as
    what the coarse code left."""
    plan = [(None, gain, 1) for gain in JUMP_GAINS] + [(OUT_OF_WINDOW, 1.0, 8)]
    cases, expected = [], {}
    for n in (8, 16):
        for given, gain, phases in plan:
            band, target = band_for(parameters, n, gain)
            frequencies = model_checks.frequencies(parameters, band, gain=gain)
            kdco = (frequencies[int(target) + 16] - frequencies[int(target) - 16]) / 32
            ramp_per_lsb = kdco / (n * REFERENCE_FREQUENCY ** 2 * parameters.tdc_step)
            size = given if given is not None else JUMP_RAMP / ramp_per_lsb
            for sign in (-1, 1):
                # SIZE LSB of frequency, with the slope of the band about its lock code
                speed = 1 + sign * size * kdco / (n * REFERENCE_FREQUENCY)
                for phase in range(phases):
                    values = case(id=len(cases), n=n, cycles=COLD_CYCLES, step_state=ACQUIRE,
                                  step_speed=speed, start=phase * T_REF / phases,
                                  gain_factor=gain, gain_cycle=1 if gain != 1.0 else -1,
                                  noise=int(phases > 1), seed=phase, record=RECORD_TRAJECTORY)
                    cases.append(values)
                    expected[values["id"]] = (size, gain, n, sign, speed, given is None)
    results = model_run.run(parameters, cases, FOLDER / corner / "jump", trajectory=True)
    for values in cases:
        size, gain, n, sign, speed, jumping = expected[values["id"]]
        summary = results.summaries[values["id"]]
        side = "slow" if sign < 0 else "fast"
        what = f"{corner}: ring {size:.0f} LSB {side} at acquisition, N = {n}"
        if jumping:
            what += f", g x {gain}"
            trajectory = results.trajectories[values["id"]]
            try:
                target = model_checks.code_after_lock(trajectory, int(summary["locked_from"]))
                before, after = model_checks.jump_residual(trajectory, target)
            except model_checks.CheckError as error:
                checks.expect(False, f"{what}: {error}")
                continue
            note(f"{what}: {before:+.1f} LSB before the jump, {after:+.2f} after")
            checks.expect(abs(after) <= JUMP_SHARE * max(abs(before), size),
                          f"{what}: {before:+.1f} LSB before the jump, {after:+.2f} after")
        else:
            checks.expect(locked_in_time(summary),
                          f"{what}, start {values['start'] * 1e12:.0f} ps, locks "
                          f"({summary_text(summary)})")


def clamp_moves_band(checks, corner, parameters):
    """A band whose span stops 1% short of the target, the ring slowed to put it there and the band
    forced: the code runs into the top and the band must move one step faster."""
    tops = [parameters.frequency(band, model_run.CODES - 1) for band in range(model_run.BANDS)]
    # the highest N that a band other than band 0 reaches, since band 0 has no faster band
    for n in reversed(DIVIDERS):
        target = n * REFERENCE_FREQUENCY
        reaching = [band for band in range(1, model_run.BANDS) if tops[band] >= target]
        if reaching:
            break
    else:
        lowest = 8 * REFERENCE_FREQUENCY / 1e9
        checks.expect(False, f"{corner}: no band but band 0 reaches {lowest:.2f} GHz")
        return
    band = max(reaching)
    speed = 0.99 * target / tops[band]
    values = case(id=0, n=n, cycles=COLD_CYCLES, band=band, speed=speed,
                  control=CONTROL | BAND_OVERRIDE)
    summary = model_run.run(parameters, [values], FOLDER / corner / "clamp").summaries[0]
    checks.expect(summary["locked"] == 1 and summary["band"] == band - 1,
                  f"{corner}: band {band} ends 1% below {target / 1e9:.2f} GHz, the clamp moves to "
                  f"band {band - 1} and locks ({summary_text(summary)})")


def overrides(checks, parameters):
    """Band, code and gains given through the registers. CODE_SET is where acquisition starts, as
    the register map has it, so the loop must still lock in BAND_SET from a code 20 LSB slow and
    from a code far on the fast side. With open_loop the band and code stay at the set values."""
    n = 16
    band, target = band_for(parameters, n)
    gain = model_checks.true_gain(parameters, band, int(target), n)
    words = dict(band=band, gain=round(gain * 2 ** 15), kp=round(0.084 / gain * 2 ** 10),
                 ki=round(0.0075 * 0.084 / gain * 2 ** 18))
    given = CONTROL | BAND_OVERRIDE | CODE_OVERRIDE | GAIN_OVERRIDE
    cases = [case(id=0, n=n, cycles=COLD_CYCLES, code=round(target) - JUMP_OFFSET, control=given,
                  **words),
             case(id=1, n=n, cycles=COLD_CYCLES, code=FAR_CODE, control=given, **words),
             case(id=2, n=n, cycles=COLD_CYCLES // 4, code=FAR_CODE, control=CONTROL | OPEN_LOOP,
                  **words)]
    results = model_run.run(parameters, cases, FOLDER / "tt" / "overrides")
    for values in cases[:2]:
        summary = results.summaries[values["id"]]
        read = (int(summary["gain_reg"]), int(summary["kp_reg"]), int(summary["ki_reg"]))
        checks.expect(locked_in_time(summary) and summary["band"] == band
                      and read == (words["gain"], words["kp"], words["ki"] & 0xFFFF),
                      f"tt: overrides with CODE_SET {values['code']} lock in band {band} "
                      f"({summary_text(summary)}, GAIN, KP, KI read {read})")
    summary = results.summaries[2]
    checks.expect(summary["band"] == band and summary["code"] == FAR_CODE
                  and summary["locked"] == 0 and summary["cal_fail"] == 0,
                  f"tt: open loop holds band {band} and code {FAR_CODE} ({summary_text(summary)})")


def failures_reported(checks, parameters):
    """Calibrations that cannot succeed: a ring too fast for every band at N = 8, which still
    passes the clock check, and a silent divider."""
    fast = 1.15 * 8 * REFERENCE_FREQUENCY / parameters.frequency(model_run.BANDS - 1, 0)
    cases = [case(id=0, n=8, cycles=COLD_CYCLES, speed=max(fast, 1.0), record=RECORD_TRAJECTORY),
             case(id=1, n=16, cycles=COLD_CYCLES, silent_divider=1, record=RECORD_TRAJECTORY)]
    results = model_run.run(parameters, cases, FOLDER / "tt" / "calibration_failure",
                            trajectory=True)
    reported = True
    for values, cause, what in ((cases[0], CAUSE_NO_BAND, "a ring too fast for every band"),
                                (cases[1], CAUSE_NO_CLOCK, "a silent divider")):
        summary = results.summaries[values["id"]]
        trajectory = results.trajectories.get(values["id"])
        never = trajectory is not None and not np.any(trajectory["locked"])
        failed = np.flatnonzero(trajectory["cal_fail"]) if trajectory is not None else []
        held = len(failed) > 0 and model_checks.lock_time_held(
            summary["lock_time_reg"], int(trajectory["cycle"][failed[0]]))
        ok = summary["cal_fail"] == 1 and summary["cause"] == cause and never and held
        reported &= ok
        checks.expect(ok, f"tt: {what} ends in cal_fail with cause {cause}, never locks and holds "
                          f"LOCK_TIME at the failure ({summary_text(summary)}, LOCK_TIME "
                          f"{int(summary['lock_time_reg'])})")
    return int(reported)


def divider_refused(checks, parameters):
    cases = [case(id=0, n=12, cycles=COLD_CYCLES, write_n=7),
             case(id=1, n=12, cycles=COLD_CYCLES, write_n=17)]
    results = model_run.run(parameters, cases, FOLDER / "tt" / "refused")
    for values in cases:
        summary = results.summaries[values["id"]]
        refused = int(summary["status_reg"]) & STATUS_REFUSED
        checks.expect(bool(refused) and summary["div_n"] == 12 and summary["divider_reg"] == 12
                      and locked_in_time(summary),
                      f"tt: N = {values['write_n']} refused, N = 12 kept and locked "
                      f"(status {int(summary['status_reg']):#06x}, div_n {int(summary['div_n'])})")


def reset_unknowns(checks):
    """Unknown outputs of the Icarus reset test, whose logic must also lock when it is enabled
    again after the reset in the middle of its calibration."""
    try:
        from oliphase.logic_reset import ResetTestError, reset_test
    except ImportError as error:
        raise BenchError(f"the reset test of the logic top is missing: {error}") from error
    try:
        result = reset_test()
    except ResetTestError as error:
        raise BenchError(str(error)) from error
    checks.expect(result.relock_cycle >= 0,
                  f"reset test: enabled again after the reset, the logic locks "
                  f"(in cycle {result.relock_cycle})")
    return result.unknown


def main():
    checks = Checks()
    corners = {corner: load(corner) for corner in CORNERS}
    for corner, parameters in corners.items():
        note(f"corner {corner}: model parameters from {CASES / f'model_{corner}.json'}")
        cold_starts(checks, corner, parameters)
        worst_seed_gains(checks, corner, parameters)
        jumps(checks, corner, parameters)
        clamp_moves_band(checks, corner, parameters)
        edge_of_reach(checks, corner, parameters)
    cooling_in_lock(checks, corners["ss"])
    overrides(checks, corners["tt"])
    reported = failures_reported(checks, corners["tt"])
    divider_refused(checks, corners["tt"])
    unknown = reset_unknowns(checks)
    note(f"{checks.passed} checks passed, {len(checks.failed)} failed")
    figure("checks", checks.passed + len(checks.failed))
    figure("failures", len(checks.failed))
    figure("calibration_failure_reported", reported)
    figure("reset_unknown_outputs", unknown)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_run.ModelError, model_checks.CheckError, ValueError) as error:
        fail(str(error))
