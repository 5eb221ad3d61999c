# NOTE TO THE DESIGNER: read /work/wt-pump/READ_FIRST_RULES.md (project rules, style, deadline 09:45 UTC) before any edit, then delete this line.
"""Doubler stage gains and reverse charge"""

import os
import sys

import numpy as np

from measure import rawfile

WINDOW = (400e-9, 800e-9)
COPIES = {"low": "a", "high": "b"}
STAGES = (1, 2, 3)
MIN_CYCLES = 20
ON_DRIVE = 0.2


class MeasureError(Exception):
    pass


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"no samples between {start:.3g} and {stop:.3g} s")
    return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def window_integral(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    return np.trapezoid(values[inside], time[inside])


def frequency(time, values, start, stop):
    """Fundamental of a distorted swing, from the spectrum on a uniform grid."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2 * MIN_CYCLES:
        raise MeasureError("too few samples in the window")
    grid = np.linspace(start, stop, 8192, endpoint=False)
    samples = np.interp(grid, time, values)
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * np.hanning(len(grid))))
    bins = np.fft.rfftfreq(len(grid), grid[1] - grid[0])
    peak = int(np.argmax(spectrum[1:])) + 1
    if peak * MIN_CYCLES > len(bins) or bins[peak] * (stop - start) < MIN_CYCLES:
        raise MeasureError(f"fundamental at {bins[peak]:.3g} Hz, under {MIN_CYCLES} cycles in the window")

    # refine the peak between its neighbours
    left, centre, right = np.log(spectrum[peak - 1:peak + 2] + 1e-30)
    offset = 0.5 * (left - right) / (left - 2 * centre + right)
    return bins[peak] + offset * (bins[1] - bins[0])


def swing(time, values, start, stop, rate):
    """Mean of the per-cycle peak-to-peak swing."""
    spans = []
    edge = start
    while edge + 1 / rate <= stop:
        inside = (time >= edge) & (time < edge + 1 / rate)
        spans.append(values[inside].max() - values[inside].min())
        edge += 1 / rate
    return float(np.mean(spans))


def device_current(plot, copy, stage, device):
    prefix = f"i(@m.xpump_{copy}.xs{stage}.xm{device}."
    names = [name for name in plot if name.startswith(prefix) and name.endswith("[id])")]
    if len(names) != 1:
        raise MeasureError(f"no drain current saved for {prefix}")
    return plot[names[0]]


def stage_charges(plot, copy, stage, start, stop, cycles):
    """Forward and reverse charge per cycle through the four switches of a stage."""
    pump = f"xpump_{copy}"
    low = plot[f"v(vin_{copy})"] if stage == 1 else plot[f"v({pump}.v{stage - 1})"]
    high = plot[f"v(vout_{copy})"] if stage == 3 else plot[f"v({pump}.v{stage})"]
    flying = {1: plot[f"v({pump}.xs{stage}.fa)"], 2: plot[f"v({pump}.xs{stage}.fb)"]}
    time = plot["time"]
    forward = reverse = reverse_on = 0.0
    for device in (1, 2, 3, 4):
        current = device_current(plot, copy, stage, device)
        own = flying[1 if device in (1, 3) else 2]
        gate = flying[2 if device in (1, 3) else 1]

        # Give the current the sign of charge carried towards VO. The kit's drain
        # current reads as a magnitude, and a channel conducts from its higher terminal.
        if device < 3:
            delivered = np.sign(low - own) * current
            drive = gate - low
        else:
            delivered = np.sign(own - high) * current
            drive = high - gate
        backward = np.maximum(-delivered, 0)
        forward += window_integral(time, np.maximum(delivered, 0), start, stop)
        reverse += window_integral(time, backward, start, stop)
        reverse_on += window_integral(time, np.where(drive > ON_DRIVE, backward, 0), start, stop)
    return forward / cycles, reverse / cycles, reverse_on / cycles


def measure(plot):
    time = plot["time"]
    start, stop = WINDOW
    if time[-1] < stop:
        raise MeasureError(f"the run ends at {time[-1]:.3g} s, before the window")
    figures = {}
    for label, copy in COPIES.items():
        pump = f"xpump_{copy}"
        rate = frequency(time, plot[f"v(sp_{copy})"], start, stop)
        cycles = rate * (stop - start)
        nodes = [plot[f"v(vin_{copy})"], plot[f"v({pump}.v1)"], plot[f"v({pump}.v2)"], plot[f"v(vout_{copy})"]]
        figures[f"{label}_vout_v"] = window_mean(time, nodes[3], start, stop)
        figures[f"{label}_vin_v"] = window_mean(time, nodes[0], start, stop)
        figures[f"{label}_freq_mhz"] = rate / 1e6
        figures[f"{label}_sec_amp_v"] = swing(time, plot[f"v(sp_{copy})"], start, stop, rate) / 2
        figures[f"{label}_i_out_ua"] = window_mean(time, -plot[f"i(vpump_{copy})"], start, stop) * 1e6
        figures[f"{label}_i_in_ma"] = window_mean(time, -plot[f"i(vin_{copy})"], start, stop) * 1e3
        for stage in STAGES:
            gain = window_mean(time, nodes[stage] - nodes[stage - 1], start, stop)
            fly = swing(time, plot[f"v({pump}.xs{stage}.fa)"], start, stop, rate)
            forward, reverse, reverse_on = stage_charges(plot, copy, stage, start, stop, cycles)
            figures[f"{label}_gain{stage}_v"] = gain
            figures[f"{label}_fly{stage}_pp_v"] = fly
            figures[f"{label}_q_fwd{stage}_fc"] = forward * 1e15
            figures[f"{label}_q_rev{stage}_fc"] = reverse * 1e15
            figures[f"{label}_q_rev_on{stage}_fc"] = reverse_on * 1e15
            figures[f"{label}_i_rev{stage}_ua"] = reverse * rate * 1e6
    figures["i_on_ua"] = figures["high_i_out_ua"]
    return figures


def main(path=None):
    path = path or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "pump_stages.raw")
    print(f"reading {path}")
    try:
        plot = rawfile.read(path)
        figures = measure(plot)
    except (rawfile.RawError, KeyError, MeasureError) as error:
        print(f"pump_stages: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
