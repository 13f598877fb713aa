"""Sign-off run recorder tests"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "record_run.py"


def fake_run(root, vos_lines):
    """Write a checkout with every configuration's report, and one offset sample for each with an offset bench"""
    subprocess.run(["git", "init", "-q", str(root)], check=True)
    subprocess.run(["git", "-C", str(root), "-c", "user.name=test", "-c", "user.email=test@example.com",
                    "commit", "-q", "--allow-empty", "-m", "empty"], check=True)
    for name in ("khaps", "colslice", "array", "testslice"):
        folder = root / "build" / "signoff" / name
        (folder / "spec").mkdir(parents=True)
        (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\noffset,tt,4.5,mV,layout\n")
        report = {"verdict": "OPEN", "figures": {"spec.offset": 4.5},
                  "checks": {"spec": {"items": [{"name": "offset", "status": "pass", "text": "4.5 mV"},
                                                {"name": "model_agreement", "status": "fail", "text": "none",
                                                 "pending": "not built"}]}}}
        (folder / "report.json").write_text(json.dumps(report))
        if name in ("khaps", "colslice"):
            (folder / "spec" / "offset" / "tt_sample_1").mkdir(parents=True)
            (folder / "spec" / "offset" / "tt_sample_1" / "run.log").write_text(vos_lines)


def record(root, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(root), "--out", str(out)],
                          capture_output=True, text=True)


def test_known_sample(tmp_path):
    fake_run(tmp_path / "run", "Circuit: offset\nvos_mv = -7.72437\n")
    result = record(tmp_path / "run", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    samples = (tmp_path / "out" / "khaps_offset_samples.csv").read_text().splitlines()
    assert samples == ["corner,sample,vos_mv", "tt,1,-7.72437"]
    verdicts = (tmp_path / "out" / "verdicts.txt").read_text()
    assert "khaps spec offset pass: 4.5 mV" in verdicts
    assert "khaps spec model_agreement open: none" in verdicts
    assert (tmp_path / "out" / "array_figures.csv").is_file()
    assert not (tmp_path / "out" / "array_offset_samples.csv").exists()


@pytest.mark.parametrize("log", ["vos_mv = nan-ish\n", "vos_mv = nan\n", "no figure here\n", "vos_mv = 1\nvos_mv = 2\n"])
def test_garbled_sample_fails(tmp_path, log):
    fake_run(tmp_path / "run", log)
    result = record(tmp_path / "run", tmp_path / "out")
    assert result.returncode != 0
    assert "record_run: error" in result.stderr


def test_missing_report_fails(tmp_path):
    fake_run(tmp_path / "run", "vos_mv = 1.0\n")
    (tmp_path / "run" / "build" / "signoff" / "colslice" / "report.json").unlink()
    result = record(tmp_path / "run", tmp_path / "out")
    assert result.returncode != 0
    assert "report.json is missing" in result.stderr
