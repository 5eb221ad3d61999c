#!/usr/bin/env python3
"""Noise of the comparator and the divider"""

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import cmp_trim, rawfile

BOLTZMANN = 1.380649e-23
COMMON_MODE = 0.6
LOW_FREQUENCY = 1.0
SWEEP = "dec 20 1 10g"
CLOCK_DELAY = 20e-9
DIFFERENCE = 1e-3
POLY_TOLERANCE = 0.1
BALANCE_LIMIT = 1e-3
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


class NoiseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vreg: float
    res: str
    cap: str


# the locked corners, with the VOUT at which the offset rows are judged
CORNERS = {
    "tt": Corner("tt", "tt", 27, 1.50, "typical", "typical"),
    "ss_cold": Corner("ss_cold", "ss", 0, 1.40, "high", "high"),
    "ff_hot": Corner("ff_hot", "ff", 70, 1.70, "low", "low"),
}


def header_text(corner, kit=KIT):
    """Model lines of one corner, in the order of the signoff run decks, mismatch off."""
    parameters = {"typical": "nom", "high": "high", "low": "low"}
    continuous = kit / "continuous"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{corner.process}.spice",
        f".include {continuous}/parameters_res_{parameters[corner.res]}.spice",
        f".include {continuous}/parameters_cap_{parameters[corner.cap]}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{name}.spice")
    rescap = f"res_{corner.res}__cap_{corner.cap}"
    lines += [
        f".include {kit}/corners/{corner.process}.spice",
        f".include {kit}/corners/{corner.process}/specialized_cells.spice",
        f".include {kit}/rescap/{rescap}.spice",
        f".include {kit}/rescap/{rescap}__lin.spice",
        f".temp {corner.temp:g}",
    ]
    return "\n".join(lines) + "\n"


def comparator_bench(corner, clock):
    """Core with its bench loads; INP is driven from vfb, whose DC level is set by vdiff."""
    return f"""* VOUT behind its wiring, decoupled
vsup supply 0 {corner.vreg:g}
rsup supply vdd 10 noisy=0
csup vdd 0 100p

* clock at the VOUT level
{clock}
rclk clock clk 50 noisy=0

* reference and divided output, bench resistors kept quiet
vref reference 0 {COMMON_MODE:g}
rref reference inn 1k noisy=0
vfb divided 0 dc {{{COMMON_MODE:g} + vdiff}} ac 1
rfb divided inp 1k noisy=0

* trim code zero, search done
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vdone done 0 {corner.vreg:g}

xcmp inp inn clk t0 t1 t2 t3 t4 done below fire vdd 0 cmp
cbelow below 0 2f
cfire fire 0 10f
"""


def cross_pmos(text):
    """Instance names of the regenerative PMOS pair, whose gates are OUTP and OUTN."""
    names = []
    for line in text.splitlines():
        fields = line.lower().split()
        if len(fields) < 6 or not fields[0].startswith("x") or fields[5] != "sky130_fd_pr__pfet_01v8_lvt":
            continue
        drain, gate, source = fields[1:4]
        if {gate, drain} == {"outp", "outn"} and source == "vdd":
            names.append(fields[0])
        elif {gate, source} == {"outp", "outn"} and drain == "vdd":
            names.append(fields[0])
    if len(names) != 2:
        raise NoiseError(f"found {len(names)} regenerative PMOS in the comparator netlist, not 2")
    return names


