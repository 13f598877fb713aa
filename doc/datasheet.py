#!/usr/bin/env python3
"""Khaps datasheet writer"""

import argparse
import csv
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "runs"
DOC = ROOT / "doc"
LIMITS = ["signoff/khaps.limits.toml", "signoff/khaps.toml", "signoff/colslice.limits.toml", "signoff/array.toml",
          "signoff/testslice.toml"]
CONFIGS = ["khaps", "colslice", "array", "testslice"]
ALONE = {"colslice": ", slice alone", "array": ", array alone", "testslice": ", test layout"}
CORNERS = ["tt", "ss", "ff", "sf", "fs"]

# what each bench simulates, for the tag of its figures
SOURCE = {"macro": "extracted array and slice", "address": "extracted array and slice",
          "standby": "extracted array and slice", "standby_settled": "extracted array and slice",
          "offset": "extracted slice", "noise": "extracted slice (.noise estimate)",
          "mc_rw": "extracted slice, array lumped from its extraction", "array_read": "extracted array",
          "testslice_rw": "extracted test layout", "model": "model", "bist": "model", "flow": "routed controller",
          "retention": "extracted array and slice", "retention_clk": "extracted array and slice",
          "wake": "extracted array and slice", "retention_margin": "schematic cell"}
SOURCE_OF_ROW = {"model_agreement": "model against extracted array and slice", "split_ceiling": "extracted slice"}
WHERE = {"bist": "no corner", "flow": "slow and fast Liberty, 5 % derate"}

PORTS = [("CLK", "input", "Clock. The rising edge samples every input."),
         ("CE", "input", "Chip enable, active high. With CE low the cycle is idle and Q holds."),
         ("WE", "input", "Write enable, active high. Low with CE high is a read."),
         ("A5 to A0", "input", "Address. A5 to A2 select the row, A1 and A0 the column in each slice."),
         ("D3 to D0", "input", "Write data."),
         ("RET", "input", "Retention, active high, a level. While it is high no cycle starts, every other input is "
          "ignored, every cell keeps its data, and Q is low."),
         ("Q3 to Q0", "output", "Read data, held until the next read. Q does not change in write or idle cycles."),
         ("VDD, VSS", "supply", "One supply, 1.08 to 1.32 V.")]


def fail(message):
    raise SystemExit(f"datasheet: error: {message}")


def read_csv(path):
    if not path.is_file():
        fail(f"{path} is missing; run make record on a checkout that ran signoff first")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def rows_of_spec():
    """Every row of the locked limits and the project's configuration, in file order"""
    rows = []
    for name in LIMITS:
        data = tomllib.loads((ROOT / name).read_text())
        config = next((c for c in CONFIGS[1:] if f"/{c}." in name), "khaps")
        for row in data.get("spec", []):
            rows.append(dict(row, config=config))
    return rows


def worst(row, values):
    """The figure that sits closest to the row's bound, with where it was taken"""
    if not values:
        return None
    if "max" in row and "min" in row:
        return max(values, key=lambda v: abs(v[0]))
    if "max" in row:
        return max(values, key=lambda v: v[0])
    return min(values, key=lambda v: v[0])


def margin(row, figure):
    if "max" in row and "min" in row:
        return min(row["max"] - figure, figure - row["min"])
    if "max" in row:
        return row["max"] - figure
    return figure - row["min"]


def limit_text(row):
    unit = row.get("unit", "")
    if "max" in row and "min" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "max" in row:
        return f"at most {row['max']:g} {unit}"
    return f"at least {row['min']:g} {unit}"


