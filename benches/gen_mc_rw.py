#!/usr/bin/env python3
"""Mismatch bench writer"""

from pathlib import Path

from gen_macro import FIRST_EDGE, INPUTS, PERIOD, checkerboard, clock, cycle, intended, pwl

FAR = 63
SLICE = 3
ROW = 15
COLUMN = 15

# wire estimates, as in the array
WORDLINE_OHMS = 10
WORDLINE_FF = 0.5
BITLINE_FF = 11.2
# junctions of the fifteen cells left out of a lumped column
LUMPED_CELLS_FF = 1.5
# one wordline driver input left out
DRIVER_INPUT_FF = 1.5
# gates of the three slices left out, on each control line
MISSING_SLICES_FF = {"cs0": 9, "cs1": 9, "cs2": 9, "cs3": 9, "cs0_b": 13, "cs1_b": 13, "cs2_b": 13,
                     "cs3_b": 13, "wp": 18, "pae": 10, "sae": 10}


def cycles():
    """One idle cycle to clear the control, then both values on the far cell, which starts at 0,
    so both writes flip it"""
    return [cycle("idle", judge=False),
        cycle("write", FAR, 0xF),
        cycle("read", FAR, 0xF),
        cycle("write", FAR, 0x0),
        cycle("read", FAR, 0x0),
    ]


def critical_cells():
    """Row 15 and column 15, far cell once"""
    cells = [(ROW, c) for c in range(16)]
    cells += [(r, COLUMN) for r in range(16) if r != ROW]
    return cells


def netlist():
    lines = ["* control, decoder and replica as in the macro",
             "xctl clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 ra2 ra3 ra4 ra5 d_reg0 d_reg1 d_reg2 d_reg3",
             "+ cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b rdl rwl_far pch_b wl_en pae sae wp vdd 0 control",
             "xrep rwl_far pch_b pae rdl vdd 0 replica", "",
             "* decoder path of row 15 and of the replica row, other drivers lumped",
             "xpredecode_a ra2 ra3 wl_en pa0 pa1 pa2 pa3 vdd 0 predecode",
             "xpredecode_b ra4 ra5 vdd pb0 pb1 pb2 pb3 vdd 0 predecode",
             f"xrow{ROW} pa3 pb3 wl{ROW} vdd 0 wldriver",
             "xreplica_a vdd vdd wl_en ua0 ua1 ua2 replica_pa vdd 0 predecode",
             "xreplica_b vdd vdd vdd ub0 ub1 ub2 replica_pb vdd 0 predecode",
             "xrow_replica replica_pa replica_pb rwl vdd 0 wldriver"]
    lines += [f"cline_{net} {net} 0 {6 + DRIVER_INPUT_FF * (3 if net in ('pa3', 'pb3', 'replica_pa', 'replica_pb') else 4):g}f"
              for net in ("pa0", "pa1", "pa2", "pa3", "pb0", "pb1", "pb2", "pb3", "replica_pa", "replica_pb")]
    lines.append("")

    # replica row wire with access-gate loads
    lines.append("* replica row")
    for c in range(16):
        near = "rwl" if c == 0 else f"rwl_{c - 1}"
        far = "rwl_far" if c == 15 else f"rwl_{c}"
        lines += [f"rr{c} {near} {far} {WORDLINE_OHMS}", f"cr{c} {far} 0 {WORDLINE_FF}f",
                  f"xga{c} 0 {far} 0 0 sg13_lv_nmos w=0.15u l=0.13u",
                  f"xgb{c} 0 {far} 0 0 sg13_lv_nmos w=0.15u l=0.13u"]

    # critical row with its wordline wire
    lines += ["", f"* row {ROW}"]
    for c in range(16):
        near = f"wl{ROW}" if c == 0 else f"wl{ROW}_{c - 1}"
        lines += [f"rw{c} {near} wl{ROW}_{c} {WORDLINE_OHMS}", f"cw{c} wl{ROW}_{c} 0 {WORDLINE_FF}f",
                  f"xr{ROW}c{c} bl{c} blb{c} wl{ROW}_{c} vdd 0 bitcell"]

    # critical column, other wordlines held low
    lines += ["", f"* column {COLUMN}"]
    for r in range(15):
        lines += [f"xr{r}c{COLUMN} bl{COLUMN} blb{COLUMN} 0 vdd 0 bitcell"]

    # bitline wire and lumped cells
    lines += ["", "* bitline loads"]
    for c in range(16):
        load = BITLINE_FF if c == COLUMN else BITLINE_FF + LUMPED_CELLS_FF
        lines += [f"cb{c} bl{c} 0 {load:g}f", f"cbb{c} blb{c} 0 {load:g}f"]

    # far cell's slice, and precharge alone on the other columns
    bl = " ".join(f"bl{4 * SLICE + k}" for k in range(4)) + " " + " ".join(f"blb{4 * SLICE + k}" for k in range(4))
    lines += ["", "* slice of the far cell",
              f"xslice {bl} pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b wp d_reg{SLICE} pae sae q vdd 0 colslice",
              "cq q 0 20f", "", "* other columns, precharge only"]
    lines += [f"xpc{c} bl{c} blb{c} pch_b vdd precharge" for c in range(4 * SLICE)]
    lines += ["", "* gates of the slices left out"]
    lines += [f"cmiss_{net} {net} 0 {ff}f" for net, ff in MISSING_SLICES_FF.items()]
    return lines


