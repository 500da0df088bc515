"""Known-answer test of the filter arithmetic: RTL words against the recursion computed here."""

import random

import pytest

from rtl_bench import BUILD, FILTER_ALONE, ROOT, build_verilator, run_bench

FRACTION = 18
UNIT = 1 << (FRACTION + 1)          # the recursion runs in units of 2^-19 LSB
CEILING = 1023 << (FRACTION + 1)
ACQUIRE_CYCLES = 40
PULLED_IN = 2                       # KI rests after the ramp is read until a count this small
HELD_CYCLES = 24                    # or this many tracking samples after the jump
MAX_JUMP = 1023 << FRACTION


def half_step_error(count, lead, sat):
    """Mid-rise error in half steps."""
    magnitude = 33 if sat else 2 * count + 1
    return magnitude if lead else -magnitude


def clamp(value, low, high):
    return max(low, min(high, value))


class Quantizer:
    """Floor of the filter output plus the rounding half or the sigma-delta's fed-back residuals."""

    def __init__(self, order):
        self.order = order
        self.last = 0
        self.before = 0

    def hold(self):
        self.last = self.before = 0

    def code(self, total):
        offset = {0: UNIT // 2, 1: self.last}.get(self.order, 2 * self.last - self.before)
        value = total + offset
        whole = value // UNIT
        if 0 <= whole <= 1023:
            self.before, self.last = self.last, value % UNIT
        else:
            self.hold()
        return clamp(whole, 0, 1023)


def reciprocal(gain):
    """2^27 / g rounded down, as the sequencer's divide forms it; all ones for g = 0."""
    return (1 << 18) - 1 if gain == 0 else min((1 << 27) // gain, (1 << 18) - 1)


def jump_size(quarters, gain):
    """|quarters| / 4 / g in units of 2^-18 LSB, from the reciprocal, saturated at the rail."""
    return min(1023 << FRACTION, (abs(quarters) * reciprocal(gain)) << 4)


def ramp_from(history):
    """Ramp in quarter steps a cycle from up to five earlier samples (newest first), or None.

    Four intervals when all five are unsaturated; else two or one when the phase moved eight steps
    or more over them; else, once the newest left the window, the longest run before it.
    """
    errors = [error for error, _ in history] + [0] * (5 - len(history))
    clear = [unsaturated for _, unsaturated in history] + [False] * (5 - len(history))
    if all(clear):
        return (errors[0] - errors[4]) // 2
    if all(clear[:3]) and abs(errors[0] - errors[2]) >= 16:
        return errors[0] - errors[2]
    if all(clear[:2]) and abs(errors[0] - errors[1]) >= 16:
        return 2 * (errors[0] - errors[1])
    if not clear[0] and all(clear[1:4]):
        return errors[1] - errors[3]
    if not clear[0] and all(clear[1:3]):
        return 2 * (errors[1] - errors[2])
    return None


def filter_reference(words, kp, ki, gain, preset, jump_enable, order=0):
    """Codes and integrator words after each sample.

    y[n] = Kp e[n] + i[n], i[n] = clamp(i[n-1] + KI (e[n] + e[n-1])), with Kp = kp / 2^10,
    KI = ki / 2^18 and e in half steps. The code is the floor of the unclamped sum plus the
    offset, clamped to the DAC's range. The first sample only primes e[n-1]. With the jump enabled
    the code is held while the ramp is read from the samples before the current one (ramp_from).
    The loop then tracks while the multiply takes one cycle for each bit of |ramp| and one more,
    and the next sample moves the integrator by ramp / g in place of the KI term of the last sample.
    Acquisition ends unjumped at once when the ramp is too fast, the edge left the window after a
    single sample or crossed it between two, or the first two samples were saturated (no restart
    placed the edge), and after ACQUIRE_CYCLES samples without a ramp. KI takes no sample from the
    wait on, through the jump, until a tracking sample after the jump is unsaturated with a count of
    PULLED_IN or less, or HELD_CYCLES tracking samples have passed; it takes the next one again.
    """
    integral = preset * UNIT
    code = preset
    state = "idle"
    error_last = 0
    history = []
    wait = 0
    multiply = 0
    ramp = 0
    results = []
    quantizer = Quantizer(order)
    held, held_count = False, 0

    def track(prior, error):
        total = integral + prior + (0 if held else ki * error)
        return clamp(total, 0, CEILING), quantizer.code(total + kp * error * 256)

    for count, lead, sat in words:
        error = half_step_error(count, lead, sat)
        moved = False
        if state == "idle":
            integral, code = preset * UNIT, preset
            state = "acquire" if jump_enable else "track"
        elif state == "acquire":
            found = ramp_from(history)
            padded = history + [(0, False)] * (3 - len(history))
            (newest, newest_clear), (older, older_clear), (_, oldest_clear) = padded[:3]
            left_alone = not newest_clear and older_clear and not oldest_clear
            crossed = (not newest_clear and newest < 0 and not older_clear and older > 0
                       and wait != 0)
            outside = wait == 1 and not newest_clear and not older_clear
            if (found is not None and abs(found) >= 48) or (
                    found is None and (left_alone or crossed or outside
                                       or wait == ACQUIRE_CYCLES - 1)):
                state = "track"
                integral, code = track(ki * error_last, error)
                moved = True
            elif found is not None:
                state, ramp, multiply = "wait", found, abs(found).bit_length() + 1
                held, held_count = True, 0
            wait += 1
        elif state == "wait":
            multiply -= 1
            if multiply == 0:
                jump = 2 * jump_size(ramp, gain) * (1 if ramp >= 0 else -1)
                integral, code = track(jump, error)
                state = "track"
            else:
                integral, code = track(0 if held else ki * error_last, error)
            moved = True
        else:
            integral, code = track(0 if held else ki * error_last, error)
            moved = True
            if held:
                held_count += 1
                if (not sat and count <= PULLED_IN) or held_count == HELD_CYCLES:
                    held = False
        if not moved:
            quantizer.hold()
        error_last = error
        history = [(error, not sat)] + history[:4]
        results.append((code, integral // 2))
    return results


def random_words(generator, length, saturated_share, counts=range(0, 16), lead_share=0.5):
    words = []
    for _ in range(length):
        sat = generator.random() < saturated_share
        words.append((generator.choice(counts), generator.random() < lead_share, sat))
    return words


def cases():
    generator = random.Random(20261220)
    ramp_up = [(2, True, False), (5, True, False)] + random_words(generator, 60, 0.05, range(0, 8))
    ramp_down = [(6, False, False), (10, False, False)] + random_words(generator, 60, 0.0)
    # two steps a cycle late, read over two intervals, then the wait for the product
    steady_ramp = [(count, True, False) for count in (1, 3, 5, 7, 9, 11, 13, 15)]
    return {
        "typical gains": (dict(kp=538, ki=1032, gain=5243, preset=512, jump_enable=0),
                          random_words(generator, 400, 0.1)),
        "largest gains, both clamps": (dict(kp=16383, ki=262143, gain=5243, preset=1000,
                                            jump_enable=0),
                                       random_words(generator, 150, 0.2, lead_share=0.7)
                                       + random_words(generator, 150, 0.2, lead_share=0.3)),
        "integrator at zero": (dict(kp=300, ki=50000, gain=5243, preset=5, jump_enable=0),
                               random_words(generator, 200, 0.1, lead_share=0.2)),
        "rounding of halves": (dict(kp=1024, ki=0, gain=5243, preset=512, jump_enable=0),
                               [(0, True, False), (0, False, False)] * 8
                               + [(count, count % 2 == 0, False) for count in range(16)]),
        "jump up at g 0.16": (dict(kp=538, ki=1032, gain=5243, preset=512, jump_enable=1),
                              ramp_up),
        "jump down at g 0.02": (dict(kp=4301, ki=8258, gain=655, preset=700, jump_enable=1),
                                ramp_down),
        "saturated acquisition": (dict(kp=538, ki=1032, gain=5243, preset=300, jump_enable=1),
                                  [(0, True, True)] * 40 + random_words(generator, 40, 0.0)),
        "ramp too fast to jump": (dict(kp=538, ki=1032, gain=5243, preset=512, jump_enable=1),
                                  [(1, True, False), (13, True, False)]
                                  + random_words(generator, 40, 0.1)),
        "first order": (dict(kp=538, ki=1032, gain=5243, preset=512, jump_enable=0, order=1),
                        random_words(generator, 400, 0.1)),
        "second order": (dict(kp=538, ki=1032, gain=5243, preset=512, jump_enable=0, order=2),
                         random_words(generator, 400, 0.1)),
        "second order at both clamps": (dict(kp=16383, ki=262143, gain=5243, preset=1000,
                                             jump_enable=0, order=2),
                                        random_words(generator, 150, 0.2, lead_share=0.7)
                                        + random_words(generator, 150, 0.2, lead_share=0.3)),
        "first order through a jump": (dict(kp=538, ki=1032, gain=5243, preset=512,
                                            jump_enable=1, order=1), ramp_up),
        "pull-in longer than KI rests": (dict(kp=538, ki=1032, gain=5243, preset=512,
                                              jump_enable=1),
                                         steady_ramp
                                         + random_words(generator, 34, 0.0, range(4, 16), 1.0)
                                         + random_words(generator, 20, 0.0, range(0, 4))),
        "KI back at a count of two": (dict(kp=538, ki=1032, gain=5243, preset=512, jump_enable=1),
                                      steady_ramp + [(9, True, False), (3, True, False),
                                                     (3, False, True), (3, False, False),
                                                     (2, False, False)]
                                      + random_words(generator, 20, 0.0, range(0, 4))),
    }


@pytest.fixture(scope="module")
def bench():
    return build_verilator("arithmetic_tb", [ROOT / "tests" / "rtl" / "arithmetic_tb.sv", *FILTER_ALONE])


def test_reference_known_values():
    # Hand-worked samples: Kp = 1, KI = 0.5, e = +3.5 then -1.5 from 512
    words = [(3, True, False), (3, True, False), (1, False, False)]
    results = filter_reference(words, kp=1024, ki=131072, gain=5243, preset=512, jump_enable=0)
    assert [code for code, _ in results] == [512, 519, 515]
    # i = 512 + 0.5 (3.5 + 3.5) = 515.5, y = 519; i = 515.5 + 0.5 (3.5 - 1.5) = 516.5, y = 515
    assert [integral for _, integral in results] == [512 << 18, 1031 << 17, 1033 << 17]
    # The jump is ramp / g to within one count of the reciprocal, 2^-14 LSB a quarter step, over
    # the whole gain range, or saturated at the rail
    for gain in (655, 2621, 5243, 10486, 32768, 49152, 65535):
        for quarters in (1, 3, 9, 39):
            exact = quarters / 4 * 2 ** 15 / gain
            size = jump_size(quarters, gain) / 2 ** 18
            if exact < 1023:
                assert 0 <= exact - size <= quarters * 2 ** -14
            else:
                assert size == 1023
    # g = 0 reads as the smallest g that the reciprocal's 18 bits hold
    assert jump_size(5, 0) == 5 * ((1 << 18) - 1) << 4


def test_ramp_spans():
    # 1.5 steps a cycle from five clear samples reads as 6 quarters over four intervals
    clear = [(2 * round(1.5 * k) + 1, True) for k in range(4, -1, -1)]
    assert ramp_from(clear) == 6
    # 5 steps a cycle moves eight steps in two intervals: 20 quarters, in either sign
    assert ramp_from([(21, True), (11, True), (1, True), (0, False)]) == 20
    assert ramp_from([(-21, True), (-11, True), (-1, True), (0, False)]) == -20
    # the newest sample left the window: the run before it serves
    assert ramp_from([(33, False), (25, True), (17, True), (9, True)]) == 16
    assert ramp_from([(33, False), (25, True), (17, True)]) == 16
    # too little to go on
    assert ramp_from([(3, True), (1, True)]) is None
    assert ramp_from([(33, False), (25, True)]) is None


@pytest.mark.parametrize("name", list(cases()))
def test_filter_words(bench, name):
    settings, words = cases()[name]
    folder = BUILD / "arithmetic_tb" / name.replace(" ", "_").replace(",", "")
    folder.mkdir(parents=True, exist_ok=True)
    expected = filter_reference(words, **settings)
    (folder / "settings.hex").write_text("\n".join(
        f"{value:x}" for value in (settings["kp"], settings["ki"], settings["gain"],
                                   settings["preset"], settings["jump_enable"], len(words),
                                   settings.get("order", 0))) + "\n")
    (folder / "words.hex").write_text("\n".join(
        f"{(sat << 17) | (lead << 16) | ((1 << count) - 1):05x}"
        for count, lead, sat in words) + "\n")
    (folder / "expected.hex").write_text("\n".join(
        f"{(code << 28) | integral:010x}" for code, integral in expected) + "\n")
    run_bench([bench, f"+settings={folder / 'settings.hex'}", f"+words={folder / 'words.hex'}",
               f"+expected={folder / 'expected.hex'}"], "PASS arithmetic")