def spec_table(values, verdict_lines):
    status = {}
    for line in verdict_lines:
        match = re.match(r"(\w+) spec (\w+) (\w+):", line)
        if match:
            status[(match.group(1), match.group(2))] = match.group(3)
    out = ["| Row | Limit | Figure | Margin | Where | From | Result |", "|---|---|---|---|---|---|---|"]
    for row in rows_of_spec():
        found = [(float(v["value"]), v["where"]) for v in values[row["config"]] if v["row"] == row["name"]]
        bench = row["figure"].split(".")[0]
        source = SOURCE_OF_ROW.get(row["name"], SOURCE.get(bench, "?"))
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        name += ALONE.get(row["config"], "")
        result = status.get((row["config"], row["name"]), "not run")
        picked = worst(row, found)
        if picked is None:
            out.append(f"| {name} | {limit_text(row)} | not measured | | | {source} | {result} |")
            continue
        figure, where = picked
        where = WHERE.get(bench, where)
        if row.get("stretch"):
            result = "stretch, met" if margin(row, figure) >= 0 else "stretch, missed"
        out.append(f"| {name} | {limit_text(row)} | {figure:.4g} {row.get('unit', '')} | "
                   f"{margin(row, figure):.3g} | {where} | {source} | {result} |")
    return out


def access_plot(values, path):
    """Access time at 1.08 V for every corner and both temperatures"""
    table = {}
    for v in values["khaps"]:
        if v["row"] == "access":
            corner, temp = re.match(r"(\w+) temp=(\S+)", v["where"]).groups()
            table[(corner, float(temp))] = float(v["value"])
    if len(table) != 2 * len(CORNERS):
        fail(f"access holds {len(table)} figures, not {2 * len(CORNERS)}")
    x = np.arange(len(CORNERS))
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for offset, temp in ((-0.18, -40.0), (0.18, 85.0)):
        axes.bar(x + offset, [table[(c, temp)] for c in CORNERS], 0.34, label=f"{temp:g} C")
    axes.axhline(5.0, color="k", linewidth=1)
    axes.axhline(4.0, color="k", linewidth=1, linestyle="--")
    axes.text(len(CORNERS) - 0.5, 5.02, "limit", ha="right", va="bottom", fontsize=8)
    axes.text(len(CORNERS) - 0.5, 4.02, "stretch", ha="right", va="bottom", fontsize=8)
    axes.set_xticks(x, CORNERS)
    axes.set_ylabel("clock to Q (ns)")
    axes.set_ylim(0, 5.5)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return table


def offset_plot(path):
    """Histogram of each corner's offset samples"""
    samples = {}
    for row in read_csv(RUNS / "signoff" / "khaps_offset_samples.csv"):
        samples.setdefault(row["corner"], []).append(float(row["vos_mv"]))
    if sorted(samples) != sorted(CORNERS) or any(len(s) != 100 for s in samples.values()):
        fail("the offset record does not hold 100 samples at every corner")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    bins = np.arange(-20, 20.5, 2)
    axes.hist([samples[c] for c in CORNERS], bins=bins, label=CORNERS, histtype="step", linewidth=1.2)
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return {c: (np.mean(s), np.std(s, ddof=1)) for c, s in samples.items()}


