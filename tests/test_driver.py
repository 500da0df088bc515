"""Driver bench: the harness records, the checks on them, and the register map against the header."""

import pytest

from oliphase import driver_map as dm
from oliphase import driver_records as dr

MACROS = dm.read_header()
CONTROL = MACROS["OLIPHASE_CONTROL_RESET"]
LOCKED = 0x0201             # locked, state 8
KINDS = {0: "bring_up", 1: "no_clock", 2: "no_band", 3: "timeout"}


def call(operation, argument, result="ok", cause="none", bound=4000, cycles=1000, writes=1,
         unchanged=0, control=CONTROL | 1, divider=None, status=LOCKED):
    divider = argument if divider is None else divider
    return (f"call {operation} {argument} {bound} {result} {cause} {cycles} {writes} {unchanged} "
            f"{control} {divider} {status}")


def bring_up(relock_results=None):
    relock_results = relock_results or {}
    lines = ["case 0 bring_up"]
    resets = dm.reset_words(dm.read_doc())
    lines += [f"reset {address} {value} {value}" for address, value in sorted(resets.items())]
    for n in dr.BAD_DIVIDERS:
        lines.append(call("set_divider", n, "argument", bound=0, cycles=0, writes=0, unchanged=1,
                          control=CONTROL, divider=16, status=0))
    for n in dr.BAD_DIVIDERS:
        lines.append(call("bus_divider", n, bound=0, cycles=1, unchanged=1, control=CONTROL,
                          divider=16, status=0x20))
    lines.append(call("power_up", 16, writes=2))
    for n in dr.DIVIDERS:
        result = relock_results.get(n, "ok")
        lines.append(call("relock", n, result, divider=n if result == "ok" else 15))
    for n in dr.BAD_DIVIDERS:
        lines.append(call("relock", n, "argument", cycles=0, writes=0, unchanged=1, divider=16))
    lines.append(call("calibrate", 16))
    lines.append(call("relock", 12, "timeout", bound=200, cycles=1300, writes=3, divider=16))
    lines.append("end 0")
    return lines


def failure(identity, result, cause, n=16):
    return [f"case {identity} power_up",
            call("power_up", n, result, cause, writes=4, control=CONTROL, divider=16, status=0),
            f"end {identity}"]


def records(relock_results=None, no_band_cause="no_band"):
    lines = (bring_up(relock_results) + failure(1, "calibration", "no_clock")
             + failure(2, "calibration", no_band_cause, n=8) + failure(3, "timeout", "none", n=12))
    return "\n".join(lines) + "\n"


# Reading the records

def test_records_known_answer():
    cases = dr.parse(records())
    assert sorted(cases) == [0, 1, 2, 3]
    assert all(case.ended for case in cases.values())
    assert cases[0].resets[0] == (0x0780, 0x0780)
    assert cases[0].resets[0xA] == (3277, 3277)
    last = cases[0].calls[-1]
    assert (last.operation, last.argument, last.bound, last.result, last.divider) == \
        ("relock", 12, 200, "timeout", 16)
    assert cases[2].calls[0].cause == "no_band"
    assert cases[1].calls[0].status == 0 and cases[1].calls[0].control == 0x0780


@pytest.mark.parametrize("change", [
    lambda text: text.replace("end 3\n", ""),                         # case without its end
    lambda text: text.replace("reset 5 0 0", "reset 5 zero 0"),       # garbled number
    lambda text: text.replace("calibration no_clock", "calibration lost"),   # unknown cause
    lambda text: text + "relock 9 4000 ok\n",                           # unknown record
    lambda text: text.replace("case 1 power_up", "case 0 power_up"),  # repeated case
    lambda text: "",                                                   # nothing at all
])
def test_garbled_records_fail(change):
    with pytest.raises(dr.RecordError):
        dr.parse(change(records()))


def test_missing_records_fail(tmp_path):
    with pytest.raises(dr.RecordError):
        dr.read(tmp_path / "records.txt")


# Checks of one corner

