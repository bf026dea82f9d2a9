# Small PNG of a layout, with the layers that show its structure
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, name, colour, KLayout dither pattern
LAYERS = [
    (64, 20, "nwell", 0xa0a0a0, 2),
    (65, 20, "diff", 0x2e8b57, 0),
    (65, 44, "tap", 0x6b8e23, 0),
    (66, 20, "poly", 0xd03030, 0),
    (67, 20, "li1", 0x9b59d0, 8),
    (68, 20, "met1", 0x3070e0, 5),
    (69, 20, "met2", 0xe07020, 8),
    (70, 20, "met3", 0x20b0b0, 5),
    (89, 44, "capm", 0xc0a000, 1),
    (71, 20, "met4", 0x8060c0, 9),
    (235, 4, "prBoundary", 0x000000, 1),
]


def plot(gds, png, width=600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()

    # one entry per layer
    view.clear_layers()
    for layer, datatype, name, colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.width = 2 if pattern == 1 else 1
        view.insert_layer(view.end_layers(), props)

    box = view.active_cellview().layout().top_cell().dbbox()
    margin = 0.02 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
