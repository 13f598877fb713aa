"""Standby breakdown tests."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gen_breakdown  # noqa: E402
import summarise_breakdown as summary  # noqa: E402

CELLS = gen_breakdown.subcircuits()
VDD = 1.32
# settled standby of each block after the read and after the write, uA, adding up to the macro's
BLOCK_UA = {"array": (0.24, 0.24), "slices": (0.30, 0.30), "rowdec": (0.10, 0.10), "control": (0.15, 0.14),
            "replica": (0.05, 0.05)}
MACRO_UA = (0.85, 0.84)


def ngspice_print(name, value):
    return f"{name} = {value:.10e}"


def run_folder(root, name, lines, bench="breakdown", corner="ff", devices=None):
    """A signoff sim output folder with one run.log, as signoff writes it"""
    folder = root / name / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("\n".join(["Circuit: test", *lines, "Note: Simulation executed"]) + "\n")
    if devices is not None:
        (folder / "devices.txt").write_text("\n".join(["devices", *devices]) + "\n")
    return root / name


def device_lines(block, state, ids=1e-9, vgs=0.0):
    """Every device of a block copy off, with the same channel current and the full supply across it"""
    lines = []
    cell = gen_breakdown.top_blocks(CELLS)[gen_breakdown.BLOCKS[block][0]]["cell"]
    for instance in gen_breakdown.BLOCKS[block]:
        for device in gen_breakdown.flatten(CELLS, cell, f"{instance}_{state}"):
            values = {"ids": ids, "vgs": vgs, "vds": VDD, "igs": 0.0, "igd": 0.0, "igb": 0.0, "idb": 0.0, "isb": 0.0}
            name = f"n.{device['path']}.n{device['model']}"
            lines += [f"@{name}[{p}] = {v:.10e}" for p, v in values.items()]
    return lines


def tree(root, block_ua=BLOCK_UA, macro_ua=MACRO_UA, read_ma=(0.5, 1.6)):
    """make breakdown's folder with known figures"""
    run_folder(root, "standby_ff", [ngspice_print("leak_read_ua", macro_ua[0]),
                                     ngspice_print("leak_write_ua", macro_ua[1]),
                                     "read__vdd           =  1.320000e+00"])
    for block, (read, write) in block_ua.items():
        lines = []
        instances = gen_breakdown.BLOCKS[block]
        for state, total in zip(gen_breakdown.STATES, (read, write)):
            lines += [ngspice_print(f"latch_{state}_mv", 0.001)]
            for instance in instances:
                lines += [ngspice_print(f"supply_{instance}_{state}_ua", total / len(instances)),
                          ngspice_print(f"ports_{instance}_{state}_ua", 0.0)]
        devices = device_lines(block, "read")
        cell = gen_breakdown.top_blocks(CELLS)[instances[0]]["cell"]
        run_folder(root, f"{block}_ff", lines, devices=[] if cell in gen_breakdown.DRAWN else devices)
        if cell in gen_breakdown.DRAWN:
            run_folder(root, f"{block}_schematic_ff", lines, devices=devices)
    edge = gen_breakdown.read_edge()
    for name in summary.READ_RUNS.values():
        run_folder(root, name, [ngspice_print("periphery_avg_ma", read_ma[0]),
                                ngspice_print("periphery_peak_ma", read_ma[1]),
                                f"periphery_least     =  {-read_ma[1] * 1e-3:e} at=  {(edge + 3.0) * 1e-9:e}",
                                ngspice_print("array_avg_ma", 0.003), ngspice_print("array_peak_ma", 0.025),
                                ngspice_print("wl_rise_ns", 1.35)], corner="ss")
    return root


def test_macro_log_state_known_answer(tmp_path):
    print("gen_breakdown: a node near VDD is taken from its drop, a node near 0 from its level")
    nodes = ["xdut.bl0", "xdut.wl0"]
    lines = ["read__vdd           =  1.320000e+00", "write__vdd          =  1.320000e+00",
             "read__xdut__bl0     =  1.319990e+00", "read_drop__xdut__bl0 =  1.386800e-05",
             "write__xdut__bl0    =  1.319990e+00", "write_drop__xdut__bl0 =  1.000000e-05",
             "read__xdut__wl0     =  1.354005e-06", "read_drop__xdut__wl0 =  1.319998e+00",
             "write__xdut__wl0    =  2.000000e-06", "write_drop__xdut__wl0 =  1.319998e+00"]
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n")
    state = gen_breakdown.parse_state(log, nodes)
    assert state["read"]["xdut.bl0"] == pytest.approx(1.32 - 1.3868e-5, abs=1e-12)
    assert state["write"]["xdut.bl0"] == pytest.approx(1.32 - 1.0e-5, abs=1e-12)
    assert state["read"]["xdut.wl0"] == pytest.approx(1.354005e-6, abs=1e-12)


def test_macro_log_missing_reading_fails(tmp_path):
    print("gen_breakdown: a node that the whole-macro log lacks stops the block decks")
    log = tmp_path / "run.log"
    log.write_text("read__vdd = 1.32\nwrite__vdd = 1.32\nread__xdut__bl0 = 1.3\n")
    with pytest.raises(SystemExit, match="no read_drop__xdut__bl0"):
        gen_breakdown.parse_state(log, ["xdut.bl0"])


