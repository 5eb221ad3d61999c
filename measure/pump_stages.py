"""Doubler stage gains, where the charge of each stage goes, and I_on

Reads pump_stages.raw, the two copies of oscillator, transformers, nbias and pump that
run one burst each with VOUT held, and prints for each copy (prefix low_ at 1.22 V, high_
at 1.45 V), over the settled window:

  vout_v, vin_v, freq_mhz, sec_amp_v    held output, input behind its 2 ohm, tank, secondary
  i_out_ua, i_in_ma                     pump output current into VOUT, input current
  gainN_v                               stage N output minus input, averaged
  flyN_pp_v                             mean peak-to-peak swing of the stage's flying node FA
  q_fwdN_fc                             channel charge per cycle that the four switches carry
                                        towards VO
  q_rev_onN_fc, q_rev_offN_fc           channel charge per cycle that flows back, split by the
                                        switch's gate drive: on (|Vgs| at or above the kit's own
                                        |Vth| of that instant, reversion while the flying node
                                        swings) and off (below it, leakage)
  i_rev_offN_ua                         the off part as a current
  vgs_nN_v, vgs_pN_v                    gate drive |Vgs| of the NMOS and the PMOS, weighted by
                                        the forward charge they carry: the switch overdrive
  vth_nN_v, vth_pN_v                    their |Vth|, weighted the same way
  q_bulkN_fc                            charge per cycle through the bulk junctions of the
                                        four switches, either way (the deep n-well of the
                                        NMOS wells is not in the kit's device model)
  i_mid_ua                              stage 3: mean current in the two middle-node resistors
                                        of dbl3, from the voltage across them and their
                                        nominal 1.6 Mohm

and i_on_ua, the high copy's output current, the figure that the pump is sized for.

The kit's drain current reads as a magnitude. A channel conducts from its higher terminal
to its lower one, so the sign towards VO follows from the terminal voltages.
"""

import os
import sys

import numpy as np

from measure import rawfile

WINDOW = (400e-9, 800e-9)
COPIES = {"low": "a", "high": "b"}
STAGES = (1, 2, 3)
MIN_CYCLES = 20
MID_OHM = 1.6e6
MODELS = {1: "nfet_01v8_lvt", 2: "nfet_01v8_lvt", 3: "pfet_01v8_lvt", 4: "pfet_01v8_lvt"}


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


def device_vector(plot, copy, stage, device, quantity, required=True):
    name = f"i(@m.xpump_{copy}.xs{stage}.xm{device}.msky130_fd_pr__{MODELS[device]}[{quantity}])"
    if quantity == "vth":
        name = f"@m.xpump_{copy}.xs{stage}.xm{device}.msky130_fd_pr__{MODELS[device]}[vth]"
        name = name if name in plot else f"v({name})"
    if name not in plot:
        if required:
            raise MeasureError(f"{name} is not saved")
        return None
    return plot[name]


def stage_charges(plot, copy, stage, start, stop, cycles):
    """Where the charge of one stage goes, per cycle, through its four switches."""
    pump = f"xpump_{copy}"
    low = plot[f"v(vin_{copy})"] if stage == 1 else plot[f"v({pump}.v{stage - 1})"]
    high = plot[f"v(vout_{copy})"] if stage == 3 else plot[f"v({pump}.v{stage})"]
    flying = {1: plot[f"v({pump}.xs{stage}.fa)"], 2: plot[f"v({pump}.xs{stage}.fb)"]}
    time = plot["time"]
    sums = dict(forward=0.0, rev_on=0.0, rev_off=0.0, bulk=0.0)
    drives = {}
    for device in (1, 2, 3, 4):
        current = device_vector(plot, copy, stage, device, "id")
        own = flying[1 if device in (1, 3) else 2]
        gate = flying[2 if device in (1, 3) else 1]
        if device < 3:
            # NMOS from VI to its flying node: the source is the lower of the two
            delivered = np.sign(low - own) * current
            vgs = gate - np.minimum(low, own)
        else:
            # PMOS from its flying node to VO: the source is the higher of the two
            delivered = np.sign(own - high) * current
            vgs = np.maximum(high, own) - gate
        threshold = device_vector(plot, copy, stage, device, "vth", required=False)
        threshold = np.abs(threshold) if threshold is not None else np.full_like(time, np.nan)
        forward = np.maximum(delivered, 0)
        backward = np.maximum(-delivered, 0)
        on = vgs >= threshold
        sums["forward"] += window_integral(time, forward, start, stop)
        sums["rev_on"] += window_integral(time, np.where(on, backward, 0), start, stop)
        sums["rev_off"] += window_integral(time, np.where(on, 0, backward), start, stop)
        for junction in ("ibd", "ibs"):
            diode = device_vector(plot, copy, stage, device, junction, required=False)
            if diode is not None:
                sums["bulk"] += window_integral(time, np.abs(diode), start, stop)
        kind = "n" if device < 3 else "p"
        drives.setdefault(kind, []).append((vgs, threshold, forward))
    figures = {key: value / cycles for key, value in sums.items()}
    inside = (time >= start) & (time <= stop)
    for kind, parts in drives.items():
        # weighted by the forward current of both devices of the kind over the window
        total = sum(np.trapezoid(forward[inside], time[inside]) for _, _, forward in parts)
        for name, column in (("vgs", 0), ("vth", 1)):
            carried = sum(np.trapezoid((part[column] * part[2])[inside], time[inside]) for part in parts)
            figures[f"{name}_{kind}"] = carried / total if total > 0 else float("nan")
    return figures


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
            parts = stage_charges(plot, copy, stage, start, stop, cycles)
            figures[f"{label}_gain{stage}_v"] = window_mean(time, nodes[stage] - nodes[stage - 1], start, stop)
            figures[f"{label}_fly{stage}_pp_v"] = swing(time, plot[f"v({pump}.xs{stage}.fa)"], start, stop, rate)
            figures[f"{label}_q_fwd{stage}_fc"] = parts["forward"] * 1e15
            figures[f"{label}_q_rev_on{stage}_fc"] = parts["rev_on"] * 1e15
            figures[f"{label}_q_rev_off{stage}_fc"] = parts["rev_off"] * 1e15
            figures[f"{label}_i_rev_off{stage}_ua"] = parts["rev_off"] * rate * 1e6
            figures[f"{label}_vgs_n{stage}_v"] = parts["vgs_n"]
            figures[f"{label}_vth_n{stage}_v"] = parts["vth_n"]
            figures[f"{label}_vgs_p{stage}_v"] = parts["vgs_p"]
            figures[f"{label}_vth_p{stage}_v"] = parts["vth_p"]
            figures[f"{label}_q_bulk{stage}_fc"] = parts["bulk"] * 1e15
        middle = [f"v({pump}.xs3.ma)", f"v({pump}.xs3.mb)"]
        if all(name in plot for name in middle):
            across = sum(np.abs(plot[name] - nodes[2]) for name in middle)
            figures[f"{label}_i_mid_ua"] = window_mean(time, across, start, stop) / MID_OHM * 1e6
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
