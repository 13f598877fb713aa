#!/usr/bin/env python3
"""Mismatch bench writer"""

import sys
from pathlib import Path

SPICE = Path(__file__).resolve().parent.parent / "spice"
sys.path.insert(0, str(SPICE))
from gen_array import PULLING_ROWS  # noqa: E402
from gen_macro import INPUTS, PERIOD, checkerboard, clock, cycle, intended, pwl  # noqa: E402

FAR = 63
SLICE = 3
ROW = 15
COLUMN = 15

# first rising edge, after one setup time and a quiet nanosecond from the operating point
FIRST_EDGE_NS = 2.0

# Integration options and step ceiling, chosen against a 10 ps Gear run of this deck. Without gshunt,
# 1 pS from every node to ground, one of the row's 200 samples found no operating point. It moves
# write_ns by at most 2.3 ps and the splits by at most 0.08 mV.
OPTIONS = "method=trap trtol=10 gshunt=1e-12"
CEILING_PS = 1000
# Operating point by a 20 ns transient in 100 ps steps, with the initial conditions held, for every
# sample. Newton, gmin and source stepping found no operating point in 4 of the 200 samples at ss,
# -40 C (3, 10, 83 and 90), where the KLU matrix went singular. In samples 1, 3, 83 and 90
# this start moved write_ns by at most 3 ps and the splits by at most 0.2 mV against Newton's.
OPTRAN = "optran 0 0 0 100p 20n 0"

# Array wiring from the drawn array's extraction (capacitance only), column 15, row 15 and the replica
# row and column. Each bitline couples to its partner, which a read leaves floating, so that part
# stays a coupling capacitor. The wordline resistance is an estimate, since the extraction has none.
WORDLINE_OHMS = 10
WORDLINE_FF = 0.74
REPLICA_ROW_FF = 1.05
BITLINE_FF = 4.96
BITLINE_PAIR_FF = 4.0
REPLICA_BITLINE_FF = 4.87
REPLICA_PAIR_FF = 3.89
# control wire estimate outside the slices, as in the top level
CONTROL_WIRE_FF = 2
# wiring of each control line inside one drawn slice, from its extracted netlist, for the three slices left out
DRAWN_SLICE_WIRE_FF = {"pch_b": 4.4, "pae": 8.5, "sae": 7.1, "wp": 1.8, "cs0": 3.2, "cs1": 5.1, "cs2": 5.2,
                       "cs3": 4.9, "cs0_b": 4.7, "cs1_b": 5.4, "cs2_b": 5.3, "cs3_b": 3.3}
CONTROL_LINES = ["pch_b", "pae", "sae", "wp", "cs0", "cs1", "cs2", "cs3", "cs0_b", "cs1_b", "cs2_b", "cs3_b"]
# junctions of the fifteen cells left out of a lumped column, their charge over a 0.6 V fall of the
# bitline with the drawn cell's junctions, 2.12 fF at tt, 1.2 V, 27 C and 2.20 fF at ss, 1.08 V, -40 C
LUMPED_CELLS_FF = 2.2
# one wordline driver input left out
DRIVER_INPUT_FF = 1.5

# Lumped loads are the charge that the devices left out draw over their swing, divided by the swing.
# Each was measured at tt, 1.2 V, 27 C and at ss, 1.08 V, -40 C, and moved by under 7 % between them.
# gates of the three slices left out, on each control line
MISSING_SLICES_FF = {"cs0": 7.2, "cs1": 7.2, "cs2": 7.2, "cs3": 7.2, "cs0_b": 13, "cs1_b": 13, "cs2_b": 13,
                     "cs3_b": 13, "wp": 18, "pae": 34, "sae": 21}
# three predecoder outputs left out, on the enable
ENABLE_GATES_FF = 7.2
# complement inverter and one output gate left out, on each address input
ADDRESS_GATES_FF = 3.2
# twelve replica cells held off (1.70 fF at tt and 1.76 fF at ss over the same fall)
HELD_CELLS_FF = 1.8
# clock inputs of the three data registers left out
DATA_REGISTER_CLOCKS_FF = 5.8
# two access gates of a replica row cell, on each node of the row
ACCESS_GATES_FF = 0.5
# off mux devices, write driver, sense amplifier copy and its gate-load device on the replica data line
# 19 fF puts sae within 5 ps of the macro's, which has the drawn array's replica column, at ss, 1.08 V,
# -40 and 85 C, so this timing value is used rather than the charge over the fall.
DATA_LINE_COPY_FF = 19


