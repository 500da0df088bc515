"""Sigma-delta of the filter: mean on a held input, error spectrum on a slow ramp."""

from rtl_bench import FILTER_ALONE, ROOT, build_verilator, run_bench


def test_sigma_delta():
    bench = build_verilator("sigma_delta_tb",
                            [ROOT / "tests" / "rtl" / "sigma_delta_tb.sv", *FILTER_ALONE])
    run_bench([bench], "PASS sigma-delta")
