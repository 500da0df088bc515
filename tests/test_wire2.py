"""Reading the doubled-wire runs of benches/wire2.py."""

import json
import shutil
from pathlib import Path

import pytest

from oliphase import wire2
from oliphase.wire2 import NOT_PRINTED, NOT_RUN, RUN_FAILED, QUANTITIES, Wire2Error

CASES = Path(__file__).parent / "cases" / "wire2"
QUANTITY = {quantity.label: quantity for quantity in QUANTITIES}


def write_ring(tree, corner, doubled, cold, hot):
    """Ring folders of both temperature ends, each with its figures as {name: value}."""
    for temp, figures in (("-40", cold), ("125", hot)):
        folder = Path(tree) / "spec" / "ring" / f"{wire2.folder_name(corner, doubled)}_temp_{temp}"
        folder.mkdir(parents=True)
        text = "".join(f"{name} = {value}\n" for name, value in figures.items())
        (folder / "command.log").write_text("# ring end\n" + text)


def ring_cell(tree, label, corner="tt", doubled=True):
    return wire2.cell(QUANTITY[label], wire2.load_bench(tree, "ring", corner, doubled))


# Bench logs

def test_figures_and_notes_are_read():
    figures, notes = wire2.read_log(CASES / "command.log")
    assert figures["fmin_ghz"] == 1.40516
    assert figures["fmax_ghz"] == 6.38238
    assert figures["cpu_s"] == 115.22
    assert notes == ["8 runs for 48 points, corner tt, 125 C"]


@pytest.mark.parametrize("line", ["fmax_ghz = fast", "fmax_ghz 6.38", "fmax_ghz = nan",
                                  "fmax_ghz = 6.38 GHz", "= 6.38"])
def test_garbled_figure_fails(tmp_path, line):
    (tmp_path / "command.log").write_text(f"fmin_ghz = 1.4\n{line}\n")
    with pytest.raises(Wire2Error):
        wire2.read_log(tmp_path / "command.log")


def test_garbled_case_fails():
    with pytest.raises(Wire2Error, match="line 2"):
        wire2.read_log(CASES / "garbled.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(Wire2Error):
        wire2.read_log(tmp_path / "command.log")


# Temperature ends

@pytest.mark.parametrize("swap", [False, True])
def test_worst_end_is_picked_in_both_orders(tmp_path, swap):
    low = {"fmin_ghz": 1.30, "fmax_ghz": 6.10, "overlap_min_pct": 40.0}
    high = {"fmin_ghz": 1.45, "fmax_ghz": 6.70, "overlap_min_pct": 60.0}
    cold, hot = (high, low) if swap else (low, high)
    write_ring(tmp_path, "ss", True, cold, hot)
    assert ring_cell(tmp_path, "fmin, higher end", "ss") == ("1.45", None)
    assert ring_cell(tmp_path, "fmax, lower end", "ss") == ("6.1", None)
    assert ring_cell(tmp_path, "worst band overlap, lower end", "ss") == ("40", None)


def test_nominal_and_doubled_ends_are_kept_apart(tmp_path):
    write_ring(tmp_path, "ss", False, {"fmax_ghz": 5.6}, {"fmax_ghz": 5.9})
    write_ring(tmp_path, "ss", True, {"fmax_ghz": 5.2}, {"fmax_ghz": 5.4})
    assert ring_cell(tmp_path, "fmax, lower end", "ss", doubled=False)[0] == "5.6"
    assert ring_cell(tmp_path, "fmax, lower end", "ss", doubled=True)[0] == "5.2"


def test_one_missing_end_is_not_a_value(tmp_path):
    write_ring(tmp_path, "tt", True, {"fmin_ghz": 1.3}, {"fmin_ghz": 1.4})
    shutil.rmtree(tmp_path / "spec" / "ring" / f"tt_{wire2.TAG}_temp_125")
    assert ring_cell(tmp_path, "fmin, higher end") == (NOT_RUN, None)


# Missing runs and figures

def test_missing_run_folder_is_not_run(tmp_path):
    run = wire2.load_bench(tmp_path, "phases", "tt", True)
    assert wire2.cell(QUANTITY["worst phase spacing error"], run) == (NOT_RUN, None)


def test_missing_figure_is_not_printed_and_a_problem(tmp_path):
    write_ring(tmp_path, "tt", True, {"fmin_ghz": 1.3, "fmax_ghz": 6.0},
               {"fmin_ghz": 1.4})
    text, problem = ring_cell(tmp_path, "fmax, lower end")
    assert text == NOT_PRINTED
    assert "fmax_ghz" in problem


def test_failed_run_is_shown_as_failed(tmp_path):
    write_ring(tmp_path, "tt", True, {"fmin_ghz": 1.3}, {"fmin_ghz": 1.4})
    run = wire2.load_bench(tmp_path, "ring", "tt", True, RUN_FAILED)
    assert wire2.cell(QUANTITY["fmin, higher end"], run) == (RUN_FAILED, None)


# Noise budget

def test_largest_term_of_the_case():
    terms, total = wire2.read_budget(CASES / "budget.json")
    assert total == 3.11323
    assert wire2.largest_term(terms) == ("dac_quantization", 2.7168)


@pytest.mark.parametrize("terms", [{"ring_devices": 1.1, "dac_quantization": 2.7},
                                   {"dac_quantization": 2.7, "ring_devices": 1.1}])
def test_largest_term_in_both_orders(terms):
    assert wire2.largest_term(terms) == ("dac_quantization", 2.7)


def test_budget_is_the_one_that_totals_the_printed_jitter(tmp_path):
    for folder, total, terms in (("order_second", 3.08683, {"ring_devices": 2.9, "dac_bias": 0.8}),
                                 ("draw_4", 3.11323, {"ring_devices": 1.1, "dac_quantization": 2.7})):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "budget.json").write_text(
            json.dumps({"terms_ps": terms, "total_ps": total}))
    assert wire2.jitter_source(tmp_path, 3.11323) == ("dac_quantization", 2.7, "draw_4")
    assert wire2.jitter_source(tmp_path, 3.08683) == ("ring_devices", 2.9, "order_second")
    with pytest.raises(Wire2Error):
        wire2.jitter_source(tmp_path, 4.0)


