"""Real-number model against the transistors"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from measure import cmp_trim, osc_restart, rawfile, tank, top

ROOT = Path(__file__).resolve().parent.parent
FREE_RUN_DECK = ROOT / "benches/model/free_run.sp"
DELAY_DECK = ROOT / "benches/model/cmp_delay.sp"
CAPACITANCE_DECK = ROOT / "benches/model/cres.sp"
TOP_DECK = ROOT / "benches/model/top.sp"
RESTART_DECK = ROOT / "benches/osc_restart.sp"
PG_DECK = ROOT / "benches/pg.sp"
VDIV_DECK = ROOT / "benches/vdiv.sp"
MODEL_SOURCES = [ROOT / "model/weirboost_model.sv", ROOT / "model/weirboost_tb.sv", ROOT / "rtl/trim_sar.sv"]

LOAD = 5e-6
LOAD_CAP = 10e-12
R_LOAD = 1e6
R_SOURCE = 2.0
V_TRIP = 1.45
STEP_NS = 1.0
SAMPLE_NS = 5.0
RECORD_NS = 50000.0
BAND_SETTLE = 3e-6
T_STALL_NS = 150.0

# free-run fit windows
SETTLE = 0.2e-6
HANDOVER_MARGIN = 0.2e-6
HANDOVER_SHARE = 0.1
PULLED_SHARE = 0.9
RUNNING_SHARE = 0.2
BIN = 50e-9
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURES = ("timestep too small", "singular matrix", "no such vector", "error", "fatal", "aborted")


class ModelError(Exception):
    pass


def inline(path, root=ROOT, seen=()):
    """Text of a deck with every $ROOT include read in place and $ROOT made absolute."""
    path = Path(str(path).replace("$ROOT", str(root)))
    if path in seen:
        raise ModelError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from error
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and "$ROOT" in words[1]:
            lines.append(inline(words[1], root, seen + (path,)))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def compose(path, header, netlist, params):
    """A bench deck behind the corner's header, the cells' netlist and the run's parameters."""
    title, _, body = inline(path).partition("\n")
    values = " ".join(f"{name}={value:.6g}" for name, value in params.items())
    return f"{title}\n.include {header}\n.include {netlist}\n.param {values}\n{body}\n"


