"""Block fits on transistors, the real-number model around the logic, and its figures (bench `model`)."""

import json
import time
from pathlib import Path

import numpy as np

from oliphase import (dac_steps, model_checks, model_fits, model_measure, model_noise, model_run,
                      ringsweep)
from oliphase.bench import BenchError, Corner, cpu_seconds, fail, figure, note
from oliphase.loop_model import REFERENCE_FREQUENCY
from oliphase.model_run import RECORD_EDGES, RECORD_TRAJECTORY, T_REF, case, with_tones
from oliphase.spur import reference_spur_dbc

DIVIDERS = range(8, 17)
PHASES = 8                      # starting phases over the reference period
COLD_CYCLES = 2000
LOCK_LIMIT = 6e-6
RELOCK_ERRORS = (-0.02, -0.01, 0.01, 0.02)
RELOCK_AT = 2200
RELOCK_CYCLES = 1600
TONE_TARGETS = (1.0e6, 2.0e6, 3.0e6, 4.5e6, 6.5e6, 10e6)
# The dither of the lock gain trim sets most of the locked jitter near the loop's bandwidth, and
# with 16384 cycles a tone's response still scattered by about 0.1.
TONE_RECORD = 32768
# The lock gain trim sums 16384 samples from lock before it first sets Kp, and cold start locks
# within COLD_CYCLES, so the tones start once that first window has acted.
TRIM_WINDOW = 16384
TONE_SETTLE = TRIM_WINDOW + 512
TONE_LEAD = 256                 # cycles of tone ahead of the record
TONE_STEPS = 0.3                # tone amplitude in TDC steps
FORCED_GAINS = (0.7, 1.4)
FORCED_DIVIDERS = (8, 12, 16)
LOCKED_RECORD = 8192
SPUR_CYCLES = 1024
ORDERS = ("rounding", "first", "second")
DEFAULT_ORDER = 2               # the logic's reset value
KP_WORD, KI_WORD, GAIN_WORD, LOCK_GAIN_WORD = 2 ** 10, 2 ** 18, 2 ** 15, 2 ** 12
SEEDS = range(1, 17)
PARAMETER_FILE = "model_parameters.json"


class Stages:
    """CPU seconds of each stage, this process and its simulations together."""

    def __init__(self):
        self.last = cpu_seconds()

    def done(self, name):
        now = cpu_seconds()
        figure(f"cpu_{name}_s", now - self.last)
        self.last = now


# Block fits

def band_frequencies(corner, folder):
    points = [(band, code) for band in range(model_run.BANDS) for code in model_run.FIT_CODES]
    found = ringsweep.frequencies(corner, points, folder)
    return [[found[band, code] for code in model_run.FIT_CODES] for band in range(model_run.BANDS)]


def dac_draws(corner):
    """DAC current at every code for the nominal draw and every mismatch seed."""
    seeds = list(SEEDS)
    steps = dac_steps.measure(corner, seeds=seeds)
    currents = [steps.currents().tolist()] + [steps.currents(seed).tolist() for seed in seeds]
    return currents, [None] + seeds


def code_steps(currents):
    """Step from each code to the next of every draw, in LSB of the nominal draw."""
    currents = np.asarray(currents, dtype=float)
    lsb = (currents[0, -1] - currents[0, 0]) / (model_run.CODES - 1)
    return np.diff(currents, axis=1) / lsb


def point_near(parameters, target):
    """Band and code that put the model's ring nearest TARGET, the band's span centred best."""
    best = None
    for band in range(model_run.BANDS):
        low = parameters.frequency(band, 0)
        high = parameters.frequency(band, model_run.CODES - 1)
        if not low <= target <= high:
            continue
        code = int(np.argmin(np.abs(parameters.curve(band) - target)))
        margin = min(code, model_run.CODES - 1 - code)
        if best is None or margin > best[2]:
            best = (band, code, margin)
    if best is None:
        raise BenchError(f"no band of the fitted ring reaches {target / 1e9:.3f} GHz")
    return best[0], best[1]


