#!/usr/bin/env python3
"""Full mismatch run record"""

import argparse
import contextlib
import fcntl
import hashlib
import math
import os
import re
import sys
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RECORD = Path("runs/mc_samples.tsv")
EARLIER = Path("runs/mc_first_178.md")
DECKS = ["benches/mc.sp", "benches/offset.sp"]
SLICE_SOURCE = "layout/colslice.py"
CELLS = "spice"

TEMPERATURES = {"cold": -40, "hot": 85}
COUNTS = ["fails", "read_fails", "lost_cells", "write_fails"]
ANALOG = ["write_far_ns", "write_ns", "pulse_ns", "write_far_margin_ns", "write_margin_ns", "split_mv", "pre_mv"]
SECTIONS = ["--- signoff", "--- mc", "--- offset", "--- end"]
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
HASH = re.compile(r"^[0-9a-f]{12}$")

COLUMNS = ["seed", "temp", "pair", "hash", "source", "status", *COUNTS, *ANALOG, "vos_mv", "pair_cpu_s", "exit",
           "note", "check"]
RECORD_HEAD = [
    "# Full mismatch samples of make mc, one line a sample",
    "# Written by benches/summarise_mc.py, which make mc calls to append each sample once its result file has been",
    "# read without error. A line is never rewritten. Delete a sample's line to run its pair again.",
    "#",
    "# seed: the ngspice seed, X0001 or X0002 of the call signoff sim --seed X, whose X is the pair",
    "# temp: temperature in C, at ss and 1.08 V",
    "# hash: the first 12 hex digits of the SHA-256 over the path, length and bytes of each file that the run's",
    "#   netlists come from, in path order: the decks benches/mc.sp and benches/offset.sp, the files of spice/ that",
    "#   they include or whose subcircuits they instantiate, directly or through one another, and layout/colslice.py,",
    "#   the source of the extracted slice",
    "# source: git describe of the tree that ran, -dirty for changes outside this record and runs/mc.md",
    "# status: ok, or stopped when the mc run printed no complete set of figures; note then says why",
    "# fails to pre_mv: the figures of the mc run, none when it stopped; vos_mv: the offset run's figure",
    "# pair_cpu_s: user plus system seconds of the signoff call, which ran both samples of the pair",
    "# exit: the signoff call's exit status",
    "# check: CRC-32 of the line before its last tab, in hex",
]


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


def whole(text, what):
    if not re.fullmatch(r"-?\d+", text):
        raise Garbled(f"{what} is not a whole number: {text!r}")
    return int(text)


# netlist hash

def netlist_lines(text):
    """A netlist's lines outside .control blocks, continuations joined and comments removed"""
    lines = []
    control = False
    for raw in text.splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            control = True
        elif lowered.startswith(".endc"):
            control = False
        elif control or not line or line.startswith("*"):
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    # end-of-line comments start with "$ ", ";" or "//", while $ROOT in an include is no comment
    return [re.split(r"\s(?:\$(?:\s|$)|;|//)", line)[0] for line in lines]


def uses(text, root):
    """Files that a netlist includes, and the subcircuits that its instances name"""
    included, names = [], set()
    for line in netlist_lines(text):
        words = line.split()
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            included.append(words[1].strip("'\"").replace("$ROOT", str(root)))
        elif words[0][0].lower() == "x":
            nodes = [word for word in words[1:] if "=" not in word and not word.lower().startswith("params:")]
            if nodes:
                names.add(nodes[-1].lower())
    return included, names


