"""Full mismatch deck sequence tests."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import gen_mc  # noqa: E402
from gen_macro import checkerboard, cycle  # noqa: E402


def test_words_and_cells():
    print("gen_mc: the 19 words cover the 31 cells of row 15 and column 15 once each")
    words = gen_mc.critical_words()
    assert words == list(range(3, 60, 4)) + [60, 61, 62, 63]
    cells = [gen_mc.cell(a, bit) for a in words for bit in gen_mc.critical_bits(a)]
    assert len(cells) == len(set(cells)) == 31
    assert set(cells) == set(gen_mc.critical_cells())
    assert gen_mc.critical_bits(7) == [3] and gen_mc.critical_bits(61) == [0, 1, 2, 3]
    assert gen_mc.cell(61, 2) == (15, 9)


def test_every_cell_flips_both_ways_and_is_read_after_each_write():
    print("gen_mc: each cell written with both values, each write flips it, each value read back")
    sequence = gen_mc.cycles()
    assert len(sequence) == 78 and [entry["op"] for entry in sequence[:2]] == ["idle", "read"]
    assert not any(entry["judge"] for entry in sequence[:2])
    reads, signs, edges, plans, written = gen_mc.schedule(sequence)
    assert len(reads) == 38 and len(edges) == 38
    for rc, plan in plans.items():
        level = checkerboard(*rc)
        values = [value for value in plan if value != 2]
        assert values == [1 - level, level]
        assert [value for _, value in written[rc]] == values
    # every written value is read back on its slice before the cell is written again
    for rc in plans:
        row, column = rc
        bit = column // 4
        address = row << 2 | column % 4
        expected = None
        for k, entry in enumerate(sequence):
            if entry["addr"] == address and entry["op"] == "write":
                expected = (entry["data"] >> bit) & 1
            if entry["addr"] == address and entry["op"] == "read" and entry["judge"]:
                assert (entry["data"] >> bit) & 1 == expected
                assert signs[bit][reads.index(gen_mc.FIRST_EDGE + k * gen_mc.PERIOD)] == (1 if expected else -1)


def test_reads_judge_only_simulated_cells():
    print("gen_mc: a read of a column word judges slice 3 alone")
    reads, signs, _, _, _ = gen_mc.schedule(gen_mc.cycles())
    column_read = gen_mc.cycles().index(next(e for e in gen_mc.cycles() if e["op"] == "read" and e["addr"] == 7))
    n = reads.index(gen_mc.FIRST_EDGE + column_read * gen_mc.PERIOD)
    assert [signs[j][n] for j in range(4)][:3] == [0, 0, 0] and signs[3][n] != 0


def test_compose_keeps_negative_values_apart():
    print("gen_mc: negative values in parentheses")
    assert gen_mc.compose("sign", [0, -1, 1]) == "compose sign values 0 (-1) 1"


def test_single_write_is_refused():
    print("gen_mc: a cell written once cannot be indexed in ngspice, so the writer refuses it")
    sequence = gen_mc.cycles()[:3] + [cycle("write", 63, 0xF)]
    with pytest.raises(SystemExit):
        gen_mc.writes(sequence)
