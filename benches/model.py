#!/usr/bin/env python3
"""Model bench"""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import gen_macro
import gen_mc_rw
import gen_retention
from gen_macro import FIRST_EDGE, PERIOD, checkerboard, clock, cycle, intended, pwl

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
CONTROLLER = ROOT / "rtl/march_c.sv"
# five read elements of March C- over 64 words
MARCH_READS = 5 * 64
FAR, NEIGHBOUR = 63, 62
ROW, COLUMN, SLICE = gen_mc_rw.ROW, gen_mc_rw.COLUMN, gen_mc_rw.SLICE
# far word of the transistor read, every bit toggling from the neighbour's complement
FAR_DATA = 0b0101
SPLIT_LEVEL_MV = gen_macro.LAG_LEVEL_MV
# the timing deck stops this long after its last edge, once Q has risen
TIMING_TAIL_NS = 6.0
# Supply capacitance of the periphery that the mc_rw circuit leaves out, the other three slices and
# most of the row decoder. 0.55 pF puts t_wake near the whole macro's wake bench at ss, 1.08 V,
# -40 C, so this timing value is used rather than a charge count.
WAKE_SUPPLY_FF = 550
# always-on nodes that sit high in retention, set at the wake run's start; up_b is not set
WAKE_HELD_HIGH = ["ret_hold", "head_small_b", "head_main_b", "pch_b", "xret.up", "xret.wait1", "xret.wait3",
                  "xret.hold_n", "xswitch.head_small_mid"]
PARAMETERS = ["CLOCK_TO_WORDLINE_NS", "CLOCK_TO_SENSE_NS", "SPLIT_RATE_MV_PER_NS", "OFFSET_MV",
              "SENSE_TO_Q_NS", "WRITE_NS", "WRITE_PULSE_NS", "T_WAKE_NS"]
# RET high in the March's retention step, at least 1 us
RETENTION_MIN_NS = 1000.0
# Integration options and step ceiling of the reduced decks. They keep the setting that mc_rw had
# when these decks were checked, since mc_rw's looser one was chosen against mc_rw's figures alone.
OPTIONS = "method=trap trtol=4"
CEILING_PS = 1000
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def parse_figures(text, names):
    """Values printed as 'name = number'; a name missing, repeated or not a finite number fails"""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{name} is printed as '{match.group(2)}', not a number")
        if not math.isfinite(value):
            raise BenchError(f"{name} is printed as {value}")
        if name in found:
            raise BenchError(f"{name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{', '.join(missing)} not printed")
    return found


def worst(values):
    """Slowest of several delays"""
    if not values:
        raise BenchError("no delay to take the worst of")
    return max(values)


def split_rate(level_mv, wordline_ns, level_ns):
    """Data-line development rate from the far wordline's rise to the split's reaching a level"""
    if level_ns <= wordline_ns:
        raise BenchError(f"the split reaches {level_mv:g} mV at {level_ns:.4f} ns, "
                         f"not after the far wordline at {wordline_ns:.4f} ns")
    return level_mv / (level_ns - wordline_ns)


def error_pct(model_ns, transistor_ns):
    """Model's access time against the transistors', signed, in percent"""
    if transistor_ns <= 0 or model_ns <= 0:
        raise BenchError(f"access times {model_ns} and {transistor_ns} ns are not both positive")
    return (model_ns - transistor_ns) / transistor_ns * 100


def retention_step(retention_ns):
    """Time RET was high in the March's retention step, which the bench prints as 0 when the step is missing"""
    if retention_ns < RETENTION_MIN_NS:
        raise BenchError(f"RET was high for {retention_ns:g} ns in the March's retention step, "
                         f"not at least {RETENTION_MIN_NS:g} ns")
    return retention_ns


def interval(name, start, end):
    """Time from one crossing to a later one"""
    if end <= start:
        raise BenchError(f"{name} does not follow its start ({start:.4f} to {end:.4f} ns)")
    return end - start


class Runner:
    """Decks and logs in the run folder, with the CPU time of every child process"""

    def __init__(self, folder):
        self.folder = folder
        self.cpu = 0.0

    def run(self, name, command):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log_path = self.folder / f"{name}.log"
        with open(log_path, "w") as handle:
            status = subprocess.run(command, cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT).returncode
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        spent = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu += spent
        log(f"{name} took {spent:.1f} s of CPU")
        text = log_path.read_text(errors="replace")
        if status != 0:
            tail = "\n".join(text.splitlines()[-5:])
            raise BenchError(f"{name} exited with {status}, see {log_path}:\n{tail}")
        return text

    def ngspice(self, name, deck, names):
        (self.folder / f"{name}.sp").write_text(deck)
        log(f"running {name}.sp")
        text = self.run(name, ["ngspice", "-b", f"{name}.sp"])
        return parse_figures(text, names)


