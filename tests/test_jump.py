"""Computed jump and lock around a behavioural ring and TDC, with and without the jump."""

from rtl_bench import FILTER_ALONE, ROOT, build_verilator, run_bench


def test_jump_and_lock():
    bench = build_verilator("jump_tb", [ROOT / "tests" / "rtl" / "jump_tb.sv", *FILTER_ALONE])
    run_bench([bench], "PASS jump")