def frozen_deck(corner, netlist, pmos):
    """Operating point, gain and noise with the clock held high."""
    threshold = f"@m.xcmp.{pmos}.msky130_fd_pr__pfet_01v8_lvt[vth]"
    return f"""cmp frozen in evaluation: {corner.name}, VOUT {corner.vreg:g} V, inputs at {COMMON_MODE:g} V
{header_text(corner)}.include {netlist}
.param vdiff=0

* Start the operating point from a balanced guess, because the latched states are solutions too.
.nodeset v(xcmp.outp)={corner.vreg / 2:.3g} v(xcmp.outn)={corner.vreg / 2:.3g} v(xcmp.xp)=0.1 v(xcmp.xn)=0.1

{comparator_bench(corner, f"vclk clock 0 {corner.vreg:g}")}
.control
set num_threads=1
op
let outp = v(xcmp.outp)
let outn = v(xcmp.outn)
let xp = v(xcmp.xp)
let xn = v(xcmp.xn)
let tail = v(xcmp.tail)
let isup = -i(vsup)
let vthp = abs({threshold})
echo "figure vthp = $&vthp"
echo "figure outp = $&outp"
echo "figure outn = $&outn"
echo "figure xp = $&xp"
echo "figure xn = $&xn"
echo "figure tail = $&tail"
echo "figure isup = $&isup"
ac {SWEEP}
write cmp_ac.raw v(xcmp.outp) v(xcmp.outn)
noise v(xcmp.outp,xcmp.outn) vfb {SWEEP}
setplot previous
write cmp_noise.raw onoise_spectrum inoise_spectrum
echo "figure finished = 1"
.endc
.end
"""


def transient_deck(corner, netlist):
    """One clock edge from the reset state, a small difference on the inputs."""
    period = 250e-9
    clock = f"vclk clock 0 pulse(0 {corner.vreg:g} {CLOCK_DELAY:.4g} 2n 2n 123n {period:.4g})"
    return f"""cmp integration time: {corner.name}, VOUT {corner.vreg:g} V, inputs at {COMMON_MODE:g} V
{header_text(corner)}.include {netlist}
.param vdiff={DIFFERENCE:g}

{comparator_bench(corner, clock)}
.control
set num_threads=1
tran 10p {CLOCK_DELAY + 40e-9:.4g} 0 20p
write cmp_tran.raw v(clk) v(xcmp.outp) v(xcmp.outn)
echo "figure finished = 1"
.endc
.end
"""


def divider_deck(corner, netlist):
    """Operating point, output impedance at FB and noise at FB, VOUT behind 10 ohm."""
    return f"""vdiv noise at FB: {corner.name}, VOUT {corner.vreg:g} V
{header_text(corner)}.include {netlist}

* VOUT behind its wiring
vsup supply 0 dc {corner.vreg:g} ac 0
rsup supply vout 10 noisy=0
xdiv vout fb 0 vdiv

* probe of the output impedance, open at DC
iprobe 0 fb dc 0 ac 1

.control
set num_threads=1
op
let fb = v(fb)
let isup = -i(vsup)
echo "figure fb = $&fb"
echo "figure isup = $&isup"
ac {SWEEP}
write vdiv_ac.raw v(fb)
noise v(fb) vsup {SWEEP}
setplot previous
write vdiv_noise.raw onoise_spectrum
echo "figure finished = 1"
.endc
.end
"""


def parse_figures(text):
    """Figures echoed by a deck, by name, read as the trim bench reads them."""
    try:
        return cmp_trim.parse_figures(text)
    except cmp_trim.BenchError as error:
        raise NoiseError(str(error)) from error


def check_log(text):
    try:
        cmp_trim.check_log(text)
    except cmp_trim.BenchError as error:
        raise NoiseError(str(error)) from error


