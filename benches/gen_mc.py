#!/usr/bin/env python3
"""Full mismatch bench writer"""

from pathlib import Path

from gen_macro import FIRST_EDGE, INPUTS, PERIOD, checkerboard, clock, cycle, intended, pwl, reset, word
from gen_mc_rw import (BITLINE_FF, BITLINE_PAIR_FF, COLUMN, CONTROL_LINES, CONTROL_WIRE_FF, DRIVER_INPUT_FF,
                       ENABLE_GATES_FF, FAR, LUMPED_CELLS_FF, REPLICA_ROW_FF, ROW, WORDLINE_FF, WORDLINE_OHMS,
                       copy_devices, critical_cells, predecoder_output3, replica)

SLICES = 4

# integration options and step ceiling, chosen against a 10 ps Gear run of this deck
OPTIONS = "method=trap trtol=3"
CEILING_PS = 1000

# predecode line wire, as in the row decoder
PREDECODE_LINE_FF = 6
# Access gates of one cell left out of a wordline, the charge over the swing with its bitlines at VDD.
# 0.393 fF at tt, 1.2 V, 27 C, 0.384 at ss, 1.08 V, -40 C and 0.381 at 85 C.
ABSENT_CELL_FF = 0.38

# window before each rising edge in which a node must hold its level
WINDOW = (0.4, 0.1)


def cell(address, bit):
    """Row and physical column of one bit of a word"""
    return address >> 2, SLICES * bit + (address & 3)


def critical_bits(address):
    """Bits of a word that land on a cell of row 15 or column 15"""
    return [bit for bit in range(SLICES) if cell(address, bit)[0] == ROW or cell(address, bit)[1] == COLUMN]


def critical_words():
    return [a for a in range(64) if critical_bits(a)]


def cycles():
    """Reset, then every word written with the complement of its starting data and read back, then written
    back to its starting data and read again, so every write flips its cells"""
    words = critical_words()
    sequence = reset(FAR)
    for background in ("inverse", "checker"):
        sequence += [cycle("write", a, word(background, a)) for a in words]
        sequence += [cycle("read", a, word(background, a)) for a in words]
    return sequence


def decoder():
    """Both predecoders and all sixteen drivers, the replica path reduced to its one output"""
    lines = ["* row decoder",
             "xpredecode_a ra2 ra3 wl_en pa0 pa1 pa2 pa3 vddp 0 predecode",
             "xpredecode_b ra4 ra5 vddp pb0 pb1 pb2 pb3 vddp 0 predecode"]
    lines += [f"cwire_{line}{k} {line}{k} 0 {PREDECODE_LINE_FF:g}f" for line in ("pa", "pb") for k in range(4)]
    lines += [f"xrow{r} pa{r % 4} pb{r // 4} wl{r} vddp 0 wldriver" for r in range(16)]
    lines += ["", "* replica decoder path, the three unused predecoder outputs and the replica line loads lumped",
              "xreplica_a vddp vddp wl_en replica_pa vddp 0 predecode_output3",
              "xreplica_b vddp vddp vddp replica_pb vddp 0 predecode_output3",
              "xrow_replica replica_pa replica_pb rwl vddp 0 wldriver"]
    lines += copy_devices("rowdec", [f"xclamp{row}" for row in range(16)] + ["xclamp_replica"], {"vss": "0"})
    lines += [f"cline_{net} {net} 0 {PREDECODE_LINE_FF + DRIVER_INPUT_FF * 3:g}f"
              for net in ("replica_pa", "replica_pb")]
    lines += [f"cgates_wl_en wl_en 0 {ENABLE_GATES_FF:g}f"]
    return lines


