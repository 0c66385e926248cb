import csv
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "model" / "wake_power.py"
CORNER = "tt_025C_1v80"


def make_run(folder, params="wake_power_typical.params", values="wake_power_values.csv"):
    """A run folder laid out as signoff leaves it, with the chosen case files."""
    spec = folder / "run" / "spec"
    blocks = spec / "false_wake" / CORNER / "blocks"
    blocks.mkdir(parents=True)
    if params:
        shutil.copy(CASES / params, blocks / "model.params")
    if values:
        shutil.copy(CASES / values, spec / "values.csv")
    return folder / "run"


def run(run_folder, folder, *options):
    model, transistor = folder / "model.csv", folder / "transistor.csv"
    result = subprocess.run([sys.executable, str(SCRIPT), str(run_folder), str(model), str(transistor), *options],
                            capture_output=True, text=True)
    return result, model, transistor


def read(path):
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        return next(reader), list(reader)


def test_typical_parameters_give_known_delays(tmp_path):
    result, model, _ = run(make_run(tmp_path), tmp_path, "--from-dbm=-70", "--to-dbm=-50", "--step-db=2")
    assert result.returncode == 0, result.stderr
    _, rows = read(model)
    delays = {float(pdbm): delay for corner, pdbm, delay in rows if corner == CORNER}
    assert len(delays) == 11
    assert 15.0 <= float(delays[-56.0]) <= 17.0
    assert float(delays[-50.0]) < float(delays[-56.0])
    assert delays[-70.0] == ""


def test_csv_columns_and_transistor_points(tmp_path):
    result, model, transistor = run(make_run(tmp_path), tmp_path, "--from-dbm=-56", "--to-dbm=-56")
    assert result.returncode == 0, result.stderr
    assert read(model)[0] == ["corner", "pdbm", "wake_delay_us"]
    header, rows = read(transistor)
    assert header == ["corner", "pdbm", "wake_delay_us"]
    assert rows == [
        ["tt_025C_1v80", "-56", "16.0024"], ["tt_025C_1v80", "-50", "12.0023"],
        ["ss_n20C_1v62", "-56", "16.0025"], ["ss_n20C_1v62", "-50", "11.0025"],
        ["ff_085C_1v98", "-56", ""], ["ff_085C_1v98", "-50", "12.0012"],
    ]


@pytest.mark.parametrize("params, values, message", [
    (None, "wake_power_values.csv", "model.params is missing"),
    ("wake_power_garbled.params", "wake_power_values.csv", "kd value '1.46.3' is not a number"),
    ("wake_power_typical.params", None, "cannot read"),
    ("wake_power_typical.params", "wake_power_values_garbled.csv", "line 7"),
])
def test_bad_input_fails(tmp_path, params, values, message):
    result, model, transistor = run(make_run(tmp_path, params, values), tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not model.exists() and not transistor.exists()
