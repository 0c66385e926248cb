#!/usr/bin/env python3
import argparse
import csv
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tb/dlclkp_model.sv", "rtl/lesvane_qualifier.sv", "model/lesvane_chain.sv", "tb/wake_sweep.sv"]
COLUMNS = ("corner", "pdbm", "wake_delay_us")
TRANSISTOR_ROWS = {"wake_m56_typ": -56.0, "wake_m56_all": -56.0, "wake_m50": -50.0}
WINDOW_US = 35.0  # the transistor benches print the whole window when no WAKE came
PARAMETER_LINE = re.compile(r"^(\S+)\s+(\S+)$")
SWEEP_LINE = re.compile(r"^pdbm (\S+) wake_delay_us (\S+)$")


class WakePowerError(Exception):
    pass


# INPUTS

def model_parameter_names():
    """The names that the model's own reader accepts, so that a new parameter needs no edit here."""
    text = (ROOT / "model" / "lesvane_chain.sv").read_text()
    names = set(re.findall(r'name == "([a-z_0-9]+)"', text))
    if not names:
        raise WakePowerError("model/lesvane_chain.sv: no parameter names found in its reader")
    return names


def check_parameters(path, names):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WakePowerError(f"cannot read {path}: {error}") from None
    count = 0
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = PARAMETER_LINE.match(line.strip())
        if not match:
            raise WakePowerError(f"{path} line {number}: not a 'name value' line")
        name, text = match.groups()
        if name not in names:
            raise WakePowerError(f"{path} line {number}: unknown parameter {name}")
        try:
            value = float(text)
        except ValueError:
            raise WakePowerError(f"{path} line {number}: {name} value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise WakePowerError(f"{path} line {number}: {name} is not finite")
        count += 1
    if count == 0:
        raise WakePowerError(f"{path} holds no parameters")


def corner_parameters(run_folder):
    """Each corner's model.params under RUN/spec/false_wake, by corner name."""
    folder = Path(run_folder) / "spec" / "false_wake"
    if not folder.is_dir():
        raise WakePowerError(f"{folder} is missing: run false_wake through signoff first")
    names = model_parameter_names()
    found = {}
    for corner in sorted(path for path in folder.iterdir() if path.is_dir()):
        params = corner / "blocks" / "model.params"
        if not params.is_file():
            raise WakePowerError(f"{params} is missing: false_wake did not finish at {corner.name}")
        check_parameters(params, names)
        found[corner.name] = params.resolve()
    if not found:
        raise WakePowerError(f"{folder} holds no corner")
    return found


def transistor_points(values_path):
    """Wake delays of the transistor benches as {corner: {pdbm: delay or None}}."""
    try:
        with open(values_path, newline="") as handle:
            reader = csv.DictReader(handle)
            lines = list(reader)
            header = reader.fieldnames or []
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise WakePowerError(f"cannot read {values_path}: {error}") from None
    missing = {"row", "where", "value", "unit"} - set(header)
    if missing:
        raise WakePowerError(f"{values_path} is not a signoff values.csv: no column {', '.join(sorted(missing))}")

    points = {}
    for number, line in enumerate(lines, start=2):
        pdbm = TRANSISTOR_ROWS.get(line["row"])
        corner = (line["where"] or "").strip()
        if pdbm is None or not corner or " " in corner:
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise WakePowerError(f"{values_path} line {number}: value {line['value']!r} is not a number") from None
        if not math.isfinite(value) or (line["unit"] or "").strip() != "us":
            raise WakePowerError(f"{values_path} line {number}: {line['row']} is not a delay in us")
        points.setdefault(corner, {}).setdefault(pdbm, None if value >= WINDOW_US else value)
    powers = {pdbm for corner in points.values() for pdbm in corner}
    absent = sorted(set(TRANSISTOR_ROWS.values()) - powers)
    if absent:
        raise WakePowerError(f"{values_path} has no wake delay at {', '.join(f'{pdbm:g}' for pdbm in absent)} dBm")
    return points


# MODEL

def compile_sweep(work):
    image = work / "wake_sweep.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise WakePowerError(f"iverilog failed on tb/wake_sweep.sv:\n{result.stderr}")
    return image


def sweep(image, params, work, from_dbm, to_dbm, step_db):
    """(pdbm, delay or None) of the model with one corner's parameters."""
    command = ["vvp", "-n", str(image), f"+lesvane_params={params}",
               f"+from_dbm={from_dbm}", f"+to_dbm={to_dbm}", f"+step_db={step_db}"]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise WakePowerError(f"model sweep failed with {params}:\n{result.stdout}{result.stderr}")
    points = []
    for line in result.stdout.splitlines():
        match = SWEEP_LINE.match(line.strip())
        if match:
            delay = None if match.group(2) == "none" else float(match.group(2))
            points.append((float(match.group(1)), delay))
    if not points:
        raise WakePowerError(f"model sweep with {params} printed no point")
    return points


# OUTPUT

def write_points(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for corner, pdbm, delay in rows:
            writer.writerow([corner, f"{pdbm:g}", "" if delay is None else f"{delay:.6g}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="WAKE delay against burst power, model and transistors, from a signoff run.")
    parser.add_argument("run_folder", help="a signoff run folder, such as build/signoff/lesvane")
    parser.add_argument("model_csv")
    parser.add_argument("transistor_csv")
    parser.add_argument("--from-dbm", type=float, default=-64.0)
    parser.add_argument("--to-dbm", type=float, default=-36.0)
    parser.add_argument("--step-db", type=float, default=0.5)
    arguments = parser.parse_args(argv)
    if arguments.step_db <= 0.0 or arguments.to_dbm < arguments.from_dbm:
        parser.error("the sweep needs --step-db > 0 and --to-dbm >= --from-dbm")

    run_folder = Path(arguments.run_folder)
    try:
        transistors = transistor_points(run_folder / "spec" / "values.csv")
        corners = corner_parameters(run_folder)
        order = [corner for corner in transistors if corner in corners]
        order += [corner for corner in corners if corner not in order]
        model_rows = []
        with tempfile.TemporaryDirectory(prefix="wake_power_") as work:
            image = compile_sweep(Path(work))
            for corner in order:
                for pdbm, delay in sweep(image, corners[corner], work, arguments.from_dbm,
                                         arguments.to_dbm, arguments.step_db):
                    model_rows.append((corner, pdbm, delay))
    except WakePowerError as error:
        print(f"wake_power: {error}", file=sys.stderr)
        return 1

    transistor_rows = [(corner, pdbm, delay) for corner, points in transistors.items()
                       for pdbm, delay in sorted(points.items())]
    write_points(arguments.model_csv, model_rows)
    write_points(arguments.transistor_csv, transistor_rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