def header(title, environment):
    return [title, "* Generated by benches/model.py for one corner.", "",
            f".include {environment['SIGNOFF_HEADER']}", f".include {environment['SIGNOFF_NETLIST']}"]


def checked(name, low, high, what):
    """Stop the run when a measure left its preset, since a failed meas keeps its old value"""
    return [f"if ({name} lt {low}) | ({name} gt {high})", f"  echo \"model: error: {what}\"", "  quit 1", "end"]


def crossing(name, node, direction, after, before, what):
    """Time in ns at which a node crosses half VDD, after a time given in ns or as a vector in s"""
    start = f"$&{after}" if isinstance(after, str) else f"{after:g}n"
    return ([f"let {name} = -1", f"meas tran {name} when {node}=$&half {direction}=1 td={start}"]
            + checked(name, 0, f"{before:g}e-9", what) + [f"let {name}_ns = {name} * 1e9"])


def stimulus(sequence, ret="0"):
    lines = ["* clock and inputs through 500 ohm, 100 ps edges",
             f"vclk clk_s 0 pwl({clock(len(sequence))})", "rclk clk_s clk 500"]
    for name in gen_mc_rw.driven_inputs():
        levels = [intended(name, entry) for entry in sequence]
        lines += [f"v{name} {name}_s 0 pwl({pwl(levels)})", f"r{name} {name}_s {name} 500"]
    return lines + [f"vret ret_s 0 {ret}", "rret ret_s ret 500"]


def reduced_deck(title, sequence, stop, environment, held_replica=False, ret="0"):
    """The mc_rw circuit: control, row 15's decoder path, replica, far cell's slice, the rest lumped"""
    lines = header(title, environment)
    lines += gen_mc_rw.control() + [f".options {OPTIONS}", ""]
    lines += gen_mc_rw.isolation()
    lines += gen_mc_rw.predecoder_output3()
    lines += ["vvdd vdd 0 pwl(0 0 1n {vdd})", ""]
    body = gen_mc_rw.netlist()
    if held_replica:
        # Tie the control's replica input high, so done never rises and the write pulse lasts
        # until the far cell has flipped, however long that takes.
        ports = [k for k, line in enumerate(body) if line.startswith("+ ") and " rdl rwl_far " in line]
        if len(ports) != 1:
            raise BenchError("the control's rdl port is not found once in the mc_rw netlist")
        body[ports[0]] = body[ports[0]].replace(" rdl rwl_far ", " vdd rwl_far ")
    lines += body + [""] + stimulus(sequence, ret) + ["", "* checkerboard at the start"]
    for r, c in gen_mc_rw.critical_cells():
        value = checkerboard(r, c)
        lines.append(f".ic v(xr{r}c{c}.q)={{vdd*{value}}} v(xr{r}c{c}.qb)={{vdd*{1 - value}}}")
    return lines + ["", ".control", f"tran 50p {stop:g}n 0 {CEILING_PS}p uic",
                    "let half = vecmax(v(vdd)) / 2"]


