"""Mid-rise TDC decode on a known phase ramp."""

from rtl_bench import FILTER_ALONE, ROOT, build_verilator, run_bench


def test_decode_ramp():
    bench = build_verilator("decode_tb", [ROOT / "tests" / "rtl" / "decode_tb.sv", *FILTER_ALONE])
    run_bench([bench], "PASS decode")