def netlist_files(root=ROOT):
    """Project files behind one sample: both decks, the spice/ files they draw on, the slice's source"""
    root = Path(root).resolve()
    defined = {}
    for path in sorted((root / CELLS).glob("*.sp")):
        for line in netlist_lines(path.read_text()):
            words = line.split()
            if words[0].lower() == ".subckt" and len(words) > 1:
                defined.setdefault(words[1].lower(), []).append(path)

    found = set()
    decks = [root / deck for deck in DECKS]
    queue = list(decks)
    while queue:
        path = queue.pop()
        if path in found:
            continue
        if not path.is_file():
            raise Garbled(f"{path} is missing, so the netlists cannot be hashed")
        found.add(path)

        # skip a deck's title line, which may begin with any letter
        text = path.read_text()
        if path in decks:
            text = text.partition("\n")[2]
        included, names = uses(text, root)
        for name in included:
            target = (path.parent / name).resolve()
            if not target.is_relative_to(root):
                raise Garbled(f"{path} includes {name}, outside the project")
            queue.append(root / target.relative_to(root))
        for name in sorted(names):
            queue.extend(defined.get(name, []))
    slice_source = root / SLICE_SOURCE
    if not slice_source.is_file():
        raise Garbled(f"{slice_source} is missing, so the netlists cannot be hashed")
    found.add(slice_source)
    return sorted(path.relative_to(root).as_posix() for path in found)


def netlist_hash(root=ROOT):
    root = Path(root).resolve()
    digest = hashlib.sha256()
    for name in netlist_files(root):
        data = (root / name).read_bytes()
        digest.update(f"{name}\0{len(data)}\0".encode())
        digest.update(data)
    return digest.hexdigest()[:12]


