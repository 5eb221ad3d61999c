#!/usr/bin/env python3
"""Plot of bursts in regulation: VOUT, FGB, CLK and the input current"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import rawfile, top  # noqa: E402

PERIODS = 3
LEAD = 0.3e-6
TAIL = 0.5e-6


class BurstError(Exception):
    pass


def burst_window(time, vout, done, gate, periods=PERIODS):
    """Start and end of a window over whole burst periods after regulation."""
    t_reg = top.regulation_time(time, vout, done)
    pulses = [pulse for pulse in top.gate_pulses(time, gate) if pulse[0] >= t_reg]
    if len(pulses) < 2:
        raise BurstError(f"{len(pulses)} footer gate pulses after regulation at {t_reg * 1e6:.3f} us, 2 needed")
    last = min(periods, len(pulses) - 1)
    start = max(pulses[0][0] - LEAD, t_reg)
    end = min(pulses[last][1] + TAIL, time[-1])
    return t_reg, start, end, pulses[:last + 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="bursts of a top run in regulation")
    parser.add_argument("raw", help="top.raw of a top run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default=None)
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--dut", default="xdut")
    options = parser.parse_args(argv)

    try:
        # read the run
        print(f"plot_burst: reading {options.raw}")
        plot = rawfile.read(options.raw)
        time = rawfile.vector(plot, "time")
        vout = rawfile.vector(plot, "v(vout)")
        gate = rawfile.vector(plot, f"v({options.dut}.fgb)")
        clock = rawfile.vector(plot, f"v({options.dut}.clk)")
        current = -rawfile.vector(plot, "i(vteg)")
        done = rawfile.vector(plot, f"v({options.dut}.done)")

        # find whole burst periods after regulation
        t_reg, start, end, pulses = burst_window(time, vout, done, gate, options.periods)
    except (rawfile.RawError, top.MeasureError, BurstError) as error:
        print(f"plot_burst: {error}", file=sys.stderr)
        return 1
    print(f"plot_burst: regulation at {t_reg * 1e6:.3f} us, window {start * 1e6:.3f} to {end * 1e6:.3f} us, "
          f"{len(pulses)} bursts")
    for rise, fall in pulses:
        print(f"plot_burst: burst from {rise * 1e6:.3f} us, {(fall - rise) * 1e9:.1f} ns")

    # draw the stacked traces
    keep = (time >= start) & (time <= end)
    traces = [
        ("VOUT (V)", vout),
        ("FGB (V)", gate),
        ("CLK (V)", clock),
        ("input current (mA)", current * 1e3),
    ]
    figure, axes = plt.subplots(len(traces), 1, sharex=True, figsize=(8, 6), dpi=100)
    for axis, (label, values) in zip(axes, traces):
        axis.plot(time[keep] * 1e6, values[keep], linewidth=0.6)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)", fontsize=8)
    title = options.title or f"top run {os.path.basename(os.path.dirname(os.path.abspath(options.raw)))}"
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(options.output)
    plt.close(figure)
    print(f"plot_burst: wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
