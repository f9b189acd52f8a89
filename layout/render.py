# ===========================================================================
# render.py: PNG views of the drawn resonator and OTA
# ===========================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# ---------------------------------------------------------------- layers
LAYERS = [
    ("64/20", "#8fa8d8", "nwell"),
    ("65/20", "#5ab55a", "diff"),
    ("66/20", "#d04040", "poly"),
    ("67/20", "#b06ad0", "li"),
    ("68/20", "#4070f0", "met1"),
    ("69/20", "#e0a020", "met2"),
    ("70/20", "#30b0b0", "met3"),
    ("71/20", "#d060a0", "met4"),
    ("72/20", "#80a040", "met5"),
    ("89/44", "#606060", "capm"),
]


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    view.max_hier()
    for spec, colour, name in LAYERS:
        layer, datatype = (int(v) for v in spec.split("/"))
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1600)
