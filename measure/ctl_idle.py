"""Current of ctl from VOUT between bursts, by group"""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure import model

# Each group gets its own copy of VOUT, so that its current is read apart. The capacitors
# charge through the devices of their group: C1 (CLKD) through the delay, C8 and C9 on the
# stack of the burst gate, C10 and C11 on the run gate.
GROUPS = {
    "buffer": "M1 M2 M3 M4",
    "cal": "M5 M6",
    "gate": "M14 M15 M17 M18 M19 M20 M64 M65",
    "delay": "M7 M8 M9 M10 M11 M12 M13",
    "run": "M16 M66 M21 M67 M22 M23 M24 M25",
    "driver": "M68 M69 M70 M71",
    "pg": "M72 M73 M74 M75",
    "vh": "M26",
}
START = 6e-6
STOP = 10e-6

BENCH = """ctl_idle: ctl alone between bursts
.param vneg=-0.5
vout vout 0 {{vreg}}
{sources}
vck ckin 0 pulse(0 1.5 0 2n 2n 123n 250n)
vpg pg 0 pwl(0 0 0.3u 0 0.32u {{vreg}})
vcal cal 0 0
vfire fire 0 0
vneg neg 0 {{vneg}}
vvin vin 0 {{vdd}}
xctl ckin clk pg cal fire neg fgs fgb vout 0 vin {ports} ctl_split
.control
set num_threads=1
tran 50p {stop} 0 0.25n
meas tran i_total avg i(vout) from={start} to={stop}
meas tran i_neg avg i(vneg) from={start} to={stop}
{measures}
print i_total i_neg {printed}
.endc
.end
"""


class SplitError(Exception):
    pass


def split_cell(text):
    """The ctl subcircuit of a netlist, renamed ctl_split, with VOUT split by group."""
    match = re.search(r"^\.subckt ctl (.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SplitError("no .subckt ctl in the netlist")
    owner = {device.lower(): group for group, devices in GROUPS.items() for device in devices.split()}
    found = set()
    lines = []
    for line in match.group(1).replace("\n+", " ").splitlines():
        words = line.split()
        name = words[0].lower()[1:] if words and words[0].lower().startswith("xm") else None
        if name in owner:
            found.add(name)
            words[1:5] = [f"vout_{owner[name]}" if word.lower() == "vout" else word for word in words[1:5]]
            line = " ".join(words)
        lines.append(line)
    missing = sorted(set(owner) - found)
    if missing:
        raise SplitError(f"ctl has no {', '.join(missing)}")
    ports = " ".join(f"vout_{group}" for group in GROUPS)
    return f".subckt ctl_split {lines[0]} {ports}\n" + "\n".join(lines[1:]) + "\n.ends\n"


def deck(header, netlist_path, params):
    sources = "\n".join(f"vsupply_{group} vout supply_{group} 0" for group in GROUPS)
    ports = " ".join(f"supply_{group}" for group in GROUPS)
    measures = "\n".join(f"meas tran i_{group} avg i(vsupply_{group}) from={START} to={STOP}" for group in GROUPS)
    printed = " ".join(f"i_{group}" for group in GROUPS)
    body = BENCH.format(sources=sources, ports=ports, measures=measures, printed=printed, start=START, stop=STOP)
    values = " ".join(f"{name}={value:.6g}" for name, value in params.items())
    title, _, rest = body.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist_path}\n.param {values}\n{rest}"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    params = {"vdd": float(os.environ["SIGNOFF_VDD"]), "vreg": float(os.environ["SIGNOFF_VREG"])}
    try:
        # split the supply of ctl
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        split = folder / "ctl_split.spice"
        split.write_text(cells + "\n" + split_cell(cells))

        # run ctl alone with the clock on and no burst
        print("ctl_idle: simulating ctl between bursts", flush=True)
        log = model.simulate(folder, "ctl_idle", deck(os.environ["SIGNOFF_HEADER"], split, params))
        figures = model.parse_figures(log)
        names = ["i_total", "i_neg"] + [f"i_{group}" for group in GROUPS]
        values = model.require(figures, names, "ctl_idle")
    except (OSError, SplitError, model.ModelError) as error:
        print(f"ctl_idle: {error}")
        return 1

    # currents into ctl from VOUT, and into NEG from ctl
    total = -values[0]
    print(f"i_ctl_ua = {total * 1e6:.4f}")
    print(f"i_neg_na = {values[1] * 1e9:.3f}")
    for group, value in zip(GROUPS, values[2:]):
        print(f"i_{group}_ua = {value * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
