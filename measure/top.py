#!/usr/bin/env python3
"""Whole-circuit figures from a top or stall run"""

import argparse
import os
import sys

import numpy as np

from measure import rawfile, spicenet, vout_current

VOUT_LOW = 1.40
VOUT_HIGH = 1.70
VOUT_TRIP = 1.45
LOGIC_HIGH = 0.85
BURST_DIFF_V = 0.05
BURST_GAP_S = 30e-9
BURSTS_NEEDED = 3
GATE_THRESHOLD = 0.4
GATE_RELEASE = 0.1
MERGE_GAP = 10e-9
HALF_BURST = 62.5e-9
RING_DOWN = 50e-9
PRE_ROLL = 20e-9
SETTLED_SPAN = 40e-9
OVERSHOOT_SPAN = 500e-9
SEARCH_RING_DOWN = 300e-9
SWING_WINDOW = 30e-9
GATE_CURRENT = "i(@m.{dut}.xctl.xm70.msky130_fd_pr__pfet_01v8[id])"
PUMP_CURRENTS = ("i(@m.{dut}.xpump.xs3.xm3.msky130_fd_pr__pfet_01v8_lvt[id])",
                 "i(@m.{dut}.xpump.xs3.xm4.msky130_fd_pr__pfet_01v8_lvt[id])")


class MeasureError(Exception):
    pass


def crossings_outside(time, vout, low=VOUT_LOW, high=VOUT_HIGH):
    """Times of samples where vout lies outside [low, high]."""
    return time[(vout < low) | (vout > high)]


def regulation_time(time, vout, done, low=VOUT_LOW, high=VOUT_HIGH):
    """First moment after which done is high and vout stays in band to the end."""
    done_high = done > LOGIC_HIGH
    if not done_high[-1]:
        raise MeasureError("calibration never finished")
    falls = np.flatnonzero(~done_high)
    t_done = time[falls[-1] + 1] if falls.size else time[0]
    outside = crossings_outside(time, vout, low, high)
    if outside.size and outside[-1] >= time[-1]:
        raise MeasureError(f"VOUT ends outside {low} to {high} V at {vout[-1]:.3f} V")
    t_band = time[np.searchsorted(time, outside[-1], side="right")] if outside.size else time[0]
    return max(t_done, t_band)


def loop_start(time, vout, done, trip=VOUT_TRIP):
    """First moment at which calibration is done and VOUT has reached the loop's trip point."""
    ready = np.flatnonzero((done > LOGIC_HIGH) & (vout >= trip))
    if ready.size == 0:
        raise MeasureError(f"VOUT never reaches {trip} V after calibration")
    return time[ready[0]]


def bursts(time, differential, threshold=BURST_DIFF_V, gap=BURST_GAP_S):
    """(start, end) of each interval where the tank swings, gaps shorter than gap merged."""
    active = time[np.abs(differential) > threshold]
    if active.size == 0:
        return []
    breaks = np.flatnonzero(np.diff(active) > gap)
    starts = np.concatenate(([active[0]], active[breaks + 1]))
    ends = np.concatenate((active[breaks], [active[-1]]))
    return list(zip(starts, ends))


def gate_pulses(time, gate, threshold=GATE_THRESHOLD, release=GATE_RELEASE, merge=MERGE_GAP):
    """(rise, fall) of every complete pulse of the footer gate, from a rise through threshold
    to the next fall through release."""
    high = gate > threshold
    rises = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    # The amplitude bound lowers the run level towards VIN inside a burst, so a burst
    # ends only when the gate heads for NEG.
    low = gate < release
    falls = np.flatnonzero(low[1:] & ~low[:-1]) + 1
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        if not later.size:
            continue
        if pulses and time[rise] < pulses[-1][1]:
            continue
        # ringing just after a pulse belongs to that pulse
        if pulses and time[rise] - pulses[-1][1] < merge:
            pulses[-1] = (pulses[-1][0], time[later[0]])
        else:
            pulses.append((time[rise], time[later[0]]))
    return pulses


def runts(pulses, start, width=HALF_BURST):
    """Pulses that begin at or after start and last less than width."""
    return [p for p in pulses if p[0] >= start and p[1] - p[0] < width]


def integral(time, values, start, end):
    keep = (time >= start) & (time <= end)
    if np.count_nonzero(keep) < 2:
        return 0.0
    return float(np.trapezoid(values[keep], time[keep]))


