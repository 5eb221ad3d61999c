"""VOUT current of each block"""

import numpy as np

from measure import rawfile

# zero-volt probes on the VOUT pins in spice/weirboost.spice
PROBES = {
    "cmp": "i(v.{dut}.vprobe_cmp)",
    "ctl": "i(v.{dut}.vprobe_ctl)",
    "pgd": "i(v.{dut}.vprobe_pgd)",
    "vdiv": "i(v.{dut}.vprobe_vdiv)",
    "calsw": "i(v.{dut}.vprobe_calsw)",
    "nbias": "i(v.{dut}.vprobe_nbias)",
}

# The VH rail of ctl is fed from VOUT through the diode M26, so its share of the ctl probe
# is that device's drain current.
VH_CURRENT = "i(@m.{dut}.xctl.xm26.msky130_fd_pr__nfet_01v8_lvt[id])"


def mean(time, values, start, end):
    if end <= start or start < time[0] or end > time[-1]:
        raise rawfile.RawError(f"no current window from {start:.4g} to {end:.4g} s")

    # close the window on its exact ends
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid)) / (end - start)


def block_currents(plot, dut, start, end):
    """Average VOUT current of each block over start to end, in amperes, with the VH rail of ctl
    apart and the IP's own current (every block but the divider) as ip."""
    time = rawfile.vector(plot, "time")
    currents = {name: mean(time, rawfile.vector(plot, probe.format(dut=dut)), start, end)
                for name, probe in PROBES.items()}
    currents["vh"] = mean(time, rawfile.vector(plot, VH_CURRENT.format(dut=dut)), start, end)
    # the divider is the regulation's own load, not the IP's current
    currents["ip"] = sum(currents[name] for name in PROBES if name != "vdiv")
    return currents
