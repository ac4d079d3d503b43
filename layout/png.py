# Layout picture

import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom to top, with their colours
LAYERS = [
    ((64, 20), 0xd0d0ff, "nwell"), ((65, 20), 0x40c040, "diff"), ((65, 44), 0x80a060, "tap"),
    ((66, 20), 0xff4040, "poly"), ((67, 20), 0xb060ff, "li"), ((68, 20), 0x4080ff, "m1"),
    ((69, 20), 0xff60c0, "m2"), ((70, 20), 0x40d0d0, "m3"), ((89, 44), 0xffa000, "capm"),
    ((71, 20), 0xc0c040, "m4"),
]


def main(gds, png, width=600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    for (layer, datatype), colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    box = view.cellview(0).layout().top_cell().dbbox()
    view.zoom_box(box)
    height = int(width * box.height() / box.width()) if box.width() else width
    view.save_image(png, width, height)
    print(f"wrote {png} ({width} x {height})")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