def array():
    """Row 15 and column 15 as cells, every other cell as its wordline and bitline load"""
    lines = ["* replica row"]
    for c in range(16):
        near = "rwl" if c == 0 else f"rwl_{c - 1}"
        far = "rwl_far" if c == 15 else f"rwl_{c}"
        lines += [f"rr{c} {near} {far} {WORDLINE_OHMS}", f"cr{c} {far} 0 {REPLICA_ROW_FF}f",
                  f"xga{c} 0 {far} 0 0 sg13_lv_nmos w=0.15u l=0.13u",
                  f"xgb{c} 0 {far} 0 0 sg13_lv_nmos w=0.15u l=0.13u"]

    # each wordline's wire, with its cells or their gate load
    for r in range(16):
        lines += ["", f"* row {r}"]
        for c in range(16):
            near = f"wl{r}" if c == 0 else f"wl{r}_{c - 1}"
            node = f"wl{r}_{c}"
            lines.append(f"rw{r}_{c} {near} {node} {WORDLINE_OHMS}")
            if r == ROW or c == COLUMN:
                lines += [f"cw{r}_{c} {node} 0 {WORDLINE_FF}f", f"xr{r}c{c} bl{c} blb{c} {node} vdd vssa 0 bitcell"]
            else:
                lines.append(f"cw{r}_{c} {node} 0 {WORDLINE_FF + ABSENT_CELL_FF:g}f")

    # bitline wire and the junctions of the cells left out
    lines += ["", "* bitline loads"]
    for c in range(16):
        load = BITLINE_FF if c == COLUMN else BITLINE_FF + LUMPED_CELLS_FF
        lines += [f"cb{c} bl{c} 0 {load:g}f", f"cbb{c} blb{c} 0 {load:g}f", f"cpair{c} bl{c} blb{c} {BITLINE_PAIR_FF:g}f"]
    return lines


def netlist():
    lines = ["* always-on retention control, switches and isolation as in the macro, RET held low",
             "xret ret vddp pch_n ret_hold foot_on head_small_b head_main_b pch_b vdd 0 retention",
             "xswitch foot_on head_small_b head_main_b vssa vddp vdd 0 switches",
             "xiso clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 ret_hold clk_b ce_i we_i a0_i a1_i a2_i a3_i a4_i a5_i",
             "+ d0_i d1_i d2_i d3_i q0 q1 q2 q3 vdd 0 isolation", "",
             "* control as in the macro",
             "xctl clk_b ce_i we_i a0_i a1_i a2_i a3_i a4_i a5_i d0_i d1_i d2_i d3_i ret_hold ra2 ra3 ra4 ra5",
             "+ d_reg0 d_reg1 d_reg2 d_reg3 cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b rdl rwl_far pch_n wl_en pae sae wp",
             "+ vddp 0 control", ""]
    lines += replica()
    lines += [""] + decoder()
    lines += [""] + array()

    lines += ["", "* four column slices"]
    for j in range(SLICES):
        bl = " ".join(f"bl{4 * j + k}" for k in range(4)) + " " + " ".join(f"blb{4 * j + k}" for k in range(4))
        lines += [f"xslice{j} {bl} pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b wp d_reg{j} pae sae ret_hold q{j} vddp 0"
                  " colslice", f"cq{j} q{j} 0 20f"]
    lines += ["", "* control wire estimates, as in the macro"]
    lines += [f"cw_{net} {net} 0 {CONTROL_WIRE_FF}f" for net in CONTROL_LINES]
    return lines


def compose(name, values, unit=""):
    """A vector of numbers, each negative one in parentheses, because compose reads "0 -1" as a difference"""
    numbers = [f"({value:g}{unit})" if value < 0 else f"{value:g}{unit}" for value in values]
    return f"compose {name} values {' '.join(numbers)}"


