# Column slice layout

import os
import struct
import sys
import zlib

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

WIDTH = 10.4
PITCH = 2.6
LAYERS = {"activ": (1, 0), "poly": (5, 0), "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0),
          "nwell": (31, 0), "psd": (14, 0), "salblock": (28, 0), "extblock": (111, 0),
          "m1.label": (8, 25), "m2.label": (10, 25), "m3.label": (30, 25)}
WIRE = 0.29  # Metal2 and Metal3 width, also every via pad

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("colslice")
variants = {}


# Drawing primitives

def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(layer, x1, x2, y, width=WIRE):
    x1, x2 = sorted((x1, x2))
    rect(layer, x1 - WIRE / 2, y - width / 2, x2 + WIRE / 2, y + width / 2)


def vwire(layer, x, y1, y2, width=WIRE):
    y1, y2 = sorted((y1, y2))
    rect(layer, x - width / 2, y1 - WIRE / 2, x + width / 2, y2 + WIRE / 2)


def line(name, y):
    """Draw a labelled control line on Metal3 from edge to edge."""
    rect("m3", 0, y - 0.15, WIDTH, y + 0.15)
    label(name, "m3", 0.2, y)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def place(cell, x, y, rotation=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))


def label(name, layer, x, y):
    top.shapes(layout.layer(*LAYERS[layer + ".label"])).insert(pya.DText(name, x, y))


def via(x, y, bottom, up):
    """Stack the kit's vias from bottom up to up, with pads big enough for the minimum areas."""
    names = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4"]
    short = {"GatPoly": "poly", "Metal1": "m1", "Metal2": "m2", "Metal3": "m3", "Metal4": "m4"}
    first, last = names.index(bottom), names.index(up)
    for lower, upper in zip(names[first:last], names[first + 1:last + 1]):
        place(pcell("via_stack", b_layer=lower, t_layer=upper, vn_columns=1, vn_rows=1), x, y)
    for name in names[max(first, 1):last + 1]:
        side = 0.3 if name == "Metal1" else WIRE
        height = 0.5 if name not in ("Metal1", bottom, up) else side
        rect(short[name], x - side / 2, y - height / 2, x + side / 2, y + height / 2)


class Fet:
    """Place a kit transistor with its first source or drain strip centred on x and its channel from y up."""

    def __init__(self, kind, x, y, w, l=0.13, ng=1):
        cell = pcell(kind, w=f"{w:.4g}u", l=f"{l:.4g}u", ng=str(ng))
        metal = sorted(shape.dbbox().center().x for shape in cell.each_shape(layout.layer(8, 0)))
        poly = sorted({(shape.dbbox().left, shape.dbbox().right) for shape in cell.each_shape(layout.layer(5, 0))})
        activ = max((shape.dbbox() for shape in cell.each_shape(layout.layer(1, 0))), key=lambda box: box.width())
        dx, dy = x - metal[0], y - activ.bottom
        place(cell, dx, dy)
        self.strips = sorted({round(s + dx, 4) for s in metal})
        self.gates = [((a + b) / 2 + dx, b - a) for a, b in poly]
        self.bottom, self.top = y, y + activ.height()

    def gate(self, k, side):
        """Contact gate k above (side 1) or below (side -1) the channel; returns the contact's centre."""
        x, length = self.gates[k]
        edge = self.top if side > 0 else self.bottom
        centre = edge + side * 0.33
        rect("poly", x - length / 2, edge, x + length / 2, centre)
        via(x, centre, "GatPoly", "Metal1")
        return x, centre

    def strap(self, k, y):
        """Run source or drain strip k on Metal1 out to y."""
        x = self.strips[k]
        rect("m1", x - 0.08, (self.bottom + self.top) / 2, x + 0.08, y)


def join(fingers, y, contact=None):
    """Join gate fingers [(fet, k)] by a poly bar centred on y, with a contact at x = contact."""
    spans = []
    for fet, k in fingers:
        x, length = fet.gates[k]
        edge = fet.top if y > fet.top else fet.bottom
        rect("poly", x - length / 2, edge, x + length / 2, y)
        spans += [x - length / 2, x + length / 2]
    rect("poly", min(spans), y - 0.15, max(spans), y + 0.15)
    if contact is not None:
        via(contact, y, "GatPoly", "Metal1")


def pair_gates(fets, strips, top, a_y, b_y):
    """Tie an AABBBBAA row's end dummies off and bring its A gates to a_y, its B gates to b_y."""
    for fet, strip in ((fets[0], 0), (fets[9], 1)):
        x, y = fet.gate(0, 1)
        vwire("m1", fet.strips[strip], top, y, 0.16)
        hwire("m1", fet.strips[strip], x, y, 0.3)
    for first, last, contacts in ((1, 2, [strips[2]]), (3, 6, [strips[4], strips[6]]), (7, 8, [strips[8]])):
        join([(fets[k], 0) for k in range(first, last + 1)], a_y)
        for x in contacts:
            via(x, a_y, "GatPoly", "Metal1")
    for x in (strips[2], strips[8]):
        via(x, a_y, "Metal1", "Metal3")
    for x in (strips[4], strips[6]):
        via(x, a_y, "Metal1", "Metal2")
        vwire("m2", x, a_y, b_y)
        via(x, b_y, "Metal2", "Metal3")


rails = {"vdd": [], "vss": []}