# result files of build/mc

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
        match = re.match(r"^(seed|temp|pair|source|hash|cpu_s) = (.+)$", line)
        if not match:
            raise Garbled(f"{path}: unread header line {line!r}")
        head[match.group(1)] = match.group(2)
    for key in ("seed", "temp", "pair", "source", "hash", "cpu_s"):
        if key not in head:
            raise Garbled(f"{path}: the header lacks {key}")
    seed = whole(head["seed"], f"{path}: seed")
    temp = number(head["temp"], f"{path}: temp")
    pair = whole(head["pair"], f"{path}: pair")
    if seed // 10000 != pair or seed % 10000 not in (1, 2):
        raise Garbled(f"{path}: seed {seed} is not a sample of pair {pair}")
    if not HASH.match(head["hash"]):
        raise Garbled(f"{path}: the netlist hash {head['hash']!r} is not 12 hex digits")
    if not re.fullmatch(r"\S+", head["source"]):
        raise Garbled(f"{path}: the source {head['source']!r} is not one word")
    cpu = head["cpu_s"].split()
    if len(cpu) != 2:
        raise Garbled(f"{path}: cpu_s needs user and system time, not {head['cpu_s']!r}")

    sample = {"path": path, "seed": seed, "temp": temp, "pair": pair, "source": head["source"], "hash": head["hash"],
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
        for name in COUNTS:
            if not sample["mc"][name].is_integer() or sample["mc"][name] < 0:
                raise Garbled(f"{path} mc: {name} is no count: {sample['mc'][name]!r}")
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


# lines of runs/mc_samples.tsv

def checksum(text):
    return f"{zlib.crc32(text.encode()) & 0xffffffff:08x}"


def figure_text(value):
    """Shortest text that reads back as the same float"""
    return "none" if value is None else repr(float(value))


def line(sample):
    """One record line, with its newline, for a parsed sample"""
    fields = {"seed": str(sample["seed"]), "temp": f"{sample['temp']:g}", "pair": str(sample["pair"]),
              "hash": sample["hash"], "source": sample["source"], "status": "ok" if sample["mc"] else "stopped"}
    for name in COUNTS:
        fields[name] = "none" if sample["mc"] is None else str(int(sample["mc"][name]))
    for name in ANALOG:
        fields[name] = "none" if sample["mc"] is None else figure_text(sample["mc"][name])
    fields["vos_mv"] = figure_text(sample["vos_mv"])
    fields["pair_cpu_s"] = figure_text(sample["cpu_s"])
    fields["exit"] = str(sample["exit"])
    fields["note"] = "none" if sample["mc"] else " ".join(sample["error"].split())
    text = "\t".join(fields[name] for name in COLUMNS[:-1])
    return f"{text}\t{checksum(text)}\n"


def read_line(text, where):
    """One record line back into a sample; anything short of a whole line is an error"""
    fields = text.split("\t")
    if len(fields) != len(COLUMNS):
        raise Garbled(f"{where}: {len(fields)} fields, not {len(COLUMNS)}")
    if checksum("\t".join(fields[:-1])) != fields[-1]:
        raise Garbled(f"{where}: the check {fields[-1]!r} does not match the line")
    row = dict(zip(COLUMNS, fields))

    sample = {"seed": whole(row["seed"], f"{where}: seed"), "temp": number(row["temp"], f"{where}: temp"),
              "pair": whole(row["pair"], f"{where}: pair"), "hash": row["hash"], "source": row["source"],
              "cpu_s": number(row["pair_cpu_s"], f"{where}: pair_cpu_s"), "exit": whole(row["exit"], f"{where}: exit")}
    if sample["seed"] // 10000 != sample["pair"] or sample["seed"] % 10000 not in (1, 2):
        raise Garbled(f"{where}: seed {sample['seed']} is not a sample of pair {sample['pair']}")
    if sample["temp"] not in TEMPERATURES.values():
        raise Garbled(f"{where}: temperature {row['temp']} is not one of make mc's")
    if not HASH.match(row["hash"]):
        raise Garbled(f"{where}: the netlist hash {row['hash']!r} is not 12 hex digits")
    if not row["source"] or row["source"] == "none":
        raise Garbled(f"{where}: the source is empty")
    sample["vos_mv"] = None if row["vos_mv"] == "none" else number(row["vos_mv"], f"{where}: vos_mv")

    if row["status"] == "ok":
        if row["note"] != "none":
            raise Garbled(f"{where}: a sample that ran has the note {row['note']!r}")
        sample["mc"] = {name: float(whole(row[name], f"{where}: {name}")) for name in COUNTS}
        sample["mc"].update({name: number(row[name], f"{where}: {name}") for name in ANALOG})
    elif row["status"] == "stopped":
        if any(row[name] != "none" for name in COUNTS + ANALOG) or row["note"] == "none":
            raise Garbled(f"{where}: a stopped sample must have no mc figures and a note")
        sample["mc"] = None
        sample["error"] = row["note"]
    else:
        raise Garbled(f"{where}: unknown status {row['status']!r}")
    return sample


def read_record_text(text, where):
    """Every sample of a record, in order; a record cut off or garbled anywhere is an error"""
    if not text:
        return []
    if not text.endswith("\n"):
        raise Garbled(f"{where}: the last line has no end, so the record was cut off while being written")
    lines = text.split("\n")[:-1]
    number_of_head = 0
    while number_of_head < len(lines) and lines[number_of_head].startswith("#"):
        number_of_head += 1
    if number_of_head == len(lines) or lines[number_of_head] != "\t".join(COLUMNS):
        raise Garbled(f"{where}: the column line after the comments is missing or differs")
    samples, held = [], set()
    for index, text_line in enumerate(lines[number_of_head + 1:], number_of_head + 2):
        sample = read_line(text_line, f"{where} line {index}")
        key = (sample["hash"], sample["temp"], sample["seed"])
        if key in held:
            raise Garbled(f"{where} line {index}: seed {sample['seed']} at {sample['temp']:g} C is in the record "
                          f"twice for hash {sample['hash']}")
        held.add(key)
        samples.append(sample)
    return samples


def read_record(path):
    if not path.is_file():
        raise Garbled(f"{path} is missing; without it every pair would run again")
    return read_record_text(path.read_text(), str(path))


def append(path, samples, current):
    """Add each sample that the record lacks, under a lock, so parallel pairs never split a line"""
    path.parent.mkdir(parents=True, exist_ok=True)
    added = 0
    with open(path, "a+") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        handle.seek(0)
        text = handle.read()
        held = {(s["hash"], s["temp"], s["seed"]): s for s in read_record_text(text, str(path))}
        # Refuse a sample whose hash, taken before its call, is no longer the tree's: its netlists are unknown.
        for sample in samples:
            if sample["hash"] != current:
                raise Garbled(f"{sample['path']}: ran under netlist hash {sample['hash']}, but the tree's is now "
                              f"{current}, so the netlists changed while it ran")

        if not text:
            handle.write("\n".join(RECORD_HEAD + ["\t".join(COLUMNS)]) + "\n")
        for sample in samples:
            key = (sample["hash"], sample["temp"], sample["seed"])
            if key in held:
                print(f"summarise_mc: the record already holds seed {sample['seed']} at {sample['temp']:g} C")
                if line(held[key]).split("\t")[5:-4] != line(sample).split("\t")[5:-4]:
                    print(f"summarise_mc: {sample['path']} gives other figures than the record", file=sys.stderr)
                continue
            text_line = line(sample)
            read_line(text_line[:-1], f"{sample['path']} as a record line")
            handle.write(text_line)
            handle.flush()
            held[key] = sample
            added += 1
            print(f"summarise_mc: recorded seed {sample['seed']} at {sample['temp']:g} C")
        os.fsync(handle.fileno())
    return added


# what make mc runs

def expected_seeds(seed_base, pairs):
    return [x * 10000 + n for x in range(seed_base * pairs + 1, (seed_base + 1) * pairs + 1) for n in (1, 2)]


def due_pairs(samples, current, seed_base, pairs):
    """Pairs of each temperature that lack a sample in the record for the current netlists"""
    held = {(s["temp"], s["seed"]) for s in samples if s["hash"] == current}
    due = {}
    for folder, temp in TEMPERATURES.items():
        due[folder] = [x for x in range(seed_base * pairs + 1, (seed_base + 1) * pairs + 1)
                       if not all((temp, x * 10000 + n) in held for n in (1, 2))]
    return due


def result_files(build, folder, pair):
    return [build / folder / f"seed_{pair * 10000 + n}.txt" for n in (1, 2)]


def todo(build, record, current, seed_base, pairs):
    """Result files that make mc must build: those of every pair that the record lacks

    A result file left in build/mc for the current netlists is recorded first, so a pair whose append was cut
    off does not run again. Other result files of a due pair are removed, so make runs it."""
    samples = read_record(record)
    due = due_pairs(samples, current, seed_base, pairs)
    leftover = []
    for folder, numbers in due.items():
        for pair in numbers:
            for path in result_files(build, folder, pair):
                if path.exists():
                    sample = parse(path)
                    if sample["seed"] != int(path.stem.split("_")[1]) or sample["temp"] != TEMPERATURES[folder]:
                        raise Garbled(f"{path}: holds seed {sample['seed']} at {sample['temp']:g} C")
                    if sample["hash"] == current:
                        leftover.append(sample)
    if leftover:
        append(record, leftover, current)
        samples = read_record(record)
        due = due_pairs(samples, current, seed_base, pairs)

    targets = []
    for folder, numbers in due.items():
        for pair in numbers:
            for path in result_files(build, folder, pair):
                if path.exists():
                    path.unlink()
            targets.append(result_files(build, folder, pair)[0])
        print(f"summarise_mc: {TEMPERATURES[folder]} C: {len(numbers)} of {pairs} pairs to run", file=sys.stderr)
    return targets


# runs/mc.md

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


def select(samples, current, seed_base, pairs):
    """The record's samples of the current netlists and this SEED, by temperature and seed"""
    expected = expected_seeds(seed_base, pairs)
    found = {folder: {seed: None for seed in expected} for folder in TEMPERATURES}
    folders = {temp: folder for folder, temp in TEMPERATURES.items()}
    for sample in samples:
        if sample["hash"] == current and sample["seed"] in found[folders[sample["temp"]]]:
            found[folders[sample["temp"]]][sample["seed"]] = sample
    return expected, found


def text(value, digits=3):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "none"
    return f"{value:.{digits}f}"


def page(samples, current, files, earlier, seed_flag, pairs, record_name):
    """runs/mc.md: the record's samples of the current netlists, then the fixed section on the first run"""
    expected, found = select(samples, current, seed_flag, pairs)
    lines = ["# make mc", "",
             f"Written by `benches/summarise_mc.py` from `{record_name}`, the last step of `make mc`. The section on "
             f"the first 178 samples is copied from `{EARLIER}`.", "",
             "The run writes and reads back both values in every cell of row 15 and column 15 (31 cells, the 19 "
             "words 3, 7, ..., 59 and 60 to 63) under fixed-seed mismatch, at ss, 1.08 V, -40 and 85 C. The deck "
             "`benches/mc.sp` is written by `benches/gen_mc.py`. All four column slices are present and extracted "
             "from the drawn layout, and the control, the row decoder, the replica and the 31 cells are transistors. "
             "The other 225 cells, the replica cells held off and the replica decoder's unused outputs are lumped "
             "loads. After one idle cycle and one unjudged read of word 63, every word is written with the "
             "complement of its starting data, all 19 are read back, then every word is written back and read "
             "again, 78 cycles at 100 MHz. Every input holds its value only from 1.0 ns before to 0.5 ns after "
             "the rising edge.", "",
             "Each pair of samples is one `signoff sim benches/mc.toml mc offset --corner ss --at vdd=1.08 --at temp=T "
             "--samples 2 --seed X -j 1` call, because the command takes no fewer than two samples. Sign-off "
             f"gives them ngspice seeds X0001 and X0002, and SEED={seed_flag + 1} runs X from {seed_flag * pairs + 1} "
             f"to {(seed_flag + 1) * pairs}. The same seeds are used at both temperatures. The offset bench "
             "(`benches/offset.sp`) runs in the same call with the same seeds, but on a deck of its own with one "
             "slice, so its mismatch draws are a separate draw with the same seeds, not those of the mc deck's "
             "slices. The call judges the configuration's offset rows on its two offset samples alone, so it exits 1 "
             "when those two lie far apart. The record takes no verdict from that exit and gives the offset sigma "
             "over all samples below. The deck integrates with the trapezoidal rule, trtol 3 and a 1 ns "
             "step ceiling, which `doc/bench_settings.rst` compares with a 10 ps Gear reference.", ""]

    # the record
    others = [s for s in samples if s["hash"] != current]
    other_hashes = sorted({s["hash"] for s in others})
    outside = sum(1 for s in samples if s["hash"] == current) - sum(
        1 for folder in TEMPERATURES for s in found[folder].values() if s)
    lines += ["## Record", "",
              f"Each sample that finishes adds one line to `{record_name}`, with its seed, temperature, source "
              "commit, netlist hash and figures. `make mc` runs a pair again only when the record lacks one of its "
              "two samples for the netlists as they are, so a run on another machine resumes from the committed "
              "record. The hash covers " + ", ".join(f"`{name}`" for name in files[:-1])
              + f" and `{files[-1]}`.", "",
              f"The netlists of this page have the hash `{current}`. The record holds "
              f"{len(samples) - len(others)} {'line' if len(samples) - len(others) == 1 else 'lines'} for them"
              + (f", {outside} of them with seeds outside SEED={seed_flag + 1}" if outside else "")
              + f", and {len(others)} {'line' if len(others) == 1 else 'lines'} of other netlists"
              + (f" ({'hash' if len(other_hashes) == 1 else 'hashes'} {', '.join(f'`{h}`' for h in other_hashes)})"
                 if other_hashes else "") + ".", ""]
    sources = sorted({s["source"] for folder in found.values() for s in folder.values() if s})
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

    # CPU time, half of each call to each of its two samples
    done = [s for folder in TEMPERATURES for s in found[folder].values() if s]
    lines += ["", "## CPU time", ""]
    if done:
        total = sum(s["cpu_s"] for s in done) / 2
        lines += [f"The {len(done)} samples took {total / 3600:.2f} CPU-hours, counting half of each sign-off "
                  "call's user plus system time to each of its two samples. A call's time covers every process "
                  "that it waited for: the extraction of the slice, both mc runs and the three offset runs. That "
                  f"is {total / len(done) / 60:.2f} CPU-minutes a sample.", ""]
        for folder, temp in TEMPERATURES.items():
            spent = [s["cpu_s"] / 2 for s in found[folder].values() if s]
            if spent:
                lines.append(f"- At {temp} C, {len(spent)} {'sample' if len(spent) == 1 else 'samples'} took "
                             f"{mean(spent) / 60:.2f} CPU-minutes each on average.")
    else:
        lines.append("No sample of these netlists is recorded yet.")
    lines += ["", earlier.rstrip("\n"), ""]
    return "\n".join(lines), summaries, missing_total


# command line

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=ROOT, help="project whose netlists are hashed")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("hash", help="print the hash of the current netlists")
    adding = commands.add_parser("record", help="append finished samples to the record")
    adding.add_argument("record", type=Path)
    adding.add_argument("results", type=Path, nargs="+")
    due = commands.add_parser("todo", help="print the result files of the pairs that the record lacks")
    due.add_argument("build", type=Path)
    due.add_argument("record", type=Path)
    writing = commands.add_parser("page", help="write runs/mc.md from the record")
    writing.add_argument("record", type=Path)
    writing.add_argument("page", type=Path)
    writing.add_argument("--earlier", type=Path, default=ROOT / EARLIER)
    for command in (due, writing):
        command.add_argument("--seed", type=int, default=1)
        command.add_argument("--pairs", type=int, default=50)
    args = parser.parse_args()
    if args.command in ("todo", "page") and (args.seed < 1 or args.pairs < 1):
        parser.error("--seed and --pairs start at 1")

    try:
        current = netlist_hash(args.root)
        if args.command == "hash":
            print(current)
            return 0

        if args.command == "record":
            samples = [parse(path) for path in args.results]
            append(args.record, samples, current)
            return 0

        # Keep progress off stdout, since make takes every word that todo prints as a target.
        if args.command == "todo":
            with contextlib.redirect_stdout(sys.stderr):
                targets = todo(args.build, args.record, current, args.seed - 1, args.pairs)
            for target in targets:
                print(target)
            return 0

        samples = read_record(args.record)
        if not args.earlier.is_file():
            raise Garbled(f"{args.earlier} is missing, so the page would lose its section on the first run")
        earlier = args.earlier.read_text()
        files = netlist_files(args.root)
    except Garbled as problem:
        print(f"summarise_mc: error: {problem}", file=sys.stderr)
        return 2

    text_out, summaries, missing = page(samples, current, files, earlier, args.seed - 1, args.pairs,
                                        args.record.as_posix())
    for folder, temp in TEMPERATURES.items():
        print(f"summarise_mc: {temp} C: {summaries[folder]['samples']} of {args.pairs * 2} samples recorded "
              f"for hash {current}")
    args.page.parent.mkdir(parents=True, exist_ok=True)
    args.page.write_text(text_out)
    print(f"summarise_mc: wrote {args.page}")

    failed = any(s["fails"] or s["errors"] for s in summaries.values())
    if missing:
        print(f"summarise_mc: {missing} samples are missing", file=sys.stderr)
    if failed:
        print("summarise_mc: some samples failed or stopped", file=sys.stderr)
    return 1 if missing or failed else 0


if __name__ == "__main__":
    sys.exit(main())
