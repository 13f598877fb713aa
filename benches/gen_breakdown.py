#!/usr/bin/env python3
"""Standby breakdown bench writer"""

import argparse
import re
from pathlib import Path

import gen_macro as macro

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DECKS = ROOT / "build/breakdown/decks"
STATES = ("read", "write")
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
# operating-point parameters of each device in the leakage listing, PSP's names
DEVICE_PARAMETERS = ("ids", "vgs", "vds", "igs", "igd", "igb", "idb", "isb")
# a latch node further than this from the whole macro's value is in another state
LATCH_TOLERANCE = 0.1
# The default reltol leaves node voltages 0.1 mV apart, enough to show 100 nA through an on device.
BLOCK_OPTIONS = "reltol=1e-6 abstol=1e-15 vntol=1e-9"

# blocks of the breakdown and their instances in spice/khaps.sp
BLOCKS = {"array": ["xarray"], "slices": ["xslice0", "xslice1", "xslice2", "xslice3"], "rowdec": ["xrow"],
          "control": ["xctl"], "replica": ["xrep"]}
DRAWN = ("array", "colslice")

# the far-word read: the reset, then word 63, which starts as 1111 on the checkerboard so all four Q rise
READ_WORD = macro.FAR
READ_DATA = 0xF
READ_SETTINGS = ("method=trap trtol=10", 50)
READ_WINDOW = 2.0


def statements(path):
    """SPICE statements of a file with continuations joined and comments dropped"""
    joined = []
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def subcircuits():
    """Every subcircuit of spice/, as its ports and its instances (name, nets, cell, parameters)"""
    cells = {}
    for path in sorted((ROOT / "spice").glob("*.sp")):
        current = None
        for line in statements(path):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                cells[current] = {"ports": words[2:], "instances": []}
            elif head.startswith(".ends"):
                current = None
            elif current and head.startswith("x"):
                plain = [w for w in words[1:] if "=" not in w]
                parameters = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                cells[current]["instances"].append((words[0], plain[:-1], plain[-1], parameters))
    return cells


def top_blocks(cells):
    """Instances of the top level by name, each with its cell and its port-to-net map"""
    blocks = {}
    for name, nets, cell, _ in cells["khaps"]["instances"]:
        ports = cells[cell]["ports"]
        if len(ports) != len(nets):
            raise SystemExit(f"gen_breakdown: {name} has {len(nets)} nets for the {len(ports)} ports of {cell}")
        blocks[name] = {"cell": cell, "nets": dict(zip(ports, nets))}
    return blocks


def internal_nets(cells, cell, prefix=""):
    """Every net inside a schematic cell that is not one of its ports, by its hierarchical name"""
    ports = set(cells[cell]["ports"])
    nets = []
    for name, connections, inner, _ in cells[cell]["instances"]:
        nets += [f"{prefix}{net}" for net in connections if net not in ports and f"{prefix}{net}" not in nets]
        if inner in cells:
            nets += [net for net in internal_nets(cells, inner, f"{prefix}{name}.") if net not in nets]
    return nets


def latches(cells, cell, extracted):
    """Storage nodes of a block, under the names of the extracted netlist or of the schematic"""
    join = "_" if extracted and cell in DRAWN else "."
    if cell == "array":
        return [f"xr{row}c{column}{join}{node}" for row in range(16) for column in range(16) for node in ("q", "qb")]
    if cell in ("colslice", "replica"):
        return [f"xsa{join}hold", f"xsa{join}hold_b"]
    if cell == "control":
        ports = cells["control"]["ports"]
        nodes = []
        for name, nets, inner, _ in cells["control"]["instances"]:
            if inner == "dff":
                output = dict(zip(cells["dff"]["ports"], nets))["q"]
                nodes += [f"{name}.{node}" for node in ("master", "master_b", "slave")]
                nodes += [output] if output not in ports else []
        return nodes + ["m", "mb", "sb", "act"]
    return []


def stored(cells, cell):
    """Nodes inside a block that the whole-macro run reads out and the block deck starts from: the storage
    nodes of a drawn block, whose extraction is flat, and every inner net of a schematic one"""
    return latches(cells, cell, extracted=True) if cell in DRAWN else internal_nets(cells, cell)


def macro_node(net, top_ports):
    """A net of the top level as the whole-macro deck names it"""
    return net if net in top_ports else f"xdut.{net}"