def rail(y, net, ties):
    """Draw a supply rail on Metal1 across the slice, with well (vdd) or substrate (vss) ties under it."""
    rect("m1", 0, y - 0.3, WIDTH, y + 0.3)
    rails[net].append(y)
    for x in ties:
        if net == "vdd":
            place(pcell("ntap1", w="1u", l="0.78u"), x - 0.5, y - 0.39)
        else:
            place(pcell("ptap1", w="0.78u", l="0.78u"), x - 0.39, y - 0.39)


# precharge and equalise
columns = [PITCH * i for i in range(4)]
VDD_TOP = -0.65
PRE = -2.3
rail(VDD_TOP, "vdd", [2.6, 7.8])
rect("psd", 0, PRE - 1.26, WIDTH, PRE + 0.9)
for xc in columns:
    left = Fet("pmos", xc + 0.46, PRE, 0.6)
    right = Fet("pmos", xc + 1.63, PRE, 0.6)
    equal = Fet("pmos", xc + 1.045, PRE - 0.96, 0.3)
    left.strap(0, VDD_TOP)
    right.strap(1, VDD_TOP)
    join([(left, 0), (right, 0), (equal, 0)], PRE - 0.33)
    rect("poly", xc + 0.31, PRE - 0.48, xc + 0.8, PRE - 0.18)
    via(xc + 0.46, PRE - 0.33, "GatPoly", "Metal1")
    via(xc + 0.46, PRE - 0.33, "Metal1", "Metal3")
    for x in (xc + 0.97, xc + 1.63):
        via(x, PRE + 0.3, "Metal1", "Metal2")
        via(x, PRE - 0.81, "Metal1", "Metal2")
line("pch_b", PRE - 0.33)

# column mux
PMUX = -7.03
NMUX = -8.65
CS_B = [-3.3 - 0.53 * i for i in range(4)]
CS = [-9.4 - 0.53 * i for i in range(4)]
DL, DLB = -11.52, -12.05
rect("nwell", 0, 0, WIDTH, PMUX - 0.31)
rect("psd", 0, PMUX - 0.3, WIDTH, PMUX + 1.8)
for i, xc in enumerate(columns):
    pmos = [Fet("pmos", xc + 0.46, PMUX, 1.5), Fet("pmos", xc + 1.63, PMUX, 1.5)]
    nmos = [Fet("nmos", xc + 0.46, NMUX, 1.0), Fet("nmos", xc + 1.63, NMUX, 1.0)]
    join([(pmos[0], 0), (pmos[1], 0)], PMUX + 1.83)
    rect("poly", xc + 0.31, PMUX + 1.68, xc + 0.8, PMUX + 1.98)
    via(xc + 0.46, PMUX + 1.83, "GatPoly", "Metal1")
    via(xc + 0.46, PMUX + 1.83, "Metal1", "Metal2")
    vwire("m2", xc + 0.46, PMUX + 1.83, CS_B[i])
    via(xc + 0.46, CS_B[i], "Metal2", "Metal3")
    join([(nmos[0], 0), (nmos[1], 0)], NMUX - 0.33, xc + 1.30)
    via(xc + 1.30, NMUX - 0.33, "Metal1", "Metal2")
    vwire("m2", xc + 1.30, NMUX - 0.33, CS[i])
    via(xc + 1.30, CS[i], "Metal2", "Metal3")
    for x, name in ((xc + 0.97, f"bl{i}"), (xc + 1.63, f"blb{i}")):
        via(x, PMUX + 0.75, "Metal1", "Metal2")
        via(x, NMUX + 0.5, "Metal1", "Metal2")
        rect("m2", x - WIRE / 2, NMUX + 0.5 - WIRE / 2, x + WIRE / 2, 0)
        label(name, "m2", x, -0.2)
    for x, y in ((xc + 0.46, DL), (xc + 2.14, DLB)):
        via(x, PMUX + 0.75, "Metal1", "Metal2")
        via(x, NMUX + 0.5, "Metal1", "Metal2")
        vwire("m2", x, PMUX + 0.75, y)
        via(x, y, "Metal2", "Metal3")
for i in range(4):
    line(f"cs{i}_b", CS_B[i])
    line(f"cs{i}", CS[i])
hwire("m3", 0.46, 8.26, DL)
hwire("m3", 2.14, 9.94, DLB)

# data-line shield
# A supply line under dlb stands for cs3 above dl, so that both lines see the same neighbours.
SHIELD = DLB - 0.5
hwire("m3", 0.46, 9.94, SHIELD)

# data-line trunks
DL_X, DLB_X = 3.94, WIDTH - 3.94

# write driver
WVDD = -12.65
STACK = WVDD - 3.84
WVSS = WVDD - 4.84
D = WVDD - 1.51
rect("nwell", 0, WVDD + 0.63, 3.6, WVDD - 1.47)
rail(WVDD, "vdd", [0.9])

# tie the shield to the rail below
for x in (1.3, WIDTH - 1.3):
    via(x, SHIELD, "Metal2", "Metal3")
    rect("m2", x - WIRE / 2, WVDD - 0.3, x + WIRE / 2, SHIELD + WIRE / 2)
    via(x, WVDD, "Metal1", "Metal2")