def test_every_port_forced_and_every_latch_started():
    print("gen_breakdown: each block copy has its ports on sources and its latches set from the macro")
    nodes = gen_breakdown.captured(CELLS)
    state = {case: {node: 0.5 for node in nodes + ["vdd"]} for case in gen_breakdown.STATES}
    for block, instances in gen_breakdown.BLOCKS.items():
        text = gen_breakdown.block_deck(CELLS, block, state, True, "test")
        for instance in instances:
            block_nets = gen_breakdown.top_blocks(CELLS)[instance]["nets"]
            cell = gen_breakdown.top_blocks(CELLS)[instance]["cell"]
            for case in gen_breakdown.STATES:
                copy = f"{instance}_{case}"
                forced = {net for net in block_nets.values() if net not in ("vdd", "vss")}
                assert all(f"\nvp_{net}_{copy} {net}_{copy} 0 0.5\n" in text for net in forced), copy
                assert text.count(f".nodeset v({copy}.") == len(gen_breakdown.stored(CELLS, cell)), copy
                assert f"let supply_{copy}_ua = -i(vvdd_{copy}) * 1e6" in text


def test_summary_known_answer(tmp_path):
    print("summarise_breakdown: known block currents, sum, leakers and header width")
    folder = tree(tmp_path)
    blocks = {block: summary.block_standby(folder / f"{block}_ff", block) for block in gen_breakdown.BLOCKS}
    check = summary.sum_check(summary.macro_standby(folder / "standby_ff"), blocks)
    assert check["read"]["sum"] == pytest.approx(0.84)
    assert check["read"]["pct"] == pytest.approx(100 * (0.84 - 0.85) / 0.85)
    assert check["write"]["pct"] == pytest.approx(100 * (0.83 - 0.84) / 0.84)
    groups = summary.leakers(folder / "rowdec_ff/spec/breakdown/ff/devices.txt", CELLS, "rowdec", "read", VDD)
    wordline = next(group for group in groups if group["cell"] == "wldriver" and group["name"] == "xmp_wl")
    drivers = sum(line.split()[-1:] == ["wldriver"] for line in (ROOT / "spice/rowdec.sp").read_text().splitlines())
    assert wordline["count"] == drivers and wordline["ua"] == pytest.approx(drivers * 1e-3)
    read = summary.read_current(folder / "read_ss_cold")
    assert read["peak_ns"] == pytest.approx(3.0)
    # 0.5 mA through two devices in series at 18.7 uA per um: 2 * 500 / 18.7
    assert summary.header_width_um(0.5, 18.7) == pytest.approx(53.48, abs=0.01)


def run_main(folder, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["summarise_breakdown.py", str(folder)])
    return summary.main()


def test_summary_prints_and_passes(tmp_path, monkeypatch, capsys):
    print("summarise_breakdown: the whole summary on a tree that adds up")
    assert run_main(tree(tmp_path), monkeypatch) == 0
    out = capsys.readouterr().out
    assert "difference" in out and "-1.18%" in out
    assert "L 0.13 um 53" in out


def test_summary_catches_a_factor_of_two(tmp_path, monkeypatch, capsys):
    print("summarise_breakdown: a block counted twice puts the sum out of agreement")
    doubled = dict(BLOCK_UA, slices=(0.60, 0.60))
    assert run_main(tree(tmp_path, block_ua=doubled), monkeypatch) == 1
    assert "more than 5 %" in capsys.readouterr().err


def test_leakage_counts_an_off_stack_once():
    print("summarise_breakdown: the lower device of an off stack, with little across it, adds only its gate")
    base = {"ids": 1e-9, "vgs": 0.0, "vds": 1.25, "igs": 0.0, "igd": 1e-12, "igb": 0.0, "idb": 0.0, "isb": 0.0}
    assert summary.leakage(base, VDD)["total"] == pytest.approx(1.001e-9)
    assert summary.leakage(dict(base, vds=0.07), VDD)["total"] == pytest.approx(1e-12)
    assert summary.leakage(dict(base, vgs=1.32), VDD)["total"] == pytest.approx(1e-12)


@pytest.mark.parametrize("damage", ["missing log", "missing figure", "garbled devices", "error line"])
def test_summary_fails_on_broken_input(tmp_path, monkeypatch, capsys, damage):
    print(f"summarise_breakdown: {damage} must fail")
    folder = tree(tmp_path)
    control = folder / "control_ff/spec/breakdown/ff"
    if damage == "missing log":
        (control / "run.log").unlink()
    elif damage == "missing figure":
        text = (control / "run.log").read_text()
        (control / "run.log").write_text(text.replace("supply_xctl_write_ua", "supply_other_ua"))
    elif damage == "garbled devices":
        with (control / "devices.txt").open("a") as handle:
            handle.write("@n.xctl_read.xckn0.nsg13_lv_nmos[ids = 1e-9\n")
    else:
        with (control / "run.log").open("a") as handle:
            handle.write("breakdown_control: error: a latch after the read is not in the whole macro's state\n")
    assert run_main(folder, monkeypatch) == 1
    assert "error" in capsys.readouterr().err
