# ---------------------------------------------------------------------------
# layout/picture.py  a PNG of the drawn core, for the documents
# ---------------------------------------------------------------------------
# $PYTHON_EXE layout/picture.py GDS PNG: metal and device layers of the whole
# cell, its size written in the corner.

import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [  # GDS layer, datatype, colour, name
    (1, 0, 0x00aa00, "Activ"), (5, 0, 0xcc0000, "GatPoly"),
    (128, 0, 0x996600, "PolyRes"), (8, 0, 0x3050ff, "Metal1"),
    (10, 0, 0xff30ff, "Metal2"), (30, 0, 0x00cccc, "Metal3"),
    (50, 0, 0xcccc00, "Metal4"), (67, 0, 0xff8800, "Metal5"),
    (36, 0, 0x888888, "MIM"), (126, 0, 0xb0b0b0, "TopMetal1"),
    (134, 0, 0xffffff, "TopMetal2"),
]


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for number, datatype, colour, name in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if number in (126, 134, 36, 67) else 2
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    view.set_config("background-color", "#000000")
    height = int(width * view.box().height() / view.box().width())
    view.save_image(png, width, height)
    print(f"{png}: junex_core {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
