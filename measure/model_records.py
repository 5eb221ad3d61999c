"""Long records of the real-number model: load and input steps, ripple, power and efficiency"""

import os
import sys

import numpy as np

from measure import cmp_trim, model, osc_restart, rawfile, top

SEGMENT_NS = 500e3
SETTLE_NS = 100e3
RAMP_NS = 100.0
SAMPLE_NS = 10.0
INPUTS = (0.25, 0.35)


def segments(vdd):
    """(input, load) of each segment: a cold start, then steps of the load and the input."""
    return [(vdd, 5e-6), (vdd, 1e-6), (0.25, 1e-6), (0.25, 5e-6), (0.35, 5e-6), (0.35, 1e-6), (vdd, 5e-6)]


def stimulus(steps, segment_ns=SEGMENT_NS, ramp_ns=RAMP_NS):
    """(ns, V, A) points: the input ramps over ramp_ns at each change and the load steps with it."""
    points = [(0.0, 0.0, steps[0][1])]
    level = 0.0
    for index, (vin, load) in enumerate(steps):
        start = index * segment_ns
        points.append((start + 1.0, level, load))
        points.append((start + ramp_ns, vin, load))
        level = vin
    return points


def segment_figures(record, start, stop):
    """Ripple, input power, delivered power and efficiency over [start, stop) of a record."""
    keep = (record["time"] >= start) & (record["time"] < stop)
    if np.count_nonzero(keep) < 100:
        raise model.ModelError(f"too few samples between {start:.4g} and {stop:.4g} s")
    time = record["time"][keep]
    vout = record["vout"][keep]
    span = time[-1] - time[0]

    def mean(values):
        return float(np.trapezoid(values, time) / span)

    average = mean(vout)
    power_in = mean(record["vin"][keep] * record["iin"][keep])
    load = record["iload"][keep] * (1 - np.exp(-vout / 0.05)) + vout / model.R_LOAD
    power_out = mean(vout * load)
    if power_in <= 0:
        raise model.ModelError("no input power in the segment")
    runs = record["run"][keep] > 0.5
    starts = np.count_nonzero(runs[1:] & ~runs[:-1])
    return {
        "vout_avg_v": average,
        "ripple_pp_mv": float(np.ptp(vout)) * 1e3,
        "ripple_rms_mv": float(np.sqrt(mean((vout - average) ** 2))) * 1e3,
        "p_in_uw": power_in * 1e6,
        "p_out_uw": power_out * 1e6,
        "efficiency_pct": power_out / power_in * 100,
        "bursts_per_ms": starts / span * 1e-3,
    }


def exponent(inputs, values):
    """Slope of log(value) against log(input), the scaling of a parameter with VIN."""
    inputs = np.asarray(inputs, float)
    values = np.asarray(values, float)
    if inputs.size < 2 or np.any(inputs <= 0) or np.any(values <= 0):
        raise model.ModelError("an exponent needs two or more positive points")
    return float(np.polyfit(np.log(inputs), np.log(values), 1)[0])


def run_current(fit, vout=model.V_TRIP):
    """Pump current of a free-run fit at the run level and VOUT."""
    gate = fit["FG_SLOPE"] * vout + fit["FG_OFFSET"]
    return float(model.pump_current((np.array([gate]), np.array([vout])), fit["PUMP_VOC"], fit["PUMP_R_OUT"],
                                    fit["PUMP_V_FOOT"], fit["PUMP_V_KNEE"], fit["PUMP_V_SOFT"])[0])


def open_circuit(params, fit, vout=model.V_TRIP):
    """Open-circuit voltage that the corner's pump needs to give another fit's run current."""
    share = run_current(params, vout) / (params["PUMP_VOC"] - vout)
    return vout + run_current(fit, vout) / share


def table(corner, steps, rows, params):
    """Markdown table of the record, with the parameters that it ran on."""
    lines = [f"<!-- written by measure/model_records.py from the real-number model at {corner} -->",
             f"# Model records at {corner}", "",
             "Each segment lasts 500 us, and its figures are taken over its last 400 us. Input power is "
             "taken at VIN, and the delivered power is VOUT times the load current and 1 Mohm.", "",
             "| Segment | Input | Load | Mean VOUT | Ripple p-p | Ripple RMS | Input power | Delivered | Efficiency | Bursts |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for index, ((vin, load), row) in enumerate(zip(steps, rows), 1):
        lines.append(f"| {index} | {vin:.2f} V | {load * 1e6:.0f} uA | {row['vout_avg_v']:.3f} V | "
                     f"{row['ripple_pp_mv']:.0f} mV | {row['ripple_rms_mv']:.1f} mV | {row['p_in_uw']:.1f} uW | "
                     f"{row['p_out_uw']:.2f} uW | {row['efficiency_pct']:.2f} % | {row['bursts_per_ms']:.0f} per ms |")
    lines += ["", "| Parameter | Value |", "|---|---|"]
    lines += [f"| {name} | {value:.6g} |" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def main():
    corner = model.Corner()
    print(f"records: corner {corner.name}, fitted at {corner.vdd:g} V", flush=True)
    params = model.fit_blocks(corner)
    params.pop("PUMP_FIT_RMS")

    # scale the pump and the tank with VIN from free runs at the ends of the input range
    fits = {corner.vdd: params}
    for vin in INPUTS:
        if abs(vin - corner.vdd) > 1e-6:
            fits[vin] = model.free_run_params(corner, vin, name=f"free_run_{vin * 100:.0f}")
    inputs = sorted(fits)
    drives = [fits[v]["VIN_FIT"] for v in inputs]
    params["VOC_EXPONENT"] = exponent(drives, [open_circuit(params, fits[v]) for v in inputs])
    params["P_EXPONENT"] = exponent(drives, [fits[v]["P_TANK"] for v in inputs])
    for vin in inputs:
        fit = fits[vin]
        print(f"records: free run at {vin:g} V: VOC {fit['PUMP_VOC']:.3f} V, R_OUT {fit['PUMP_R_OUT']:.4g} ohm, "
              f"P_TANK {fit['P_TANK'] * 1e3:.3f} mW, E_PUMP {fit['E_PUMP']:.3f} V", flush=True)
    print(f"records: VOC_EXPONENT = {params['VOC_EXPONENT']:.3f}, P_EXPONENT = {params['P_EXPONENT']:.3f}")

    # run the record and take each segment's figures
    steps = segments(corner.vdd)
    stop_ns = len(steps) * SEGMENT_NS
    record = model.run_model(corner.folder, params, stimulus(steps), stop_ns=stop_ns, sample_ns=SAMPLE_NS,
                             name="records")
    rows = []
    for index, (vin, load) in enumerate(steps):
        start = (index * SEGMENT_NS + SETTLE_NS) * 1e-9
        stop = (index + 1) * SEGMENT_NS * 1e-9
        rows.append(segment_figures(record, start, stop))
        for name, value in rows[-1].items():
            print(f"segment{index + 1}_{name} = {value:.5g}")
    (corner.folder / "records.md").write_text(table(corner.name, steps, rows, params))
    print(f"records: table in {corner.folder / 'records.md'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ModelError, cmp_trim.BenchError, rawfile.RawError, top.MeasureError, osc_restart.MeasureError,
            KeyError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