def power_budget(time, power, pump, gate_charge, pulses, start, end):
    """Input power split into steady bursts, burst starts, runts and the stopped tank, and
    the burst energy shared between the footer gate and the rest of VOUT by the charge each takes."""
    if end <= start:
        raise MeasureError("no whole burst period for the power budget")
    # The tank starts before the burst footer gate crosses the threshold, so each burst starts PRE_ROLL earlier.
    inside = [p for p in pulses if start <= p[0] - PRE_ROLL < end]
    whole = steady = runt = 0.0
    for index, (rise, fall) in enumerate(inside):
        following = inside[index + 1][0] - PRE_ROLL if index + 1 < len(inside) else end
        stop = min(fall + RING_DOWN, following)
        energy = integral(time, power, rise - PRE_ROLL, stop)
        if fall - rise < HALF_BURST:
            runt += energy
            continue
        whole += energy
        settled = integral(time, power, fall - SETTLED_SPAN, fall) / SETTLED_SPAN
        steady += settled * (fall - rise)
    span = end - start
    total = integral(time, power, start, end)
    delivered = integral(time, pump, start, end)
    gate = integral(time, gate_charge, start, end)
    if delivered <= 0:
        raise MeasureError("the pump delivered no charge in the budget window")
    bursts_energy = whole + runt
    items = {
        "steady_uw": steady / span,
        "start_uw": (whole - steady) / span,
        "runt_uw": runt / span,
        "stopped_uw": (total - whole - runt) / span,
        "gate_uw": bursts_energy * gate / delivered / span,
        "load_uw": bursts_energy * (delivered - gate) / delivered / span,
    }
    items = {name: value * 1e6 for name, value in items.items()}
    items["sum_uw"] = items["steady_uw"] + items["start_uw"] + items["runt_uw"] + items["stopped_uw"]
    whole_count = sum(1 for rise, fall in inside if fall - rise >= HALF_BURST)
    items["gate_pc"] = gate / max(whole_count, 1) * 1e12
    items["e_per_c_v"] = bursts_energy / delivered
    return items


def pg_edge(pg, high=LOGIC_HIGH):
    """Index of the first sample at which PG is high."""
    risen = np.flatnonzero(pg > high)
    if risen.size == 0:
        raise MeasureError("PG never rises")
    return int(risen[0])


def pg_overshoot(time, vout, pg, high=LOGIC_HIGH, span=OVERSHOOT_SPAN):
    """Rise of VOUT over its level at the first PG edge, within span after it: the free run's overshoot."""
    edge = pg_edge(pg, high)
    after = (time >= time[edge]) & (time <= time[edge] + span)
    return float(vout[after].max() - vout[edge])


def search_window(time, pg, done, high=LOGIC_HIGH, ring_down=SEARCH_RING_DOWN):
    """From ring_down after the first PG edge to the first DONE edge after it: the trim search,
    in which the oscillator must stay stopped."""
    edge = time[pg_edge(pg, high)]
    finished = np.flatnonzero((done > high) & (time > edge))
    if finished.size == 0:
        raise MeasureError("DONE never rises after the PG edge")
    start, end = edge + ring_down, time[finished[0]]
    if end - start < SWING_WINDOW:
        raise MeasureError(f"the search ends {(end - edge) * 1e9:.0f} ns after the PG edge, inside the ring-down")
    return start, end


def largest_swing(time, differential, start, end, window=SWING_WINDOW):
    """Largest half peak-to-peak of the differential tank voltage over windows of the given length."""
    largest = 0.0
    for left in np.arange(start, end - window / 2, window):
        keep = (time >= left) & (time <= min(left + window, end))
        if np.count_nonzero(keep) < 2:
            raise MeasureError(f"fewer than two samples in the window at {left * 1e6:.3f} us")
        values = differential[keep]
        largest = max(largest, float(values.max() - values.min()) / 2)
    return largest


def window_stats(time, signal, start):
    """Least, greatest and time-weighted mean of signal from start to the end."""
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError("no samples after regulation")
    t, v = time[keep], signal[keep]
    mean = np.trapezoid(v, t) / (t[-1] - t[0])
    return float(v.min()), float(v.max()), float(mean)


