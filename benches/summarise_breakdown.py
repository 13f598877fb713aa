#!/usr/bin/env python3
"""Standby breakdown and periphery read current summary"""

import argparse
import re
import sys
from pathlib import Path

import gen_breakdown as breakdown

# the blocks' currents must add up to the whole macro's within this
SUM_AGREEMENT_PCT = 5.0
# an off device counts its channel current only with most of the supply across it, so that the lower
# devices of an off stack, which carry the same current, are not counted again
OFF_VDS_SHARE = 0.5
# header: two sg13_lv_pmos in series, 50 mV across the pair, at ss, 1.08 V, -40 C (tool notes, Devices)
HEADER_DROP_MV = 50.0
HEADER_UA_PER_UM = {"0.13": 18.7, "0.5": 18.7 / 4}
HEADER_SERIES = 2
LEAKERS = 6
READ_RUNS = {"-40": "read_ss_cold", "85": "read_ss_hot"}
BLOCK_TITLES = {"array": "array with replica row and column", "slices": "four column slices",
                "rowdec": "row decoder", "control": "control", "replica": "replica periphery"}


class BreakdownError(Exception):
    pass


def run_log(folder):
    """The one run.log of a signoff sim output folder"""
    logs = sorted(Path(folder).glob("spec/*/*/run.log"))
    if len(logs) != 1:
        raise BreakdownError(f"{folder}: expected one run.log, found {len(logs)}")
    return logs[0]