def captured(cells):
    """Nodes of the whole-macro deck whose voltages the block decks need: every block port and every latch"""
    top_ports = cells["khaps"]["ports"]
    nodes = []
    for name, block in top_blocks(cells).items():
        for net in block["nets"].values():
            node = macro_node(net, top_ports)
            if net not in ("vdd", "vss") and node not in nodes:
                nodes.append(node)
        nodes += [f"xdut.{name}.{node}" for node in stored(cells, block["cell"])]
    return nodes


def figure_name(state, node):
    return f"{state}__{node.replace('.', '__')}"


def standby_control(cells, cycles, ends):
    """The settled deck's control, with every captured node saved and read at the end of each stop"""
    nodes = captured(cells)

    def control(ceiling):
        lines = macro.settled_control(cycles, ends)(ceiling)
        if not lines[1].startswith("save "):
            raise SystemExit("gen_breakdown: the settled deck's control no longer starts with its save line")
        lines[1] += " " + " ".join(f"v({node})" for node in nodes)
        # Read each node near VDD as its drop from VDD as well, since meas keeps only seven digits and a port
        # held by an on device 1 uV away from its voltage in the macro carries a nanoampere more.
        lines += ["", "* read every port and latch at the end of each stop"]
        for node in ["vdd"] + nodes:
            lines += [f"meas tran {figure_name(state, node)} find v({node}) at={end:g}n"
                      for state, end in zip(STATES, ends)]
            if node != "vdd":
                lines.append(f"let drop = v(vdd) - v({node})")
                lines += [f"meas tran {figure_name(state + '_drop', node)} find drop at={end:g}n"
                          for state, end in zip(STATES, ends)]
        return lines
    return control


def standby_deck(cells):
    """Whole macro under the settled bench's sequence and windows, reading out its block states"""
    cycles, edges, ends = macro.stopped(macro.standby_segments(macro.SETTLED_WINDOWS * macro.SETTLED_WINDOW))
    text = macro.deck("Khaps standby breakdown, whole macro", cycles, macro.checkerboard, standalone=False,
                      settings=macro.SETTINGS["standby_settled"], edges=edges,
                      control=standby_control(cells, cycles, ends))
    return text.replace("benches/gen_macro.py", "benches/gen_breakdown.py", 1)


def split_top(cells):
    """A copy of the top level whose array takes its own supply port vdd_array"""
    lines = ["* top level with the array on its own supply, copied from spice/khaps.sp"]
    for line in statements(ROOT / "spice/khaps.sp"):
        words = line.split()
        if words[0].lower() == ".subckt":
            words[1] = "khaps_split"
            words.insert(words.index("vss"), "vdd_array")
        elif words[0] == "xarray":
            words = [("vdd_array" if w == "vdd" else w) for w in words]
        lines.append(" ".join(words))
    if not any(line.startswith("xarray ") and " vdd_array " in line for line in lines):
        raise SystemExit("gen_breakdown: spice/khaps.sp has no array instance on vdd")
    return lines


def read_start(row, column):
    """The checkerboard, with the far word at READ_DATA"""
    if row == READ_WORD >> 2 and column & 3 == READ_WORD & 3:
        return (READ_DATA >> (column >> 2)) & 1
    return macro.checkerboard(row, column)


def read_cycles():
    return macro.reset(macro.NEAR) + [macro.cycle("read", READ_WORD, READ_DATA)]


def read_edge():
    """Clock edge of the far-word read, in ns"""
    return macro.FIRST_EDGE + (len(read_cycles()) - 1) * macro.PERIOD


