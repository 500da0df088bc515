"""Known answers for the ring sweep's reading, planning and deck."""

from types import SimpleNamespace

import numpy as np
import pytest

from oliphase import ringsweep
from oliphase.edges import WaveformError
from oliphase.ringsweep import (FIRST_GUESS, PHASES, READ_CYCLES, Deck, SweepError, check_point,
                                guess, phase_generator, plan, read_phases, runs_of)

VDD = 0.7


def phases(f, t_end, offset=0.0, dt=1e-12, rise=10e-12, chirp=0.0):
    """Eight square waves 45 degrees apart, whose frequency drifts by CHIRP a second."""
    t = np.arange(0, t_end, dt)
    cycles = f * t * (1 + chirp * t) - offset * f
    waves = []
    for k in range(PHASES):
        position = (cycles - k / PHASES) % 1.0
        high = np.clip(position / (rise * f), 0, 1) - np.clip((position - 0.5) / (rise * f), 0, 1)
        waves.append(VDD * high)
    return t, waves


def test_frequency_and_top_of_eight_phases():
    t, waves = phases(5e9, 2e-9)
    top = 0.4 + 0.01 * np.sin(2 * np.pi * 5e9 * t)
    f, mean_top, cycles = read_phases(t, waves, top, 0.3e-9, 1.8e-9, VDD)
    assert f == pytest.approx(5e9, rel=1e-4)
    assert mean_top == pytest.approx(0.4, abs=1e-4)
    assert cycles >= 7 * PHASES - PHASES


@pytest.mark.parametrize("f", [2.5e9, 7e9])
def test_half_and_double_are_told_apart(f):
    t, waves = phases(f, 3e-9)
    found, _, _ = read_phases(t, waves, np.zeros_like(t), 0.2e-9, 2.9e-9, VDD)
    assert found == pytest.approx(f, rel=1e-4)


def test_window_a_little_over_a_period_holds_whole_cycles():
    f = 4e9
    t, waves = phases(f, 2e-9, offset=37e-12)
    start = 0.5e-9
    found, _, cycles = read_phases(t, waves, np.zeros_like(t), start,
                                   start + (1 + READ_CYCLES / PHASES + 0.05) / f, VDD)
    assert cycles >= READ_CYCLES
    assert found == pytest.approx(f, rel=1e-4)


def test_too_few_edges_raise():
    t, waves = phases(2e9, 2e-9)
    with pytest.raises(SweepError, match="whole cycles"):
        read_phases(t, waves, np.zeros_like(t), 0.5e-9, 0.6e-9, VDD)


def test_a_ring_that_stands_still_raises():
    t = np.arange(0, 2e-9, 1e-12)
    still = [np.full_like(t, VDD * (k % 2)) for k in range(PHASES)]
    with pytest.raises(SweepError):
        read_phases(t, still, np.zeros_like(t), 0.1e-9, 1.9e-9, VDD)


def test_unsettled_periods_raise():
    t, waves = phases(3e9, 3e-9, chirp=2e8)
    with pytest.raises(SweepError, match="not settled"):
        read_phases(t, waves, np.zeros_like(t), 0.1e-9, 2.9e-9, VDD, spread=0.01)


def test_garbled_waveform_fails():
    t, waves = phases(3e9, 2e-9)
    waves[3][500] = np.nan
    with pytest.raises(WaveformError):
        read_phases(t, waves, np.zeros_like(t), 0.1e-9, 1.9e-9, VDD)


@pytest.mark.parametrize("seed", range(6))
def test_planned_windows_hold_enough_cycles_at_any_phase(seed):
    rng = np.random.default_rng(seed)
    group = [(5, 0), (5, 512), (5, 1023)]
    truth = {(5, 0): 3.0e9, (5, 512): 3.4e9, (5, 1023): 3.8e9}
    windows, step = plan(group, {p: (f, 1.0) for p, f in truth.items()})
    for window in windows:
        f = truth[window.band, window.code]
        t, waves = phases(f, window.end + 1e-9, offset=rng.uniform(0, 1 / f))
        found, _, cycles = read_phases(t, waves, np.zeros_like(t), window.read, window.end, VDD)
        assert cycles >= READ_CYCLES
        assert found == pytest.approx(f, rel=1e-4)
    assert step == pytest.approx(min(ringsweep.LONGEST_STEP, 1 / 3.8e9 / ringsweep.STEPS_PER_CYCLE))
    assert [w.switch for w in windows] == sorted(w.switch for w in windows)