def figures(path):
    """Every 'name = number' line of an ngspice log"""
    text = Path(path).read_text()
    for line in text.splitlines():
        if "error" in line.lower():
            raise BreakdownError(f"{path}: {line.strip()}")
    return {name: float(value) for name, value in
            re.findall(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", text, re.MULTILINE)}


def need(values, name, where):
    if name not in values:
        raise BreakdownError(f"{where}: no {name}")
    return values[name]


def stepping(path):
    """Lines of an operating point's log showing that direct Newton iteration did not converge by itself"""
    return [line.strip() for line in Path(path).read_text().splitlines()
            if re.search(r"gmin|source step|transient op", line, re.IGNORECASE)]


def macro_standby(folder):
    """The whole macro's settled standby after the read and after the write, in uA, and its supply"""
    log = run_log(folder)
    values = figures(log)
    result = {state: need(values, f"leak_{state}_ua", log) for state in breakdown.STATES}
    result["vdd"] = need(values, "read__vdd", log)
    return result


def block_standby(folder, block):
    """A block's supply current and the current that it takes through its other ports, summed over its
    instances, in uA, with the worst latch deviation from the whole macro's state in mV"""
    log = run_log(folder)
    values = figures(log)
    result = {"stepping": stepping(log)}
    for state in breakdown.STATES:
        names = [f"{instance}_{state}" for instance in breakdown.BLOCKS[block]]
        result[state] = {"supply": sum(need(values, f"supply_{name}_ua", log) for name in names),
                         "ports": sum(need(values, f"ports_{name}_ua", log) for name in names),
                         "each": [need(values, f"supply_{name}_ua", log) for name in names],
                         "latch_mv": need(values, f"latch_{state}_mv", log)}
    return result


def sum_check(macro, blocks):
    """Sum of the blocks' supply currents against the whole macro's, for each state"""
    check = {}
    for state in breakdown.STATES:
        total = sum(block[state]["supply"] for block in blocks.values())
        check[state] = {"sum": total, "macro": macro[state], "pct": 100 * (total - macro[state]) / macro[state]}
    return check


def device_table(path):
    """Operating-point parameters of each listed device, from devices.txt"""
    table = {}
    for line in Path(path).read_text().splitlines()[1:]:
        match = re.fullmatch(r"@n\.(\S+)\.n(sg13_lv_[np]mos)\[(\w+)\] = (\S+)", line.strip())
        if not match:
            raise BreakdownError(f"{path}: cannot read '{line.strip()}'")
        device, _, parameter, value = match.groups()
        table.setdefault(device, {})[parameter] = float(value)
    return table


def leakage(parameters, vdd):
    """Current that one device leaks: its channel when off with most of the supply across it, its gate and its
    junctions always. PSP gives vgs and vds in the device's own polarity, so an off device has vgs near 0."""
    missing = [p for p in breakdown.DEVICE_PARAMETERS if p not in parameters]
    if missing:
        raise BreakdownError(f"device without {', '.join(missing)}")
    off = abs(parameters["vgs"]) < vdd / 2
    channel = abs(parameters["ids"]) if off and abs(parameters["vds"]) > OFF_VDS_SHARE * vdd else 0.0
    rest = sum(abs(parameters[p]) for p in ("igs", "igd", "igb", "idb", "isb"))
    return {"off": off, "channel": channel, "total": channel + rest}


def leakers(path, cells, block, state, vdd):
    """Devices of a block copy grouped by leaf cell and device name, with their leakage in uA"""
    table = device_table(path)
    cell = breakdown.top_blocks(cells)[breakdown.BLOCKS[block][0]]["cell"]
    groups = {}
    for instance in breakdown.BLOCKS[block]:
        for device in breakdown.flatten(cells, cell, f"{instance}_{state}"):
            if device["path"] not in table:
                raise BreakdownError(f"{path}: no {device['path']}")
            leak = leakage(table[device["path"]], vdd)
            key = (device["cell"], device["name"])
            group = groups.setdefault(key, {"cell": device["cell"], "name": device["name"], "model": device["model"],
                                            "w": device["w"], "l": device["l"], "count": 0, "off": 0, "ua": 0.0})
            group["count"] += 1
            group["off"] += leak["off"]
            group["ua"] += leak["total"] * 1e6
    return sorted(groups.values(), key=lambda group: -group["ua"])


def describe(group, block_total, macro_total):
    """One line of the leaker listing"""
    name = f"{group['cell']}.{group['name']}"
    line = (f"  {name:24} {group['model']:13} W {group['w']:>5} L {group['l']:>5} x{group['count']:<4} "
            f"off {group['off']:<4} {group['ua']:8.4f}")
    if block_total:
        line += f" {100 * group['ua'] / block_total:5.1f}%"
    return line + f" {100 * group['ua'] / macro_total:5.1f}%"


def read_current(folder):
    """Periphery and array supply currents of the far-word read, in mA"""
    log = run_log(folder)
    values = figures(log)
    result = {name: need(values, name, log) for name in
              ("periphery_avg_ma", "periphery_peak_ma", "array_avg_ma", "array_peak_ma", "wl_rise_ns")}
    # meas prints the time of the least supply current after the figure
    at = re.search(r"^periphery_least\s*=\s*\S+\s+at=\s*(\S+)", log.read_text(), re.MULTILINE)
    if not at:
        raise BreakdownError(f"{log}: no time of the periphery's peak")
    result["peak_ns"] = float(at.group(1)) * 1e9 - breakdown.read_edge()
    return result


def header_width_um(current_ma, ua_per_um):
    """Width of each of the header's series devices that carries the current with the drop across the pair"""
    return HEADER_SERIES * current_ma * 1e3 / ua_per_um


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the folder of make breakdown's runs")
    args = parser.parse_args()
    folder = Path(args.folder)
    cells = breakdown.subcircuits()

    source = folder / "source"
    print(f"summarise_breakdown: runs of {source.read_text().strip() if source.is_file() else 'an unrecorded source'}")
    try:
        print("summarise_breakdown: reading the whole-macro standby run")
        macro = macro_standby(folder / "standby_ff")
        blocks = {}
        for block in breakdown.BLOCKS:
            print(f"summarise_breakdown: reading the {block} deck")
            blocks[block] = block_standby(folder / f"{block}_ff", block)
        check = sum_check(macro, blocks)

        print("\nStandby at ff, 1.32 V, 85 C, settled (uA)")
        print(f"{'block':36} {'after read':>11} {'after write':>12} {'share':>7} {'in by ports':>12} {'latch mV':>9}")
        for block, result in blocks.items():
            share = 100 * result["read"]["supply"] / check["read"]["sum"]
            latch = max(result[state]["latch_mv"] for state in breakdown.STATES)
            print(f"{BLOCK_TITLES[block]:36} {result['read']['supply']:11.4f} {result['write']['supply']:12.4f} "
                  f"{share:6.1f}% {result['read']['ports']:12.4f} {latch:9.2g}")
        print(f"{'sum of the blocks':36} {check['read']['sum']:11.4f} {check['write']['sum']:12.4f}")
        print(f"{'whole macro, last 100 ns window':36} {check['read']['macro']:11.4f} {check['write']['macro']:12.4f}")
        print(f"{'difference':36} {check['read']['pct']:10.2f}% {check['write']['pct']:11.2f}%")
        for block, result in blocks.items():
            if result["stepping"]:
                print(f"note: the {block} operating point needed help: {'; '.join(result['stepping'][:2])}")
        if not any(result["stepping"] for result in blocks.values()):
            print("every block's operating point converged by direct Newton iteration")
        if "slices" in blocks:
            each = ", ".join(f"{value:.4f}" for value in blocks["slices"]["read"]["each"])
            print(f"slices one by one after the read: {each}")

        print("\nLargest leakers after the read, schematic devices, grouped over identical instances (uA, share of "
              "the block's devices and of the sum of the blocks)")
        every = []
        for block in breakdown.BLOCKS:
            cell = breakdown.top_blocks(cells)[breakdown.BLOCKS[block][0]]["cell"]
            run = folder / (f"{block}_schematic_ff" if cell in breakdown.DRAWN else f"{block}_ff")
            groups = leakers(run_log(run).parent / "devices.txt", cells, block, "read", macro["vdd"])
            total = sum(group["ua"] for group in groups)
            every += [dict(group, block=block) for group in groups]
            print(f"{BLOCK_TITLES[block]}: devices' own leakage {total:.4f}, supply and ports "
                  f"{blocks[block]['read']['supply'] + blocks[block]['read']['ports']:.4f} on the extracted netlist")
            cells_ua = {}
            for group in groups:
                cells_ua[group["cell"]] = cells_ua.get(group["cell"], 0.0) + group["ua"]
            pmos_ua = sum(group["ua"] for group in groups if group["model"] == "sg13_lv_pmos")
            print("  by cell " + ", ".join(f"{name} {ua:.4f}" for name, ua in
                                           sorted(cells_ua.items(), key=lambda item: -item[1])) +
                  f", PMOS {pmos_ua:.4f}")
            for group in groups[:LEAKERS]:
                print(describe(group, total, check["read"]["sum"]))
        print("Off PMOS over the whole macro, the candidates for a longer L")
        pmos = [group for group in every if group["model"] == "sg13_lv_pmos" and group["off"]]
        for group in sorted(pmos, key=lambda group: -group["ua"])[:2 * LEAKERS]:
            print(f"{group['block']:8}" + describe(group, None, check["read"]["sum"]))

        print("\nSupply current in the far-word read at ss, 1.08 V (mA)")
        print(f"{'temp':>6} {'periphery avg':>14} {'periphery peak':>15} {'peak ns':>8} {'array avg':>10} "
              f"{'array peak':>11} {'wl rise ns':>10}")
        reads = {}
        for temp, name in READ_RUNS.items():
            reads[temp] = read_current(folder / name)
            r = reads[temp]
            print(f"{temp:>6} {r['periphery_avg_ma']:14.3f} {r['periphery_peak_ma']:15.3f} {r['peak_ns']:8.2f} "
                  f"{r['array_avg_ma']:10.4f} {r['array_peak_ma']:11.4f} {r['wl_rise_ns']:10.3f}")

        print(f"\nHeader of {HEADER_SERIES} sg13_lv_pmos in series, width of each for {HEADER_DROP_MV:g} mV across "
              "the pair at ss, 1.08 V, -40 C (um)")
        for kind in ("periphery_avg_ma", "periphery_peak_ma"):
            worst = max(r[kind] for r in reads.values())
            widths = ", ".join(f"L {length} um {header_width_um(worst, rate):.0f}"
                               for length, rate in HEADER_UA_PER_UM.items())
            print(f"{kind.split('_')[1]:>5} {worst:.3f} mA: {widths}")
    except BreakdownError as error:
        print(f"summarise_breakdown: error: {error}", file=sys.stderr)
        return 1

    for state in breakdown.STATES:
        if abs(check[state]["pct"]) > SUM_AGREEMENT_PCT:
            print(f"summarise_breakdown: error: the blocks add up to {check[state]['pct']:.2f} % off the whole "
                  f"macro after the {state}, more than {SUM_AGREEMENT_PCT:g} %", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