def cycles():
    """Both values on the far cell, which starts at 0, so both writes flip it"""
    return [
        cycle("write", FAR, 0xF),
        cycle("read", FAR, 0xF),
        cycle("write", FAR, 0x0),
        cycle("read", FAR, 0x0),
    ]


def driven_inputs():
    """Input pins that reach the circuit, the data pins of the other slices left out"""
    return [name for name in INPUTS if not (name[0] == "d" and int(name[1:]) != SLICE)]


def edge_times(count):
    """Rising clock edges from the first one"""
    return [FIRST_EDGE_NS + k * PERIOD for k in range(count)]


def held_latches():
    """Initial conditions of every latch in the operating point. The registers hold zeros, so the first
    access's address and data switch at its edge, as after an access to another word. The cycle
    flip-flop is clear and the hold latch holds Q low, as ret_hold leaves them."""
    registers = [line.split()[0] for line in control() if line.split()[-1:] == ["dff"]]
    if len(registers) != 8:
        raise SystemExit(f"gen_mc_rw: the control copy has {len(registers)} registers, not 8")
    lines = [f".ic v(xctl.{name}.slave)={{vdd}}" for name in registers]
    return lines + [".ic v(xctl.act)=0", ".ic v(xslice.xsa.hold)=0"]


def critical_cells():
    """Row 15 and column 15, far cell once"""
    cells = [(ROW, c) for c in range(16)]
    cells += [(r, COLUMN) for r in range(16) if r != ROW]
    return cells


def copy_devices(block, names, nodes=None, prefix=""):
    """Device lines of a block in spice/, renamed and with their terminals mapped"""
    found = {}
    for line in (SPICE / f"{block}.sp").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in names:
            fields[1:5] = [(nodes or {}).get(node, node) for node in fields[1:5]]
            found[fields[0]] = " ".join([fields[0].replace("x", "x" + prefix, 1)] + fields[1:])
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"gen_mc_rw: spice/{block}.sp lacks {', '.join(missing)}")
    return [found[name] for name in names]


def predecoder_output3():
    """Predecoder reduced to output 3, the one that row 15 and the replica row use"""
    names = [f"xm{kind}_p3{gate}" for kind in "np" for gate in ("_en", "_a1", "_a0", "")]
    return [".subckt predecode_output3 a0 a1 en p3 vdd vss"] + copy_devices("predecode", names) + [".ends", ""]


def control():
    """Control with the data registers of the three slices left out, their clock load lumped"""
    text = (SPICE / "control.sp").read_text()
    body = text[text.index(".subckt control "):text.index(".ends") + len(".ends")]
    unused = [f"xrd{k}" for k in range(4) if k != SLICE]
    lines = [line for line in body.splitlines() if line.split()[:1] not in ([name] for name in unused)]
    if len(body.splitlines()) - len(lines) != len(unused):
        raise SystemExit(f"gen_mc_rw: spice/control.sp lacks one of {', '.join(unused)}")
    lines[0] = lines[0].replace(".subckt control ", f".subckt control_slice{SLICE} ", 1)
    lines.insert(-1, f"cclock_unused ck vss {DATA_REGISTER_CLOCKS_FF:g}f")
    return ["* control, the data registers of the other slices lumped"] + lines + [""]


def isolation():
    """Isolation without the data gates and Q clamps of the three slices left out, which drive nothing
    here. Their gate load on ret_hold goes with them, which moves only the end of a power-up."""
    text = (SPICE / "isolation.sp").read_text()
    body = text[text.index(".subckt isolation "):text.index(".ends") + len(".ends")].replace("\n+", "")
    others = [k for k in range(4) if k != SLICE]
    ports = {name for k in others for name in (f"d{k}", f"d{k}_i", f"q{k}")}
    devices = {name for k in others for name in (f"xd{k}", f"xq{k}")}
    lines = body.splitlines()
    header = [field for field in lines[0].split() if field not in ports]
    if len(lines[0].split()) - len(header) != len(ports):
        raise SystemExit("gen_mc_rw: spice/isolation.sp lacks one of the ports " + ", ".join(sorted(ports)))
    header[1] = f"isolation_slice{SLICE}"
    kept = [line for line in lines[1:] if line.split()[:1] not in ([name] for name in devices)]
    if len(lines) - 1 - len(kept) != len(devices):
        raise SystemExit("gen_mc_rw: spice/isolation.sp lacks one of " + ", ".join(sorted(devices)))
    return ["* isolation, the gates of the other slices left out", " ".join(header)] + kept + [""]


