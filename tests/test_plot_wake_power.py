import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "doc" / "plot_wake_power.py"

spec = importlib.util.spec_from_file_location("plot_wake_power", SCRIPT)
plot_wake_power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_wake_power)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_reads_points_and_missing_wakes():
    model = plot_wake_power.read_delays(CASES / "wake_power_model.csv")
    assert list(model) == ["tt_025C_1v80", "ss_n20C_1v62", "ff_085C_1v98"]
    assert model["tt_025C_1v80"] == [(-62.0, None), (-60.0, 27.5), (-56.0, 17.0), (-50.0, 12.0)]
    transistor = plot_wake_power.read_delays(CASES / "wake_power_transistor.csv")
    assert transistor["ff_085C_1v98"] == [(-62.0, None), (-56.0, 19.0), (-50.0, 12.0)]


def test_writes_small_png(tmp_path):
    target = tmp_path / "wake_power.png"
    result = run(CASES / "wake_power_model.csv", CASES / "wake_power_transistor.csv", target)
    assert result.returncode == 0, result.stderr
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert target.stat().st_size < 100_000


@pytest.mark.parametrize("model, transistor, message", [
    ("wake_power_garbled.csv", "wake_power_transistor.csv", "line 3"),
    ("wake_power_model.csv", "wake_power_columns.csv", "no column pdbm"),
    ("wake_power_model.csv", "missing.csv", "cannot read"),
])
def test_bad_input_fails(tmp_path, model, transistor, message):
    target = tmp_path / "wake_power.png"
    result = run(CASES / model, CASES / transistor, target)
    assert result.returncode != 0
    assert message in result.stderr
    assert not target.exists()
