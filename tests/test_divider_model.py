"""The model divider's first edge after release and its read point, on a ring of fixed frequency."""

from rtl_bench import ROOT, build_verilator, run_bench

MODEL = [ROOT / "model" / f"{name}.sv" for name in ("model_pkg", "model_setup", "divider_model")]


def test_divider_model_first_edge_and_read_point():
    bench = build_verilator("divider_model_tb",
                            [*MODEL, ROOT / "tests" / "rtl" / "divider_model_tb.sv"], timing=True)
    run_bench([bench], "PASS divider_model")