# invert d for the dl stack
xpi = Fet("pmos", 2.08, WVDD - 1.16, 0.6, 0.25)
xni = Fet("nmos", 2.2, WVDD - 2.16, 0.3)
xpi.strap(0, WVDD)
xni.strap(0, WVSS)
rect("poly", 2.39, xni.top, 2.52, xpi.bottom)
x, length = xpi.gates[0]
rect("poly", x - length / 2, D, x + length / 2, xpi.bottom)
rect("poly", 1.905, D - 0.15, 2.52, D + 0.15)
via(2.055, D, "GatPoly", "Metal1")
via(2.055, D, "Metal1", "Metal3")
vwire("m1", 2.71, xpi.bottom + 0.3, xni.bottom + 0.15, 0.16)

# pull-down stacks, mirrored about their shared source
stack = [Fet("nmos", 4.18 + 0.51 * k, STACK, 2.0) for k in range(4)]
hwire("m1", 2.71, stack[1].gates[0][0], D, 0.3)
stack[1].gate(0, 1)
stack[2].gate(0, 1)
via(stack[2].gates[0][0], D, "Metal1", "Metal3")
hwire("m3", 2.055, stack[2].gates[0][0], D)
label("d", "m3", 3.0, D)
stack[1].strap(1, WVSS)
for fet, x in ((stack[0], 4.6), (stack[3], 5.8)):
    fet.gate(0, -1)
    hwire("m1", fet.gates[0][0], x, STACK - 0.33, 0.3)
    via(x, STACK - 0.33, "Metal1", "Metal3")
line("wp", STACK - 0.33)
for strip, trunk, y in ((4.18, DL_X, DL), (6.22, DLB_X, DLB)):
    hwire("m1", strip, trunk, STACK + 1.0, 0.3)
    via(trunk, STACK + 1.0, "Metal1", "Metal2")
    via(trunk, y, "Metal2", "Metal3")
    vwire("m2", trunk, y, STACK - 2.0)
rail(WVSS, "vss", [1.0, 3.0, 7.4, 9.4])


# stage-one loads
def column(k):
    return 0.72 + 1.28 * k


def resistor(x, bottom, length):
    """Place a straight rppd strip centred on x; returns its bottom and top head centres."""
    place(pcell("rppd", w="1u", l=f"{length:g}u", b="0", ps="0.18u"), x - 0.5, bottom)
    return bottom - 0.28, bottom + length + 0.28


# Each load is two 17.5 um strips in series, interleaved ABAB with a dummy at each side. The
# extra pair of heads adds 70 ohm (0.8 %) to each load in the extracted netlist, alike on both sides.
LOAD1 = -36.5
SVDD = -37.5
low, high = [resistor(column(k), LOAD1, 17.5) for k in range(1, 7)][0]
for k in (1, 3, 4, 6):
    rect("m1", column(k) - 0.48, SVDD, column(k) + 0.48, low)
for k in (1, 6):
    via(column(k), low, "Metal1", "Metal2")
    via(column(k), high, "Metal1", "Metal2")
    vwire("m2", column(k), low, high)
for a, b, y in ((2, 4, high), (3, 5, high + 0.55)):
    for k in (a, b):
        vwire("m1", column(k), high, y, 0.3)
        via(column(k), y, "Metal1", "Metal3")
    hwire("m3", column(a), column(b), y)
rail(SVDD, "vdd", [])

# stage-one input pair
# Each side's four 3 um fingers are drawn as one-finger cells that share their strips, in the
# order AABBBBAA about tail1, so that o1a and o1b each own two inner drains. The end fingers
# are dummies with gate, source and drain on tail1, which LVS drops.
IN1 = -41.5
IN1_TOP = IN1 + 3.0
in1 = [Fet("nmos", 2.05 + 0.63 * k, IN1, 3.0, 0.25) for k in range(10)]
strips = [fet.strips[0] for fet in in1] + [in1[-1].strips[1]]
O1A, O1B = IN1_TOP + 0.3, IN1_TOP + 0.85
for k in (2, 4, 6, 8):
    via(strips[k], IN1_TOP - 0.3, "Metal1", "Metal2")
via(strips[2], low, "Metal1", "Metal2")
vwire("m2", strips[2], low, IN1_TOP - 0.3)
vwire("m2", strips[8], IN1_TOP - 0.3, O1A)
via(strips[8], O1A, "Metal2", "Metal3")
via(strips[2], O1A, "Metal2", "Metal3")
hwire("m3", strips[1], strips[8], O1A)
for x in (strips[4], strips[6]):
    vwire("m2", x, IN1_TOP - 0.3, O1B)
    via(x, O1B, "Metal2", "Metal3")
via(column(5), low, "Metal1", "Metal2")
vwire("m2", column(5), low, O1B)
via(column(5), O1B, "Metal2", "Metal3")
hwire("m3", strips[2], strips[9], O1B)
GATE1 = IN1 - 0.33
pair_gates(in1, strips, IN1_TOP, GATE1, GATE1 - 0.53)
hwire("m3", strips[2], strips[8], GATE1)
hwire("m3", strips[2], strips[8], GATE1 - 0.53)
vwire("m2", DL_X, STACK - 2.0, GATE1)
via(DL_X, GATE1, "Metal2", "Metal3")
vwire("m2", DLB_X, STACK - 2.0, GATE1 - 0.53)
via(DLB_X, GATE1 - 0.53, "Metal2", "Metal3")
TAIL1 = IN1 - 1.4
for k in (0, 1, 3, 5, 7, 9, 10):
    rect("m1", strips[k] - 0.08, IN1 + 1.5, strips[k] + 0.08, TAIL1)