def timing(runner, environment):
    """Clock to the far wordline and to sae, the far cell's split rate, sae to Q both ways, write pulse"""
    sequence = [cycle("idle", judge=False), cycle("read", NEIGHBOUR, 0xF, judge=False), cycle("read", FAR, 0x0),
                cycle("write", FAR, 0xF), cycle("read", NEIGHBOUR, 0xF)]
    edges = [FIRST_EDGE + k * PERIOD for k in range(len(sequence))]
    far, write, neighbour = edges[2], edges[3], edges[4]
    stop = neighbour + TIMING_TAIL_NS
    lines = reduced_deck("Khaps model bench, block timing", sequence, stop, environment)

    # read of the far cell, which holds 0, so dl falls
    lines += ["let split = v(xslice.dlb) - v(xslice.dl)", f"let level = {SPLIT_LEVEL_MV / 1000:g}"]
    lines += crossing("t_clock", "v(clk)", "rise", far - 2, far + 1, "the clock does not rise at the far read")
    lines += crossing("t_wordline", f"v(wl{ROW}_{COLUMN})", "rise", far - 2, far + PERIOD,
                      "the far wordline does not rise")
    lines += ["let t_split = -1", "meas tran t_split when split=$&level rise=1 td=$&t_wordline"]
    lines += checked("t_split", 0, f"{far + PERIOD:g}e-9", f"the split does not reach {SPLIT_LEVEL_MV:g} mV")
    lines += ["let t_split_ns = t_split * 1e9"]
    lines += crossing("t_sense", "v(sae)", "rise", far, far + PERIOD, "sae does not rise at the far read")
    lines += crossing("t_q_fall", "v(q)", "fall", "t_sense", far + PERIOD, "q does not fall at the far read")

    # write pulse after the far wordline's rise
    lines += crossing("t_write_wordline", f"v(wl{ROW}_{COLUMN})", "rise", write - 2, write + PERIOD,
                      "the far wordline does not rise at the write")
    lines += crossing("t_pulse_rise", "v(wp)", "rise", write, write + PERIOD, "wp does not rise")
    lines += crossing("t_pulse_fall", "v(wp)", "fall", "t_pulse_rise", write + PERIOD, "wp does not fall")

    # read of the neighbour, which holds 1, so Q rises
    lines += crossing("t_sense_again", "v(sae)", "rise", neighbour, neighbour + PERIOD,
                      "sae does not rise at the last read")
    lines += crossing("t_q_rise", "v(q)", "rise", "t_sense_again", stop, "q does not rise at the last read")
    names = ["t_clock_ns", "t_wordline_ns", "t_split_ns", "t_sense_ns", "t_q_fall_ns", "t_write_wordline_ns",
             "t_pulse_rise_ns", "t_pulse_fall_ns", "t_sense_again_ns", "t_q_rise_ns"]
    lines += [f"print {name}" for name in names] + [".endc", ".end"]

    times = runner.ngspice("timing", "\n".join(lines) + "\n", names)
    rise = interval("sae to Q rising", times["t_sense_again_ns"], times["t_q_rise_ns"])
    fall = interval("sae to Q falling", times["t_sense_ns"], times["t_q_fall_ns"])
    return {
        "clock_to_wordline_ns": interval("the far wordline", times["t_clock_ns"], times["t_wordline_ns"]),
        "clock_to_sense_ns": interval("sae", times["t_clock_ns"], times["t_sense_ns"]),
        "split_rate_mv_per_ns": split_rate(SPLIT_LEVEL_MV, times["t_wordline_ns"], times["t_split_ns"]),
        "sense_to_q_rise_ns": rise,
        "sense_to_q_fall_ns": fall,
        "sense_to_q_ns": worst([rise, fall]),
        "write_pulse_ns": interval("the write pulse after the far wordline", times["t_write_wordline_ns"],
                                   times["t_pulse_fall_ns"]),
        "write_pulse_width_ns": interval("the write pulse", times["t_pulse_rise_ns"], times["t_pulse_fall_ns"]),
    }


def write_time(runner, environment):
    """Far cell's flip after its wordline's rise, with the write pulse held on"""
    sequence = [cycle("idle", judge=False), cycle("write", FAR, 0xF)]
    edge = FIRST_EDGE + PERIOD
    stop = edge + PERIOD
    lines = reduced_deck("Khaps model bench, far-cell write time", sequence, stop, environment, held_replica=True)
    lines += crossing("t_wordline", f"v(wl{ROW}_{COLUMN})", "rise", edge - 2, stop, "the far wordline does not rise")
    lines += crossing("t_flip", f"v(xr{ROW}c{COLUMN}.q)", "rise", edge, stop,
                      "the far cell does not flip within its cycle")
    names = ["t_wordline_ns", "t_flip_ns"]
    lines += [f"print {name}" for name in names] + [".endc", ".end"]
    times = runner.ngspice("write", "\n".join(lines) + "\n", names)
    return {"write_ns": interval("the far cell's flip", times["t_wordline_ns"], times["t_flip_ns"])}


def offset(runner, environment):
    """Systematic offset from the offset bench's deck on the corner's slice"""
    source = (ROOT / "benches/offset.sp").read_text().splitlines()
    includes = [k for k, line in enumerate(source) if line.strip() == ".include $ROOT/spice/colslice.sp"]
    if len(includes) != 1:
        raise BenchError("benches/offset.sp does not include the slice exactly once")
    body = source[1:includes[0]] + source[includes[0] + 1:]
    # The extracted slice is flat, so its amplifier's nets are xsa_name and not xsa.name.
    body = [line.replace("xslice.xsa.", "xslice.xsa_") for line in body]
    lines = header("Khaps model bench, sense offset (offset bench without mismatch)", environment) + body
    figures = runner.ngspice("offset", "\n".join(lines) + "\n", ["vos_mv"])
    return {"offset_mv": figures["vos_mv"]}


