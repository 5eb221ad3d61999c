"""Comparator trim search"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import rawfile

SEARCH_SUPPLY = 1.05
PERIOD = 250e-9
CLOCK_DELAY = 20e-9
BITS = (3, 2, 1, 0)
FULL_SCALE = 15
RAW_NAME = "cmp_trim.raw"
FIGURE = re.compile(r"^figure\s+(\w+)\s*=\s*(\S+)")
FAILURES = ("timestep too small", "singular matrix", "no such vector", "error:", "failed", "aborted")

# Cap the step of each decision run at 2 ns instead of the 0.2 ns print step. The
# truncation control still resolves the clock edge, and the quiet wait before the
# read took most of the points.
MAX_STEP = 2e-9


class BenchError(Exception):
    pass


def temperature_line(temp):
    """Control line that sets the temperature after a reset, which restores the corner's own."""
    return "" if temp is None else f"option temp={temp:g}\n"


def temperature_name(temp):
    return "the corner's temperature" if temp is None else f"{temp:g} C"


def phase_temperatures(search_temp, use_temp, corner_temp):
    """Temperatures that the search and the residual must set, None where the corner's own applies."""
    def differing(temp):
        return None if temp is None or temp == corner_temp else temp
    return differing(search_temp), differing(use_temp)


def decision_block(threshold, stop, read_at, temp=None):
    """Control lines that leave the latched BELOW level in $decision."""
    return f"""reset
{temperature_line(temp)}tran 0.2n {stop:.4g} 0 {MAX_STEP:.4g}
meas tran level find v(below) at={read_at:.4g}
if level > {threshold:.4g}
  set decision = 1
else
  set decision = 0
end
"""


def bisect_block(name, low, high, steps, threshold, stop, read_at, temp=None):
    """Control lines that bisect the input difference where BELOW flips."""
    decide = decision_block(threshold, stop, read_at, temp)
    return f"""set low = {low:.6g}
set high = {high:.6g}
repeat {steps}
let middle = ($low + $high) / 2
set vmid = "$&middle"
alterparam vdiff = $vmid
{decide}if $decision = 1
  set low = "$vmid"
else
  set high = "$vmid"
end
end
echo "figure {name}_low = $low"
echo "figure {name}_high = $high"
"""


def code_lines(t4, bits, done):
    lines = [f"alterparam t4 = {t4}", f"alterparam done = {done}"]
    lines += [f"alterparam t{bit} = {value}" for bit, value in bits.items()]
    return "\n".join(lines) + "\n"