def average_power(time, voltage, current, start, end):
    """Mean of voltage times current between start and end."""
    keep = (time >= start) & (time <= end)
    if np.count_nonzero(keep) < 2 or end <= start:
        raise MeasureError("no whole burst period to average over")
    return float(np.trapezoid(voltage[keep] * current[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def device_stress(plot, devices):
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

    # keep the netlist order among equal peaks
    rows.sort(key=lambda row: row[0], reverse=True)
    return rows


def pair_stress(plot, devices):
    """Largest voltage across any two terminals of any device, and where."""
    rows = device_stress(plot, devices)
    if not rows or rows[0][0] < 0:
        raise MeasureError("no kit device found in the netlist")
    peak, device, model, pair, _ = rows[0]
    return peak, f"{device} ({model}) {pair}"


def read_netlist(folder):
    text = ""
    for name in ("cells.spice", "run.sp"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            raise MeasureError(f"missing {path}")
        with open(path) as handle:
            text += handle.read() + "\n"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--raw", default="top.raw")
    parser.add_argument("--stress-only", action="store_true")
    parser.add_argument("--dut", default="xdut")
    args = parser.parse_args(argv)

    try:
        # load the run
        print(f"top: reading {args.raw} in {args.folder}", file=sys.stderr)
        plot = rawfile.read(os.path.join(args.folder, args.raw))
        time = rawfile.vector(plot, "time")
        devices = spicenet.kit_devices(read_netlist(args.folder))
        print(f"top: {len(time)} points, {len(devices)} kit devices", file=sys.stderr)

        # stress over the whole run
        stress, where = pair_stress(plot, devices)
        print(f"top: worst pair {where}", file=sys.stderr)
        print(f"vmax_pair_v = {stress:.4f}")
        if args.stress_only:
            return 0
    except (MeasureError, rawfile.RawError, spicenet.NetlistError) as error:
        print(f"top: {error}", file=sys.stderr)
        return 1

    # overshoot at the PG trip, which ends the free run
    try:
        overshoot = pg_overshoot(time, rawfile.vector(plot, "v(vout)"), rawfile.vector(plot, f"v({args.dut}.pg)"))
        print(f"pg_overshoot_mv = {overshoot * 1e3:.2f}")
    except (MeasureError, rawfile.RawError) as error:
        print(f"top: overshoot not measured: {error}", file=sys.stderr)

    # tank and input current during the trim search
    try:
        start, end = search_window(time, rawfile.vector(plot, f"v({args.dut}.pg)"),
                                   rawfile.vector(plot, f"v({args.dut}.done)"))
        differential = rawfile.vector(plot, f"v({args.dut}.dp)") - rawfile.vector(plot, f"v({args.dut}.dn)")
        swing = largest_swing(time, differential, start, end)
        current = vout_current.mean(time, -rawfile.vector(plot, "i(vteg)"), start, end)
        print(f"top: search from {start * 1e6:.3f} to {end * 1e6:.3f} us", file=sys.stderr)
        print(f"search_swing_mv = {swing * 1e3:.3f}")
        print(f"search_iin_ua = {current * 1e6:.4g}")
    except (MeasureError, rawfile.RawError) as error:
        print(f"top: search not measured: {error}", file=sys.stderr)

    # A run that never regulates still reports its stress, and leaves the rest unprinted so that those rows fail.
    try:
        # regulation
        dut = args.dut
        vout = rawfile.vector(plot, "v(vout)")
        done = rawfile.vector(plot, f"v({dut}.done)")
        t_reg = regulation_time(time, vout, done)

        # The band is judged from the first time the loop reaches its trip, because from
        # t_reg on VOUT lies in the band by definition.
        t_loop = loop_start(time, vout, done)
        vmin, vmax, vavg = window_stats(time, vout, t_loop)

        # bursts after regulation
        differential = rawfile.vector(plot, f"v({dut}.dp)") - rawfile.vector(plot, f"v({dut}.dn)")
        after = [b for b in bursts(time, differential) if b[0] >= t_loop]
        print(f"top: regulation at {t_reg * 1e6:.3f} us, loop from {t_loop * 1e6:.3f} us, {len(after)} bursts after", file=sys.stderr)
        print(f"t_reg_us = {t_reg * 1e6:.4f}")
        print(f"vout_avg_v = {vavg:.4f}")
        print(f"bursts = {len(after)}")

        # The ripple and the power need whole burst periods, so a short run leaves them unprinted.
        if len(after) < BURSTS_NEEDED:
            print(f"top: ripple and power not measured: {len(after)} bursts after regulation, {BURSTS_NEEDED} needed", file=sys.stderr)
            return 0
        print(f"vout_min_v = {vmin:.4f}")
        print(f"vout_max_v = {vmax:.4f}")

        # input power over whole burst periods
        vin = rawfile.vector(plot, "v(vin)")
        iin = -rawfile.vector(plot, "i(vteg)")
        power = average_power(time, vin, iin, after[0][0], after[-1][0])
        print(f"pin_avg_uw = {power * 1e6:.3f}")

        # runt bursts: burst footer gate pulses shorter than half a burst once the loop runs
        pulses = gate_pulses(time, rawfile.vector(plot, f"v({dut}.fgb)"))
        short = runts(pulses, t_loop)
        print(f"top: {len(short)} footer gate pulses under {HALF_BURST * 1e9:.1f} ns after {t_loop * 1e6:.3f} us", file=sys.stderr)
        print(f"runts = {len(short)}")

        # power budget over the same whole burst periods
        gate_current = rawfile.vector(plot, GATE_CURRENT.format(dut=dut))
        pump = sum(rawfile.vector(plot, name.format(dut=dut)) for name in PUMP_CURRENTS)
        whole = [p for p in pulses if p[0] >= t_loop and p[1] - p[0] >= HALF_BURST]
        if len(whole) < 2:
            raise MeasureError("fewer than two whole footer gate pulses for the power budget")
        start, end = whole[0][0] - PRE_ROLL, whole[-1][0] - PRE_ROLL
        budget = power_budget(time, vin * iin, pump, gate_current, pulses, start, end)
        for name, value in budget.items():
            print(f"pb_{name} = {value:.4g}")

        # VOUT current of each block, and its share of the burst energy
        currents = vout_current.block_currents(plot, dut, start, end)

        # ctl without the burst footer's gate charge, which has its own budget
        currents["ctl_own"] = currents["ctl"] - vout_current.mean(time, gate_current, start, end)
        for name, value in currents.items():
            print(f"iv_{name}_ua = {value * 1e6:.4g}")
            print(f"pb_{name}_uw = {budget['e_per_c_v'] * value * 1e6:.4g}")
    except MeasureError as error:
        print(f"top: regulation not measured: {error}", file=sys.stderr)
    except rawfile.RawError as error:
        print(f"top: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