@pytest.mark.parametrize("text", ["{", '{"total_ps": 3.1}', '{"terms_ps": {}, "total_ps": 3.1}',
                                  '{"terms_ps": {"ring_devices": "big"}, "total_ps": 3.1}'])
def test_garbled_budget_fails(tmp_path, text):
    (tmp_path / "budget.json").write_text(text)
    with pytest.raises(Wire2Error):
        wire2.read_budget(tmp_path / "budget.json")


def test_no_budget_fails(tmp_path):
    with pytest.raises(Wire2Error):
        wire2.jitter_source(tmp_path, 3.1)


# Runner logs

def copy_run(tmp_path, name):
    shutil.copy(CASES / f"{name}.log", tmp_path / f"{name}.log")


def test_verdicts_of_a_finished_run():
    verdicts = wire2.read_verdicts((CASES / "ring_tt.log").read_text(), {"range_high_wire2_slow"})
    named = {verdict.row: verdict for verdict in verdicts}
    assert named["range_low"].verdict == "met"
    assert named["range_high"].verdict == "missed"
    assert (named["range_high"].value, named["range_high"].unit) == ("6.38238", "GHz")
    assert named["range_high"].limit == "at least 7"
    assert named["range_high"].where == "tt cwire=3e-16 temp=125"
    assert named["range_high_wire2_slow"].stretch and not named["range_low"].stretch


def test_unitless_verdict_is_read():
    verdicts = wire2.read_verdicts("row tdc_sign, met on the schematic: 0 (at most 0) at ss\n")
    assert (verdicts[0].value, verdicts[0].unit, verdicts[0].where) == ("0", "", "ss")


def test_garbled_verdict_fails():
    with pytest.raises(Wire2Error):
        wire2.read_verdicts("row tdc_step, met on the schematic: none (at most 12) at ss\n")


def test_missed_row_is_not_a_failed_run(tmp_path):
    copy_run(tmp_path, "ring_tt")
    values = tmp_path / "ring_tt" / "spec" / "values.csv"
    values.parent.mkdir(parents=True)
    values.write_text("row,where,value,unit,netlist\n"
                      "range_high,tt cwire=3e-16 temp=125,6.38238,GHz,schematic\n")
    run = wire2.read_run(tmp_path, "ring", "tt")
    assert (run.exit, run.wall_s, run.state, run.failures) == (1, 118.4, "", [])
    assert run.values == [("range_high", "tt cwire=3e-16 temp=125", 6.38238, "GHz")]


def test_bench_failure_makes_a_failed_run(tmp_path):
    copy_run(tmp_path, "tdc_tt")
    run = wire2.read_run(tmp_path, "tdc", "tt")
    assert run.state == RUN_FAILED
    assert any("exited with 1" in failure for failure in run.failures)
    assert any("tdc_step not measured" in failure for failure in run.failures)


def test_long_summary_is_not_a_failure():
    line = "loop tt cwire=3e-16: tdc_step_ps=7, locked=1, lock_time_ns=73.6 and 13 more\n"
    assert wire2.bench_failures(line, "loop") == []