def replica():
    """Replica column at the far end of the replica row, its pulling cells and the pass gate onto rdl simulated"""
    pulling = len(PULLING_ROWS)
    if pulling != 4:
        raise SystemExit(f"gen_mc_rw: spice/gen_array.py has {pulling} pulling replica cells, the lumped loads assume 4")
    lines = ["* replica column, the cells held off and the data-line copy lumped"]
    for k in range(pulling):
        nodes = {"bl": "rbl", "wl": "rwl_far", "q": f"replica_q{k}", "vss": "0"}
        lines += copy_devices("refcell", ["xpg0", "xpd0"], nodes, f"replica{k}_")
    lines += [f"cb_replica rbl 0 {REPLICA_BITLINE_FF + HELD_CELLS_FF:g}f", f"cbb_replica rblb 0 {REPLICA_BITLINE_FF:g}f",
              f"cpair_replica rbl rblb {REPLICA_PAIR_FF:g}f",
              "xpc_replica rbl rblb pch_b vddp precharge"]
    lines += copy_devices("colmux", ["xn0", "xp0"], {"bl0": "rbl", "cs0": "vddp", "cs0_b": "0", "dl": "rdl",
                                                     "vdd": "vddp", "vss": "0"}, "replica_")
    lines += [f"cline_rdl rdl 0 {DATA_LINE_COPY_FF:g}f"]
    return lines


def netlist():
    # The three slices left out draw no current through the header here, only their gate loads.
    lines = ["* always-on retention control and switches as in the macro, RET held low, isolation of the pins in use",
             "xret ret vddp pch_n ret_hold foot_on head_small_b head_main_b pch_b vdd 0 retention",
             "xswitch foot_on head_small_b head_main_b vssa vddp vdd 0 switches",
             f"xiso clk ce we a0 a1 a2 a3 a4 a5 d{SLICE} ret_hold clk_b ce_i we_i a0_i a1_i a2_i a3_i a4_i a5_i",
             f"+ d{SLICE}_i q vdd 0 isolation_slice{SLICE}", "",
             "* control as in the macro",
             "xctl clk_b ce_i we_i a0_i a1_i a2_i a3_i a4_i a5_i d0_i d1_i d2_i d3_i ret_hold ra2 ra3 ra4 ra5",
             f"+ d_reg0 d_reg1 d_reg2 d_reg3 cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b rdl rwl_far pch_n wl_en pae sae wp",
             f"+ vddp 0 control_slice{SLICE}", ""]
    lines += replica()

    lines += ["", "* decoder path of row 15 and of the replica row, other outputs and drivers lumped",
              "xpredecode_a ra2 ra3 wl_en pa3 vddp 0 predecode_output3",
              "xpredecode_b ra4 ra5 vddp pb3 vddp 0 predecode_output3",
              f"xrow{ROW} pa3 pb3 wl{ROW} vddp 0 wldriver",
              "xreplica_a vddp vddp wl_en replica_pa vddp 0 predecode_output3",
              "xreplica_b vddp vddp vddp replica_pb vddp 0 predecode_output3",
              "xrow_replica replica_pa replica_pb rwl vddp 0 wldriver"]
    lines += copy_devices("rowdec", [f"xclamp{ROW}", "xclamp_replica"], {"vss": "0"})
    lines += [f"cline_{net} {net} 0 {6 + DRIVER_INPUT_FF * 3:g}f" for net in ("pa3", "pb3", "replica_pa", "replica_pb")]
    lines += [f"cgates_{net} {net} 0 {ADDRESS_GATES_FF:g}f" for net in ("ra2", "ra3", "ra4", "ra5")]
    lines += [f"cgates_wl_en wl_en 0 {2 * ENABLE_GATES_FF:g}f", ""]

    # replica row wire with its access gates lumped
    lines.append("* replica row")
    for c in range(16):
        near = "rwl" if c == 0 else f"rwl_{c - 1}"
        far = "rwl_far" if c == 15 else f"rwl_{c}"
        lines += [f"rr{c} {near} {far} {WORDLINE_OHMS}", f"cr{c} {far} 0 {REPLICA_ROW_FF + ACCESS_GATES_FF:g}f"]

    # critical row with its wordline wire
    lines += ["", f"* row {ROW}"]
    for c in range(16):
        near = f"wl{ROW}" if c == 0 else f"wl{ROW}_{c - 1}"
        lines += [f"rw{c} {near} wl{ROW}_{c} {WORDLINE_OHMS}", f"cw{c} wl{ROW}_{c} 0 {WORDLINE_FF}f",
                  f"xr{ROW}c{c} bl{c} blb{c} wl{ROW}_{c} vdd vssa 0 bitcell"]

    # critical column, other wordlines held low
    lines += ["", f"* column {COLUMN}"]
    for r in range(15):
        lines += [f"xr{r}c{COLUMN} bl{COLUMN} blb{COLUMN} 0 vdd vssa 0 bitcell"]

    # bitline wire and lumped cells
    lines += ["", "* bitline loads"]
    for c in range(16):
        load = BITLINE_FF if c == COLUMN else BITLINE_FF + LUMPED_CELLS_FF
        lines += [f"cb{c} bl{c} 0 {load:g}f", f"cbb{c} blb{c} 0 {load:g}f", f"cpair{c} bl{c} blb{c} {BITLINE_PAIR_FF:g}f"]

    # far cell's slice, and precharge alone on the other columns
    bl = " ".join(f"bl{4 * SLICE + k}" for k in range(4)) + " " + " ".join(f"blb{4 * SLICE + k}" for k in range(4))
    lines += ["", "* slice of the far cell",
              f"xslice {bl} pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b wp d_reg{SLICE} pae sae ret_hold q vddp 0 colslice",
              "cq q 0 20f", "", "* other columns, precharge only"]
    lines += [f"xpc{c} bl{c} blb{c} pch_b vddp precharge" for c in range(4 * SLICE)]
    lines += ["", "* gates of the slices left out"]
    lines += [f"cmiss_{net} {net} 0 {ff:g}f" for net, ff in MISSING_SLICES_FF.items()]
    lines += [f"cdrawn_{net} {net} 0 {3 * ff:g}f" for net, ff in DRAWN_SLICE_WIRE_FF.items()]
    lines += ["", "* control wire estimates, as in the macro"]
    lines += [f"cw_{net} {net} 0 {CONTROL_WIRE_FF}f" for net in CONTROL_LINES]
    return lines


