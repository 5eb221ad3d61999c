#!/usr/bin/env python3
"""Stress ranking of the devices of one top run"""

import argparse
import os
import sys

from measure import rawfile, spicenet, top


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
    for peak, device, model, pair, when in top.device_stress(plot, devices)[:args.count]:
        print(f"{peak:.4f} V  {device}  {model}  {pair}  at {when * 1e6:.3f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
