"""TDC bench: stimulus plans and the figures read from their waveforms."""

from dataclasses import dataclass

import numpy as np

from oliphase.edges import crossings

REFERENCE_PERIOD = 3.2e-9
FIRST_EDGE = 0.4e-9
CAPTURE = 1.6e-9            # the logic captures the word on the reference's falling edge
VALID_BY = 1.0e-9
STABLE_UNTIL = 2.2e-9       # 0.6 ns after the falling edge
TIE = 0.5e-12               # edges closer than this have no right lead bit
TAPS = 16                   # thermometer bits; sat is read one tap further on
BITS = [f"q{k}" for k in range(TAPS)] + ["lead", "sat"]
LINE = [f"{side}{k + 3}" for side in "ab" for k in range(TAPS + 1)]
WAVEFORMS = ["time", "ref", "fb", "sample", "ref_current", "fb_current", *BITS, *LINE]

# divided edge against the reference, > 0 when late
SWEEP = np.array([-70, -33, -2, 2, 33, 69]) * 1e-12
SLOW = 1.15
FAST = 0.87
PROBE_SPACING = 2.5e-12
PROBES = 2                  # a side, at the predicted saturation edge and inside it
RETRIES = 2                 # probe rounds after the first, each moving an unmet side's probes on


class TdcError(ValueError):
    pass


@dataclass
class Plan:
    ref: np.ndarray         # rising reference edges, one a cycle
    fb: np.ndarray          # rising divided edges
    kind: list              # each cycle: "warm", "sweep", "slow" or "fast"
    sweep_edge: dict        # sweep cycle: index of its divided edge in fb
    whole_line: int = -1    # cycle whose reference edge runs the line with nothing else in flight

    @property
    def stop(self):
        return self.ref[-1] + STABLE_UNTIL + 0.1e-9


def sweep_plan(offsets):
    """A warm-up cycle, then one divided edge at each offset from its reference edge."""
    kind = ["warm"] + ["sweep"] * len(offsets)
    ref = FIRST_EDGE + REFERENCE_PERIOD * np.arange(len(kind))
    fb = np.concatenate([[ref[0] + 20e-12], ref[1:] + np.asarray(offsets)])
    return Plan(ref, fb, kind, {cycle: cycle for cycle in range(1, len(kind))})


def plan():
    """The sweep, then four cycles of a slow divided clock and three of a fast one.

    Each frequency segment starts on its own side of the reference and runs through one cycle
    slip. In the slow slip a reference edge comes 20 ps after a divided edge, and in the fast slip
    a divided edge comes 28 ps after a reference edge, each inside the PFD reset that the other
    started, so one edge is swallowed and the PFD must still hold its sign. The first slow cycle
    follows a long pause and has no divided edge for 2.7 ns, so its line runs to the end
    undisturbed and gives the tap spacing.
    """
    base = sweep_plan(SWEEP)
    kind = base.kind + ["slow"] * 4 + ["fast"] * 3
    ref = FIRST_EDGE + REFERENCE_PERIOD * np.arange(len(kind))
    slow = kind.index("slow")
    fast = kind.index("fast")
    slow_edges = ref[slow] + 2.70e-9 + SLOW * REFERENCE_PERIOD * np.arange(3)
    fast_edges = ref[fast] - 2.34e-9 + FAST * REFERENCE_PERIOD * np.arange(4)
    fb = np.concatenate([base.fb, slow_edges, fast_edges])
    return Plan(ref, fb, kind, base.sweep_edge, whole_line=slow)


def expected_lead(kind):
    """A slow divided clock is late (lead 1) in every cycle, a fast one early."""
    return {"slow": 1, "fast": 0}.get(kind)


def check_table(table, plan):
    missing = [name for name in WAVEFORMS if name not in table]
    if missing:
        raise TdcError(f"no waveform of {', '.join(missing)}")
    if table["time"][-1] < plan.stop - 1e-12:
        raise TdcError(f"run stopped at {table['time'][-1] * 1e9:.3f} ns, before {plan.stop * 1e9:.3f} ns")


