"""Lock and loss-of-lock counts on scripted samples."""

from rtl_bench import ROOT, build_verilator, run_bench


def test_lock_monitor():
    bench = build_verilator("lock_monitor_tb", [ROOT / "tests" / "rtl" / "lock_monitor_tb.sv",
                                                ROOT / "rtl" / "lock_monitor.sv"])
    run_bench([bench], "PASS lock monitor")
