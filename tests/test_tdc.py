"""Known answers for the TDC bench's figures, from an ideal PFD and line drawn as waveforms."""

import numpy as np
import pytest

from oliphase.tdc import (TAPS, TdcError, aperture, lead_errors, main_figures, measure, next_probes, plan,
                          probe_offsets, saturation_edge, sign_offset, word_agreement)

VDD = 0.7
RAMP = 8e-12
GRID = 2e-12
SAMPLE_DELAY = 25e-12
DECISION = 4e-12
TIMEOUT_TAPS = 18
CHARGE = 0.3e-15 * VDD


def pwl(t, events, initial=0.0):
    """Levels switching at the given (time, level) events with RAMP-long edges."""
    xs, ys, level = [t[0]], [initial], initial
    for when, new in sorted(events):
        xs += [when - RAMP / 2, when + RAMP / 2]
        ys += [level, new]
        level = new
    xs.append(t[-1])
    ys.append(level)
    return np.interp(t, xs, ys)


def pulses(t, edges, width):
    return pwl(t, [(e, VDD) for e in edges] + [(e + width, 0.0) for e in edges])


def ideal_tdc(schedule, step=8e-12, low_extra=0.0, high_extra=0.0, memory=True, late_cycle=None,
              swap_lead=False):
    """Waveforms of a PFD of two flops, a line of TAPS taps and sense amplifiers, as a table.

    Code 0 is one step wide on each side and sat is read one tap past the thermometer, so the
    range is 17 steps each way, plus LOW_EXTRA or
    HIGH_EXTRA (in steps) on the early or late side. Without MEMORY the lead bit tells only
    whether the nearest divided edge follows the reference, as a PFD that forgets its state
    would. LATE_CYCLE, when given, has its word change 1.3 ns after its reference edge.
    """
    t = np.arange(0, schedule.stop + 0.2e-9, GRID)
    lead_in = step + SAMPLE_DELAY + DECISION
    events = sorted([(e, "ref") for e in schedule.ref] + [(e, "fb") for e in schedule.fb])
    up = down = sampled = False
    start = first = None
    starts, resets, samples, words = [], [], [], []

    def fire(when, who):
        offset = lead_in + (low_extra if who == "fb" else high_extra) * step
        crossed = int(np.sum(start + offset + step * np.arange(TAPS + 1) < when + DECISION))
        lead = int(who == "ref")
        if not memory:
            nearest = schedule.fb[np.argmin(np.abs(schedule.fb - last_ref))]
            lead = int(nearest > last_ref)
        samples.append(when)
        words.append((when + 30e-12, min(crossed, TAPS), lead ^ int(swap_lead), int(crossed > TAPS)))

    last_ref = schedule.ref[0]
    for when, kind in events:
        timeout = None if start is None else start + (TIMEOUT_TAPS + 2) * step + lead_in
        if first == "ref" and not sampled and timeout <= when:
            fire(timeout, first)
            sampled = True
        if kind == "ref":
            last_ref = when
        if kind == "ref" and not up:
            up = True
        elif kind == "fb" and not down:
            down = True
        else:
            continue
        if start is None:
            start, first = when, kind
            starts.append((when, kind))
        if up and down:
            if not sampled:
                fire(when + SAMPLE_DELAY, first)
            resets.append(when + 40e-12)
            up = down = sampled = False
            start = first = None

    if late_cycle is not None:
        ref_edge = schedule.ref[late_cycle]
        index = next(i for i, w in enumerate(words) if w[0] > ref_edge)
        words[index] = (ref_edge + 1.3e-9,) + words[index][1:]

    table = {"time": t, "ref": pulses(t, schedule.ref, 1.6e-9), "fb": pulses(t, schedule.fb, 150e-12)}
    table["sample"] = pulses(t, np.array(samples), 60e-12)
    for k in range(TAPS + 1):
        flips = []
        for (s, who) in starts:
            extra = (low_extra if who == "fb" else high_extra) * step
            flips.append((s + lead_in + extra + k * step, VDD))
            after = [r for r in resets if r > s]
            if after:
                flips.append((after[0] + lead_in + extra + k * step, 0.0))
        table[f"a{k + 3}"] = pwl(t, flips)
        table[f"b{k + 3}"] = VDD - table[f"a{k + 3}"]
    for k in range(TAPS):
        table[f"q{k}"] = pwl(t, [(w[0], VDD * (w[1] > k)) for w in words])
    table["lead"] = pwl(t, [(w[0], VDD * w[2]) for w in words])
    table["sat"] = pwl(t, [(w[0], VDD * w[3]) for w in words])
    for name, edges in (("ref_current", schedule.ref), ("fb_current", schedule.fb)):
        current = np.zeros_like(t)
        for e in edges:
            current += CHARGE / (np.sqrt(2 * np.pi) * 10e-12) * np.exp(-0.5 * ((t - e - 20e-12) / 10e-12) ** 2)
        table[name] = current
    return table


