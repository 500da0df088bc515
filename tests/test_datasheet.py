"""Results tables of the datasheet."""

import json
from pathlib import Path

import pytest

from oliphase import datasheet
from oliphase.datasheet import DatasheetError, Row

CONFIG = Path(__file__).parent.parent / "signoff" / "oliphase.toml"


def row(name="range_high", low=None, high=None, bench="ring", stretch=False):
    return Row(name, "highest frequency", bench, low, high, "GHz", stretch, False)


# Worst value under a limit

@pytest.mark.parametrize("values", [[5.57, 5.82], [5.82, 5.57]])
def test_worst_under_a_minimum_is_the_lowest(values):
    assert datasheet.worst(row(low=5.0), values) == 5.57


@pytest.mark.parametrize("values", [[1.41, 1.35], [1.35, 1.41]])
def test_worst_under_a_maximum_is_the_highest(values):
    assert datasheet.worst(row(high=2.5), values) == 1.41


@pytest.mark.parametrize("values", [[14.2, 12.9], [12.9, 14.2]])
def test_worst_between_two_limits_is_farthest_from_the_middle(values):
    assert datasheet.worst(row(low=13, high=15), values) == 12.9


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError):
        datasheet.worst(row(high=2.5), [])


def test_limit_texts():
    assert datasheet.limit_text(row(low=5.0)) == "at least 5"
    assert datasheet.limit_text(row(high=-30)) == "at most -30"
    assert datasheet.limit_text(row(low=13, high=15)) == "13 to 15"
    with pytest.raises(DatasheetError):
        datasheet.limit_text(row())


# Where and status

def test_where_splits_into_corner_and_conditions():
    assert datasheet.split_where("ss cwire=3e-16 temp=125") == ("ss", "cwire=3e-16 temp=125")
    assert datasheet.split_where("tt") == ("tt", "")
    with pytest.raises(DatasheetError):
        datasheet.split_where("nokit temp=125")


def test_conditions_name_what_varies():
    assert datasheet.conditions(["temp=-40", "temp=125"]) == "worst of temp=-40, temp=125"
    assert datasheet.conditions(["cwire=3e-16 temp=-40", "cwire=3e-16 temp=125"]) \
        == "cwire=3e-16, worst of temp=-40, temp=125"
    assert datasheet.conditions(["", ""]) == ""


def test_status_texts():
    assert datasheet.status_text(row(), ("pass", None)) == "met"
    assert datasheet.status_text(row(stretch=True), ("pass", None)) == "met (stretch)"
    assert datasheet.status_text(row(), ("fail", "three attempts")) == "missed, listed as open"
    assert datasheet.status_text(row(), ("fail", None)) == "missed"
    with pytest.raises(DatasheetError):
        datasheet.status_text(row(), None)


# Tables

def test_corner_table_takes_the_worse_temperature_end():
    rows = [row(low=5.0)]
    values = [("range_high", "tt temp=-40", 6.9, "GHz"), ("range_high", "tt temp=125", 6.5, "GHz"),
              ("range_high", "ss temp=125", 5.57, "GHz"), ("range_high", "ss temp=-40", 5.8, "GHz"),
              ("range_high", "ff temp=-40", 8.0, "GHz"), ("range_high", "ff temp=125", 7.6, "GHz")]
    corners, single = datasheet.corner_tables(rows, values, {"range_high": ("pass", None)})
    assert single == []
    assert corners[0][2:5] == ["6.5", "5.57", "7.6"]
    assert corners[0][1] == "worst of temp=-40, temp=125"
    assert corners[0][-1] == "met"


def test_corner_free_rows_go_to_their_own_table():
    rows = [Row("flow_setup", "worst setup slack", "flow", 0, None, "ns", False, False)]
    values = [("flow_setup", "tt", 0.412, "ns")]
    corners, single = datasheet.corner_tables(rows, values, {"flow_setup": ("pass", None)})
    assert corners == []
    assert single[0][:4] == ["Worst setup slack", "0.412", "at least 0", "ns"]


def test_a_met_row_without_a_value_fails():
    with pytest.raises(DatasheetError):
        datasheet.corner_tables([row(low=5.0)], [], {"range_high": ("pass", None)})


def test_an_unmeasured_open_row_is_shown_as_such():
    corners, _ = datasheet.corner_tables([row(low=5.0)], [], {"range_high": ("fail", "not built")})
    assert corners[0][2:5] == ["not measured"] * 3


# Report

def test_report_verdicts_include_stretch_notes(tmp_path):
    report = {"verdict": "OPEN", "checks": {"spec": {
        "items": [{"name": "jitter", "status": "pass"},
                  {"name": "dac_carry_high", "status": "fail", "pending": "three attempts"}],
        "notes": ["stretch row jitter_stretch, met on the schematic: 3.67 ps (at most 4) at ss",
                  "stretch row range_high_wire2_slow, missed on the schematic: 4.9 GHz"]}}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    verdict, verdicts = datasheet.read_verdicts(tmp_path / "report.json")
    assert verdict == "OPEN"
    assert verdicts["jitter_stretch"] == ("pass", None)
    assert verdicts["range_high_wire2_slow"] == ("fail", None)
    assert verdicts["dac_carry_high"] == ("fail", "three attempts")


@pytest.mark.parametrize("text", ["", "{", '{"verdict": "OPEN"}', '{"checks": {"spec": {}}}'])
def test_garbled_or_missing_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    if text:
        path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_verdicts(path)


def test_rows_of_the_configuration_are_read():
    rows = {row.name: row for row in datasheet.read_rows(CONFIG)}
    assert rows["range_high"].low == 5.0 and rows["range_high"].bench == "ring"
    assert rows["jitter_stretch"].stretch
    assert rows["tdc_step"].own and not rows["jitter"].own
