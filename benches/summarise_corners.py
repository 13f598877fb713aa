#!/usr/bin/env python3
"""Whole-array run record at every corner"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_corners import BACKGROUNDS, corners  # noqa: E402
from summarise_tt import FIGURES, figures, ngspice_status  # noqa: E402


def main():
    build, record = Path(sys.argv[1]), Path(sys.argv[2])
    sources = {c["name"]: (build / c["name"] / "source").read_text().strip() for c in corners()
               if (build / c["name"] / "source").exists()}
    rows = []
    missing = failed = 0
    for corner in corners():
        name = corner["name"]
        for background in BACKGROUNDS:
            log = build / name / f"{background}.log"
            if not log.exists():
                missing += 1
                rows.append(f"| {name} | {sources.get(name, 'unknown')} | {background} | {' | '.join(['not run'] * len(FIGURES))} | not run | not run | NOT RUN |")
                print(f"summarise_corners: {name} {background}: not run")
                continue
            values, status = figures(log)
            spice = ngspice_status(build / name / background)
            ok = spice == "0" and status.get("measure") == "0" and values.get("errors") == "0"
            failed += not ok
            cells = [values.get(figure, "none") for figure in FIGURES]
            rows.append(f"| {name} | {sources.get(name, 'unknown')} | {background} | {' | '.join(cells)} | {spice} | {status.get('measure', 'missing')} | {'pass' if ok else 'FAIL'} |")
            print(f"summarise_corners: {name} {background}: {'pass' if ok else 'FAIL'}")

    conditions = ", ".join(f"{c['name']} ({c['process']}, {c['vdd']} V, {c['temp']} C, rppd {c.get('res', 'typ')})" for c in corners())
    text = [
        "# make corners",
        "",
        "Written by `benches/summarise_corners.py` at the end of `make corners`.",
        "",
        f"Whole macro with the array and slices extracted by make pex, the rest schematic, at every corner of `signoff/khaps.toml`: {conditions}. The source column names",
        "the commit whose netlists each corner's decks read.",
        "Each background is written into all 64 words and read back, one ngspice deck each, from an array that",
        "starts at the complement. Access time is timed only where Q toggles, so the solid backgrounds time only",
        "their first read.",
        "",
        f"{len(rows) - missing - failed} decks passed, {failed} failed and {missing} were not run.",
        "",
        "| Corner | Source | Background | Errors | Access (ns) | Split (mV) | Energy per read (pJ) | ngspice exit | measure exit | Result |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
    ]
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(text))
    print(f"summarise_corners: wrote {record}")
    return 1 if failed or missing else 0


if __name__ == "__main__":
    sys.exit(main())
