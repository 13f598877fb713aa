#!/usr/bin/env python3
"""Sign-off run recorder"""

import argparse
import csv
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

CONFIGS = ("khaps", "colslice", "array", "testslice")
# configurations with an offset bench, whose samples are kept
WITH_OFFSET = ("khaps", "colslice")
FIGURE = re.compile(r"^vos_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


def fail(message):
    raise SystemExit(f"record_run: error: {message}")


def commit_of(root):
    """Commit of the checkout that made the run, with -dirty if it had changes"""
    out = subprocess.run(["git", "-C", str(root), "describe", "--always", "--dirty", "--abbrev=7"],
                         capture_output=True, text=True)
    if out.returncode:
        fail(f"{root} is not a git checkout: {out.stderr.strip()}")
    return out.stdout.strip()


def offset_samples(spec):
    """Each sample's offset from its run log, in the order corner, sample"""
    rows = []
    for log in sorted((spec / "offset").glob("*_sample_*/run.log")):
        corner, sample = log.parent.name.rsplit("_sample_", 1)
        found = FIGURE.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            fail(f"{log} holds {len(found)} vos_mv lines, not one")
        try:
            value = float(found[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            fail(f"{log}: vos_mv '{found[0]}' is no finite number")
        rows.append((corner, int(sample), value))
    if not rows:
        fail(f"no offset samples under {spec / 'offset'}")
    return sorted(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("checkout", type=Path, help="root of the checkout whose build/signoff holds the run")
    parser.add_argument("--out", type=Path, default=Path("runs/signoff"))
    args = parser.parse_args()

    commit = commit_of(args.checkout)
    args.out.mkdir(parents=True, exist_ok=True)
    lines = [f"commit {commit}"]
    for name in CONFIGS:
        folder = args.checkout / "build" / "signoff" / name
        for needed in ("report.json", "spec/values.csv"):
            if not (folder / needed).is_file():
                fail(f"{folder / needed} is missing")

        # copy the figures and the verdict
        shutil.copy(folder / "spec" / "values.csv", args.out / f"{name}_values.csv")
        report = json.loads((folder / "report.json").read_text())
        with open(args.out / f"{name}_figures.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["figure", "value"])
            writer.writerows(sorted(report["figures"].items()))
        lines.append(f"{name} {report['verdict']}")
        for check, body in report["checks"].items():
            for item in body.get("items", []):
                status = "open" if item.get("pending") else item["status"]
                lines.append(f"{name} {check} {item['name']} {status}: {item.get('text', '')}")

        # keep each offset sample for the distribution
        if name not in WITH_OFFSET:
            print(f"record_run: {name} {report['verdict']}, figures written")
            continue
        with open(args.out / f"{name}_offset_samples.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["corner", "sample", "vos_mv"])
            writer.writerows(offset_samples(folder / "spec"))
        print(f"record_run: {name} {report['verdict']}, figures and offset samples written")

    (args.out / "verdicts.txt").write_text("\n".join(lines) + "\n")
    print(f"record_run: {args.out} holds the run of {commit}")


if __name__ == "__main__":
    sys.exit(main())
