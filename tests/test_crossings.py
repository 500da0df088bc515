"""Reading the crossing runs of benches/crossings.py."""

import pytest

from benches import crossings
from benches.crossings import Crossing, CrossingError

ROWS = {
    "tdc_step": {"name": "tdc_step", "figure": "tdc.step_ps", "max": 12, "unit": "ps"},
    "tdc_range": {"name": "tdc_range", "figure": "tdc.range_steps", "min": 16},
    "phase_step": {"name": "phase_step", "figure": "loop.phase_step_steps", "min": 13, "max": 15},
    "range_high": {"name": "range_high", "figure": "ring.fmax_ghz", "min": 5.0, "unit": "GHz",
                   "at": {"temp": [-40, 125]}},
    "range_high_wire2_slow": {"name": "range_high_wire2_slow", "figure": "ring.fmax_ghz",
                              "min": 5.0, "at": {"cwire": 0.3e-15, "temp": [-40, 125]}},
}
CORNERS = {"ss": {"name": "ss", "process": "ss", "vdd": 0.665, "temp": 125,
                  "params": {"res_scale": 1.2, "cap_scale": 1.2, "cwire": 0.15e-15}}}
COLD = Crossing("slow_cold", "ss", (("temp", "-40"),), "slow and cold")

OUTPUT = """tdc slow_cold: step_ps=9.1, range_steps=15.2, cpu_s=70.1
row tdc_step, met on the schematic: 9.123 ps (at most 12) at slow_cold
row tdc_range, missed on the schematic: 15.24 (at least 16) at slow_cold
exit 1
"""


def write_run(folder, text, cpu="cpu_s = 70.1\n", bench="tdc", crossing="slow_cold"):
    (folder / f"{bench}-{crossing}.log").write_text(text)
    run = folder / f"{bench}-{crossing}" / "spec" / bench / crossing
    run.mkdir(parents=True)
    (run / "command.log").write_text(f"step_ps = 9.1\n{cpu}")


def test_rows_are_read_with_their_status():
    assert crossings.read_rows(OUTPUT) == [("tdc_step", 9.123, "met"), ("tdc_range", 15.24, "missed")]


def test_garbled_row_fails():
    with pytest.raises(CrossingError):
        crossings.read_rows("row tdc_step, met on the schematic: none (at most 12) at ss\n")


def test_limits_come_from_the_rows():
    assert crossings.limit_text(ROWS["tdc_step"]) == "at most 12 ps"
    assert crossings.limit_text(ROWS["tdc_range"]) == "at least 16"
    assert crossings.limit_text(ROWS["phase_step"]) == "13 to 15"
    with pytest.raises(CrossingError):
        crossings.limit_text({"name": "bare", "figure": "x.y"})


def test_crossing_moves_only_what_it_names():
    corner = crossings.crossing_corner(COLD, CORNERS)
    assert (corner["process"], corner["vdd"], corner["temp"]) == ("ss", 0.665, -40.0)
    assert corner["params"]["res_scale"] == 1.2
    with pytest.raises(CrossingError):
        crossings.crossing_corner(Crossing("odd", "ss", (("rsheet", "2"),), ""), CORNERS)


def test_ring_rows_are_pinned_to_the_crossing():
    assert crossings.pinned("ring", COLD, ROWS, CORNERS) == [("cwire", "1.5e-16"), ("temp", "-40")]
    assert crossings.pinned("tdc", COLD, ROWS, CORNERS) == []


def test_a_whole_run_is_read(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    write_run(tmp_path, OUTPUT)
    result = crossings.outcome("tdc", COLD, ROWS)
    assert result.failure == "" and result.cpu_s == pytest.approx(70.1)
    assert [status for _, _, status in result.rows] == ["met", "missed"]


@pytest.mark.parametrize("text, cpu", [
    (OUTPUT.replace("row tdc_range", "rows tdc_range"), "cpu_s = 70.1\n"),
    (OUTPUT.replace("exit 1", "exit 2"), "cpu_s = 70.1\n"),
    (OUTPUT, ""),
    (OUTPUT, "cpu_s = nan\n"),
    ("tdc slow_cold: bench failed: no edge; see run.log\nexit 1\n", "cpu_s = 70.1\n"),
])
def test_a_broken_run_is_a_failure(tmp_path, monkeypatch, text, cpu):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    write_run(tmp_path, text, cpu)
    assert crossings.outcome("tdc", COLD, ROWS).failure


def test_a_missing_run_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    assert crossings.outcome("tdc", COLD, ROWS).failure == "not run"


def test_a_row_whose_own_condition_was_pinned_is_left_out():
    assert crossings.overridden(ROWS["range_high_wire2_slow"], COLD, CORNERS)
    assert not crossings.overridden(ROWS["range_high"], COLD, CORNERS)