hwire("m1", strips[0], strips[10], TAIL1, 0.3)

# stage-one outputs down
O1_JOG = -43.2
O1_DOWN = (3.43, WIDTH - 3.43)
for x, y, down in ((strips[1], O1A, O1_DOWN[0]), (strips[9], O1B, O1_DOWN[1])):
    via(x, y, "Metal2", "Metal3")
    vwire("m2", x, y, O1_JOG)
    hwire("m2", x, down, O1_JOG)

# tails about the diode
TAILS = -44.8
tails = [Fet("nmos", x, TAILS, 0.5, 0.2) for x in (3.05, 3.63, 4.91, 6.19, 6.77)]
BIAS_BAR = TAILS + 0.83
join([(fet, 0) for fet in tails], BIAS_BAR, 4.91)
vwire("m1", 4.91, TAILS + 0.5, BIAS_BAR, 0.16)
via(4.91, BIAS_BAR, "Metal1", "Metal2")
for x in (3.05, 7.35):
    rect("m1", x - 0.08, TAILS + 0.25, x + 0.08, TAIL1)
TAIL2_X = (4.21, 6.19)
for x in TAIL2_X:
    via(x, TAILS + 0.3, "Metal1", "Metal3")
hwire("m3", *TAIL2_X, TAILS + 0.3)

# foot switch
# Turned on its side, so that its drain strip collects the tails' sources.
FOOT = -45.86
place(pcell("nmos", w="4u", l="0.13u", ng="1"), 7.2, FOOT, 1)
FOOT_X = (3.63, 5.49, 6.77)
for x in FOOT_X:
    rect("m1", x - 0.08, TAILS + 0.25, x + 0.08, FOOT + 0.66)
rect("poly", 2.72, FOOT + 0.305, 3.02, FOOT + 0.605)
via(2.87, FOOT + 0.455, "GatPoly", "Metal1")
via(2.87, FOOT + 0.455, "Metal1", "Metal2")
BVSS = -46.35
for x in (3.6, 5.2, 6.8):
    rect("m1", x - 0.15, FOOT + 0.15, x + 0.15, BVSS)
rail(BVSS, "vss", [0.7, 9.7])

# bias and pae inverter
CLAMP = BVSS - 0.95
CROSS = CLAMP - 0.42
SWITCH = CROSS - 1.35
BVDD = SWITCH - 0.52
BIAS = CLAMP + 0.15
rect("nwell", 0, CROSS + 0.04, WIDTH, BVDD - 0.63)
clamp = Fet("nmos", 1.5, CLAMP, 0.3)
switch = Fet("pmos", 1.5, SWITCH, 2.0, 0.18, 2)
pae_n = Fet("nmos", 8.39, CLAMP, 0.3)
pae_p = Fet("pmos", 8.39, SWITCH + 0.4, 0.6)
for fet, pad in ((clamp, 1.0), (pae_n, 9.4)):
    x, length = fet.gates[0]
    rect("poly", x - length / 2, SWITCH + 0.4, x + length / 2, CLAMP)
    rect("poly", pad - 0.15, CROSS - 0.15, x, CROSS + 0.15)
    via(pad, CROSS, "GatPoly", "Metal1")
clamp.strap(0, BVSS)
pae_n.strap(1, BVSS)
switch.strap(0, BVDD)
switch.strap(2, BVDD)
join([(switch, 0), (switch, 1)], CROSS)
pae_p.strap(1, BVDD)
vwire("m1", 8.39, SWITCH + 0.7, CLAMP + 0.15, 0.16)
hwire("m1", 1.0, 8.39, CROSS, 0.3)
via(2.01, BIAS, "Metal1", "Metal3")
vwire("m2", 4.91, BIAS_BAR, BIAS)
via(4.91, BIAS, "Metal2", "Metal3")
hwire("m3", 2.01, 9.95, BIAS)
vwire("m2", 2.87, FOOT + 0.455, CROSS)
via(2.87, CROSS, "Metal2", "Metal3")
via(9.4, CROSS, "Metal1", "Metal3")
line("pae", CROSS)
rail(BVDD, "vdd", [5.2])

# reference resistor
# Two 36 um strips at the slice's sides, joined at the bottom, leave the middle to the latch.
R_TOP = BVDD - 1.6
R_LENGTH = 36.0
r_left = resistor(column(0), R_TOP - R_LENGTH, R_LENGTH)
r_right = resistor(column(7), R_TOP - R_LENGTH, R_LENGTH)
via(switch.strips[1], SWITCH + 0.5, "Metal1", "Metal2")
hwire("m2", switch.strips[1], 1.0, SWITCH + 0.5)
vwire("m2", 1.0, SWITCH + 0.5, r_left[1])
via(1.0, r_left[1], "Metal1", "Metal2")
via(9.95, BIAS, "Metal2", "Metal3")
vwire("m2", 9.95, BIAS, r_right[1])
via(9.95, r_right[1], "Metal1", "Metal2")

# stage-two input pair
# Each side is split into two 0.75 um fingers in two diffusions, o2a A tail2 B o2b and its mirror,
# so that the pair is common-centroid and each output owns one outer drain in each diffusion.
IN2 = R_TOP - 0.85
in2 = [Fet("nmos", x, IN2, 0.75, 1.0) for x in (2.09, 3.47, 5.55, 6.93)]
A2, B2 = IN2 + 1.08, IN2 + 1.88
for fet in in2:
    fet.gate(0, 1)
