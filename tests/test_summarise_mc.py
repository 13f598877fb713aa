"""Full mismatch record tests."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "summarise_mc.py"
TREE = ROOT / "tests" / "cases" / "mc" / "tree"
TREE_HASH = "c314525fdb50"
sys.path.insert(0, str(SCRIPT.parent))
import summarise_mc  # noqa: E402

GOOD = {"fails": 0, "read_fails": 0, "lost_cells": 0, "write_fails": 0, "write_far_ns": 1.2, "write_ns": 1.3,
        "pulse_ns": 3.0, "write_far_margin_ns": 1.8, "write_margin_ns": 1.7, "split_mv": 600.0, "pre_mv": 300.0}


def sample_text(seed, temp=-40, pair=1, figures=None, vos=1.5, cpu="20.0 1.0", mc_tail=None, netlists=TREE_HASH):
    """A result file as the Makefile writes it, with ngspice's print format"""
    figures = dict(GOOD, **(figures or {}))
    mc = [f"{name} = {value:.10e}" for name, value in figures.items()] if mc_tail is None else mc_tail
    lines = ["mc sample", f"seed = {seed}", f"temp = {temp}", f"pair = {pair}", "source = abc1234",
             f"hash = {netlists}", f"cpu_s = {cpu}", "--- signoff", "mc ss temp=-40.0 vdd=1.08 mismatch: fails=0", "signoff exit 0",
             "--- mc", f".option seed={seed} reltol=1e-4 klu", f".temp {temp}.0",
             "tc                  =  1.234e-08", *mc,
             "--- offset", f".option seed={seed} reltol=1e-4 klu", f".temp {temp}.0", f"vos_mv = {vos}",
             "--- end"]
    return "\n".join(lines) + "\n"


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    return path


def test_known_answer(tmp_path):
    print("summarise_mc: known figures over two samples")
    one = summarise_mc.parse(write(tmp_path, "seed_10001.txt", sample_text(
        10001, figures={"split_mv": 500.0, "write_margin_ns": 1.0}, vos=3.0)))
    two = summarise_mc.parse(write(tmp_path, "seed_10002.txt", sample_text(
        10002, figures={"split_mv": 700.0, "write_margin_ns": 3.0}, vos=-1.0)))
    result = summarise_mc.summary([one, two])
    assert result["ran"] == 2 and result["fails"] == 0
    assert result["split_mv"]["worst"] == 500.0
    assert result["split_mv"]["mean"] == pytest.approx(600.0)
    assert result["split_mv"]["sigma"] == pytest.approx(math.sqrt(2) * 100.0)
    assert result["vos_mean"] == pytest.approx(1.0)
    assert result["vos_sigma"] == pytest.approx(math.sqrt(8.0))
    # (600 - 1) / sqrt(20000 + 8)
    assert result["split_mv"]["sigmas"] == pytest.approx(599.0 / math.sqrt(20008.0))
    # margins 1 and 3 ns: mean 2, sigma sqrt 2
    assert result["write_margin_ns"]["sigmas"] == pytest.approx(2.0 / math.sqrt(2.0))
    assert one["cpu_s"] == pytest.approx(21.0)


def test_worst_in_both_orders(tmp_path):
    print("summarise_mc: worst of unequal samples, both orders")
    fast = summarise_mc.parse(write(tmp_path, "a.txt", sample_text(
        10001, figures={"write_ns": 1.1, "pre_mv": 250.0, "split_mv": -5.0})))
    slow = summarise_mc.parse(write(tmp_path, "b.txt", sample_text(
        10002, figures={"write_ns": 1.9, "pre_mv": 350.0, "split_mv": 400.0})))
    for order in ([fast, slow], [slow, fast]):
        result = summarise_mc.summary(order)
        assert result["write_ns"]["worst"] == 1.9
        assert result["pre_mv"]["worst"] == 250.0
        assert result["split_mv"]["worst"] == -5.0


