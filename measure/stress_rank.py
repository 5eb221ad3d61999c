#!/usr/bin/env python3
"""Stress ranking of the devices of one top run"""

import argparse
import os
import sys

import numpy as np

from measure import rawfile, spicenet, top


def ranking(plot, devices):
    """Worst terminal pair of every device as (peak, device, model, pair, time), worst first."""
    time = rawfile.vector(plot, "time")
    cache = {}

    def node(name):
        if name == "0":
            return np.zeros_like(time)
        if name not in cache:
            cache[name] = rawfile.vector(plot, f"v({name})")
        return cache[name]

    rows = []
    for device, model, nets in devices:
        worst = (-1.0, "", 0.0)
        for i in range(len(nets)):
            for j in range(i + 1, len(nets)):
                if nets[i] == nets[j]:
                    continue
                difference = np.abs(node(nets[i]) - node(nets[j]))
                index = int(np.argmax(difference))
                if difference[index] > worst[0]:
                    worst = (float(difference[index]), f"{nets[i]}-{nets[j]}", float(time[index]))
        rows.append((worst[0], device, model, worst[1], worst[2]))
    rows.sort(key=lambda row: row[0], reverse=True)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder with cells.spice, run.sp and the raw file")
    parser.add_argument("--raw", default="top.raw")
    parser.add_argument("--count", type=int, default=20)
    args = parser.parse_args(argv)

    # load the run
    print(f"stress_rank: reading {args.raw} in {args.folder}", file=sys.stderr)
    plot = rawfile.read(os.path.join(args.folder, args.raw))
    devices = spicenet.kit_devices(top.read_netlist(args.folder))

    # print the worst devices
    for peak, device, model, pair, when in ranking(plot, devices)[:args.count]:
        print(f"{peak:.4f} V  {device}  {model}  {pair}  at {when * 1e6:.3f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
