#!/usr/bin/env python3
"""Macro bench measurement."""

import argparse
import json
import os
import sys

import numpy as np
from spicelib import RawRead

RAW_NAME = "macro.raw"
END_TOLERANCE_NS = 0.005
SAMPLE_BEFORE_END_NS = 0.2
OPERATIONS = ("idle", "read", "write")
SLICE_SIGNALS = ("q", "dl", "dlb", "pre_a", "pre_b")
SCALAR_SIGNALS = ("clk", "vdd", "supply_current", "sae", "gain_a", "gain_b")
FIGURES = {"errors": sum, "energy_pj": np.mean, "access_rise_ns": max, "access_fall_ns": max,
           "split_dl_mv": min, "split_pre_mv": min, "pre_lag_ns": max}


class MeasureError(Exception):
    pass


def log(message):
    print(f"measure_macro: {message}", file=sys.stderr)


def crossings(time, wave, direction):
    """Times where wave crosses zero, rising (+1), falling (-1) or both (0)."""
    above = wave > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    fraction = wave[index] / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def window(times, start, stop):
    return times[(times >= start) & (times <= stop)]


def sample(time, wave, at):
    return float(np.interp(at, time, wave))


def integrate(time, wave, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, wave), points))


def load_vectors(path):
    try:
        with open(path) as handle:
            vectors = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read vector file {path}: {error}")

    # Check the shape before any measurement
    try:
        period = float(vectors["period_ns"])
        slices = int(vectors["slices"])
        probe_mv = float(vectors["gain_probe_mv"])
        signals = vectors["signals"]
        for name in SCALAR_SIGNALS:
            if not isinstance(signals[name], str):
                raise ValueError(f"signal {name} is not a trace name")
        for name in SLICE_SIGNALS:
            if len(signals[name]) != slices or not all(isinstance(s, str) for s in signals[name]):
                raise ValueError(f"signal {name} does not list {slices} trace names")
        cycles = [(float(c["edge_ns"]), c["op"], int(c["data"]), c["judge"]) for c in vectors["cycles"]]
        access_required = vectors.get("access_required", True)
        lag_level = float(vectors["lag_level_mv"])
        if not isinstance(access_required, bool):
            raise ValueError("access_required is not true or false")
        edges = [edge for edge, _, _, _ in cycles]
        if not cycles or period <= 0 or slices <= 0 or probe_mv <= 0 or lag_level <= 0:
            raise ValueError("no cycles, or a period, slice count, probe or lag level that is not positive")
        if any(b <= a for a, b in zip(edges, edges[1:])):
            raise ValueError("cycle edges do not increase")
        if any(op not in OPERATIONS or not isinstance(judge, bool) for _, op, _, judge in cycles):
            raise ValueError("a cycle has an unknown op or a judge that is not true or false")
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"garbled vector file {path}: {error!r}")

    # Run each cycle from its edge to the next
    ends = edges[1:] + [edges[-1] + period]
    return {"period_ns": period, "slices": slices, "gain_probe_mv": probe_mv, "signals": signals,
            "access_required": access_required, "lag_level_mv": lag_level,
            "cycles": [(edge, end, op, data, judge) for (edge, op, data, judge), end in zip(cycles, ends)]}


def load_traces(path, signals):
    names = ["time"] + [signals[name] for name in SCALAR_SIGNALS]
    names += [trace for name in SLICE_SIGNALS for trace in signals[name]]

    # Catch every reader error, since spicelib raises many kinds on a garbled file
    try:
        raw = RawRead(path, verbose=False)
    except Exception as error:
        raise MeasureError(f"cannot read raw file {path}: {error!r}")
    if not raw.plots:
        raise MeasureError(f"raw file {path} holds no plot")
    missing = [name for name in names if name not in raw.get_trace_names()]
    if missing:
        raise MeasureError(f"raw file {path} lacks traces {', '.join(missing)}")

    # Read the data, which spicelib loads only now
    try:
        traces = {name: np.real(raw.get_trace(name).get_wave()).astype(float) for name in names}
    except Exception as error:
        raise MeasureError(f"cannot read the data of raw file {path}: {error!r}")
    bad = [name for name, wave in traces.items() if not np.all(np.isfinite(wave)) or len(wave) < 2]
    if bad:
        raise MeasureError(f"raw file {path} has no finite waveform for {', '.join(bad)}")
    traces["time"] = traces["time"] * 1e9
    return traces


