#!/usr/bin/env python3
import argparse
import csv
import math
import os
import pathlib
import re
import statistics
import sys
import tempfile
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt_025C_1v80"
MODEL_BENCHES = {"threshold", "agreement", "false_wake"}
VIEWS = {"schematic": "schematic", "layout": "extracted", "extracted": "extracted"}
STATISTICS = {"3sigma": "mean ± 3 sigma", "sigma": "sigma", "mean": "mean", "sigma/mean": "sigma/mean"}
COLUMNS = ["Row", "Parameter", "Limit", "Least", TYPICAL, "Greatest", "Unit", "View", "Status"]
WIDTHS = [12, 30, 12, 7, 8, 7, 5, 8, 11]

SAMPLE = re.compile(r"^(?P<corner>[^\s,]+)(?P<at>.*?) sample (?P<index>\d+)$")
SUMMARY = re.compile(r"^(?P<corner>[^\s,]+)(?P<at>.*?), (?P<statistic>\S+) of (?P<count>\d+) samples$")
PLAIN = re.compile(r"^(?P<corner>[^\s,]+)(?P<at>( \S+=\S+)*)$")


class InputError(Exception):
    pass


# CONFIGURATIONS

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path} is not valid TOML: {error}")


def merge(into, extra):
    for key, value in extra.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            merge(into[key], value)
        else:
            into.setdefault(key, value)


def read_configuration(path, root):
    own = load_toml(path)
    includes = own.pop("include", [])
    data = {}
    for include in [includes] if isinstance(includes, str) else includes:
        merge(data, load_toml(root / include))
    merge(data, own)

    name = data.get("name", path.stem)
    for key, value in data.get("vars", {}).items():
        name = name.replace("${" + key + "}", str(value)).replace("$" + key, str(value))

    corners = [corner["name"] for corner in data.get("corner", [])]
    if not corners:
        raise InputError(f"{path} and its includes define no [[corner]]")
    typical = [corner["name"] for corner in data["corner"] if corner.get("process") == "tt"] or corners

    rows = {}
    for spec in data.get("spec", []):
        if spec["name"] in rows:
            raise InputError(f"{path}: [[spec]] row {spec['name']} is defined twice")
        # A sampled row without its own corners runs at the typical corner only.
        default = typical if spec.get("samples") else corners
        spec = dict(spec, corners=spec.get("corners", default))
        unknown = set(spec["corners"]) - set(corners)
        if unknown:
            raise InputError(f"{path}: row {spec['name']} names unknown corners {', '.join(sorted(unknown))}")
        rows[spec["name"]] = spec

    try:
        shown = path.resolve().relative_to(root)
    except ValueError:
        shown = path
    return {"name": name, "path": shown, "corners": corners, "rows": rows}


def default_configurations(root):
    return sorted(path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))


# VALUES

def parse_where(where):
    for kind, pattern in (("sample", SAMPLE), ("summary", SUMMARY), ("plain", PLAIN)):
        match = pattern.match(where)
        if match:
            return kind, match
    return None, None


def read_values(run_folder, configuration):
    if not run_folder.is_dir():
        raise InputError(f"run folder {run_folder} is missing (no run of {configuration['path']})")
    path = run_folder / "spec" / "values.csv"
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    except (UnicodeDecodeError, csv.Error) as error:
        raise InputError(f"{path} is garbled: {error}")
    if not lines or lines[0] != HEADER:
        raise InputError(f"{path} does not start with the header {','.join(HEADER)}")

    rows = configuration["rows"]
    found = {}
    for line_number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        place = f"{path} line {line_number}"
        if len(line) != len(HEADER):
            raise InputError(f"{place}: {len(line)} fields where {len(HEADER)} are expected")
        name, where, text, unit, netlist = line

        spec = rows.get(name)
        if spec is None:
            raise InputError(f"{place}: row {name!r} is not a [[spec]] row of {configuration['path']}")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise InputError(f"{place}: value {text!r} of row {name} is not a number")
        if unit != spec.get("unit", ""):
            given = spec.get("unit", "")
            raise InputError(f"{place}: row {name} is in {unit!r}, but {configuration['path']} gives {given!r}")

        kind, match = parse_where(where)
        if kind is None:
            raise InputError(f"{place}: cannot read where {where!r}")
        corner = match["corner"]
        if corner not in spec["corners"]:
            listed = ", ".join(spec["corners"])
            raise InputError(f"{place}: row {name} is not run at {corner} (its corners are {listed})")
        expected = "summary" if spec.get("statistic") else "sample" if spec.get("samples") else "plain"
        if kind != expected:
            raise InputError(f"{place}: where {where!r} does not fit row {name}, which is a {expected} row")
        if kind == "summary" and match["statistic"] != spec["statistic"]:
            raise InputError(f"{place}: row {name} has statistic {spec['statistic']}, not {match['statistic']}")

        entries = found.setdefault(name, [])
        repeats = sum(1 for entry in entries if entry["where"] == where)
        if repeats >= (2 if kind == "summary" else 1):
            raise InputError(f"{place}: row {name} at {where!r} appears once too often")
        entries.append({"where": where, "corner": corner, "kind": kind, "value": value, "netlist": netlist,
                        "index": int(match["index"]) if kind == "sample" else None})
    return found


# TABLE ROWS

