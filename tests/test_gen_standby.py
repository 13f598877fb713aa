"""Standby deck tests."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gen_macro  # noqa: E402

TAIL = gen_macro.SETTLED_WINDOWS * gen_macro.SETTLED_WINDOW


def corner_times(text):
    """Times in ns of the corners of a PWL list"""
    return [float(t) for t in re.findall(r"([0-9.]+)n ", text)]


def settled_timing():
    return gen_macro.stopped(gen_macro.standby_segments(TAIL))


def supply_deck(read_ua, write_ua, stop=None, q=0.0, cell=1.32):
    """A current sink on the supply, one level for each window of each stop, under the settled deck's control,
    with the outputs and the cells of word 0 held at fixed levels"""
    cycles, _, ends = settled_timing()
    points = ["0n 0"]
    for levels, end in zip((read_ua, write_ua), ends):
        for k, level in enumerate(levels):
            start = end - (len(levels) - k) * gen_macro.SETTLED_WINDOW
            points += [f"{start + 0.05:g}n {level}u", f"{start + gen_macro.SETTLED_WINDOW - 0.05:g}n {level}u"]
    control = gen_macro.settled_control(cycles, ends)(1000)
    if stop:
        control = [re.sub(r"^tran 50p \S+", f"tran 50p {stop:g}n", line) for line in control]
    # the extracted array is flat, so its cells' nodes are xr0c0_q and not xr0c0.q
    held = [".subckt columns vss"]
    held += [f"vq{4 * bit} xr0c{4 * bit}_q vss {cell}" for bit in range(4)]
    held += [".ends", ".subckt macro vss", "xarray vss columns", ".ends", "xdut 0 macro"]
    held += [f"vq{bit} q{bit} 0 {q}" for bit in range(4)]
    return ["Known supply currents", "vvdd vdd 0 1.32", f"iload vdd 0 pwl({' '.join(points)})", *held,
            *control, ".endc", ".end"]


def window_deck(read_ua, write_ua, stop=None):
    """A current sink on the supply at one level through each stop, under the standby deck's control"""
    _, _, ends = gen_macro.stopped(gen_macro.standby_segments(gen_macro.STANDBY_TAIL))
    points = f"0n 0 30n {read_ua}u 64n {read_ua}u 70n {write_ua}u 118n {write_ua}u"
    control = gen_macro.standby_control(ends)(500)
    if stop:
        control = [re.sub(r"^tran 50p \S+", f"tran 50p {stop:g}n", line) for line in control]
    return ["Known supply currents", "vvdd vdd 0 1.32", f"iload vdd 0 pwl({points})", *control, ".endc", ".end"]


def ngspice(folder, lines):
    """Run a deck and return its exit status, its output and the figures that it printed"""
    deck = folder / "supply.sp"
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}
    return run.returncode, output, figures


def test_read_window_kept_and_no_input_moves_in_a_window():
    print("gen_macro: the standby deck keeps its read window and stimulus, and adds a write after it")
    cycles, edges, ends = gen_macro.stopped(gen_macro.standby_segments(gen_macro.STANDBY_TAIL))
    assert [entry["op"] for entry in cycles] == ["idle", "read", "write"]
    assert cycles[2]["data"] == 0xF and cycles[2]["addr"] == 0
    assert ends == [64.0, 118.0]
    windows = [(end - gen_macro.STANDBY_WINDOW, end) for end in ends]
    assert windows[0] == (44.0, 64.0)

    reset = gen_macro.reset(gen_macro.NEAR)
    for name in gen_macro.INPUTS:
        text = gen_macro.pwl([gen_macro.intended(name, entry) for entry in cycles], edges=edges)
        alone = gen_macro.pwl([gen_macro.intended(name, entry) for entry in reset])
        assert text.startswith(alone), name
        assert not any(start <= t <= end for t in corner_times(text) for start, end in windows), name
    clock = gen_macro.clock(len(cycles), edges)
    assert clock.startswith(gen_macro.clock(len(reset)))
    assert not any(start <= t <= end for t in corner_times(clock) for start, end in windows)


