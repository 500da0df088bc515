import numpy as np
import pytest

from oliphase import model_checks, model_run as mr, modelbench as mb
from oliphase.bench import BenchError
from oliphase.model_fits import check_timeout

STEP = 6.5e-12
KDCO = 0.98e6
N = 16


def two_draws():
    low = N * mr.REFERENCE_FREQUENCY - KDCO * 700
    parameters = mr.loop_bench_parameters(STEP, (low, low + 1023 * KDCO), 40e-12)
    parameters.dac_currents = parameters.dac_currents * 2
    parameters.dac_seeds = [None, 5]
    return parameters


def cold(identity, draw, code, gain_share, locked=1):
    values = mr.case(id=identity, n=N, draw=draw)
    summary = {"locked": locked, "band": 3, "code": code, "gain_reg": 0.0}
    if gain_share is not None:
        true = model_checks.true_gain(two_draws(), 3, code, N, draw=draw)
        summary["gain_reg"] = true * gain_share * mb.GAIN_WORD
    return values, summary


def results_of(pairs):
    return [values for values, _ in pairs], mr.Results(
        {values["id"]: summary for values, summary in pairs}, {}, np.zeros(0), "")


@pytest.mark.parametrize("order", [1, -1])
def test_gain_errors_pick_the_largest_of_each_group(order):
    pairs = [cold(0, 0, 600, 1.10), cold(1, 0, 640, 0.96), cold(2, 1, 500, 0.93),
             cold(3, 1, 520, 1.03)][::order]
    cases, results = results_of(pairs)
    nominal, mismatched = mb.gain_errors(two_draws(), cases, results)
    assert nominal == pytest.approx(10.0, abs=0.01)
    assert mismatched == pytest.approx(-7.0, abs=0.01)


def test_gain_errors_pass_over_a_start_that_never_locked():
    cases, results = results_of([cold(0, 0, 600, 1.02), cold(1, 0, 600, 0.5, locked=0)])
    assert mb.gain_errors(two_draws(), cases, results)[0] == pytest.approx(2.0, abs=0.01)


def test_gain_errors_fail_on_a_missing_summary():
    cases, results = results_of([cold(0, 0, 600, 1.0), cold(1, 0, 620, 1.0)])
    del results.summaries[1]
    with pytest.raises(BenchError):
        mb.gain_errors(two_draws(), cases, results)


def response_pair(locked_from=1100, cycles_read=None):
    values = mb.response_cases(0, N, STEP)[2]
    record = values["cycles"] - values["record_from"]
    amplitude, frequency = values["tone0_s"], values["tone0_hz"]
    k = np.arange(values["record_from"], values["cycles"])
    # a divided edge that follows half the modulation, a quarter period late
    divided = 0.5 * amplitude * np.sin(2 * np.pi * frequency * k * mr.T_REF - np.pi / 2)
    angle = 2 * np.pi * frequency * k * mr.T_REF
    summary = {"locked": 1, "held": 1, "locked_from": locked_from,
               "tone_cos": float(np.sum(divided * np.cos(angle))),
               "tone_sin": float(np.sum(divided * np.sin(angle))),
               "tone_cycles": record if cycles_read is None else cycles_read, "tone_missing": 0}
    return values, summary


def test_response_reads_a_known_tone():
    values, summary = response_pair()
    cases, results = results_of([(values, summary)])
    frequencies, response = mb.read_response(results, cases)
    assert frequencies[0] == values["tone0_hz"]
    assert abs(response[0]) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(response[0], deg=True) == pytest.approx(-90, abs=0.1)


def test_response_fails_when_the_trim_cannot_have_acted():
    cases, results = results_of([response_pair(locked_from=mb.COLD_CYCLES + 900)])
    with pytest.raises(BenchError):
        mb.read_response(results, cases)


def test_response_fails_on_a_short_record():
    cases, results = results_of([response_pair(cycles_read=1000)])
    with pytest.raises(BenchError):
        mb.read_response(results, cases)


# TDC timeout and reset from the fit

def test_timeout_inside_the_probes_passes():
    check_timeout(42.4, 4.1e-12, 55e-12)
    check_timeout(18.0, 12e-12, 100e-12)


@pytest.mark.parametrize("timeout, step, reset", [
    (16.5, 6e-12, 70e-12),      # inside the line
    (42.0, 6.5e-12, 70e-12),    # 273 ps, past the saturated probes
    (30.0, 6e-12, 0.0),
    (30.0, 6e-12, 2e-9),
    (float("nan"), 6e-12, 70e-12),
])
def test_implausible_timeout_or_reset_stops(timeout, step, reset):
    with pytest.raises(BenchError):
        check_timeout(timeout, step, reset)
