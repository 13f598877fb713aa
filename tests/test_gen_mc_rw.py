"""Critical row and column deck tests."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gen_mc_rw  # noqa: E402
from gen_macro import INPUTS, PERIOD, SETUP, checkerboard, clock, intended, pwl  # noqa: E402


def corner_times(text):
    """Times in ns of the corners of a PWL list"""
    return [float(t) for t in re.findall(r"([0-9.]+)n ", text)]


def test_edges_start_one_setup_after_the_operating_point():
    print("gen_mc_rw: one edge a cycle, the first one a setup time and a quiet nanosecond into the run")
    sequence = gen_mc_rw.cycles()
    edges = gen_mc_rw.edge_times(len(sequence))
    assert edges == [gen_mc_rw.FIRST_EDGE_NS + k * PERIOD for k in range(4)]
    assert gen_mc_rw.FIRST_EDGE_NS == 2.0

    # check that nothing moves before the first setup window and no rising edge comes early
    for name in INPUTS:
        levels = [intended(name, entry) for entry in sequence]
        moves = corner_times(pwl(levels, edges=edges))[1:]
        assert min(moves) >= edges[0] - SETUP - 0.1 > 0.5
    rises = corner_times(clock(len(sequence), edges))[1::4]
    assert rises[0] == edges[0] - 0.0625 and len(rises) == len(edges)


def test_both_writes_flip_the_far_cell_and_are_read_back():
    print("gen_mc_rw: the far cell is written with both values, each write flips it and is read back")
    sequence = gen_mc_rw.cycles()
    assert all(entry["judge"] for entry in sequence)
    assert {entry["addr"] for entry in sequence} == {gen_mc_rw.FAR}
    value = checkerboard(gen_mc_rw.ROW, gen_mc_rw.COLUMN)
    written = []
    for k, entry in enumerate(sequence):
        bit = (entry["data"] >> gen_mc_rw.SLICE) & 1
        if entry["op"] == "write":
            assert bit != value
            value = bit
            written.append(bit)
            assert sequence[k + 1]["op"] == "read"
        else:
            assert bit == value
    assert sorted(written) == [0, 1]


def test_figures_taken_in_their_own_cycles():
    print("gen_mc_rw: each write and sense time is measured from its own edge and checked within its cycle")
    sequence = gen_mc_rw.cycles()
    edges = [11.0 + k * PERIOD for k in range(len(sequence))]
    text = "\n".join(gen_mc_rw.analog_figures(sequence, edges))
    writes = [float(t) for t in re.findall(r"meas tran tw\d+ when .* td=([0-9.]+)n", text)]
    senses = [float(t) for t in re.findall(r"meas tran ts\d+ when .* td=([0-9.]+)n", text)]
    assert writes == [edges[0], edges[2]] and senses == [edges[1], edges[3]]
    for edge in edges:
        assert f"gt {edge + PERIOD:g}e-9" in text


def test_isolation_keeps_the_pins_in_use():
    print("gen_mc_rw: the isolation copy keeps the clock, command, address and slice 3's data and Q")
    lines = gen_mc_rw.isolation()
    header = lines[1].split()
    assert header[:2] == [".subckt", "isolation_slice3"]
    for k in range(3):
        assert f"d{k}" not in header and f"d{k}_i" not in header and f"q{k}" not in header
    devices = [line.split()[0] for line in lines[2:] if line and not line.startswith("*")]
    assert {"xd3", "xq3", "xce", "xwe", "xa0", "xa5", "xclk_n1", "xclk_p2"} <= set(devices)
    assert not {"xd0", "xd1", "xd2", "xq0", "xq1", "xq2"} & set(devices)
    assert lines[-2] == ".ends"
    assert gen_mc_rw.driven_inputs() == [name for name in INPUTS if name not in ("d0", "d1", "d2")]


def test_every_latch_held_in_the_operating_point():
    print("gen_mc_rw: the eight registers hold zeros, the cycle flip-flop is clear and Q is low")
    lines = gen_mc_rw.held_latches()
    registers = [re.match(r"\.ic v\(xctl\.(\w+)\.slave\)=\{vdd\}$", line) for line in lines[:-2]]
    assert all(registers) and len(registers) == 8
    assert {match.group(1) for match in registers} == {"xrwe", "xrd3"} | {f"xra{k}" for k in range(6)}
    assert lines[-2:] == [".ic v(xctl.act)=0", ".ic v(xslice.xsa.hold)=0"]


def test_committed_deck_starts_from_the_operating_point():
    print("gen_mc_rw: the deck's supply is up from the start and its transient starts from the operating point")
    deck = (ROOT / "benches/mc_rw.sp").read_text()
    assert "\nvvdd vdd 0 {vdd}\n" in deck
    transients = re.findall(r"^tran .*$", deck, re.MULTILINE)
    assert len(transients) == 1 and "uic" not in transients[0]
    assert deck.count(".ic v(xctl.") == 9


def awake_deck(vddp, ret_hold):
    """Sources at fixed levels in place of the supplies, under the deck's check of its start"""
    return ["Known start", "vvdd vdd 0 1.08", f"vvddp vddp 0 {vddp}", f"vhold ret_hold 0 {ret_hold}",
            "rvddp vddp 0 1k", "rhold ret_hold 0 1k", ".control", "tran 10p 1n",
            *gen_mc_rw.awake_check(), "echo started", ".endc", ".end"]


@pytest.mark.parametrize("vddp, ret_hold, starts", [(1.08, 0.0, True), (1.0, 0.0, False), (1.08, 0.1, False),
                                                    (0.3, 1.08, False)])
def test_awake_check(tmp_path, vddp, ret_hold, starts):
    print(f"gen_mc_rw: a run that starts with vddp at {vddp} V and ret_hold at {ret_hold} V "
          f"{'goes on' if starts else 'stops'}")
    deck = tmp_path / "start.sp"
    deck.write_text("\n".join(awake_deck(vddp, ret_hold)) + "\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert ("started" in output) == starts
    assert (run.returncode == 0) == starts, output
    assert ("does not start with vddp up" in output) == (not starts)
