"""Macro measurement script tests."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure_macro.py"
sys.path.insert(0, str(SCRIPT.parent))
import measure_macro  # noqa: E402

VDD = 1.2
PERIOD = 10.0
FIRST_EDGE = 5.0
CLOCK_DELAY = 0.12
GAIN = 8.0
PROBE_MV = 10.0
LAG_LEVEL_MV = 40.0
SLICES = 4
SIGNALS = {
    "clk": "v(clk)", "vdd": "v(vdd)", "supply_current": "i(vvdd)", "sae": "v(xdut.sae)",
    "q": [f"v(q{j})" for j in range(SLICES)],
    "dl": [f"v(xdut.dl{j})" for j in range(SLICES)], "dlb": [f"v(xdut.dlb{j})" for j in range(SLICES)],
    "pre_a": [f"v(xdut.o2a{j})" for j in range(SLICES)], "pre_b": [f"v(xdut.o2b{j})" for j in range(SLICES)],
    "gain_a": "v(xgain.o2a)", "gain_b": "v(xgain.o2b)",
}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class Macro:
    """Synthetic macro run of PWL sources, written as a vector file and an ngspice raw file."""

    def __init__(self, q=0b0101, gain=GAIN):
        self.q = q
        self.cycles = []
        self.start = {"v(clk)": 0.0, "v(xdut.sae)": 0.0, "supply": 0.0,
                      "v(xgain.o2a)": 0.6 + gain * PROBE_MV / 2e3, "v(xgain.o2b)": 0.6 - gain * PROBE_MV / 2e3}
        for j in range(SLICES):
            self.start.update({f"v(q{j})": VDD * (q >> j & 1), f"v(xdut.dl{j})": VDD, f"v(xdut.dlb{j})": VDD,
                               f"v(xdut.o2a{j})": 0.6, f"v(xdut.o2b{j})": 0.6})
        self.steps = {node: [] for node in self.start}

    def step(self, node, time, value, ramp=0.1):
        self.steps[node].append((time - ramp / 2, time + ramp / 2, value))

    def cycle(self, op, data, judge, current_ma):
        edge = FIRST_EDGE + PERIOD * len(self.cycles)
        self.cycles.append({"edge_ns": edge, "op": op, "addr": 0, "data": data, "judge": judge})
        self.step("v(clk)", edge + CLOCK_DELAY, VDD)
        self.step("v(clk)", edge + PERIOD / 2, 0.0)
        self.step("supply", edge, current_ma * 1e-3, ramp=0.002)
        return edge

    def idle(self, judge=False, glitch=(), current_ma=3.0):
        edge = self.cycle("idle", 0, judge, current_ma)
        self.glitch(edge, glitch)

    def write(self, data, judge=True, glitch=(), current_ma=3.0):
        edge = self.cycle("write", data, judge, current_ma)
        self.glitch(edge, glitch)

    def glitch(self, edge, bits):
        for j in bits:
            level = VDD * (self.q >> j & 1)
            self.step(f"v(q{j})", edge + 2.0, VDD - level)
            self.step(f"v(q{j})", edge + 3.0, level)

    def read(self, data, rise=1.5, fall=1.5, split_dl=100.0, split_pre=80.0, judge=True, current_ma=1.5,
             stuck=(), sense=True, expected=None, edges=None, pre_delay=0.0):
        """Read data onto Q; edges gives one bit its own (delay, level) steps instead."""
        edge = self.cycle("read", data if expected is None else expected, judge, current_ma)
        split_dl = split_dl if isinstance(split_dl, list) else [split_dl] * SLICES
        edges = dict(edges or {})
        for j in range(SLICES):
            new = data >> j & 1
            if new != (self.q >> j & 1) and j not in stuck and j not in edges:
                edges[j] = [(rise if new else fall, new)]
            for delay, level in edges.get(j, []):
                self.step(f"v(q{j})", edge + CLOCK_DELAY + delay, VDD * level)
                self.q = self.q & ~(1 << j) | level << j

            # Split the data lines and the preamplifier outputs toward the read value, half each side
            sign = 1 if new else -1
            line, pre = sign * split_dl[j] / 2e3, sign * split_pre * GAIN / 2e3
            for node, value in ((f"v(xdut.dl{j})", VDD - 0.2 + line), (f"v(xdut.dlb{j})", VDD - 0.2 - line),
                                (f"v(xdut.o2a{j})", 0.6 + pre), (f"v(xdut.o2b{j})", 0.6 - pre)):
                self.step(node, edge + 0.5 + (pre_delay if "o2" in node else 0.0), value)
                self.step(node, edge + 2.5, self.start[node])
        if sense:
            self.step("v(xdut.sae)", edge + 1.2, VDD)
            self.step("v(xdut.sae)", edge + 4.0, 0.0)

    def pwl(self, node):
        points, value = [(0.0, self.start[node])], self.start[node]
        for begin, end, new in self.steps[node]:
            points += [(begin, value), (end, new)]
            value = new
        return "pwl(" + " ".join(f"{t:.4f}n {v:.6g}" for t, v in points) + ")"

    def save(self, folder, stop_ns=None, omit=(), extra=None):
        """Write macro.json and simulate macro.raw in folder."""
        folder = Path(folder)
        stop_ns = stop_ns or FIRST_EDGE + PERIOD * len(self.cycles)
        vectors = {"period_ns": PERIOD, "slices": SLICES, "gain_probe_mv": PROBE_MV, "signals": SIGNALS,
                   "lag_level_mv": LAG_LEVEL_MV,
                   "cycles": self.cycles, **(extra or {})}
        (folder / "macro.json").write_text(json.dumps(vectors, indent=1))

        # Place the xdut and xgain nodes in portless subcircuits to get hierarchical names
        lines = ["* synthetic macro waveforms"]
        for instance in ("xdut", "xgain"):
            lines.append(f".subckt {instance[1:]}")
            for node in self.start:
                if node.startswith(f"v({instance}."):
                    local = node[len(instance) + 3:-1]
                    lines.append(f"v{local} {local} 0 {self.pwl(node)}")
            lines += [".ends", f"{instance} {instance[1:]}"]
        lines += ["vvdd vdd 0 dc 1.2", f"iload vdd 0 {self.pwl('supply')}"]
        lines += [f"v{node[2:-1]} {node[2:-1]} 0 {self.pwl(node)}" for node in self.start if "(q" in node or node == "v(clk)"]
        traces = [node for node in self.start if node != "supply"] + ["v(vdd)", "i(vvdd)"]
        lines += [".control", "set num_threads=1", f"tran 0.1n {stop_ns}n",
                  "write macro.raw " + " ".join(t for t in traces if t not in omit), ".endc", ".end"]
        (folder / "macro.sp").write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", "macro.sp"], cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0 and (folder / "macro.raw").is_file(), done.stdout + done.stderr
        return folder / "macro.json", folder / "macro.raw"


def measure(vectors, raw=None, folder=None):
    """Run the script as signoff does and return its exit code, figures and log."""
    command = [sys.executable, str(SCRIPT), str(vectors)] + (["--raw", str(raw)] if raw else [])
    environment = dict(os.environ, SIGNOFF_DIR=str(folder)) if folder else os.environ
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    lines = done.stdout.splitlines()
    assert all(FIGURE.match(line) for line in lines), f"stray output: {done.stdout!r}"
    figures = {FIGURE.match(line)[1]: float(FIGURE.match(line)[2]) for line in lines}
    print(f"  exit {done.returncode}, {figures}")
    return done.returncode, figures, done.stderr


def reset(macro):
    """Give the reset sequence of the bench: idle cycles and one unjudged read."""
    macro.idle()
    macro.read(macro.q, judge=False)


def test_crossings_sampling_and_integration():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([-1.0, 1.0, 3.0, -1.0, -1.0])
    print("checking crossings at 0.5 (rising) and 2.75 ns (falling)")
    assert measure_macro.crossings(time, wave, +1) == pytest.approx([0.5])
    assert measure_macro.crossings(time, wave, -1) == pytest.approx([2.75])
    assert measure_macro.crossings(time, wave, 0) == pytest.approx([0.5, 2.75])
    assert measure_macro.sample(time, wave, 2.5) == pytest.approx(1.0)

    print("checking integrals of a constant and a ramp between samples")
    assert measure_macro.integrate(time, np.full(5, 2.0), 0.5, 3.25) == pytest.approx(5.5)
    assert measure_macro.integrate(time, time, 0.5, 2.5) == pytest.approx(3.0)


def test_known_delay_from_signoff_dir(tmp_path):
    macro = Macro()
    reset(macro)
    macro.write(0b1010)
    macro.read(0b1010, rise=1.83, fall=2.27)
    macro.read(0b0101, rise=1.61, fall=1.94)
    vectors, _ = macro.save(tmp_path)
    code, figures, log = measure(vectors, folder=tmp_path)

    print("checking access 2.27 ns (fall), 1.83 ns (rise) from the clock crossing, and no errors")
    assert code == 0, log
    assert figures["errors"] == 0
    assert figures["access_rise_ns"] == pytest.approx(1.83, abs=0.003)
    assert figures["access_fall_ns"] == pytest.approx(2.27, abs=0.003)
    assert figures["access_ns"] == pytest.approx(2.27, abs=0.003)
    assert "q1 rose at 1.830 ns" in log

    print("checking splits of 100 mV on dl and 80 mV at the preamplifier")
    assert figures["split_dl_mv"] == pytest.approx(100.0, abs=0.01)
    assert figures["split_pre_mv"] == pytest.approx(80.0, abs=0.01)
    assert figures["split_mv"] == pytest.approx(80.0, abs=0.01)


def test_swapped_edges_are_caught(tmp_path):
    macro = Macro()
    reset(macro)
    macro.read(0b1010, expected=0b0101)
    macro.read(0b0101, expected=0b1010)
    code, figures, log = measure(*macro.save(tmp_path))

    print("checking that Q moving against every expected bit gives 8 errors and fails")
    assert code != 0
    assert figures["errors"] == 8
    assert "access_ns" not in figures
    assert "no judged read toggles Q" in log


def test_q_is_timed_at_its_last_edge_the_right_way(tmp_path):
    macro = Macro()
    reset(macro)
    macro.read(0b1010, edges={1: [(1.2, 1), (1.6, 0), (2.3, 1)], 3: [(1.4, 1), (2.5, 0)]})
    code, figures, log = measure(*macro.save(tmp_path))

    print("checking q1 rising at 1.2 and again at 2.3 ns is timed at 2.3 ns")
    print("checking q3 rising at 1.4 ns and falling back at 2.5 ns is timed at 1.4 ns and read wrong")
    assert code == 0, log
    assert "q1 rose at 2.300 ns" in log and "q3 rose at 1.400 ns" in log
    assert figures["access_rise_ns"] == pytest.approx(2.3, abs=0.003)
    assert figures["errors"] == 1


def test_unjudged_cycles_are_left_out(tmp_path):
    macro = Macro()
    macro.idle()
    macro.read(0b1010, rise=3.9, fall=3.9, split_dl=20.0, split_pre=10.0, judge=False, current_ma=9.0)
    macro.write(0b0101, judge=False, glitch=[0])
    macro.read(0b0101)
    code, figures, log = measure(*macro.save(tmp_path))

    print("checking a slow, weak unjudged read and a glitching unjudged write change no figure")
    assert code == 0, log
    assert figures["errors"] == 0
    assert figures["access_ns"] == pytest.approx(1.5, abs=0.003)
    assert figures["split_mv"] == pytest.approx(80.0, abs=0.01)
    assert figures["energy_pj"] == pytest.approx(18.0, abs=0.005)


@pytest.mark.parametrize("delays", [(1.4, 2.6), (2.6, 1.4)])
def test_worst_access_in_both_orders(tmp_path, delays):
    macro = Macro()
    reset(macro)
    for data, delay in zip((0b1010, 0b0101), delays):
        macro.read(data, rise=delay, fall=delay)
    code, figures, log = measure(*macro.save(tmp_path))

    print(f"checking reads of {delays} ns give access 2.6 ns")
    assert code == 0, log
    assert figures["access_ns"] == pytest.approx(2.6, abs=0.003)


@pytest.mark.parametrize("splits", [((120.0, 70.0), (90.0, 110.0)), ((90.0, 110.0), (120.0, 70.0))])
def test_smallest_split_in_both_orders(tmp_path, splits):
    macro = Macro()
    reset(macro)
    for data, (line, pre) in zip((0b1010, 0b0101), splits):
        macro.read(data, split_dl=line, split_pre=pre)
    code, figures, log = measure(*macro.save(tmp_path))

    print(f"checking (dl, preamplifier) splits {splits} give 90 mV on dl, 70 mV at the preamplifier")
    assert code == 0, log
    assert figures["split_dl_mv"] == pytest.approx(90.0, abs=0.01)
    assert figures["split_pre_mv"] == pytest.approx(70.0, abs=0.01)
    assert figures["split_mv"] == pytest.approx(70.0, abs=0.01)


@pytest.mark.parametrize("delays", [(0.1, 0.3), (0.3, 0.1)])
def test_worst_preamplifier_lag_in_both_orders(tmp_path, delays):
    macro = Macro()
    reset(macro)
    for data, delay in zip((0b1010, 0b0101), delays):
        macro.read(data, pre_delay=delay)
    code, figures, log = measure(*macro.save(tmp_path))

    # dl reaches 40 of 100 mV 0.01 ns before the middle of its ramp, the preamplifier 40 of 80 mV at it
    print(f"checking preamplifier steps {delays} ns after the data lines give a lag of 0.31 ns")
    assert code == 0, log
    assert figures["pre_lag_ns"] == pytest.approx(0.31, abs=0.003)


def test_lag_left_out_when_the_preamplifier_misses_sae(tmp_path):
    macro = Macro()
    reset(macro)
    macro.read(0b1010, pre_delay=0.2)
    macro.read(0b0101, pre_delay=1.0)
    code, figures, log = measure(*macro.save(tmp_path))

    print("checking a preamplifier that reaches the level after sae gives no lag and a low split")
    assert code == 0, log
    assert "pre_lag_ns" not in figures
    assert figures["split_pre_mv"] < 1.0
    assert "no lag" in log


def test_wrong_signed_split_is_negative(tmp_path):
    macro = Macro()
    reset(macro)
    macro.read(0b1010, split_dl=[100.0, 100.0, -30.0, 100.0])
    code, figures, log = measure(*macro.save(tmp_path))

    print("checking a split of -30 mV on slice 2 gives split_mv = -30")
    assert code == 0, log
    assert figures["split_dl_mv"] == pytest.approx(-30.0, abs=0.01)
    assert figures["split_mv"] == pytest.approx(-30.0, abs=0.01)


def test_energy_of_known_current(tmp_path):
    macro = Macro()
    reset(macro)
    macro.write(0b1010, current_ma=4.0)
    macro.read(0b1010, current_ma=1.5)
    macro.idle(current_ma=4.0)
    macro.read(0b0101, current_ma=1.5)
    code, figures, log = measure(*macro.save(tmp_path))

    print("checking 1.5 mA at 1.2 V over 10 ns reads gives 18 pJ, other cycles at 4 mA left out")
    assert code == 0, log
    assert figures["energy_pj"] == pytest.approx(18.0, abs=0.005)


@pytest.mark.parametrize("op", ["write", "idle"])
def test_q_change_in_write_or_idle_is_an_error(tmp_path, op):
    macro = Macro()
    reset(macro)
    if op == "write":
        macro.write(0b1010, glitch=[2])
    else:
        macro.idle(judge=True, glitch=[2])
    macro.read(0b1010)
    code, figures, log = measure(*macro.save(tmp_path))

    print(f"checking a glitch on q2 in a judged {op} counts one error")
    assert code == 0, log
    assert figures["errors"] == 1
    assert "q2 changed" in log


def test_read_that_does_not_toggle_fails(tmp_path):
    macro = Macro()
    reset(macro)
    macro.read(0b1010, stuck=[1])
    code, figures, log = measure(*macro.save(tmp_path))

    print("checking a stuck q1 fails the run, names the read and bit, and still counts its error")
    assert code != 0
    assert "read at 25.0 ns: q1 must rise and does not" in log
    assert figures["errors"] == 1
    assert "access_ns" not in figures and "access_rise_ns" not in figures
    assert figures["access_fall_ns"] == pytest.approx(1.5, abs=0.003)


def test_solid_background_needs_no_toggle_only_when_told(tmp_path):
    for required, expected_code in ((False, 0), (True, 1)):
        macro = Macro()
        reset(macro)
        macro.read(macro.q)
        macro.read(macro.q)
        folder = tmp_path / str(required)
        folder.mkdir()
        code, figures, log = measure(*macro.save(folder, extra={"access_required": required}))

        print(f"checking reads that never toggle Q with access_required {required}")
        assert code == expected_code
        assert figures["errors"] == 0
        assert "access_ns" not in figures
        assert ("no judged read toggles Q" in log) == required


def test_missing_sae_and_bad_gain_fail(tmp_path):
    macro = Macro()
    reset(macro)
    macro.read(0b1010, sense=False)
    code, figures, log = measure(*macro.save(tmp_path))
    print("checking a read without sae fails and prints no split")
    assert code != 0 and "sae does not rise" in log
    assert not any(name.startswith("split") for name in figures)

    macro = Macro(gain=0.0)
    reset(macro)
    macro.read(0b1010)
    code, figures, log = measure(*macro.save(tmp_path))
    print("checking a gain of zero fails and prints only the data-line split")
    assert code != 0 and "gain" in log
    assert "split_pre_mv" not in figures and "split_mv" not in figures
    assert figures["split_dl_mv"] == pytest.approx(100.0, abs=0.01)


def test_truncated_raw_fails(tmp_path):
    macro = Macro()
    reset(macro)
    macro.read(0b1010)
    vectors, raw = macro.save(tmp_path, stop_ns=34.998)
    print("checking a raw file 2 ps short of the last cycle passes")
    assert measure(vectors, raw)[0] == 0

    vectors, raw = macro.save(tmp_path, stop_ns=34.0)
    code, figures, log = measure(vectors, raw)
    print("checking a raw file 1 ns short of the last cycle fails with no figure")
    assert code != 0 and figures == {} and "spans" in log

    data = macro.save(tmp_path)[1].read_bytes()
    for size in (len(data) // 2, len(data) - 3, 0):
        raw.write_bytes(data[:size])
        code, figures, log = measure(vectors, raw)
        print(f"checking a raw file cut to {size} of {len(data)} bytes fails with no figure")
        assert code != 0 and figures == {} and "raw file" in log


def test_missing_trace_fails(tmp_path):
    macro = Macro()
    reset(macro)
    macro.read(0b1010)
    code, figures, log = measure(*macro.save(tmp_path, omit=["v(xdut.dlb2)"]))
    print("checking a raw file without v(xdut.dlb2) fails with no figure")
    assert code != 0 and figures == {} and "lacks traces v(xdut.dlb2)" in log


def test_garbled_vectors_fail(tmp_path):
    macro = Macro()
    reset(macro)
    macro.read(0b1010)
    vectors, raw = macro.save(tmp_path)
    text = vectors.read_text()
    good = json.loads(text)
    short = dict(good, signals=dict(SIGNALS, q=SIGNALS["q"][:3]))
    unknown = dict(good, cycles=good["cycles"][:-1] + [dict(good["cycles"][-1], op="fetch")])
    cases = {"cut": text[: len(text) // 2], "no cycles key": json.dumps({k: good[k] for k in good if k != "cycles"}),
             "three q traces": json.dumps(short), "unknown op": json.dumps(unknown), "a list": "[]"}
    for name, content in cases.items():
        vectors.write_text(content)
        code, figures, log = measure(vectors, raw)
        print(f"checking a vector file with {name} fails with no figure")
        assert code != 0 and figures == {} and "vector file" in log

    print("checking a missing vector file and a missing raw file fail")
    assert measure(tmp_path / "none.json", raw)[0] != 0
    vectors.write_text(text)
    assert measure(vectors, tmp_path / "none.raw")[0] != 0