def test_good_corner_passes():
    outcome = dr.judge("tt", dr.parse(records()), KINDS, MACROS)
    assert outcome.failures == 0
    assert outcome.relocked == set(dr.DIVIDERS)
    assert outcome.failure_reported


def test_failed_relock_is_counted():
    outcome = dr.judge("tt", dr.parse(records({12: "timeout"})), KINDS, MACROS)
    assert outcome.failures == 1
    assert outcome.relocked == set(dr.DIVIDERS) - {12}
    assert outcome.failure_reported


def test_wrong_cause_is_not_reported():
    outcome = dr.judge("tt", dr.parse(records(no_band_cause="no_clock")), KINDS, MACROS)
    assert outcome.failures == 1
    assert not outcome.failure_reported


def test_reset_mismatch_and_missing_case_fail():
    text = records().replace("reset 3 8 8", "reset 3 9 8")
    cases = dr.parse(text)
    del cases[3]
    outcome = dr.judge("tt", cases, KINDS, MACROS)
    assert outcome.failures == 2


def test_state_left_enabled_fails():
    text = records().replace(call("power_up", 16, "calibration", "no_clock", writes=4,
                                  control=CONTROL, divider=16, status=0),
                             call("power_up", 16, "calibration", "no_clock", writes=4,
                                  control=CONTROL | 1, divider=16, status=0))
    outcome = dr.judge("tt", dr.parse(text), KINDS, MACROS)
    assert outcome.failures == 1 and not outcome.failure_reported


# Worst of the corners

@pytest.mark.parametrize("order", [1, -1])
def test_combine_takes_worst_in_both_orders(order):
    good = dr.judge("tt", dr.parse(records()), KINDS, MACROS)
    poor = dr.judge("ss", dr.parse(records({9: "calibration", 16: "timeout"},
                                           no_band_cause="gain")), KINDS, MACROS)
    failures, relocked, reported = dr.combine([good, poor][::order])
    assert failures == 3
    assert relocked == 7
    assert reported == 0


def test_combine_of_nothing_fails():
    with pytest.raises(dr.RecordError):
        dr.combine([])


# Register map against the header

def test_doc_matches_header():
    assert dm.compare(dm.read_doc(), MACROS) == []


def test_header_change_is_caught():
    for name, value in (("OLIPHASE_STATUS_REFUSED_MASK", 0x40), ("OLIPHASE_KP_SET_RESET", 861),
                        ("OLIPHASE_BAND_SET", 0x9)):
        changed = dict(MACROS, **{name: value})
        assert any(name in problem for problem in dm.compare(dm.read_doc(), changed)), name
    missing = {k: v for k, v in MACROS.items() if k != "OLIPHASE_CONTROL_ORDER_MASK"}
    assert dm.compare(dm.read_doc(), missing)


def test_doc_change_is_caught(tmp_path):
    text = dm.DOC.read_text()
    bad_reset = tmp_path / "reset.rst"
    bad_reset.write_text(text.replace("     - 3277\n", "     - 3278\n"))
    assert any("GAIN_SET_RESET" in p for p in dm.compare(dm.read_doc(bad_reset), MACROS))
    bad_width = tmp_path / "width.rst"
    bad_width.write_text(text.replace("     - 8:0\n     - 9\n", "     - 8:0\n     - 8\n"))
    with pytest.raises(dm.MapError):
        dm.read_doc(bad_width)
    no_table = tmp_path / "none.rst"
    no_table.write_text(text.replace(".. register-map-start", ""))
    with pytest.raises(dm.MapError):
        dm.read_doc(no_table)
    with pytest.raises(dm.MapError):
        dm.read_doc(tmp_path / "missing.rst")


def test_field_masks_known_answer():
    fields = {(f.register, f.name): f for f in dm.read_doc()}
    assert fields[("CONTROL", "order")].mask == 0x00C0
    assert fields[("STATUS", "cause")].mask == 0x001C
    assert dm.reset_words(dm.read_doc())[0] == 0x0780
