#!/usr/bin/env python3
"""Plot of a cold start: input current, VOUT, PG, CAL and BELOW"""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import rawfile  # noqa: E402


def find_raw(folder):
    found = sorted(glob.glob(os.path.join(folder, "**", "top.raw"), recursive=True))
    if not found:
        raise rawfile.RawError(f"no top.raw under {folder}")
    return found[-1]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.plot_top RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = argv
    try:
        path = find_raw(folder)
        print(f"plot_top: reading {path}")
        plot = rawfile.read(path)
        time = rawfile.vector(plot, "time") * 1e6
        traces = [
            ("input current (mA)", -rawfile.vector(plot, "i(vteg)") * 1e3),
            ("VOUT (V)", rawfile.vector(plot, "v(vout)")),
            ("PG (V)", rawfile.vector(plot, "v(xdut.pg)")),
            ("CAL (V)", rawfile.vector(plot, "v(xdut.cal)")),
            ("BELOW (V)", rawfile.vector(plot, "v(xdut.below)")),
        ]
    except rawfile.RawError as error:
        print(f"plot_top: {error}", file=sys.stderr)
        return 1

    # draw the stacked traces
    figure, axes = plt.subplots(len(traces), 1, sharex=True, figsize=(7, 7), dpi=80)
    for axis, (label, values) in zip(axes, traces):
        axis.plot(time, values, linewidth=0.6)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)")
    figure.suptitle(f"top run {os.path.basename(os.path.normpath(folder))}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_top: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
