"""Burst restart: start time, current, energy and stop figures"""

import os
import re
import sys

import numpy as np

from measure import rawfile, spicenet, tank, top

FG_THRESHOLD = 0.1
FOOTER_DRIVER = "i(@m.xctl.xm70.msky130_fd_pr__pfet_01v8[id])"
FOOTER_COPIES = ("xfooter_on", "xfooter_off")
CLOCK_THRESHOLD = 0.75
PERIOD = 250e-9
SETTLED_SPAN = 30e-9
ENVELOPE_WINDOW = 9e-9
STOP_GAP = 20e-6
STOP_SPAN = 1e-6
CONTROL_SPAN = 10e-6
MIN_BURSTS = 2
MIN_LENGTH = 20e-9


class MeasureError(Exception):
    pass


def edges(time, values, threshold, rising=True):
    above = values >= threshold
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def integral(time, values, start, stop):
    inside = (time > start) & (time < stop)
    if inside.sum() < 2:
        raise MeasureError(f"no samples between {start:.3g} and {stop:.3g} s")
    # add the interpolated ends so that coarse steps do not shorten the window
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return np.trapezoid(samples, grid)


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def bursts(time, gate, clock):
    """Enable edge, FGB rise and FGB fall of every complete burst."""
    # skip the free run before PG and any glitch through the threshold
    rises = edges(time, gate, FG_THRESHOLD, rising=True)
    falls = edges(time, gate, FG_THRESHOLD, rising=False)
    clock_edges = edges(time, clock, CLOCK_THRESHOLD, rising=True)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        earlier = clock_edges[clock_edges <= rise]
        if not len(later) or not len(earlier) or rise - earlier[-1] >= PERIOD / 2:
            continue
        if MIN_LENGTH <= later[0] - rise <= PERIOD:
            found.append((earlier[-1], rise, later[0]))
    return found


def restart_time(grid, envelope, enable, stop):
    """Time from the enable edge until the envelope first reaches 90% of its settled value."""
    settled = np.median(envelope[(grid >= stop - SETTLED_SPAN) & (grid < stop)])
    reached = np.nonzero((grid >= enable) & (grid < stop) & (envelope >= 0.9 * settled))[0]
    if settled <= 0 or not len(reached):
        raise MeasureError(f"the burst at {enable:.4g} s never reached 90%")
    return grid[reached[0]] - enable


def measure(plot):
    time = plot["time"]
    drain = plot["v(dp)"]
    found = bursts(time, plot["v(fgb)"], plot["v(ckin)"])
    if len(found) < MIN_BURSTS:
        raise MeasureError(f"{len(found)} bursts found, {MIN_BURSTS} needed")
    print(f"found {len(found)} bursts")

    # currents with the sign of delivered charge
    input_power = plot["v(vin)"] * -plot["i(vin)"]
    pump = -plot["i(vpump)"]
    control = plot["i(vctl)"]
    # burst footer gate charge through the driver PMOS from VOUT
    driver = plot[FOOTER_DRIVER]

    grid, envelope = tank.envelope(time, drain, ENVELOPE_WINDOW)
    secondary_grid, secondary = tank.envelope(time, (plot["v(sp)"] - plot["v(sn)"]) / 2, ENVELOPE_WINDOW)
    starts, on_currents, on_powers, charges, peaks, gate_charges = [], [], [], [], [], []
    energy = net_charge = 0.0
    for enable, rise, fall in found:
        starts.append(restart_time(grid, envelope, enable, fall))
        inside = (secondary_grid >= enable) & (secondary_grid < enable + PERIOD)
        peaks.append(secondary[inside].max())
        on_currents.append(mean(time, pump, rise, fall))
        on_powers.append(mean(time, input_power, rise, fall))
        charge = integral(time, pump, enable, enable + PERIOD)
        charges.append(charge)
        gate_charges.append(integral(time, driver, enable, enable + PERIOD))
        energy += integral(time, input_power, enable, enable + PERIOD)
        net_charge += charge - integral(time, control, enable, enable + PERIOD)
    if net_charge <= 0:
        raise MeasureError("no net charge reached VOUT")

    # stopped figures at the end of the longest gap of regulation after the last burst
    gap_stop = found[-1][2] + STOP_GAP
    gap_start = gap_stop - STOP_SPAN
    if time[-1] < gap_stop:
        raise MeasureError(f"the run ends {(gap_stop - time[-1]) * 1e6:.3g} us before the end of the gap")
    rises = edges(time, plot["v(fgb)"], FG_THRESHOLD)
    if np.any((rises > found[-1][2]) & (rises < gap_stop)):
        raise MeasureError("the footer gate rises again inside the gap")
    stop_current = mean(time, -plot["i(vin)"], gap_start, gap_stop)
    negative = mean(time, plot["v(neg)"], gap_start, gap_stop)
    start_gate = mean(time, plot["v(fgs)"], gap_start, gap_stop)
    idle_control = mean(time, control, gap_stop - CONTROL_SPAN, gap_stop)
    refreshed = np.interp(found[-1][2] + 50e-9, time, plot["v(neg)"])

    last = (time >= found[-1][2] - 2 * SETTLED_SPAN) & (time < found[-1][2])
    crossings, _ = tank.cycles(time[last], drain[last])
    if len(crossings) < 3:
        raise MeasureError("too few cycles in the last burst")
    frequency = (len(crossings) - 1) / (crossings[-1] - crossings[0])

    return {
        "t90_ns": max(starts) * 1e9,
        "i_on_ua": np.mean(on_currents) * 1e6,
        "p_on_uw": np.mean(on_powers) * 1e6,
        "q_burst_nc": np.mean(charges) * 1e9,
        "e_per_c_v": energy / net_charge,
        # Take the magnitude: a current back into the input is the reservoir
        # leaking through the doubler, which costs as much as a forward leak.
        "i_stop_ua": abs(stop_current) * 1e6,
        "neg_v": negative,
        "fgs_stop_v": start_gate,
        "fgb_charge_pc": np.mean(gate_charges) * 1e12,
        "i_ctl_ua": idle_control * 1e6,
        "neg_refresh_v": refreshed,
        "freq_mhz": frequency / 1e6,
        "sec_peak_v": max(peaks),
    }