def awake_check():
    """Stop the run when its operating point is not the awake state, vddp up and ret_hold low"""
    return ["let asleep = (v(vddp)[0] lt 0.95 * v(vdd)[0]) + (v(ret_hold)[0] gt 0.05 * v(vdd)[0])",
            "if asleep gt 0", "  echo \"mc_rw: error: the run does not start with vddp up and ret_hold low\"",
            "  quit 1", "end"]


def checked(name, low, high, what):
    """Stop the run when a measure left its preset, since a failed meas keeps its old value"""
    return [f"if ({name} lt {low}) | ({name} gt {high})",
            f"  echo \"mc_rw: error: {what}\"", "  quit 1", "end"]


def analog_figures(sequence, edges):
    """Slowest far-cell write, and the smallest split at sae on the data lines and at the preamplifier's
    output, signed so that a split the wrong way is negative, so that mismatch shows beside the count"""
    far = f"v(xr{ROW}c{COLUMN}.q)"
    lines = ["let write_ns = 0", "let read_split_mv = 1e6", "let read_pre_mv = 1e6"]
    for k, entry in enumerate(sequence):
        edge = edges[k]
        end = edge + PERIOD
        bit = (entry["data"] >> SLICE) & 1
        if entry["op"] == "write":
            # time the cell node through half VDD within the cycle
            lines += [f"let tw{k} = 0",
                      f"meas tran tw{k} when {far}=$&half {'rise' if bit else 'fall'}=1 td={edge:g}n"]
            lines += checked(f"tw{k}", f"{edge:g}e-9", f"{end:g}e-9",
                             f"the write at {edge:g} ns does not flip the far cell within its cycle")
            lines += [f"let now = (tw{k} - {edge:g}e-9) * 1e9",
                      "let write_ns = (write_ns + now + abs(write_ns - now)) / 2"]
        elif entry["op"] == "read" and entry["judge"]:
            # take the data lines and the preamplifier's output at the rise of sae
            sign = 1 if bit else -1
            lines += [f"let ts{k} = 0", f"meas tran ts{k} when v(sae)=$&half rise=1 td={edge:g}n"]
            lines += checked(f"ts{k}", f"{edge:g}e-9", f"{end:g}e-9", f"sae does not rise in the read at {edge:g} ns")
            for name, node in ((f"dl{k}", "v(xslice.dl)"), (f"dlb{k}", "v(xslice.dlb)"),
                               (f"oa{k}", "v(xslice.xsa.o2a)"), (f"ob{k}", "v(xslice.xsa.o2b)")):
                lines += [f"let {name} = -1e3", f"meas tran {name} find {node} at=$&ts{k}"]
                lines += checked(name, -1, 3, f"{node} cannot be read at sae in the read at {edge:g} ns")
            lines += [f"let now = {sign} * (dl{k} - dlb{k}) * 1e3",
                      "let read_split_mv = (read_split_mv + now - abs(read_split_mv - now)) / 2",
                      f"let now = {sign} * (oa{k} - ob{k}) * 1e3",
                      "let read_pre_mv = (read_pre_mv + now - abs(read_pre_mv - now)) / 2"]
    return lines