def test_settled_windows_tile_each_stop():
    print("gen_macro: four equal windows from the end of the cycles to the end of each stop")
    cycles, edges, ends = settled_timing()
    text = "\n".join(gen_macro.settled_control(cycles, ends)(5000))
    for case, end, last_edge in zip(("read", "write"), ends, (edges[1], edges[2])):
        spans = [(float(a), float(b)) for a, b in
                 re.findall(rf"meas tran {case}_window\d+ avg i\(vvdd\) from=(\S+)n to=(\S+)n", text)]
        assert len(spans) == gen_macro.SETTLED_WINDOWS
        assert all(b - a == gen_macro.SETTLED_WINDOW for a, b in spans)
        assert all(spans[k][1] == spans[k + 1][0] for k in range(len(spans) - 1))
        assert spans[0][0] == last_edge + gen_macro.PERIOD and spans[-1][1] == end


def test_settled_known_answer(tmp_path):
    print("supply settled at 0.9 uA after the read and 0.8 uA after the write")
    status, output, figures = ngspice(tmp_path, supply_deck([1.5, 1.2, 0.905, 0.9], [1.6, 1.0, 0.803, 0.8]))
    assert status == 0, output
    assert figures["leak_read_ua"] == pytest.approx(0.9, rel=2e-3)
    assert figures["leak_write_ua"] == pytest.approx(0.8, rel=2e-3)
    assert figures["drift_read_pct"] == pytest.approx(100 * 0.005 / 0.9, abs=0.02)
    assert figures["leak_ua"] == pytest.approx(0.9, rel=2e-3)


def test_settled_higher_case_either_way_round(tmp_path):
    print("the figure is the higher of the two stops, whichever stop it is")
    status, output, figures = ngspice(tmp_path, supply_deck([1.2, 1.0, 0.6, 0.6], [1.2, 1.0, 0.95, 0.95]))
    assert status == 0, output
    assert figures["leak_ua"] == pytest.approx(0.95, rel=2e-3)
    status, output, figures = ngspice(tmp_path, supply_deck([1.2, 1.0, 0.95, 0.95], [1.2, 1.0, 0.6, 0.6]))
    assert status == 0, output
    assert figures["leak_ua"] == pytest.approx(0.95, rel=2e-3)


@pytest.mark.parametrize("read_ua, write_ua", [([1.2, 1.0, 0.918, 0.9], [1.0, 0.9, 0.8, 0.8]),
                                               ([1.0, 0.9, 0.8, 0.8], [1.2, 1.0, 0.9, 0.918])])
def test_unsettled_tail_fails(tmp_path, read_ua, write_ua):
    print("last two windows 2 % apart, falling or rising, must stop the deck without a figure")
    status, output, figures = ngspice(tmp_path, supply_deck(read_ua, write_ua))
    assert status != 0
    assert "not settled" in output
    assert "leak_ua" not in figures


def test_missing_window_fails(tmp_path):
    print("a run that ends before the last window must stop the deck without a figure")
    status, output, figures = ngspice(tmp_path, supply_deck([1.0, 0.9, 0.9, 0.9], [1.0, 0.9, 0.9, 0.9], stop=700))
    assert status != 0
    assert "the transient stopped before 838 ns" in output
    assert "leak_ua" not in figures


@pytest.mark.parametrize("q, cell, node", [(0.0, 0.0, "v(xdut.xarray.xr0c0_q)"), (1.32, 1.32, "v(q0)")])
def test_missing_write_or_read_fails(tmp_path, q, cell, node):
    print(f"a word that the write did not flip, or Q that the read did not set, must stop the deck ({node})")
    status, output, figures = ngspice(tmp_path, supply_deck([1.0, 0.9, 0.9, 0.9], [1.0, 0.9, 0.9, 0.9], q=q, cell=cell))
    assert status != 0
    assert f"{node} is not" in output
    assert "leak_ua" not in figures


def test_standby_windows_known_answer(tmp_path):
    print("standby windows: 0.9 uA after the read and 0.7 uA after the write")
    status, output, figures = ngspice(tmp_path, window_deck(0.9, 0.7))
    assert status == 0, output
    assert figures["leak_ua"] == pytest.approx(0.9, rel=2e-3)
    assert figures["leak_write_ua"] == pytest.approx(0.7, rel=2e-3)


def test_standby_cut_short_fails(tmp_path):
    print("a standby run that ends inside the write window must stop without the write figure")
    status, output, figures = ngspice(tmp_path, window_deck(0.9, 0.7, stop=100))
    assert status != 0
    assert "the transient stopped before 118 ns" in output
    assert "leak_write_ua" not in figures
