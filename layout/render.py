# ==============================================================================
# render.py    PNG picture of the drawn core from its GDS
# ==============================================================================
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 900

# layer, fill colour, dither pattern
LAYERS = [
    ((31, 0),  0xc8e6c9, 0),   # NWell
    ((1, 0),   0x4caf50, 0),   # Activ
    ((5, 0),   0xd32f2f, 0),   # GatPoly
    ((128, 0), 0x8d6e63, 0),   # PolyRes
    ((8, 0),   0x1e88e5, 2),   # Metal1
    ((10, 0),  0x8e24aa, 2),   # Metal2
    ((30, 0),  0xfb8c00, 2),   # Metal3
    ((50, 0),  0x00897b, 2),   # Metal4
    ((67, 0),  0x6d4c41, 3),   # Metal5
    ((36, 0),  0xfdd835, 3),   # MIM
    ((126, 0), 0x546e7a, 3),   # TopMetal1
]


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    view.max_hier()
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), colour, dither in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = 0xff000000 | colour
        props.frame_color = 0xff000000 | colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.box()
    height = int(WIDTH_PX * box.height() / box.width())
    view.save_image_with_options(target, WIDTH_PX, height, 0, 2, 0, db.DBox(), False)
    print(f"{target}: {WIDTH_PX} x {height} px")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