def test_guess_leans_on_the_slower_bands():
    measured = {(9, 512): 3.0e9, (8, 512): 3.3e9}
    f, spread = guess((7, 512), measured)
    assert f == pytest.approx(3.3e9 * 1.1)
    assert spread == 1.0
    f, spread = guess((10, 512), measured)
    assert f == pytest.approx(3.0e9 / 1.1)


def test_guess_within_a_band_and_without_anything():
    measured = {(3, 0): 4.0e9, (3, 1023): 5.0e9}
    f, _ = guess((3, 512), measured)
    assert f == pytest.approx(4.0e9 + 1e9 * 512 / 1023)
    assert guess((3, 512), {}) == (FIRST_GUESS, 1.35)
    assert guess((3, 512), {}, expected=5e9) == (5e9, 1.35)


@pytest.mark.parametrize("point", [(16, 0), (0, 1024), (-1, 3), (2.5, 3), ("1", 3)])
def test_points_out_of_range_fail(point):
    with pytest.raises(SweepError):
        check_point(*point)


def test_phase_generator_drops_only_the_tdc(tmp_path):
    path, divider = phase_generator(tmp_path)
    text = path.read_text()
    assert ".subckt phase_generator" in text and ".ends phase_generator" in text
    assert " tdc" not in text.replace("tdc_", "")
    assert divider == "xtop.xdiv."
    instances = [line for line in text.splitlines() if line.startswith("X")]
    top = [line for line in ringsweep.TOP.read_text().splitlines() if line.startswith("X")]
    assert len(instances) == len(top) - 1


def test_top_without_a_tdc_fails(tmp_path, monkeypatch):
    odd = tmp_path / "odd.sp"
    odd.write_text(".subckt oliphase_analog vdd vss\nXdiv vdd vss a b divider\n.ends oliphase_analog\n")
    monkeypatch.setattr(ringsweep, "TOP", odd)
    with pytest.raises(SweepError):
        phase_generator(tmp_path)


def test_bits_move_through_inverting_cells_in_time_order(tmp_path):
    corner = SimpleNamespace(vdd=VDD, header=tmp_path / "h", netlist=tmp_path / "n")
    deck = Deck(corner, "t", tmp_path / "g")
    deck.inputs([(20e-12, 0, 1023), (1e-9, 15, 0)], 60e-12)
    lines = {line.split()[0]: line for line in deck.lines if line.startswith("V")}
    # d9 goes 1 (code 512) -> 1 -> 0, so its source goes 0 -> vdd at 1 ns
    assert lines["Vd9"] == "Vd9 d9_n 0 PWL(0 0 9.9e-10 0 1.01e-09 0.7)"
    assert lines["Vd0"].startswith("Vd0 d0_n 0 PWL(0 0.7 1e-11 0.7 3e-11 0")
    assert lines["Vdiv_rst"] == "Vdiv_rst div_rst_n 0 0"
    for line in lines.values():
        if "PWL" in line:
            times = [float(x) for x in line.split("PWL(")[1].rstrip(")").split()[::2]]
            assert times == sorted(set(times))


def test_runs_pair_an_odd_band_with_the_one_below():
    points = [(b, c) for b in range(16) for c in (0, 512, 1023)]
    runs = runs_of(points)
    assert len(runs) == 8
    assert runs[0] == [(15, 0), (15, 512), (15, 1023), (14, 1023), (14, 512), (14, 0)]
    assert runs[-1][0] == (1, 0) and runs[-1][-1] == (0, 0)
    assert sorted(p for run in runs for p in run) == sorted(points)


