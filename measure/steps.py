"""Time points per clock period"""

import argparse
import sys

import numpy as np

from measure import rawfile

PERIOD = 250e-9


def main():
    parser = argparse.ArgumentParser(description="count the accepted time points of a top run per clock period")
    parser.add_argument("raw")
    parser.add_argument("--start", type=float, default=8e-6, help="first period counted, in s")
    parser.add_argument("--stop", type=float, default=None, help="end of the last period counted, in s")
    args = parser.parse_args()

    # read the time vector and the footer gate
    try:
        plot = rawfile.read(args.raw)
        time = np.abs(rawfile.vector(plot, "time"))
        gate = rawfile.vector(plot, "v(xdut.fgb)")
    except rawfile.RawError as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1
    stop = time[-1] if args.stop is None else min(args.stop, time[-1])
    print(f"steps: {args.raw}: {len(time)} points over {time[-1] * 1e6:.2f} us")

    # split into clock periods
    first = int(np.ceil(args.start / PERIOD - 1e-9))
    last = int(np.floor(stop / PERIOD + 1e-9))
    if last <= first:
        print("steps: no whole clock period in the window", file=sys.stderr)
        return 1
    edges = np.arange(first, last + 1) * PERIOD
    index = np.searchsorted(time, edges)
    counts = np.diff(index)

    # call a period a gap when the footer gate stays below zero
    burst = np.array([gate[a:b + 1].max() > 0.0 if b > a else False for a, b in zip(index[:-1], index[1:])])
    gaps = counts[~burst]
    bursts = counts[burst]
    print(f"steps: window {edges[0] * 1e6:.2f} to {edges[-1] * 1e6:.2f} us, {len(counts)} periods")
    if len(gaps):
        print(f"gap_periods = {len(gaps)}")
        print(f"gap_points_mean = {gaps.mean():.1f}")
        print(f"gap_points_median = {np.median(gaps):.1f}")
    if len(bursts):
        print(f"burst_periods = {len(bursts)}")
        print(f"burst_points_mean = {bursts.mean():.1f}")
    print(f"total_points = {len(time)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
