import numpy as np
import pytest

from oliphase import model_checks as mc
from oliphase import model_run as mr
from oliphase import modelbench

STEP = 6.5e-12
KDCO = 1.0e6
N = 16


def straight(offset=0.0):
    low = N * mr.REFERENCE_FREQUENCY - KDCO * 600
    return mr.loop_bench_parameters(STEP, (low, low + 1023 * KDCO), 40e-12, tdc_offset=offset)


def test_lock_code_and_true_gain_of_a_straight_band():
    parameters = straight()
    assert mc.lock_code(parameters, 0, N) == pytest.approx(600, abs=1e-6)
    # a ring 1% slow needs 1% of 5 GHz more, 50 codes
    assert mc.lock_code(parameters, 0, N, speed=0.99) == pytest.approx(600 + 50.5, abs=0.2)
    expected = KDCO / (N * mr.REFERENCE_FREQUENCY ** 2 * STEP)
    assert mc.true_gain(parameters, 0, 600, N) == pytest.approx(expected, rel=1e-6)
    assert mc.true_gain(parameters, 0, 600, 8) == pytest.approx(2 * expected, rel=1e-6)
    assert mc.lock_code(parameters, 0, 8) is None


def test_true_gain_needs_enough_codes():
    assert mc.true_gain(straight(), 0, 1020, N) > 0
    with pytest.raises(mc.CheckError):
        mc.true_gain(straight(), 0, 512, N, span=2000)


def test_gain_scales_the_band_about_code_512():
    parameters = straight()
    assert np.allclose(mc.frequencies(parameters, 0, gain=1.0), parameters.curve(0))
    slope = mc.frequencies(parameters, 0)[600] - mc.frequencies(parameters, 0)[512]
    doubled = mc.frequencies(parameters, 0, gain=2.0)
    halved = mc.frequencies(parameters, 0, gain=0.5)
    assert doubled[512] == pytest.approx(mc.frequencies(parameters, 0)[512])
    assert doubled[600] - doubled[512] == pytest.approx(2 * slope, rel=1e-9)
    assert halved[600] - halved[512] == pytest.approx(0.5 * slope, rel=1e-9)
    # lock 88 codes above 512 at gain 1, so 44 at twice the gain
    assert mc.lock_code(parameters, 0, N, gain=2.0) == pytest.approx(512 + 44, abs=1e-6)
    assert mc.true_gain(parameters, 0, 556, N, gain=2.0) == pytest.approx(
        2 * mc.true_gain(parameters, 0, 600, N), rel=1e-6)


def test_code_after_lock_is_the_mean_from_the_lock_on():
    # 100 cycles of search, then lock at 600 to 605 with the code drifting down 20 LSB later
    codes = np.concatenate([np.full(100, 800.0), np.tile([600.0, 602.0, 601.0, 605.0], 32),
                            np.full(128, 582.0)])
    locked = np.concatenate([np.zeros(100), np.ones(256)])
    trajectory = {"cycle": np.arange(356) + 40, "code": codes, "locked": locked}
    assert mc.code_after_lock(trajectory, 140) == pytest.approx(602.0)
    assert mc.code_after_lock(trajectory, 268) == pytest.approx(582.0)
    unlocked = dict(trajectory, locked=np.where(np.arange(356) == 150, 0.0, locked))
    with pytest.raises(mc.CheckError):
        mc.code_after_lock(unlocked, 140)
    with pytest.raises(mc.CheckError):
        mc.code_after_lock(trajectory, 300)
    with pytest.raises(mc.CheckError):
        mc.code_after_lock(trajectory, -1)


def test_decode_follows_sign_and_offset():
    parameters = straight(offset=1e-12)
    assert mc.decoded(10 * STEP, parameters) == pytest.approx(9.5)
    assert mc.decoded(-4.5 * STEP, parameters) == pytest.approx(-4.5)
    assert mc.decoded(40 * STEP, parameters) == pytest.approx(16.5)


