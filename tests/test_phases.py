"""Spacing of the eight phases, and the phases bench's search and snapshot reader, on known inputs."""

import numpy as np
import pytest

from oliphase.edges import crossings
from oliphase.spacing import SpacingError, spacing_errors, spacings, worst_and_rms

PERIOD = 200e-12


def edges(shifts=(0,) * 8, cycles=6, period=PERIOD, start=13e-12):
    """Rising edges of ph0 to ph7, phase k at k/8 of the period plus its shift."""
    return [start + np.arange(cycles) * period + k * period / 8 + shifts[k] for k in range(8)]


def test_even_phases_give_zero_error_and_the_period():
    errors, period = spacing_errors(edges())
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert np.allclose(errors, 0, atol=1e-18)


def test_a_late_phase_widens_the_gap_before_it_and_narrows_the_one_after():
    errors, _ = spacing_errors(edges(shifts=(0, 0, 3e-12, 0, 0, 0, 0, 0)))
    expected = np.array([0, 3, -3, 0, 0, 0, 0, 0]) * 1e-12
    assert np.allclose(errors, expected, atol=1e-16)


def test_unequal_gaps_are_read_in_their_own_slots():
    shifts = np.array([0, 1, 3, 6, 10, 15, 21, 28]) * 0.5e-12
    gaps, period = spacings(edges(shifts=shifts))
    assert period == pytest.approx(PERIOD)
    assert np.allclose(gaps - PERIOD / 8, np.array([1, 2, 3, 4, 5, 6, 7, -28]) * 0.5e-12, atol=1e-16)


def test_error_is_against_the_runs_own_period():
    errors, period = spacing_errors(edges(period=210e-12, shifts=(0, -2e-12, 0, 0, 0, 0, 0, 0)),
                                    cycles=4)
    assert period == pytest.approx(210e-12)
    assert errors[0] == pytest.approx(-2e-12, abs=1e-16)
    assert errors[1] == pytest.approx(2e-12, abs=1e-16)


def test_cycles_before_the_start_are_left_out():
    early = edges()
    late = edges(shifts=(0, 0, 0, 0, 4e-12, 0, 0, 0), start=13e-12 + 6 * PERIOD)
    joined = [np.concatenate([a, b]) for a, b in zip(early, late)]
    errors, _ = spacing_errors(joined, start=13e-12 + 6 * PERIOD - 1e-12)
    assert errors[3] == pytest.approx(4e-12, abs=1e-16)
    assert errors[4] == pytest.approx(-4e-12, abs=1e-16)


def test_swapped_phases_fail():
    swapped = edges()
    swapped[3], swapped[4] = swapped[4], swapped[3]
    with pytest.raises(SpacingError):
        spacings(swapped)


def test_missing_edge_fails():
    missing = edges()
    missing[5] = np.delete(missing[5], 2)
    with pytest.raises(SpacingError):
        spacings(missing)


def test_extra_edge_fails():
    extra = edges()
    extra[6] = np.sort(np.append(extra[6], extra[6][1] + 5e-12))
    with pytest.raises(SpacingError):
        spacings(extra)


@pytest.mark.parametrize("garble", [
    lambda e: e[:7],
    lambda e: e[:3] + [np.array([np.nan])] + e[4:],
    lambda e: e[:2] + [e[2][::-1]] + e[3:],
    lambda e: [np.array([])] + e[1:],
    lambda e: [x[:1] for x in e],
])
def test_garbled_edges_fail(garble):
    with pytest.raises(SpacingError):
        spacings(garble(edges()))


def test_phases_from_sampled_waveforms():
    # 8 phases at 5 GHz with 20 ps edges, sampled every 2 ps, ph6 early by 1.5 ps
    t = np.arange(0, 1.2e-9, 2e-12)
    shifts = [0, 0, 0, 0, 0, 0, -1.5e-12, 0]
    found = []
    for k in range(8):
        phase = (t - k * PERIOD / 8 - shifts[k]) % PERIOD
        v = 0.7 * (np.clip(phase / 20e-12, 0, 1) - np.clip((phase - PERIOD / 2) / 20e-12, 0, 1))
        found.append(crossings(t, v, 0.35, hysteresis=0.05))
    errors, period = spacing_errors(found, start=0.1e-9, cycles=4)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert errors[5] == pytest.approx(-1.5e-12, abs=0.05e-12)
    assert errors[6] == pytest.approx(1.5e-12, abs=0.05e-12)
    assert np.max(np.abs(np.delete(errors, [5, 6]))) < 0.05e-12


