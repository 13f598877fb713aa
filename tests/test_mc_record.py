"""Full mismatch sample record tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "summarise_mc.py"
CASES = ROOT / "tests" / "cases" / "mc"
TREE = CASES / "tree"
TREE_HASH = "c314525fdb50"
sys.path.insert(0, str(SCRIPT.parent))
import summarise_mc  # noqa: E402

CURRENT = "aaaaaaaaaaaa"
OTHER = "bbbbbbbbbbbb"
GOOD = {"fails": 0.0, "read_fails": 0.0, "lost_cells": 0.0, "write_fails": 0.0, "write_far_ns": 0.48,
        "write_ns": 0.5, "pulse_ns": 2.84, "write_far_margin_ns": 2.36, "write_margin_ns": 2.34, "split_mv": 600.9,
        "pre_mv": 342.3}
KEPT = ["seed", "temp", "pair", "hash", "source", "mc", "vos_mv", "cpu_s", "exit"]


def sample(seed, temp=-40, netlists=CURRENT):
    """A parsed sample as parse() gives it, without a result file"""
    return {"path": Path(f"seed_{seed}.txt"), "seed": seed, "temp": float(temp), "pair": seed // 10000,
            "source": "2e16979", "hash": netlists, "cpu_s": 1500.25, "exit": 0, "mc": dict(GOOD), "vos_mv": -1.02}


def result_text(seed, temp, netlists):
    """The result file of case cold/seed_10001.txt, moved to another seed, temperature and hash"""
    text = (CASES / "cold" / "seed_10001.txt").read_text()
    text = text.replace("10001", str(seed)).replace("pair = 1\n", f"pair = {seed // 10000}\n")
    text = text.replace("temp = -40\n", f"temp = {temp}\n").replace(".temp -40.0\n", f".temp {temp}.0\n")
    return text.replace(f"hash = {TREE_HASH}", f"hash = {netlists}")


def record_text(samples):
    head = "\n".join(summarise_mc.RECORD_HEAD + ["\t".join(summarise_mc.COLUMNS)]) + "\n"
    return head + "".join(summarise_mc.line(s) for s in samples)


def good_line():
    return summarise_mc.line(summarise_mc.parse(CASES / "cold" / "seed_10001.txt"))


# lines

@pytest.mark.parametrize("case", ["cold/seed_10001.txt", "cold/seed_10002.txt", "hot/seed_10001.txt",
                                  "hot/seed_10002.txt"])
def test_round_trip(case):
    print(f"mc record: {case} through a record line and back")
    parsed = summarise_mc.parse(CASES / case)
    text = summarise_mc.line(parsed)
    assert text.endswith("\n") and text.count("\n") == 1
    back = summarise_mc.read_line(text[:-1], case)
    for key in KEPT:
        assert back[key] == parsed[key], key
    assert back.get("error") == parsed.get("error")


def test_known_line():
    print("mc record: the line of case cold/seed_10001.txt, field by field")
    assert good_line() == ("10001\t-40\t1\tc314525fdb50\t2e16979\tok\t0\t0\t0\t0\t0.4812306\t0.5047719\t2.841095\t"
                           "2.359864\t2.336323\t598.7412\t341.778\t-3.17485\t1551.08\t0\tnone\tc54ab009\n")


def test_failing_and_stopped_samples_keep_their_figures():
    print("mc record: a sample with a wrong bit and a sample whose mc run stopped")
    failing = summarise_mc.read_line(summarise_mc.line(summarise_mc.parse(CASES / "hot" / "seed_10001.txt"))[:-1], "hot")
    assert failing["mc"]["fails"] == 1 and failing["mc"]["read_fails"] == 1
    assert failing["mc"]["split_mv"] == -1.25 and failing["exit"] == 1
    stopped = summarise_mc.read_line(summarise_mc.line(summarise_mc.parse(CASES / "hot" / "seed_10002.txt"))[:-1], "hot")
    assert stopped["mc"] is None and "sae does not rise" in stopped["error"]
    assert stopped["vos_mv"] == 0.509883


def damaged(kind):
    text = good_line()[:-1]
    fields = text.split("\t")
    if kind == "last character cut":
        return text[:-1]
    if kind == "cut inside a figure":
        return text[:text.index("598.74")]
    if kind == "cut after a figure":
        return "\t".join(fields[:12])
    if kind == "figure changed":
        return text.replace("598.7412", "598.7413")
    if kind == "field added":
        return text.replace("\tok\t", "\tok\t\t")
    if kind == "tab lost":
        return text.replace("\tok\t", "\tok ")
    check = summarise_mc.checksum
    if kind == "not a number":
        body = "\t".join(fields[:-1]).replace("598.7412", "598.74#2")
    elif kind == "fractional count":
        body = "\t".join(fields[:6] + ["0.5"] + fields[7:-1])
    elif kind == "unknown status":
        body = "\t".join(fields[:-1]).replace("\tok\t", "\tfine\t")
    elif kind == "stopped with figures":
        body = "\t".join(fields[:-1]).replace("\tok\t", "\tstopped\t").replace("\tnone\t", "\tlost\t")
    elif kind == "seed of another pair":
        body = "\t".join(fields[:-1]).replace("10001\t-40\t1\t", "10001\t-40\t2\t")
    elif kind == "other temperature":
        body = "\t".join(fields[:-1]).replace("10001\t-40\t", "10001\t27\t")
    elif kind == "short hash":
        body = "\t".join(fields[:-1]).replace(TREE_HASH, TREE_HASH[:7])
    return f"{body}\t{check(body)}"


@pytest.mark.parametrize("kind", ["last character cut", "cut inside a figure", "cut after a figure", "figure changed",
                                  "field added", "tab lost", "not a number", "fractional count", "unknown status",
                                  "stopped with figures", "seed of another pair", "other temperature", "short hash"])
def test_garbled_line_fails(kind):
    print(f"mc record: a line with {kind} must fail")
    with pytest.raises(summarise_mc.Garbled):
        summarise_mc.read_line(damaged(kind), kind)


def test_record_cut_off_fails(tmp_path):
    print("mc record: a record whose last line has no end must fail, and takes no more lines")
    path = tmp_path / "mc.tsv"
    path.write_text(record_text([sample(10001)]) + summarise_mc.line(sample(10002))[:-9])
    before = path.read_text()
    with pytest.raises(summarise_mc.Garbled, match="cut off"):
        summarise_mc.read_record(path)
    with pytest.raises(summarise_mc.Garbled):
        summarise_mc.append(path, [sample(20001)], CURRENT)
    assert path.read_text() == before


@pytest.mark.parametrize("kind", ["no column line", "other column line", "blank line", "line twice"])
def test_garbled_record_fails(tmp_path, kind):
    print(f"mc record: a record with {kind} must fail")
    text = record_text([sample(10001), sample(10002)])
    if kind == "no column line":
        text = text.replace("\t".join(summarise_mc.COLUMNS) + "\n", "")
    elif kind == "other column line":
        text = text.replace("\tvos_mv\t", "\toffset_mv\t")
    elif kind == "blank line":
        text += "\n"
    elif kind == "line twice":
        text += summarise_mc.line(sample(10002))
    path = tmp_path / "mc.tsv"
    path.write_text(text)
    with pytest.raises(summarise_mc.Garbled):
        summarise_mc.read_record(path)


# appending

def test_append_starts_the_record_and_skips_held_samples(tmp_path, capsys):
    print("mc record: a new record gets its header, a held sample no second line")
    path = tmp_path / "runs" / "mc.tsv"
    assert summarise_mc.append(path, [sample(10001), sample(10002)], CURRENT) == 2
    assert summarise_mc.append(path, [sample(10002), sample(10002, 85)], CURRENT) == 1
    text = path.read_text()
    assert text.startswith("# Full mismatch samples of make mc")
    assert [(s["seed"], s["temp"]) for s in summarise_mc.read_record(path)] == [(10001, -40), (10002, -40),
                                                                                 (10002, 85)]
    assert "already holds seed 10002 at -40 C" in capsys.readouterr().out


def test_append_refuses_changed_netlists(tmp_path):
    print("mc record: a sample whose netlists changed while it ran is not recorded")
    path = tmp_path / "mc.tsv"
    summarise_mc.append(path, [sample(10001)], CURRENT)
    before = path.read_text()
    with pytest.raises(summarise_mc.Garbled, match="changed while it ran"):
        summarise_mc.append(path, [sample(10002), sample(20001, netlists=OTHER)], CURRENT)
    assert path.read_text() == before


def test_parallel_appends_keep_whole_lines(tmp_path):
    print("mc record: two processes appending 25 samples each")
    path = tmp_path / "mc.tsv"
    program = ("import sys; sys.path.insert(0, sys.argv[1]); import summarise_mc; from pathlib import Path\n"
               "for pair in range(int(sys.argv[3]), int(sys.argv[3]) + 25):\n"
               "    s = {'path': Path('x'), 'seed': pair * 10000 + 1, 'temp': -40.0, 'pair': pair, 'source': 'abc1234',"
               " 'hash': 'aaaaaaaaaaaa', 'cpu_s': 1.5, 'exit': 0, 'mc': None, 'error': 'the mc run printed no figure',"
               " 'vos_mv': None}\n"
               "    summarise_mc.append(Path(sys.argv[2]), [s], 'aaaaaaaaaaaa')\n")
    workers = [subprocess.Popen([sys.executable, "-c", program, str(SCRIPT.parent), str(path), str(first)],
                                stdout=subprocess.DEVNULL) for first in (1, 26)]
    assert all(worker.wait() == 0 for worker in workers)
    assert sorted(s["pair"] for s in summarise_mc.read_record(path)) == list(range(1, 51))


# the skip logic

def test_other_netlists_do_not_count(tmp_path):
    print("mc record: samples of another hash are neither counted nor skipped")
    samples = [sample(10001, netlists=OTHER), sample(10002, netlists=OTHER), sample(10001, 85), sample(10002, 85)]
    assert summarise_mc.due_pairs(samples, CURRENT, 0, 1) == {"cold": [1], "hot": []}
    assert summarise_mc.due_pairs(samples, OTHER, 0, 1) == {"cold": [], "hot": [1]}
    path = tmp_path / "mc.tsv"
    summarise_mc.append(path, [sample(10001)], CURRENT)
    path.write_text(path.read_text() + summarise_mc.line(sample(10002, netlists=OTHER)))
    assert summarise_mc.append(path, [sample(10002)], CURRENT) == 1
    text, summaries, missing = summarise_mc.page(summarise_mc.read_record(path), CURRENT, ["benches/mc.sp"], "",
                                                 0, 1, "mc.tsv")
    assert summaries["cold"]["samples"] == 2 and summaries["hot"]["samples"] == 0 and missing == 2
    assert "1 line of other netlists (hash `bbbbbbbbbbbb`)" in text


def test_todo_picks_the_missing_pairs(tmp_path):
    print("mc record: make mc runs exactly the pairs that the record lacks")
    record = tmp_path / "mc.tsv"
    held = [sample(10001), sample(10002), sample(20001), sample(30001, netlists=OTHER),
            sample(30002, netlists=OTHER)]
    held += [sample(pair * 10000 + n, 85) for pair in (1, 2, 3) for n in (1, 2)] + [sample(40002, 85)]
    record.write_text(record_text(held))
    assert summarise_mc.due_pairs(summarise_mc.read_record(record), CURRENT, 0, 4) == {"cold": [2, 3, 4],
                                                                                          "hot": [4]}

    # a stale result file of another hash, and one of the current hash whose line was never written
    build = tmp_path / "mc"
    (build / "cold").mkdir(parents=True)
    (build / "hot").mkdir(parents=True)
    (build / "cold" / "seed_30001.txt").write_text(result_text(30001, -40, OTHER))
    (build / "cold" / "seed_20001.txt").write_text(result_text(20001, -40, CURRENT))
    (build / "hot" / "seed_40001.txt").write_text(result_text(40001, 85, CURRENT))

    targets = summarise_mc.todo(build, record, CURRENT, 0, 4)
    assert targets == [build / "cold" / "seed_20001.txt", build / "cold" / "seed_30001.txt",
                       build / "cold" / "seed_40001.txt"]
    assert not any(path.exists() for path in targets)
    assert (build / "hot" / "seed_40001.txt").exists()
    assert summarise_mc.due_pairs(summarise_mc.read_record(record), CURRENT, 0, 4) == {"cold": [2, 3, 4],
                                                                                          "hot": []}
    assert summarise_mc.todo(build, record, CURRENT, 4, 1) == [build / "cold" / "seed_50001.txt",
                                                                build / "hot" / "seed_50001.txt"]


def test_todo_stops_on_a_garbled_result_file(tmp_path):
    print("mc record: a cut-off result file stops make mc")
    build = tmp_path / "mc"
    (build / "cold").mkdir(parents=True)
    shutil.copy(CASES / "truncated_seed_10001.txt", build / "cold" / "seed_10001.txt")
    (tmp_path / "mc.tsv").write_text(record_text([]))
    with pytest.raises(summarise_mc.Garbled, match="--- end"):
        summarise_mc.todo(build, tmp_path / "mc.tsv", TREE_HASH, 0, 1)


def test_todo_stops_without_a_record(tmp_path):
    print("mc record: make mc stops when the record is missing, rather than run every pair")
    with pytest.raises(summarise_mc.Garbled, match="missing"):
        summarise_mc.todo(tmp_path / "mc", tmp_path / "mc.tsv", TREE_HASH, 0, 1)
    done = command("page", tmp_path / "mc.tsv", tmp_path / "mc.md")
    assert done.returncode == 2 and not (tmp_path / "mc.md").exists()


# the netlist hash

def test_hash_of_the_case_tree():
    print("mc record: hash and files of tests/cases/mc/tree")
    assert summarise_mc.netlist_files(TREE) == ["benches/mc.sp", "benches/offset.sp", "layout/colslice.py",
                                                "spice/colslice.sp", "spice/inverter.sp", "spice/senseamp.sp"]
    assert summarise_mc.netlist_hash(TREE) == TREE_HASH


@pytest.mark.parametrize("name, changes", [("spice/unused.sp", False), ("spice/senseamp.sp", True),
                                           ("spice/inverter.sp", True), ("layout/colslice.py", True),
                                           ("benches/offset.sp", True)])
def test_hash_follows_the_netlists(tmp_path, name, changes):
    print(f"mc record: an edit of {name} {'changes' if changes else 'keeps'} the hash")
    tree = tmp_path / "tree"
    shutil.copytree(TREE, tree)
    with open(tree / name, "a") as handle:
        handle.write("* edited\n")
    assert (summarise_mc.netlist_hash(tree) != TREE_HASH) == changes


def test_hash_stops_on_a_missing_include(tmp_path):
    print("mc record: a deck that includes a missing file cannot be hashed")
    tree = tmp_path / "tree"
    shutil.copytree(TREE, tree)
    (tree / "spice" / "colslice.sp").unlink()
    with pytest.raises(summarise_mc.Garbled, match="missing"):
        summarise_mc.netlist_hash(tree)


def test_project_netlists():
    print("mc record: the project's own files behind make mc")
    files = summarise_mc.netlist_files(ROOT)
    for name in ("benches/mc.sp", "benches/offset.sp", "layout/colslice.py", "spice/colslice.sp", "spice/control.sp",
                 "spice/bitcell.sp", "spice/senseamp.sp"):
        assert name in files
    assert "spice/khaps.sp" not in files


# the command line

def command(*words):
    return subprocess.run([sys.executable, str(SCRIPT), "--root", str(TREE), *map(str, words)],
                          capture_output=True, text=True)


def test_commands_from_result_files_to_page(tmp_path):
    print("mc record: record, todo and page on the four case samples")
    record = tmp_path / "mc.tsv"
    assert command("hash").stdout == f"{TREE_HASH}\n"
    done = command("record", record, *sorted(CASES.glob("*/seed_*.txt")))
    assert done.returncode == 0, done.stderr
    assert len(summarise_mc.read_record(record)) == 4
    done = command("todo", tmp_path / "mc", record, "--pairs", "2")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == [str(tmp_path / "mc" / "cold" / "seed_20001.txt"),
                                   str(tmp_path / "mc" / "hot" / "seed_20001.txt")]

    done = command("page", record, tmp_path / "mc.md", "--pairs", "1")
    assert done.returncode == 1
    page = (tmp_path / "mc.md").read_text()
    assert "All 4 samples ran." in page
    assert "| 85 C | 2 of 2 | 0 | 1 | 1 | 1 | 0 | 0 |" in page
    assert "seed 10002 gave no figures: the mc run stopped before lost_cells" in page
    assert "The netlists of this page have the hash `c314525fdb50`. The record holds 4 lines for them" in page
    assert "0 lines of other netlists." in page
    assert "`spice/inverter.sp`" in page and "`spice/unused.sp`" not in page
    assert "## The first 178 samples" in page


def test_todo_prints_nothing_but_targets(tmp_path):
    print("mc record: todo records a left result file and prints only the targets")
    build = tmp_path / "mc"
    (build / "cold").mkdir(parents=True)
    shutil.copy(CASES / "cold" / "seed_10001.txt", build / "cold" / "seed_10001.txt")
    (tmp_path / "mc.tsv").write_text(record_text([]))
    done = command("todo", build, tmp_path / "mc.tsv", "--pairs", "1")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == [str(build / "cold" / "seed_10001.txt"), str(build / "hot" / "seed_10001.txt")]
    assert "recorded seed 10001 at -40 C" in done.stderr
    assert [s["seed"] for s in summarise_mc.read_record(tmp_path / "mc.tsv")] == [10001]


def test_page_needs_its_fixed_section(tmp_path):
    print("mc record: no page without the section on the first run")
    (tmp_path / "mc.tsv").write_text(record_text([]))
    done = command("page", tmp_path / "mc.tsv", tmp_path / "mc.md", "--earlier", tmp_path / "none.md")
    assert done.returncode == 2 and "missing" in done.stderr
    assert not (tmp_path / "mc.md").exists()


def test_record_command_stops_on_a_cut_off_result(tmp_path):
    print("mc record: a cut-off result file adds no line")
    record = tmp_path / "mc.tsv"
    done = command("record", record, CASES / "cold" / "seed_10002.txt", CASES / "truncated_seed_10001.txt")
    assert done.returncode == 2 and "'--- end' appears 0 times" in done.stderr
    assert not record.exists()
