"""Reading the logic flow's routing log and our STA logs."""

import shutil
from pathlib import Path

import pytest

from oliphase import flow_reports
from oliphase.flow_reports import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


# Detailed routing

def test_clean_route_reads_its_last_count():
    assert flow_reports.route_violations(CASES / "route_clean.log",
                                         CASES / "route_clean_drc.rpt") == 0


def test_dirty_route_reads_its_last_count_not_its_first():
    assert flow_reports.route_violations(CASES / "route_dirty.log",
                                         CASES / "route_dirty_drc.rpt") == 3


def test_route_after_antenna_repair_reads_the_second_round():
    assert flow_reports.route_violations(CASES / "route_antenna.log",
                                         CASES / "route_dirty_drc.rpt") == 3


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(FlowError, match="lists 3"):
        flow_reports.route_violations(CASES / "route_clean.log", CASES / "route_dirty_drc.rpt")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowError, match="DRC report"):
        flow_reports.route_violations(CASES / "route_clean.log", tmp_path / "5_route_drc.rpt")


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(FlowError, match="no detailed routing log"):
        flow_reports.route_violations(tmp_path / "5_2_route.log", CASES / "route_clean_drc.rpt")


def test_unfinished_route_fails():
    with pytest.raises(FlowError, match="did not complete"):
        flow_reports.route_violations(CASES / "route_unfinished.log",
                                      CASES / "route_clean_drc.rpt")


def test_garbled_count_fails():
    with pytest.raises(FlowError, match="unread violation count"):
        flow_reports.route_violations(CASES / "route_garbled.log", CASES / "route_clean_drc.rpt")


def test_log_without_a_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError, match="no violation count"):
        flow_reports.route_violations(log, CASES / "route_clean_drc.rpt")


# STA logs

def test_sta_figures_are_read():
    figures = flow_reports.read_sta(CASES / "sta_slow.log")
    assert figures["setup_slack_ns"] == -0.0912
    assert figures["hold_slack_ns"] == 0.0214
    assert figures["cell_count"] == 24120
    assert figures["cell_area_um2"] == 2871.5


def test_power_is_read_where_asked_for():
    assert flow_reports.read_sta(CASES / "sta_typical.log", power=True)["power_mw"] == 3.25
    with pytest.raises(FlowError, match="power_mw"):
        flow_reports.read_sta(CASES / "sta_fast.log", power=True)


@pytest.mark.parametrize("case, message", [("sta_missing.log", "lacks hold_slack_ns"),
                                           ("sta_garbled.log", "unread figure"),
                                           ("sta_untimed.log", "not timed")])
def test_bad_sta_log_fails(case, message):
    with pytest.raises(FlowError, match=message):
        flow_reports.read_sta(CASES / case)


def test_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "sta_slow.log"
    shutil.copy(CASES / "sta_slow.log", log)
    with open(log, "a") as output:
        output.write("oliphase_sta hold_slack_ns 0.5\n")
    with pytest.raises(FlowError, match="printed twice"):
        flow_reports.read_sta(log)


def test_missing_sta_log_fails(tmp_path):
    with pytest.raises(FlowError, match="no STA log"):
        flow_reports.read_sta(tmp_path / "sta_slow.log")


# Worst corner

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_is_picked_in_both_orders(order):
    logs = {"slow": CASES / "sta_slow.log", "fast": CASES / "sta_fast.log"}
    timing = {corner: flow_reports.read_sta(logs[corner]) for corner in order}
    assert flow_reports.worst(timing, "setup_slack_ns") == (-0.0912, "slow")
    assert flow_reports.worst(timing, "hold_slack_ns") == (0.0087, "fast")


def test_worst_of_no_corner_fails():
    with pytest.raises(FlowError):
        flow_reports.worst({}, "setup_slack_ns")
