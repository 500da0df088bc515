import json
import subprocess

import numpy as np
import pytest

from oliphase import model_run as mr
from oliphase.agreement import fitted_gain

STEP = 6.5e-12
KDCO = 0.98e6
CODE = 700
N = 16


def straight_ring(offset=1e-12):
    low = N * mr.REFERENCE_FREQUENCY - KDCO * CODE
    return mr.loop_bench_parameters(STEP, (low, low + 1023 * KDCO), 40e-12, tdc_offset=offset)


def first_cycles(tmp_path, phase_step, parameters=None, code=CODE, cycles=12):
    """The filter with the least gains and plain rounding, so the code stays put for a few cycles."""
    values = mr.case(id=1, mode=mr.MODE_PRESET, n=N, cycles=cycles, start=phase_step, band=3,
                     code=code, kp=1, ki=1, gain=3000, order=0, record=mr.RECORD_TRAJECTORY)
    results = mr.run(parameters or straight_ring(), [values], tmp_path, binary=mr.FILTER_BINARY,
                     trajectory=True)
    return results.trajectories[1]


def test_tdc_word_of_a_late_and_an_early_edge(tmp_path):
    # 65 ps late less the 1 ps offset is 9.85 steps, and 29.25 ps early plus 1 ps is 4.65 steps
    late = first_cycles(tmp_path / "late", 10 * STEP)
    assert (late["taps"][0], late["lead"][0], late["sat"][0]) == (9, 1, 0)
    early = first_cycles(tmp_path / "early", -4.5 * STEP)
    assert (early["taps"][0], early["lead"][0], early["sat"][0]) == (4, 0, 0)
    assert early["error"][0] == pytest.approx(-4.5 * STEP, abs=1e-15)


def test_tdc_saturates_with_the_right_sign(tmp_path):
    far = first_cycles(tmp_path, 40 * STEP)
    assert (far["taps"][0], far["lead"][0], far["sat"][0]) == (16, 1, 1)


def test_ring_runs_at_its_code_and_counts_n(tmp_path):
    # 20 LSB above the code for N x fref the divided edge comes earlier each cycle
    trajectory = first_cycles(tmp_path, 0.0, code=CODE + 20)
    frequency = N * mr.REFERENCE_FREQUENCY + 20 * KDCO
    drift = np.diff(trajectory["error"][:6])
    assert drift == pytest.approx(np.full(5, N / frequency - mr.T_REF), abs=2e-15)
    assert np.all(trajectory["count"][1:] == N)


def test_step_response_gives_the_gain_it_was_built_with(tmp_path):
    parameters = straight_ring(0.0)
    g = KDCO / (N * mr.REFERENCE_FREQUENCY ** 2 * STEP)
    kp = 0.084 / g
    errors, codes = mr.step_response(parameters, 3, CODE, N, round(kp * 1024),
                                     round(0.0075 * kp * 2 ** 18), round(g * 2 ** 15),
                                     14 * STEP, 40, tmp_path)
    assert len(errors) == len(codes) == 40
    assert errors[0] == pytest.approx(14 * STEP, abs=1e-15)
    assert codes[2] > CODE
    assert fitted_gain(errors / STEP, codes) == pytest.approx(g, rel=0.05)


def test_step_response_refuses_a_divider_out_of_range(tmp_path):
    with pytest.raises(mr.ModelError):
        mr.step_response(straight_ring(), 3, CODE, 17, 100, 10, 3000, 0.0, 20, tmp_path)


