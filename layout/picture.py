# ============================================================================
# picture.py : PNG of the core layout, drawn by KLayout in batch
# ============================================================================
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, colour: wells, diffusion, poly, metals, MIM
LAYERS = [
    (64, 20, 0x80a0ff, "nwell"),
    (65, 20, 0x40c040, "diff"),
    (65, 44, 0x208020, "tap"),
    (66, 20, 0xff4040, "poly"),
    (67, 20, 0x806040, "li1"),
    (68, 20, 0x3060ff, "met1"),
    (69, 20, 0xff40ff, "met2"),
    (70, 20, 0x20c0c0, "met3"),
    (89, 44, 0xffc000, "capm"),
    (71, 20, 0xa0a0a0, "met4"),
]

WIDTH = 800
HEIGHT = 1200


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.name = name
        view.insert_layer(view.end_layers(), props)
    top = layout.top_cell()
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