for fet in (in2[0], in2[3]):
    via(fet.gates[0][0], A2, "Metal1", "Metal3")
for fet in (in2[1], in2[2]):
    x = fet.gates[0][0]
    via(x, A2, "Metal1", "Metal2")
    vwire("m2", x, A2, B2)
    via(x, B2, "Metal2", "Metal3")
hwire("m3", 2.78, 7.62, A2)
hwire("m3", 2.78, 7.62, B2)
JOG1, JOG2 = B2 + 1.65, B2 + 1.1
for upper, lower, y in ((O1_DOWN[0], 2.78, A2), (O1_DOWN[1], 7.62, B2)):
    vwire("m2", upper, O1_JOG, JOG1)
    hwire("m2", upper, lower, JOG1)
    vwire("m2", lower, JOG1, y)
    via(lower, y, "Metal2", "Metal3")
for upper, lower in zip(TAIL2_X, (3.47, 6.93)):
    vwire("m2", upper, TAILS + 0.3, JOG2)
    hwire("m2", upper, lower, JOG2)
    vwire("m2", lower, JOG2, IN2 + 0.375)
    via(lower, IN2 + 0.375, "Metal1", "Metal2")

# stage-two outputs
OUT2 = IN2 - 0.33
O2B_RISER = 2.4
for x in (2.09, 8.31):
    via(x, IN2 + 0.375, "Metal1", "Metal2")
for x in (4.85, 5.55):
    rect("m1", x - 0.08, IN2 + 0.375, x + 0.08, OUT2)
hwire("m1", 4.85, 5.55, OUT2, 0.3)
via(5.2, OUT2, "Metal1", "Metal2")

# latch input pair
LATCH = IN2 - 2.3
pair = [Fet("nmos", 2.05 + 0.63 * k, LATCH, 0.5, 0.25) for k in range(10)]
A_IN, B_IN = LATCH + 0.83, LATCH + 1.63
pair_gates(pair, strips, LATCH + 0.5, A_IN, B_IN)
hwire("m3", 2.09, 8.31, A_IN)
hwire("m3", 2.09, 8.31, B_IN)
for x in (2.09, 8.31):
    vwire("m2", x, IN2 + 0.375, A_IN)
    via(x, A_IN, "Metal2", "Metal3")
# Run o2b's riser on up between the stage-two diffusions, to match the two risers of o2a.
vwire("m2", 5.2, IN2 + O2B_RISER, B_IN)
via(5.2, B_IN, "Metal2", "Metal3")
O2_DOWN = (strips[3], strips[7])
via(O2_DOWN[0], A_IN, "Metal2", "Metal3")
via(O2_DOWN[1], B_IN, "Metal2", "Metal3")
for k in (2, 4, 6, 8):
    via(strips[k], LATCH + 0.15, "Metal1", "Metal2")

# latch tail and fire switch
LTAIL = LATCH - 0.45
for k in (0, 1, 3, 5, 7, 9, 10):
    rect("m1", strips[k] - 0.08, LATCH + 0.25, strips[k] + 0.08, LTAIL)
hwire("m1", strips[0], strips[10], LTAIL, 0.3)
FIRE = LTAIL - 0.66
place(pcell("nmos", w="2u", l="0.13u", ng="1"), 6.2, FIRE, 1)
SAE = FIRE + 0.1
for pad in (2.7, WIDTH - 2.7):
    rect("poly", pad - 0.15, SAE - 0.15, pad + 0.15, FIRE + 0.47)
    rect("poly", pad, FIRE + 0.34, WIDTH / 2, FIRE + 0.47)
    via(pad, SAE, "GatPoly", "Metal1")
    via(pad, SAE, "Metal1", "Metal3")
line("sae", SAE)
LVSS = FIRE - 0.55
for x in (4.6, 5.8):
    rect("m1", x - 0.15, FIRE + 0.15, x + 0.15, LVSS)
rail(LVSS, "vss", [2.6, 7.8])

# latch nodes
LA, LB = LVSS - 0.65, LVSS - 1.2
for x, y in ((strips[2], LA), (strips[8], LA), (strips[4], LB), (strips[6], LB)):
    vwire("m2", x, LATCH + 0.15, y)
    via(x, y, "Metal2", "Metal3")
hwire("m3", 2.3, strips[8], LA)
hwire("m3", strips[2], 8.1, LB)

# cross-coupled pair
CROSS_N = LB - 2.0
CHANNEL = CROSS_N - 0.35
CROSS_P = CHANNEL - 1.85
cross_n = [Fet("nmos", 2.3, CROSS_N, 1.5, 0.18), Fet("nmos", 7.54, CROSS_N, 1.5, 0.18)]
cross_p = [Fet("pmos", 2.3, CROSS_P, 1.5, 0.18), Fet("pmos", 7.54, CROSS_P, 1.5, 0.18)]
SET_B, RESET_B = CHANNEL + 0.27, CHANNEL - 0.27
for n, p, pad in ((cross_n[0], cross_p[0], 2.08), (cross_n[1], cross_p[1], 8.32)):
    x, length = n.gates[0]
    rect("poly", x - length / 2, p.top, x + length / 2, n.bottom)
    rect("poly", pad, CHANNEL - 0.15, x, CHANNEL + 0.15)
    via(pad, CHANNEL, "GatPoly", "Metal1")
