import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "doc" / "plot_wake.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_plots_wrdata_columns(tmp_path):
    target = tmp_path / "wake_m56.png"
    result = run(CASES / "wake_m56_columns.txt", target)
    assert result.returncode == 0, result.stderr
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert target.stat().st_size < 100_000


@pytest.mark.parametrize("case, message", [
    ("wake_m56_garbled.txt", "does not hold"),
    ("threshold_values.csv", "cannot read"),
    ("missing.txt", "cannot read"),
])
def test_bad_input_fails(tmp_path, case, message):
    target = tmp_path / "wake_m56.png"
    result = run(CASES / case, target)
    assert result.returncode != 0
    assert message in result.stderr
    assert not target.exists()
