# ============================================================================
# plot.py  PNG of a drawn cell from its GDS
# ============================================================================
import sys

import klayout.lay as lay

# layer, colour, dither
LAYERS = [
    ("64/20", "#c8c8ff", 1),    # nwell
    ("65/20", "#30b030", 5),    # diffusion
    ("66/20", "#d03030", 5),    # poly
    ("67/20", "#a060c0", 9),    # local interconnect
    ("68/20", "#3060ff", 9),    # metal1
    ("69/20", "#e08020", 9),    # metal2
    ("70/20", "#20b0b0", 9),    # metal3
    ("89/44", "#909090", 1),    # MIM plate
    ("71/20", "#e0c000", 13),   # metal4
]


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot.py CELL.gds OUT.png WIDTH")
    source, target, width = sys.argv[1], sys.argv[2], int(sys.argv[3])
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, False)
    view.max_hier()
    for source_layer, colour, dither in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = source_layer
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = dither
        view.insert_layer(view.end_layers(), properties)
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = max(100, int(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(target, width, height)


if __name__ == "__main__":
    main()