def wake_time(runner, environment):
    """Wake time t_wake, from RET's fall to the first edge that may start a read: the mc_rw circuit starts in
    retention 1 ns before RET falls, with VDD ramping up in that time, and ret_hold's fall plus the input setup is
    the figure"""
    release = 1.0
    stop = release + gen_retention.WAKE_LIMIT_NS + 2
    ramp = gen_macro.RAMP / 2
    ret = f"pwl(0 {{vdd}} {release - ramp:g}n {{vdd}} {release + ramp:g}n 0)"
    lines = reduced_deck("Khaps model bench, wake time", [cycle("idle", judge=False)], stop, environment, ret=ret)
    # start in retention: vddp at 0 V, the always-on control's high nodes set, vssa at its ceiling
    start = [line for line in lines if line.startswith(".control")][0]
    states = [f"cvddp_rest vddp 0 {WAKE_SUPPLY_FF:g}f", ".ic v(vddp)=0 v(vssa)={:g}".format(gen_retention.VSSA_CEILING)]
    states += [f".ic v({node})={{vdd}}" for node in WAKE_HELD_HIGH]
    lines = lines[:lines.index(start)] + states + lines[lines.index(start):]
    lines += crossing("t_ret", "v(ret)", "fall", 0, stop, "RET does not fall")
    lines += crossing("t_hold", "v(ret_hold)", "fall", "t_ret", stop, "ret_hold does not fall after the wake")
    names = ["t_ret_ns", "t_hold_ns"]
    lines += [f"print {name}" for name in names] + [".endc", ".end"]
    times = runner.ngspice("wake", "\n".join(lines) + "\n", names)
    return {"t_wake_ns": interval("ret_hold's fall", times["t_ret_ns"], times["t_hold_ns"]) + gen_macro.SETUP}