def run_deck(directory, name, text, wanted):
    """Write and run one deck, and return its figures; every name in wanted must be printed."""
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)
    # Keep the run settings of the signoff decks, since the kit needs the hsa behaviour.
    (directory / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                          "set numdgt=10\nset ngbehavior=hsa\n")
    print(f"noise: running {deck}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise NoiseError(f"ngspice exited with {result.returncode}, see {log}")
    check_log(output)
    figures = parse_figures(output)
    if figures.get("finished") != 1:
        raise NoiseError(f"{name} stopped early, see {log}")
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise NoiseError(f"{name} printed no {', '.join(missing)}, see {log}")
    for key, value in figures.items():
        if not np.isfinite(value):
            raise NoiseError(f"{name} printed {key} = {value}, see {log}")
    return figures


def spectrum(plot, name):
    """Frequency and magnitude of one vector of a noise or ac plot."""
    frequency = np.real(rawfile.vector(plot, "frequency"))
    values = np.abs(rawfile.vector(plot, name))
    check_spectrum(frequency, values)
    return frequency, values


def check_spectrum(frequency, values):
    if frequency.size < 2 or frequency.shape != values.shape:
        raise NoiseError("the spectrum is empty or its vectors differ in length")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(values)):
        raise NoiseError("the spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("the frequencies do not rise from above zero")


def band_rms(frequency, density, low, high):
    """RMS of a noise density (per root hertz) over low to high, integrated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    check_spectrum(frequency, density)
    if np.any(density < 0):
        raise NoiseError("the noise density is negative")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise NoiseError(f"the band {low:g} to {high:g} Hz lies outside the sweep "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")

    # Integrate each interval as a power law, which is exact for the slopes of a noise spectrum.
    log_frequency = np.log(frequency)
    power = np.maximum(density, 1e-300) ** 2
    inside = (frequency > low) & (frequency < high)
    edges = np.log([low, high])
    edge_power = np.exp(np.interp(edges, log_frequency, np.log(power)))
    points = np.exp(np.concatenate(([edges[0]], log_frequency[inside], [edges[1]])))
    values = np.concatenate(([edge_power[0]], power[inside], [edge_power[1]]))
    return float(np.sqrt(np.sum(power_law_areas(points, values))))


def power_law_areas(frequency, power):
    """Area under the power law through each pair of neighbouring points."""
    ratio = frequency[1:] / frequency[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    flat = np.abs(slope + 1) < 1e-9
    exponent = np.where(flat, 1.0, slope + 1)
    areas = power[:-1] * frequency[:-1] * (ratio ** exponent - 1) / exponent
    return np.where(flat, power[:-1] * frequency[:-1] * np.log(ratio), areas)


def crossing_time(time, signal, level, after, falling):
    """First time after a given time at which the signal crosses a level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.shape != signal.shape:
        raise NoiseError("the waveform is empty or its vectors differ in length")
    if not np.all(np.isfinite(signal)):
        raise NoiseError("the waveform holds a value that is not finite")
    above = signal > level
    if falling:
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        direction = "falls" if falling else "rises"
        raise NoiseError(f"the waveform never {direction} through {level:g} V after {after * 1e9:.2f} ns")
    index = edges[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def noise_bandwidth(t_int):
    """Noise bandwidth of a rectangular integration window of length t_int."""
    if not t_int > 0:
        raise NoiseError(f"integration time {t_int:g} s is not positive")
    return 1.0 / (2.0 * t_int)


def show(name, value, scale=1.0, digits=4):
    print(f"{name} = {value * scale:.{digits}g}", flush=True)


def comparator(corner, netlist, directory):
    """Input-referred noise of the frozen core, in volts, and the integration time."""
    # freeze the core in evaluation and find its trip point
    pmos = cross_pmos(Path(netlist).read_text())[0]
    frozen = run_deck(directory, "cmp_frozen", frozen_deck(corner, netlist, pmos),
                      ("outp", "outn", "xp", "xn", "tail", "isup", "vthp"))
    show(f"{corner.name}_cmp_outp_v", frozen["outp"])
    show(f"{corner.name}_cmp_outn_v", frozen["outn"])
    show(f"{corner.name}_cmp_xp_v", frozen["xp"])
    show(f"{corner.name}_cmp_tail_v", frozen["tail"])
    show(f"{corner.name}_cmp_isup_ua", frozen["isup"], 1e6)
    show(f"{corner.name}_cmp_vthp_v", frozen["vthp"])
    if abs(frozen["outp"] - frozen["outn"]) > BALANCE_LIMIT or abs(frozen["xp"] - frozen["xn"]) > BALANCE_LIMIT:
        raise NoiseError("the operating point left its balance, so the core is not at its trip")

    # Integration ends when the outputs have fallen by a PMOS threshold and regeneration starts.
    run_deck(directory, "cmp_tran", transient_deck(corner, netlist), ())
    wave = rawfile.read(directory / "cmp_tran.raw")
    time = np.real(rawfile.vector(wave, "time"))
    clock = np.real(rawfile.vector(wave, "v(clk)"))
    middle = (np.real(rawfile.vector(wave, "v(xcmp.outp)")) + np.real(rawfile.vector(wave, "v(xcmp.outn)"))) / 2
    edge = crossing_time(time, clock, corner.vreg / 2, 0.0, falling=False)
    t_int = crossing_time(time, middle, corner.vreg - frozen["vthp"], edge, falling=True) - edge
    bandwidth = noise_bandwidth(t_int)
    show(f"{corner.name}_cmp_t_int_ns", t_int, 1e9)
    show(f"{corner.name}_noise_bandwidth_mhz", bandwidth, 1e-6)

    # gain and output noise at the same point
    ac = rawfile.read(directory / "cmp_ac.raw")
    frequency = np.real(rawfile.vector(ac, "frequency"))
    gain = np.abs(rawfile.vector(ac, "v(xcmp.outp)") - rawfile.vector(ac, "v(xcmp.outn)"))
    noise_frequency, output = spectrum(rawfile.read(directory / "cmp_noise.raw"), "onoise_spectrum")
    _, reported = spectrum(rawfile.read(directory / "cmp_noise.raw"), "inoise_spectrum")
    if frequency.shape != noise_frequency.shape or not np.allclose(frequency, noise_frequency, rtol=1e-9):
        raise NoiseError("the ac and noise sweeps differ")
    if np.any(gain <= 0):
        raise NoiseError("the gain vanishes in the sweep")
    referred = output / gain
    # ngspice refers its own input noise by the same gain, so the two must agree
    mismatch = np.max(np.abs(referred / reported - 1))
    if mismatch > 0.01:
        raise NoiseError(f"input noise from the ac gain differs from ngspice's by {mismatch:.1%}")

    show(f"{corner.name}_cmp_gain_1mhz", float(np.interp(6.0, np.log10(frequency), gain)))
    show(f"{corner.name}_cmp_input_density_nv", float(np.interp(6.0, np.log10(frequency), referred)), 1e9)
    output_rms = band_rms(noise_frequency, output, LOW_FREQUENCY, bandwidth)
    input_rms = band_rms(noise_frequency, referred, LOW_FREQUENCY, bandwidth)
    show(f"{corner.name}_cmp_output_noise_uv", output_rms, 1e6)
    show(f"{corner.name}_cmp_input_noise_uv", input_rms, 1e6)
    return input_rms, t_int, bandwidth


def divider(corner, netlist, directory, bandwidth):
    """Noise at FB in volts, from .noise and from the output impedance, and their ratio."""
    figures = run_deck(directory, "vdiv_noise", divider_deck(corner, netlist), ("fb", "isup"))
    fb = figures["fb"]
    current = figures["isup"]
    show(f"{corner.name}_vdiv_fb_v", fb)
    show(f"{corner.name}_vdiv_current_na", current, 1e9)
    ratio = fb / corner.vreg
    if abs(ratio - 12 / 29) > 0.01:
        raise NoiseError(f"FB is {ratio:.4f} of VOUT, not 12/29: a false operating point of the poly resistors")

    # Nyquist: a passive network at one temperature has 4kT Re(Z) at its port.
    kelvin = corner.temp + 273.15
    ac = rawfile.read(directory / "vdiv_ac.raw")
    frequency = np.real(rawfile.vector(ac, "frequency"))
    resistance = np.real(rawfile.vector(ac, "v(fb)"))
    if np.any(resistance <= 0):
        raise NoiseError("the real part of the impedance at FB is not positive")
    nyquist = np.sqrt(4 * BOLTZMANN * kelvin * resistance)

    # noise that ngspice gives the kit resistors
    noise_frequency, simulated = spectrum(rawfile.read(directory / "vdiv_noise.raw"), "onoise_spectrum")
    if frequency.shape != noise_frequency.shape or not np.allclose(frequency, noise_frequency, rtol=1e-9):
        raise NoiseError("the ac and noise sweeps differ")
    expected = (corner.vreg - fb) * fb / (corner.vreg * current)
    if abs(resistance[0] / expected - 1) > 0.05:
        raise NoiseError(f"the impedance at FB is {resistance[0]:.4g} ohm at {frequency[0]:g} Hz, "
                         f"where the operating point gives {expected:.4g} ohm")
    poly_ratio = (simulated[0] / nyquist[0]) ** 2
    show(f"{corner.name}_vdiv_resistance_mohm", resistance[0], 1e-6)
    show(f"{corner.name}_vdiv_noise_ratio", poly_ratio)

    simulated_rms = band_rms(noise_frequency, simulated, LOW_FREQUENCY, bandwidth)
    nyquist_rms = band_rms(frequency, nyquist, LOW_FREQUENCY, bandwidth)
    show(f"{corner.name}_vdiv_noise_sim_uv", simulated_rms, 1e6)
    show(f"{corner.name}_vdiv_noise_nyquist_uv", nyquist_rms, 1e6)
    return simulated_rms, nyquist_rms, poly_ratio


def table_text(command, kind, results):
    lines = [
        f"<!-- written by measure/noise.py: {command} -->",
        f"| Corner | VOUT (V) | t_int (ns) | Band (MHz) | Comparator, input-referred, {kind} (uV rms) "
        "| Divider at FB from 4kT Re(Z), schematic (uV rms) | Divider at FB from .noise (uV rms) "
        "| .noise / 4kT Re(Z) at 1 Hz |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, (corner, cmp_rms, t_int, bandwidth, fb_sim, fb_nyquist, ratio) in results.items():
        lines.append(f"| {name} | {corner.vreg:.2f} | {t_int * 1e9:.3f} | {bandwidth * 1e-6:.1f} | {cmp_rms * 1e6:.1f} "
                     f"| {fb_nyquist * 1e6:.1f} | {fb_sim * 1e6:.2f} | {ratio:.2g} |")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="noise of the comparator and the divider")
    parser.add_argument("--cmp", default="build/extracted/cmp.spice", help="netlist of the comparator core")
    parser.add_argument("--kind", choices=("extracted", "schematic"), default="extracted",
                        help="what the comparator netlist is")
    parser.add_argument("--vdiv", default="build/xschem/vdiv.spice", help="netlist of the divider")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--out", default="build/noise", help="folder for decks, logs and raw files")
    parser.add_argument("--table", help="Markdown table of the results to write")
    options = parser.parse_args(arguments)

    names = [name for name in options.corners.split(",") if name]
    unknown = [name for name in names if name not in CORNERS]
    if unknown or not names:
        raise NoiseError(f"unknown corners {', '.join(unknown) or '(none)'}; known: {', '.join(CORNERS)}")
    cmp_netlist = Path(options.cmp).resolve()
    vdiv_netlist = Path(options.vdiv).resolve()
    for netlist in (cmp_netlist, vdiv_netlist):
        if not netlist.is_file():
            raise NoiseError(f"no netlist {netlist}")
    print(f"noise: comparator from {options.cmp} ({options.kind}), divider from {options.vdiv} (schematic)")

    results = {}
    for name in names:
        corner = CORNERS[name]
        directory = Path(options.out) / name
        directory.mkdir(parents=True, exist_ok=True)
        print(f"noise: corner {name}, VOUT {corner.vreg:g} V, {corner.temp:g} C", flush=True)
        cmp_rms, t_int, bandwidth = comparator(corner, cmp_netlist, directory)
        fb_sim, fb_nyquist, ratio = divider(corner, vdiv_netlist, directory, bandwidth)
        results[name] = (corner, cmp_rms, t_int, bandwidth, fb_sim, fb_nyquist, ratio)

    if options.table:
        command = "python3 -m measure.noise " + " ".join(arguments if arguments is not None else sys.argv[1:])
        Path(options.table).parent.mkdir(parents=True, exist_ok=True)
        Path(options.table).write_text(table_text(command, options.kind, results))
        print(f"noise: wrote {options.table}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, rawfile.RawError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