def number(value, counted=False):
    if value == 0:
        return "0"
    if counted and value == int(value) or abs(value) >= 1000:
        return f"{value:.0f}"
    text = f"{value:#.3g}"
    return text.rstrip(".") if "e" not in text else text


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}{unit}"
        text = f"within {text}" if spec.get("statistic") else text
    elif low is not None:
        text = f"at least {low:g}{unit}"
    else:
        text = f"at most {high:g}{unit}"
    statistic = spec.get("statistic")
    return f"{STATISTICS.get(statistic, statistic)} {text}" if statistic else text


def typical_text(spec, entries):
    here = [entry["value"] for entry in entries if entry["corner"] == TYPICAL]
    if not here:
        return "-"
    counted = not spec.get("unit")
    # The two bounds of mean and 3 sigma sit either side of the mean.
    if spec.get("statistic") == "3sigma" and len(here) == 2:
        return f"{number(statistics.fmean(here), counted)} (mean)"
    if spec.get("samples") and not spec.get("statistic"):
        return f"{number(statistics.fmean(here), counted)} (mean of {len(here)})"
    if len(here) > 1:
        return f"{number(min(here), counted)} to {number(max(here), counted)}"
    return number(here[0], counted)


def view_text(spec, entries):
    if spec.get("figure", "").split(".")[0] in MODEL_BENCHES:
        return "model"
    views = sorted({VIEWS.get(entry["netlist"], entry["netlist"]) for entry in entries})
    return " and ".join(views)


def read_statuses(run_folder):
    """Each row's status as signoff printed it in spec/table.md, by the row's about text."""
    path = run_folder / "spec" / "table.md"
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError as error:
        raise InputError(f"{path} is garbled: {error}")
    if len(lines) < 2 or not lines[0].startswith("| Row |") or not lines[0].rstrip().endswith("| Status |"):
        raise InputError(f"{path} does not start with signoff's table header")
    statuses = {}
    for line in lines[2:]:
        if not line.startswith("|"):
            continue
        fields = [field.strip() for field in line.strip().strip("|").split(" | ")]
        statuses[fields[0]] = fields[-1]
    return statuses


def status_text(spec, entries, statuses):
    if spec.get("about", "") in statuses:
        return statuses[spec["about"]]
    return "not run" if not entries else "not in signoff's table"


def table_row(spec, entries, statuses):
    values = [entry["value"] for entry in entries]
    counted = not spec.get("unit")
    return [
        spec["name"],
        spec.get("about", ""),
        limit_text(spec),
        number(min(values), counted) if values else "-",
        typical_text(spec, entries),
        number(max(values), counted) if values else "-",
        spec.get("unit", ""),
        view_text(spec, entries) if entries else "-",
        status_text(spec, entries, statuses),
    ]


# RST

def cell(text):
    # A lone dash would read as a bullet list, and a lone % as a transition.
    if re.fullmatch(r"[!-/:-@[-`{-~]+", text):
        return "".join("\\" + character for character in text)
    bullet = re.match(r"[-+*]\s", text)
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    text = re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)
    return "\\" + text if bullet and not text.startswith("\\") else text


def list_table(title, lines):
    out = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, WIDTHS))}", ""]
    for line in [COLUMNS] + lines:
        first, *rest = [cell(text) for text in line]
        out.append(f"   * - {first}".rstrip())
        out.extend(f"     - {text}".rstrip() for text in rest)
    return out


def render(sections, run_root, label):
    label = " ".join(label.split()) if label else ""
    source = f"{run_root} ({label})" if label else str(run_root)
    out = [f".. Generated by doc/datasheet_table.py from the sign-off run in {source}. Do not edit.", ""]
    for configuration, lines in sections:
        corners = configuration["corners"]
        listed = corners[0] if len(corners) == 1 else f"{', '.join(corners[:-1])} and {corners[-1]}"
        title = f"``signoff run {configuration['path']}`` at {listed}"
        out += list_table(title + (f", run {cell(label)}" if label else ""), lines) + [""]
    return "\n".join(out[:-1]) + "\n"


def build(run_root, configurations, label):
    if not run_root.is_dir():
        raise InputError(f"run root {run_root} is missing")
    sections = []
    for configuration in configurations:
        found = read_values(run_root / configuration["name"], configuration)
        statuses = read_statuses(run_root / configuration["name"])
        lines = [table_row(spec, found.get(name, []), statuses) for name, spec in configuration["rows"].items()]
        sections.append((configuration, lines))
    return render(sections, run_root, label)


def write_whole(target, text):
    handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.")
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, target)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description="RST table of the datasheet's figures from a whole sign-off run.")
    parser.add_argument("run_root", type=pathlib.Path,
                        help="folder that holds one run folder a configuration (build/signoff)")
    parser.add_argument("out_rst", type=pathlib.Path)
    parser.add_argument("--label", help="what the run was, for example its commit and date")
    parser.add_argument("--config", type=pathlib.Path, action="append",
                        help="a sign-off configuration, repeatable (default: every one in signoff/ but the limits)")
    parser.add_argument("--root", type=pathlib.Path, default=ROOT, help="project root that includes are relative to")
    arguments = parser.parse_args(argv)

    root = arguments.root.resolve()
    try:
        paths = arguments.config or default_configurations(root)
        if not paths:
            raise InputError(f"no configuration in {root / 'signoff'}")
        configurations = [read_configuration(path, root) for path in paths]
        text = build(arguments.run_root, configurations, arguments.label)
        write_whole(arguments.out_rst, text)
    except InputError as error:
        sys.exit(f"datasheet_table: {error} ({arguments.out_rst} not written)")
    except OSError as error:
        sys.exit(f"datasheet_table: cannot write {arguments.out_rst}: {error.strerror}")


if __name__ == "__main__":
    main()