def fit_blocks(corner, folder, stages):
    folder = Path(folder)
    tdc = model_fits.fit_tdc(corner, folder / "tdc")
    stages.done("tdc_fit")
    bands = band_frequencies(corner, folder / "ring")
    stages.done("ring_fit")
    currents, seeds = dac_draws(corner)
    stages.done("dac_fit")
    bias = model_fits.fit_bias(corner, folder / "bias")
    stages.done("bias_fit")

    provisional = model_run.Parameters(
        corner=corner.name, tdc_step=tdc["tdc_step"], tdc_offset=tdc["tdc_offset"],
        tdc_timeout=tdc["tdc_timeout"], pfd_reset=tdc["pfd_reset"], band_frequencies=bands,
        dac_currents=currents, dac_seeds=seeds, ring_start=40e-12, code_delay=50e-12,
        divider_delay=40e-12, divider_first=0, divider_high=0.2e-9,
        bias_interval=bias["bias_interval"], bias_levels=bias["bias_levels"],
        bias_injection=bias["bias_injection"], bias_slow=bias["bias_slow"],
        bias_drift=bias["bias_drift"])
    band, code = point_near(provisional, 16 * REFERENCE_FREQUENCY)
    divider = model_fits.fit_divider(corner, folder / "divider", band, code,
                                     provisional.frequency(band, code))
    stages.done("divider_fit")
    provisional.ring_start = divider["ring_start"]
    provisional.divider_delay = divider["divider_delay"]
    provisional.divider_first = divider["divider_first"]
    provisional.divider_high = divider["divider_high"]
    provisional.sources = {
        "tdc": "model bench TDC deck, schematic", "bands": "ring sweep, schematic",
        "dac": "DAC code steps, nominal and 16 mismatch seeds, schematic",
        "bias": "model bench bias deck, schematic", "divider": "model bench divider deck, schematic",
        "code_delay": "typical value, not measured"}
    model_frequency = provisional.frequency(band, code)
    figure("tdc_step_ps", tdc["tdc_step"] * 1e12)
    figure("tdc_offset_ps", tdc["tdc_offset"] * 1e12)
    figure("tdc_timeout_steps", tdc["tdc_timeout"])
    figure("pfd_reset_ps", tdc["pfd_reset"] * 1e12)
    figure("ring_fmin_ghz", min(min(row) for row in bands) / 1e9)
    figure("ring_fmax_ghz", max(max(row) for row in bands) / 1e9)
    figure("divider_delay_ps", divider["divider_delay"] * 1e12)
    figure("ring_start_ps", divider["ring_start"] * 1e12)
    figure("bias_injection_pct", 100 * bias["bias_injection"])
    figure("bias_drift_pct", 100 * bias["bias_drift"])
    steps = code_steps(currents)
    figure("dac_step_max_lsb", steps[1:].max() if len(steps) > 1 else steps.max())
    figure("dac_step_min_lsb", steps[1:].min() if len(steps) > 1 else steps.min())
    # the divider run settles its ring for 2 ns only, so it checks the band fit loosely
    figure("band_fit_check_pct", 100 * (divider["ring_frequency"] / model_frequency - 1))
    return provisional, band, code


# Noise

def size_noise(parameters, corner, folder, band, code):
    """The model's ring and current noise, sized from the device noise at this corner."""
    from oliphase import noise

    device = noise.device_noise(corner, Path(folder) / "noise", band, code)
    kdco = local_kdco(parameters, band, code)
    g = kdco / (16 * REFERENCE_FREQUENCY ** 2 * parameters.tdc_step)
    kp, ki = 0.084 / g, 0.0075 * 0.084 / g
    loop = noise.Loop(g=g, kp=kp, ki=ki, n=16, tdc_step=parameters.tdc_step, kdco=kdco)
    frequencies = np.geomspace(model_noise.BAND[0], model_noise.BAND[1], 801)
    ring = noise.jitter_from_time(frequencies, noise.ring_time_psd(device, frequencies)
                                  * loop.ring_gain(frequencies))
    current = noise.jitter_from_time(frequencies, noise.bias_time_psd(device, frequencies, kdco)
                                     * loop.ring_gain(frequencies))
    parameters.ring_jitter_cycle = model_noise.ring_cycle_sigma(ring, device.ring_frequency, g, kp,
                                                                ki)
    parameters.current_noise = model_noise.current_sigma(current, g, kp, ki)
    parameters.sources["noise"] = "device noise of the noise budget at this corner, schematic"
    figure("ring_noise_ps", ring * 1e12)
    figure("current_noise_ps", current * 1e12)
    return device