def main():
    sequence = cycles()
    edges = edge_times(len(sequence))
    stop = edges[-1] + PERIOD
    lines = ["Khaps critical row and column under mismatch",
             "* Generated by benches/gen_mc_rw.py; edit the script, not this file.", "",
             ".include $ROOT/spice/colslice.sp", "",
             f".options {OPTIONS}", ""]
    lines += control()
    lines += isolation()
    lines += predecoder_output3()
    lines += ["vvdd vdd 0 {vdd}", ""]
    lines += netlist()

    lines += ["", "* clock and inputs through 500 ohm, 100 ps edges",
              f"vclk clk_s 0 pwl({clock(len(sequence), edges)})", "rclk clk_s clk 500"]
    for name in driven_inputs():
        levels = [intended(name, entry) for entry in sequence]
        lines += [f"v{name} {name}_s 0 pwl({pwl(levels, edges=edges)})", f"r{name} {name}_s {name} 500"]
    lines += ["vret ret_s 0 0", "rret ret_s ret 500"]

    # Start from the operating point with the supply up and RET low, in which the macro can be used,
    # so no simulated time goes into the periphery's power-up. A latch left free in the operating
    # point settles at mid-rail, so each one is held there by its initial condition.
    lines += ["", "* latches at the start"] + held_latches()
    lines += ["", "* checkerboard at the start"]
    for r, c in critical_cells():
        value = checkerboard(r, c)
        lines.append(f".ic v(xr{r}c{c}.q)={{vdd*{value}}} v(xr{r}c{c}.qb)={{vdd*{1 - value}}}")

    # sample each read just before the next edge, and every cell at the end
    checks = []
    for k, entry in enumerate(sequence):
        if entry["op"] == "read" and entry["judge"]:
            checks.append(("v(q)", edges[k] + PERIOD, (entry["data"] >> SLICE) & 1))
    final = {cell: checkerboard(*cell) for cell in critical_cells()}
    final[(ROW, COLUMN)] = (sequence[-1]["data"] >> SLICE) & 1
    checks += [(f"v(xr{r}c{c}.q)", stop, value) for (r, c), value in final.items()]
    # count every check as failed until it passes, so that a check that cannot run stays a failure
    # Take the checks on the 50 ps grid of linearize, because a step ceiling above their 0.3 ns
    # window could leave a window without a time point, and an empty window would pass.
    nodes = ["v(vdd)"] + list(dict.fromkeys(node for node, _, _ in checks))
    lines += ["", ".control", OPTRAN, f"tran 50p {stop:g}n 0 {CEILING_PS}p"] + awake_check()
    lines += ["set run_plot = $curplot",
              f"linearize {' '.join(nodes)}", "let half = vecmax(v(vdd)) / 2", f"let fails = {len(checks)}"]
    for node, end, value in checks:
        lines.append(f"let inside = (time gt {end - 0.4:g}n) * (time lt {end - 0.1:g}n)")
        if value:
            lines.append(f"let fails = fails - (vecmin({node} * inside + 2 * (1 - inside)) ge half)")
        else:
            lines.append(f"let fails = fails - (vecmax({node} * inside) le half)")
    # print the count first, so that it shows even when an analog figure stops the run
    lines += ["print fails", "setplot $run_plot", "let half = vecmax(v(vdd)) / 2"]
    lines += analog_figures(sequence, edges)
    lines += ["print write_ns", "print read_split_mv", "print read_pre_mv", ".endc", ".end"]

    out = Path(__file__).with_name("mc_rw.sp")
    out.write_text("\n".join(lines) + "\n")
    print(f"gen_mc_rw: wrote {out} ({len(sequence)} cycles, {len(final)} cells checked)")


if __name__ == "__main__":
    main()