class Run:
    """Traces of one run, with logic levels taken at half of v(vdd)."""

    def __init__(self, signals, traces):
        self.signals = signals
        self.traces = traces
        self.time = traces["time"]
        self.half = traces[signals["vdd"]] / 2

    def wave(self, name, j=None):
        return self.traces[self.signals[name] if j is None else self.signals[name][j]]

    def logic(self, name, j, at):
        return sample(self.time, self.wave(name, j) - self.half, at) > 0

    def edges(self, name, j, direction, start, stop):
        return window(crossings(self.time, self.wave(name, j) - self.half, direction), start, stop)

    def split_mv(self, a, b, j, at):
        return (sample(self.time, self.wave(a, j), at) - sample(self.time, self.wave(b, j), at)) * 1e3

    def reaches(self, a, b, j, scale, level, start, stop):
        """First time that (a - b) * scale rises through level mV, or None."""
        wave = (self.wave(a, j) - self.wave(b, j)) * scale * 1e3 - level
        times = window(crossings(self.time, wave, +1), start, stop)
        return times[0] if len(times) else None


class Tally:
    """Values of each figure, the figures that a failure voids, and the failures."""

    def __init__(self):
        self.values = {name: [] for name in FIGURES}
        self.void = set()
        self.failures = []

    def fail(self, message, *names):
        self.void.update(names)
        self.failures.append(message)

    def figures(self):
        result = {name: float(pick(self.values[name])) for name, pick in FIGURES.items()
                  if self.values[name] and name not in self.void}
        for name, parts, pick in (("access_ns", ("access_rise_ns", "access_fall_ns"), max),
                                  ("split_mv", ("split_dl_mv", "split_pre_mv"), min)):
            pooled = self.values[parts[0]] + self.values[parts[1]]
            if pooled and not self.void & set(parts):
                result[name] = float(pick(pooled))
        return result


def measure_hold(run, tally, name, edge, end, slices):
    changed = [j for j in range(slices) if len(run.edges("q", j, 0, edge, end))]
    tally.values["errors"].append(len(changed))
    log(f"{name}, " + (", ".join(f"q{j} changed" for j in changed) if changed else "q held"))


def measure_lag(run, tally, name, j, sign, gain, edge, sense, level):
    """Time by which the preamplifier output, referred to its input, trails the data lines."""
    line = run.reaches("dl", "dlb", j, sign, level, edge, sense)
    pre = run.reaches("pre_a", "pre_b", j, sign / gain, level, edge, sense)
    if line is None or pre is None:
        # leave the lag out: the split figures already show a level missed by sae
        tally.void.add("pre_lag_ns")
        log(f"{name}, slice {j} does not reach {level:g} mV at both points before sae, no lag")
        return
    tally.values["pre_lag_ns"].append(pre - line)
    log(f"{name}, slice {j} preamplifier lag {pre - line:.3f} ns at {level:g} mV")


