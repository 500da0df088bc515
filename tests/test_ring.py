"""Known answers for the ring bench's range, overlap and order figures."""

import math

import pytest

from benches.ring import BANDS, POINTS, TableError, check_table, figures, overlaps


def table(ratios=None, base=7e9):
    """Band b runs at F_b at code 0, 1.1 F_b at 512 and 1.2 F_b at 1023. F_(b+1) = r_b F_b with
    r_b = 0.95 unless RATIOS says otherwise. A pair at ratio r overlaps by
    (1.2 r - 1) / (1.1 (1 - r)) of its step: 254.5% at 0.95, 72.7% at 0.9, 42.4% at 0.88."""
    ratios = ratios or {}
    values, f = {}, base
    for band in range(BANDS):
        values[band, 0], values[band, 512], values[band, 1023] = f, 1.1 * f, 1.2 * f
        f *= ratios.get(band, 0.95)
    return values


def known(r):
    return 100 * (1.2 * r - 1) / (1.1 * (1 - r))


def test_overlap_of_a_hand_made_table():
    shares = overlaps(table({6: 0.9}))
    assert shares[6] == pytest.approx(known(0.9)) == pytest.approx(72.7273, rel=1e-5)
    assert shares[0] == pytest.approx(254.545, rel=1e-5)
    result = figures(table({6: 0.9}))
    assert result["overlap_min_pct"] == pytest.approx(72.7273, rel=1e-5)
    assert result["overlap_worst_band"] == 6
    assert result["bands_monotonic"] == 1


def test_range_ends():
    values = table()
    result = figures(values)
    assert result["fmax_ghz"] == pytest.approx(8.4)
    assert result["fmin_ghz"] == pytest.approx(7 * 0.95 ** 15)
    assert result["fmin_ghz"] == pytest.approx(values[15, 0] / 1e9)


@pytest.mark.parametrize("first, second", [(3, 10), (10, 3)])
def test_worst_pair_in_both_orders(first, second):
    result = figures(table({first: 0.9, second: 0.88}))
    assert result["overlap_worst_band"] == second
    assert result["overlap_min_pct"] == pytest.approx(known(0.88))
    assert known(0.88) == pytest.approx(42.4242, rel=1e-5)


def test_swapped_bands_read_non_monotonic_and_negative():
    values = table()
    for code in (0, 512, 1023):
        values[4, code], values[5, code] = values[5, code], values[4, code]
    result = figures(values)
    assert result["bands_monotonic"] == 0
    assert result["overlap_min_pct"] < 0
    assert result["overlap_worst_band"] == 4


def test_band_out_of_order_at_the_slow_end_still_gives_the_lowest():
    values = table()
    for code in (0, 512, 1023):
        values[14, code], values[15, code] = values[15, code], values[14, code]
    assert figures(values)["fmin_ghz"] == pytest.approx(min(values.values()) / 1e9)
    assert figures(values)["fmin_ghz"] < values[15, 0] / 1e9


