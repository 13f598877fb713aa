# Column slice test layout

import os
import sys

import pya

SLICE_GDS = "build/layout/colslice.gds"
ARRAY_GDS = "build/layout/array4.gds"
OUT = "build/layout/testslice.gds"
LAYERS = {"m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "m3": (30, 0)}
TEXTS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}
WIRE = 0.29  # Metal2 width and via pad, the blocks'
VIA = 0.19
SLICE_PORTS = ["pch_b"] + [f"cs{i}" for i in range(4)] + [f"cs{i}_b" for i in range(4)] + ["wp", "d", "pae", "sae", "ret_hold", "q"]
ARRAY_PORTS = [f"wl{row}" for row in range(16)] + ["vssa"]
BITLINES = [f"bl{i}" for i in range(4)] + [f"blb{i}" for i in range(4)]

layout = pya.Layout()
layout.dbu = 0.001


def rect(cell, layer, box):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(box)


def find_label(cell, name):
    """Return the layer and position of the one label called name in cell or below it."""
    found = []
    for layer, spec in TEXTS.items():
        index = layout.find_layer(*spec)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string == name:
                found.append((layer, shape.dtext.transformed(shapes.dtrans()).position()))
            shapes.next()
    if len(found) != 1:
        raise SystemExit(f"testslice: {cell.name} has {len(found)} labels {name}, not one")
    return found[0]


def shape_under(cell, layer, point, widest=False):
    """Return the smallest box of layer in cell or below it that holds point, or the widest one."""
    index = layout.layer(*LAYERS[layer])
    boxes = []
    shapes = cell.begin_shapes_rec_touching(index, pya.DBox(point, point))
    while not shapes.at_end():
        box = shapes.shape().dbbox().transformed(shapes.dtrans())
        if box.contains(point):
            boxes.append(box)
        shapes.next()
    if not boxes:
        raise SystemExit(f"testslice: no {layer} shape under ({point.x:.3f}, {point.y:.3f}) in {cell.name}")
    if widest:
        return max(boxes, key=lambda box: box.width())
    return min(boxes, key=lambda box: box.area())


def edge_lines(cell, y, side):
    """Return the x spans of the Metal2 shapes that end on the edge at y, from above (side 1) or below (side -1)."""
    spans = set()
    index = layout.layer(*LAYERS["m2"])
    shapes = cell.begin_shapes_rec_touching(index, pya.DBox(-1e3, y - 0.001, 1e3, y + 0.001))
    while not shapes.at_end():
        box = shapes.shape().dbbox().transformed(shapes.dtrans())
        if (box.bottom if side > 0 else box.top) == y:
            spans.add((round(box.left, 3), round(box.right, 3)))
        shapes.next()
    return sorted(spans)


def join(top, rail, strap_x, strap_y):
    """Run a supply rail of the slice out on Metal1 to x = strap_x, and up on Metal2 to the array's strap at strap_y."""
    y = rail.center().y
    rect(top, "m1", pya.DBox(rail.right - 0.5, rail.bottom, strap_x + WIRE / 2, rail.top))
    rect(top, "via1", pya.DBox(strap_x - VIA / 2, y - VIA / 2, strap_x + VIA / 2, y + VIA / 2))
    wire = pya.DBox(strap_x - WIRE / 2, y - WIRE / 2, strap_x + WIRE / 2, strap_y + WIRE / 2)
    rect(top, "m2", wire)
    return wire


def main():
    # read both blocks, the array's cells renamed where a name is taken
    for path in (SLICE_GDS, ARRAY_GDS):
        if not os.path.isfile(path):
            raise SystemExit(f"testslice: no {path}, run make gds")
    layout.read(SLICE_GDS)
    options = pya.LoadLayoutOptions()
    options.cell_conflict_resolution = pya.LoadLayoutOptions.CellConflictResolution.RenameCell
    layout.read(ARRAY_GDS, options)
    layout.technology_name = "sg13g2"
    colslice, array = layout.cell("colslice"), layout.cell("array4")
    if colslice is None or array is None:
        raise SystemExit("testslice: the layouts lack the cell colslice or array4")

    # put the slice's top edge on the array's bottom edge
    top = layout.create_cell("testslice")
    edge = array.dbbox().bottom
    drop = edge - colslice.dbbox().top
    top.insert(pya.DCellInstArray(array.cell_index(), pya.DTrans(0, 0)))
    top.insert(pya.DCellInstArray(colslice.cell_index(), pya.DTrans(0, drop)))
    print(f"testslice: slice placed at y = {drop:.3f} um, its top edge on the array's bottom edge at y = {edge:.3f} um")

    # check that each of the slice's bitlines meets the array's Metal2 and nothing else does
    above = edge_lines(array, edge, 1)
    below = edge_lines(colslice, colslice.dbbox().top, -1)
    if len(below) != len(BITLINES):
        raise SystemExit(f"testslice: {len(below)} Metal2 lines reach the slice's top edge, not {len(BITLINES)}")
    for left, right in below:
        if not any(a <= left and right <= b for a, b in above):
            raise SystemExit(f"testslice: the slice's Metal2 at x = {left:.3f} to {right:.3f} meets no array bitline")
    for a, b in above:
        if not any(left < b and a < right for left, right in below):
            raise SystemExit(f"testslice: the array's Metal2 at x = {a:.3f} to {b:.3f} meets no slice bitline")
    print(f"testslice: {len(below)} bitlines meet at the edge, at x = " + ", ".join(f"{(a + b) / 2:.2f}" for a, b in below))

    # join the supplies, the slice's labelled vdd and vss rails out to the array's straps on the right
    joins = {}
    for net in ("vdd", "vss"):
        layer, point = find_label(colslice, net)
        rail = shape_under(colslice, layer, point, widest=True).moved(0, drop)
        if rail.width() < colslice.dbbox().width():
            raise SystemExit(f"testslice: the slice's {net} label is not on a rail across the slice")
        strap_layer, strap = find_label(array, net)
        if strap_layer != "m2":
            raise SystemExit(f"testslice: the array's {net} label is not on Metal2")
        joins[net] = join(top, rail, strap.x, strap.y)
        print(f"testslice: {net} rail at y = {rail.center().y:.3f} um joined to the array's strap at x = {strap.x:.3f} um")

    # label every port in the top cell, on a copy of the metal under the block's own label
    for cell, names, dy in ((colslice, SLICE_PORTS, drop), (array, ARRAY_PORTS, 0)):
        for name in names:
            layer, point = find_label(cell, name)
            rect(top, layer, shape_under(cell, layer, point).moved(0, dy))
            top.shapes(layout.layer(*TEXTS[layer])).insert(pya.DText(name, point.x, point.y + dy))
    for net, wire in joins.items():
        top.shapes(layout.layer(*TEXTS["m2"])).insert(pya.DText(net, wire.center().x, wire.center().y))
    print(f"testslice: labelled {len(SLICE_PORTS) + len(ARRAY_PORTS) + len(joins)} ports in the top cell")

    # write the one top cell
    tops = [cell.name for cell in layout.top_cells()]
    if tops != ["testslice"]:
        raise SystemExit(f"testslice: top cells {tops}, not testslice alone")
    layout.write(OUT)
    box = top.dbbox()
    print(f"wrote {OUT}")
    print(f"testslice: width {box.width():.2f} um, height {box.height():.2f} um")


if __name__ == "__main__":
    sys.exit(main())
