#!/usr/bin/env python3
"""Layout pictures of the pixel and of the array's first rows, drawn from the GDS."""

import argparse
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch, Polygon, Rectangle  # noqa: E402

# GDS layer, datatype, colour, and whether the layer is drawn as an outline only
LAYERS = {
    "NWell": (31, 0, "#9fb7d6", True),
    "Activ": (1, 0, "#3fa34d", False),
    "GatPoly": (5, 0, "#d62728", False),
    "Metal1": (8, 0, "#1f77b4", False),
    "Metal2": (10, 0, "#8c8c8c", False),
    "Metal3": (30, 0, "#e377c2", False),
    "Metal4": (50, 0, "#17becf", False),
    "Metal5": (67, 0, "#bcbd22", False),
    "MIM": (36, 0, "#2ca02c", False),
    "TopMetal1": (126, 0, "#ff7f0e", False),
    "TopMetal2": (134, 0, "#000000", True),
}
TEXT_LAYERS = [(10, 25), (30, 25), (134, 25)]

PIXEL_PANELS = [
    ("Devices, Metal1 to Metal3", ["NWell", "Activ", "GatPoly", "Metal1", "Metal2", "Metal3"]),
    ("Metal4 to TopMetal2", ["Metal4", "Metal5", "MIM", "TopMetal1", "TopMetal2"]),
]
ARRAY_LAYERS = ["Metal2", "Metal3", "Metal5", "MIM", "TopMetal1", "TopMetal2"]
ARRAY_ROWS = 3
PITCH = 20.0
STUB = 2.0


def polygons(cell, layout, name, window):
    """Polygons of one layer inside window, in um, hierarchy flattened."""
    layer, datatype = LAYERS[name][:2]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)) & db.Region(window.to_itype(layout.dbu))
    result = []
    for polygon in region.merged().each():
        hull = polygon.to_dtype(layout.dbu)
        result.append([(point.x, point.y) for point in hull.each_point_hull()])
    return result


def labels(cell, layout, window):
    found = []
    for layer, datatype in TEXT_LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans()).to_dtype(layout.dbu)
                point = db.DPoint(text.x, text.y)
                if window.contains(point):
                    found.append((text.string, point.x, point.y))
            shapes.next()
    return found


def draw(axes, cell, layout, names, window, turn=False):
    """Draw the layers in order; turn puts the array's rows left to right."""
    def place(x, y):
        return (y, -x) if turn else (x, y)

    for name in names:
        colour, outline = LAYERS[name][2], LAYERS[name][3]
        for hull in polygons(cell, layout, name, window):
            points = [place(x, y) for x, y in hull]
            if outline:
                axes.add_patch(Polygon(points, closed=True, fill=False, edgecolor=colour, linewidth=1.0))
            else:
                axes.add_patch(Polygon(points, closed=True, facecolor=colour, edgecolor=colour,
                                       alpha=0.45, linewidth=0.3))
    corner_a = place(window.left, window.bottom)
    corner_b = place(window.right, window.top)
    axes.set_xlim(min(corner_a[0], corner_b[0]), max(corner_a[0], corner_b[0]))
    axes.set_ylim(min(corner_a[1], corner_b[1]), max(corner_a[1], corner_b[1]))
    axes.set_aspect("equal")
    axes.set_xticks([])
    axes.set_yticks([])
    return place


def scale_bar(axes, length, text, right_side=False):
    left, right = axes.get_xlim()
    bottom, top = axes.get_ylim()
    x = right - 0.03 * (right - left) - length if right_side else left + 0.03 * (right - left)
    y = bottom + 0.03 * (top - bottom)
    axes.add_patch(Rectangle((x, y), length, 0.012 * (top - bottom) + 0.15, color="black"))
    axes.text(x + length / 2, y + 0.03 * (top - bottom) + 0.3, text, ha="center", va="bottom", fontsize=9)


def key(figure, names):
    handles = [Patch(facecolor="none" if LAYERS[n][3] else LAYERS[n][2], edgecolor=LAYERS[n][2],
                     alpha=1.0 if LAYERS[n][3] else 0.6, label=n) for n in names]
    figure.legend(handles=handles, loc="lower center", ncol=min(6, len(handles)), fontsize=9, frameon=False)


def pixel_picture(layout, cell, png):
    window = db.DBox(0, 0, PITCH, PITCH)
    figure, panels = plt.subplots(1, len(PIXEL_PANELS), figsize=(8, 4.9), dpi=100)
    for axes, (title, names) in zip(panels, PIXEL_PANELS):
        draw(axes, cell, layout, names, window)
        axes.set_title(title, fontsize=10)
        scale_bar(axes, 5, "5 um")
    used = [name for _, names in PIXEL_PANELS for name in names]
    key(figure, used)
    figure.subplots_adjust(left=0.02, right=0.98, top=0.93, bottom=0.16, wspace=0.05)
    figure.savefig(png)


def array_picture(layout, cell, png):
    window = db.DBox(-STUB, -STUB, PITCH, ARRAY_ROWS * PITCH)
    figure, axes = plt.subplots(figsize=(8, 4.2), dpi=100)
    place = draw(axes, cell, layout, ARRAY_LAYERS, window, turn=True)
    # Column lines end 0.4 um apart, so their names are staggered to the left of the ends.
    found = labels(cell, layout, window)
    column_ends = sorted((place(x, y) + (text,) for text, x, y in found if y < 0), key=lambda end: end[1])
    for rank, (tx, ty, text) in enumerate(column_ends):
        shift = 1.2 + 2.6 * (rank % 3)
        axes.plot([tx - shift, tx], [ty, ty], color="black", linewidth=0.4)
        axes.text(tx - shift, ty, text, fontsize=6, ha="right", va="center")
    for text, x, y in found:
        if x < 0 <= y:
            tx, ty = place(x, y)
            axes.text(tx, ty + 0.6, text, fontsize=6, ha="center", va="bottom", rotation=90)
    for row in range(ARRAY_ROWS):
        tx, ty = place(PITCH, row * PITCH + PITCH / 2)
        axes.text(tx, ty - 0.5, f"row {row}", ha="center", va="top", fontsize=9)
    axes.set_xlim(axes.get_xlim()[0] - 8.5, axes.get_xlim()[1])
    axes.set_ylim(axes.get_ylim()[0] - 2.5, axes.get_ylim()[1] + 3.5)
    axes.set_title(f"Rows 0 to {ARRAY_ROWS - 1} of the array with the line ends (column lines on the left, "
                   "row lines on top)", fontsize=9)
    scale_bar(axes, 10, "10 um", right_side=True)
    key(figure, ARRAY_LAYERS)
    figure.subplots_adjust(left=0.02, right=0.98, top=0.92, bottom=0.12)
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell", choices=["pixel", "pixel_array"])
    parser.add_argument("png")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    if not layout.has_cell(args.cell):
        sys.exit(f"no cell {args.cell} in {args.gds}")
    cell = layout.cell(args.cell)
    if args.cell == "pixel":
        pixel_picture(layout, cell, args.png)
    else:
        array_picture(layout, cell, args.png)


if __name__ == "__main__":
    main()
