#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py   picture of a drawn layout
# ----------------------------------------------------------------------------
# Runs under the Python that has the klayout module ($PYTHON_EXE).
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour
LAYERS = [
    ((64, 20), 0x3060ff),   # nwell
    ((65, 20), 0x20a020),   # diffusion
    ((66, 20), 0xd02020),   # poly
    ((67, 20), 0x9040c0),   # li
    ((68, 20), 0x2080d0),   # metal1
    ((69, 20), 0xd08020),   # metal2
    ((70, 20), 0x40b0b0),   # metal3
    ((71, 20), 0xb0b040),   # metal4
    ((89, 44), 0xff60a0),   # MIM
]


def main(gds, png, width=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"{box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main(*sys.argv[1:3])
