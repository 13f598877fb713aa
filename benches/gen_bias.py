#!/usr/bin/env python3
"""Bias bench writer"""

import re
from pathlib import Path

import gen_macro
from gen_macro import FAR, PERIOD, FIRST_EDGE, SETTINGS, checkerboard, cycle, deck

ROOT = Path(__file__).resolve().parent.parent
SLICE = 3  # the far word's bit 3 lies in the slice farthest from the control
READY_PCT = 5.0


def tail_unit():
    """Width and length of the mirror unit, as the sense amplifier draws it"""
    text = (ROOT / "spice" / "senseamp.sp").read_text()
    match = re.search(r"^xm_tail1a \S+ bias foot vss sg13_lv_nmos w=(\S+) l=(\S+)", text, re.M)
    if not match:
        raise SystemExit("gen_bias: spice/senseamp.sp has no xm_tail1a mirror unit")
    return match.groups()


def probes(width, length):
    """Copies of one tail unit driven from the node voltages of the far slice and of a slice biased throughout
    whose selected bitlines follow the far word's, so that both see the same input common mode"""
    lines = ["", "* reference slice biased throughout on its own supply, its selected pair following the far word's",
             "vvddr vddr 0 pwl(0 0 1n {vdd})", "vlow low 0 0",
             f"ebl_ref ref_bl_source 0 xdut.bl{4 * SLICE + 3} 0 1", "rref_bl3 ref_bl_source ref_bl3 500",
             f"eblb_ref ref_blb_source 0 xdut.blb{4 * SLICE + 3} 0 1", "rref_blb3 ref_blb_source ref_blb3 500"]
    for net in ("bl0", "bl1", "bl2", "blb0", "blb1", "blb2", "pch_b", "cs3", "cs0_b", "cs1_b", "cs2_b", "pae"):
        lines.append(f"rref_{net} vddr ref_{net} 500")
    for net in ("cs0", "cs1", "cs2", "cs3_b", "wp", "d", "sae", "ret_hold"):
        lines.append(f"rref_{net} low ref_{net} 500")
    ports = "bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b wp d pae sae ret_hold".split()
    lines += [f"xref {' '.join('ref_' + p for p in ports)} ref_q vddr 0 colslice", "cref_q ref_q 0 20f"]

    # Each probe is a tail unit whose terminals follow the slice's nodes through unity buffers, so
    # it reads the unit's current without loading the slice.
    lines += ["", "* tail-unit probes"]
    for name, top in (("far", f"xdut.xslice{SLICE}.xsa_"), ("ref", "xref.xsa_")):
        for stage in ("tail1", "tail2"):
            probe = f"{name}_{stage}"
            lines += [f"eg_{probe} g_{probe} 0 {top}bias 0 1",
                      f"es_{probe} s_{probe} 0 {top}foot 0 1",
                      f"ed_{probe} dd_{probe} 0 {top}{stage} 0 1",
                      f"vi_{probe} dd_{probe} d_{probe} 0",
                      f"xm_{probe} d_{probe} g_{probe} s_{probe} 0 sg13_lv_nmos w={width} l={length}"]
    return lines


def control(stop, ceiling, edge):
    half = "vecmax(v(vdd)) / 2"
    return ["", ".control",
            "save v(clk) v(vdd) v(xdut.pae) v(xdut.rdl) v(xdut.sae) "
            f"v(xdut.xslice{SLICE}.xsa_o1a) v(xdut.xslice{SLICE}.xsa_o2a) "
            "i(vi_far_tail1) i(vi_far_tail2) i(vi_ref_tail1) i(vi_ref_tail2)",
            f"tran 20p {stop:g}n 0 {ceiling}p uic",
            f"let half = {half}",
            "",
            "* time the last read from pae at mid-rail to the replica crossing",
            "* A failed meas keeps its old value, so each starts from one that the checks refuse.",
            "let t_pae = -1",
            "let t_rdl = -1",
            f"meas tran t_pae when v(xdut.pae)=$&half rise=1 from={edge - 1:g}n",
            f"meas tran t_rdl when v(xdut.rdl)=$&half fall=1 from={edge:g}n",
            f"if (t_pae lt {edge - 1:g}e-9) | (t_rdl le t_pae) | (t_rdl gt {edge + PERIOD / 2:g}e-9)",
            "  echo error: pae or the replica crossing not found in the last read",
            "  quit 1",
            "end",
            "let lead_ns = (t_rdl - t_pae) * 1e9",
            "",
            "* take each tail current at the crossing against the same unit biased throughout",
            "let far1 = -1",
            "let far2 = -1",
            "let ref1 = -1",
            "let ref2 = -1",
            "meas tran far1 find i(vi_far_tail1) at=t_rdl",
            "meas tran far2 find i(vi_far_tail2) at=t_rdl",
            "meas tran ref1 find i(vi_ref_tail1) at=t_rdl",
            "meas tran ref2 find i(vi_ref_tail2) at=t_rdl",
            "if (far1 lt 0) | (far2 lt 0) | (ref1 le 0) | (ref2 le 0)",
            "  echo error: a tail current not measured at the replica crossing",
            "  quit 1",
            "end",
            "let tail1_pct = 100 * far1 / ref1",
            "let tail2_pct = 100 * far2 / ref2",
            "print lead_ns tail1_pct tail2_pct",
            "",
            "* write the read's waveforms for the datasheet's plot",
            "let time_ns = (time - t_pae) * 1e9",
            "let tail1 = i(vi_far_tail1) / ref1",
            "let tail2 = i(vi_far_tail2) / ref2",
            f"let o1a = v(xdut.xslice{SLICE}.xsa_o1a)",
            f"let o2a = v(xdut.xslice{SLICE}.xsa_o2a)",
            "let pae = v(xdut.pae)",
            "let rdl = v(xdut.rdl)",
            "wrdata bias.txt pae tail1 tail2 o1a o2a rdl",
            ".endc", ".end"]


def main():
    cycles = [cycle("idle", judge=False), cycle("read", FAR, 0, judge=False), cycle("read", FAR, 0, judge=False)]
    text = deck("Khaps bias bench", cycles, checkerboard, standalone=False, settings=SETTINGS["macro"])
    body = text[:text.index("\n.control")].splitlines()
    title = body[:2]
    body = [title[0], "* Generated by benches/gen_bias.py; edit the script, not this file."] + body[2:]
    stop = FIRST_EDGE + len(cycles) * PERIOD
    edge = FIRST_EDGE + (len(cycles) - 1) * PERIOD
    lines = body + probes(*tail_unit()) + control(stop, SETTINGS["macro"][1], edge)
    (Path(__file__).parent / "bias.sp").write_text("\n".join(lines) + "\n")
    print("gen_bias: wrote bias.sp")


if __name__ == "__main__":
    main()
