"""Plots the drawn ring from build/layout/dco.gds into a small PNG. Run with the klayout Python."""

import pathlib
import sys

import klayout.lay as klay

ROOT = pathlib.Path(__file__).resolve().parent.parent

# LAYERS shown, bottom up: (GDS layer, datatype), colour
LAYERS = [
    ((64, 20), 0xd8cf90),   # nwell
    ((65, 20), 0x3c9d3c),   # diffusion
    ((66, 20), 0xd03030),   # poly
    ((68, 20), 0x4060d0),   # metal1
    ((69, 20), 0xc060c0),   # metal2
    ((70, 20), 0x40b0b0),   # metal3
    ((89, 44), 0x303030),   # MIM top plate
    ((72, 20), 0xd09020),   # metal5
]


def main(gds, png):
    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    view.clear_layers()
    for (number, datatype), colour in LAYERS:
        properties = klay.LayerProperties()
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 700)


if __name__ == "__main__":
    main(ROOT / "build/layout/dco.gds", pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc/dco_layout.png")