@pytest.mark.parametrize("errors, worst", [
    ([[1e-12, -3e-12], [2e-12, 0.0]], 3e-12),
    ([[-1e-12, 3e-12], [-2e-12, 0.0]], 3e-12),
    ([[2e-12, 0.0], [1e-12, -1.5e-12]], 2e-12),
    ([[1e-12, -1.5e-12], [-2e-12, 0.0]], 2e-12),
])
def test_worst_is_the_largest_distance_from_zero_in_either_order(errors, worst):
    found, rms = worst_and_rms(errors)
    assert found == pytest.approx(worst)
    assert rms == pytest.approx(np.sqrt(np.mean(np.square(errors))))


@pytest.mark.parametrize("errors", [[], [[1e-12, np.nan]]])
def test_worst_of_nothing_or_garbage_fails(errors):
    with pytest.raises(SpacingError):
        worst_and_rms(errors)


# band and code search, and the running state, of the phases bench

def bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parents[1] / "benches" / "phases.py"
    spec = importlib.util.spec_from_file_location("phases_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ring(scale=1.0):
    """A ring whose frequency falls with band and rises linearly by 30% over the code."""
    def frequency_at(band, code):
        return scale * 7.0e9 / (1 + 0.12 * band) * (0.8 + 0.3 * code / 1023)
    return frequency_at


@pytest.mark.parametrize("scale", [0.75, 1.0, 1.45])
def test_tune_lands_within_a_quarter_percent(scale):
    phases = bench()
    calls = []

    def counted(band, code):
        calls.append((band, code))
        return ring(scale)(band, code)

    band, code = phases.tune(counted)
    assert abs(ring(scale)(band, code) / 5e9 - 1) <= 0.0025
    # the band whose mid-code frequency is nearest 5 GHz, searched from either side
    nearest = min(range(16), key=lambda b: abs(ring(scale)(b, 512) - 5e9))
    assert band == nearest
    assert len(set(calls)) <= 10


def test_tune_fails_on_bands_out_of_order():
    phases = bench()

    def swapped(band, code):
        return ring()(1 if band == 3 else 3 if band == 1 else band, code)

    with pytest.raises(phases.BenchError):
        phases.tune(swapped)


def test_tune_fails_when_no_band_reaches_the_target():
    phases = bench()
    with pytest.raises(phases.BenchError):
        phases.tune(ring(0.4))


RAW = """Title: * test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xbench.xtop.iring)\tvoltage
\t2\tv(n.xbench.xtop.xring.nn0#di)\tvoltage
\t3\ti(v.xbench.vd0)\tcurrent
Values:
 0\t9.96e-10
\t0.40
\t0.10
\t1e-6
 1\t1.0e-09
\t0.41
\t0.11
\t2e-6

"""


def test_snapshot_keeps_the_last_point_of_plain_nodes(tmp_path):
    phases = bench()
    path = tmp_path / "snapshot.raw"
    path.write_text(RAW)
    assert phases.read_snapshot(path, 1.0e-9) == {"xbench.xtop.iring": pytest.approx(0.41)}


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("\t2e-6\n", ""),
    lambda text: text.replace("\t0.41\n", "\tnan\n"),
    lambda text: text.replace("Values:", "Values"),
    lambda text: text.replace("\t0.41\n", "\tx\n"),
    lambda text: "",
])
def test_garbled_snapshot_fails(tmp_path, garble):
    phases = bench()
    path = tmp_path / "snapshot.raw"
    path.write_text(garble(RAW))
    with pytest.raises(phases.BenchError):
        phases.read_snapshot(path, 1.0e-9)


def test_snapshot_that_stopped_early_or_is_missing_fails(tmp_path):
    phases = bench()
    path = tmp_path / "snapshot.raw"
    path.write_text(RAW)
    with pytest.raises(phases.BenchError):
        phases.read_snapshot(path, 2.0e-9)
    with pytest.raises(phases.BenchError):
        phases.read_snapshot(tmp_path / "none.raw", 1.0e-9)