def test_garbled_parameter_file_stops_the_model(tmp_path):
    mr.build("model-filter")
    straight_ring().write(tmp_path / "parameters.txt")
    text = (tmp_path / "parameters.txt").read_text().split()
    (tmp_path / "parameters.txt").write_text(" ".join(text[:-40]) + "\n")
    mr.write_cases([mr.case(id=1, mode=mr.MODE_PRESET, cycles=10)], tmp_path / "cases.txt")
    result = subprocess.run([str(mr.FILTER_BINARY), "+parameters=parameters.txt",
                             "+cases=cases.txt", "+summary=summary.txt"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


def test_parameters_refuse_garbled_json():
    text = json.loads(straight_ring().to_json())
    mr.Parameters.from_json(json.dumps(text))
    missing = dict(text)
    del missing["tdc_step"]
    with pytest.raises(mr.ModelError):
        mr.Parameters.from_json(json.dumps(missing))
    falling = dict(text, band_frequencies=[[5e9, 4e9, 6e9]] * mr.BANDS)
    with pytest.raises(mr.ModelError):
        mr.Parameters.from_json(json.dumps(falling))
    with pytest.raises(mr.ModelError):
        mr.Parameters.from_json("{not json")


def test_band_fit_passes_through_its_points():
    parameters = straight_ring()
    low = N * mr.REFERENCE_FREQUENCY - KDCO * CODE
    for code in mr.FIT_CODES:
        assert parameters.frequency(0, code) == pytest.approx(low + KDCO * code, rel=1e-9)


def test_cases_refuse_unknown_fields_and_repeated_ids(tmp_path):
    with pytest.raises(mr.ModelError):
        mr.case(id=1, colour=3)
    with pytest.raises(mr.ModelError):
        mr.write_cases([mr.case(id=1), mr.case(id=1)], tmp_path / "cases.txt")
    assert len(mr.CASE_FIELDS) == 46 and mr.CASE_FIELDS[-1] == "mark"


def test_lock_in_of_a_large_tone_follows_the_linear_loop(tmp_path):
    """Three TDC steps of modulation keep the quantizer near its step gain, so the loop closes as
    the transfer of loop_model says."""
    from oliphase.loop_model import closed_loop
    from oliphase.model_measure import lock_in, tone_cycles

    parameters = straight_ring(0.0)
    g = KDCO / (N * mr.REFERENCE_FREQUENCY ** 2 * STEP)
    kp, ki = 0.084 / g, 0.0075 * 0.084 / g
    record, start = 4096, 600
    cases = []
    for target in (2e6, 5.6e6, 12e6):
        frequency = tone_cycles(target, record) / (record * mr.T_REF)
        values = mr.case(id=len(cases), mode=mr.MODE_PRESET, n=N, cycles=start + record, band=3,
                         code=CODE, kp=round(kp * 1024), ki=round(ki * 2 ** 18),
                         gain=round(g * 2 ** 15), tones_from=100, record_from=start)
        cases.append(mr.with_tones(values, [(frequency, 3 * STEP, 0.2)]))
    results = mr.run(parameters, cases, tmp_path, binary=mr.FILTER_BINARY)
    for values in cases:
        summary = results.summaries[values["id"]]
        assert summary["tone_cycles"] == record
        measured = lock_in(summary["tone_cos"], summary["tone_sin"], summary["tone_cycles"],
                           summary["tone_missing"], values["tone0_hz"], values["tone0_s"], 0.2)
        expected = closed_loop(values["tone0_hz"], g, kp, ki)
        assert abs(20 * np.log10(abs(measured / expected))) < 1.0
        assert abs(np.angle(measured / expected, deg=True)) < 20


def test_bias_drift_slows_a_preset_ring(tmp_path):
    # 4% less current at code 700 of a DAC with a base of 2112 LSB is the current of code 587.5
    parameters = straight_ring(0.0)
    parameters.bias_drift = 0.04
    trajectory = first_cycles(tmp_path, 0.0, parameters=parameters)
    frequency = N * mr.REFERENCE_FREQUENCY - (CODE - (0.96 * (mr.DAC_BASE_LSB + CODE)
                                                      - mr.DAC_BASE_LSB)) * KDCO
    drift = np.diff(trajectory["error"][:6])
    assert drift == pytest.approx(np.full(5, N / frequency - mr.T_REF), rel=0.01)


def test_parameters_refuse_a_large_bias_drift():
    text = json.loads(straight_ring().to_json())
    with pytest.raises(mr.ModelError):
        mr.Parameters.from_json(json.dumps(dict(text, bias_drift=0.5)))


def test_speed_ramp_moves_the_ring_by_equal_steps(tmp_path):
    # 0.2% faster over 10 cycles from cycle 5 gives the divided period 0.64 ps shorter a cycle
    start, length, change = 5, 10, 0.002
    values = mr.case(id=1, mode=mr.MODE_PRESET, n=N, cycles=24, band=3, code=CODE, kp=1, ki=1,
                     gain=3000, order=0, record=mr.RECORD_TRAJECTORY, ramp_cycle=start,
                     ramp_length=length, ramp_change=change)
    results = mr.run(straight_ring(0.0), [values], tmp_path, binary=mr.FILTER_BINARY,
                     trajectory=True)
    error = results.trajectories[1]["error"]
    rows = np.arange(1, len(error))
    share = np.clip((rows - start + 1) / length, 0, 1)
    expected = mr.T_REF / (1 + change * share) - mr.T_REF
    assert np.diff(error) == pytest.approx(expected, abs=0.05e-12)


def test_speed_ramp_needs_a_length():
    with pytest.raises(mr.ModelError):
        mr.case(id=1, ramp_cycle=100, ramp_length=0, ramp_change=0.05)