def deck_text(header, netlist, vreg, fixtures=(), search_temp=None, use_temp=None):
    # read the latch late in the first high phase; the operating point is the reset state
    stop = CLOCK_DELAY + PERIOD / 2 + 5e-9
    read_at = CLOCK_DELAY + PERIOD / 2 - 5e-9
    search_threshold = SEARCH_SUPPLY / 2
    use_threshold = vreg / 2
    zero = {bit: 0 for bit in BITS}
    full = {bit: 1 for bit in BITS}

    search = f"alterparam vsup = {SEARCH_SUPPLY}\nalterparam cal = 1\n"
    search += code_lines(0, zero, 0)
    search += decision_block(search_threshold, stop, read_at, search_temp)
    search += "set d0 = $decision\nalterparam t4 = $d0\necho \"figure d0 = $d0\"\n"
    for bit in BITS:
        search += f"alterparam t{bit} = 1\n"
        search += decision_block(search_threshold, stop, read_at, search_temp)
        search += f"""if $decision = $d0
  set bit{bit} = 1
else
  set bit{bit} = 0
  alterparam t{bit} = 0
end
echo "figure t{bit} = $bit{bit}"
"""

    untrimmed = f"alterparam cal = 0\nalterparam t4 = 0\nalterparam done = 0\n"
    untrimmed += "".join(f"alterparam t{bit} = 0\n" for bit in BITS)
    untrimmed_search = untrimmed
    untrimmed_search += bisect_block("search", -0.08, 0.08, 10, search_threshold, stop, read_at, search_temp)
    untrimmed_use = f"alterparam vsup = {vreg}\n" + untrimmed
    untrimmed_use += bisect_block("before", -0.08, 0.08, 10, use_threshold, stop, read_at, use_temp)

    trimmed = "alterparam t4 = $d0\nalterparam done = 1\n"
    trimmed += "".join(f"alterparam t{bit} = $bit{bit}\n" for bit in BITS)
    trimmed += bisect_block("after", -0.02, 0.02, 9, use_threshold, stop, read_at, use_temp)

    full_range = code_lines("$d0", full, 0)
    full_range += bisect_block("full", -0.15, 0.15, 11, use_threshold, stop, read_at, use_temp)
    full_range += f"alterparam vsup = {SEARCH_SUPPLY}\n"
    full_range += bisect_block("fullsearch", -0.15, 0.15, 11, search_threshold, stop, read_at, search_temp)
    full_range += f"alterparam vsup = {vreg}\n"

    final = "alterparam t4 = $d0\nalterparam done = 1\n"
    final += "".join(f"alterparam t{bit} = $bit{bit}\n" for bit in BITS)
    final += f"alterparam vdiff = 0\nreset\n{temperature_line(use_temp)}tran 0.2n {CLOCK_DELAY + 8 * PERIOD:.4g}\n"
    final += f"write {RAW_NAME} v(below) i(vsup)\n"

    fixture_lines = "".join(f".include {fixture}\n" for fixture in fixtures)
    title = f"cmp_trim: trim search at {SEARCH_SUPPLY} V, residual offset at {vreg} V"
    if search_temp is not None or use_temp is not None:
        title += f", search at {temperature_name(search_temp)}, residual at {temperature_name(use_temp)}"
    return f"""{title}
.include {header}
.include {netlist}
{fixture_lines}
.param vsup={SEARCH_SUPPLY} vdiff=0 cal=1 t0=0 t1=0 t2=0 t3=0 t4=0 done=0
.param logic=1.7

* VOUT behind its wiring, decoupled
vsup supply 0 {{vsup}}
rsup supply vdd 10
csup vdd 0 100p

* clock buffer output at the VOUT level
vclk clock 0 pulse(0 {{vsup}} {CLOCK_DELAY:.4g} 2n 2n 123n {PERIOD:.4g})
rclk clock clk 50

* reference and divided output
vref reference 0 0.6
rref reference inn 1k
vfb divided 0 {{0.6 + vdiff}}
rfb divided fb 1k

* logic bridges
vcal cal 0 {{logic * cal}}
vt0 t0 0 {{logic * t0}}
vt1 t1 0 {{logic * t1}}
vt2 t2 0 {{logic * t2}}
vt3 t3 0 {{logic * t3}}
vt4 t4 0 {{logic * t4}}
vdone done 0 {{logic * done}}

xcal fb inp inn cal vdd 0 calsw
xcmp inp inn clk t0 t1 t2 t3 t4 done below fire vdd 0 cmp
* inputs of the search logic and of the burst gate in ctl
cbelow below 0 2f
cfire fire 0 10f

.control
set num_threads=1
save v(below) i(vsup)

* search through the shorted inputs
{search}
* untrimmed offset at both supplies
{untrimmed_search}
{untrimmed_use}
* trimmed offset
{trimmed}
* full trim range on the search side
{full_range}
* supply current at the trimmed code
{final}
echo "figure finished = 1"
.endc
.end
"""


