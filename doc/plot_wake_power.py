#!/usr/bin/env python3
import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LIMIT_US = 30.0
COLUMNS = ("corner", "pdbm", "wake_delay_us")
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")


class InputError(Exception):
    pass


def read_delays(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            lines = list(reader)
            header = reader.fieldnames or []
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise InputError(f"cannot read {path}: {error}")
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise InputError(f"{path} has no column {', '.join(missing)} (needs {','.join(COLUMNS)})")

    delays = {}
    for number, line in enumerate(lines, start=2):
        corner = (line["corner"] or "").strip()
        if not corner:
            raise InputError(f"{path} line {number}: no corner")
        try:
            pdbm = float(line["pdbm"])
            text = (line["wake_delay_us"] or "").strip()
            delay = float(text) if text else None
        except (TypeError, ValueError):
            raise InputError(f"{path} line {number}: pdbm or wake_delay_us is not a number")
        if not math.isfinite(pdbm) or (delay is not None and not math.isfinite(delay)):
            raise InputError(f"{path} line {number}: pdbm or wake_delay_us is not finite")
        delays.setdefault(corner, []).append((pdbm, delay))
    if not delays:
        raise InputError(f"{path} holds no points")
    return {corner: sorted(points) for corner, points in delays.items()}


def plot(model, transistor, target):
    corners = list(model) + [corner for corner in transistor if corner not in model]
    colours = {corner: COLOURS[index % len(COLOURS)] for index, corner in enumerate(corners)}
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=80)

    # MODEL
    # A missing wake is a NaN, which leaves a gap in the line.
    for corner, points in model.items():
        power = [pdbm for pdbm, _ in points]
        delay = [math.nan if value is None else value for _, value in points]
        axes.plot(power, delay, color=colours[corner], label=f"{corner}, model")

    # TRANSISTORS
    ceiling = LIMIT_US * 1.15
    for corner, points in transistor.items():
        woke = [(pdbm, value) for pdbm, value in points if value is not None]
        silent = [pdbm for pdbm, value in points if value is None]
        if woke:
            axes.plot(*zip(*woke), "o", color=colours[corner], label=f"{corner}, transistors")
        if silent:
            axes.plot(silent, [ceiling] * len(silent), "x", color=colours[corner], label=f"{corner}, no WAKE")

    axes.axhline(LIMIT_US, color="black", linestyle="--", linewidth=1, label="limit 30 us")
    top = max([ceiling * 1.05] + [value for points in (*model.values(), *transistor.values())
                                  for _, value in points if value is not None])
    axes.set_ylim(0, top)
    axes.set_xlabel("input power (dBm)")
    axes.set_ylabel("WAKE delay (us)")
    axes.set_title("WAKE delay from burst start", fontsize=10)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 3:
        sys.exit("usage: plot_wake_power.py MODEL_CSV TRANSISTOR_CSV OUT_PNG")
    model_path, transistor_path, target = arguments
    try:
        model = read_delays(model_path)
        transistor = read_delays(transistor_path)
    except InputError as error:
        sys.exit(f"plot_wake_power: {error}")
    plot(model, transistor, target)


if __name__ == "__main__":
    main()
