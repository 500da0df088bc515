"""Today's loop filter is cycle-exact against release 0.4's in tracking, on TDC words of the model's
locked loop (tests/cases/filter_words_*.json) with the lock gain trim's dither."""

import json

import pytest

from rtl_bench import BUILD, FILTER, ROOT, build_verilator, run_bench

REFERENCE = sorted((ROOT / "tests" / "cases" / "filter_0_4").glob("*.sv"))


@pytest.fixture(scope="module")
def bench():
    return build_verilator("filter_0_4_tb", [ROOT / "tests" / "rtl" / "filter_0_4_tb.sv", *FILTER,
                                              *REFERENCE])


def test_reference_is_there():
    assert [path.name for path in REFERENCE] == ["error_product.sv", "filter_update.sv",
                                                "loop_filter.sv", "tdc_decode.sv"]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("order", [1, 2])
def test_tracking_is_cycle_exact(bench, corner, order):
    data = json.loads((ROOT / "tests" / "cases" / f"filter_words_{corner}.json").read_text())
    folder = BUILD / "filter_0_4_tb" / f"{corner}_{order}"
    folder.mkdir(parents=True, exist_ok=True)
    words = data["words"]
    (folder / "settings.hex").write_text("\n".join(
        f"{value:x}" for value in (data["kp"], data["ki"], data["preset"], len(words), order)) + "\n")
    (folder / "words.hex").write_text("\n".join(
        f"{(sat << 17) | (lead << 16) | ((1 << taps) - 1):05x}" for taps, lead, sat in words) + "\n")
    run_bench([bench, f"+settings={folder / 'settings.hex'}", f"+words={folder / 'words.hex'}"],
              "PASS filter_0_4")
