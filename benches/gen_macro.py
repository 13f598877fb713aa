#!/usr/bin/env python3
"""Macro bench writer"""

import argparse
import json
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10.0
FIRST_EDGE = 4.0
SETUP = 1.0
HOLD = 0.5
RAMP = 0.125
FAR, NEAR = 63, 0
GAIN_PROBE_MV = 10.0
LAG_LEVEL_MV = 48.0  # split limit, six times the 8 mV offset limit
STANDBY_TAIL = 40.0
STANDBY_WINDOW = 20.0
# settled standby: equal windows after the clock stops, the last two within SETTLED_AGREEMENT_PCT
SETTLED_WINDOWS = 4
SETTLED_WINDOW = 100.0
SETTLED_AGREEMENT_PCT = 1.0

# integration options and step ceiling of each deck, chosen against a 10 ps Gear run of the same deck
# Gear for standby, because trapezoidal integration rings on the supply current once the clock stops.
# The settled deck measures only its quiet windows and checks its read and write itself, so it
# takes a looser reltol. Looser still, the supply ramp stops some samples with 'timestep too small'.
SETTINGS = {"macro": ("method=trap trtol=10", 200), "address": ("method=trap trtol=14", 200),
            "standby": ("method=gear", 500), "standby_settled": ("method=gear reltol=3e-4", 5000)}

# parents of the leaf cells, in the order they are defined
PARENTS = ["array", "replica", "rowdec", "colslice", "control", "isolation", "khaps"]
LEAVES = ["bitcell", "refcell", "precharge", "colmux", "writedrv", "senseamp", "dff", "predecode", "wldriver",
          "isogate", "retention", "switches"]
# drawn blocks, which the standalone decks take from make pex's extraction
DRAWN = ["array", "colslice"]
EXTRACTED = ROOT / "build/extracted"
INPUTS = ["ce", "we", "a0", "a1", "a2", "a3", "a4", "a5", "d0", "d1", "d2", "d3"]


def checkerboard(row, column, inverse=False):
    return (row + column + inverse) % 2


def word(background, address):
    """Data of a word with every cell on a background"""
    row, column = address >> 2, address & 3
    bits = 0
    for bit in range(4):
        physical = 4 * bit + column
        if background == "zeros":
            value = 0
        elif background == "ones":
            value = 1
        else:
            value = checkerboard(row, physical, background == "inverse")
        bits |= value << bit
    return bits


def cycle(op, address=0, data=0, judge=True):
    return {"op": op, "addr": address, "data": data, "judge": judge}


def reset(first_read):
    """One idle cycle clears the control and registers, and one read sets the hold latches"""
    return [cycle("idle", judge=False), cycle("read", first_read, 0, judge=False)]


def macro_cycles():
    """Far and near corner words, every judged read toggling all four outputs"""
    return reset(NEAR) + [
        cycle("write", FAR, 0xF),
        cycle("read", FAR, 0xF),
        cycle("write", NEAR, 0xF),
        cycle("write", FAR, 0x0),
        cycle("read", FAR, 0x0),
        cycle("read", NEAR, 0xF),
    ]


def walking(bits):
    """All zeros, walking ones, all ones and walking zeros over a field of bits"""
    full = (1 << bits) - 1
    return [0] + [1 << k for k in range(bits)] + [full] + [full ^ (1 << k) for k in range(bits)]


def address_cycles():
    """Walking rows in column 0 and walking columns in row 0, every word distinct, all read back"""
    rows = walking(4)
    columns = [c for c in walking(2) if c]
    writes = [cycle("write", r << 2, r) for r in dict.fromkeys(rows)]
    # take the column words from the values that no row number uses
    spare = [value for value in (0xA, 0x5, 0xC, 0x3, 0x6, 0x9) if value not in rows]
    writes += [cycle("write", c, data) for c, data in zip(dict.fromkeys(columns), spare)]
    reads = [cycle("read", entry["addr"], entry["data"]) for entry in writes]
    return reset(0) + writes + reads


