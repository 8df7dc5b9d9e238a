# ======================================================================
# plot_layout.py  Layout picture of a drawn block from its GDS
# ======================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# ----------------------------------------------------------------------
# Layers shown, with fill colours
# ----------------------------------------------------------------------

LAYERS = [
    ((64, 20), "nwell",   0xc8c8c8),
    ((65, 20), "diff",    0x3cb44b),
    ((65, 44), "tap",     0x2e8b57),
    ((66, 20), "poly",    0xe6194b),
    ((67, 20), "li",      0x9a6324),
    ((68, 20), "met1",    0x4363d8),
    ((69, 20), "met2",    0xf58231),
    ((70, 20), "met3",    0x911eb4),
    ((89, 44), "capm",    0x42d4f4),
    ((71, 20), "met4",    0x808000),
    ((72, 20), "met5",    0x000000),
]

WIDTH  = 1400
HEIGHT = 950


def main(gds, png, width=WIDTH, height=HEIGHT):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()

    for (layer, datatype), name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2 if layer in (64, 89) else (1 if layer == 72 else 0)
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    view.zoom_fit()
    view.save_image_with_options(png, width, height, 1, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *[int(value) for value in sys.argv[3:5]])