for x, source in ((2.3, LA), (8.1, LB)):
    via(x, source, "Metal2", "Metal3")
    vwire("m2", x, source, CROSS_N + 0.75)
    via(x, CROSS_N + 0.75, "Metal1", "Metal2")
for x, y in ((2.86, SET_B), (7.54, RESET_B)):
    vwire("m1", x, CROSS_P + 1.2, CROSS_N + 0.3, 0.16)
    via(x, CHANNEL, "Metal1", "Metal2")
    vwire("m2", x, CHANNEL, y)
    via(x, y, "Metal2", "Metal3")
for x, y in ((2.08, RESET_B), (8.32, SET_B)):
    via(x, CHANNEL, "Metal1", "Metal2")
    vwire("m2", x, CHANNEL, y)
    via(x, y, "Metal2", "Metal3")
hwire("m3", 2.86, 8.32, SET_B)
hwire("m3", 2.08, 7.54, RESET_B)

# latch output resets
resets = [Fet("pmos", 4.69, CROSS_P + 1.0, 0.5), Fet("pmos", 5.2, CROSS_P + 1.0, 0.5)]
join([(resets[0], 0), (resets[1], 0)], CHANNEL, 5.2)
# Run both risers up to the set_b line, so that the two latch nodes stay mirror images about sae.
for x, y in ((4.69, SET_B), (5.71, RESET_B)):
    via(x, CROSS_P + 1.25, "Metal1", "Metal2")
    vwire("m2", x, CROSS_P + 1.25, SET_B)
    via(x, y, "Metal2", "Metal3")
via(5.2, CHANNEL, "Metal1", "Metal2")
# Bring sae down the left edge and across under the cross-coupled PMOS, so that no riser runs beside latch_b alone.
SAE3 = CROSS_P + 0.3
via(1.0, SAE, "Metal2", "Metal3")
vwire("m2", 1.0, SAE, SAE3)
via(1.0, SAE3, "Metal2", "Metal3")
hwire("m3", 1.0, WIDTH - 1.0, SAE3)
via(5.2, SAE3, "Metal2", "Metal3")
vwire("m2", 5.2, SAE3, CHANNEL)
VA = CROSS_P - 0.52
for fet in cross_p:
    fet.strap(0 if fet is cross_p[0] else 1, VA)
resets[1].strap(0, VA)

# latch node and idle resets
R5 = VA - 0.52
resets += [Fet("pmos", 2.4, R5 - 0.3, 0.3), Fet("pmos", 7.49, R5 - 0.3, 0.3)]
idle = [Fet("pmos", 3.43, R5 - 1.0, 1.0), Fet("pmos", 6.46, R5 - 1.0, 1.0)]
PADS = R5 - 1.33
SAE2, PAE2 = PADS - 0.55, PADS - 1.1
rect("nwell", 1.75, CHANNEL, 8.65, PADS - 0.2)
rail(VA, "vdd", [5.2])
for fet, strip in ((resets[2], 0), (resets[3], 1), (idle[0], 0), (idle[1], 1)):
    fet.strap(strip, VA)
for fet, pad, y in ((resets[2], 2.655, SAE2), (resets[3], 7.745, SAE2), (idle[0], 3.2, PAE2), (idle[1], 7.2, PAE2)):
    x, length = fet.gates[0]
    rect("poly", x - length / 2, PADS, x + length / 2, fet.bottom)
    rect("poly", min(pad - 0.15, x - length / 2), PADS - 0.15, max(pad + 0.15, x + length / 2), PADS + 0.15)
    via(pad, PADS, "GatPoly", "Metal1")
    via(pad, PADS, "Metal1", "Metal2")
    vwire("m2", pad, PADS, y)
    via(pad, y, "Metal2", "Metal3")
vwire("m2", 5.2, CHANNEL, SAE2)
via(5.2, SAE2, "Metal2", "Metal3")
hwire("m3", 2.655, 7.745, SAE2)
vwire("m2", 9.4, CROSS, PAE2)
via(9.4, PAE2, "Metal2", "Metal3")
hwire("m3", 3.2, 9.4, PAE2)
for x, y in ((2.91, LA), (7.49, LB)):
    via(x, y, "Metal3", "Metal4")
    vwire("m4", x, y, R5 - 0.15)
    via(x, R5 - 0.15, "Metal1", "Metal4")
for x in O2_DOWN:
    via(x, R5 - 0.5, "Metal1", "Metal2")

# stage-two loads
# Two 25 um strips in series each, ABAB between dummies, right under the latch. The pitch is
# 0.06 um under stage one's, so that the outer dummies clear the reference's salicide block.
def column2(k):
    return WIDTH / 2 + 1.22 * (k - 3.5)


VB = PADS - 1.4
LOAD2 = VB - 0.98 - 25.0

high2, low2 = [resistor(column2(k), LOAD2, 25.0) for k in range(1, 7)][0][::-1]
# Fill the gaps to the reference only where both bodies run, since a salicide block beside
# the reference's bottom head breaks Sal.d and Sal.e.
SIDE = max(LOAD2, R_TOP - R_LENGTH)
for x1, x2 in ((column(0) + 0.5, column2(1) - 0.5), (column2(6) + 0.5, column(7) - 0.5)):
    for layer in ("psd", "extblock"):
        rect(layer, x1, SIDE - 0.61, x2, LOAD2 + 25.61)
    rect("salblock", x1, SIDE, x2, LOAD2 + 25.0)