def measure_read(run, tally, name, edge, end, expected, vectors):
    slices = len(expected)
    old = [run.logic("q", j, edge) for j in range(slices)]

    # Sample Q before the next edge
    sampled = [run.logic("q", j, end - SAMPLE_BEFORE_END_NS) for j in range(slices)]
    wrong = [j for j in range(slices) if sampled[j] != expected[j]]
    tally.values["errors"].append(len(wrong))
    for j in wrong:
        log(f"{name}, q{j} reads {int(sampled[j])}, expected {int(expected[j])}")

    # Time each Q that must toggle from the clock edge
    toggling = [j for j in range(slices) if expected[j] != old[j]]
    clock = run.edges("clk", None, +1, edge - vectors["period_ns"] / 2, edge + vectors["period_ns"] / 2)
    if toggling and len(clock) == 0:
        tally.fail(f"{name}: the clock does not rise near the edge", "access_rise_ns", "access_fall_ns")
        toggling = []
    for j in toggling:
        direction = "rise" if expected[j] else "fall"
        crossed = run.edges("q", j, +1 if expected[j] else -1, edge, end)
        if len(crossed) == 0:
            tally.fail(f"{name}: q{j} must {direction} and does not", f"access_{direction}_ns")
            continue
        access = crossed[-1] - clock[np.argmin(abs(clock - edge))]
        tally.values[f"access_{direction}_ns"].append(access)
        log(f"{name}, q{j} {'rose' if expected[j] else 'fell'} at {access:.3f} ns")

    # Take both splits at sense enable
    sense = run.edges("sae", None, +1, edge, end)
    if len(sense) == 0:
        tally.fail(f"{name}: sae does not rise", "split_dl_mv", "split_pre_mv")
    else:
        gain = run.split_mv("gain_a", "gain_b", None, sense[0]) / vectors["gain_probe_mv"]
        if gain <= 0:
            tally.fail(f"{name}: preamplifier gain {gain:.3f} at sae is not positive", "split_pre_mv")
        for j in range(slices):
            sign = 1 if expected[j] else -1
            line = run.split_mv("dl", "dlb", j, sense[0]) * sign
            tally.values["split_dl_mv"].append(line)
            log(f"{name}, slice {j} split {line:.1f} mV on dl")
            if gain > 0:
                pre = run.split_mv("pre_a", "pre_b", j, sense[0]) * sign / gain
                tally.values["split_pre_mv"].append(pre)
                log(f"{name}, slice {j} split {pre:.1f} mV at the preamplifier, gain {gain:.2f}")
                measure_lag(run, tally, name, j, sign, gain, edge, sense[0], vectors["lag_level_mv"])

    # Integrate supply power over the cycle, W ns to pJ
    power = run.wave("vdd") * -run.wave("supply_current")
    tally.values["energy_pj"].append(integrate(run.time, power, edge, end) * 1e3)
    log(f"{name}, energy {tally.values['energy_pj'][-1]:.3f} pJ")
    return len(toggling)


def measure(vectors, traces):
    """Return the figures and the failures of one run."""
    run = Run(vectors["signals"], traces)
    tally = Tally()

    # Check the raw file covers every cycle
    first, last = vectors["cycles"][0][0], vectors["cycles"][-1][1]
    if run.time[0] > first + END_TOLERANCE_NS or run.time[-1] < last - END_TOLERANCE_NS:
        raise MeasureError(f"raw file spans {run.time[0]:.3f} to {run.time[-1]:.3f} ns, "
                           f"cycles {first:.3f} to {last:.3f} ns")

    toggles = 0
    for edge, end, op, data, judge in vectors["cycles"]:
        if not judge:
            continue
        name = f"{op} at {edge:.1f} ns"
        if op == "read":
            expected = [bool(data >> j & 1) for j in range(vectors["slices"])]
            toggles += measure_read(run, tally, name, edge, end, expected, vectors)
        else:
            measure_hold(run, tally, name, edge, end, vectors["slices"])

    # Solid backgrounds never toggle Q, so their decks do not ask for an access time
    if toggles == 0 and vectors["access_required"] and not tally.void & {"access_rise_ns", "access_fall_ns"}:
        tally.fail("no judged read toggles Q", "access_rise_ns", "access_fall_ns")
    return tally.figures(), tally.failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vectors", help="vector file of the macro deck")
    parser.add_argument("--raw", help=f"raw file, default {RAW_NAME} in $SIGNOFF_DIR")
    args = parser.parse_args()

    try:
        if args.raw is None and "SIGNOFF_DIR" not in os.environ:
            raise MeasureError("neither --raw nor SIGNOFF_DIR names the raw file")
        raw = args.raw or os.path.join(os.environ["SIGNOFF_DIR"], RAW_NAME)
        vectors = load_vectors(args.vectors)
        log(f"reading {raw}")
        result, failures = measure(vectors, load_traces(raw, vectors["signals"]))
    except MeasureError as error:
        log(f"error: {error}")
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        log(f"error: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