def bias_runs(out):
    """Simulate the far word's read at the slowest and fastest corners, with the tail currents probed"""
    traces = {}
    for corner in ("ss", "ff"):
        folder = out / f"bias_{corner}"
        print(f"datasheet: bias at the replica crossing, {corner}")
        run = subprocess.run(["signoff", "sim", "benches/datasheet.toml", "bias", "--corner", corner,
                              "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
        data = folder / "spec" / "bias" / corner / "bias.txt"
        figures = dict(re.findall(r"\b(lead_ns|tail1_pct|tail2_pct)=([-0-9.e+]+)", run.stdout))
        if run.returncode or not data.is_file() or len(figures) != 3:
            fail(f"signoff sim of the bias deck at {corner} failed:\n{run.stdout}{run.stderr}")
        columns = np.loadtxt(data)
        time = columns[:, 0] * 1e9
        pae = columns[:, 1]
        # time the plot from pae at mid-rail in the last read
        start = time[(time > time[-1] - 11) & (pae > pae.max() / 2)][0]
        traces[corner] = {"time": time - start, "tail1": columns[:, 3], "tail2": columns[:, 5],
                          "lead_ns": float(figures["lead_ns"]), "tail1_pct": float(figures["tail1_pct"]),
                          "tail2_pct": float(figures["tail2_pct"])}
    return traces


def bias_plot(traces, path):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharey=True)
    for axis, corner in zip(axes, ("ss", "ff")):
        trace = traces[corner]
        inside = (trace["time"] > -0.2) & (trace["time"] < 2.0)
        for node in ("tail1", "tail2"):
            axis.plot(trace["time"][inside], trace[node][inside], label=f"{node} current", linewidth=1)
        axis.axvline(trace["lead_ns"], color="grey", linestyle=":", label="replica crossing")
        axis.axhspan(0.95, 1.05, color="grey", alpha=0.15)
        axis.set_title({"ss": "ss, 1.08 V, -40 C", "ff": "ff, 1.32 V, 85 C"}[corner], fontsize=9)
        axis.set_xlabel("time from pae (ns)")
    axes[0].set_ylabel("of the final current")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def standby_runs(out):
    """Normal standby after a read, the retention state and vssa in it at every corner, without mismatch; the
    whole macro's retention operating point does not converge at ss, -40 C, which leaves that current out"""
    found = {}
    for corner in CORNERS:
        folder = out / f"standby_{corner}"
        print(f"datasheet: standby and retention at {corner}")
        run = subprocess.run(["signoff", "sim", "benches/datasheet.toml", "standby", "retention", "retention_vssa",
                              "--corner", corner, "--samples", "0", "--out", str(folder)], cwd=ROOT,
                             capture_output=True, text=True)
        figures = {}
        # the vssa row runs at both ends of the temperature range, the others at the corner itself
        for bench, point, name in (("standby", "", "leak_ua"), ("retention_vssa", " temp=-40", "vssa_mv"),
                                   ("retention_vssa", " temp=85", "vssa_mv"), ("retention", "", "leak_ua")):
            line = re.search(rf"^{bench} {corner}{point}: (.*)$", run.stdout, re.MULTILINE)
            value = re.search(rf"\b{name}=([-0-9.e+]+)", line.group(1)) if line else None
            if value is not None:
                figures[f"{bench}{point}.{name}"] = float(value.group(1))
            elif bench != "retention" or not line or "operating point" not in line.group(1):
                fail(f"signoff sim of standby and retention at {corner} printed no {bench}{point} {name}:\n"
                     f"{run.stdout}{run.stderr}")
        found[corner] = figures
    return found


def retention_plot(found, path):
    figure, (current, level) = plt.subplots(1, 2, figsize=(7, 3.0), dpi=100)
    x = np.arange(len(CORNERS))
    current.bar(x - 0.2, [found[c]["standby.leak_ua"] for c in CORNERS], 0.4, label="normal standby")
    current.bar(x + 0.2, [found[c].get("retention.leak_ua", np.nan) for c in CORNERS], 0.4, label="retention")
    current.set_yscale("log")
    current.set_ylabel("supply and input current (uA)")
    current.legend(fontsize=7)
    level.bar(x - 0.2, [found[c]["retention_vssa temp=-40.vssa_mv"] for c in CORNERS], 0.4, label="-40 C")
    level.bar(x + 0.2, [found[c]["retention_vssa temp=85.vssa_mv"] for c in CORNERS], 0.4, label="85 C")
    level.axhline(450, color="grey", linestyle="--", label="ceiling")
    level.axhline(250, color="grey", linestyle=":", label="floor at ff")
    level.set_ylabel("vssa in retention (mV)")
    level.legend(fontsize=7)
    for axis in (current, level):
        axis.set_xticks(x, CORNERS)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def record_source(name):
    """Source commit or commits that a make record names"""
    path = RUNS / name
    if not path.is_file():
        return "not recorded"
    commits = sorted({word for word in re.findall(r"\b[0-9a-f]{7}\b", path.read_text())
                      if re.search("[a-f]", word) and re.search("[0-9]", word)})
    return ", ".join(commits) if commits else "see the record"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "datasheet")
    args = parser.parse_args()
    args.build.mkdir(parents=True, exist_ok=True)

    verdicts = (RUNS / "signoff" / "verdicts.txt")
    if not verdicts.is_file():
        fail(f"{verdicts} is missing; run make record first")
    verdict_lines = verdicts.read_text().splitlines()
    commit = verdict_lines[0].split()[1]
    values = {name: read_csv(RUNS / "signoff" / f"{name}_values.csv") for name in CONFIGS}

    print("datasheet: plots")
    access = access_plot(values, DOC / "datasheet_access.png")
    offsets = offset_plot(DOC / "datasheet_offset.png")
    traces = bias_runs(args.build)
    bias_plot(traces, DOC / "datasheet_bias.png")
    standby = standby_runs(args.build)
    retention_plot(standby, DOC / "datasheet_retention.png")
    source = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()

    figures = {}
    for name in CONFIGS:
        figures.update({row["figure"]: float(row["value"]) for row in read_csv(RUNS / "signoff" / f"{name}_figures.csv")})
    area = figures.get("colslice.area_um2")
    array_area = figures.get("array.area_um2")
    test_area = figures.get("testslice.area_um2")
    noise = [(float(v["value"]), v["where"]) for v in values["khaps"] if v["row"] == "noise"]
    lines = ["# Khaps datasheet", "",
             "Generated by `doc/datasheet.py` (`make datasheet`) from the records in `runs/`. Edit the script or "
             "rerun the records, not this file.", "",
             "Khaps is a 64-word by 4-bit synchronous single-port SRAM macro on IHP SG13G2, the retention RAM "
             "of a microcontroller. A read returns its data in the same 10 ns cycle. The array is 16 by 16 6T "
             "cells, and each data bit has its own column slice with a pre-amplified latch sense amplifier, timed by "
             "a replica bitline.", "",
             f"The figures come from `signoff run` on commit `{commit}` (`runs/signoff/`), whose verdict lines are "
             "in `runs/signoff/verdicts.txt`. A figure tagged extracted array and slice was simulated with the drawn "
             "array and column slices from their extracted netlists (capacitance only) and the rest of the macro "
             "from its schematic with estimated control wires. `mc_rw` keeps schematic cells for row 15 and column 15 "
             "and lumps the rest of the array with the wire capacitance of its extraction. A figure tagged model "
             "comes from the real-number SystemVerilog model.", "",
             "## Ports", "", "| Port | Direction | Function |", "|---|---|---|"]
    lines += [f"| {a} | {b} | {c} |" for a, b, c in PORTS]
    lines += ["", "## Timing", "",
              "| Parameter | Min | Max | Unit |", "|---|---|---|---|",
              "| Clock period | 10 | | ns |",
              "| Setup of CE, WE, A, D before the rising clock edge | 1.0 | | ns |",
              "| Hold of CE, WE, A, D after the rising clock edge | 0.5 | | ns |",
              f"| Clock to Q valid at 1.08 V, 20 fF load | | 5.0 (worst figure {max(access.values()):.2f}) | ns |",
              "| RET rising after the rising edge of the last access, which an idle cycle follows | 10 | | ns |",
              "| RET falling to the first rising edge of an access (t_wake) | 10 | | ns |",
              "", "## Operating range", "",
              "| Parameter | Min | Max | Unit |", "|---|---|---|---|",
              "| Supply VDD | 1.08 | 1.32 | V |", "| Temperature | -40 | 85 | C |", "",
              "The sign-off corners are tt (1.2 V, 27 C), ss and sf (1.08 V, -40 C), ff and fs (1.32 V, 85 C), "
              "with the rppd resistors at wcs for ss and bcs for ff. Rows taken at 1.08 V are run at both -40 and "
              "85 C at every process corner.", "",
              "## Specification rows", "",
              "Margin is in the row's unit, positive where the row is met. Where gives the corner of the figure "
              "shown, which is the one closest to the limit.", ""]
    lines += spec_table(values, verdict_lines)

    lines += ["", "## Access time", "",
              f"![Access time at 1.08 V over the corners](datasheet_access.png)", "",
              f"Clock to Q at 1.08 V into 20 fF, `macro` bench, extracted array and slice, signoff run of `{commit}`. The "
              "solid line is the 5.0 ns limit and the dashed line the 4.0 ns stretch.", "",
              "## Sense offset", "",
              "![Offset samples at every corner](datasheet_offset.png)", "",
              f"Input-referred offset of the extracted slice, 100 fixed-seed samples at each corner, `offset` "
              f"bench, signoff run of `{commit}`.", "",
              "| Corner | Mean (mV) | Sigma (mV) |", "|---|---|---|"]
    lines += [f"| {c} | {offsets[c][0]:.2f} | {offsets[c][1]:.2f} |" for c in CORNERS]
    lines += ["", "The input-referred noise of the biased preamplifier is an estimate from `.noise`, because "
              "ngspice has no periodic noise analysis and its devices are silent in transient.", "",
              "| Corner | Noise (mV rms) |", "|---|---|"]
    lines += [f"| {where} | {value:.3f} |" for value, where in noise]

    missing = [c for c in CORNERS if "retention.leak_ua" not in standby[c]]
    lines += ["", "## Retention", "",
              "With RET high the periphery's supply vddp is switched off behind a header, the cells' source line "
              "vssa rises behind a footer to the level of a diode clamp, and every input, wordline and Q output is "
              "held by always-on gates (`doc/retention.rst`). The table gives the supply current after a read in "
              "normal mode (the `standby` bench's 20 ns window after the clock stops) and in the DC retention state "
              "with every input high (the `retention` bench, the sum over VDD and every input), and vssa in the DC "
              "state of the array and its switches at -40 and 85 C (the `retention_vssa` bench), at every corner "
              "without mismatch, "
              "extracted array and slice, `signoff sim benches/datasheet.toml standby retention retention_vssa "
              f"--corner C --samples 0` on commit `{source}`. "
              + (f"The whole macro's retention operating point was not found at {', '.join(missing)}, where the current "
                 "is left out. " if missing else "")
              + "The retention state is the settled one: after RET rises vssa takes microseconds to settle at ff and "
              "about a millisecond at ss, -40 C, so a short retention at a cold corner saves less.", "",
              "| Corner | Normal standby (uA) | Retention (uA) | vssa at -40 C (mV) | vssa at 85 C (mV) |",
              "|---|---|---|---|---|"]
    for c in CORNERS:
        retained = standby[c].get("retention.leak_ua")
        lines.append(f"| {c} | {standby[c]['standby.leak_ua']:.3f} | "
                     f"{'no operating point' if retained is None else f'{retained:.4f}'} | "
                     f"{standby[c]['retention_vssa temp=-40.vssa_mv']:.0f} | "
                     f"{standby[c]['retention_vssa temp=85.vssa_mv']:.0f} |")
    wake = {}
    for row in values["khaps"]:
        if row["row"] in ("wake_time", "wake_access", "inrush", "inrush_cold"):
            wake.setdefault(row["row"], []).append((float(row["value"]), row["where"]))
    if set(wake) != {"wake_time", "wake_access", "inrush", "inrush_cold"}:
        fail("the records hold no wake_time, wake_access or inrush rows")
    slowest = max(wake["wake_time"])
    lines += ["", "![Standby and retention current, and vssa in retention, over the corners](datasheet_retention.png)",
              "", f"A read may start at the first rising edge at least t_wake after RET falls. In the signoff run of "
              f"`{commit}` (`wake` bench, extracted array and slice, from a start 1 ns before RET falls, with vssa at "
              f"its 450 mV ceiling and vddp not yet collapsed) t_wake is at most {slowest[0]:.2f} ns ({slowest[1]}) "
              f"against the 10 ns limit, the first read after it takes at most {max(wake['wake_access'])[0]:.2f} ns, "
              f"and the supply's peak while the periphery powers up is at most "
              f"{max(wake['inrush'] + wake['inrush_cold'])[0]:.2f} mA. A wake after a longer retention, from a lower "
              "vddp, takes longer than these figures. Use the 10 ns of the timing table.", "",
              "| Point | t_wake (ns) | First read access (ns) |", "|---|---|---|"]
    access_at = dict((where, value) for value, where in wake["wake_access"])
    lines += [f"| {where} | {value:.2f} | {access_at.get(where, float('nan')):.2f} |"
              for value, where in sorted(wake["wake_time"], key=lambda item: item[1])]

    lines += ["", "## Layout", ""]
    if None in (area, array_area, test_area):
        fail("the records hold no colslice.area_um2, array.area_um2 or testslice.area_um2")
    lines += [f"The drawn column slice is {area:.1f} um2 (`colslice.area_um2`) and the drawn array, 16 by 16 "
              f"cells with the replica row and column, {array_area:.1f} um2 (`array.area_um2`), in the signoff run "
              f"of `{commit}`. The bitcell is 2.60 by 2.18 um (5.668 um2), drawn from plain shapes under the kit's "
              f"logic rules, as `layout/array.py` prints it. The test layout of one slice under its four array "
              f"columns is {test_area:.1f} um2 (`testslice.area_um2`). Area is reported and is not a pass mark.", ""]
    lines += ["![The drawn column slice](colslice.png)", "",
              "Written by `layout/colslice.py`.", "",
              "![The drawn array and a close-up of its cells](array.png)", "",
              "Written by `layout/array.py`.", "",
              "## Stability and start-up", "",
              "No stability or start-up row applies. The preamplifier is open-loop, with no feedback around either "
              "stage, and its bias is a resistor-referenced mirror that pae switches on and off, so it has no "
              "self-biased state to start from. In their place the plot shows the tail currents of the far word's "
              "slice in a read, each against the same unit in a slice biased throughout whose selected pair follows "
              "the read's bitlines. The shaded band is 5 % either side of the final current.", "",
              "![Tail currents after pae at ss and ff](datasheet_bias.png)", "",
              f"`signoff sim benches/datasheet.toml bias --corner ss` and `--corner ff`, extracted array and slice, "
              f"commit `{source}`:", "",
              "| Figure | ss | ff |", "|---|---|---|",
              f"| pae at mid-rail to the replica crossing (ns) | {traces['ss']['lead_ns']:.2f} | "
              f"{traces['ff']['lead_ns']:.2f} |",
              f"| stage-one tail current at the crossing (% of final) | {traces['ss']['tail1_pct']:.1f} | "
              f"{traces['ff']['tail1_pct']:.1f} |",
              f"| stage-two tail current at the crossing (% of final) | {traces['ss']['tail2_pct']:.1f} | "
              f"{traces['ff']['tail2_pct']:.1f} |"]
    lines += ["", "## Records", "",
              "| Record | Command | Source commit |", "|---|---|---|",
              f"| `runs/tt.md` | `make tt` | {record_source('tt.md')} |",
              f"| `runs/corners.md` | `make corners` | {record_source('corners.md')} |",
              f"| `runs/crossings.md` | `make crossings` | {record_source('crossings.md')} |",
              f"| `runs/mc.md` | `make mc` | {record_source('mc.md')} |",
              f"| `runs/signoff/` | `signoff run` on every configuration, `make record` | {commit} |", ""]
    (DOC / "datasheet.md").write_text("\n".join(lines))
    print(f"datasheet: wrote {DOC / 'datasheet.md'} from the run of {commit}")


if __name__ == "__main__":
    sys.exit(main())
