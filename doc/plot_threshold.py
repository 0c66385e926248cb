#!/usr/bin/env python3
import argparse
import csv
import re
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LIMIT_DB = 4.0
SAMPLE = re.compile(r"^(?P<corner>\S+) sample (?P<index>\d+)$")


class InputError(Exception):
    pass


def read_samples(path, row=None):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            lines = list(reader)
            header = reader.fieldnames or []
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise InputError(f"cannot read {path}: {error}")
    missing = {"row", "where", "value", "unit", "netlist"} - set(header)
    if missing:
        raise InputError(f"{path} is not a signoff values.csv: no column {', '.join(sorted(missing))}")

    rows = {}
    for number, line in enumerate(lines, start=2):
        match = SAMPLE.match(line["where"] or "")
        if not match:
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise InputError(f"{path} line {number}: value {line['value']!r} is not a number")
        rows.setdefault(line["row"], []).append((match["corner"], line["netlist"], line["unit"], value))

    if row is None:
        if not rows:
            raise InputError(
                f"{path} holds no per-sample values; a row with a statistic keeps only its summary, "
                "so plot the samples of a row on threshold.shift_db that has none")
        if len(rows) > 1:
            raise InputError(f"{path} has samples of several rows ({', '.join(sorted(rows))}); choose one with --row")
        row = next(iter(rows))
    if row not in rows:
        raise InputError(f"{path} has no per-sample values of row {row}")

    samples = rows[row]
    corners = {corner for corner, _, _, _ in samples}
    netlists = {netlist for _, netlist, _, _ in samples}
    units = {unit for _, _, unit, _ in samples}
    if len(corners) != 1 or len(netlists) != 1:
        raise InputError(f"{path}: row {row} mixes corners or netlists")
    if units != {"dB"}:
        raise InputError(f"{path}: row {row} is in {', '.join(sorted(units))}, not dB")
    if len(samples) < 2:
        raise InputError(f"{path}: row {row} has a single sample")
    return row, corners.pop(), netlists.pop(), [value for _, _, _, value in samples]


def summary(values):
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def plot(row, corner, netlist, values, target):
    mean, sigma, low, high = summary(values)
    span = max(LIMIT_DB + 1, max(abs(value) for value in values) + 0.5)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    axes.hist(values, bins=12, color="tab:blue")
    for limit in (-LIMIT_DB, LIMIT_DB):
        axes.axvline(limit, color="tab:red", linestyle="--", label="limits +-4 dB" if limit > 0 else None)
    axes.axvspan(low, high, color="tab:blue", alpha=0.12, label=f"mean +- 3 sigma ({low:.2f} to {high:.2f} dB)")
    axes.set_xlim(-span, span)
    axes.set_xlabel("shift of the wake threshold (dB)")
    axes.set_ylabel("samples")
    axes.set_title(f"{row}: {len(values)} samples, {corner}, {netlist}", fontsize=10)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Histogram of the wake threshold's shift over mismatch samples.")
    parser.add_argument("values_csv")
    parser.add_argument("out_png")
    parser.add_argument("--row", help="the row whose samples are plotted, when the file has several")
    arguments = parser.parse_args(argv)
    try:
        row, corner, netlist, values = read_samples(arguments.values_csv, arguments.row)
    except InputError as error:
        sys.exit(f"plot_threshold: {error}")
    plot(row, corner, netlist, values, arguments.out_png)
    mean, sigma, low, high = summary(values)
    print(f"{row}: {len(values)} samples, mean {mean:.3f} dB, sigma {sigma:.3f} dB, 3 sigma {low:.3f} to {high:.3f} dB")


if __name__ == "__main__":
    main()