def schedule(sequence):
    """Edges of the judged reads and of the writes, each read's expected level on every slice (1 high,
    -1 low, 0 where no simulated cell is read), and each cell's plan: the value that each cycle writes into
    it, or 2 where the cycle does not write it"""
    reads, signs, writes = [], [[] for _ in range(SLICES)], []
    plans = {rc: [] for rc in critical_cells()}
    written = {rc: [] for rc in critical_cells()}
    for k, entry in enumerate(sequence):
        edge = FIRST_EDGE + k * PERIOD
        bits = critical_bits(entry["addr"]) if entry["judge"] else []
        if entry["op"] == "read" and entry["judge"]:
            reads.append(edge)
            for j in range(SLICES):
                signs[j].append((1 if (entry["data"] >> j) & 1 else -1) if j in bits else 0)
        targets = {}
        if entry["op"] == "write":
            targets = {cell(entry["addr"], bit): (entry["data"] >> bit) & 1 for bit in bits}
            for rc, value in targets.items():
                written[rc].append((len(writes), value))
            writes.append(edge)
        for rc in plans:
            plans[rc].append(targets.get(rc, 2))
    return reads, signs, writes, plans, written


def label(rc):
    return f"r{rc[0]}c{rc[1]}"


def minimum(figure):
    return f"let {figure} = ({figure} + now - abs({figure} - now)) / 2"


def maximum(figure):
    return f"let {figure} = ({figure} + now + abs({figure} - now)) / 2"


def levels(sequence):
    """Wrong bits read back, and cells that change state in a cycle that does not write them, on the
    linearized plot"""
    reads, signs, _, plans, _ = schedule(sequence)
    start, stop = WINDOW
    ends = [FIRST_EDGE + (k + 1) * PERIOD for k in range(len(sequence))]
    cells = " ".join(label(rc) for rc in plans)
    lines = ["", "* read levels in the window before the next edge", compose("read_edges", reads, "e-9")]
    lines += [compose(f"sign{j}", signs[j]) for j in range(SLICES)]
    lines += ["let read_fails = 0", "let n = 0", "while n lt length(read_edges)",
              f"  let inside = (time gt read_edges[n] + {PERIOD - start:g}n)"
              f" * (time lt read_edges[n] + {PERIOD - stop:g}n)"]
    for j in range(SLICES):
        lines += [f"  let high = vecmin(v(q{j}) * inside + 2 * (1 - inside)) ge half",
                  f"  let low = vecmax(v(q{j}) * inside) le half",
                  f"  let read_fails = read_fails + (sign{j}[n] gt 0) * (1 - high) + (sign{j}[n] lt 0) * (1 - low)"]
    lines += ["  let n = n + 1", "end"]

    lines += ["", "* each cell's level at every cycle end, 1 high, -1 low, 0 between", compose("ends", ends, "e-9")]
    lines += [f"let start_{label(rc)} = {2 * checkerboard(*rc) - 1}" for rc in plans]
    lines += [compose(f"plan_{label(rc)}", plan) for rc, plan in plans.items()]
    lines += ["let lost_cells = 0", "let write_ends = 0", f"foreach cell {cells}",
              "  let held = start_{$cell}", "  let changes = 0", "  let k = 0", "  while k lt length(ends)",
              f"    let inside = (time gt ends[k] - {start:g}n) * (time lt ends[k] - {stop:g}n)",
              "    let now = (vecmin(v(x{$cell}.q) * inside + 2 * (1 - inside)) ge half)"
              " - (vecmax(v(x{$cell}.q) * inside) le half)",
              "    let plan = plan_{$cell}[k]",
              "    let write_ends = write_ends + (plan lt 2) * (now ne 2 * plan - 1)",
              "    let changes = changes + (plan eq 2) * (now ne held)",
              "    let held = now", "    let k = k + 1", "  end",
              "  let lost_cells = lost_cells + (changes gt 0)", "end"]
    return lines


