"""What the driver harness writes, and the checks of the driver bench on it."""

from dataclasses import dataclass, field
from pathlib import Path

RESULTS = ("ok", "argument", "state", "refused", "timeout", "calibration", "restore")
CAUSES = ("none", "no_clock", "no_band", "gain", "no_lock")
DIVIDERS = range(8, 17)
BAD_DIVIDERS = (7, 17)
REGISTERS = 16

# Calls of the bring-up case, in the harness's order
BRING_UP = ([("set_divider", n) for n in BAD_DIVIDERS] + [("bus_divider", n) for n in BAD_DIVIDERS]
            + [("power_up", 16)] + [("relock", n) for n in DIVIDERS]
            + [("relock", n) for n in BAD_DIVIDERS] + [("calibrate", 16), ("relock", 12)])
TIMED_OUT = len(BRING_UP) - 1      # the last relock, with a bound shorter than calibration

# Single power-ups and what each must return
FAILURES = {"no_clock": ("calibration", "no_clock"), "no_band": ("calibration", "no_band"),
            "timeout": ("timeout", "none")}


class RecordError(ValueError):
    pass


@dataclass
class Call:
    operation: str
    argument: int
    bound: int
    result: str
    cause: str
    cycles: int
    writes: int
    unchanged: bool
    control: int
    divider: int
    status: int


@dataclass
class Case:
    id: int
    scenario: str
    resets: dict = field(default_factory=dict)
    calls: list = field(default_factory=list)
    ended: bool = False


def numbers(words, line):
    try:
        return [int(word) for word in words]
    except ValueError as error:
        raise RecordError(f"unparsed record '{line}'") from error


def parse(text):
    """Cases by id from the harness's records. Anything unexpected raises RecordError."""
    cases = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        kind = words[0]
        if kind == "case" and len(words) == 3:
            identity = numbers(words[1:2], line)[0]
            if identity in cases or (current is not None and not current.ended):
                raise RecordError(f"case {identity} opens out of turn")
            current = cases[identity] = Case(identity, words[2])
        elif current is None or current.ended:
            raise RecordError(f"record outside a case: '{line}'")
        elif kind == "reset" and len(words) == 4:
            address, read, expected = numbers(words[1:], line)
            if not 0 <= address < REGISTERS or address in current.resets:
                raise RecordError(f"reset record of address {address} out of turn")
            current.resets[address] = (read, expected)
        elif kind == "call" and len(words) == 12:
            operation, result, cause = words[1], words[4], words[5]
            if result not in RESULTS or cause not in CAUSES:
                raise RecordError(f"unknown result or cause in '{line}'")
            argument, bound = numbers(words[2:4], line)
            cycles, writes, unchanged, control, divider, status = numbers(words[6:], line)
            current.calls.append(Call(operation, argument, bound, result, cause, cycles, writes,
                                      unchanged == 1, control, divider, status))
        elif kind == "end" and len(words) == 2:
            if numbers(words[1:], line)[0] != current.id:
                raise RecordError(f"end of case {words[1]} inside case {current.id}")
            current.ended = True
        else:
            raise RecordError(f"unparsed record '{line}'")
    if not cases:
        raise RecordError("no case in the records")
    if not current.ended:
        raise RecordError(f"the records stop inside case {current.id}")
    return cases


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"the harness wrote no records at {path}")
    return parse(path.read_text())


@dataclass
class Outcome:
    """Checks of one corner: each (passed, what), the N that relocked and whether both
    calibrations that cannot succeed were reported with their cause."""
    checks: list = field(default_factory=list)
    relocked: set = field(default_factory=set)
    failure_reported: bool = False

    def expect(self, ok, what):
        self.checks.append((bool(ok), what))
        return bool(ok)

    @property
    def failures(self):
        return sum(1 for ok, _ in self.checks if not ok)


class Map:
    """The header's values that the checks need."""

    def __init__(self, macros):
        try:
            self.control_reset = macros["OLIPHASE_CONTROL_RESET"]
            self.divider_reset = macros["OLIPHASE_DIVIDER_RESET"]
            self.enable = macros["OLIPHASE_CONTROL_ENABLE_MASK"]
            self.locked = macros["OLIPHASE_STATUS_LOCKED_MASK"]
            self.cal_fail = macros["OLIPHASE_STATUS_CAL_FAIL_MASK"]
            self.refused = macros["OLIPHASE_STATUS_REFUSED_MASK"]
        except KeyError as error:
            raise RecordError(f"the header lacks {error}") from error