def match_edges(planned, measured, tolerance=60e-12):
    """The measured edge next to each planned one; a missing edge fails."""
    measured = np.asarray(measured)
    if len(measured) == 0:
        raise TdcError("no edges measured")
    found = []
    for t in planned:
        nearest = measured[np.argmin(np.abs(measured - t))]
        if abs(nearest - t) > tolerance:
            raise TdcError(f"no edge within {tolerance * 1e12:.0f} ps of {t * 1e9:.4f} ns")
        found.append(nearest)
    return np.array(found)


def _level(table, name, times, half):
    return np.interp(times, table["time"], table[name]) > half


def words(table, ref_edges, half):
    """Count, lead and sat captured on each reference's falling edge, and when each word settled.

    The settling time is the last crossing of any output from the reference's rising edge to
    STABLE_UNTIL after it, or 0 when the word did not change.
    """
    capture = ref_edges + CAPTURE
    bits = np.array([_level(table, f"q{k}", capture, half) for k in range(TAPS)])
    count = bits.sum(axis=0)
    lead = _level(table, "lead", capture, half).astype(int)
    sat = _level(table, "sat", capture, half).astype(int)
    settle = np.zeros(len(ref_edges))
    for name in BITS:
        changes = np.concatenate([crossings(table["time"], table[name], half, rising=True),
                                  crossings(table["time"], table[name], half, rising=False)])
        for k, edge in enumerate(ref_edges):
            inside = changes[(changes > edge) & (changes <= edge + STABLE_UNTIL)]
            if len(inside):
                settle[k] = max(settle[k], inside.max() - edge)
    return count, lead, sat, settle


@dataclass
class Run:
    """What one run read: edges at the TDC pins and the word of every cycle."""
    plan: Plan
    ref: np.ndarray
    fb: np.ndarray
    count: np.ndarray
    lead: np.ndarray
    sat: np.ndarray
    settle: np.ndarray

    @property
    def sweep(self):
        return np.array([k for k, kind in enumerate(self.plan.kind) if kind == "sweep"])

    @property
    def offsets(self):
        return np.array([self.fb[self.plan.sweep_edge[k]] for k in self.sweep]) - self.ref[self.sweep]


def read_run(table, plan, vdd):
    check_table(table, plan)
    half = vdd / 2
    ref = match_edges(plan.ref, crossings(table["time"], table["ref"], half))
    fb = match_edges(plan.fb, crossings(table["time"], table["fb"], half))
    return Run(plan, ref, fb, *words(table, ref, half))


def mid_rise(count, lead, sat):
    """The loop filter's reading of a word: +/-(count + 1/2), or +/-16.5 when saturated."""
    magnitude = np.where(np.asarray(sat) > 0, TAPS + 0.5, np.asarray(count) + 0.5)
    return np.where(np.asarray(lead) > 0, magnitude, -magnitude)


def line_fit(offsets, error, sat):
    """Step (s) and largest deviation (steps) of the unsaturated words from their straight line."""
    use = np.asarray(sat) == 0
    if use.sum() < 4:
        raise TdcError(f"only {use.sum()} unsaturated sweep words")
    slope, intercept = np.polyfit(offsets[use], error[use], 1)
    if slope <= 0:
        raise TdcError(f"the word falls as the divided edge comes later (slope {slope:.3g}/s)")
    residual = error[use] - (slope * offsets[use] + intercept)
    return 1 / slope, float(np.max(np.abs(residual)))


def lead_errors(offsets, lead):
    decided = np.abs(offsets) >= TIE
    return int(np.sum(decided & (np.asarray(lead) != (offsets > 0))))


def sign_offset(offsets, lead):
    """Midpoint between the latest edge read early and the earliest read late."""
    early = offsets[np.asarray(lead) == 0]
    late = offsets[np.asarray(lead) == 1]
    if len(early) == 0 or len(late) == 0:
        raise TdcError("the sweep reads one sign only")
    if early.max() > late.min():
        raise TdcError("the lead bit changes sign more than once over the sweep")
    return (early.max() + late.min()) / 2


