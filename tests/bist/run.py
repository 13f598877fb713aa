#!/usr/bin/env python3
"""March C- controller bench and reset test"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONTROLLER = ROOT / "rtl" / "march_c.sv"
MODEL = ROOT / "model" / "khaps.sv"
BENCH_DIR = ROOT / "tests" / "bist"
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


def fail(message):
    print(f"bist: {message}", file=sys.stderr)
    sys.exit(1)


def simulate(name, sources, top, figure, work):
    """Compile and run one bench in Icarus, and return the one figure that it prints."""
    binary = work / f"{name}.vvp"
    log = work / f"{name}.log"

    # Compile
    print(f"bist: compiling {name}", flush=True)
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(binary)]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"iverilog failed on {name}:\n{result.stdout}{result.stderr}")

    # Run
    print(f"bist: running {name}", flush=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"vvp exited {result.returncode} on {name}, see {log}")

    # Report progress and read the figure
    values = []
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == figure:
            values.append(int(match.group(2)))
        else:
            print(f"  {line}", flush=True)
    if len(values) != 1:
        fail(f"{name} printed {figure} {len(values)} times, see {log}")
    return values[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bist")))
    args = parser.parse_args()

    # Check tools and sources
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    for source in (CONTROLLER, MODEL):
        if not source.is_file():
            fail(f"{source.relative_to(ROOT)} is missing")
    args.work = args.work.resolve()
    args.work.mkdir(parents=True, exist_ok=True)

    errors = simulate("march_c_bench", [BENCH_DIR / "march_c_bench.sv", CONTROLLER, MODEL],
                      "march_c_bench", "errors", args.work)
    unknown = simulate("reset_bench", [BENCH_DIR / "reset_bench.sv", CONTROLLER],
                       "reset_bench", "unknown_outputs", args.work)

    print(f"errors = {errors}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
