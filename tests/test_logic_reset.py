"""Icarus reset test of the logic top and the function that counts its unknown outputs."""

import pytest

from oliphase.logic_reset import ResetTestError, logic_sources, reset_test, unknown_outputs


def test_top_has_no_unknown_output_and_locks_again(tmp_path):
    result = reset_test(folder=tmp_path)
    assert result.unknown == 0
    assert 0 < result.relock_cycle < 2000


def test_a_missing_reset_is_counted(tmp_path):
    # The band flop of the top without its reset value: band must read unknown after reset
    top = next(path for path in logic_sources() if path.name == "oliphase_logic.sv")
    text = top.read_text()
    assert "      band     <= 4'd8;\n" in text
    broken = tmp_path / "oliphase_logic.sv"
    broken.write_text(text.replace("      band     <= 4'd8;\n", "", 1))
    sources = [broken if path == top else path for path in logic_sources()]
    assert unknown_outputs(sources=sources, folder=tmp_path / "run") == 1


def test_a_missing_source_fails(tmp_path):
    with pytest.raises(ResetTestError):
        unknown_outputs(sources=[tmp_path / "absent.sv"], folder=tmp_path)


def test_a_logic_that_never_starts_again_is_seen(tmp_path):
    # The enable bit of CONTROL ignored: the logic stays idle after the second reset
    registers = next(path for path in logic_sources() if path.name == "logic_registers.sv")
    text = registers.read_text()
    assert "  assign enable           = control[0];\n" in text
    broken = tmp_path / "logic_registers.sv"
    broken.write_text(text.replace("  assign enable           = control[0];\n",
                                   "  assign enable           = 1'b0;\n", 1))
    sources = [broken if path == registers else path for path in logic_sources()]
    assert reset_test(sources=sources, folder=tmp_path / "run").relock_cycle == -1


def test_a_bench_without_its_count_fails(tmp_path):
    bench = tmp_path / "silent_tb.sv"
    bench.write_text("module logic_reset_tb; initial $display(\"nothing to count\"); endmodule\n")
    with pytest.raises(ResetTestError):
        unknown_outputs(bench=bench, folder=tmp_path)
