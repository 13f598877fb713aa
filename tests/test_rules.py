"""Layout rule script tests."""

import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
CASES = sorted((ROOT / "tests" / "cases" / "rules").glob("*.json"))
FIGURE = re.compile(r"^(\w+) = (\S+)$")
FIGURE_NAMES = ("lu_b_worst_um", "wide_space_margin_um", "wide_space_violations")
TOLERANCE_UM = 0.001
DBU = 0.001


def kit_layers():
    # Read layer numbers from the kit's layer properties, apart from the script's own table
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    layers = {}
    for properties in ElementTree.parse(path).getroot().iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
    return layers


KIT_LAYERS = kit_layers()


def kit_layer(name):
    return KIT_LAYERS[name if "." in name else name + ".drawing"]


def to_dbu(value):
    return round(value / DBU)


def shape(item):
    if "box" in item:
        return db.Polygon(db.Box(*(to_dbu(v) for v in item["box"])))
    polygon = db.Polygon([db.Point(to_dbu(x), to_dbu(y)) for x, y in item["polygon"]])
    if "hole" in item:
        polygon.insert_hole([db.Point(to_dbu(x), to_dbu(y)) for x, y in item["hole"]])
    return polygon


def write_gds(case, path):
    layout = db.Layout()
    layout.dbu = DBU
    cells = {case["cell"]: case["shapes"], **case.get("other_cells", {})}
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for item in shapes:
            cell.shapes(layout.layer(*kit_layer(item["layer"]))).insert(shape(item))
    top = layout.cell(case["cell"])
    for place in case.get("place", []):
        x, y = place["at"]
        top.insert(db.CellInstArray(layout.cell(place["cell"]).cell_index(), db.Trans(to_dbu(x), to_dbu(y))))
    layout.write(str(path))


def run(gds, top=None):
    command = [sys.executable, str(SCRIPT), str(gds)] + (["--top", top] if top else [])
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    print(result.stderr, end="")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def check_failed(result, message=None):
    assert result.returncode == 2, result.stdout + result.stderr
    assert "RULES PASS" not in result.stdout
    assert "RULES ERROR" in result.stdout
    if message:
        assert message in result.stderr


@pytest.mark.parametrize("case_path", CASES, ids=[path.stem for path in CASES])
def test_case(case_path, tmp_path):
    case = json.loads(case_path.read_text())
    gds = tmp_path / f"{case_path.stem}.gds"
    write_gds(case, gds)
    result, figures = run(gds, case.get("top"))

    # Check the exit code and verdict
    if case["exit"] == 2:
        check_failed(result, case.get("error"))
        return
    assert result.returncode == case["exit"], result.stdout + result.stderr
    verdict = result.stdout.splitlines()[-1]
    assert verdict == ("RULES PASS" if case["exit"] == 0 else "RULES FAIL")
    assert set(figures) == set(FIGURE_NAMES)

    # Check each figure against its known amount
    for name, expected in case["figures"].items():
        expected = float(expected)
        if name == "wide_space_violations" or expected == float("inf"):
            assert figures[name] == expected, name
        else:
            assert abs(figures[name] - expected) <= TOLERANCE_UM, f"{name} {figures[name]} against {expected}"


def test_case_files_present():
    assert len(CASES) >= 20


def test_missing_gds(tmp_path):
    result, figures = run(tmp_path / "nothing.gds")
    check_failed(result, "no GDS file")
    assert not figures


def garbled_cases(tmp_path):
    # Cut a good GDS in half, and write bytes that are no GDS at all
    good = tmp_path / "good.gds"
    write_gds(json.loads(CASES[0].read_text()), good)
    data = good.read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(data[:len(data) // 2])
    noise = tmp_path / "noise.gds"
    noise.write_bytes(bytes((i * 37 + 11) % 256 for i in range(997)))
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    return truncated, noise, empty


def test_garbled_gds(tmp_path):
    for path in garbled_cases(tmp_path):
        print(f"garbled input {path.name}")
        result, figures = run(path)
        check_failed(result)
        assert not figures