def test_failures_are_counted(tmp_path):
    print("summarise_mc: a failing sample and a stopped run")
    bad = summarise_mc.parse(write(tmp_path, "a.txt", sample_text(
        10001, figures={"fails": 2, "read_fails": 1, "write_fails": 1})))
    stopped = summarise_mc.parse(write(tmp_path, "b.txt", sample_text(
        10002, mc_tail=["fails = 0", 'mc: error: sae does not rise in the read at 2.14E-07 s'])))
    assert stopped["mc"] is None and "sae does not rise" in stopped["error"]
    result = summarise_mc.summary([bad, stopped])
    assert result["fails"] == 2 and result["failing_samples"] == [10001]
    assert len(result["errors"]) == 1


@pytest.mark.parametrize("damage", ["truncated", "number", "twice", "seed", "temp", "exit"])
def test_garbled_file_fails(tmp_path, damage):
    print(f"summarise_mc: a {damage} result file must fail")
    text = sample_text(10001)
    if damage == "truncated":
        text = text[:text.index("--- offset")]
    elif damage == "number":
        text = text.replace("split_mv = 6.0000000000e+02", "split_mv = 6.00000#")
    elif damage == "twice":
        text = text.replace("pre_mv = ", "pre_mv = 1.0\npre_mv = ")
    elif damage == "seed":
        offset = text.index("--- offset")
        text = text[:offset] + text[offset:].replace("seed=10001", "seed=10002")
    elif damage == "temp":
        text = text.replace(".temp -40.0\ntc", ".temp 85.0\ntc")
    elif damage == "exit":
        text = text.replace("signoff exit 0\n", "")
    path = write(tmp_path, "seed_10001.txt", text)
    with pytest.raises(summarise_mc.Garbled):
        summarise_mc.parse(path)


def run(tmp_path, *extra):
    """Record every result file under tmp_path/mc, then write the page from the record"""
    results = sorted((tmp_path / "mc").glob("*/seed_*.txt"))
    done = subprocess.run([sys.executable, str(SCRIPT), "--root", str(TREE), "record", str(tmp_path / "mc.tsv"),
                           *map(str, results)], capture_output=True, text=True)
    if done.returncode:
        return done
    return subprocess.run([sys.executable, str(SCRIPT), "--root", str(TREE), "page", str(tmp_path / "mc.tsv"),
                           str(tmp_path / "mc.md"), "--pairs", "1", *extra], capture_output=True, text=True)


def test_missing_samples_are_reported(tmp_path):
    print("summarise_mc: one of four samples missing")
    for folder, temp in (("cold", -40), ("hot", 85)):
        write(tmp_path / "mc" / folder, "seed_10001.txt", sample_text(10001, temp))
    write(tmp_path / "mc" / "cold", "seed_10002.txt", sample_text(10002, -40))
    done = run(tmp_path)
    assert done.returncode == 1
    record = (tmp_path / "mc.md").read_text()
    assert "1 of 4 samples are missing." in record
    assert "| 85 C | 1 of 2 | 1 |" in record


def test_garbled_file_stops_the_record(tmp_path):
    print("summarise_mc: no record line and no page from a garbled file")
    write(tmp_path / "mc" / "cold", "seed_10001.txt", sample_text(10001)[:200])
    done = run(tmp_path)
    assert done.returncode == 2 and "error" in done.stderr
    assert not (tmp_path / "mc.tsv").exists()
    assert not (tmp_path / "mc.md").exists()


def test_complete_run_passes(tmp_path):
    print("summarise_mc: four good samples")
    for folder, temp in (("cold", -40), ("hot", 85)):
        for n in (1, 2):
            write(tmp_path / "mc" / folder, f"seed_1000{n}.txt", sample_text(10000 + n, temp))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    page = (tmp_path / "mc.md").read_text()
    assert "All 4 samples ran." in page
    assert page.rstrip().endswith((ROOT / "runs" / "mc_first_178.md").read_text().rstrip())


def test_exit_of_older_time_file(tmp_path):
    print("summarise_mc: a signoff call that exited 1, its status also written by /usr/bin/time")
    text = sample_text(10001).replace("cpu_s = 20.0 1.0\n", "Command exited with non-zero status 1\ncpu_s = 20.0 1.0\n")
    sample = summarise_mc.parse(write(tmp_path, "a.txt", text.replace("signoff exit 0", "signoff exit 1")))
    assert sample["exit"] == 1 and sample["mc"]["fails"] == 0
    with pytest.raises(summarise_mc.Garbled):
        summarise_mc.parse(write(tmp_path, "b.txt", text))
