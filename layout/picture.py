import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 800
HEIGHT_PX = 1000
CAPTION_LAYER = (255, 0)

# SG13G2 LAYERS
# GDS layer, datatype, name, colour, KLayout dither pattern, from the bottom up. Contacts
# and vias are left out because at this scale they only add noise.
LAYERS = [
    (31, 0, "NWell", 0xc8a060, 1),
    (1, 0, "Activ", 0x2ca02c, 5),
    (5, 0, "GatPoly", 0xd62728, 0),
    (8, 0, "Metal1", 0x1f5fd0, 9),
    (10, 0, "Metal2", 0x9a40c0, 5),
    (30, 0, "Metal3", 0xff8c00, 9),
    (50, 0, "Metal4", 0x10a0b0, 7),
    (67, 0, "Metal5", 0x806040, 11),
    (36, 0, "MIM", 0xe060a0, 13),
    (126, 0, "TopMetal1", 0x606060, 5),
    (134, 0, "TopMetal2", 0x303030, 9),
]


def add_text(cell, layer, text, x, y, height):
    label = db.DText(text, db.DTrans(db.DVector(x, y)))
    label.size = height
    cell.shapes(layer).insert(label)


def main(gds_path, png_path):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "2")
    view.set_config("text-lazy-rendering", "false")
    index = view.load_layout(gds_path, False)
    view.max_hier()
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()
    if box.empty():
        sys.exit(f"{gds_path}: the top cell {top.name} is empty")
    width, height = box.width(), box.height()

    # CAPTION AND LEGEND
    # Both are drawn into the layout below the cell, so they scale with the picture.
    text_height = width / 36
    caption = layout.layer(*CAPTION_LAYER)
    drawn = [entry for entry in LAYERS
             if layout.find_layer(entry[0], entry[1]) is not None
             and not top.bbox_per_layer(layout.find_layer(entry[0], entry[1])).empty()]
    y = box.bottom - 2.5 * text_height
    add_text(top, caption, f"{top.name}  {width:.1f} x {height:.1f} um",
             box.left, y, 1.4 * text_height)
    columns = 4
    column_width = width / columns
    for number, (gds_layer, datatype, name, _, _) in enumerate(drawn):
        row, column = divmod(number, columns)
        x = box.left + column * column_width
        swatch_y = y - (row + 1) * 2.0 * text_height
        swatch = db.DBox(x, swatch_y, x + 1.5 * text_height, swatch_y + text_height)
        top.shapes(layout.find_layer(gds_layer, datatype)).insert(swatch)
        add_text(top, caption, name, x + 2.0 * text_height, swatch_y, text_height)

    # LAYER PROPERTIES
    # KLayout paints the last entry on top.
    view.clear_layers()
    for gds_layer, datatype, name, colour, dither in drawn + [(*CAPTION_LAYER, "caption", 0x000000, 0)]:
        node = lay.LayerPropertiesNode()
        node.source = f"{gds_layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.transparent = dither != 0
        node.width = 1
        view.insert_layer(view.end_layers(), node)

    full = top.dbbox().enlarged(0.03 * width, 0.03 * width)
    scale = min(WIDTH_PX / full.width(), HEIGHT_PX / full.height())
    view.save_image_with_options(png_path, round(scale * full.width()), round(scale * full.height()),
                                 0, 1, 0, full, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py CELL.gds CELL.png")
    main(sys.argv[1], sys.argv[2])