def bench(step=8e-12, **faults):
    """The bench's own sequence, run on ideal waveforms."""
    return measure(lambda schedule, name: ideal_tdc(schedule, step=step, **faults), VDD)


@pytest.fixture(scope="module")
def ideal():
    return bench()


def test_ideal_step_range_and_sign(ideal):
    assert ideal["step_ps"] == pytest.approx(8.0, rel=0.03)
    assert ideal["tap_step_ps"] == pytest.approx(8.0, rel=0.01)
    assert ideal["range_low_steps"] == pytest.approx(17.0, abs=0.2)
    assert ideal["range_high_steps"] == pytest.approx(17.0, abs=0.2)
    assert ideal["lead_errors"] == 0
    assert ideal["freq_lead_errors"] == 0
    assert ideal["freq_unsaturated"] == 0
    assert abs(ideal["offset_ps"]) <= 2.0
    assert ideal["dnl_line_lsb"] < 0.01
    assert ideal["code0_low_steps"] == pytest.approx(1.0, abs=0.1)
    assert ideal["code0_high_steps"] == pytest.approx(1.0, abs=0.1)


def test_word_window_and_input_load(ideal):
    timeout = (TIMEOUT_TAPS + 3) * 8e-12 + SAMPLE_DELAY + DECISION
    assert ideal["window_errors"] == 0
    assert ideal["valid_ns"] == pytest.approx((timeout + 30e-12) * 1e9, abs=0.005)
    assert ideal["ref_cap_ff"] == pytest.approx(0.3, rel=0.02)
    assert ideal["fb_cap_ff"] == pytest.approx(0.3, rel=0.02)


def test_half_the_step_reads_half():
    figures = bench(step=4e-12)
    assert figures["step_ps"] == pytest.approx(4.0, rel=0.03)
    assert figures["range_steps"] == pytest.approx(17.0, abs=0.3)


@pytest.mark.parametrize("low, high", [(-1.0, 1.0), (1.0, -1.0)])
def test_range_is_the_shorter_side_either_way(low, high):
    figures = bench(low_extra=low, high_extra=high)
    assert figures["range_low_steps"] == pytest.approx(17.0 + low, abs=0.3)
    assert figures["range_high_steps"] == pytest.approx(17.0 + high, abs=0.3)
    assert figures["range_steps"] == pytest.approx(16.0, abs=0.3)
    assert figures["code0_low_steps"] == pytest.approx(1.0 + low, abs=0.1)
    assert figures["code0_high_steps"] == pytest.approx(1.0 + high, abs=0.1)


def test_probes_move_until_they_straddle_the_edge():
    offsets = probe_offsets(-100e-12)
    assert offsets == pytest.approx([-100e-12, -97.5e-12])
    assert probe_offsets(100e-12) == pytest.approx([100e-12, 97.5e-12])
    assert saturation_edge(offsets, [1, 1], -1) is None
    moved = next_probes(offsets, [1, 1], -1)
    assert np.all(moved > offsets)
    moved = next_probes(offsets, [0, 0], -1)
    assert np.all(moved < offsets)
    assert saturation_edge([-99e-12, -101e-12, -103e-12], [0, 1, 1], -1) == pytest.approx((-99e-12, -101e-12))
    assert saturation_edge([99e-12, 101e-12, 103e-12], [0, 1, 1], 1) == pytest.approx((99e-12, 101e-12))
    with pytest.raises(TdcError):
        saturation_edge([99e-12, 101e-12, 103e-12], [1, 0, 1], 1)


def test_a_pfd_without_memory_misreads_the_slips():
    figures = bench(memory=False)
    assert figures["freq_lead_errors"] >= 1
    assert figures["lead_errors"] == 0


def test_a_late_word_is_a_window_error():
    schedule = plan()
    _, figures, _ = main_figures(ideal_tdc(schedule, late_cycle=5), schedule, VDD)
    assert figures["window_errors"] == 1
    assert figures["valid_ns"] == pytest.approx(1.3, abs=0.01)


