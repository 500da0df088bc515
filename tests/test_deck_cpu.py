"""cpu_s of the plain deck benches."""

import subprocess
import sys

import pytest

from benches.deck_cpu import analysis_seconds

LOG = """Doing analysis at TEMP = 25.000000
Total analysis time (seconds) = 0.713728
step = 6.5e-12
Total analysis time (seconds) = 21.42366
"""


def test_last_cumulative_figure_is_taken():
    assert analysis_seconds(LOG) == pytest.approx(21.42366)


@pytest.mark.parametrize("text", ["", "Total analysis time (seconds) = x\n",
                                  "Total analysis time (seconds) = 0\n", "Total elapsed time (seconds) = 3\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(ValueError):
        analysis_seconds(text)


def test_command_prints_the_figure_and_fails_without_a_log(tmp_path):
    script = "benches/deck_cpu.py"
    (tmp_path / "run.log").write_text(LOG)
    done = subprocess.run([sys.executable, script], env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.strip() == "cpu_s = 21.4237"
    (tmp_path / "run.log").unlink()
    done = subprocess.run([sys.executable, script], env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0