def writes(sequence):
    """Each write's cells against its write pulse, timed from the rise of wp to the cell's crossing of
    half VDD, and counted as failed unless that crossing lies inside the pulse"""
    _, _, edges, _, written = schedule(sequence)
    written = {rc: entries for rc, entries in written.items() if entries}
    # compose makes a scalar of a single value, and a scalar cannot be indexed
    if any(len(entries) < 2 for entries in written.values()) or (ROW, COLUMN) not in written:
        raise SystemExit("gen_mc: every written cell needs two writes, and the far cell must be written")
    cells = " ".join(label(rc) for rc in written)
    lines = ["", "* each write pulse, from the rise to the fall of wp", compose("write_edges", edges, "e-9"),
             "let pulse_rise = write_edges * 0", "let pulse_fall = write_edges * 0", "let pulse_ns = 1e3",
             "let n = 0", "while n lt length(write_edges)", "  let edge = write_edges[n]",
             "  let rise = 0", "  let fall = 0",
             "  meas tran rise when v(wp)=$&half rise=1 td=$&edge",
             "  meas tran fall when v(wp)=$&half fall=1 td=$&edge",
             f"  if (rise le edge) | (fall le rise) | (fall ge edge + {PERIOD:g}n)",
             '    echo "mc: error: wp does not rise and fall in the write at $&edge s"', "    quit 1", "  end",
             "  let pulse_rise[n] = rise", "  let pulse_fall[n] = fall",
             "  let now = (fall - rise) * 1e9", "  " + minimum("pulse_ns"), "  let n = n + 1", "end"]

    lines += ["", "* each cell's writes"]
    lines += [compose(f"writes_{label(rc)}", [n for n, _ in entries]) for rc, entries in written.items()]
    lines += [compose(f"values_{label(rc)}", [value for _, value in entries]) for rc, entries in written.items()]
    lines += ["let write_fails = write_ends", "let write_ns = 0", "let write_margin_ns = 1e3",
              f"foreach cell {cells}", "  let late = 0", "  let spare = 1e3", "  let m = 0",
              "  let count = length(writes_{$cell})", "  while m lt count", "    let n = writes_{$cell}[m]",
              "    let edge = write_edges[n]",
              "    let value = values_{$cell}[m]",
              # Hold the probe at the old level before the edge and at the new one after the cycle, so the
              # crossing always exists and a cell that never flips is timed at the cycle's end.
              "    let probe = (time lt edge) * (1 - value) * 2 * half"
              f" + (time ge edge) * (time lt edge + {PERIOD:g}n) * v(x{{$cell}}.q)"
              f" + (time ge edge + {PERIOD:g}n) * value * 2 * half",
              "    let early = edge - 1n", "    let tc = 0",
              "    meas tran tc when probe=$&half cross=1 td=$&early",
              "    let write_fails = write_fails + ((tc le pulse_rise[n]) | (tc ge pulse_fall[n]))",
              "    let now = (tc - pulse_rise[n]) * 1e9", "    " + maximum("late"),
              "    let now = (pulse_fall[n] - tc) * 1e9", "    " + minimum("spare"),
              "    let m = m + 1", "  end",
              "  let late_{$cell} = late", "  let spare_{$cell} = spare",
              "  let now = late", "  " + maximum("write_ns"), "  let now = spare", "  " + minimum("write_margin_ns"),
              "end",
              f"let write_far_ns = late_{label((ROW, COLUMN))}",
              f"let write_far_margin_ns = spare_{label((ROW, COLUMN))}"]
    return lines


def splits(sequence):
    """Smallest split at the rise of sae on the data lines and at the preamplifier's output, signed so that
    a split the wrong way is negative"""
    reads, signs, _, _, _ = schedule(sequence)
    lines = ["", "* split at the rise of sae in each read", compose("read_edges", reads, "e-9")]
    lines += [compose(f"sign{j}", signs[j]) for j in range(SLICES)]
    lines += ["let split_mv = 1e6", "let pre_mv = 1e6", "let n = 0", "while n lt length(read_edges)",
              "  let edge = read_edges[n]", "  let ts = 0",
              "  meas tran ts when v(sae)=$&half rise=1 td=$&edge",
              f"  if (ts le edge) | (ts ge edge + {PERIOD:g}n)",
              '    echo "mc: error: sae does not rise in the read at $&edge s"', "    quit 1", "  end"]
    # a find at a time inside the run cannot fail
    for j in range(SLICES):
        lines += [f"  if sign{j}[n] ne 0",
                  f"    meas tran dl find v(xslice{j}.dl) at=$&ts",
                  f"    meas tran dlb find v(xslice{j}.dlb) at=$&ts",
                  f"    meas tran oa find v(xslice{j}.xsa.o2a) at=$&ts",
                  f"    meas tran ob find v(xslice{j}.xsa.o2b) at=$&ts",
                  f"    let now = sign{j}[n] * (dl - dlb) * 1e3", "    " + minimum("split_mv"),
                  f"    let now = sign{j}[n] * (oa - ob) * 1e3", "    " + minimum("pre_mv"), "  end"]
    lines += ["  let n = n + 1", "end"]
    return lines


