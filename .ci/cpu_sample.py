#!/usr/bin/env python3
"""ngspice CPU time by bench"""

import os
import re
import signal
import statistics
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")
RUN = re.compile(r"build/signoff/([^/]+)/spec/([^/]+)/([^/]+)/")
PERIOD_S = 2.0


def sample(seen, root):
    for pid in os.listdir("/proc"):
        if not pid.isdigit():
            continue
        try:
            # count only runs inside this checkout, not other simulations on the machine
            if not os.readlink(f"/proc/{pid}/cwd").startswith(root):
                continue
            with open(f"/proc/{pid}/cmdline", "rb") as handle:
                command = handle.read().replace(b"\0", b" ").decode(errors="replace")
            if not command.startswith("ngspice"):
                continue
            with open(f"/proc/{pid}/stat") as handle:
                fields = handle.read().rsplit(")", 1)[1].split()
        except OSError:
            continue
        # utime and stime are the 12th and 13th fields after the command name
        cpu = (int(fields[11]) + int(fields[12])) / TICK
        match = RUN.search(command)
        key = (match.group(1), match.group(2), match.group(3)) if match else ("other", command[:60], pid)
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
    lines.append(f"\nngspice CPU in all: {total:.0f} s, sampled every {PERIOD_S:g} s")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


def main():
    path = sys.argv[1]
    root = os.getcwd()
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    print(f"cpu_sample: sampling ngspice every {PERIOD_S:g} s into {path}", flush=True)
    while not stop:
        sample(seen, root)
        time.sleep(PERIOD_S)
    report(seen, path)


if __name__ == "__main__":
    main()
