#!/usr/bin/env python3
"""Tool CPU time by bench"""

import os
import re
import signal
import statistics
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")
RUN = re.compile(r"build/signoff/([^/]+)/spec/([^/]+)/([^/ ]+)")
FAULT = re.compile(r"build/signoff/([^/]+)/faults/([^/ ]+)")
TOOLS = {"openroad", "yosys", "iverilog", "vvp", "klayout", "magic", "netgen"}
PERIOD_S = 2.0


def sample(seen, root):
    for pid in os.listdir("/proc"):
        if not pid.isdigit():
            continue
        try:
            # count only runs inside this checkout, not other simulations on the machine
            cwd = os.readlink(f"/proc/{pid}/cwd")
            if not cwd.startswith(root):
                continue
            with open(f"/proc/{pid}/cmdline", "rb") as handle:
                command = handle.read().replace(b"\0", b" ").decode(errors="replace")
            name = os.path.basename(command.split(" ", 1)[0])
            if name != "ngspice" and name not in TOOLS:
                continue
            with open(f"/proc/{pid}/stat") as handle:
                fields = handle.read().rsplit(")", 1)[1].split()
        except OSError:
            continue
        # utime and stime are the 12th and 13th fields after the command name
        cpu = (int(fields[11]) + int(fields[12])) / TICK
        where = cwd + "/ " + command
        run, fault = RUN.search(where), FAULT.search(where)
        if name != "ngspice":
            key = ("tool", name, pid)
        elif run:
            key = run.groups()
        elif fault:
            key = (fault.group(1), "planted fault " + fault.group(2)[:40], pid)
        else:
            key = ("other", command[:60], pid)
        seen[(pid, key)] = cpu


def report(seen, path):
    runs = {}
    for (pid, (config, bench, name)), cpu in seen.items():
        runs.setdefault((config, bench), []).append(cpu)
    lines = ["| Configuration | Bench | Runs | Median CPU (s) | Most CPU (s) | Sum (s) |", "|---|---|---|---|---|---|"]
    total = 0.0
    for (config, bench), values in sorted(runs.items(), key=lambda item: -sum(item[1])):
        total += sum(values)
        lines.append(f"| {config} | {bench} | {len(values)} | {statistics.median(values):.1f} | "
                     f"{max(values):.1f} | {sum(values):.0f} |")
    lines.append(f"\nCPU of the sampled processes in all: {total:.0f} s, sampled every {PERIOD_S:g} s")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


def main():
    path = sys.argv[1]
    root = os.getcwd()
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    print(f"cpu_sample: sampling ngspice and the layout and logic tools every {PERIOD_S:g} s into {path}", flush=True)
    while not stop:
        sample(seen, root)
        time.sleep(PERIOD_S)
    report(seen, path)


if __name__ == "__main__":
    main()
