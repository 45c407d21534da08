"""Squarer/divider layout picture."""

import sys

import klayout.lay as lay

LAYERS = [
    ("nwell", 64, 20, "#a0c8ff"),
    ("dnwell", 64, 18, "#606060"),
    ("diffusion", 65, 20, "#30b030"),
    ("tap", 65, 44, "#c8a000"),
    ("poly", 66, 20, "#d03030"),
    ("met1", 68, 20, "#3050ff"),
    ("met2", 69, 20, "#d040d0"),
    ("met3", 70, 20, "#20b0b0"),
]


def main(gds, png, width=1100):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()

    # draw the chosen layers only, in plain fills
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = {"nwell": 1, "dnwell": 1, "poly": 2, "met1": 3, "met2": 3}.get(name, 0)
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = round(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"wrote {png}, {width} x {height} pixels")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
