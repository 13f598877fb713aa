#!/usr/bin/env python3
"""Full mismatch run record"""

import argparse
import math
import re
import sys
from pathlib import Path

TEMPERATURES = {"cold": -40, "hot": 85}
COUNTS = ["fails", "read_fails", "lost_cells", "write_fails"]
ANALOG = ["write_far_ns", "write_ns", "pulse_ns", "write_far_margin_ns", "write_margin_ns", "split_mv", "pre_mv"]
SECTIONS = ["--- signoff", "--- mc", "--- offset", "--- end"]
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class Garbled(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise Garbled(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise Garbled(f"{what} is not finite: {text!r}")
    return value


def figures(lines):
    """Every 'name = number' line of a log, each name with all its values in order"""
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    return found


def once(found, name, where):
    values = found.get(name, [])
    if len(values) != 1:
        raise Garbled(f"{where}: {name} is printed {len(values)} times, not once")
    return number(values[0], f"{where}: {name}")


def parse(path):
    """One sample's result file: its header, the mc figures (None when the run gave none) and the offset"""
    text = path.read_text()
    lines = text.splitlines()
    positions = []
    for marker in SECTIONS:
        if lines.count(marker) != 1:
            raise Garbled(f"{path}: the line {marker!r} appears {lines.count(marker)} times, not once")
        positions.append(lines.index(marker))
    if positions != sorted(positions) or lines[-1] != "--- end" or lines[0] != "mc sample":
        raise Garbled(f"{path}: sections out of order or the file is truncated")

    head = {}
    for line in lines[1:positions[0]]:
        # take the exit status that /usr/bin/time wrote before make mc gave it -q
        exited = re.match(r"^Command exited with non-zero status (\d+)$", line)
        if exited:
            head["time_exit"] = exited.group(1)
            continue
        match = re.match(r"^(seed|temp|pair|source|cpu_s) = (.+)$", line)
        if not match:
            raise Garbled(f"{path}: unread header line {line!r}")
        head[match.group(1)] = match.group(2)
    for key in ("seed", "temp", "pair", "source", "cpu_s"):
        if key not in head:
            raise Garbled(f"{path}: the header lacks {key}")
    seed = int(number(head["seed"], f"{path}: seed"))
    temp = number(head["temp"], f"{path}: temp")
    cpu = head["cpu_s"].split()
    if len(cpu) != 2:
        raise Garbled(f"{path}: cpu_s needs user and system time, not {head['cpu_s']!r}")

    sample = {"path": path, "seed": seed, "temp": temp, "pair": head["pair"], "source": head["source"],
              "cpu_s": number(cpu[0], f"{path}: user time") + number(cpu[1], f"{path}: system time")}
    signoff = lines[positions[0] + 1:positions[1]]
    mc = lines[positions[1] + 1:positions[2]]
    offset = lines[positions[2] + 1:positions[3]]
    if not signoff or not re.match(r"^signoff exit \d+$", signoff[-1]):
        raise Garbled(f"{path}: the signoff section does not end with its exit status")
    sample["exit"] = int(signoff[-1].split()[-1])
    if "time_exit" in head and int(head["time_exit"]) != sample["exit"]:
        raise Garbled(f"{path}: /usr/bin/time gives exit {head['time_exit']}, signoff {sample['exit']}")

    # each run must be the sample's own, at its temperature
    for name, section in (("mc", mc), ("offset", offset)):
        if f".option seed={seed} " not in "\n".join(section[:2]) + " ":
            raise Garbled(f"{path}: the {name} run does not show ngspice seed {seed}")
        if not any(re.match(rf"^\.temp {re.escape(head['temp'])}(\.0)?$", line) for line in section[:2]):
            raise Garbled(f"{path}: the {name} run does not show temperature {head['temp']}")

    found = figures(mc)
    if all(name in found for name in COUNTS + ANALOG):
        sample["mc"] = {name: once(found, name, f"{path} mc") for name in COUNTS + ANALOG}
    elif any(name in found for name in COUNTS + ANALOG):
        missing = [name for name in COUNTS + ANALOG if name not in found]
        sample["mc"] = None
        sample["error"] = f"the mc run stopped before {', '.join(missing)}"
    else:
        sample["mc"] = None
        sample["error"] = "the mc run printed no figure"
    if sample["mc"] is None:
        stop = [line for line in mc if "error" in line.lower()]
        if stop:
            sample["error"] += f" ({stop[0].strip()})"

    found = figures(offset)
    sample["vos_mv"] = once(found, "vos_mv", f"{path} offset") if "vos_mv" in found else None
    return sample


def mean(values):
    return sum(values) / len(values)


def sigma(values):
    """Sample standard deviation"""
    if len(values) < 2:
        return float("nan")
    centre = mean(values)
    return math.sqrt(sum((value - centre) ** 2 for value in values) / (len(values) - 1))


def worst(values, largest):
    """The worst of a figure, the largest or the smallest, whatever the order of the samples"""
    return max(values) if largest else min(values)


def distance(centre, spread, limit=0.0):
    """How many sigmas the mean lies above the failure point"""
    if not spread > 0:
        return float("nan")
    return (centre - limit) / spread


def summary(samples):
    """Figures over the samples of one temperature"""
    done = [s for s in samples if s["mc"] is not None]
    result = {"samples": len(samples), "ran": len(done), "errors": [s for s in samples if s["mc"] is None]}
    result["failing_samples"] = [s["seed"] for s in done if s["mc"]["fails"] > 0]
    for name in COUNTS:
        result[name] = sum(s["mc"][name] for s in done)
    offsets = [s["vos_mv"] for s in samples if s["vos_mv"] is not None]
    result["offsets"] = len(offsets)
    result["vos_mean"] = mean(offsets) if offsets else float("nan")
    result["vos_sigma"] = sigma(offsets) if len(offsets) > 1 else float("nan")
    if not done:
        return result

    def column(name):
        return [s["mc"][name] for s in done]

    for name in ANALOG:
        values = column(name)
        largest = name in ("write_far_ns", "write_ns")
        result[name] = {"worst": worst(values, largest), "mean": mean(values), "sigma": sigma(values)}

    # write: fails when the cell crosses half VDD no earlier than the fall of wp
    for name in ("write_far_margin_ns", "write_margin_ns"):
        figure = result[name]
        figure["sigmas"] = distance(figure["mean"], figure["sigma"])

    # data lines: fail when the split is smaller than the amplifier's offset, both drawn independently
    split = result["split_mv"]
    spread = math.hypot(split["sigma"], result["vos_sigma"])
    split["sigmas"] = distance(split["mean"], spread, abs(result["vos_mean"]))

    # preamplifier output: fails when the split is zero or the wrong way
    pre = result["pre_mv"]
    pre["sigmas"] = distance(pre["mean"], pre["sigma"])
    return result


def load(build, seed_base, pairs):
    """Every expected sample of each temperature: its parsed file, or None when it has not run"""
    expected = [x * 10000 + n for x in range(seed_base * pairs + 1, (seed_base + 1) * pairs + 1) for n in (1, 2)]
    found = {}
    for folder in TEMPERATURES:
        found[folder] = {}
        for seed in expected:
            path = build / folder / f"seed_{seed}.txt"
            sample = parse(path) if path.exists() else None
            if sample is not None:
                if sample["seed"] != seed or sample["temp"] != TEMPERATURES[folder]:
                    raise Garbled(f"{path}: holds seed {sample['seed']} at {sample['temp']:g} C")
            found[folder][seed] = sample
    return expected, found


def text(value, digits=3):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "none"
    return f"{value:.{digits}f}"


def record(expected, found, seed_flag, pairs):
    lines = ["# make mc", "",
             "Written by `benches/summarise_mc.py` from the result files in `build/mc`, the last step of `make mc`.",
             "",
             "The run writes and reads back both values in every cell of row 15 and column 15 (31 cells, the 19 "
             "words 3, 7, ..., 59 and 60 to 63) under fixed-seed mismatch, at ss, 1.08 V, -40 and 85 C. The deck "
             "`benches/mc.sp` is written by `benches/gen_mc.py`. All four column slices are present and extracted "
             "from the drawn layout, and the control, the row decoder, the replica and the 31 cells are transistors. "
             "The other 225 cells, the replica cells held off and the replica decoder's unused outputs are lumped "
             "loads. After one idle cycle and one unjudged read of word 63, every word is written with the "
             "complement of its starting data, all 19 are read back, then every word is written back and read "
             "again, 78 cycles at 100 MHz. Every input holds its value only from 1.0 ns before to 0.5 ns after "
             "the rising edge.", "",
             "Each sample is one `signoff sim benches/mc.toml mc offset --corner ss --at vdd=1.08 --at temp=T "
             "--samples 2 --seed X -j 1` call, which runs two samples, because the command takes no fewer. Sign-off "
             f"gives them ngspice seeds X0001 and X0002, and SEED={seed_flag + 1} runs X from {seed_flag * pairs + 1} "
             f"to {(seed_flag + 1) * pairs}. The same seeds are used at both temperatures. The offset bench "
             "(`benches/offset.sp`) runs in the same call with the same seeds, but on a deck of its own with one "
             "slice, so its mismatch draws are a separate draw with the same seeds, not those of the mc deck's "
             "slices. The call judges the configuration's offset rows on its two offset samples alone, so it exits 1 "
             "when those two lie far apart. The record takes no verdict from that exit and gives the offset sigma "
             "over all samples below. A pair runs again whole on the next `make mc` when either of its samples has no result file, "
             "for example after an interruption. The deck integrates with the trapezoidal rule, trtol 3 and a 1 ns "
             "step ceiling, which `doc/bench_settings.rst` compares with a 10 ps Gear reference.", ""]

    sources = sorted({s["source"] for samples in found.values() for s in samples.values() if s})
    lines += [f"Source commit of the samples: {', '.join(sources) if sources else 'none yet'}.", ""]

    # failures
    summaries = {folder: summary([s for s in found[folder].values() if s]) for folder in TEMPERATURES}
    rows = ["| Temperature | Samples done | Missing | Runs that stopped | Failing samples | Wrong bits read back "
            "| Cells that lost data | Writes that did not flip in the pulse |", "|---|---|---|---|---|---|---|---|"]
    missing_total = 0
    for folder, temp in TEMPERATURES.items():
        result = summaries[folder]
        missing = sum(1 for seed in expected if found[folder][seed] is None)
        missing_total += missing
        rows.append(f"| {temp} C | {result['samples']} of {len(expected)} | {missing} | {len(result['errors'])} "
                    f"| {len(result['failing_samples'])} | {result['read_fails']:g} | {result['lost_cells']:g} "
                    f"| {result['write_fails']:g} |")
    lines += ["## Failures", "",
              "A wrong bit is a judged output that is not at its expected level throughout the window from 0.4 to "
              "0.1 ns before the next rising edge. A cell has lost its data when its level at the end of a cycle "
              "that does not write it differs from its level at the end of the cycle before. A write fails when "
              "its cell does not cross half VDD between the rise and the fall of wp, or does not hold the new value "
              "at the end of the cycle.", ""]
    lines += [f"{missing_total} of {2 * len(expected)} samples are missing."
              if missing_total else f"All {2 * len(expected)} samples ran.", ""]
    lines += rows + [""]
    for folder, temp in TEMPERATURES.items():
        for sample in summaries[folder]["errors"]:
            lines.append(f"- At {temp} C, seed {sample['seed']} gave no figures: {sample['error']}.")
        if summaries[folder]["failing_samples"]:
            seeds = ", ".join(str(seed) for seed in summaries[folder]["failing_samples"])
            lines.append(f"- At {temp} C, the samples with failures are seeds {seeds}.")
    if lines[-1] != "":
        lines.append("")

    # margins
    lines += ["## Margins", "",
              "Each figure is the worst of one sample, and the table gives its worst, mean and sigma over the "
              "samples. A write is timed from the rise of wp to the cell's crossing of half VDD, and fails when "
              "that crossing comes no earlier than the fall of wp, so its distance is the mean of the least margin "
              "(the pulse's width less the write time, in the same write of the same sample) over its sigma. A read "
              "fails when the data-line split at sae is smaller than the sense amplifier's offset, so that distance "
              "is the mean split less the mean offset's magnitude, over the root sum of the split's and the offset's "
              "sigmas. The preamplifier's output split at sae fails at zero, and the latch's own offset behind it "
              "is not measured here. Splits are signed, so a split the wrong way is negative.", "",
              "| Figure | Temperature | Worst | Mean | Sigma | Sigmas from failure |", "|---|---|---|---|---|---|"]
    names = {"write_far_ns": "far cell write (ns)", "write_ns": "slowest write of any cell (ns)",
             "pulse_ns": "narrowest write pulse (ns)", "write_far_margin_ns": "far cell write margin (ns)",
             "write_margin_ns": "least write margin of any cell (ns)", "split_mv": "split on dl and dlb at sae (mV)",
             "pre_mv": "preamplifier output split at sae (mV)"}
    for name in ANALOG:
        for folder, temp in TEMPERATURES.items():
            figure = summaries[folder].get(name)
            if figure is None:
                lines.append(f"| {names[name]} | {temp} C | none | none | none | none |")
                continue
            digits = 1 if name.endswith("_mv") else 3
            sigmas = text(figure["sigmas"], 1) if "sigmas" in figure else ""
            lines.append(f"| {names[name]} | {temp} C | {text(figure['worst'], digits)} "
                         f"| {text(figure['mean'], digits)} | {text(figure['sigma'], digits)} | {sigmas} |")
    lines += ["", "## Sense offset", "",
              "| Temperature | Offset runs | Mean (mV) | Sigma (mV) |", "|---|---|---|---|"]
    for folder, temp in TEMPERATURES.items():
        result = summaries[folder]
        lines.append(f"| {temp} C | {result['offsets']} | {text(result['vos_mean'], 2)} "
                     f"| {text(result['vos_sigma'], 2)} |")

    # CPU time of each call, counted once for its two samples
    calls = {}
    for folder in TEMPERATURES:
        for sample in found[folder].values():
            if sample:
                calls[(folder, sample["pair"])] = sample["cpu_s"]
    done = sum(1 for folder in TEMPERATURES for sample in found[folder].values() if sample)
    total = sum(calls.values())
    lines += ["", "## CPU time", "",
              f"The {len(calls)} calls that finished took {total / 3600:.2f} CPU-hours (user plus system time of "
              "each sign-off call and every process it waited for: the extraction of the slice, both mc runs and "
              f"the three offset runs). That is {text(total / done / 60 if done else None, 2)} CPU-minutes "
              "a sample.", ""]
    for folder, temp in TEMPERATURES.items():
        spent = [cpu for (where, _), cpu in calls.items() if where == folder]
        if spent:
            lines.append(f"- At {temp} C, {len(spent)} {'call' if len(spent) == 1 else 'calls'} took "
                         f"{sum(spent) / 2 / len(spent) / 60:.2f} "
                         "CPU-minutes a sample.")
    lines.append("")
    return "\n".join(lines), summaries, missing_total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=Path)
    parser.add_argument("record", type=Path)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--pairs", type=int, default=50)
    args = parser.parse_args()
    if args.seed < 1 or args.pairs < 1:
        parser.error("--seed and --pairs start at 1")

    try:
        expected, found = load(args.build, args.seed - 1, args.pairs)
    except Garbled as problem:
        print(f"summarise_mc: error: {problem}", file=sys.stderr)
        return 2
    for folder, temp in TEMPERATURES.items():
        print(f"summarise_mc: {temp} C: {sum(1 for s in found[folder].values() if s)} of {len(expected)} samples")
    text_out, summaries, missing = record(expected, found, args.seed - 1, args.pairs)
    args.record.parent.mkdir(parents=True, exist_ok=True)
    args.record.write_text(text_out)
    print(f"summarise_mc: wrote {args.record}")

    failed = any(s["fails"] or s["errors"] for s in summaries.values())
    if missing:
        print(f"summarise_mc: {missing} samples are missing", file=sys.stderr)
    if failed:
        print("summarise_mc: some samples failed or stopped", file=sys.stderr)
    return 1 if missing or failed else 0


if __name__ == "__main__":
    sys.exit(main())
