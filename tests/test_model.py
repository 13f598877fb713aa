"""Model bench and model tests."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

WINDOW_BENCH = ROOT / "tests/cases/model/window_bench.sv"
RETENTION_BENCH = ROOT / "tests/cases/model/retention_bench.sv"
VDD = 1.2


def ngspice(folder, lines):
    """Run a deck of sources alone and return its exit status and output"""
    deck = folder / "known.sp"
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def crossing_deck(measures):
    """a rises through half VDD at 2.05 ns, b falls through it at 3.1 ns"""
    lines = ["Known crossings", f"vvdd vdd 0 {VDD}", f"va a 0 pwl(0 0 2n 0 2.1n {VDD})",
             f"vb b 0 pwl(0 {VDD} 3n {VDD} 3.2n 0)", "ra a 0 1k", "rb b 0 1k",
             ".control", "tran 10p 5n", "let half = vecmax(v(vdd)) / 2"]
    return lines + measures + [".endc", ".end"]


def test_crossings_known_answer(tmp_path):
    print("crossing measures on two ramps with known half-VDD times")
    measures = model.crossing("t_a", "v(a)", "rise", 1.0, 4.0, "a does not rise")
    measures += model.crossing("t_b", "v(b)", "fall", "t_a", 4.0, "b does not fall")
    measures += ["print t_a_ns", "print t_b_ns"]
    status, output = ngspice(tmp_path, crossing_deck(measures))
    assert status == 0, output
    times = model.parse_figures(output, ["t_a_ns", "t_b_ns"])
    assert times["t_a_ns"] == pytest.approx(2.05, abs=0.002)
    assert times["t_b_ns"] == pytest.approx(3.1, abs=0.002)
    assert model.interval("b after a", times["t_a_ns"], times["t_b_ns"]) == pytest.approx(1.05, abs=0.004)


def test_crossing_swapped_edge_fails(tmp_path):
    print("asking for a rise of the falling ramp must stop the deck")
    measures = model.crossing("t_b", "v(b)", "rise", 1.0, 4.0, "b does not rise")
    measures += ["print t_b_ns"]
    status, output = ngspice(tmp_path, crossing_deck(measures))
    assert status != 0
    assert "b does not rise" in output


def test_crossing_outside_window_fails(tmp_path):
    print("a crossing after the window's end must stop the deck")
    measures = model.crossing("t_b", "v(b)", "fall", 1.0, 3.0, "b does not fall in time")
    measures += ["print t_b_ns"]
    status, output = ngspice(tmp_path, crossing_deck(measures))
    assert status != 0
    assert "b does not fall in time" in output


def test_split_rate_known_answer():
    print("48 mV reached 0.15 ns after the wordline is 320 mV/ns")
    assert model.split_rate(48.0, 24.90, 25.05) == pytest.approx(320.0)
    with pytest.raises(model.BenchError):
        model.split_rate(48.0, 25.05, 24.90)


def test_worst_both_orders():
    print("the slower of sae to Q rising and falling, given either way round")
    assert model.worst([0.31, 0.36]) == 0.36
    assert model.worst([0.36, 0.31]) == 0.36
    with pytest.raises(model.BenchError):
        model.worst([])


def test_error_pct_known_answer():
    print("a model 10 % slow and 5 % fast")
    assert model.error_pct(3.3, 3.0) == pytest.approx(10.0)
    assert model.error_pct(2.85, 3.0) == pytest.approx(-5.0)
    with pytest.raises(model.BenchError):
        model.error_pct(2.8, 0.0)


def test_interval_reversed_fails():
    with pytest.raises(model.BenchError):
        model.interval("sae to Q", 26.8, 26.4)


def test_retention_step():
    print("a step of 1 us passes, a shorter or missing one fails")
    assert model.retention_step(1000.0) == 1000.0
    assert model.retention_step(1250.0) == 1250.0
    with pytest.raises(model.BenchError, match="at least 1000 ns"):
        model.retention_step(990.0)
    with pytest.raises(model.BenchError):
        model.retention_step(0.0)


def test_model_parameters_carry_wake_time():
    print("every model parameter comes from its figure, the wake time included")
    figures = {"clock_to_wordline_ns": 0.9, "clock_to_sense_ns": 2.4, "split_rate_mv_per_ns": 318.0,
               "offset_mv": -0.7, "sense_to_q_ns": 0.36, "write_ns": 0.19, "write_pulse_ns": 1.96,
               "t_wake_ns": 7.5}
    parameters = model.model_parameters(figures)
    assert sorted(parameters) == sorted(model.PARAMETERS)
    assert parameters["T_WAKE_NS"] == 7.5
    with pytest.raises(KeyError):
        model.model_parameters({name: value for name, value in figures.items() if name != "t_wake_ns"})


def test_reduced_decks_hold_ret_low_and_define_the_isolation():
    print("the reduced decks hold RET low, drive the pins that reach the circuit and define the isolation copy")
    sequence = [model.cycle("idle", judge=False), model.cycle("write", model.FAR, 0xF)]
    lines = model.stimulus(sequence)
    assert lines[-2:] == ["vret ret_s 0 0", "rret ret_s ret 500"]
    sources = [line.split()[0] for line in lines if line.startswith("v") and "pwl(" in line]
    assert sources == ["vclk"] + [f"v{name}" for name in model.gen_mc_rw.driven_inputs()]
    deck = model.reduced_deck("Known deck", sequence, 24.0, {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"})
    assert sum(line.startswith(".subckt isolation_slice3 ") for line in deck) == 1
    assert f".options {model.OPTIONS}" in deck and "tran 50p 24n 0 1000p uic" in deck


def test_parse_figures():
    print("figures read by name, missing, garbled and repeated ones refused")
    text = "t_clock             =  2.4e-08\nt_clock_ns = 2.4001e+01\nnoise line\nvos_mv = -0.69\n"
    assert model.parse_figures(text, ["t_clock_ns", "vos_mv"]) == {"t_clock_ns": 24.001, "vos_mv": -0.69}
    with pytest.raises(model.BenchError, match="not printed"):
        model.parse_figures(text, ["t_clock_ns", "t_sense_ns"])
    with pytest.raises(model.BenchError, match="not a number"):
        model.parse_figures("t_sense_ns = 2.4e+0x1\n", ["t_sense_ns"])
    with pytest.raises(model.BenchError):
        model.parse_figures("t_sense_ns = nan\n", ["t_sense_ns"])
    with pytest.raises(model.BenchError, match="twice"):
        model.parse_figures("vos_mv = 1\nvos_mv = 2\n", ["vos_mv"])
    with pytest.raises(model.BenchError):
        model.parse_figures("", ["vos_mv"])


def test_offset_deck_on_flat_slice():
    print("the offset deck names the flattened nets of the extracted slice")
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}

    class Capture:
        def ngspice(self, name, deck, names):
            self.deck = deck
            return {"vos_mv": -0.5}

    capture = Capture()
    assert model.offset(capture, environment) == {"offset_mv": -0.5}
    assert "xslice.xsa." not in capture.deck
    assert "v(xslice.xsa_set_b)" in capture.deck
    assert "$ROOT/spice/colslice.sp" not in capture.deck
    assert capture.deck.splitlines()[3:5] == [".include header.spice", ".include cells.spice"]


def window_run(tmp_path, **parameters):
    """Write 1010 to word 5 and read it back on the model, with the given window and figures"""
    overrides = [f"-Pwindow_bench.{name}={value}" for name, value in parameters.items()]
    binary = tmp_path / "window.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "window_bench"] + overrides
                   + [str(ROOT / "model/khaps.sv"), str(WINDOW_BENCH)], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout
    found = dict(re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE))
    assert set(found) == {"q", "changed_ns", "violations"}, output
    return found


def test_model_read_timing(tmp_path):
    print("a clean write and read: Q takes 1010 at clock to sae plus sae to Q")
    found = window_run(tmp_path)
    assert found == {"q": "1010", "changed_ns": "22.900", "violations": "0"}


def test_model_hold_violation(tmp_path):
    print("inputs that move 0.4 ns after the edge are counted and leave the data unknown")
    found = window_run(tmp_path, HOLD_NS=0.4)
    assert int(found["violations"]) > 0
    assert found["q"] == "xxxx"


def test_model_setup_violation(tmp_path):
    print("inputs that arrive 0.9 ns before the edge are counted and leave the data unknown")
    found = window_run(tmp_path, SETUP_NS=0.9)
    assert int(found["violations"]) > 0
    assert found["q"] == "xxxx"


def test_model_short_write_pulse(tmp_path):
    print("a write pulse shorter than the write time leaves the word unwritten")
    found = window_run(tmp_path, WRITE_NS=0.6, WRITE_PULSE_NS=0.5)
    assert found["q"] == "xxxx"
    assert found["violations"] == "0"
    assert window_run(tmp_path, WRITE_NS=0.6, WRITE_PULSE_NS=0.7)["q"] == "1010"


def test_model_offset_against_split(tmp_path):
    print("a split of 450 mV at sae resolves against 400 mV of offset and not against 500 mV")
    assert window_run(tmp_path, OFFSET_MV=400.0)["q"] == "1010"
    assert window_run(tmp_path, OFFSET_MV=500.0)["q"] == "xxxx"
    assert window_run(tmp_path, OFFSET_MV=-500.0)["q"] == "xxxx"


def retention_run(tmp_path, **parameters):
    """Write 1010 to word 5, read it, hold it in retention with writes of 0101 ignored, wake and read"""
    overrides = [f"-Pretention_bench.{name}={value}" for name, value in parameters.items()]
    binary = tmp_path / "retention.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "retention_bench"] + overrides
                   + [str(ROOT / "model/khaps.sv"), str(RETENTION_BENCH)], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    return run.returncode, dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE)), run.stdout + run.stderr


def test_model_retention_keeps_data(tmp_path):
    print("Q low in retention and after the wake until the read, writes in retention ignored")
    status, found, output = retention_run(tmp_path)
    assert status == 0, output
    assert found == {"q_before": "1010", "q_retained": "0000", "q_woken": "0000", "q": "1010", "word": "1010",
                     "violations": "0"}


def test_model_write_after_wake(tmp_path):
    print("a write 13 ns after the wake takes")
    status, found, output = retention_run(tmp_path, FIRST_WRITE=1)
    assert status == 0, output
    assert (found["q"], found["word"], found["violations"]) == ("0101", "0101", "0")


def test_model_entry_without_idle_edge(tmp_path):
    print("RET rising 2 ns after a read's edge, or before the idle edge, is counted")
    status, found, output = retention_run(tmp_path, THIRD=1)
    assert status == 0, output
    assert (found["q_retained"], found["q"], found["violations"]) == ("0000", "1010", "1")
    status, found, output = retention_run(tmp_path, RET_RISE_NS=25.0)
    assert status == 0, output
    assert (found["q"], found["violations"]) == ("1010", "1")


def test_model_entry_cuts_write(tmp_path):
    print("RET rising 0.5 ns after a write's edge is counted and leaves the word unknown")
    status, found, output = retention_run(tmp_path, THIRD=2, RET_RISE_NS=30.5)
    assert status == 0, output
    assert (found["word"], found["q"], found["violations"]) == ("xxxx", "xxxx", "1")


def test_model_wake_time(tmp_path):
    print("a read 5 ns after RET falls passes with a 5 ns wake and is spoilt with 9.9 ns")
    status, found, output = retention_run(tmp_path, RET_FALL_NS=85.0, T_WAKE_NS=5.0)
    assert status == 0, output
    assert (found["q"], found["violations"]) == ("1010", "0")
    status, found, output = retention_run(tmp_path, RET_FALL_NS=85.0, T_WAKE_NS=9.9)
    assert status == 0, output
    assert (found["q"], found["word"], found["violations"]) == ("xxxx", "1010", "1")


def test_model_write_inside_wake_time(tmp_path):
    print("a write 5 ns after RET falls with a 9.9 ns wake leaves the word unknown")
    status, found, output = retention_run(tmp_path, RET_FALL_NS=85.0, T_WAKE_NS=9.9, FIRST_WRITE=1)
    assert status == 0, output
    assert (found["q"], found["word"], found["violations"]) == ("xxxx", "xxxx", "1")


@pytest.mark.parametrize("wake_ns", [0.0, -1.0, 10.5])
def test_model_refuses_wake_time_out_of_range(tmp_path, wake_ns):
    print(f"a wake time of {wake_ns} ns stops the model")
    status, found, output = retention_run(tmp_path, T_WAKE_NS=wake_ns)
    assert status != 0
    assert "out of range" in output


def test_model_accepts_wake_time_at_limit(tmp_path):
    print("a wake time of 10 ns is within the limit, and a read 13 ns after the wake passes")
    status, found, output = retention_run(tmp_path, T_WAKE_NS=10.0)
    assert status == 0, output
    assert (found["q"], found["violations"]) == ("1010", "0")
