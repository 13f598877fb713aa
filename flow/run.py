#!/usr/bin/env python3
"""March C- controller through the stock OpenROAD flow"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "march_c"
PERIOD_NS = 10.0
FIGURE = re.compile(r"^figure (\w+) (-?[\d.]+)$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(name, command, log, environment):
    """Run one tool with its output in a log, and stop the script if it fails."""
    print(f"flow: {name}", flush=True)
    start_wall, start_cpu = time.time(), cpu_seconds()
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=WORK, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    print(f"flow: {name} took {time.time() - start_wall:.0f} s, {cpu_seconds() - start_cpu:.0f} CPU-s",
          flush=True)
    if result.returncode != 0:
        fail(f"{name} exited {result.returncode}, see {log}")


def main():
    # Check the tools
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not name the OpenROAD flow scripts")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")

    # Start from an empty folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    environment = dict(os.environ, WORK_HOME=str(WORK), DESIGN_CONFIG=str(FLOW / "config.mk"))
    make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={WORK}"]

    # Synthesis to the final layout
    run("stock flow, synthesis to final layout", make + ["finish"], WORK / "flow.log", environment)

    # Count the detailed router's violations after its last pass
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    route_log = WORK / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    drc_report = reports / "5_route_drc.rpt"
    if not route_log.is_file() or not drc_report.is_file():
        fail(f"{route_log} or {drc_report} is missing")
    counts = ROUTER_COUNT.findall(route_log.read_text())
    if not counts:
        fail(f"{route_log} gives no count of violations")
    route_violations = int(counts[-1])
    if route_violations == 0 and drc_report.stat().st_size > 0:
        fail(f"the router counted no violation but {drc_report} lists some")

    # Time the routed layout at both corners
    variables = subprocess.run(make + ["print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"], cwd=WORK,
                               env=environment, capture_output=True, text=True)
    libraries = dict(re.findall(r"^(SLOW_LIB_FILES|FAST_LIB_FILES): (.+)$", variables.stdout, re.MULTILINE))
    if variables.returncode != 0 or len(libraries) != 2:
        fail(f"the flow did not give its Liberty files:\n{variables.stdout}{variables.stderr}")
    report_environment = dict(environment, RESULTS_DIR=str(results), SDC_FILE=str(FLOW / "march_c.sdc"),
                              **libraries)
    run("timing and antennas at the slow and fast corners",
        ["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")],
        WORK / "report.log", report_environment)

    # Read the figures
    figures = {}
    for line in (WORK / "report.log").read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    needed = ["setup_slow", "setup_fast", "hold_slow", "hold_fast", "antenna"]
    missing = [name for name in needed if name not in figures]
    if missing:
        fail(f"report.log lacks {', '.join(missing)}")
    for name in needed:
        print(f"flow: {name} {figures[name]:g}")

    # Refuse a slack of a whole period, which the timer gives when it finds no path
    idle = [name for name in needed[:4] if figures[name] >= PERIOD_NS]
    if idle:
        fail(f"no path was timed for {', '.join(idle)}")
    print(f"flow: {route_violations} detailed-routing violations, {figures['antenna']:g} antenna violations")
    print(f"flow: {cpu_seconds():.0f} CPU-s in all")

    print(f"route_violations = {route_violations + int(figures['antenna'])}")
    print(f"setup_slack_ns = {min(figures['setup_slow'], figures['setup_fast']):.3f}")
    print(f"hold_slack_ns = {min(figures['hold_slow'], figures['hold_fast']):.3f}")


if __name__ == "__main__":
    main()