def background_cycles(background):
    """Write all 64 words, then read them back"""
    writes = [cycle("write", a, word(background, a)) for a in range(64)]
    reads = [cycle("read", a, word(background, a)) for a in range(64)]
    return reset(0) + writes + reads


def intended(signal, entry):
    """Value an input must have at the edge of a cycle"""
    op = entry["op"]
    if signal == "ce":
        return int(op != "idle")
    if signal == "we":
        return int(op == "write")
    if signal[0] == "a":
        return (entry["addr"] >> int(signal[1])) & 1
    bit = (entry["data"] >> int(signal[1])) & 1
    # drive the opposite data in reads, so a read that writes shows up
    return bit if op == "write" else 1 - bit


def edges_of(count):
    return [FIRST_EDGE + k * PERIOD for k in range(count)]


def pwl(levels, vdd="vdd", edges=None):
    """Input held from SETUP before to HOLD after each edge, its complement otherwise"""
    edges = edges or edges_of(len(levels))
    points = []
    previous = 1 - levels[0]
    points.append((0.0, previous))

    def move(time, value):
        nonlocal previous
        if value != previous:
            points.append((time - RAMP / 2, previous))
            points.append((time + RAMP / 2, value))
            previous = value

    for k, value in enumerate(levels):
        edge = edges[k]
        move(edge - SETUP, value)
        move(edge + HOLD, 1 - value)
        # Keep the complement through a stopped clock, so no input moves inside a standby window.
        if k + 1 < len(levels) and edges[k + 1] - edge < PERIOD + HOLD:
            move(edge + PERIOD / 2 + 0.25, 1 - levels[k + 1])
    return " ".join(f"{t:.4f}n {{{vdd}*{v}}}" for t, v in points)


def clock(count, edges=None):
    points = ["0n 0"]
    for edge in edges or edges_of(count):
        points += [f"{edge - RAMP / 2:.4f}n 0", f"{edge + RAMP / 2:.4f}n {{vdd}}",
                   f"{edge + PERIOD / 2 - RAMP / 2:.4f}n {{vdd}}", f"{edge + PERIOD / 2 + RAMP / 2:.4f}n 0"]
    return " ".join(points)


def signals():
    """Raw-file names of the probed nodes, the same for the schematic and the extracted slice"""
    slices = range(4)
    return {
        "clk": "v(clk)", "vdd": "v(vdd)", "supply_current": "i(vvdd)", "sae": "v(xdut.sae)",
        "q": [f"v(q{j})" for j in slices],
        # ngspice writes a vector made by let as v(name)
        "dl": [f"v(dl{j})" for j in slices], "dlb": [f"v(dlb{j})" for j in slices],
        "pre_a": [f"v(pre_a{j})" for j in slices], "pre_b": [f"v(pre_b{j})" for j in slices],
        "gain_a": "v(xgain.o2a)", "gain_b": "v(xgain.o2b)",
    }


def slice_nodes():
    """Nodes inside each slice behind the fixed names"""
    # The extracted slice is flat, so the amplifier's nets are xsa_o2a and not xsa.o2a.
    inner = "_"
    nodes = {}
    for j in range(4):
        nodes[f"dl{j}"] = f"v(xdut.xslice{j}.dl)"
        nodes[f"dlb{j}"] = f"v(xdut.xslice{j}.dlb)"
        nodes[f"pre_a{j}"] = f"v(xdut.xslice{j}.xsa{inner}o2a)"
        nodes[f"pre_b{j}"] = f"v(xdut.xslice{j}.xsa{inner}o2b)"
    return nodes


def larger(a, b):
    """The larger of two ngspice expressions"""
    return f"(({a}) + ({b}) + abs(({a}) - ({b}))) / 2"


def cell_node(row, column, node):
    """A storage node of the extracted array, which is flat"""
    return f"xdut.xarray.xr{row}c{column}_{node}"