def footer_sizes(text):
    """W, L and nf of the burst footer M11 in osc and of each copy in the bench, by instance."""
    sizes = {}
    subcircuit = None
    for line in spicenet._logical_lines(text):
        words = re.sub(r"\s*=\s*", "=", line.lower()).split()
        if words[0] == ".subckt":
            subcircuit = words[1]
        elif words[0] == ".ends":
            subcircuit = None
        elif (subcircuit == "osc" and words[0] == "xm11") or (subcircuit is None and words[0] in FOOTER_COPIES):
            values = dict(word.split("=", 1) for word in words if "=" in word)
            sizes[words[0]] = tuple(float(values[key]) for key in ("w", "l", "nf"))
    return sizes


def footer_figures(plot, text):
    """On-resistance and off current of the copies of the burst footer from the operating point."""
    sizes = footer_sizes(text)
    missing = [name for name in ("xm11",) + FOOTER_COPIES if name not in sizes]
    if missing:
        raise MeasureError(f"no burst footer {', '.join(missing)} in the netlist")
    for name in FOOTER_COPIES:
        if sizes[name] != sizes["xm11"]:
            raise MeasureError(f"{name} is W, L, nf = {sizes[name]}, and M11 of osc is {sizes['xm11']}")
    on_current = abs(float(plot["i(vfooter_on)"][0]))
    if on_current <= 0:
        raise MeasureError("no current through the burst footer copy")
    return {
        "fgb_ron_ohm": abs(float(plot["v(footer_on)"][0])) / on_current,
        "fgb_off_ua": abs(float(plot["i(vfooter_off)"][0])) * 1e6,
    }


def stress(plot, folder):
    """Largest voltage across a terminal pair of any kit device in the run, and where."""
    devices = spicenet.kit_devices(top.read_netlist(folder))
    print(f"checking {len(devices)} kit devices for stress")
    return top.pair_stress(plot, devices)


def main(path=None):
    path = path or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "osc_restart.raw")
    print(f"reading {path}")
    try:
        folder = os.path.dirname(os.path.abspath(path))
        plot = rawfile.read(path)
        figures = measure(plot)
        operating = os.path.join(folder, "osc_restart_op.raw")
        print(f"reading {operating}")
        figures.update(footer_figures(rawfile.read(operating), top.read_netlist(folder)))
        peak, where = stress(plot, folder)
    except (rawfile.RawError, KeyError, MeasureError, top.MeasureError, spicenet.NetlistError) as error:
        print(f"osc_restart: {error}")
        return 1
    print(f"worst pair {where}")
    figures["vmax_pair_v"] = peak
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
