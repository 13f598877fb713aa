# Bitcell array layout

import os
import struct
import sys
import zlib

import pya

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
          "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "psd": (14, 0), "m1.label": (8, 25), "m2.label": (10, 25)}

ROWS = 16
COLUMNS = 16
PITCH = 2.6  # column pitch, the slice's
HEIGHT = 2.18  # row pitch
BL_X, BLB_X = 0.97, 1.63  # bitline centres, the slice's
WIRE = 0.29  # Metal2 width, also every Metal2 and Metal3 via pad
# Bitlines run at the minimum Metal2 width inside the array, which takes a fifth off the coupling
# within each pair. The edge row widens them to the slice's width.
BITLINE = 0.2
WL_Y = 0.42  # wordline centre above the bitline contacts
GAP = (0.94, 1.69)  # between the nmos and the pmos diffusions
WELL = 1.315  # lower edge of the well and the pmos implant
EDGE = 1.2  # edge row height
TIE = 1.02  # tie row height
RAIL = 0.51  # substrate rail above the lower edge of a tie row
REPLICA_RAIL = 1.33  # vss rail of the replica row, held off its wordline like a real row's neighbours
STRAP = (1.63, 2.03)  # source-line strap above the replica row

LEFT = -0.46  # well margin left of column 0
SLICE_COLUMNS = 4  # the columns under one slice, drawn alone for the slice's test layout

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


# Drawing primitives

