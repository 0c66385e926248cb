import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "doc" / "plot_threshold.py"

spec = importlib.util.spec_from_file_location("plot_threshold", SCRIPT)
plot_threshold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_threshold)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_samples_and_spread():
    row, corner, netlist, values = plot_threshold.read_samples(CASES / "threshold_values.csv")
    assert (row, corner, netlist, len(values)) == ("threshold_each", "tt_025C_1v80", "model", 30)
    mean, sigma, low, high = plot_threshold.summary(values)
    assert mean == pytest.approx(0.0, abs=1e-12)
    assert sigma == pytest.approx(0.1 * (30 * 31 / 12) ** 0.5)
    assert (low, high) == pytest.approx((-3 * sigma, 3 * sigma))


def test_writes_small_png(tmp_path):
    target = tmp_path / "threshold.png"
    result = run(CASES / "threshold_values.csv", target)
    assert result.returncode == 0, result.stderr
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert target.stat().st_size < 100_000


@pytest.mark.parametrize("case, message", [
    ("threshold_summary_only.csv", "no per-sample values"),
    ("threshold_garbled.csv", "line 3"),
    ("missing.csv", "cannot read"),
    ("wake_power_model.csv", "not a signoff values.csv"),
])
def test_bad_input_fails(tmp_path, case, message):
    target = tmp_path / "threshold.png"
    result = run(CASES / case, target)
    assert result.returncode != 0
    assert message in result.stderr
    assert not target.exists()