def deck(sequence, options=OPTIONS, ceiling_ps=CEILING_PS):
    stop = FIRST_EDGE + len(sequence) * PERIOD
    lines = ["Khaps critical row and column under mismatch, every word",
             "* Generated by benches/gen_mc.py; edit the script, not this file.", "",
             ".include $ROOT/spice/colslice.sp", ".include $ROOT/spice/control.sp", ".include $ROOT/spice/isolation.sp", "",
             f".options {options}", ""]
    lines += predecoder_output3()
    lines += ["vvdd vdd 0 pwl(0 0 1n {vdd})", ""]
    lines += netlist()

    lines += ["", "* clock and inputs through 500 ohm, 100 ps edges",
              f"vclk clk_s 0 pwl({clock(len(sequence))})", "rclk clk_s clk 500"]
    for name in INPUTS:
        states = [intended(name, entry) for entry in sequence]
        lines += [f"v{name} {name}_s 0 pwl({pwl(states)})", f"r{name} {name}_s {name} 500"]
    lines += ["vret ret_s 0 0", "rret ret_s ret 500"]

    lines += ["", "* checkerboard at the start"]
    for r, c in critical_cells():
        value = checkerboard(r, c)
        lines.append(f".ic v(xr{r}c{c}.q)={{vdd*{value}}} v(xr{r}c{c}.qb)={{vdd*{1 - value}}}")

    # judge levels on the 50 ps grid of linearize, so every window holds time points
    nodes = ["v(vdd)"] + [f"v(q{j})" for j in range(SLICES)] + [f"v(x{label(rc)}.q)" for rc in critical_cells()]
    probed = ["v(wp)", "v(sae)"] + [f"v(xslice{j}.{net})" for j in range(SLICES)
                                    for net in ("dl", "dlb", "xsa.o2a", "xsa.o2b")]
    lines += ["", ".control", f"save {' '.join(nodes + probed)}", f"tran 50p {stop:g}n 0 {ceiling_ps}p uic",
              "set run_plot = $curplot",
              f"linearize {' '.join(nodes)}", "let half = vecmax(v(vdd)) / 2"]
    lines += levels(sequence)
    # carry the counts over to the transient's plot, since every plot keeps its own vectors
    lines += ["", "set check_plot = $curplot", "setplot $run_plot", "let half = vecmax(v(vdd)) / 2"]
    lines += [f"let {count} = {{$check_plot}}.{count}" for count in ("read_fails", "lost_cells", "write_ends")]
    lines += writes(sequence)
    # print the counts first, so that they show even when an analog figure stops the run
    lines += ["", "let fails = read_fails + lost_cells + write_fails",
              "print fails", "print read_fails", "print lost_cells", "print write_fails",
              "print write_far_ns", "print write_ns", "print pulse_ns", "print write_far_margin_ns",
              "print write_margin_ns"]
    lines += splits(sequence)
    lines += ["print split_mv", "print pre_mv", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    sequence = cycles()
    out = Path(__file__).with_name("mc.sp")
    out.write_text(deck(sequence))
    writes_count = sum(entry["op"] == "write" for entry in sequence)
    print(f"gen_mc: wrote {out} ({len(sequence)} cycles, {len(critical_words())} words, {writes_count} writes, "
          f"{len(critical_cells())} cells)")


if __name__ == "__main__":
    main()
