#!/usr/bin/env python3
"""Plot of a model record: input, load, VOUT and input power"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import model  # noqa: E402

AVERAGE = 50e-6


def moving_average(time, values, span=AVERAGE):
    """Mean over the trailing span, from the running integral, so that single bursts do not hide the trend."""
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    grid = np.arange(time[0] + span, time[-1], span / 10)
    means = (np.interp(grid, time, running) - np.interp(grid - span, time, running)) / span
    return grid, means


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.plot_model RECORD OUTPUT.png", file=sys.stderr)
        return 2
    path, output = argv
    try:
        print(f"plot_model: reading {path}")
        record = model.read_record(model.Path(path))
    except model.ModelError as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    time = record["time"]
    power_time, power = moving_average(time, record["vin"] * record["iin"])

    # draw the stacked traces
    traces = [
        ("input (V)", time, record["vteg"]),
        ("load (uA)", time, record["iload"] * 1e6),
        ("VOUT (V)", time, record["vout"]),
        ("input power,\n50 us mean (uW)", power_time, power * 1e6),
    ]
    figure, axes = plt.subplots(len(traces), 1, sharex=True, figsize=(7, 6), dpi=80)
    for axis, (label, x, y) in zip(axes, traces):
        axis.plot(x * 1e3, y, linewidth=0.6)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(True, linewidth=0.3)

    # show the regulated band rather than the cold start
    axes[2].set_ylim(1.35, 1.70)
    axes[-1].set_xlabel("time (ms)")
    figure.suptitle("real-number model: load and input steps", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_model: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
