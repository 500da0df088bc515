"""Cold starts, relocks and failing calibrations of the logic top around a behavioural loop."""

from rtl_bench import LOGIC, ROOT, build_verilator, run_bench


def test_logic_sequences():
    bench = build_verilator("logic_tb", [ROOT / "tests" / "rtl" / "loop_environment.sv",
                                         ROOT / "tests" / "rtl" / "logic_tb.sv", *LOGIC],
                            timing=True)
    run_bench([bench], "PASS logic")