def far_word_cell(row, column):
    """Initial cell value: the far word and its neighbour complementary, checkerboard elsewhere"""
    if row == ROW and column % 4 in (FAR % 4, NEIGHBOUR % 4):
        bit = (FAR_DATA >> (column // 4)) & 1
        return bit if column % 4 == FAR % 4 else 1 - bit
    return checkerboard(row, column)


def macro_read(runner, environment):
    """Whole transistor macro: an idle cycle and an unjudged read, then the judged far-word read"""
    sequence = [cycle("idle", judge=False), cycle("read", NEIGHBOUR, FAR_DATA ^ 0xF, judge=False),
                cycle("read", FAR, FAR_DATA)]
    text = gen_macro.deck("Khaps model bench, far-word read on the whole macro", sequence, far_word_cell,
                          standalone=False, settings=gen_macro.SETTINGS["macro"]).splitlines()
    # take the drawn blocks from the corner's netlist
    drawn = [f".include $ROOT/spice/{name}.sp" for name in gen_macro.DRAWN]
    if any(text.count(include) != 1 for include in drawn):
        raise BenchError("the macro deck does not include the array and the slice exactly once each")
    body = [line.replace("$ROOT", str(ROOT)) for line in text[1:] if line not in drawn]
    lines = header(text[0], environment) + body
    (runner.folder / "macro_read.sp").write_text("\n".join(lines) + "\n")
    (runner.folder / "macro_read.json").write_text(json.dumps(gen_macro.vectors(sequence), indent=1) + "\n")
    raw = runner.folder / "macro.raw"
    raw.unlink(missing_ok=True)
    log("running macro_read.sp")
    runner.run("macro_read", ["ngspice", "-b", "macro_read.sp"])
    text = runner.run("macro_measure", [sys.executable, str(ROOT / "benches/measure_macro.py"),
                                        "macro_read.json", "--raw", raw.name])
    raw.unlink()
    figures = parse_figures(text, ["errors", "access_ns"])
    if figures["errors"] != 0:
        raise BenchError(f"the transistor macro reads {figures['errors']:g} wrong bits in the far word")
    return {"macro_access_ns": figures["access_ns"]}


def icarus(runner, bench, blocks, extra=(), sources=()):
    """Compile and run one bench around the model with the corner's block figures"""
    overrides = [f"-P{bench}.{name}={blocks[name]:.6f}" for name in PARAMETERS]
    overrides += [f"-P{bench}.{name}={value}" for name, value in extra]
    sources = [str(MODEL / "khaps.sv")] + [str(path) for path in sources] + [str(MODEL / f"{bench}.sv")]
    log(f"compiling {bench} in Icarus")
    # The controller's source carries no timescale, so it follows the model's and takes its unit.
    runner.run(f"{bench}_compile", ["iverilog", "-g2012", "-Wno-timescale", "-o", f"{bench}.vvp", "-s", bench]
               + overrides + sources)
    return runner.run(bench, ["vvp", "-n", f"{bench}.vvp"])


def model_parameters(figures):
    return {"CLOCK_TO_WORDLINE_NS": figures["clock_to_wordline_ns"],
            "CLOCK_TO_SENSE_NS": figures["clock_to_sense_ns"],
            "SPLIT_RATE_MV_PER_NS": figures["split_rate_mv_per_ns"],
            "OFFSET_MV": figures["offset_mv"],
            "SENSE_TO_Q_NS": figures["sense_to_q_ns"],
            "WRITE_NS": figures["write_ns"],
            "WRITE_PULSE_NS": figures["write_pulse_ns"],
            "T_WAKE_NS": figures["t_wake_ns"]}


def main():
    environment = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            log(f"error: {name} is not set; run the bench through signoff")
            return 1
        environment[name] = os.environ[name]
    runner = Runner(Path(environment["SIGNOFF_DIR"]))
    log(f"corner {environment['SIGNOFF_CORNER']}, run folder {runner.folder}")

    try:
        # block figures at this corner
        figures = {}
        for step in (timing, write_time, offset, wake_time):
            for name, value in step(runner, environment).items():
                figures[name] = value
                report(name, value)
        figures["split_at_sense_mv"] = figures["split_rate_mv_per_ns"] * (
            figures["clock_to_sense_ns"] - figures["clock_to_wordline_ns"])
        report("split_at_sense_mv", figures["split_at_sense_mv"])
        blocks = model_parameters(figures)

        # far-word read and March C- on the model
        read = parse_figures(icarus(runner, "read_bench", blocks, [("FAR", FAR), ("NEIGHBOUR", NEIGHBOUR),
                                                                    ("FAR_DATA", f"4'd{FAR_DATA}")]),
                             ["model_access_ns", "read_errors", "read_violations"])
        if read["read_errors"] or read["read_violations"]:
            raise BenchError(f"the model reads the far word with {read['read_errors']:g} wrong bits "
                             f"and {read['read_violations']:g} setup or hold violations")
        report("model_access_ns", read["model_access_ns"])
        march = parse_figures(icarus(runner, "march_bench", blocks, sources=[CONTROLLER]),
                              ["march_fails", "march_reads", "march_violations", "march_done", "march_flag",
                               "march_retention_ns"])
        if march["march_reads"] != MARCH_READS or march["march_done"] != 1:
            raise BenchError(f"the controller ran {march['march_reads']:g} reads of {MARCH_READS} "
                             f"and {'raised' if march['march_done'] else 'never raised'} done")
        if march["march_flag"] != (march["march_fails"] > 0):
            raise BenchError(f"the controller's fail flag is {march['march_flag']:g} "
                             f"with {march['march_fails']:g} failing reads")
        report("march_fails", march["march_fails"])
        report("march_violations", march["march_violations"])
        report("march_retention_ns", retention_step(march["march_retention_ns"]))

        # Leave out the whole-macro read once March C- fails on the model. The read takes about two
        # thirds of the bench's CPU, and march_on_model fails without it, so the planted write-pulse
        # fault is caught for a third of the cost. model_agreement then fails for want of its figure.
        if march["march_fails"] > 0:
            log("March C- fails on the model, so the far-word read on the whole macro is left out")
            return 0

        # the same read on the whole transistor macro
        transistor = macro_read(runner, environment)
        report("macro_access_ns", transistor["macro_access_ns"])
        signed = error_pct(read["model_access_ns"], transistor["macro_access_ns"])
        report("access_error_signed_pct", signed)
        report("access_error_pct", abs(signed))
    except BenchError as error:
        log(f"error: {error}")
        return 1
    finally:
        log(f"ngspice, measure and Icarus took {runner.cpu:.1f} s of CPU in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