def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, side):
    rect(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def cont(cell, x, y):
    square(cell, "cont", x, y, 0.16)


def via(cell, layer, x, y):
    square(cell, layer, x, y, 0.19)


def vwire(cell, layer, x, y1, y2):
    rect(cell, layer, x - WIRE / 2, y1, x + WIRE / 2, y2)


def label(cell, name, layer, x, y):
    cell.shapes(layout.layer(*LAYERS[layer + ".label"])).insert(pya.DText(name, x, y))


def place(parent, cell, x, y, flip_x=False, flip_y=False):
    """Place cell with its lower left corner of the pitch box at x, y, mirrored within that box."""
    code = {(False, False): pya.DTrans.R0, (True, False): pya.DTrans.M90,
            (False, True): pya.DTrans.M0, (True, True): pya.DTrans.R180}[flip_x, flip_y]
    trans = pya.DTrans(code, x + PITCH * flip_x, y + HEIGHT * flip_y)
    parent.insert(pya.DCellInstArray(cell.cell_index(), trans))


# Cells

def wordline(cell):
    """Draw the access gates' poly across both bitline tabs, strapped once to the Metal1 wordline."""
    rect(cell, "poly", BL_X - 0.255, 0.22, BLB_X + 0.255, 0.35)
    rect(cell, "poly", 1.15, WL_Y - 0.15, 1.45, WL_Y + 0.15)
    cont(cell, PITCH / 2, WL_Y)
    rect(cell, "m1", 0, WL_Y - 0.08, PITCH, WL_Y + 0.08)


def bitcell(name, strapped=False):
    """Draw the 6T cell from its bitline contacts (y = 0) to its supply rail (y = HEIGHT).

    Shapes on the cell's edges are drawn whole, so that mirrored neighbours share them.
    """
    cell = layout.create_cell(name)
    for side in (0, 1):
        def box(layer, x1, y1, x2, y2):
            if side:
                x1, x2 = PITCH - x1, PITCH - x2
            rect(cell, layer, x1, y1, x2, y2)

        # pull-down and access diffusion
        box("activ", -0.15, 0.64, 1.045, GAP[0])
        box("activ", BL_X - 0.075, 0.15, BL_X + 0.075, 0.64)
        box("activ", BL_X - 0.15, -0.15, BL_X + 0.15, 0.15)

        # pull-up diffusion, source shared by four cells
        box("activ", -0.15, GAP[1], 0.15, 2 * HEIGHT - GAP[1])
        box("activ", 0.15, GAP[1], 0.55, GAP[1] + 0.15)
        box("activ", 0.55, GAP[1], 0.85, GAP[1] + 0.3)

        # inverter gate
        box("poly", 0.22, 0.46, 0.35, 1.49)
        box("poly", 0.22, 1.49, 0.48, 2.02)

        # contacts
        for x, y in ((0, 0.79), (0.70, 0.79), (0.70, 1.84), (BL_X, 0), (0, HEIGHT)):
            box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

        # source line
        box("m1", -0.3, 0.685, 0.3, 0.895)
        box("via1", -0.095, 0.695, 0.095, 0.885)
        box("m2", -WIRE / 2, 0, WIRE / 2, HEIGHT)

        # bitline
        box("m1", BL_X - 0.15, -0.16, BL_X + 0.15, 0.16)
        box("via1", BL_X - 0.095, -0.095, BL_X + 0.095, 0.095)
        box("m2", BL_X - BITLINE / 2, -0.145, BL_X + BITLINE / 2, HEIGHT)

        # storage node
        box("m1", 0.62, 0.71, 0.78, 1.92)
        box("m1", 0.57, 0.71, 0.83, 0.87)
        box("m1", 0.57, 1.76, 0.83, 1.92)

    # The two halves of the cross-coupling are images of each other turned through 180 degrees about the gap's centre.
    for side in (0, 1):
        def box(layer, x1, y1, x2, y2):
            if side:
                x1, y1, x2, y2 = PITCH - x1, sum(GAP) - y1, PITCH - x2, sum(GAP) - y2
            rect(cell, layer, x1, y1, x2, y2)

        box("poly", 0.83, 1.01, 2.38, 1.14)
        box("poly", 0.83, 1.01, 1.13, 1.31)
        box("cont", 0.90, 1.08, 1.06, 1.24)
        box("m1", 0.62, 1.08, 1.11, 1.24)

    wordline(cell)

    # supply rail and well tie
    rect(cell, "m1", -0.13, HEIGHT - 0.08, PITCH + 0.13, HEIGHT + 0.08)
    rect(cell, "activ", 1.1, HEIGHT - 0.16, 1.5, HEIGHT + 0.16)
    cont(cell, PITCH / 2, HEIGHT)

    # well and pmos implant, open over the tie
    rect(cell, "nwell", 0, WELL, PITCH, HEIGHT)
    rect(cell, "psd", 0, WELL, 1.03, HEIGHT)
    rect(cell, "psd", 1.57, WELL, PITCH, HEIGHT)
    rect(cell, "psd", 1.03, WELL, 1.57, HEIGHT - 0.32)

    # tie qb to the supply rail
    if strapped:
        rect(cell, "m1", PITCH - 0.78, 1.92, PITCH - 0.62, HEIGHT)
    return cell


def substrate_ties(cell, y):
    """Draw a substrate tie strip under a vss rail across one column, centred on y."""
    rect(cell, "activ", 0, y - 0.15, PITCH, y + 0.15)
    rect(cell, "psd", -0.03, y - 0.18, PITCH + 0.03, y + 0.18)
    rect(cell, "m1", 0, y - 0.08, PITCH, y + 0.08)
    for k in range(4):
        cont(cell, 0.325 + 0.65 * k, y)


def edge(name, crossed):
    """Draw the bottom edge of one column: substrate ties and the bitlines out in the slice's order."""
    cell = layout.create_cell(name)
    substrate_ties(cell, EDGE - RAIL)
    if not crossed:
        for x in (BL_X, BLB_X):
            vwire(cell, "m2", x, 0, EDGE)
        return cell
    jog, low = EDGE - 0.5, EDGE - 1.0

    # move the line at BL_X over to BLB_X on Metal2
    vwire(cell, "m2", BL_X, jog - WIRE / 2, EDGE)
    rect(cell, "m2", BL_X - WIRE / 2, jog - WIRE / 2, BLB_X + WIRE / 2, jog + WIRE / 2)
    vwire(cell, "m2", BLB_X, 0, jog + WIRE / 2)

    # take the line at BLB_X across it on Metal3
    via(cell, "via2", BLB_X, EDGE)
    rect(cell, "m3", BL_X - WIRE / 2, EDGE - WIRE / 2, BLB_X + WIRE / 2, EDGE + WIRE / 2)
    vwire(cell, "m3", BL_X, low - WIRE / 2, EDGE + WIRE / 2)
    via(cell, "via2", BL_X, low)

    # widen the short end below the crossing to the minimum Metal2 area
    rect(cell, "m2", BL_X - 0.22, 0, BL_X + 0.22, low + WIRE / 2)
    return cell


def tie(name, bitlines):
    """Draw a substrate tie row across one column, with the column's Metal2 lines carried through."""
    cell = layout.create_cell(name)
    substrate_ties(cell, RAIL)
    for x in (0, PITCH):
        vwire(cell, "m2", x, 0, TIE)
    for x in (BL_X, BLB_X) if bitlines else ():
        rect(cell, "m2", x - BITLINE / 2, 0, x + BITLINE / 2, TIE)
    return cell


def replica_row():
    """Draw one column of the replica row: the access gates alone, their diffusion on vss."""
    cell = layout.create_cell("replica")
    for x in (BL_X, BLB_X):
        rect(cell, "activ", x - 0.15, -0.15, x + 0.15, 0.15)
        rect(cell, "activ", x - 0.075, 0.15, x + 0.075, 0.64)
        rect(cell, "activ", x - 0.15, 0.64, x + 0.15, GAP[0])
        cont(cell, x, 0)
        cont(cell, x, 0.79)
        rect(cell, "m1", x - 0.15, -0.16, x + 0.15, 0.16)
        rect(cell, "m1", x - 0.08, RAIL - TIE + 0.08, x + 0.08, 0)
        rect(cell, "m1", x - 0.13, 0.71, x + 0.13, 0.87)
        rect(cell, "m1", x - 0.08, 0.87, x + 0.08, REPLICA_RAIL)
    wordline(cell)
    rect(cell, "m1", 0, REPLICA_RAIL - 0.08, PITCH, REPLICA_RAIL + 0.08)
    for x in (0, PITCH):
        vwire(cell, "m2", x, 0, STRAP[1])
    return cell


# Array

def row_y(row):
    return EDGE + row * HEIGHT + TIE * (row >= ROWS // 2)


def wordline_y(row):
    return row_y(row) + (HEIGHT - WL_Y if row % 2 else WL_Y)


def via_pad(cell, x, y, toward=0):
    """Land a wordline-wide Metal1 line at height y on Metal2 at x.

    Beside a column the via moves 0.05 um toward the bitline contacts (toward = -1 or 1 in y), so that its
    pad clears the source-line pads by the Metal1 space.
    """
    centre = y + 0.05 * toward
    rect(cell, "m1", x - WIRE / 2, min(y - 0.08, centre - 0.105), x + WIRE / 2, max(y + 0.08, centre + 0.105))
    via(cell, "via1", x, centre)


def rail_via(cell, x, y):
    rect(cell, "m1", x - WIRE / 2, y - 0.105, x + WIRE / 2, y + 0.105)
    via(cell, "via1", x, y)


def leaf_cells():
    """Draw every cell that the array and its four-column part place."""
    return {"normal": bitcell("bitcell"), "reference": bitcell("refcell", strapped=True),
            "straight": edge("edge", False), "crossed": edge("edge_crossed", True),
            "ties": tie("tie", True), "top_ties": tie("tie_top", False), "replica": replica_row()}


def build(name, columns, replica, cells):
    """Draw ROWS rows of columns cells with their edge and tie rows, and with replica the replica row and column."""
    top = layout.create_cell(name)
    width = PITCH * columns
    shield_x = width + 0.5
    replica_x = width + 1.0
    rwl_x = replica_x + PITCH + 0.5
    vdd_x = (rwl_x if replica else shield_x) + 0.8
    right = vdd_x + WIRE / 2
    xs = [PITCH * i for i in range(columns)]
    extra = "the replica row and column" if replica else "no replica row or column"
    print(f"{name}: placing {ROWS} rows of {columns} cells of {PITCH} x {HEIGHT} um, {extra}")

    # bitcells and the replica column
    for row in range(ROWS):
        for i, x in enumerate(xs):
            place(top, cells["normal"], x, row_y(row), i % 2 == 1, row % 2 == 1)
        if replica:
            place(top, cells["reference"], replica_x, row_y(row), False, row % 2 == 1)

    # edge and tie rows
    middle = row_y(ROWS // 2) - TIE
    upper = row_y(ROWS - 1) + HEIGHT
    for i, x in enumerate(xs + [replica_x] * replica):
        place(top, cells["crossed"] if i % 2 == 1 and i < columns else cells["straight"], x, 0)
        place(top, cells["ties"], x, middle)
        place(top, cells["top_ties"], x, upper)
    rails = [EDGE - RAIL, middle + RAIL, upper + RAIL]
    for y in rails:
        rect(top, "m1", width, y - 0.08, replica_x if replica else shield_x, y + 0.08)

    # replica row
    replica_y = upper + TIE
    if replica:
        for x in xs:
            place(top, cells["replica"], x, replica_y)
        rwl_y = replica_y + WL_Y
        rect(top, "m1", LEFT, rwl_y - 0.08, rwl_x + WIRE / 2, rwl_y + 0.08)
        via_pad(top, rwl_x, rwl_y)
        rails.append(replica_y + REPLICA_RAIL)
        rect(top, "m1", width, rails[-1] - 0.08, shield_x + WIRE / 2, rails[-1] + 0.08)

    # well and implant past the ends of the rows and across the shield gap
    end = replica_x + PITCH if replica else width
    for row in range(0, ROWS, 2):
        bottom, high = row_y(row) + WELL, row_y(row) + 2 * HEIGHT - WELL
        rect(top, "nwell", LEFT, bottom, end - LEFT, high)
        for x1, x2 in [(-0.33, 0), (end, end + 0.33)] + [(width, replica_x)] * replica:
            rect(top, "psd", x1, bottom, x2, high)

    # vss shield right of the last column, holding the idle replica cells' gates where there is a replica column
    vwire(top, "m2", shield_x, rails[0] - 0.145, rails[-1] + 0.145)
    for y in rails:
        rail_via(top, shield_x, y)
    if replica:
        for row in range(ROWS):
            y, toward = wordline_y(row), (1 if row % 2 else -1)
            if row < ROWS - 4:
                rect(top, "m1", shield_x, y - 0.08, replica_x, y + 0.08)
                via_pad(top, shield_x, y, toward)
            else:
                rect(top, "m1", replica_x + PITCH, y - 0.08, rwl_x, y + 0.08)
                via_pad(top, rwl_x, y, toward)
        vwire(top, "m2", rwl_x, wordline_y(ROWS - 4) - 0.195, rwl_y + 0.145)

    # supply strap on the right
    print(f"{name}: drawing the shield, the straps and the ports")
    supplies = [row_y(row) + HEIGHT for row in range(0, ROWS, 2)]
    for y in supplies:
        if replica:
            rect(top, "m1", width, y - 0.08, replica_x, y + 0.08)
            rect(top, "m1", replica_x + PITCH, y - 0.08, right, y + 0.08)
        else:
            rect(top, "m1", width, y - 0.08, right, y + 0.08)
        rail_via(top, vdd_x, y)
    vwire(top, "m2", vdd_x, supplies[0] - 0.145, supplies[-1] + 0.145)

    # source-line strap along the top, above the replica row or straight above the top tie row
    lines = [PITCH * k for k in range(columns + 1)]
    if replica:
        lines += [replica_x, replica_x + PITCH]
        strap = (replica_y + STRAP[0], replica_y + STRAP[1])
        risers = lines[-2:]
    else:
        strap = (upper + TIE, upper + TIE + STRAP[1] - STRAP[0])
        risers = lines
    rect(top, "m1", -WIRE / 2, strap[0], right, strap[1])
    for x in lines:
        via(top, "via1", x, sum(strap) / 2)
    for x in risers:
        vwire(top, "m2", x, upper + TIE, strap[1])

    # wordlines in from the left edge
    for row in range(ROWS):
        y = wordline_y(row)
        rect(top, "m1", LEFT, y - 0.08, 0, y + 0.08)
        label(top, f"wl{row}", "m1", LEFT + 0.1, y)
    if replica:
        label(top, "rwl", "m1", LEFT + 0.1, rwl_y)

    # bitlines out at the bottom edge, in the slice's order
    outlets = [(f"bl{i}", x + BL_X) for i, x in enumerate(xs)] + [(f"blb{i}", x + BLB_X) for i, x in enumerate(xs)]
    if replica:
        outlets += [("rbl", replica_x + BL_X), ("rblb", replica_x + BLB_X)]
    for net, x in outlets:
        vwire(top, "m2", x, 0, 0.3)
        label(top, net, "m2", x, 0.1)

    # supply labels on their straps
    label(top, "vdd", "m2", vdd_x, supplies[0])
    label(top, "vss", "m2", shield_x, rails[0])
    label(top, "vssa", "m1", right - 0.3, sum(strap) / 2)
    return top


def write(top, path):
    """Write one top cell and the cells under it."""
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(path, options)


def picture(path, top, height=420):
    """Draw the whole array and a close-up of its lower left corner side by side into a PNG."""
    box = top.dbbox()
    closeup = pya.DBox(LEFT, 0, LEFT + 2 * PITCH + 0.9, EDGE + 2 * HEIGHT + 0.6)
    windows = [(box, round(height * box.width() / box.height())), (closeup, round(height * closeup.width() / closeup.height()))]
    view = pya.LayoutView()
    view.load_layout("build/layout/array.gds")
    view.load_layer_props(KIT + "/tech/sg13g2.lyp")
    view.max_hier()
    rows = [[] for _ in range(height)]
    for window, width in windows:
        view.zoom_box(window)
        pixels = view.get_pixels(width, height).to_bytes()[8:]
        for y in range(height):
            rows[y] += [pixels[4 * width * y:4 * width * (y + 1)], b"\xff" * 16]
    data = struct.pack("<II", sum(width + 4 for _, width in windows), height) + b"".join(b"".join(row) for row in rows)
    png = pya.PixelBuffer.from_bytes(data).to_png_data()
    # Name the generator in a tEXt chunk right after the header.
    text = b"Software\0generated by layout/array.py"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    with open(path, "wb") as file:
        file.write(png[:33] + chunk + png[33:])


def main():
    cells = leaf_cells()
    top = build("array", COLUMNS, True, cells)
    part = build("array4", SLICE_COLUMNS, False, cells)
    os.makedirs("build/layout", exist_ok=True)
    write(top, "build/layout/array.gds")
    write(part, "build/layout/array4.gds")
    print("array: drawing doc/array.png")
    picture("doc/array.png", top)
    box = top.dbbox()
    print("wrote build/layout/array.gds, build/layout/array4.gds and doc/array.png")
    print(f"bitcell: width {PITCH:.2f} um, height {HEIGHT:.2f} um, area {PITCH * HEIGHT:.3f} um2")
    print(f"array: width {box.width():.2f} um, height {box.height():.2f} um, area {box.width() * box.height():.1f} um2")
    box = part.dbbox()
    print(f"array4: width {box.width():.2f} um, height {box.height():.2f} um, area {box.width() * box.height():.1f} um2")


if __name__ == "__main__":
    sys.exit(main())
