#!/usr/bin/env python3
"""Whole-array decks at every corner"""

import argparse
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gen_macro  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/khaps.limits.toml"
BACKGROUNDS = ("zeros", "ones", "checker", "inverse")


def corners():
    return tomllib.loads(LIMITS.read_text())["corner"]


def at_corner(text, corner):
    """Swap the typical header lines of a standalone deck for the corner's"""
    swaps = {
        "mos_tt": f"mos_{corner['process']}",
        "res_typ": f"res_{corner.get('res', 'typ')}",
        ".temp 27": f".temp {corner['temp']}",
        ".param vdd=1.2": f".param vdd={corner['vdd']}",
    }
    lines = text.splitlines()
    for old, new in swaps.items():
        hits = [k for k, line in enumerate(lines) if line.endswith(old) or line == old]
        if len(hits) != 1:
            raise SystemExit(f"gen_corners: expected one line ending in '{old}', found {len(hits)}")
        lines[hits[0]] = lines[hits[0]][: len(lines[hits[0]]) - len(old)] + new
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="one subfolder a corner is written below it")
    args = parser.parse_args()

    # copy the netlists, so that a run of several hours reads one version of them
    top = Path(args.folder).resolve()
    netlists = top / "spice"
    netlists.mkdir(parents=True, exist_ok=True)
    for source in sorted((ROOT / "spice").glob("*.sp")):
        shutil.copy(source, netlists / source.name)
    for name in gen_macro.DRAWN:
        shutil.copy(gen_macro.EXTRACTED / f"{name}.spice", netlists / f"{name}.spice")
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()

    for corner in corners():
        folder = top / corner["name"]
        for background in BACKGROUNDS:
            cycles = gen_macro.background_cycles(background)
            # start each cell at the opposite of what will be written
            start = lambda r, c, b=background: 1 - ((gen_macro.word(b, (r << 2) | (c & 3)) >> (c >> 2)) & 1)
            title = f"Khaps whole array, {background} background, corner {corner['name']}"
            text = at_corner(gen_macro.deck(title, cycles, start, standalone=True,
                                             settings=gen_macro.SETTINGS["macro"]), corner)
            text = text.replace(f"{ROOT}/spice/", f"{netlists}/").replace(f"{gen_macro.EXTRACTED}/", f"{netlists}/")
            table = gen_macro.vectors(cycles, background in ("checker", "inverse"))
            gen_macro.write(folder, background, text, table)
        (folder / "source").write_text(commit + "\n")


if __name__ == "__main__":
    main()