rail(VB, "vdd", [])
for k in (1, 3, 4, 6):
    rect("m1", column2(k) - 0.48, VB, column2(k) + 0.48, high2)
for k in (1, 6):
    via(column2(k), low2, "Metal1", "Metal2")
    via(column2(k), high2, "Metal1", "Metal2")
    vwire("m2", column2(k), low2, high2)
for a, b, y in ((2, 4, low2), (3, 5, low2 - 0.55)):
    for k in (a, b):
        vwire("m1", column2(k), low2, y, 0.3)
        via(column2(k), y, "Metal1", "Metal3")
    hwire("m3", column2(a), column2(b), y)
O2_JOG = VB - 0.25
for x, k, y in ((O2_DOWN[0], 2, A_IN), (O2_DOWN[1], 5, B_IN)):
    vwire("m2", x, y, O2_JOG)
    hwire("m2", x, column2(k), O2_JOG)
    vwire("m2", column2(k), O2_JOG, high2)
    via(column2(k), high2, "Metal1", "Metal2")

# set and clear buffers
XS = LOAD2 - 1.55
rail(XS, "vss", [5.2])
NX = XS - 0.52
VM = NX - 3.0
SET_X = 3.6
for side in (1, -1):
    def at(x):
        return x if side > 0 else WIDTH - x
    inv_n = Fet("nmos", min(at(2.3), at(2.81)), NX - 0.3, 0.3)
    inv_p = Fet("pmos", min(at(2.3), at(2.81)), NX - 1.6, 0.6)
    write = Fet("nmos", min(at(3.8), at(4.31)), NX - 2.0, 2.0)
    source, drain = (0, 1) if side > 0 else (1, 0)
    inv_n.strap(source, XS)
    inv_p.strap(source, VM)
    write.strap(source, XS)
    gate, _ = inv_n.gates[0]
    rect("poly", gate - 0.065, inv_p.top, gate + 0.065, inv_n.bottom)
    rect("poly", min(at(2.05), gate), NX - 0.8, max(at(2.05), gate), NX - 0.5)
    via(at(2.05), NX - 0.65, "GatPoly", "Metal1")
    via(at(2.05), NX - 0.65, "Metal1", "Metal4")
    vwire("m1", at(2.81), inv_n.bottom + 0.15, NX - 2.33, 0.16)
    x, _ = write.gate(0, -1)
    hwire("m1", at(2.81), x, NX - 2.33, 0.3)
    via(write.strips[drain], NX - 1.0, "Metal1", "Metal2")
    rect("nwell", min(at(1.75), at(3.3)), NX - 0.65, max(at(1.75), at(3.3)), NX - 2.35)

# bring set_b and reset_b down on Metal4
for x, y, pad in ((SET_X, SET_B, 2.05), (WIDTH - SET_X, RESET_B, WIDTH - 2.05)):
    via(x, y, "Metal3", "Metal4")
    vwire("m4", x, y, NX + 0.5)
    hwire("m4", x, pad, NX + 0.5)
    vwire("m4", pad, NX + 0.5, NX - 0.65)

# hold latch and q driver
PB = VM - 2.52
YC = PB - 0.35
YS = PB - 2.72
rect("nwell", 1.75, NX - 2.35, 8.65, YC + 0.02)
rail(VM, "vdd", [6.3])
hold_b_p, hold_p, out_p = Fet("pmos", 2.3, PB, 1.2, 0.15), Fet("pmos", 7.59, PB, 0.6, 0.18), Fet("pmos", 4.66, PB, 2.8, 0.16, 2)
hold_b_n, hold_n, out_n = Fet("nmos", 2.3, YC - 0.55, 0.15), Fet("nmos", 7.53, YC - 0.55, 0.15), Fet("nmos", 4.69, YC - 1.85, 1.5)
for p, n, pad in ((hold_b_p, hold_b_n, 2.05), (hold_p, hold_n, 8.35), (out_p, out_n, 3.9)):
    for x, length in p.gates:
        rect("poly", x - length / 2, p.bottom, x + length / 2, YC)
    x, length = n.gates[0]
    rect("poly", x - length / 2, n.top, x + length / 2, YC)
    gates = [x for x, _ in p.gates + n.gates]
    rect("poly", min(gates + [pad]) - 0.15 * (pad < min(gates)), YC - 0.15, max(gates + [pad]) + 0.15 * (pad > max(gates)), YC + 0.15)
    via(pad, YC, "GatPoly", "Metal1")
hold_b_p.strap(0, VM)
out_p.strap(0, VM)
out_p.strap(2, VM)
hold_p.strap(1, VM)
hold_b_n.strap(0, YS)
out_n.strap(0, YS)
hold_n.strap(1, YS)
rect("m1", 2.73, hold_b_n.bottom + 0.15, 2.95, PB + 0.5)
rect("m1", 7.45, hold_n.bottom + 0.15, 7.67, PB + 0.5)
rect("m1", 5.12, out_n.bottom + 0.75, 5.28, PB + 1.0)
HOLD, HOLD_B = YC + 0.55, YC - 0.55
hwire("m1", 2.84, 3.9, YC, 0.3)
for x, y in ((3.9, HOLD_B), (8.35, HOLD_B), (7.56, HOLD), (2.05, HOLD)):
    via(x, YC, "Metal1", "Metal2")
    vwire("m2", x, YC, y)
    via(x, y, "Metal2", "Metal3")