def analog_figures(sequence):
    """Slowest far-cell write, and the smallest split at sae on the data lines and at the preamplifier's
    output, signed so that a split the wrong way is negative, so that mismatch shows beside the count"""
    far = f"v(xr{ROW}c{COLUMN}.q)"
    lines = ["let write_ns = 0", "let read_split_mv = 1e6", "let read_pre_mv = 1e6"]
    for k, entry in enumerate(sequence):
        edge = FIRST_EDGE + k * PERIOD
        bit = (entry["data"] >> SLICE) & 1
        if entry["op"] == "write":
            # time the cell node through half VDD after the edge
            # preset an impossible 1 s, which a failed measure leaves in place
            lines += [f"let tw{k} = 1",
                      f"meas tran tw{k} when {far}=$&half {'rise' if bit else 'fall'}=1 td={edge:g}n",
                      f"let now = (tw{k} - {edge:g}e-9) * 1e9",
                      "let write_ns = (write_ns + now + abs(write_ns - now)) / 2"]
        elif entry["op"] == "read" and entry["judge"]:
            # take the data lines and the preamplifier's output at the rise of sae
            sign = 1 if bit else -1
            when = f"when v(sae)=$&half rise=1 td={edge:g}n"
            # preset a 1 kV split the wrong way, which a failed measure leaves in place
            lines += [f"let dl{k} = {-sign} * 1e3", f"let dlb{k} = 0",
                      f"let oa{k} = {-sign} * 1e3", f"let ob{k} = 0",
                      f"meas tran dl{k} find v(xslice.dl) {when}",
                      f"meas tran dlb{k} find v(xslice.dlb) {when}",
                      f"meas tran oa{k} find v(xslice.xsa.o2a) {when}",
                      f"meas tran ob{k} find v(xslice.xsa.o2b) {when}",
                      f"let now = {sign} * (dl{k} - dlb{k}) * 1e3",
                      "let read_split_mv = (read_split_mv + now - abs(read_split_mv - now)) / 2",
                      f"let now = {sign} * (oa{k} - ob{k}) * 1e3",
                      "let read_pre_mv = (read_pre_mv + now - abs(read_pre_mv - now)) / 2"]
    return lines


def main():
    sequence = cycles()
    stop = FIRST_EDGE + len(sequence) * PERIOD
    lines = ["Khaps critical row and column under mismatch",
             "* Generated by benches/gen_mc_rw.py; edit the script, not this file.", "",
             ".include $ROOT/spice/replica.sp",
             ".include $ROOT/spice/colslice.sp", ".include $ROOT/spice/control.sp", "",
             "* Trapezoidal integration runs this deck a quarter faster than Gear, and it runs 200 times.",
             ".options method=trap", "",
             "vvdd vdd 0 pwl(0 0 1n {vdd})", ""]
    lines += netlist()

    lines += ["", "* clock and inputs through 500 ohm, 100 ps edges",
              f"vclk clk_s 0 pwl({clock(len(sequence))})", "rclk clk_s clk 500"]
    for name in INPUTS:
        levels = [intended(name, entry) for entry in sequence]
        lines += [f"v{name} {name}_s 0 pwl({pwl(levels)})", f"r{name} {name}_s {name} 500"]

    lines += ["", "* checkerboard at the start"]
    for r, c in critical_cells():
        value = checkerboard(r, c)
        lines.append(f".ic v(xr{r}c{c}.q)={{vdd*{value}}} v(xr{r}c{c}.qb)={{vdd*{1 - value}}}")

    # sample each read just before the next edge, and every cell at the end
    checks = []
    for k, entry in enumerate(sequence):
        if entry["op"] == "read" and entry["judge"]:
            checks.append(("v(q)", FIRST_EDGE + (k + 1) * PERIOD, (entry["data"] >> SLICE) & 1))
    final = {cell: checkerboard(*cell) for cell in critical_cells()}
    final[(ROW, COLUMN)] = (sequence[-1]["data"] >> SLICE) & 1
    checks += [(f"v(xr{r}c{c}.q)", stop, value) for (r, c), value in final.items()]
    # count every check as failed until it passes, so that a check that cannot run stays a failure
    lines += ["", ".control", f"tran 50p {stop:g}n 0 50p uic", "let half = vecmax(v(vdd)) / 2",
              f"let fails = {len(checks)}"]
    for node, end, value in checks:
        lines.append(f"let inside = (time gt {end - 0.4:g}n) * (time lt {end - 0.1:g}n)")
        if value:
            lines.append(f"let fails = fails - (vecmin({node} * inside + 2 * (1 - inside)) ge half)")
        else:
            lines.append(f"let fails = fails - (vecmax({node} * inside) le half)")
    lines += analog_figures(sequence)
    lines += ["print fails", "print write_ns", "print read_split_mv", "print read_pre_mv", ".endc", ".end"]

    out = Path(__file__).with_name("mc_rw.sp")
    out.write_text("\n".join(lines) + "\n")
    print(f"gen_mc_rw: wrote {out} ({len(sequence)} cycles, {len(final)} cells checked)")


if __name__ == "__main__":
    main()
