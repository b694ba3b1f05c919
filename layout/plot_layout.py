import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype and colour, drawn bottom up
LAYERS = [
    (64, 20, 0x6a9f4f),   # nwell
    (65, 20, 0x7fbf4f),   # diff
    (65, 44, 0x3f6f2f),   # tap
    (66, 20, 0xd04040),   # poly
    (67, 20, 0x9060c0),   # li1
    (68, 20, 0x3070d0),   # met1
    (69, 20, 0xd0a020),   # met2
    (70, 20, 0x20a0a0),   # met3
    (89, 44, 0xe07020),   # capm
    (71, 20, 0xb040a0),   # met4
]


def main(gds_path, png_path):
    view = lay.LayoutView()
    view.load_layout(gds_path, True)
    view.max_hier()
    for layer, datatype, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        properties.transparent = False
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    extent = view.active_cellview().cell.dbbox()
    height = round(1000 * 1.06 * extent.height() / extent.width())
    view.save_image_with_options(png_path, 1000, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