def describe(corner, call):
    return (f"{corner}: {call.operation} {call.argument} returned {call.result} (cause "
            f"{call.cause}, {call.cycles} cycles, {call.writes} writes, CONTROL "
            f"{call.control:#06x}, DIVIDER {call.divider}, STATUS {call.status:#06x})")


def judge_bring_up(outcome, corner, case, bits):
    resets = case.resets
    outcome.expect(sorted(resets) == list(range(REGISTERS)),
                   f"{corner}: every register read after reset ({len(resets)} read)")
    for address, (read, expected) in sorted(resets.items()):
        outcome.expect(read == expected, f"{corner}: register {address:#x} reads {read:#06x} "
                                         f"after reset, the header gives {expected:#06x}")

    found = [(call.operation, call.argument) for call in case.calls]
    if not outcome.expect(found == BRING_UP, f"{corner}: the bring-up made the calls planned "
                                             f"({len(found)} of {len(BRING_UP)})"):
        return
    previous = None
    for index, call in enumerate(case.calls):
        what = describe(corner, call)
        locked = bool(call.status & bits.locked)
        if call.operation in ("set_divider", "relock") and call.argument in BAD_DIVIDERS:
            outcome.expect(call.result == "argument" and call.writes == 0 and call.unchanged,
                           f"{what}: refused with no write and every register as before")
            if call.operation == "relock":
                outcome.expect(locked, f"{what}: still locked")
        elif call.operation == "bus_divider":
            outcome.expect(bool(call.status & bits.refused) and call.divider == bits.divider_reset
                           and call.unchanged, f"{what}: flagged in STATUS.refused, N kept")
        elif index != TIMED_OUT:
            ok = call.result == "ok" and locked and call.divider == call.argument
            outcome.expect(ok, f"{what}: locked at N = {call.argument}")
            if ok and call.operation == "relock":
                outcome.relocked.add(call.argument)
        else:
            outcome.expect(call.result == "timeout" and call.divider == previous and locked
                           and bool(call.control & bits.enable),
                           f"{what}: timed out and relocked at the previous N = {previous}")
        if call.result == "ok":
            previous = call.divider


def judge_failure(outcome, corner, case, kind, bits):
    if not outcome.expect(len(case.calls) == 1, f"{corner}: {kind} case made one call"):
        return False
    call = case.calls[0]
    result, cause = FAILURES[kind]
    return outcome.expect(
        call.result == result and call.cause == cause and call.control == bits.control_reset
        and call.divider == bits.divider_reset and not call.status & (bits.locked | bits.cal_fail),
        f"{describe(corner, call)}: {result} with cause {cause}, left disabled at N = "
        f"{bits.divider_reset} as before")


def judge(corner, cases, plan, macros):
    """Checks of one corner. PLAN gives each case id its kind: bring_up or a key of FAILURES."""
    bits = Map(macros)
    outcome = Outcome()
    reported = []
    for identity, kind in plan.items():
        case = cases.get(identity)
        if not outcome.expect(case is not None and case.ended,
                              f"{corner}: case {identity} ({kind}) ran to its end"):
            if kind in ("no_clock", "no_band"):
                reported.append(False)
            continue
        if kind == "bring_up":
            judge_bring_up(outcome, corner, case, bits)
        elif kind in FAILURES:
            ok = judge_failure(outcome, corner, case, kind, bits)
            if kind != "timeout":
                reported.append(ok)
        else:
            raise RecordError(f"unknown case kind {kind}")
    outcome.failure_reported = len(reported) == 2 and all(reported)
    return outcome


def combine(outcomes):
    """Failures summed, the N that relocked at every corner, and the failure report only when
    every corner made it."""
    outcomes = list(outcomes)
    if not outcomes:
        raise RecordError("no corner to combine")
    relocked = set(DIVIDERS)
    for outcome in outcomes:
        relocked &= outcome.relocked
    return (sum(outcome.failures for outcome in outcomes), len(relocked),
            int(all(outcome.failure_reported for outcome in outcomes)))