def first_crossing(time, value, after, within=1.0e-9):
    """First time after AFTER at which VALUE changes sign, by linear interpolation."""
    index = np.nonzero((time >= after) & (time <= after + within))[0]
    if len(index) < 2:
        raise TdcError(f"no samples after {after * 1e9:.4f} ns")
    t, v = time[index], value[index]
    change = np.nonzero(np.sign(v[1:]) != np.sign(v[:-1]))[0]
    if len(change) == 0:
        raise TdcError(f"no crossing within {within * 1e9:.1f} ns of {after * 1e9:.4f} ns")
    k = change[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def tap_times(table, start):
    """When the front started at START passes each tap: tap k is where a(k+3) and b(k+3) cross.

    The last one is the tap whose sense amplifier gives sat.
    """
    time = table["time"]
    return np.array([first_crossing(time, table[f"a{k + 3}"] - table[f"b{k + 3}"], start)
                     for k in range(TAPS + 1)])


def aperture(taps, sample, count, sat):
    """Where the sense amplifiers decide, after the sample clock's crossing (s), as (low, high).

    In every cycle the taps that read 1 were crossed before the decision and the next one was not,
    which brackets the decision between two tap times. Sweeps whose words fit no common bracket
    fail.
    """
    low, high = -np.inf, np.inf
    for tap, when, c, s in zip(taps, sample, count, sat):
        relative = tap - when
        if s:
            low = max(low, relative[TAPS])
            continue
        if c > 0:
            low = max(low, relative[c - 1])
        high = min(high, relative[c])
    if not (np.isfinite(low) and np.isfinite(high)):
        raise TdcError("the sweep does not bracket the decision time")
    if not low < high:
        raise TdcError(f"the words fit no common decision time ({low * 1e12:.2f} to {high * 1e12:.2f} ps)")
    return low, high


def predicted_saturation(offsets, taps, sample, count, decision, line):
    """Divided-edge offset at which each cycle would saturate (s), nan where it can't tell.

    The sense amplifiers load the line once they fire, so the taps after the decision run slower
    than they would at the saturation edge. Each cycle therefore carries its last tap crossed
    before the decision to the sat tap along LINE, the tap times of a run that no decision
    disturbed. Late divided edges move the decision with them and early ones move the line's start,
    so the two sides shift the margin with opposite signs.
    """
    estimates = np.full(len(offsets), np.nan)
    for k, (offset, tap, when, c) in enumerate(zip(offsets, taps, sample, count)):
        if 0 < c <= TAPS:
            last = tap[c - 1] + line[TAPS] - line[c - 1]
            margin = last - when - decision
            estimates[k] = offset + margin if offset > 0 else offset - margin
    return estimates


def first_tap_edges(offsets, taps, sample, count, decision):
    """Divided-edge offset at which each cycle's first tap would meet the decision (s), nan for
    cycles that did not cross it before the decision."""
    margin = taps[:, 0] - sample - decision
    edges = np.where(offsets > 0, offsets + margin, offsets - margin)
    return np.where(np.asarray(count) > 0, edges, np.nan)


def saturation_edge(offsets, sat, side):
    """Bracket (inner, outer) of the saturation edge on one side (-1 early, +1 late), or None.

    The unsaturated offsets must all lie inside the saturated ones; None when the probes do not
    straddle the edge.
    """
    offsets = np.asarray(offsets) * side
    sat = np.asarray(sat)
    mine = offsets > 0
    clear = offsets[mine & (sat == 0)]
    full = offsets[mine & (sat > 0)]
    if len(clear) == 0 or len(full) == 0:
        return None
    if clear.max() > full.min():
        raise TdcError("saturation comes and goes along one side")
    return clear.max() * side, full.min() * side


def tap_spacing(line):
    """Mean tap spacing (s) and the largest spacing error (steps) of an undisturbed line."""
    spacing = np.diff(line)
    mean = spacing.mean()
    return mean, float(np.max(np.abs(spacing / mean - 1)))


def input_charge(table, probe, edge):
    time = table["time"]
    window = (time >= edge - 30e-12) & (time <= edge + 90e-12)
    t, current = time[window], table[probe][window]
    return float(np.sum(np.diff(t) * (current[1:] + current[:-1]) / 2))


def main_figures(table, plan, vdd):
    """Figures of the main run, and the predicted saturation edges (early, late) for the probes."""
    run = read_run(table, plan, vdd)
    half = vdd / 2
    time = table["time"]
    kinds = np.array(plan.kind)
    sweep, offsets = run.sweep, run.offsets
    if len(sweep) == 0:
        raise TdcError("the plan has no sweep cycles")
    figures = {}

    figures["offset_ps"] = sign_offset(offsets, run.lead[sweep]) * 1e12

    # undisturbed line, decision time and where saturation should begin
    if plan.whole_line < 0:
        raise TdcError("the plan has no whole-line cycle")
    line = tap_times(table, run.ref[plan.whole_line])
    spacing, dnl = tap_spacing(line)
    figures["tap_step_ps"] = spacing * 1e12
    figures["dnl_line_lsb"] = dnl
    first = np.minimum(run.ref[sweep], run.ref[sweep] + offsets)
    taps = np.array([tap_times(table, t) for t in first])
    sample = np.array([first_crossing(time, table["sample"] - half, t) for t in first])
    low, high = aperture(taps, sample, run.count[sweep], run.sat[sweep])
    decision = (low + high) / 2
    figures["decision_ps"] = decision * 1e12
    estimates = predicted_saturation(offsets, taps, sample, run.count[sweep], decision, line)

    # code 0 runs from the sign change to the first tap, one step each way when the lead-in is right
    zero = figures["offset_ps"] * 1e-12
    first_edges = first_tap_edges(offsets, taps, sample, run.count[sweep], decision)
    for side, name in ((-1, "low"), (1, "high")):
        mine = first_edges[(offsets * side > TIE) & np.isfinite(first_edges)]
        if len(mine) == 0:
            raise TdcError(f"no sweep cycle on the {name} side crossed the first tap")
        figures[f"code0_{name}_steps"] = (mine.mean() - zero) * side / spacing

    # the outermost cycles carry their taps the shortest way
    predicted = []
    for side in (-1, 1):
        usable = (offsets * side > TIE) & np.isfinite(estimates)
        if not usable.any():
            raise TdcError("no sweep cycle on one side crossed a tap before the decision")
        predicted.append(estimates[np.argmax(np.where(usable, offsets * side, -np.inf))])

    # word window, warm-up left out
    used = kinds != "warm"
    figures["valid_ns"] = run.settle[used].max() * 1e9
    figures["window_errors"] = int(np.sum(run.settle[used] > VALID_BY))

    # frequency offset
    expected = [expected_lead(kind) for kind in plan.kind]
    frequency = [k for k, value in enumerate(expected) if value is not None]
    if not frequency:
        raise TdcError("the plan has no frequency cycles")
    figures["freq_lead_errors"] = int(sum(run.lead[k] != expected[k] for k in frequency))
    figures["freq_unsaturated"] = int(sum(run.sat[k] == 0 for k in frequency))

    # input load on the first sweep edge
    k = sweep[0]
    figures["ref_cap_ff"] = input_charge(table, "ref_current", run.ref[k]) / vdd * 1e15
    figures["fb_cap_ff"] = input_charge(table, "fb_current", run.fb[plan.sweep_edge[k]]) / vdd * 1e15
    return run, figures, tuple(predicted)


def probe_offsets(predicted):
    """Probes at the predicted saturation edge and PROBE_SPACING apart toward zero.

    The prediction has run 1.3 to 1.8 ps beyond the edge at tt, ss and ff, so the probes start at
    it and step inward.
    """
    return predicted - np.sign(predicted) * PROBE_SPACING * np.arange(PROBES)


def next_probes(offsets, sat, side):
    """Probes moved past the side's probes when they all read saturated or all clear."""
    offsets = np.asarray(offsets)
    shift = PROBES * PROBE_SPACING * side
    if np.all(np.asarray(sat) > 0):
        return offsets - shift
    return offsets + shift


def final_figures(main, probes, zero, line_step):
    """Step and linearity from the sweep words of every run, and the range each way from the
    saturation probes alone. ZERO is the sign change and LINE_STEP the line's tap spacing (s).

    The range is counted in tap spacings, because a line fit to a dozen quantized words can be a
    percent or two off, which would move a range of 17 steps by a quarter step.
    """
    runs = [main, *probes]
    offsets = np.concatenate([run.offsets for run in runs])
    count = np.concatenate([run.count[run.sweep] for run in runs])
    lead = np.concatenate([run.lead[run.sweep] for run in runs])
    sat = np.concatenate([run.sat[run.sweep] for run in runs])
    step, inl = line_fit(offsets, mid_rise(count, lead, sat), sat)
    figures = {"step_ps": step * 1e12, "inl_max_lsb": inl, "lead_errors": lead_errors(offsets, lead)}
    if not probes:
        raise TdcError("no saturation probes were run")
    probed = np.concatenate([run.offsets for run in probes])
    probed_sat = np.concatenate([run.sat[run.sweep] for run in probes])
    ranges = []
    for side, name in ((-1, "low"), (1, "high")):
        bracket = saturation_edge(probed, probed_sat, side)
        if bracket is None:
            raise TdcError(f"the probes never straddle the {name} saturation edge")
        edge = sum(bracket) / 2
        figures[f"saturation_{name}_ps"] = edge * 1e12
        figures[f"range_{name}_steps"] = (edge - zero) * side / line_step
        figures[f"range_{name}_bracket_steps"] = abs(bracket[1] - bracket[0]) / line_step
        ranges.append(figures[f"range_{name}_steps"])
    figures["range_steps"] = min(ranges)
    return figures


def measure(simulate, vdd):
    """Every figure of the bench. SIMULATE(plan, name) returns the waveforms of one run.

    The main run gives the sign, the word window, the frequency-offset cycles and a prediction of
    both saturation edges. Probe runs then place divided edges at the predictions, and move a
    side's probes on until they straddle its edge, at most RETRIES more times.
    """
    schedule = plan()
    main, figures, predicted = main_figures(simulate(schedule, "main"), schedule, vdd)
    probes = {side: probe_offsets(edge) for side, edge in zip((-1, 1), predicted)}
    seen = {side: ([], []) for side in probes}
    runs = []
    for attempt in range(1 + RETRIES):
        offsets = np.concatenate(list(probes.values()))
        schedule = sweep_plan(offsets)
        run = read_run(simulate(schedule, f"probe{attempt}"), schedule, vdd)
        runs.append(run)
        sides = np.sign(offsets)
        for side in probes:
            seen[side][0].extend(run.offsets[sides == side])
            seen[side][1].extend(run.sat[run.sweep][sides == side])
        probes = {side: next_probes(run.offsets[sides == side], run.sat[run.sweep][sides == side], side)
                  for side in probes if saturation_edge(*seen[side], side) is None}
        if not probes:
            break
    figures.update(final_figures(main, runs, figures["offset_ps"] * 1e-12, figures["tap_step_ps"] * 1e-12))
    figures["probe_rounds"] = len(runs)
    return figures


def word_agreement(errors, count, lead, sat, step, margin=1.0):
    """How the words captured in a loop run read the phase errors measured from its edges.

    Returns the cycles whose lead bit points the other way from a measured error more than MARGIN
    steps from zero, the cycles with no measured error, and the largest distance in steps between
    an unsaturated word's mid-rise value and the measured error, after their median offset.
    """
    errors = np.asarray(errors, dtype=float)
    count, lead, sat = (np.asarray(x) for x in (count, lead, sat))
    if not len(errors) == len(count) == len(lead) == len(sat):
        raise TdcError("words and phase errors differ in length")
    if not step > 0:
        raise TdcError(f"TDC step of {step!r} s")
    measured = errors / step
    known = np.isfinite(measured)
    wrong = known & (np.abs(measured) > margin) & ((lead > 0) != (measured > 0))
    read = mid_rise(count, lead, sat)
    linear = known & (sat == 0)
    worst = np.nan
    if linear.any():
        gap = read[linear] - measured[linear]
        worst = float(np.max(np.abs(gap - np.median(gap))))
    return int(wrong.sum()), int((~known).sum()), worst

