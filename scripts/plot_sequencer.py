"""Plot the routed tamseq from the flow's final GDS, with a scale bar."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

SCALE_BAR_UM = 20.0
# a layer the kit does not use, for the scale bar only
SCALE_LAYER = (255, 0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="tamseq")
    parser.add_argument("--width", type=int, default=640, help="image width in pixels")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no {args.gds}: run the flow first (make flow)")
    layout = db.Layout()
    layout.read(args.gds)
    if not layout.has_cell(args.cell):
        sys.exit(f"no cell {args.cell} in {args.gds}")
    top = layout.cell(args.cell)
    box = top.dbbox()

    # pin and cell labels would cover the routing
    for cell in layout.each_cell():
        for layer in layout.layer_indexes():
            texts = list(cell.shapes(layer).each(db.Shapes.STexts))
            for text in texts:
                cell.shapes(layer).erase(text)

    # scale bar under the lower left corner
    bar_layer = layout.layer(*SCALE_LAYER)
    bar_y = box.bottom - 6.0
    top.shapes(bar_layer).insert(db.DBox(box.left, bar_y, box.left + SCALE_BAR_UM, bar_y + 1.5))
    top.shapes(bar_layer).insert(db.DText(f"{SCALE_BAR_UM:.0f} um", box.left + SCALE_BAR_UM + 3.0, bar_y))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "4")
    view.set_config("text-font", "1")
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = args.cell

    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.add_missing_layers()

    for node in view.each_layer():
        if node.source_layer == SCALE_LAYER[0] and node.source_datatype == SCALE_LAYER[1]:
            node.fill_color = 0x000000
            node.frame_color = 0x000000
            node.dither_pattern = 0
    view.max_hier()
    view.zoom_box(db.DBox(box.left - 4.0, bar_y - 4.0, box.right + 4.0, box.top + 4.0))

    height = max(1, round(args.width * (box.height() + 14.0) / (box.width() + 8.0)))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
