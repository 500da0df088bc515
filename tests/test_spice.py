"""Reading what ngspice wrote."""

import numpy as np
import pytest

from oliphase.spice import SimulationError, check_end, measures, read_raw, read_table


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_table_with_a_repeated_breakpoint(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n0 0 1\n1e-12 0.1 0.9\n1e-12 0.2 0.8\n2e-12 0.3 0.7\n")
    table = read_table(path, ["v(a)", "v(b)"])
    assert list(table["time"]) == [0, 1e-12, 2e-12]
    assert list(table["v(a)"]) == [0, 0.2, 0.3]
    assert list(table["v(b)"]) == [1, 0.8, 0.7]


@pytest.mark.parametrize("text", [
    "",
    " time v(b) v(a)\n0 0 1\n1e-12 0 1\n",
    " time v(a) v(b)\n0 0 1\n1e-12 0 x\n",
    " time v(a) v(b)\n0 0 1\n1e-12 0\n",
    " time v(a) v(b)\n0 0 1\n2e-12 0 1\n1e-12 0 1\n",
    " time v(a) v(b)\n0 0 1\n1e-12 nan 1\n",
])
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(SimulationError):
        read_table(write(tmp_path, text), ["v(a)", "v(b)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "none.txt", ["v(a)"])


def test_run_that_stopped_early_fails(tmp_path):
    table = read_table(write(tmp_path, " time v(a)\n0 0\n1e-9 0\n"), ["v(a)"])
    check_end(table, 1e-9)
    with pytest.raises(SimulationError):
        check_end(table, 2e-9)


def test_measures_and_a_failed_one():
    assert measures("tpd = 2.5e-12\nnoise\n  f = 5e9 at=1\n") == {"tpd": 2.5e-12, "f": 5e9}
    with pytest.raises(SimulationError):
        measures("tpd = failed\n")


def test_fatal_line_fails_unless_the_deck_checks_it(tmp_path):
    from oliphase.spice import run
    deck = "* t\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho Warning: singular matrix: check node a\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        run(deck, tmp_path / "strict")
    text = run(deck, tmp_path / "checked", tolerate=r"^Warning: singular matrix")
    assert "singular" in text
    with pytest.raises(SimulationError):
        run(deck.replace("Warning: singular", "error: singular"), tmp_path / "other",
            tolerate=r"^Warning: singular matrix")


RAW = """Title: raw test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(in)\tvoltage
\t2\tv(x1.m)\tvoltage
Values:
 0\t2.0e-09
\t1.0e+00
\t7.5e-01

 1\t2.1e-09
\t1.0e+00
\t7.7e-01
"""


def test_rawfile_of_a_known_run(tmp_path):
    path = tmp_path / "snap.raw"
    path.write_text(RAW)
    data = read_raw(path)
    assert list(data) == ["time", "v(in)", "v(x1.m)"]
    assert data["time"].tolist() == [2.0e-9, 2.1e-9]
    assert data["v(x1.m)"].tolist() == [0.75, 0.77]


@pytest.mark.parametrize("text", [
    RAW.replace("No. Points: 2", "No. Points: 3"),
    RAW.replace("\t7.7e-01\n", ""),
    RAW.replace("7.5e-01", "nan"),
    RAW.replace("Values:", "Data:"),
    RAW.split("Variables:")[0],
])
def test_garbled_rawfiles_fail(tmp_path, text):
    path = tmp_path / "snap.raw"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_raw(path)


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "snap.raw")


def binary_raw(values, points=None):
    head = RAW.split("Values:")[0].replace("No. Points: 2", f"No. Points: {points or len(values)}")
    return head.encode() + b"Binary:\n" + np.asarray(values, dtype="<f8").tobytes()


def test_binary_rawfile_of_a_known_run(tmp_path):
    path = tmp_path / "snap.raw"
    path.write_bytes(binary_raw([[2.0e-9, 1.0, 0.75], [2.1e-9, 1.0, 0.77]]))
    data = read_raw(path)
    assert data["time"].tolist() == [2.0e-9, 2.1e-9]
    assert data["v(x1.m)"].tolist() == [0.75, 0.77]


def test_truncated_binary_rawfile_fails(tmp_path):
    path = tmp_path / "snap.raw"
    path.write_bytes(binary_raw([[2.0e-9, 1.0, 0.75], [2.1e-9, 1.0, 0.77]], points=3))
    with pytest.raises(SimulationError):
        read_raw(path)
