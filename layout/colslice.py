# Column slice layout

import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

WIDTH = 10.4
PITCH = 2.6
LAYERS = {"activ": (1, 0), "poly": (5, 0), "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "nwell": (31, 0), "psd": (14, 0),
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
    """A control line on Metal3 from edge to edge."""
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
    """A via stack from bottom up to up, with pads big enough for the minimum areas."""
    names = ["GatPoly", "Metal1", "Metal2", "Metal3"]
    short = {"GatPoly": "poly", "Metal1": "m1", "Metal2": "m2", "Metal3": "m3"}
    first, last = names.index(bottom), names.index(up)
    for lower, upper in zip(names[first:last], names[first + 1:last + 1]):
        place(pcell("via_stack", b_layer=lower, t_layer=upper, vn_columns=1, vn_rows=1), x, y)
    for name in names[max(first, 1):last + 1]:
        side = 0.3 if name == "Metal1" else WIRE
        height = 0.5 if name in ("Metal2", "Metal3") and name not in (bottom, up) else side
        rect(short[name], x - side / 2, y - height / 2, x + side / 2, y + height / 2)


class Fet:
    """A kit transistor placed with its first source or drain strip centred on x and its channel from y up."""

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
        self.left, self.right = activ.left + dx, activ.right + dx

    def gate(self, k, side, reach=0.0):
        """Contact gate k above (side 1) or below (side -1) the channel; returns the contact's centre."""
        x, length = self.gates[k]
        edge = self.top if side > 0 else self.bottom
        centre = edge + side * (0.33 + reach)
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


def rail(y, ties, kind, half=0.3):
    """A supply rail on Metal1 across the slice, with well or substrate ties under it."""
    rect("m1", 0, y - half, WIDTH, y + half)
    for x in ties:
        if kind == "ntap1":
            place(pcell("ntap1", w="1u", l="0.78u"), x - 0.5, y - 0.39)
        else:
            place(pcell("ptap1", w="0.78u", l="0.78u"), x - 0.39, y - 0.39)


# precharge and equalise, under each bitline pair
columns = [PITCH * i for i in range(4)]
VDD_TOP = -0.65
PRE = -2.3
rail(VDD_TOP, [1.3, 9.1], "ntap1")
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

# column mux, PMOS row then NMOS row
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

# data-line trunks, mirror images about the centre line
DL_X, DLB_X = 3.94, WIDTH - 3.94

# write driver, d complement and two pull-down stacks
WVDD = -12.65
STACK = WVDD - 3.84
WVSS = WVDD - 4.84
D = WVDD - 1.51
rect("nwell", 0, WVDD + 0.63, 3.6, WVDD - 1.47)
rail(WVDD, [0.9], "ntap1")
xpi = Fet("pmos", 2.2, WVDD - 1.16, 0.6)
xni = Fet("nmos", 2.2, WVDD - 2.16, 0.3)
xpi.strap(0, WVDD)
xni.strap(0, WVSS)
rect("poly", 2.39, xni.top, 2.52, xpi.bottom)
rect("poly", 1.905, D - 0.15, 2.52, D + 0.15)
via(2.055, D, "GatPoly", "Metal1")
via(2.055, D, "Metal1", "Metal3")
vwire("m1", 2.71, xpi.bottom + 0.3, xni.bottom + 0.15, 0.16)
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
rail(WVSS, [1.0, 3.0, 7.4, 9.4], "ptap1")


# stage-one loads, interdigitated with a dummy at each side
def column(k):
    return 0.72 + 1.28 * k


def resistor(k, bottom, length):
    """A straight rppd strip in column k; returns its bottom and top head centres."""
    place(pcell("rppd", w="1u", l=f"{length:g}u", b="0", ps="0.18u"), column(k) - 0.5, bottom)
    return bottom - 0.28, bottom + length + 0.28


LOAD1 = -36.5
SVDD = -37.5
low, high = [resistor(k, LOAD1, 17.5) for k in range(1, 7)][0]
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
rail(SVDD, [], "ptap1")

# stage-one input pair, AABBBBAA about the shared tail with a dummy at each end
IN1 = -40.5
in1 = [Fet("nmos", 2.05 + 0.63 * k, IN1, 2.0, 0.25) for k in range(10)]
strips = [fet.strips[0] for fet in in1] + [in1[-1].strips[1]]
O1A, O1B = IN1 + 2.3, IN1 + 2.85
for k in (2, 4, 6, 8):
    via(strips[k], IN1 + 1.7, "Metal1", "Metal2")
vwire("m2", strips[2], low, IN1 + 1.7)
vwire("m2", strips[8], IN1 + 1.7, O1A)
via(strips[8], O1A, "Metal2", "Metal3")
via(strips[2], O1A, "Metal2", "Metal3")
hwire("m3", strips[1], strips[8], O1A)
for x in (strips[4], strips[6]):
    vwire("m2", x, IN1 + 1.7, O1B)
    via(x, O1B, "Metal2", "Metal3")
via(column(5), low, "Metal1", "Metal2")
vwire("m2", column(5), low, O1B)
via(column(5), O1B, "Metal2", "Metal3")
hwire("m3", strips[2], strips[9], O1B)
for fet, strip in ((in1[0], 0), (in1[9], 1)):
    x, y = fet.gate(0, 1)
    vwire("m1", fet.strips[strip], IN1 + 2.0, y, 0.16)
    hwire("m1", fet.strips[strip], x, y, 0.3)
GATE1 = IN1 - 0.33
for first, last, contacts in ((1, 2, [strips[2]]), (3, 6, [strips[4], strips[6]]), (7, 8, [strips[8]])):
    join([(in1[k], 0) for k in range(first, last + 1)], GATE1)
    for x in contacts:
        via(x, GATE1, "GatPoly", "Metal1")
for x in (strips[2], strips[8]):
    via(x, GATE1, "Metal1", "Metal3")
for x in (strips[4], strips[6]):
    via(x, GATE1, "Metal1", "Metal2")
    vwire("m2", x, GATE1, GATE1 - 0.53)
    via(x, GATE1 - 0.53, "Metal2", "Metal3")
hwire("m3", strips[2], strips[8], GATE1)
hwire("m3", strips[2], strips[8], GATE1 - 0.53)
vwire("m2", DL_X, STACK - 2.0, GATE1)
via(DL_X, GATE1, "Metal2", "Metal3")
vwire("m2", DLB_X, STACK - 2.0, GATE1 - 0.53)
via(DLB_X, GATE1 - 0.53, "Metal2", "Metal3")
TAIL1 = IN1 - 1.4
for k in (0, 1, 3, 5, 7, 9, 10):
    rect("m1", strips[k] - 0.08, IN1 + 1.0, strips[k] + 0.08, TAIL1)
hwire("m1", strips[0], strips[10], TAIL1, 0.3)

# stage-one outputs down to stage two, mirror images
O1_JOG = -42.2
O1_DOWN = (3.43, WIDTH - 3.43)
for x, y, down in ((strips[1], O1A, O1_DOWN[0]), (strips[9], O1B, O1_DOWN[1])):
    via(x, y, "Metal2", "Metal3")
    vwire("m2", x, y, O1_JOG)
    hwire("m2", x, down, O1_JOG)

# tails and mirror in one row, common-centroid about the diode
TAILS = -43.8
tails = [Fet("nmos", x, TAILS, 1.0, 0.4) for x in (2.65, 3.43, 4.81, 6.19, 6.97)]
BIAS_BAR = TAILS + 1.33
join([(fet, 0) for fet in tails], BIAS_BAR, 4.81)
vwire("m1", 4.81, TAILS + 1.0, BIAS_BAR, 0.16)
via(4.81, BIAS_BAR, "Metal1", "Metal2")
for x in (2.65, 7.75):
    rect("m1", x - 0.08, TAILS + 0.5, x + 0.08, TAIL1)
TAIL2_X = (4.21, 6.19)
for x in TAIL2_X:
    via(x, TAILS + 0.3, "Metal1", "Metal2")

# foot switch, turned so that its drain strip collects the tails' sources
FOOT = -44.86
place(pcell("nmos", w="4u", l="0.13u", ng="1"), 7.2, FOOT, 1)
for x in (3.43, 5.59, 6.97):
    rect("m1", x - 0.08, TAILS + 0.5, x + 0.08, FOOT + 0.66)
rect("poly", 2.72, FOOT + 0.305, 3.02, FOOT + 0.605)
via(2.87, FOOT + 0.455, "GatPoly", "Metal1")
via(2.87, FOOT + 0.455, "Metal1", "Metal2")
BVSS = -45.35
for x in (3.6, 5.2, 6.8):
    rect("m1", x - 0.15, FOOT + 0.15, x + 0.15, BVSS)
rail(BVSS, [0.7, 9.7], "ptap1")

# bias: reference switch over the bias clamp, and the pae inverter
CLAMP = BVSS - 0.95
CROSS = CLAMP - 0.42
SWITCH = CROSS - 1.35
BVDD = SWITCH - 0.52
BIAS = CLAMP + 0.15
rect("nwell", 0, CROSS + 0.04, WIDTH, BVDD - 0.63)
clamp = Fet("nmos", 1.5, CLAMP, 0.3)
switch = Fet("pmos", 1.5, SWITCH, 1.0)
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
pae_p.strap(1, BVDD)
vwire("m1", 8.39, SWITCH + 0.7, CLAMP + 0.15, 0.16)
hwire("m1", 1.0, 8.39, CROSS, 0.3)
via(2.01, BIAS, "Metal1", "Metal3")
vwire("m2", 4.81, BIAS_BAR, BIAS)
via(4.81, BIAS, "Metal2", "Metal3")
hwire("m3", 2.01, 9.95, BIAS)
vwire("m2", 2.87, FOOT + 0.455, CROSS)
via(2.87, CROSS, "Metal2", "Metal3")
via(9.4, CROSS, "Metal1", "Metal3")
line("pae", CROSS)
rail(BVDD, [5.2], "ntap1")

# reference resistor, two strips at the slice's sides joined at the bottom
R_TOP = BVDD - 1.6
R_LENGTH = 47.5
r_left = resistor(0, R_TOP - R_LENGTH, R_LENGTH)
r_right = resistor(7, R_TOP - R_LENGTH, R_LENGTH)
via(2.01, SWITCH + 0.5, "Metal1", "Metal2")
vwire("m2", 2.01, SWITCH + 0.5, r_left[1])
hwire("m2", 2.01, column(0), r_left[1])
via(column(0), r_left[1], "Metal1", "Metal2")
via(9.95, BIAS, "Metal2", "Metal3")
vwire("m2", 9.95, BIAS, r_right[1])
via(9.95, r_right[1], "Metal1", "Metal2")

# stage-two input pair, two diffusions crossed for a common centroid
IN2 = R_TOP - 0.25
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
JOG1, JOG2 = B2 + 1.1, B2 + 0.55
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

# write the layout and report its size
os.makedirs("build/layout", exist_ok=True)
top.transform(pya.DTrans(0, -top.dbbox().bottom))
layout.write("build/layout/colslice.gds")
box = top.dbbox()
print(f"colslice: width {box.width():.2f} um, height {box.height():.2f} um, area {box.width() * box.height():.1f} um2")