def test_swapped_lead_fails():
    schedule = plan()
    with pytest.raises(TdcError):
        main_figures(ideal_tdc(schedule, swap_lead=True), schedule, VDD)
    offsets = np.array([-3e-12, -1e-12, 2e-12, 5e-12])
    assert lead_errors(offsets, np.array([1, 1, 0, 0])) == 4
    assert lead_errors(offsets, np.array([0, 0, 1, 1])) == 0
    assert sign_offset(offsets, np.array([0, 0, 1, 1])) == pytest.approx(0.5e-12)


def test_missing_or_short_input_fails():
    schedule = plan()
    table = ideal_tdc(schedule)
    short = {name: values[table["time"] < schedule.stop - 1e-9] for name, values in table.items()}
    with pytest.raises(TdcError):
        main_figures(short, schedule, VDD)
    missing = dict(table)
    del missing["sample"]
    with pytest.raises(TdcError):
        main_figures(missing, schedule, VDD)
    no_edge = dict(table)
    no_edge["fb"] = np.where(table["time"] > schedule.ref[3], 0.0, table["fb"])
    with pytest.raises(TdcError):
        main_figures(no_edge, schedule, VDD)


def test_words_that_no_decision_time_explains_fail():
    taps = np.tile(np.arange(TAPS + 1) * 8e-12, (2, 1))
    sample = np.zeros(2)
    with pytest.raises(TdcError):
        aperture(taps, sample, np.array([3, 6]), np.array([0, 0]))
    low, high = aperture(taps, sample, np.array([3, 3]), np.array([0, 0]))
    assert (low, high) == pytest.approx((16e-12, 24e-12))


def test_probes_that_miss_move_on(monkeypatch):
    import oliphase.tdc as tdc
    placed = tdc.probe_offsets
    monkeypatch.setattr(tdc, "probe_offsets", lambda edge: placed(edge + np.sign(edge) * 9e-12))
    figures = bench()
    assert figures["probe_rounds"] >= 2
    assert figures["range_steps"] == pytest.approx(17.0, abs=0.2)


def test_probes_that_never_straddle_fail(monkeypatch):
    import oliphase.tdc as tdc
    placed = tdc.probe_offsets
    monkeypatch.setattr(tdc, "probe_offsets", lambda edge: placed(edge + np.sign(edge) * 9e-12))
    monkeypatch.setattr(tdc, "next_probes", lambda offsets, sat, side: np.asarray(offsets))
    with pytest.raises(TdcError):
        bench()


# Words of a loop run against its measured phase errors

STEP = 6e-12


def loop_words(steps):
    """Ideal mid-rise words for errors given in steps (> 0: divided edge late)."""
    steps = np.asarray(steps, dtype=float)
    sat = (np.abs(steps) >= 17).astype(int)
    count = np.clip(np.floor(np.abs(steps)), 0, 16).astype(int)
    lead = (steps > 0).astype(int)
    return count, lead, sat


def test_ideal_words_agree():
    steps = [14.2, 9.6, 3.3, -2.7, -0.4, 0.3, 25.0, -30.0]
    wrong, unpaired, gap = word_agreement(np.array(steps) * STEP, *loop_words(steps), STEP)
    assert (wrong, unpaired) == (0, 0)
    assert gap < 0.55


def test_swapped_lead_is_counted_outside_the_margin():
    steps = [14.2, -9.6, 3.3, 0.4]
    count, lead, sat = loop_words(steps)
    wrong, _, _ = word_agreement(np.array(steps) * STEP, count, 1 - lead, sat, STEP)
    assert wrong == 3


def test_offset_word_gives_its_gap():
    steps = [10.2, 8.2, 6.2, 4.2, 2.2]
    count, lead, sat = loop_words(steps)
    count = count.copy()
    count[2] += 2
    _, _, gap = word_agreement(np.array(steps) * STEP, count, lead, sat, STEP)
    assert gap == pytest.approx(2.0, abs=0.01)


def test_saturated_words_leave_the_gap_alone():
    steps = [30.0, 25.0, 4.2, 3.2]
    _, _, gap = word_agreement(np.array(steps) * STEP, *loop_words(steps), STEP)
    assert gap == pytest.approx(0.0, abs=0.01)


def test_missing_error_is_unpaired():
    steps = np.array([5.0, np.nan, -5.0])
    wrong, unpaired, _ = word_agreement(steps * STEP, *loop_words([5.0, 0.0, -5.0]), STEP)
    assert (wrong, unpaired) == (0, 1)


@pytest.mark.parametrize("step", [0.0, -6e-12, float("nan")])
def test_bad_step_fails(step):
    with pytest.raises(TdcError):
        word_agreement([1e-12], [0], [1], [0], step)


def test_lengths_must_match():
    with pytest.raises(TdcError):
        word_agreement([1e-12, 2e-12], [0], [1], [0], STEP)