def deck(title, cycles, background_ic, standalone, settings, edges=None, control=None):
    """Whole-macro deck; control replaces the raw-file ending of the read benches"""
    count = len(cycles)
    options, ceiling = settings
    edges = edges or edges_of(count)
    stop = FIRST_EDGE + count * PERIOD
    lines = [title, f"* Generated by benches/gen_macro.py; edit the script, not this file.", ""]

    if standalone:
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
        lines += [f".lib {kit}/cornerMOSlv.lib mos_tt", f".lib {kit}/cornerRES.lib res_typ",
                  ".temp 27", ".param vdd=1.2", ".options reltol=1e-4"]
        missing = [name for name in DRAWN if not (EXTRACTED / f"{name}.spice").is_file()]
        if missing:
            raise SystemExit(f"gen_macro: no extracted netlist of {', '.join(missing)} in {EXTRACTED}; run make pex")
        lines += [f".include {ROOT}/spice/{name}.sp" for name in LEAVES]
        lines += [f".include {EXTRACTED}/{name}.spice" if name in DRAWN else f".include {ROOT}/spice/{name}.sp"
                  for name in PARENTS]
    else:
        lines += [f".include $ROOT/spice/{name}.sp" for name in PARENTS]
    lines += [f".options {options}", ""]

    # The operating point of a macro full of latches does not converge, so the run starts from the
    # initial conditions with the supply ramping up, and the reset cycles settle the rest.
    lines += ["* supply and the macro", "vvdd vdd 0 pwl(0 0 1n {vdd})",
              "xdut clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 ret q0 q1 q2 q3 vdd 0 khaps"]
    lines += [f"cq{j} q{j} 0 20f" for j in range(4)]

    lines += ["", "* clock and inputs through 500 ohm, 100 ps edges",
              f"vclk clk_s 0 pwl({clock(count, edges)})", "rclk clk_s clk 500"]
    for name in INPUTS:
        levels = [intended(name, entry) for entry in cycles]
        lines += [f"v{name} {name}_s 0 pwl({pwl(levels, edges=edges)})", f"r{name} {name}_s {name} 500"]
    lines += ["vret ret_s 0 0", "rret ret_s ret 500"]

    if not control:
        lines += ["", "* static gain probe on its own supply, biased throughout",
                  "vvddg vddg 0 pwl(0 0 1n {vdd})",
                  f"vgp gp_s 0 {{vdd - 0.05 + {GAIN_PROBE_MV / 2000}}}", "rgp gp_s gp 500",
                  f"vgn gn_s 0 {{vdd - 0.05 - {GAIN_PROBE_MV / 2000}}}", "rgn gn_s gn 500",
                  "xgain gp gn vddg 0 0 qg vddg 0 senseamp"]

    lines += ["", "* array contents at the start"]
    for row in range(16):
        for column in range(16):
            value = background_ic(row, column)
            lines.append(f".ic v({cell_node(row, column, 'q')})={{vdd*{value}}} "
                         f"v({cell_node(row, column, 'qb')})={{vdd*{1 - value}}}")

    if control:
        lines += [""] + control(ceiling) + [".endc", ".end"]
        return "\n".join(lines) + "\n"

    saved = signals()
    nodes = slice_nodes()
    vectors = [saved["clk"], saved["vdd"], saved["supply_current"], saved["sae"], saved["gain_a"], saved["gain_b"]]
    vectors += saved["q"]
    vectors += ["v(xdut.pch_b)", "v(xdut.pae)", "v(xdut.wl_en)", "v(xdut.wp)", "v(xdut.rdl)",
                "v(xdut.rwl)", "v(xdut.wl15)", "v(xdut.wl0)", "v(xdut.bl15)", "v(xdut.blb15)", "v(xdut.vddp)", "v(xdut.vssa)"]
    lines += ["", ".control", f"save {' '.join(vectors + list(nodes.values()))}",
              f"tran 50p {stop:g}n 0 {ceiling}p uic"]
    lines += [f"let {name} = {node}" for name, node in nodes.items()]
    lines += [f"write macro.raw {' '.join(vectors + list(nodes))}"]

    # source line's rise in the far word's reads, the footer's drop while the far row's cells pull
    far = [k for k, entry in enumerate(cycles) if entry["op"] == "read" and entry["judge"] and entry["addr"] == FAR]
    if far:
        lines += ["let vssa_bounce_mv = 0"]
        for k in far:
            lines += [f"meas tran vssa_peak{k} max v(xdut.vssa) from={edges[k]:g}n to={edges[k] + PERIOD:g}n",
                      f"let vssa_bounce_mv = {larger('vssa_bounce_mv', f'vssa_peak{k} * 1000')}"]
        lines += ["print vssa_bounce_mv"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stopped(segments):
    """Cycles and their edges when the clock stops after each segment, and the end of each stop"""
    cycles, edges, ends, start = [], [], [], 0.0
    for part, tail in segments:
        cycles += part
        edges += [start + edge for edge in edges_of(len(part))]
        start += FIRST_EDGE + len(part) * PERIOD + tail
        ends.append(start)
    return cycles, edges, ends


def standby_segments(tail):
    """The reset, which ends on a read of word 0, then a write that flips all four bits of word 0"""
    return [(reset(NEAR), tail), ([cycle("write", NEAR, 0xF ^ word("checker", NEAR))], tail)]


def reached(end, bench):
    """Lines that stop the run when the transient ended early, since meas averages a truncated window
    and gives 0 for a window past the end"""
    return ["let reached = time[length(time) - 1]", f"if (reached lt {end - 0.001:g}e-9)",
            f"  echo \"{bench}: error: the transient stopped before {end:g} ns\"", "  quit 1", "end"]


def standby_control(ends):
    """Supply averaged over the last STANDBY_WINDOW of each stop, after the read and after the write"""
    def control(ceiling):
        read_end, write_end = ends
        lines = [".control", "save i(vvdd)", f"tran 50p {write_end:g}n 0 {ceiling}p uic"]
        lines += reached(write_end, "standby")
        lines += [f"meas tran supply avg i(vvdd) from={read_end - STANDBY_WINDOW:g}n to={read_end:g}n",
                  "let leak_ua = -supply * 1e6", "print leak_ua",
                  f"meas tran supply_write avg i(vvdd) from={write_end - STANDBY_WINDOW:g}n to={write_end:g}n",
                  "let leak_write_ua = -supply_write * 1e6", "print leak_write_ua"]
        return lines
    return control


def settled_control(cycles, ends):
    """Supply averaged over SETTLED_WINDOWS equal windows of each stop; the last window is the figure"""
    read, write = cycles[-2], cycles[-1]
    row, column = write["addr"] >> 2, write["addr"] & 3
    held = {f"q{bit}_read": (f"v(q{bit})", (word("checker", read["addr"]) >> bit) & 1, ends[0]) for bit in range(4)}
    held.update({f"cell{bit}_write": (f"v({cell_node(row, 4 * bit + column, 'q')})", (write["data"] >> bit) & 1,
                                      ends[1]) for bit in range(4)})

    def control(ceiling):
        lines = [".control", f"save i(vvdd) v(vdd) {' '.join(node for node, _, _ in held.values())}",
                 f"tran 50p {ends[-1]:g}n 0 {ceiling}p uic", ""] + reached(ends[-1], "standby_settled")

        # check that the read set Q and the write flipped the word, each held to the end of its stop
        lines += ["", "let half = vecmax(v(vdd)) / 2"]
        for name, (node, level, time) in held.items():
            wrong = f"({name} lt half)" if level else f"({name} lt -0.5) | ({name} gt half)"
            lines += [f"let {name} = -1", f"meas tran {name} find {node} at={time:g}n", f"if {wrong}",
                      f"  echo \"standby_settled: error: {node} is not {level} at {time:g} ns\"", "  quit 1", "end"]

        for case, end in zip(("read", "write"), ends):
            names = [f"{case}_window{k + 1}" for k in range(SETTLED_WINDOWS)]
            for k, name in enumerate(names):
                start = end - (SETTLED_WINDOWS - k) * SETTLED_WINDOW
                lines += ["", f"let {name} = 1",
                          f"meas tran {name} avg i(vvdd) from={start:g}n to={start + SETTLED_WINDOW:g}n",
                          f"if ({name} ge 0)",
                          f"  echo \"standby_settled: error: no supply current measured in the window from "
                          f"{start:g} ns, after the {case}\"",
                          "  quit 1", "end"]
            last, previous = names[-1], names[-2]
            lines += ["", f"let leak_{case}_ua = -{last} * 1e6",
                      f"let drift_{case}_pct = 100 * abs({last} - {previous}) / abs({last})",
                      f"print leak_{case}_ua", f"print drift_{case}_pct"]

        # A tail still falling leaves the figure undecided, and an undecided figure is a failure.
        lines += [""]
        for case in ("read", "write"):
            lines += [f"if (drift_{case}_pct gt {SETTLED_AGREEMENT_PCT:g})",
                      f"  echo \"standby_settled: error: the last two windows after the {case} differ by more than "
                      f"{SETTLED_AGREEMENT_PCT:g} %, not settled\"",
                      "  quit 1", "end"]
        lines += ["let leak_ua = (leak_read_ua + leak_write_ua + abs(leak_read_ua - leak_write_ua)) / 2",
                  "print leak_ua"]
        return lines
    return control


def vectors(cycles, access_required=True):
    timed = [dict(entry, edge_ns=FIRST_EDGE + k * PERIOD) for k, entry in enumerate(cycles)]
    return {"period_ns": PERIOD, "slices": 4, "gain_probe_mv": GAIN_PROBE_MV, "lag_level_mv": LAG_LEVEL_MV,
            "access_required": access_required, "signals": signals(), "cycles": timed}


def write(folder, name, text, table):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    (folder / f"{name}.json").write_text(json.dumps(table, indent=1) + "\n")
    print(f"gen_macro: wrote {folder / name}.sp and .json ({len(table['cycles'])} cycles)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--backgrounds", metavar="DIR", help="write the four whole-array decks for make tt")
    args = parser.parse_args()

    if args.backgrounds:
        for background in ("zeros", "ones", "checker", "inverse"):
            cycles = background_cycles(background)
            # start each cell at the opposite of what will be written
            start = lambda r, c, b=background: 1 - ((word(b, (r << 2) | (c & 3)) >> (c >> 2)) & 1)
            text = deck(f"Khaps whole array, {background} background", cycles, start, standalone=True,
                        settings=SETTINGS["macro"])
            write(Path(args.backgrounds), background, text, vectors(cycles, background in ("checker", "inverse")))
        return

    cycles, edges, ends = stopped(standby_segments(STANDBY_TAIL))
    text = deck("Khaps standby bench", cycles, checkerboard, standalone=False, settings=SETTINGS["standby"],
                edges=edges, control=standby_control(ends))
    (Path(__file__).parent / "standby.sp").write_text(text)
    print("gen_macro: wrote standby.sp")

    cycles, edges, ends = stopped(standby_segments(SETTLED_WINDOWS * SETTLED_WINDOW))
    text = deck("Khaps settled standby bench", cycles, checkerboard, standalone=False,
                settings=SETTINGS["standby_settled"], edges=edges, control=settled_control(cycles, ends))
    (Path(__file__).parent / "standby_settled.sp").write_text(text)
    print("gen_macro: wrote standby_settled.sp")

    cycles = macro_cycles()
    text = deck("Khaps macro bench", cycles, checkerboard, standalone=False, settings=SETTINGS["macro"])
    write(Path(__file__).parent, "macro", text, vectors(cycles))

    cycles = address_cycles()
    text = deck("Khaps address decoding bench", cycles, checkerboard, standalone=False,
                settings=SETTINGS["address"])
    write(Path(__file__).parent, "address", text, vectors(cycles))


if __name__ == "__main__":
    main()