hwire("m3", 3.9, 8.35, HOLD_B)
hwire("m3", 2.05, 7.56, HOLD)
vwire("m2", 4.31, NX - 1.0, VM)
hwire("m2", 4.31, 3.9, VM)
vwire("m2", 3.9, VM, YC)
vwire("m2", WIDTH - 4.31, NX - 1.0, HOLD)
via(WIDTH - 4.31, HOLD, "Metal2", "Metal3")
rail(YS, "vss", [3.3, 7.1])

# retention reset
# Turned on its side between q and the hold NMOS, so that its gate lies on the ret_hold line.
RET = YS + 1.21
RET_X = 7.1
place(pcell("nmos", w="0.9u", l="0.13u", ng="1"), RET_X, RET - 0.405, 1)
rect("poly", 5.65, RET - 0.15, RET_X - 1.08, RET + 0.15)
via(5.8, RET, "GatPoly", "Metal3")
line("ret_hold", RET)
rect("m1", 6.5, YS, 6.8, RET - 0.255)
rect("m1", RET_X - 0.1, RET + 0.175, 7.61, RET + 0.335)
rect("m1", 7.45, RET + 0.175, 7.61, hold_n.bottom + 0.15)

# reference joint
# The drops run 0.28 um inside the strips' centres, clear of the supply straps' via stacks.
JOINT_X = (column(0) + 0.28, column(7) - 0.28)
for x in JOINT_X:
    via(x, r_left[0], "Metal1", "Metal2")
    vwire("m2", x, r_left[0], YS + 0.6)
    via(x, YS + 0.6, "Metal2", "Metal3")
hwire("m3", *JOINT_X, YS + 0.6)

# salicide block and implants out to the edges, where the next slice's reference strips continue them
for x1, x2 in ((0, column(0) - 0.5), (column(7) + 0.5, WIDTH)):
    for layer in ("psd", "extblock"):
        rect(layer, x1, r_left[0] - 0.33, x2, r_left[1] + 0.33)
    rect("salblock", x1, r_left[0] + 0.28, x2, r_left[1] - 0.28)

# q output
BOTTOM = YS - 0.6
via(5.2, out_n.bottom + 0.75, "Metal1", "Metal2")
rect("m2", 5.2 - WIRE / 2, BOTTOM, 5.2 + WIRE / 2, out_n.bottom + 0.75)
label("q", "m2", 5.2, BOTTOM + 0.2)

# supply straps
for net, x in (("vdd", 0.35), ("vss", WIDTH - 0.35)):
    for y in rails[net]:
        via(x, y, "Metal1", "Metal4")
    vwire("m4", x, min(rails[net]), max(rails[net]))
    label(net, "m1", WIDTH / 2, rails[net][0])

# probed nets
for name, layer, x, y in (("dl", "m3", 4.0, DL), ("dlb", "m3", 6.4, DLB), ("xsa_o1a", "m3", 5.0, O1A), ("xsa_o1b", "m3", 5.0, O1B),
                          ("xsa_o2a", "m3", 5.0, A_IN), ("xsa_o2b", "m3", 6.0, B_IN), ("xsa_tail1", "m1", 5.2, TAIL1),
                          ("xsa_tail2", "m2", 3.47, IN2 + 0.375), ("xsa_set_b", "m3", 6.0, SET_B), ("xsa_reset_b", "m3", 4.5, RESET_B),
                          ("xsa_bias", "m3", 7.0, BIAS), ("xsa_foot", "m1", FOOT_X[1], TAILS - 0.1)):
    label(name, layer, x, y)

# layout file and size
os.makedirs("build/layout", exist_ok=True)
LIFT = -top.dbbox().bottom
top.transform(pya.DTrans(0, LIFT))
layout.write("build/layout/colslice.gds")
box = top.dbbox()


def picture(path, height=900, width=300):
    """Draw the whole slice and three close-ups side by side into a PNG."""
    view = pya.LayoutView()
    view.load_layout("build/layout/colslice.gds")
    view.load_layer_props(KIT + "/tech/sg13g2.lyp")
    view.max_hier()
    span = WIDTH * height / width
    centres = (box.top - span / 2, (IN1 + LATCH) / 2 + LIFT, box.bottom + span / 2)
    windows = [box] + [pya.DBox(0, y - span / 2, WIDTH, y + span / 2) for y in centres]
    rows = [[] for _ in range(height)]
    for window in windows:
        view.zoom_box(window)
        pixels = view.get_pixels(width, height).to_bytes()[8:]
        for y in range(height):
            rows[y] += [pixels[4 * width * y:4 * width * (y + 1)], b"\xff" * 16]
    data = struct.pack("<II", len(windows) * (width + 4), height) + b"".join(b"".join(row) for row in rows)
    png = pya.PixelBuffer.from_bytes(data).to_png_data()
    # Name the generator in a tEXt chunk right after the header.
    text = b"Software\0generated by layout/colslice.py"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    with open(path, "wb") as file:
        file.write(png[:33] + chunk + png[33:])


picture("doc/colslice.png")
print("wrote build/layout/colslice.gds and doc/colslice.png")
print(f"colslice: width {box.width():.2f} um, height {box.height():.2f} um, area {box.width() * box.height():.1f} um2")
