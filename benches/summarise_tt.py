#!/usr/bin/env python3
"""Typical whole-array run record"""

import sys
from pathlib import Path

BACKGROUNDS = ("zeros", "ones", "checker", "inverse")
FIGURES = ("errors", "access_ns", "split_mv", "energy_pj")


def figures(log):
    values, status = {}, {}
    for line in log.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            values[name] = value
        elif line.startswith("measure exit"):
            status["measure"] = line.split()[-1]
    return values, status


def ngspice_status(folder):
    log = folder / "ngspice.log"
    lines = [line for line in log.read_text().splitlines() if line.startswith("ngspice exit")] if log.exists() else []
    return lines[-1].split()[-1] if lines else "missing"


def main():
    build, record = Path(sys.argv[1]), Path(sys.argv[2])
    commit = (build / "source").read_text().strip()
    rows = []
    failed = False
    for background in BACKGROUNDS:
        log = build / f"{background}.log"
        values, status = figures(log) if log.exists() else ({}, {"measure": "missing"})
        spice = ngspice_status(build / background)
        ok = spice == "0" and status.get("measure") == "0" and values.get("errors") == "0"
        failed |= not ok
        cells = [values.get(name, "none") for name in FIGURES]
        rows.append(f"| {background} | {' | '.join(cells)} | {spice} | {status.get('measure', 'missing')} | {'pass' if ok else 'FAIL'} |")
        print(f"summarise_tt: {background}: {'pass' if ok else 'FAIL'}")

    text = [
        "# make tt",
        "",
        "Written by `benches/summarise_tt.py` at the end of `make tt`.",
        "",
        f"Whole macro with the array and slices extracted by make pex, the rest schematic, typical corner (tt, 1.2 V, 27 C), source `{commit}`. Each background is written",
        "into all 64 words and read back, one ngspice deck each. The array starts at the complement, which the reset",
        "read of word 0 puts on Q. Access time is timed only where Q toggles, so the solid backgrounds time only",
        "their first read.",
        "",
        "| Background | Errors | Access (ns) | Split (mV) | Energy per read (pJ) | ngspice exit | measure exit | Result |",
        "|---|---|---|---|---|---|---|---|",
        *rows,
        "",
    ]
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(text))
    print(f"summarise_tt: wrote {record}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