def test_failure_after_a_long_summary_is_found():
    line = "loop tt: the command of bench loop exited with 1: bench failed: no table\n"
    assert len(wire2.bench_failures(line, "loop")) == 1


def test_run_without_exit_line_failed(tmp_path):
    text = (CASES / "ring_tt.log").read_text().rsplit("exit ", 1)[0]
    (tmp_path / "ring_tt.log").write_text(text)
    run = wire2.read_run(tmp_path, "ring", "tt")
    assert run.state == RUN_FAILED and run.exit is None


def test_run_without_log_was_not_run(tmp_path):
    assert wire2.read_run(tmp_path, "loop", "ff").state == NOT_RUN


# Document

def test_document_marks_missing_runs_and_fails(tmp_path):
    nominal, doubled = tmp_path / "nominal", tmp_path / "wire2"
    write_ring(nominal, "tt", False, {"fmin_ghz": 1.35}, {"fmin_ghz": 1.41})
    write_ring(doubled / "ring_tt", "tt", True, {"fmin_ghz": 1.34}, {"fmin_ghz": 1.40})
    shutil.copy(CASES / "ring_tt.log", doubled / "ring_tt.log")
    (doubled / "ring_tt" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nrange_high,tt cwire=3e-16 temp=125,6.38238,GHz,schematic\n")
    write_ring(doubled / "ring_ss", "ss", True, {"fmin_ghz": 1.0}, {"fmin_ghz": 1.1})
    runs = {(bench, corner): wire2.read_run(doubled, bench, corner)
            for bench in wire2.BENCHES for corner in wire2.CORNERS}
    text, problems = wire2.document(nominal, doubled, runs)
    row = text.split("* - fmin, higher end", 1)[1].split("* -", 1)[0]
    cells = [line.strip()[2:] for line in row.splitlines()[1:] if line.strip()]
    assert cells == ["GHz", "1.41", "1.4", NOT_RUN, NOT_RUN, NOT_RUN, NOT_RUN]
    assert "ring_ss: not run" in problems
    assert any(problem.startswith("nominal phases at tt") for problem in problems)
    assert "* ``range_high`` in ring_tt: 6.38238 GHz against at least 7" in text
    assert text.startswith(".. Generated by make wire2 (benches/wire2.py)")


def test_document_without_nominal_run_fails_once(tmp_path):
    runs = {(bench, corner): wire2.read_run(tmp_path, bench, corner)
            for bench in wire2.BENCHES for corner in wire2.CORNERS}
    _, problems = wire2.document(tmp_path / "nominal", tmp_path, runs)
    assert [problem for problem in problems if "nominal" in problem] == \
        [f"no nominal run at {tmp_path / 'nominal'} (signoff run leaves one)"]


# Tuning plot with the doubled-wire run

def write_bands(folder, corner, temp, cwire_ff, scale):
    folder.mkdir(parents=True)
    lines = ["band,code,frequency_ghz,top_v,corner,temp_c,cwire_ff"]
    lines += [f"{band},{code},{scale * (5.5 - 0.25 * band + code / 1023):.4f},0.4,{corner},{temp},"
              f"{cwire_ff}" for band in range(16) for code in (0, 512, 1023)]
    (folder / "ring.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_plot_takes_the_doubled_run(tmp_path):
    from benches import plot_tuning
    nominal = write_bands(tmp_path / "nominal", "tt", 125, 0.15, 1.0)
    doubled = write_bands(tmp_path / "doubled", "tt", 125, 0.3, 0.97)
    plot_tuning.read_and_draw(nominal, tmp_path / "bands.png", doubled)
    assert (tmp_path / "bands.png").stat().st_size > 1000


@pytest.mark.parametrize("corner, temp, cwire",
                         [("ss", 125, 0.3), ("tt", -40, 0.3), ("tt", 125, 0.15)])
def test_plot_refuses_a_second_run_that_does_not_match(tmp_path, corner, temp, cwire):
    from benches import plot_tuning
    nominal = write_bands(tmp_path / "nominal", "tt", 125, 0.15, 1.0)
    other = write_bands(tmp_path / "other", corner, temp, cwire, 0.97)
    with pytest.raises(plot_tuning.PlotError):
        plot_tuning.read_and_draw(nominal, tmp_path / "bands.png", other)


def test_plot_command_line_with_and_without_the_doubled_run():
    from benches import plot_tuning
    assert plot_tuning.split_wire2(["p", "run", "out.png"]) == (["p", "run", "out.png"], None)
    assert plot_tuning.split_wire2(["p", "run", "--wire2", "w2", "out.png"]) == \
        (["p", "run", "out.png"], "w2")
    with pytest.raises(plot_tuning.PlotError):
        plot_tuning.split_wire2(["p", "run", "--wire2"])
