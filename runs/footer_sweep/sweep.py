#!/usr/bin/env python3
"""Stopped input current of the oscillator against the footer gate"""

import os
import re
import subprocess
import sys
import tempfile

LIBRARY = "/sky130A/libs.tech/combined"
ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CORNERS = {
    "tt": ("tt", 27, "nom", "res_typical__cap_typical"),
    "ss_cold": ("ss", 0, "high", "res_high__cap_high"),
    "ff_hot": ("ff", 70, "low", "res_low__cap_low"),
}
INPUTS = (0.25, 0.30, 0.35)
GATES = (-0.45, -0.40, -0.35, -0.30, -0.25, -0.20, -0.15, -0.10, 0.0)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def header(corner):
    process, temp, rc, rescap = CORNERS[corner]
    library = os.environ["PDK_ROOT"] + LIBRARY
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             f".include {library}/continuous/parameters_fet_{process}.spice",
             f".include {library}/continuous/parameters_res_{rc}.spice",
             f".include {library}/continuous/parameters_cap_{rc}.spice"]
    lines += [f".include {library}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {library}/corners/{process}.spice",
              f".include {library}/corners/{process}/specialized_cells.spice",
              f".include {library}/rescap/{rescap}.spice",
              f".include {library}/rescap/{rescap}__lin.spice",
              f".temp {temp}"]
    return "\n".join(lines)


def sweep(corner, vin, folder):
    deck = (f"footer sweep at {corner}, {vin} V\n{header(corner)}\n"
            f".include {ROOT}/build/xschem/osc.spice\n"
            f"vin vin 0 {vin}\nvfg fg 0 0\nvpg pg 0 1.5\nxosc vin vin vin fg pg 0 osc\n"
            ".control\ndc vfg -0.45 0 0.05\nprint i(vin)\n.endc\n.end\n")
    path = os.path.join(folder, "sweep.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    rows = re.findall(r"^\d+\s+(\S+)\s+(\S+)\s*$", result.stdout, re.M)
    if len(rows) != 10:
        raise RuntimeError(f"{corner} {vin} V: {len(rows)} points from ngspice, 10 expected")
    return {round(float(gate), 2): -float(current) for gate, current in rows}


def main():
    # run every corner and input, one DC sweep each
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        print("| Corner | VIN | " + " | ".join(f"FG {gate:+.2f} V" for gate in GATES[:-1]) + " | FG 0 V |")
        print("|---" * (len(GATES) + 2) + "|")
        for corner in CORNERS:
            for vin in INPUTS:
                print(f"sweep: {corner} at {vin} V", file=sys.stderr)
                currents = sweep(corner, vin, folder)
                cells = [f"{currents[round(gate, 2)] * 1e6:.3g}" for gate in GATES]
                print(f"| {corner} | {vin:.2f} V | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