def test_too_little_overlap_is_read_as_such():
    # r = 1/1.2: code 1023 of the slower band meets code 0 of the faster one exactly
    assert figures(table({8: 1 / 1.2}))["overlap_min_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("damage", ["missing", "nan", "zero", "text", "extra"])
def test_missing_or_garbled_points_fail(damage):
    values = table()
    if damage == "missing":
        del values[9, 512]
    elif damage == "nan":
        values[9, 512] = math.nan
    elif damage == "zero":
        values[9, 512] = 0.0
    elif damage == "text":
        values[9, 512] = "4.1e9"
    else:
        values[16, 0] = 1e9
    with pytest.raises(TableError):
        figures(values)


def test_equal_bands_fail():
    values = table({2: 1.0})
    with pytest.raises(TableError):
        overlaps(values)


def test_the_bench_asks_for_every_band_at_three_codes():
    assert len(POINTS) == 48
    check_table({p: 1e9 for p in POINTS})


def test_table_written_by_the_bench_is_read_by_the_plot(tmp_path):
    from types import SimpleNamespace

    from benches.plot_tuning import read_bands
    from benches.ring import write_csv
    readings = {p: SimpleNamespace(frequency=f, top_voltage=0.41) for p, f in table().items()}
    corner = SimpleNamespace(name="ss", temp=125.0, params={"cwire": "3e-16"})
    write_csv(tmp_path / "ring.csv", readings, corner)
    bands, run = read_bands(tmp_path)
    assert run == ("ss", 125.0, pytest.approx(0.3))
    assert bands[15][0] == (0, pytest.approx(7 * 0.95 ** 15, rel=1e-6))
    assert [code for code, _ in bands[3]] == [0, 512, 1023]


@pytest.mark.parametrize("damage", ["header", "short", "value", "missing"])
def test_plot_refuses_a_garbled_table(tmp_path, damage):
    from benches.plot_tuning import PlotError, read_bands
    lines = ["band,code,frequency_ghz,top_v,corner,temp_c,cwire_ff"]
    lines += [f"{b},{c},{f / 1e9:.6f},0.4,tt,25,0.15" for (b, c), f in table().items()]
    if damage == "header":
        lines[0] = "band,code,frequency"
    elif damage == "short":
        lines[5] = "1,512"
    elif damage == "value":
        lines[5] = lines[5].replace(lines[5].split(",")[2], "fast")
    else:
        del lines[7]
    (tmp_path / "ring.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotError):
        read_bands(tmp_path / "ring.csv")


LIMITS_TEXT = """
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { res_scale = 1.0, cap_scale = 1.0, cwire = 0.15e-15, clane = 15e-15 }

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = { res_scale = 0.8, cap_scale = 0.8, cwire = 0.15e-15, clane = 15e-15 }
"""


def ring_corner(process="ff", vdd=0.735, temp=125.0, **changed):
    from types import SimpleNamespace

    params = {"process": process, "res_scale": "0.8", "cap_scale": "0.8", "cwire": "1.5e-16",
              "clane": "1.5e-14"} | changed
    return SimpleNamespace(name=process, vdd=vdd, temp=temp, params=params)


def test_off_corner_only_where_passives_wires_or_supply_move(tmp_path):
    from benches.ring import off_corner

    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS_TEXT)
    assert not off_corner(ring_corner(), limits)                       # temperature alone
    assert not off_corner(ring_corner(temp=-40.0), limits)
    assert off_corner(ring_corner(cwire="3e-16"), limits)               # doubled wires
    assert off_corner(ring_corner(res_scale="1.2", cap_scale="1.2"), limits)
    assert off_corner(ring_corner(vdd=0.665), limits)
    tt = ring_corner("tt", 0.70, res_scale="1.0", cap_scale="1.0")
    assert not off_corner(tt, limits)
    assert off_corner(ring_corner("tt", 0.70, res_scale="0.8", cap_scale="1.0"), limits)


def test_off_corner_fails_on_unknown_process_or_missing_parameter(tmp_path):
    from benches.ring import off_corner

    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS_TEXT)
    with pytest.raises(TableError):
        off_corner(ring_corner("ss"), limits)
    corner = ring_corner()
    del corner.params["clane"]
    with pytest.raises(TableError):
        off_corner(corner, limits)


def test_range_figures_from_the_outer_bands():
    from benches.ring import OUTER, range_figures

    values = {p: 3e9 for p in OUTER}
    values[15, 0] = 1.9e9
    values[0, 1023] = 5.6e9
    assert range_figures(values) == {"fmin_ghz": 1.9, "fmax_ghz": 5.6}
    # the extremes are taken wherever they sit, not from fixed points
    values[15, 0], values[0, 1023] = 5.6e9, 1.9e9
    assert range_figures(values) == {"fmin_ghz": 1.9, "fmax_ghz": 5.6}
    with pytest.raises(TableError):
        range_figures({p: v for p, v in values.items() if p != (0, 512)})
    with pytest.raises(TableError):
        range_figures(values | {(7, 512): 3e9})
    with pytest.raises(TableError):
        range_figures(values | {(15, 512): float("nan")})