def test_jump_residual_of_a_known_trajectory():
    integrator = np.array([700.0] * 5 + [697.5, 581.0, 580.5] + [580.0] * 10)
    jumped = np.zeros(len(integrator))
    jumped[6:] = 1
    before, after = mc.jump_residual({"integrator": integrator, "jumped": jumped}, 600.0)
    # the integrator in the cycle before the flag, and in the flag's first cycle
    assert before == pytest.approx(97.5)
    assert after == pytest.approx(-19.0)
    # the flag's first cycle picks the jump, not a later one
    jumped[9] = 0
    assert mc.jump_residual({"integrator": integrator, "jumped": jumped}, 600.0)[1] == pytest.approx(-19.0)


def test_jump_residual_fails_without_a_jump_or_a_record():
    flat = {"integrator": np.full(20, 700.0), "jumped": np.zeros(20)}
    with pytest.raises(mc.CheckError):
        mc.jump_residual(flat, 600.0)
    with pytest.raises(mc.CheckError):
        mc.jump_residual({"integrator": np.full(20, 700.0), "jumped": np.ones(20)}, 600.0)
    garbled = {"integrator": np.array([700.0, np.nan, 580.0]), "jumped": np.array([0, 0, 1])}
    with pytest.raises(mc.CheckError):
        mc.jump_residual(garbled, 600.0)
    with pytest.raises(mc.CheckError):
        mc.jump_residual({"integrator": np.full(5, 700.0), "jumped": np.zeros(4)}, 600.0)
    with pytest.raises(KeyError):
        mc.jump_residual({"code": np.full(5, 700.0)}, 600.0)


def summary(**values):
    base = {"locked": 1, "held": 1, "locked_from": 1000, "cycles": 2000, "held_from": 980}
    base.update(values)
    return base


def test_lock_times_pick_the_lock_and_count_a_miss_as_the_whole_run():
    assert modelbench.lock_time(summary(), True) == pytest.approx(1001 * mr.T_REF)
    assert modelbench.lock_time(summary(), False) == pytest.approx(2001 * mr.T_REF)
    assert modelbench.lock_time(summary(locked_from=-1), True) == pytest.approx(2001 * mr.T_REF)
    early, late = summary(locked_from=900), summary(locked_from=1200)
    times = [modelbench.lock_time(s, True) for s in (early, late)]
    assert max(times) == max(reversed(times)) == modelbench.lock_time(late, True)


def test_held_reads_the_trajectory_of_its_case():
    errors = np.concatenate([np.full(30, 20.0), np.full(90, 0.5)]) * STEP
    trajectory = {"error": errors, "count": np.full(120, N)}
    results = mr.Results({}, {3: trajectory}, np.zeros(0), "")
    assert modelbench.held(results, {"id": 3, "n": N}, STEP)
    assert not modelbench.held(results, {"id": 3, "n": 12}, STEP)
    with pytest.raises(modelbench.BenchError):
        modelbench.held(results, {"id": 4, "n": N}, STEP)


def test_relock_time_from_the_step():
    at = modelbench.RELOCK_AT
    cycles = at + modelbench.RELOCK_CYCLES
    assert modelbench.relock_time(summary(locked_from=at + 99, cycles=cycles)) == pytest.approx(
        100 * mr.T_REF)
    assert modelbench.relock_time(summary(locked_from=at - 500, cycles=cycles)) == 0.0
    assert modelbench.relock_time(summary(locked=0, cycles=cycles)) == pytest.approx(
        (cycles - at + 1) * mr.T_REF)


def test_lock_time_held_at_its_cycle():
    assert mc.lock_time_held(1165, 1177)
    # still counting at the end of a 2000-cycle case, or counting from the wrong end
    assert not mc.lock_time_held(1988, 1177)
    assert not mc.lock_time_held(1177, 1165)
    assert not mc.lock_time_held(1177, 1177)
    # a factor of 2 off, and no lock at all
    assert not mc.lock_time_held(582, 1177)
    assert not mc.lock_time_held(0, -1)