def parse_figures(text):
    """Figures echoed by the deck, by name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"unreadable figure: {line.strip()}") from error
    return figures


def check_log(text):
    for line in text.splitlines():
        lower = line.lower()
        if any(word in lower for word in FAILURES):
            raise BenchError(f"simulation failed: {line.strip()}")


def bracket_offset(figures, name, low, high):
    """Midpoint of a bisection bracket, in volts; fails when it ran into a limit."""
    try:
        bottom = figures[f"{name}_low"]
        top = figures[f"{name}_high"]
    except KeyError as error:
        raise BenchError(f"bisection {name} printed nothing") from error
    if not bottom < top:
        raise BenchError(f"bisection {name} has an empty bracket")
    width = top - bottom
    if bottom <= low + width or top >= high - width:
        raise BenchError(f"offset {name} lies outside {low} to {high} V")
    return (bottom + top) / 2


def trim_code(figures):
    """Signed code: the magnitude with the sign of T4 (T4 high is positive)."""
    try:
        magnitude = sum(int(figures[f"t{bit}"]) << bit for bit in BITS)
        side = int(figures["d0"])
    except KeyError as error:
        raise BenchError("the search printed no code") from error
    return magnitude if side else -magnitude


def supply_current(plot, start, stop):
    """Mean current drawn from the VOUT source between two times, in amperes."""
    time = rawfile.vector(plot, "time")
    current = -rawfile.vector(plot, "i(vsup)")
    if time[0] > start or time[-1] < stop:
        raise BenchError("supply current window lies outside the run")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise BenchError("too few points in the supply current window")
    grid = np.linspace(start, stop, 20001)
    return float(np.mean(np.interp(grid, time, current)))


def optional_float(text):
    return None if text in (None, "") else float(text)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="comparator trim search")
    parser.add_argument("--fixture", action="append", default=[],
                        help="netlist of a block that drives the core but is not signed off with it")
    parser.add_argument("--search-temp", type=float,
                        default=optional_float(os.environ.get("SIGNOFF_SEARCH_TEMP")),
                        help="temperature of the search in C (default: parameter search_temp, else the corner's)")
    parser.add_argument("--use-temp", type=float,
                        default=optional_float(os.environ.get("SIGNOFF_USE_TEMP")),
                        help="temperature of the residual offset in C (default: parameter use_temp, else the corner's)")
    options = parser.parse_args(arguments)
    directory = Path(os.environ["SIGNOFF_DIR"])
    root = Path.cwd()
    vreg = float(os.environ["SIGNOFF_VREG"])
    deck = directory / "cmp_trim.sp"
    log = directory / "cmp_trim.log"

    # find the fixture netlists
    fixtures = [(root / name).resolve() for name in options.fixture]
    for fixture in fixtures:
        if not fixture.is_file():
            raise BenchError(f"no fixture netlist {fixture}")

    # write and run the deck
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    search_temp, use_temp = phase_temperatures(options.search_temp, options.use_temp, corner_temp)
    deck.write_text(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vreg, fixtures,
                              search_temp, use_temp))
    search_at = corner_temp if search_temp is None else search_temp
    use_at = corner_temp if use_temp is None else use_temp
    print(f"running the trim search in {directory}, search at {search_at:g} C, residual at {use_at:g} C", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    check_log(text)
    figures = parse_figures(text)
    if figures.get("finished") != 1:
        raise BenchError(f"the deck stopped early, see {log}")

    # offsets from the bisections
    search = bracket_offset(figures, "search", -0.08, 0.08)
    before = bracket_offset(figures, "before", -0.08, 0.08)
    after = bracket_offset(figures, "after", -0.02, 0.02)
    full = bracket_offset(figures, "full", -0.15, 0.15)
    full_search = bracket_offset(figures, "fullsearch", -0.15, 0.15)
    code = trim_code(figures)
    step = abs(full - before) / FULL_SCALE

    # supply current over whole clock periods
    plot = rawfile.read(directory / RAW_NAME)
    current = supply_current(plot, CLOCK_DELAY + 2 * PERIOD, CLOCK_DELAY + 8 * PERIOD)

    print(f"offset_before_mv = {abs(before) * 1e3:.3f}")
    print(f"offset_after_mv = {abs(after) * 1e3:.3f}")
    print(f"code = {code}")
    print(f"step_mv = {step * 1e3:.3f}")
    print(f"step_search_mv = {abs(full_search - search) / FULL_SCALE * 1e3:.3f}")
    print(f"range_mv = {abs(full - before) * 1e3:.2f}")
    print(f"supply_shift_mv = {(before - search) * 1e3:.3f}")
    print(f"ivdd_ua = {current * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, rawfile.RawError, KeyError, OSError) as error:
        print(f"cmp_trim: {error}", file=sys.stderr)
        sys.exit(1)