def parse_figures(text):
    """Figures printed as name = value, the last of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise ModelError(f"unreadable figure: {line.strip()}") from error
    return figures


def check_log(text, name):
    for line in text.splitlines():
        lower = line.lower()
        if lower.startswith("warning"):
            continue
        if any(word in lower for word in FAILURES):
            raise ModelError(f"{name}: simulation failed: {line.strip()}")


def simulate(folder, name, text):
    """Run one deck in the run folder and return its log."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"model: simulating {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    check_log(log, name)
    return log


def require(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{bench} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def line_fit(x, y):
    """Slope and intercept of a least-squares line; fails on fewer than two distinct x."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.size < 2 or np.ptp(x) <= 0:
        raise ModelError("too few distinct points for a line")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def bin_means(time, values, width=BIN):
    """Time averages over consecutive bins, which take out the tank's ripple."""
    edges = np.arange(time[0], time[-1] + width, width)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, edges.size - 2)
    weights = np.gradient(time)
    totals = np.bincount(index, weights * values, edges.size - 1)
    spans = np.bincount(index, weights, edges.size - 1)
    keep = spans > 0
    return totals[keep] / spans[keep]


def pump_current(state, voc, r_out, v_foot, v_knee, v_soft):
    """Pump output current at a footer gate level and VOUT, the model's own equation."""
    gate, vout = state
    # A trial step of the fit can take v_knee through zero, where exp overflows harmlessly.
    with np.errstate(over="ignore"):
        overdrive = v_soft * np.logaddexp(0.0, (gate - v_foot) / v_soft)
        strength = 1.0 - np.exp(-overdrive / v_knee)
    return strength * np.clip(voc - vout, 0.0, None) / r_out


def free_run_fit(time, vin, vout, ipump, power, gate, drain):
    """Pump, footer and input-power parameters of the free run.

    The footer gate first follows VIN on the start footer's pull-up, with a lag. Once VOUT
    can drive the run level, ctl takes the gate over and holds it low, near its foot on
    some corners and at NEG on others, until the run level has climbed back to VIN. The
    hold is kept as its length and mean gate level. The pump current is fitted against the
    gate level and VOUT over the whole run, the run level as a line in VOUT after the hold,
    and the input power by P_in = P_TANK + E_PUMP * I_out while the tank runs.
    """
    time, vin, vout, ipump, power, gate, drain = (np.asarray(a, float) for a in (time, vin, vout, ipump, power, gate, drain))
    if time.size < 100:
        raise ModelError("the free run holds too few points")
    amplitude_grid, amplitude = tank.envelope(time, drain)
    vin, vout, ipump, power, gate = (bin_means(time, a) for a in (vin, vout, ipump, power, gate))
    time = bin_means(time, time)
    started = time >= SETTLE
    if np.count_nonzero(started) < 10:
        raise ModelError("the free run ends before the tank settles")
    vin_fit = float(np.median(vin[started]))

    # find the hand-over: the gate reaches VIN on the pull-up, then leaves it
    pulled = np.flatnonzero(gate >= PULLED_SHARE * vin)
    if not pulled.size:
        raise ModelError("the footer gate never reaches VIN")
    later = np.arange(time.size) > pulled[0]
    moved = np.flatnonzero(later & (np.abs(gate - vin) > HANDOVER_SHARE * vin))
    if not moved.size:
        raise ModelError("the footer gate never leaves VIN")
    handover = moved[0]
    before = time < time[handover]
    tau_pullup = max(float(np.trapezoid(vin[before] - gate[before], time[before])) / vin_fit, 0.0)

    # ctl holds the gate low until the run level has climbed back to VIN
    back = np.flatnonzero((np.arange(time.size) >= handover) & (gate >= PULLED_SHARE * vin))
    if not back.size:
        raise ModelError("the footer gate never climbs back to VIN after the hand-over")
    released = back[0]
    held = float(np.mean(gate[handover:released])) if released > handover else float(gate[handover])
    run_window = time > time[released] + HANDOVER_MARGIN
    if np.ptp(vout[run_window]) < 0.2:
        raise ModelError("the run level spans less than 0.2 V of VOUT")
    fg_slope, fg_offset = line_fit(vout[run_window], gate[run_window])

    # pump against the gate level and VOUT
    try:
        fitted, _ = optimize.curve_fit(pump_current, (gate[started], vout[started]), ipump[started],
                                       p0=(15 * vin_fit, 10e3, 0.1, 0.2, 0.01),
                                       bounds=([vin_fit, 100, -0.5, 0.01, 1e-4], [50 * vin_fit, 1e6, 0.5, 2, 0.05]),
                                       max_nfev=20000)
    except (RuntimeError, optimize.OptimizeWarning) as error:
        raise ModelError(f"the pump fit failed: {error}") from error
    voc, r_out, v_foot, v_knee, v_soft = (float(value) for value in fitted)
    if r_out <= 0 or v_knee <= 0 or v_soft <= 0:
        raise ModelError("the pump fit has no physical solution")
    residual = ipump[started] - pump_current((gate[started], vout[started]), *fitted)

    # input power against pump current while the tank runs
    running = started & (power > RUNNING_SHARE * np.median(power[started]))
    e_pump, p_tank = line_fit(ipump[running], power[running])

    # primary amplitude per volt of input at the run level
    steady = amplitude_grid > time[released] + HANDOVER_MARGIN
    amp_per_v = float(np.median(amplitude[steady])) / vin_fit
    return {
        "VIN_FIT": vin_fit,
        "PUMP_VOC": voc,
        "PUMP_R_OUT": r_out,
        "PUMP_V_FOOT": v_foot,
        "PUMP_V_KNEE": v_knee,
        "PUMP_V_SOFT": v_soft,
        "PUMP_FIT_RMS": float(np.sqrt(np.mean(residual ** 2))),
        "V_HANDOVER": float(vout[handover]),
        "T_HANDOVER": float(time[released] - time[handover]) * 1e9,
        "TAU_PULLUP": tau_pullup * 1e9,
        "FG_HELD": held,
        "FG_SLOPE": fg_slope,
        "FG_OFFSET": fg_offset,
        "P_TANK": p_tank,
        "E_PUMP": e_pump,
        "OSC_AMP_PER_V": amp_per_v,
    }


def decay_time(time, drain, fall, span=60e-9, window=osc_restart.ENVELOPE_WINDOW):
    """Time from the footer's fall until the tank envelope is below 10% of its value there."""
    grid, envelope = tank.envelope(time, drain, window)
    at_fall = np.interp(fall, grid, envelope)
    later = np.flatnonzero((grid >= fall + window) & (grid < fall + span) & (envelope < 0.1 * at_fall))
    if at_fall <= 0 or not later.size:
        raise ModelError(f"the burst ending at {fall:.4g} s never rings down")
    # the trailing window lags the envelope by about its own width
    return float(grid[later[0]] - fall - window)


def restart_fit(plot):
    """Burst envelope, stopped current, the control's own current and what each burst costs, from osc_restart."""
    figures = osc_restart.measure(plot)
    time = plot["time"]
    found = osc_restart.bursts(time, plot["v(fgb)"], plot["v(ckin)"])
    decays = [decay_time(time, plot["v(dp)"], fall) for _, _, fall in found]

    # control current between bursts, over the quiet part of the long gap
    gap_end = found[-1][2] + osc_restart.STOP_GAP
    control = osc_restart.mean(time, plot["i(vctl)"], gap_end - 10e-6, gap_end)

    # input energy and footer gate charge of each whole burst period
    power = plot["v(vin)"] * -plot["i(vin)"]
    energy = [osc_restart.integral(time, power, enable, enable + osc_restart.PERIOD) for enable, _, _ in found]
    gate, delay = [], []
    for enable, _, _ in found:
        inside = (time >= enable) & (time <= enable + osc_restart.PERIOD)
        since = time[inside] - enable
        excess = plot["i(vctl)"][inside] - control
        gate.append(float(np.trapezoid(excess, since)))
        delay.append(float(np.trapezoid(excess * since, since)) / gate[-1] if gate[-1] > 0 else 0.0)
    return {
        "OSC_TAU_ON": figures["t90_ns"] / np.log(10),
        "OSC_TAU_OFF": float(np.mean(decays)) * 1e9 / np.log(10),
        "I_STOP": figures["i_stop_ua"] * 1e-6,
        "I_CTL": control,
        "E_BURST": float(np.mean(energy)),
        "Q_GATE": float(np.mean(gate)),
        "TAU_GATE": float(np.mean(delay)) * 1e9,
        "T_BURST": float(np.mean([fall - rise for _, rise, fall in found])),
        "VOUT": float(np.mean(plot["v(vout)"])),
        "VIN": float(np.median(plot["v(vin)"])),
    }


def model_burst(params, length, vout, vin, step=0.1e-9):
    """Tank energy and pump charge of one burst period by the model's own equations."""
    time = np.arange(0, osc_restart.PERIOD, step)
    tau_on = params["OSC_TAU_ON"] * 1e-9
    tau_off = params["OSC_TAU_OFF"] * 1e-9
    rising = 1 - np.exp(-np.minimum(time, length) / tau_on)
    envelope = np.where(time < length, rising, rising * np.exp(-(time - length) / tau_off))
    gate = params["FG_SLOPE"] * vout + params["FG_OFFSET"]
    voc = params["PUMP_VOC"] * vin / params["VIN_FIT"]
    current = envelope * pump_current((gate, vout), voc, params["PUMP_R_OUT"], params["PUMP_V_FOOT"],
                                      params["PUMP_V_KNEE"], params["PUMP_V_SOFT"])
    tank = envelope * params["P_TANK"] * (vin / params["VIN_FIT"]) ** 2
    return float(np.trapezoid(tank, time)), float(np.trapezoid(current, time))


def params_text(params):
    """Parameter overrides for the model's instance, one per line."""
    lines = ["// weirboost model parameters, written by measure/model.py from the block simulations of one corner"]
    lines += [f".{name}({value:.6g})," for name, value in params.items()]
    lines[-1] = lines[-1].rstrip(",")
    return "\n".join(lines) + "\n"


def cold_start(vdd, load):
    """Stimulus of a cold start: the input steps from 0 to vdd in 100 ns."""
    return [(0.0, 0.0, load), (100.0, vdd, load)]


def run_model(folder, params, stimulus, stop_ns=RECORD_NS, sample_ns=SAMPLE_NS, name="model"):
    """Compile the model with the parameters and record it under a stimulus of (ns, V, A) points."""
    (folder / "weirboost_params.svh").write_text(params_text(params))
    (folder / f"{name}_stimulus.txt").write_text("".join(f"{t:.6g} {v:.6g} {i:.6g}\n" for t, v, i in stimulus))
    executable = folder / "weirboost_model.vvp"
    command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(executable)] + [str(s) for s in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stdout}{result.stderr}")
    print(f"model: running the real-number record {name} over {stop_ns / 1000:g} us", flush=True)
    result = subprocess.run(["vvp", "-n", executable.name, f"+stimulus={name}_stimulus.txt",
                             f"+record={name}_record.txt", f"+stop_ns={stop_ns:g}", f"+sample_ns={sample_ns:g}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / f"{name}_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "finished" not in result.stdout:
        raise ModelError(f"the model run failed, see {name}_run.log")
    return read_record(folder / f"{name}_record.txt")


def read_record(path):
    """Columns of a model record by name; logic columns read x as 0."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise ModelError(f"{path} holds no samples")
    names = lines[0].split()
    rows = [line.replace("x", "0").replace("z", "0").split() for line in lines[1:]]
    try:
        values = np.array(rows, float)
    except ValueError as error:
        raise ModelError(f"{path}: unreadable sample") from error
    if values.shape[1] != len(names):
        raise ModelError(f"{path}: {values.shape[1]} columns for {len(names)} names")
    record = {name: values[:, index] for index, name in enumerate(names)}
    record["time"] = record.pop("time_ns") * 1e-9
    return record


def agreement(model_time, transistor_time):
    if transistor_time <= 0:
        raise ModelError("the transistor run gave no time to regulation")
    return abs(model_time - transistor_time) / transistor_time * 100.0


class Corner:
    """Run folder, header, netlist and supplies of one corner of a command bench."""

    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.name = os.environ.get("SIGNOFF_CORNER", "?")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vreg = float(os.environ["SIGNOFF_VREG"])

    def run(self, name, deck, vdd=None):
        params = {"vdd": self.vdd if vdd is None else vdd, "vreg": self.vreg, "iload": LOAD}
        return simulate(self.folder, name, compose(deck, self.header, self.netlist, params))

    def figures(self, name, deck, names):
        return require(parse_figures(self.run(name, deck)), names, name)


def free_run_params(corner, vdd=None, name="free_run"):
    corner.run(name, FREE_RUN_DECK, vdd)
    # the deck always writes free_run.raw, so keep each run's file under its own name
    raw = corner.folder / f"{name}.raw"
    (corner.folder / "free_run.raw").replace(raw)
    plot = rawfile.read(raw)
    # The model has one footer gate. The higher of the two gates stands for it: FGS on the
    # pull-up until FGB, driven from VOUT, passes the input.
    gate = np.maximum(plot["v(fgs)"], plot["v(fgb)"])
    return free_run_fit(plot["time"], plot["v(vin)"], plot["v(vout)"], -plot["i(vpump)"],
                        plot["v(vin)"] * -plot["i(vin)"], gate, plot["v(dp)"])


def fit_blocks(corner):
    """Every model parameter from the block simulations of one corner."""

    # free run: pump, footer and input power
    params = free_run_params(corner)

    # bursts on a charged reservoir
    corner.run("osc_restart", RESTART_DECK)
    burst = restart_fit(rawfile.read(corner.folder / "osc_restart.raw"))

    # power-good detector, divider and reservoir
    trip_up, hysteresis, delay, pg_current = corner.figures("pg", PG_DECK, ["trip_up_v", "hyst_mv", "delay_ns", "i_static_ua"])
    fb, divider_current = corner.figures("vdiv", VDIV_DECK, ["fb_v", "i_div_na"])
    (reservoir,) = corner.figures("cres", CAPACITANCE_DECK, ["c_res_pf"])

    # comparator: offset, trim step and current from the trim deck, decision delay
    trim_log = simulate(corner.folder, "cmp_trim", cmp_trim.deck_text(corner.header, corner.netlist, corner.vreg))
    cmp_trim.check_log(trim_log)
    trim_figures = cmp_trim.parse_figures(trim_log)
    offset = cmp_trim.bracket_offset(trim_figures, "before", -0.08, 0.08)
    full = cmp_trim.bracket_offset(trim_figures, "full", -0.15, 0.15)
    plot = rawfile.read(corner.folder / cmp_trim.RAW_NAME)
    cmp_current = cmp_trim.supply_current(plot, cmp_trim.CLOCK_DELAY + 2 * cmp_trim.PERIOD,
                                          cmp_trim.CLOCK_DELAY + 8 * cmp_trim.PERIOD)
    (decide,) = corner.figures("cmp_delay", DELAY_DECK, ["t_decide_ns"])

    params.update({
        "STEP_NS": STEP_NS,
        "R_SOURCE": R_SOURCE,
        "OSC_T_DELAY": 0.0,
        "OSC_TAU_ON": burst["OSC_TAU_ON"],
        "OSC_TAU_OFF": burst["OSC_TAU_OFF"],
        "I_STOP": burst["I_STOP"],
        "Q_GATE": burst["Q_GATE"],
        "TAU_GATE": burst["TAU_GATE"],
        "C_RES": reservoir * 1e-12 + LOAD_CAP,
        "R_LOAD": R_LOAD,
        "R_DIV": 1.70 / (divider_current * 1e-9),
        "I_OWN": burst["I_CTL"] + cmp_current + pg_current * 1e-6,
        "DIV_RATIO": fb / V_TRIP,
        "CMP_OFFSET": offset,
        "CMP_STEP": abs(full - offset) / cmp_trim.FULL_SCALE,
        "CMP_T_DECIDE": decide,
        "PG_TRIP_UP": trip_up,
        "PG_TRIP_DOWN": trip_up - hysteresis * 1e-3,
        "PG_T_DELAY": delay,
        "T_STALL": T_STALL_NS,
    })

    # what a burst costs beyond the steady terms: the tank's start and the gate's precharge from VIN
    tank, charge = model_burst(params, burst["T_BURST"], burst["VOUT"], burst["VIN"])
    params["E_START"] = burst["E_BURST"] - tank - params["E_PUMP"] * charge
    return params


def regulated_band(record, settle=BAND_SETTLE):
    """Least, greatest and mean VOUT from settle after calibration ends to the end of a record."""
    done = np.flatnonzero(record["done"] > 0.5)
    if not done.size:
        raise ModelError("calibration never finished in the model record")
    start = record["time"][done[0]] + settle
    if record["time"][-1] < start + 10e-6:
        raise ModelError("the model record ends too soon after calibration")
    return top.window_stats(record["time"], record["vout"], start)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(arguments)
    corner = Corner()
    print(f"model: corner {corner.name}, {corner.vdd:g} V input, {LOAD * 1e6:g} uA load", flush=True)

    # parameters from the blocks
    params = fit_blocks(corner)
    fit_rms = params.pop("PUMP_FIT_RMS")
    for name, value in params.items():
        print(f"model: {name} = {value:.6g}")
    print(f"pump_fit_rms_ua = {fit_rms * 1e6:.3f}")

    # real-number cold start, and the band that it settles into
    record = run_model(corner.folder, params, cold_start(corner.vdd, LOAD))
    vmin, vmax, vavg = regulated_band(record)
    print(f"vout_min_model_v = {vmin:.4f}")
    print(f"vout_max_model_v = {vmax:.4f}")
    print(f"vout_avg_model_v = {vavg:.4f}")

    # transistor cold start over the first 16 us of the record
    corner.run("top", TOP_DECK)
    plot = rawfile.read(corner.folder / "model_top.raw")
    early = record["time"] <= plot["time"][-1]
    # The record holds DONE as 0 or 1, and the top measurement reads it at the bridges' 1.7 V level.
    try:
        t_model = top.regulation_time(record["time"][early], record["vout"][early], record["done"][early] * 1.7)
        t_transistors = top.regulation_time(plot["time"], plot["v(vout)"], plot["v(xdut.done)"])
    except top.MeasureError as error:
        print(f"model: time to regulation not measured: {error}", file=sys.stderr)
        return 0
    print(f"t_reg_model_us = {t_model * 1e6:.4f}")
    print(f"t_reg_tran_us = {t_transistors * 1e6:.4f}")
    print(f"t_reg_err_pct = {agreement(t_model, t_transistors):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, cmp_trim.BenchError, rawfile.RawError, top.MeasureError, osc_restart.MeasureError,
            KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
