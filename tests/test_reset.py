"""Reset test of the loop filter in Icarus Verilog: every output known after reset."""

from rtl_bench import FILTER_ALONE, ROOT, build_icarus, run_bench


def test_reset_in_icarus():
    image = build_icarus("reset_tb", [ROOT / "tests" / "rtl" / "reset_tb.sv", *FILTER_ALONE])
    run_bench(["vvp", "-n", image], "PASS reset")