def read_control(cycles):
    """Periphery and array supply currents around the far word's wordline rise"""
    edge = read_edge()
    stop = edge + macro.PERIOD

    def control(ceiling):
        lines = [".control", "save i(vvdd) i(vvdd_array) v(vdd) v(xdut.wl15) " +
                 " ".join(f"v(q{bit})" for bit in range(4)),
                 f"tran 50p {stop:g}n 0 {ceiling}p uic"] + macro.reached(stop, "breakdown_read")
        lines += ["", "* time of the far wordline's rise at its driver", "let half = vecmax(v(vdd)) / 2",
                  "let wl_rise = -1", f"meas tran wl_rise when v(xdut.wl15)=$&half rise=1 from={edge:g}n",
                  "if (wl_rise lt 0)", "  echo \"breakdown_read: error: wl15 does not rise in the far-word read\"",
                  "  quit 1", "end",
                  f"let from = wl_rise - {READ_WINDOW / 2:g}e-9", f"let to = wl_rise + {READ_WINDOW / 2:g}e-9"]

        lines += ["", "* check that the read set all four outputs"]
        for bit in range(4):
            level = (READ_DATA >> bit) & 1
            wrong = f"(q{bit}_end lt half)" if level else f"(q{bit}_end gt half)"
            lines += [f"let q{bit}_end = v(q{bit})[length(time) - 1]", f"if {wrong}",
                      f"  echo \"breakdown_read: error: q{bit} is not {level} after the far-word read\"",
                      "  quit 1", "end"]

        lines += ["", "* supply currents, from the sources' point of view"]
        for name, source in (("periphery", "vvdd"), ("array", "vvdd_array")):
            lines += [f"meas tran {name}_window avg i({source}) from=$&from to=$&to",
                      f"meas tran {name}_least min i({source}) from={edge:g}n to={stop:g}n",
                      f"let {name}_avg_ma = -{name}_window * 1e3", f"let {name}_peak_ma = -{name}_least * 1e3",
                      f"print {name}_avg_ma", f"print {name}_peak_ma"]
        lines += ["let wl_rise_ns = (wl_rise - " + f"{edge:g}e-9) * 1e9", "print wl_rise_ns"]
        return lines
    return control


def read_deck(cells):
    """Reset, then the far-word read, with the array and the rest of the macro on separate supplies"""
    cycles = read_cycles()
    text = macro.deck("Khaps periphery supply in a far-word read", cycles, read_start, standalone=False,
                      settings=READ_SETTINGS, control=read_control(cycles))
    text = text.replace("benches/gen_macro.py", "benches/gen_breakdown.py", 1)
    macro_lines = ["vvdd vdd 0 pwl(0 0 1n {vdd})",
                   "xdut clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0 khaps"]
    split_lines = ["vvdd vdd 0 pwl(0 0 1n {vdd})", "vvdd_array vdd_array 0 pwl(0 0 1n {vdd})",
                   "xdut clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd vdd_array 0 khaps_split"]
    if text.count("\n".join(macro_lines)) != 1:
        raise SystemExit("gen_breakdown: the macro deck's supply and instance lines have changed")
    text = text.replace("\n".join(macro_lines), "\n".join(split_lines))
    marker = "\n* supply and the macro\n"
    return text.replace(marker, "\n" + "\n".join(split_top(cells)) + "\n" + marker, 1)


def parse_state(log, nodes):
    """Voltages of the captured nodes at the end of each stop, from the whole-macro run's log"""
    printed = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", Path(log).read_text(), re.MULTILINE))

    def reading(name):
        if name not in printed:
            raise SystemExit(f"gen_breakdown: {log} has no {name}")
        return float(printed[name])

    state = {}
    for case in STATES:
        supply = reading(figure_name(case, "vdd"))
        values = {}
        for node in nodes:
            level = reading(figure_name(case, node))
            values[node] = supply - reading(figure_name(case + "_drop", node)) if level > supply / 2 else level
        state[case] = values
    return state


def flatten(cells, cell, path):
    """Every MOS device under a cell: its path, leaf cell, name, model and size"""
    devices = []
    for name, _, inner, parameters in cells[cell]["instances"]:
        if inner in DEVICES:
            devices.append({"path": f"{path}.{name}", "cell": cell, "name": name, "model": inner,
                            "w": parameters.get("w"), "l": parameters.get("l")})
        elif inner in cells:
            devices += flatten(cells, inner, f"{path}.{name}")
    return devices


def device_lines(cells, cell, instance):
    """Operating-point listing of every device of one block copy, appended to devices.txt"""
    lines = []
    for device in flatten(cells, cell, instance):
        name = f"n.{device['path']}.n{device['model']}"
        lines.append("print " + " ".join(f"@{name}[{p}]" for p in DEVICE_PARAMETERS) + " >> devices.txt")
    return lines