def measure_edges(parameters, corner, folder, device):
    """The divider's and the TDC's edge noise at the deck's own 5 GHz point."""
    from oliphase import edge_noise

    edges = edge_noise.measure(corner, Path(folder) / "edge_noise", device.band, device.code,
                               parameters.tdc_step, parameters.tdc_offset)
    edges.save(Path(folder) / "edge_noise.json")
    figure("divider_edge_jitter_fs", edges.sigma("divider") * 1e15)
    figure("tdc_edge_jitter_fs", edges.sigma("tdc") * 1e15)
    return edges


def local_kdco(parameters, band, code, span=16):
    low, high = max(code - span, 0), min(code + span, model_run.CODES - 1)
    return (parameters.frequency(band, high) - parameters.frequency(band, low)) / (high - low)


# Model runs

def cold_cases(first_id, draws):
    cases = []
    for n in DIVIDERS:
        for phase in range(PHASES):
            cases.append(case(id=first_id + len(cases), n=n, cycles=COLD_CYCLES,
                              start=phase * T_REF / PHASES, draw=draws[0], seed=n * 100 + phase,
                              noise=1, record=RECORD_TRAJECTORY))
        for draw in draws[1:]:
            for phase in (0, PHASES // 2):
                cases.append(case(id=first_id + len(cases), n=n, cycles=COLD_CYCLES,
                                  start=phase * T_REF / PHASES, draw=draw, seed=n * 100 + phase,
                                  noise=1, record=RECORD_TRAJECTORY))
    return cases


def gain_errors(parameters, cases, results):
    """Largest error of the trimmed g against the model's own g at the lock code, in %, over the
    cold starts of the nominal DAC and over those of the worst mismatch draws."""
    worst = {True: 0.0, False: 0.0}
    for values in cases:
        summary = results.summaries.get(values["id"])
        if summary is None:
            raise BenchError(f"cold start {values['id']} gave no summary")
        if not summary["locked"]:
            continue
        true = model_checks.true_gain(parameters, int(summary["band"]), int(summary["code"]),
                                      values["n"], draw=values["draw"])
        error = 100 * (summary["gain_reg"] / GAIN_WORD / true - 1)
        nominal = values["draw"] == 0
        if abs(error) >= abs(worst[nominal]):
            worst[nominal] = error
    return worst[True], worst[False]


def lock_time(summary, held):
    """Cold-start lock time in s: the start of the lasting lock of the logic, which HELD, the
    model's own lock at the end of the trajectory, must confirm. A case that did not lock gives
    the run length plus a cycle."""
    if summary["locked"] and held and summary["locked_from"] >= 0:
        return (summary["locked_from"] + 1) * T_REF
    return (summary["cycles"] + 1) * T_REF


def held(results, values, step):
    """Whether a case's trajectory ends in lock by the plan's measure."""
    trajectory = results.trajectories.get(values["id"])
    if trajectory is None:
        raise BenchError(f"case {values['id']} wrote no trajectory")
    return model_measure.settled_from(trajectory["error"], trajectory["count"], values["n"],
                                      step) is not None


def relock_cases(first_id):
    cases = []
    for n in DIVIDERS:
        for error in RELOCK_ERRORS:
            for phase in (0, PHASES // 2):
                cases.append(case(id=first_id + len(cases), n=n, cycles=RELOCK_AT + RELOCK_CYCLES,
                                  seed=n * 1000 + phase, noise=1, step_cycle=RELOCK_AT,
                                  step_speed=1 + error, step_phase=phase * T_REF / PHASES))
    return cases


def relock_time(summary):
    """From the frequency step to the start of the logic's lasting lock, 0 when it never let go,
    and the rest of the run when the run does not end in lock by both measures."""
    if summary["locked"] and summary["held"] and summary["locked_from"] >= 0:
        return max(0.0, (summary["locked_from"] + 1 - RELOCK_AT) * T_REF)
    return (summary["cycles"] - RELOCK_AT + 1) * T_REF


def tones_for():
    """One tone a target, each on a DFT bin of its record, with the record's length."""
    return [(model_measure.tone_cycles(target, TONE_RECORD) / (TONE_RECORD * T_REF), TONE_RECORD)
            for target in TONE_TARGETS]


def response_cases(first_id, n, step, gain_factor=1.0, seed=0):
    """Cold start, lock and the lock gain trim's first window, then one small tone of the reference
    per case."""
    cases = []
    for frequency, record in tones_for():
        cycles = COLD_CYCLES + TONE_SETTLE + record
        # one seed for every tone, so that each tone meets the same cold start and trim
        values = case(id=first_id + len(cases), n=n, cycles=cycles, seed=seed, noise=1,
                      gain_factor=gain_factor, tones_from=cycles - record - TONE_LEAD,
                      record_from=cycles - record)
        cases.append(with_tones(values, [(frequency, TONE_STEPS * step, 0.0)]))
    return cases


class Unlocked(BenchError):
    """A response case that did not lock, or locked too late for its tones."""


def read_response(results, cases):
    frequencies, response = [], []
    for values in cases:
        summary = results.summaries[values["id"]]
        record = values["cycles"] - values["record_from"]
        if not (summary["locked"] and summary["held"]):
            raise Unlocked(f"the response case {values['id']} did not end in lock")
        if not 0 <= summary["locked_from"] <= values["tones_from"] - TRIM_WINDOW - 64:
            raise Unlocked(f"the response case {values['id']} locked at cycle "
                             f"{summary['locked_from']:.0f}, too late for the lock gain trim to act "
                             "before its tone")
        if summary["tone_cycles"] + summary["tone_missing"] != record:
            raise BenchError(f"the response case {values['id']} read {summary['tone_cycles']:.0f} "
                             f"cycles, {record} expected")
        frequencies.append(values["tone0_hz"])
        response.append(model_measure.lock_in(
            summary["tone_cos"], summary["tone_sin"], summary["tone_cycles"],
            summary["tone_missing"], values["tone0_hz"], values["tone0_s"], values["tone0_rad"]))
    return np.array(frequencies), np.array(response)


def loop_figures(frequencies, response):
    """Bandwidth and peaking of the loop fitted to the measured response, its g Kp and residual,
    and the bandwidth and peaking read from the tones alone (None above the highest tone)."""
    from oliphase.loop_model import bandwidth, peaking_db

    a, b, residual = model_measure.fitted_loop(frequencies, response)
    try:
        direct = model_measure.bandwidth(frequencies, response)
    except model_measure.MeasureError:
        direct = None
    return (bandwidth(1.0, a, b), peaking_db(1.0, a, b), a, residual, direct,
            model_measure.peaking(frequencies, response))


def main():
    from oliphase import noise, spice

    try:
        run_bench()
    except (BenchError, model_run.ModelError, model_measure.MeasureError, ringsweep.SweepError,
            dac_steps.StepsError, noise.NoiseError, spice.SimulationError, ValueError) as error:
        fail(f"{type(error).__name__}: {error}")


def run_bench():
    started = time.time()
    stages = Stages()
    corner = Corner.from_environment()
    folder = corner.folder
    note(f"corner {corner.name}: {corner.vdd} V, {corner.temp} C, schematic")

    parameters, band, code = fit_blocks(corner, folder / "fits", stages)
    device = size_noise(parameters, corner, folder, band, code)
    device.save(folder / "device_noise.json")
    stages.done("noise")
    edges = measure_edges(parameters, corner, folder, device)
    stages.done("edge_noise")
    parameters.check()
    (folder / PARAMETER_FILE).write_text(parameters.to_json())
    run_model(parameters, device, band, code, folder, stages, edges)
    note(f"wall time {time.time() - started:.0f} s")
    figure("cpu_s", cpu_seconds())


def run_model(parameters, device, band, code, folder, stages, edges=None):
    """Every figure of the model at the fitted parameters, DEVICE being the budget's device noise
    and BAND and CODE the fitted point nearest 5 GHz. EDGES, the divider and TDC edge noise, adds
    its term to the budget."""
    folder = Path(folder)
    draws = model_run.worst_draws(parameters.dac_currents)
    step = parameters.tdc_step

    # Cold start at every N and starting phase. The first case runs again after all the others,
    # and the two copies must record the same trajectory.
    cases = cold_cases(0, draws)
    repeat = dict(cases[0], id=len(cases))
    results = model_run.run(parameters, cases + [repeat], folder / "cold", trajectory=True)
    figure("case_order_difference", model_measure.trajectory_difference(
        results.trajectories.get(cases[0]["id"]), results.trajectories.get(repeat["id"])))
    times = {c["id"]: lock_time(results.summaries[c["id"]], held(results, c, step)) for c in cases}
    worst = max(times, key=times.get)
    failures = sum(int(results.summaries[c["id"]]["failures"]) for c in cases)
    note(f"cold start: worst case N = {cases[worst]['n']}, phase {cases[worst]['start'] * 1e12:.0f} ps, "
         f"{times[worst] * 1e6:.3f} us")
    figure("cold_lock_max_us", max(times.values()) * 1e6)
    figure("cold_lock_unlocked", sum(t > LOCK_LIMIT for t in times.values()))
    nominal, mismatched = gain_errors(parameters, cases, results)
    figure("trim_gain_error_nominal_pct", nominal)
    figure("trim_gain_error_worst_seed_pct", mismatched)
    stages.done("cold_start")

    # Relock after frequency steps of both signs
    relock = relock_cases(10000)
    relocked = model_run.run(parameters, relock, folder / "relock")
    failures += sum(int(s["failures"]) for s in relocked.summaries.values())
    figure("relock_max_us", max(relock_time(relocked.summaries[c["id"]]) for c in relock) * 1e6)
    stages.done("relock")

    # Bandwidth and peaking by phase modulation of the locked, noisy loop, then jitter and spur
    # of each sigma-delta order at 5 GHz with the worst DAC draws. A stage whose loop does not
    # lock prints none of its figures, so their rows fail, and is counted in unlocked_stages.
    unlocked = 0
    try:
        failures += response(parameters, folder, step)
    except Unlocked as error:
        note(f"bandwidth and peaking not measured: {error}")
        unlocked += 1
    stages.done("response")

    try:
        figure("jitter_rms_ps", sigma_delta(parameters, device, folder, band, code, edges))
    except Unlocked as error:
        note(f"jitter and spur not measured: {error}")
        unlocked += 1
    stages.done("sigma_delta")

    figure("unlocked_stages", unlocked)
    figure("model_failures", failures)


def response(parameters, folder, step):
    """Bandwidth and peaking at every N, and with g forced off at some; returns the model's
    assertion failures."""
    failures = 0
    bandwidths, peaks, lock_gains = [], [], []
    forced = {factor: [] for factor in FORCED_GAINS}
    for n in DIVIDERS:
        plan = [(1.0, response_cases(20000 + 100 * n, n, step, seed=n * 7))]
        if n in FORCED_DIVIDERS:
            plan += [(factor, response_cases(30000 + 100 * n + 50 * index, n, step, factor,
                                             seed=n * 11))
                     for index, factor in enumerate(FORCED_GAINS)]
        everything = [c for _, group in plan for c in group]
        measured = model_run.run(parameters, everything, folder / f"response_n{n}")
        failures += sum(int(s["failures"]) for s in measured.summaries.values())
        for factor, group in plan:
            width, peak, effective, residual, direct, top = loop_figures(
                *read_response(measured, group))
            alone = "above the tones" if direct is None else f"{direct / 1e6:.2f} MHz"
            ratios = [measured.summaries[c["id"]]["lock_gain_reg"] / LOCK_GAIN_WORD for c in group]
            note(f"N = {n}, g x {factor}: {width / 1e6:.2f} MHz, {peak:.2f} dB (g Kp {effective:.4f}, "
                 f"fit residual {residual:.3f}; tones alone {alone}, {top:.2f} dB; LOCK_GAIN "
                 f"{min(ratios):.3f} to {max(ratios):.3f})")
            if factor == 1.0:
                bandwidths.append(width)
                peaks.append(peak)
                lock_gains += ratios
            else:
                forced[factor].append((width, peak))
    figure("bandwidth_min_mhz", min(bandwidths) / 1e6)
    figure("bandwidth_max_mhz", max(bandwidths) / 1e6)
    figure("peaking_max_db", max(peaks))
    figure("lock_gain_min", min(lock_gains))
    figure("lock_gain_max", max(lock_gains))
    for factor, found in forced.items():
        tag = f"{round(factor * 10):02d}"
        figure(f"bandwidth_g{tag}_min_mhz", min(w for w, _ in found) / 1e6)
        figure(f"bandwidth_g{tag}_max_mhz", max(w for w, _ in found) / 1e6)
        figure(f"peaking_g{tag}_max_db", max(p for _, p in found))
    return failures


def words(trajectory):
    """The logic's mid-rise value of each TDC word of a trajectory."""
    value = np.where(trajectory["sat"] > 0, 16.5, trajectory["taps"] + 0.5)
    return np.where(trajectory["lead"] > 0, value, -value)


def locked_budget(parameters, device, folder, kdco, order, draw=0, edges=None):
    """The budget's jitter and the locked rms, both in ps, of a locked run at N = 16 with noise,
    the sigma-delta ORDER and the DAC DRAW."""
    from oliphase import edge_noise, noise

    cycles = COLD_CYCLES + TONE_SETTLE + LOCKED_RECORD
    values = case(id=0, n=16, cycles=cycles, seed=77, noise=1, order=order, draw=draw,
                  record=RECORD_TRAJECTORY, record_from=cycles - LOCKED_RECORD)
    locked = model_run.run(parameters, [values], folder, trajectory=True)
    summary = locked.summaries[0]
    trajectory = locked.trajectories.get(0)
    if trajectory is None or not (summary["locked"] and summary["held"]):
        raise Unlocked(f"the locked run in {Path(folder).name} did not end in lock")
    # The budget decodes the phase error with the step alone, so the TDC's offset comes off. The
    # filter's exact output is rebuilt from the model's own words, so that the lock gain trim's
    # dither counts with the DAC's quantization.
    errors = trajectory["error"][-LOCKED_RECORD:] - parameters.tdc_offset
    codes = trajectory["code"][-LOCKED_RECORD:]
    kp, ki = summary["kp_reg"] / KP_WORD, summary["ki_reg"] / KI_WORD
    exact = noise.filter_output(words(trajectory)[-LOCKED_RECORD:], kp, ki)[:-1]
    exact += np.mean(codes[1:] - exact)
    loop = noise.Loop(g=summary["gain_reg"] / GAIN_WORD, kp=kp, ki=ki, n=16,
                      tdc_step=parameters.tdc_step, kdco=kdco)
    extra = None if edges is None else {"tdc_divider_devices": edge_noise.budget_term(edges, loop)}
    budget = noise.budget(device, {"phase_error_s": errors[1:], "code": codes[1:],
                                   "code_exact": exact, "order": order}, loop, extra=extra)
    (Path(folder) / "budget.json").write_text(json.dumps(budget))
    return budget, float(np.nanstd(errors)) * 1e12


def sigma_delta(parameters, device, folder, band, code, edges=None):
    """Locked runs at N = 16 with each order: the budget's jitter with the locked series (noise
    on) and the largest line of the ring's phase spectrum (noise off), then the logic's default
    order with the worst DAC draws. Returns the largest jitter of the default order."""
    cases = {}
    for order in range(len(ORDERS)):
        cases[order] = case(id=order, n=16, cycles=COLD_CYCLES + TONE_SETTLE + SPUR_CYCLES,
                            noise=0, order=order, record=RECORD_EDGES,
                            edges_from=COLD_CYCLES + TONE_SETTLE)
    jitters = {}
    kdco = local_kdco(parameters, band, code)
    for order, name in enumerate(ORDERS):
        budget, rms = locked_budget(parameters, device, Path(folder) / f"order_{name}", kdco, order,
                                    edges=edges)
        jitters[order] = budget["total_ps"]
        figure(f"sd_{name}_jitter_ps", budget["total_ps"])
        figure(f"sd_{name}_locked_rms_ps", rms)
        for term, value in budget["terms_ps"].items():
            note(f"{name}: {term} {value:.3f} ps")

        quiet = model_run.run(parameters, [cases[order]], Path(folder) / f"spur_{name}",
                              edges=True)
        if not (quiet.summaries[order]["locked"] and len(quiet.edges) > 1000):
            raise Unlocked(f"the noiseless run with {name} sigma-delta did not end in lock")
        offset, level = model_measure.spur_lines(quiet.edges)
        figure(f"sd_{name}_spur_dbc", level)
        figure(f"sd_{name}_spur_offset_mhz", offset / 1e6)
        figure(f"sd_{name}_reference_spur_dbc", reference_spur_dbc(quiet.edges, 16))

    # The worst mismatch draws of the DAC with the default order
    seeds = []
    for draw in model_run.worst_draws(parameters.dac_currents)[1:]:
        budget, rms = locked_budget(parameters, device, Path(folder) / f"draw_{draw}", kdco,
                                    DEFAULT_ORDER, draw, edges)
        note(f"DAC seed {parameters.dac_seeds[draw]}: jitter {budget['total_ps']:.3f} ps, "
             f"locked rms {rms:.3f} ps")
        seeds.append(budget["total_ps"])
    if seeds:
        figure("jitter_worst_seed_ps", max(seeds))
    return max([jitters[DEFAULT_ORDER]] + seeds)
