#!/usr/bin/env python3
"""Plots OUT, COMP and WAKE of a wake_m56 run from the columns that its deck writes."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target):
    try:
        data = np.loadtxt(source)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_wake: cannot read {source}: {error}")
    if data.ndim != 2 or data.shape[1] != 6:
        sys.exit(f"plot_wake: {source} does not hold the OUT, COMP and WAKE columns of wake_m56")
    time_us = data[:, 0] * 1e6
    figure, (upper, middle, lower) = plt.subplots(3, 1, sharex=True, figsize=(6, 5), dpi=80)
    upper.plot(time_us, data[:, 1] * 1e3)
    upper.set_ylabel("OUT (mV)")
    middle.plot(time_us, data[:, 3])
    middle.set_ylabel("COMP (V)")
    lower.plot(time_us, data[:, 5])
    lower.set_ylabel("WAKE (V)")
    lower.set_xlabel("time (us)")
    upper.set_title("wake_m56, tt_025C_1v80, schematic, detector core extracted")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_wake.py RUN_COLUMNS PNG")
    main(*sys.argv[1:])
