#!/usr/bin/env python3
# trim_sar through the OpenROAD flow

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "trim_sar.sdc"
WORK = ROOT / "build" / "flow"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]

TIMING_TCL = """\
read_db {odb}
define_corners slow fast
read_liberty -corner slow {slow}
read_liberty -corner fast {fast}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
foreach corner {{slow fast}} {{
  puts "corner $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 3
  report_checks -path_delay min -scenes $corner -format slack_only -digits 3
}}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
"""


def orfs(flow_home, *targets, log=None):
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", "NUM_CORES=2", *targets]
    environment = dict(os.environ, TMPDIR="/tmp")
    if log is None:
        return subprocess.run(command, cwd=WORK, env=environment, capture_output=True, text=True)
    with open(log, "a") as stream:
        return subprocess.run(command, cwd=WORK, env=environment, stdout=stream, stderr=subprocess.STDOUT)


def flow_variable(flow_home, name):
    result = orfs(flow_home, f"print-{name}")
    match = re.search(rf"^{name}: (.*)$", result.stdout, re.M)
    if result.returncode or not match or not match.group(1).strip():
        raise RuntimeError(f"the flow does not give {name}")
    return match.group(1).strip()


def run_flow(flow_home):
    log = WORK / "flow.log"
    for stage in STAGES:
        start = time.monotonic()
        print(f"flow: {stage}", flush=True)
        if orfs(flow_home, stage, log=log).returncode:
            tail = log.read_text(errors="replace").splitlines()[-30:]
            print("\n".join(tail))
            raise RuntimeError(f"the flow stopped in {stage}, see build/flow/flow.log")
        print(f"flow: {stage} took {time.monotonic() - start:.0f} s", flush=True)


def read_timing(flow_home, results):
    script = WORK / "timing.tcl"
    script.write_text(TIMING_TCL.format(
        odb=results / "6_final.odb", spef=results / "6_final.spef", sdc=SDC,
        slow=flow_variable(flow_home, "SLOW_LIB_FILES"),
        fast=flow_variable(flow_home, "FAST_LIB_FILES")))
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise RuntimeError(f"no {name} in the flow's results")

    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "2", str(script)],
                            cwd=WORK, capture_output=True, text=True)
    (WORK / "timing.log").write_text(result.stdout + result.stderr)
    if result.returncode or "[ERROR" in result.stdout:
        raise RuntimeError("openroad could not time the final odb, see build/flow/timing.log")

    # keep the per-corner table in the log and take the worst over both corners
    print(result.stdout[result.stdout.find("corner slow"):].rstrip(), flush=True)
    slacks = {}
    for kind in ("max", "min"):
        match = re.search(rf"^worst slack {kind} (-?[0-9.]+)\s*$", result.stdout, re.M)
        if not match:
            raise RuntimeError(f"no worst {kind} slack in build/flow/timing.log")
        slacks[kind] = float(match.group(1))
    return slacks


def read_violations(logs, reports):
    metrics = logs / "5_2_route.json"
    drc = reports / "5_route_drc.rpt"
    if not metrics.is_file() or not drc.is_file():
        raise RuntimeError("no detailed route metrics or DRC report")
    value = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        raise RuntimeError("the detailed route metrics hold no DRC count")

    # check the count against the report that the router wrote
    listed = len(re.findall(r"^\s*violation type:", drc.read_text(errors="replace"), re.M))
    if listed != value:
        raise RuntimeError(f"the DRC report lists {listed} violations and the metrics {value}")
    return value


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("flow: FLOW_HOME is not set", file=sys.stderr)
        return 1

    # start from an empty folder, so no stale report is read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    print(f"flow: trim_sar on sky130hd in {WORK.relative_to(ROOT)}", flush=True)

    try:
        run_flow(flow_home)
        results = Path(flow_variable(flow_home, "RESULTS_DIR"))
        logs = Path(flow_variable(flow_home, "LOG_DIR"))
        reports = Path(flow_variable(flow_home, "REPORTS_DIR"))
        slacks = read_timing(flow_home, results)
        violations = read_violations(logs, reports)
    except (RuntimeError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {slacks['max']:.3f}")
    print(f"hold_slack_ns = {slacks['min']:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