def block_deck(cells, block, state, extracted, title):
    """One block, a copy for each state, its ports forced to the whole macro's voltages and its latches set"""
    blocks = top_blocks(cells)
    names = BLOCKS[block]
    cell = blocks[names[0]]["cell"]
    lines = [title, "* Generated by benches/gen_breakdown.py from the whole-macro run; run make breakdown.", "",
             f".include $ROOT/spice/{cell}.sp", f".options {BLOCK_OPTIONS}"]
    checks, prints = [], []
    for name in names:
        nets = blocks[name]["nets"]
        for case in STATES:
            copy = f"{name}_{case}"
            values = state[case]
            lines += ["", f"* {name} after the {case}", f"vvdd_{copy} vdd_{copy} 0 {{vdd}}"]
            ports = []
            for port, net in nets.items():
                if net == "vss":
                    ports.append("0")
                elif net == "vdd":
                    ports.append(f"vdd_{copy}")
                else:
                    node = f"{net}_{copy}"
                    if node not in ports:
                        voltage = values[macro_node(net, cells["khaps"]["ports"])]
                        lines.append(f"vp_{node} {node} 0 {voltage:.10g}")
                    ports.append(node)
            lines.append(f"{copy} {' '.join(ports)} {cell}")
            lines.append("* start the storage nodes in the whole macro's state")
            inside = stored(cells, cell)
            here = latches(cells, cell, extracted) if cell in DRAWN else inside
            checked = set(latches(cells, cell, extracted))
            for inner, node in zip(inside, here):
                voltage = values[f"xdut.{name}.{inner}"]
                lines.append(f".nodeset v({copy}.{node})={voltage:.10g}")
                worst = f"worst_{case}" if node in checked else f"settle_{case}"
                checks += [f"let deviation = abs(v({copy}.{node}) - {voltage:.10g})",
                           f"if (deviation gt {worst})", f"  let {worst} = deviation", "end"]
            sources = sorted({f"vp_{net}_{copy}" for net in nets.values() if net not in ("vdd", "vss")})
            prints += [f"let supply_{copy}_ua = -i(vvdd_{copy}) * 1e6",
                       f"let ports_{copy}_ua = -({' + '.join(f'i({s})' for s in sources)}) * 1e6",
                       f"print supply_{copy}_ua", f"print ports_{copy}_ua"]
            if not (extracted and cell in DRAWN):
                prints += device_lines(cells, cell, copy)
    lines += ["", ".control", "op", "", "* latch states against the whole macro's"]
    lines += [f"let {kind}_{case} = 0" for kind in ("worst", "settle") for case in STATES] + checks
    for case in STATES:
        lines += [f"let latch_{case}_mv = worst_{case} * 1e3", f"print latch_{case}_mv",
                  f"let other_{case}_mv = settle_{case} * 1e3", f"print other_{case}_mv",
                  f"if (worst_{case} gt {LATCH_TOLERANCE})",
                  f"  echo \"breakdown_{block}: error: a latch after the {case} is not in the whole macro's state\"",
                  "  quit 1", "end"]
    lines += ["", "* supply current of each copy and the current that it takes through its other ports",
              "echo \"devices\" > devices.txt"] + prints + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_block_decks(cells, log):
    state = parse_state(log, captured(cells))
    DECKS.mkdir(parents=True, exist_ok=True)
    for block in BLOCKS:
        cell = top_blocks(cells)[BLOCKS[block][0]]["cell"]
        variants = [(block, True)] + ([(f"{block}_schematic", False)] if cell in DRAWN else [])
        for name, extracted in variants:
            netlist = "extracted" if extracted and cell in DRAWN else "schematic"
            text = block_deck(cells, block, state, extracted, f"Khaps standby breakdown, {block}, {netlist}")
            (DECKS / f"{name}.sp").write_text(text)
            print(f"gen_breakdown: wrote {DECKS / name}.sp")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", metavar="LOG", help="write the block decks from the whole-macro run's log")
    args = parser.parse_args()
    cells = subcircuits()

    if args.blocks:
        write_block_decks(cells, args.blocks)
        return

    (BENCHES / "breakdown_standby.sp").write_text(standby_deck(cells))
    print("gen_breakdown: wrote benches/breakdown_standby.sp")
    (BENCHES / "breakdown_read.sp").write_text(read_deck(cells))
    print("gen_breakdown: wrote benches/breakdown_read.sp")


if __name__ == "__main__":
    main()