def test_runs_of_scattered_points():
    assert runs_of([(2, 600), (8, 512), (3, 512), (2, 500)]) == [[(8, 512)], [(3, 512), (2, 600), (2, 500)]]
    assert runs_of([(4, 512), (3, 512)]) == [[(4, 512)], [(3, 512)]]


def test_guess_two_bands_away_uses_the_ratio_per_band():
    measured = {(15, 0): 1.5e9, (14, 0): 1.65e9}
    f, spread = guess((12, 0), measured)
    assert f == pytest.approx(1.65e9 * 1.1 ** 2)
    assert spread == 1.0


class FakeRuns:
    """Stands in for ngspice: each run gives eight phases at F, or fails as FAILURES says."""

    def __init__(self, f, failures=()):
        self.f = f
        self.failures = list(failures)
        self.steps = []

    def __call__(self, corner, folder, top_path, pins, seeds, windows, step, name):
        self.steps.append(step)
        if self.failures:
            line = self.failures.pop(0)
            (folder / f"{name}.log").write_text(line + "\n")
            raise ringsweep.spice.SimulationError(f"{name}: ngspice exit 1")
        end = windows[-1].end
        if self.f:
            t, waves = phases(self.f, end + 2e-12)
        else:
            t = np.arange(0, end + 2e-12, 1e-12)
            waves = [np.full_like(t, VDD * (k % 2)) for k in range(PHASES)]
        data = {"time": t, "v(xtop.iring)": np.full_like(t, 0.4)}
        data.update({f"v(ph{k})": wave for k, wave in enumerate(waves)})
        return data


def fake_sweep(tmp_path, monkeypatch, runs):
    monkeypatch.setattr(ringsweep, "run_group", runs)
    sweep = ringsweep.RingSweep(SimpleNamespace(vdd=VDD), tmp_path)
    sweep.pins, sweep.seeds = {"xtop.xdiv.a": 0.0}, {}
    return sweep


def test_a_run_stopped_by_its_step_is_repeated_at_half_the_step(tmp_path, monkeypatch):
    runs = FakeRuns(2e9, ["doAnalyses: TRAN:  Timestep too small; time = 3.3e-09"])
    sweep = fake_sweep(tmp_path, monkeypatch, runs)
    readings = sweep.measure([(15, 0)])
    assert readings[15, 0].frequency == pytest.approx(2e9, rel=1e-4)
    assert runs.steps[1] == pytest.approx(runs.steps[0] * ringsweep.SHORTER)
    assert sweep.repeats == [(1, "time step too small")]
    sweep.measure([(13, 0)])
    assert runs.steps[2] <= runs.steps[1]


def test_other_simulation_failures_are_not_repeated(tmp_path, monkeypatch):
    runs = FakeRuns(2e9, ["Error: unknown subckt"])
    sweep = fake_sweep(tmp_path, monkeypatch, runs)
    with pytest.raises(ringsweep.spice.SimulationError):
        sweep.measure([(15, 0)])
    assert len(runs.steps) == 1


def test_a_ring_that_never_runs_raises_after_its_attempts(tmp_path, monkeypatch):
    runs = FakeRuns(None)
    sweep = fake_sweep(tmp_path, monkeypatch, runs)
    with pytest.raises(SweepError, match="after 3 runs"):
        sweep.measure([(15, 0), (15, 1023)])
    assert len(runs.steps) == ringsweep.ATTEMPTS


def test_a_missed_guess_is_planned_again_from_what_was_seen(tmp_path, monkeypatch):
    runs = FakeRuns(0.8e9)
    sweep = fake_sweep(tmp_path, monkeypatch, runs)
    readings = sweep.measure([(15, 0)])
    assert readings[15, 0].frequency == pytest.approx(0.8e9, rel=1e-4)
    assert len(runs.steps) == 2 and len(sweep.repeats) == 1


def test_a_fractional_band_is_refused_before_any_run(tmp_path, monkeypatch):
    runs = FakeRuns(2e9)
    sweep = fake_sweep(tmp_path, monkeypatch, runs)
    with pytest.raises(SweepError):
        sweep.measure([(15, 0), (14.5, 0)])
    with pytest.raises(SweepError):
        sweep.measure([])
    assert runs.steps == []
